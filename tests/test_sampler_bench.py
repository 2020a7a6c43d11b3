import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ENV = {"vdd": 0.7, "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
STALL = 'doAnalyses: TRAN:  Timestep too small; time = 2.3e-09, timestep = 3.75e-24: trouble with node "phi0"\n'


def bench():
    spec = importlib.util.spec_from_file_location("sampler_bench", ROOT / "benches" / "sampler.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_run(module, logs):
    """Each call writes the next log; any log but "" fails like spicelog.run."""
    steps = []

    def run(folder, name, deck):
        steps.append(next(line for line in deck.split("\n") if line.startswith("tran")).split()[4])
        text = logs[len(steps) - 1]
        (Path(folder) / f"{name}.log").write_text(text or "done\n")
        if text:
            raise module.RunError(f"{name}: {text.strip()}")
        return "done\n"

    module.run = run
    return steps


def test_stalled_run_reruns_at_the_next_step(tmp_path):
    module = bench()
    steps = fake_run(module, [STALL, ""])
    assert module.simulate(tmp_path, ENV, 7e-9) == "2p"
    assert steps == ["4p", "2p"]


def test_clean_run_keeps_the_first_step(tmp_path):
    module = bench()
    steps = fake_run(module, [""])
    assert module.simulate(tmp_path, ENV, 7e-9) == "4p"
    assert steps == ["4p"]


def test_other_failure_is_not_rerun(tmp_path):
    module = bench()
    steps = fake_run(module, ["Error: no such vector v(s0)\n", ""])
    with pytest.raises(module.RunError):
        module.simulate(tmp_path, ENV, 7e-9)
    assert steps == ["4p"]


def test_stall_at_the_last_step_fails(tmp_path):
    module = bench()
    steps = fake_run(module, [STALL, STALL, STALL])
    with pytest.raises(module.RunError):
        module.simulate(tmp_path, ENV, 7e-9)
    assert steps == ["4p", "2p", "1p"]
