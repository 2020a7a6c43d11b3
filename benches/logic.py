#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec import model_params  # noqa: E402
from rimec.listed import listed_misses  # noqa: E402

# longest first, so that the two workers end together
CASES = ["gain_sweep", "status_restarts", "drift", "band_boundary", "three_losses", "window_flicker",
         "stuck_short", "override_band", "override_trim", "window_count", "search_0", "search_1", "search_2",
         "search_3", "search_4", "search_5", "search_6", "status_ref_lost", "lock_0p8", "lock_1p0", "lock_1p2",
         "arm_0p8_duty60", "arm_1p2_duty40", "clamp_low_gain", "clamp_high_gain", "cal_fail_rail",
         "cal_fail_opposite", "beyond_fast", "beyond_slow", "false_lock_2t", "ref_stop_high_0p8",
         "ref_stop_low_0p8", "ref_stop_high_1p2", "ref_stop_low_1p2", "registers", "trim_timeout", "offset_0",
         "offset_p2", "offset_m2", "offset_p5", "offset_m5", "offset_p_t8", "offset_m_t8", "offset_p_t7"]
WORKERS = 2
PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "logic_miss_"   # a case of the open list whose failures are printed but not counted
SUMMARY = re.compile(r"^case (\S+) checks (\d+) failures (\d+)$", re.M)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class BenchError(Exception):
    pass


def sources(*extra):
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    return [str(path) for path in files] + [str(ROOT / "benches" / name) for name in extra]


def build(folder, top, files):
    out = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, "-o", str(out)] + files,
                          capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.exists():
        raise BenchError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")
    return out


def case_counts(case, text, returncode):
    """(checks, failures) from a case's output, or None if the run did not finish cleanly."""
    found = [m for m in SUMMARY.finditer(text) if m.group(1) == case]
    if returncode != 0 or len(found) != 1 or "FATAL" in text:
        return None
    return int(found[0].group(2)), int(found[0].group(3))


def run_case(vvp, params, case, folder):
    """(counts, log text) of one case; counts is None when the run did not finish."""
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+case={case}"],
                          capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{case}.log").write_text(text)
    return case_counts(case, text, done.returncode), text


def reset_test(folder):
    vvp = build(folder, "logic_reset_tb", [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
                + [str(ROOT / "benches" / "logic_reset_tb.sv")])
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / "reset.log").write_text(text)
    found = UNKNOWN.findall(text)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not finish:\n{text}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench around the real-number model")
    parser.add_argument("--params", help="a parameter file in place of the block runs (hand runs only)")
    options = parser.parse_args()
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # PARAMETERS
    if options.params:
        params = Path(options.params).resolve()
        print(f"parameters from {params}, not from block runs")
    else:
        try:
            env = model_params.environment()
            _, params, seconds = model_params.extract(env, folder / "blocks")
        except model_params.ExtractionError as error:
            print(f"logic: block runs failed: {error}", file=sys.stderr)
            return 1
        print(f"parameters from block runs at {env['SIGNOFF_CORNER']}: {params}")
        print(f"blocks_s = {sum(value for key, value in seconds.items() if key != 'line_retried_points'):.1f}")

    # LISTED MISSES
    try:
        misses = listed_misses(PENDING.read_text(), MISS_PREFIX)
    except (OSError, ValueError) as error:
        raise BenchError(f"{PENDING}: {error}") from None
    unknown_cases = sorted(set(misses) - set(CASES))
    if unknown_cases:
        raise BenchError(f"{PENDING} lists misses of no case: {', '.join(unknown_cases)}")

    # CASES
    vvp = build(folder, "logic_tb", sources("logic_tb.sv"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(vvp, params, case, folder), CASES))
    checks = failures = listed = 0
    broken = []
    for case, (counts, text) in zip(CASES, results):
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(line)
        if counts is None:
            broken.append(case)
            failures += 1
            print(f"case {case} did not finish; see {folder / (case + '.log')}")
            continue
        checks += counts[0]
        if case in misses:
            listed += counts[1]
            print(f"case {case}: {counts[0]} checks, {counts[1]} failed, a listed miss ({misses[case]})")
            if counts[1] == 0:
                print(f"case {case} passed here; it is listed as a miss in {PENDING}")
            continue
        failures += counts[1]
        print(f"case {case}: {counts[0]} checks, {counts[1]} failed")

    unknown = reset_test(folder)
    print(f"failures = {failures}")
    print(f"listed_miss_failures = {listed}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
