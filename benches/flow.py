#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec import flow_reports  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "rimec_ctrl"
THREADS = 2  # fixed, so that a 2-core CI machine runs the same flow
# Detailed routing repairs no timing, and the routed block's slack came within
# 16 ps of the global route's in the first runs, so a miss of more than 100 ps
# there stops the flow before its longest step.
STOP_PS = 100.0


class FlowError(Exception):
    pass


def make(work, env, target):
    """Runs the stock flow up to a target; the flow's own Makefile, never its lvs."""
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", target]
    log = work / f"make_{target}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print("\n".join(log.read_text(errors="replace").splitlines()[-30:]))
        raise FlowError(f"make {target} exited with {done.returncode}; see {log}")


def main():
    parser = argparse.ArgumentParser(description="rimec_ctrl through the kit's stock OpenROAD flow for asap7")
    parser.add_argument("--out", help="a folder for the flow's work, in place of $SIGNOFF_DIR")
    options = parser.parse_args()
    started = time.monotonic()
    before = os.times()

    # FOLDERS
    out = options.out or os.environ.get("SIGNOFF_DIR")
    if not out or not os.environ.get("FLOW_HOME"):
        raise FlowError("SIGNOFF_DIR (or --out) and FLOW_HOME must be set")
    work = Path(out).resolve() / "orfs"
    # The flow keeps Yosys state and KLayout settings under $HOME and a Yosys
    # cache under $TMPDIR, so both point into the work folder.
    env = dict(os.environ, HOME=str(work / "home"), TMPDIR=str(work / "tmp"))
    for name in ("HOME", "TMPDIR"):
        Path(env[name]).mkdir(parents=True, exist_ok=True)
    reports, _ = flow_reports.folders(work, PLATFORM, DESIGN)

    # UP TO GLOBAL ROUTING
    make(work, env, "grt")
    check = (reports / "5_check_setup.rpt").read_text()
    problems = flow_reports.clock_problems(check)
    if problems:
        print(check)
        raise FlowError("the timing setup check finds " + ", ".join(f"{count} {what}" for what, count in problems.items()))
    setup, hold = flow_reports.flow_slack((reports / "5_global_route.rpt").read_text(), "global route")
    print(f"global route: setup {setup:.1f} ps, hold {hold:.1f} ps")

    # DETAILED ROUTING AND FINAL REPORT
    if min(setup, hold) < -STOP_PS:
        print(f"the flow stops after global routing, more than {STOP_PS:.0f} ps short; its slack stands for the "
              "routed block's and route_violations is not measured")
        print(f"setup_slack_ns = {setup / 1000:.4f}")
        print(f"hold_slack_ns = {hold / 1000:.4f}")
    else:
        make(work, env, "finish")
        result = flow_reports.routed(work, PLATFORM, DESIGN)
        for corner, (corner_setup, corner_hold) in result["corners"].items():
            print(f"{corner}: setup {corner_setup:.1f} ps, hold {corner_hold:.1f} ps")
        print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
        print(f"route_violations = {result['route_violations']}")
        print(f"antenna_violations = {result['antenna_violations']}")
        for name, count in result["electrical"].items():
            print(f"max_{name}_violations = {count}")
        print(f"cells = {result['cells']}")
        print(f"flops = {result['flops']}")
        print(f"area_um2 = {result['area_um2']:.0f}")

    # RUN TIME
    steps = flow_reports.step_times(work / "logs" / PLATFORM / DESIGN / "base")
    for step, wall, cpu in steps:
        print(f"{step}: {wall:.0f} s, {cpu:.0f} cpu s")
    after = os.times()
    print(f"cpu_s = {after.children_user - before.children_user + after.children_system - before.children_system:.0f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, flow_reports.ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
