#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec.measure import (  # noqa: E402
    decay_ratio,
    loop_lock,
    loop_bandwidth_3db_hz,
    loop_bandwidth_hz,
    loop_gain,
    phase_errors,
    settling_index,
)
from rimec.waves import read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "loop_behavioural.sp"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_params(path):
    """Plain numeric .param values of the deck (expressions are skipped)."""
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line.split("$")[0]):
                number = spice_number(value)
                if number is not None:
                    params[name] = number
    return params


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "loop_behavioural"))
    work.mkdir(parents=True, exist_ok=True)
    waves_file = work / "loop_behavioural.txt"
    waves_file.unlink(missing_ok=True)

    # SIMULATION
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with code {result.returncode}, see {work / 'run.log'}")

    # MEASUREMENT
    params = deck_params(DECK)
    vdd, period = params["vdd"], 1 / params["fref"]
    waves = read_wrdata(waves_file)
    _, errors = phase_errors(waves["time"], waves["v(t0)"], waves["v(t8)"], vdd / 2, period)
    ratio = decay_ratio(errors, 0.5e-12)
    settled = settling_index(errors, 1e-12)
    cf = params["icp"] * abs(params["kd"]) / params["g"]
    design_g = loop_gain(params["icp"], params["kd"], cf)
    state = loop_lock(errors, design_g)
    measured_g = 1 - ratio

    figures = {
        "cycles": len(errors),
        "first_error_ps": errors[0] * 1e12,
        "expected_first_error_ps": (params["d0"] - period) * 1e12,
        "decay_ratio": ratio,
        "g_measured": measured_g,
        "g_design": design_g,
        "g_error_pct": 100 * (measured_g / design_g - 1),
        "bw_mhz": loop_bandwidth_hz(measured_g, params["fref"]) / 1e6,
        "bw_3db_mhz": loop_bandwidth_3db_hz(measured_g, params["fref"]) / 1e6,
        "settling_cycles_1ps": -1 if settled is None else settled,
        "final_error_ps": state.error * 1e12,
        "final_spread_ps": state.spread * 1e12,
        "locked": int(state.locked),
        "final_vctrl_v": waves["v(vctrl)"][-1],
        "expected_vctrl_v": params["vmid"] + (period - params["d0"]) / params["kd"],
        "wall_s": time.monotonic() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if os.environ.get("LOOP_ERRORS"):
        print(" ".join(f"{error * 1e12:.3f}" for error in errors))


if __name__ == "__main__":
    main()
