import os
import subprocess
import sys
from pathlib import Path

import pytest

from rimec.spicelog import RunError, check_log, environment, figures

ROOT = Path(__file__).resolve().parents[1]


# ENVIRONMENT

def signoff_variables(monkeypatch, **values):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_environment_reads_the_supply(monkeypatch, tmp_path):
    signoff_variables(monkeypatch, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice",
                      SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.665")
    found = environment()
    assert found["vdd"] == 0.665
    assert found["SIGNOFF_DIR"] == str(tmp_path)


def test_environment_without_a_supply_fails(monkeypatch, tmp_path):
    signoff_variables(monkeypatch, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice", SIGNOFF_DIR=str(tmp_path))
    with pytest.raises(RunError, match="SIGNOFF_VDD"):
        environment()


@pytest.mark.parametrize("word", ["0.7V", "nan", "-0.7", "0", "0_7"])
def test_environment_with_a_garbled_supply_fails(monkeypatch, tmp_path, word):
    signoff_variables(monkeypatch, SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="c.spice",
                      SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=word)
    with pytest.raises(RunError, match="SIGNOFF_VDD"):
        environment()


@pytest.mark.parametrize("bench", ["sampler.py", "combiner.py", "vcdl.py"])
def test_bench_outside_signoff_refuses_to_run(tmp_path, bench):
    bare = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-B", str(ROOT / "benches" / bench)], cwd=ROOT, env=bare,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
    assert "= " not in done.stdout


# LOG

def test_clean_log_passes():
    check_log("Circuit: phase sampler over t8 phase errors\nWarning: vdd is large\nsmp1_c0 = 6.9e-01\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(t9)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"x1.a\"",
    "ngspice.c: simulation(s) aborted",
    "lo_rise_v failed!",
    "  error on line 12 :",
    "Fatal error: out of memory",
])
def test_failed_run_stops(line):
    with pytest.raises(RunError):
        check_log(f"Circuit: a deck\n{line}\nx = 1\n")


def test_empty_log_stops():
    with pytest.raises(RunError, match="empty"):
        check_log("  \n")


def test_names_with_error_in_them_are_no_failure():
    check_log("step_error_ps = 0.13\nsampler_window_errors = 0\n")


# FIGURES

def test_figures_read_every_name():
    text = "title\nset0 = 1.8e-11\nReset0   =  -2.5E-12 \nother = 3\n"
    assert figures(text, ["set0", "reset0"]) == {"set0": 1.8e-11, "reset0": -2.5e-12}


def test_figures_missing_twice_or_garbled_fail():
    with pytest.raises(RunError, match="not printed: reset0"):
        figures("set0 = 1\n", ["set0", "reset0"])
    with pytest.raises(RunError, match="more than once"):
        figures("set0 = 1\nset0 = 2\n", ["set0"])
    with pytest.raises(RunError, match="not a number"):
        figures("set0 = failed\n", ["set0"])
    with pytest.raises(RunError, match="not a number"):
        figures("set0 = nan\n", ["set0"])
    with pytest.raises(ValueError):
        figures("set0 = 1\n", ["set0", "SET0"])
