import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_counts_of_a_finished_case(bench):
    text = "pass  lock_1p0: locked\nFAIL  lock_1p0: band\ncase lock_1p0 checks 10 failures 1\n"
    assert bench.case_counts("lock_1p0", text, 0) == (10, 1)


def test_counts_keep_checks_and_failures_apart(bench):
    assert bench.case_counts("drift", "case drift checks 3 failures 7\n", 0) == (3, 7)
    assert bench.case_counts("drift", "case drift checks 7 failures 3\n", 0) == (7, 3)


def test_missing_summary_is_not_a_pass(bench):
    assert bench.case_counts("lock_1p0", "pass  lock_1p0: locked\n", 0) is None


def test_summary_of_another_case_is_not_taken(bench):
    assert bench.case_counts("lock_1p0", "case lock_1p2 checks 10 failures 0\n", 0) is None


def test_fatal_or_exit_code_fails(bench):
    text = "case lock_1p0 checks 10 failures 0\n"
    assert bench.case_counts("lock_1p0", "FATAL: model: key cf missing\n" + text, 0) is None
    assert bench.case_counts("lock_1p0", text, 1) is None


def test_garbled_summary_fails(bench):
    assert bench.case_counts("lock_1p0", "case lock_1p0 checks ten failures 0\n", 0) is None
