import os
import subprocess
import sys
from pathlib import Path

import pytest

from rimec.flow_reports import (ReportError, antenna_violations, cells_and_area, clock_problems, corner_slack,
                                electrical_violations, flow_slack, route_violations, routed, step_times, worst)

ROOT = Path(__file__).resolve().parents[1]


def section(stage, name, body):
    rule = "=" * 74
    return f"\n{rule}\n{stage} {name}\n{'-' * 74}\n{body}\n"


def hold_path(slack, group="clk_logic"):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: u_sync.meta[0]$_DFF_PN0_\nEndpoint: u_sync.q[0]$_DFF_PN0_\nPath Group: {group}\n"
            f"Path Type: min\nCorner: fast\n\n{'-' * 77}\n{slack:>39.2f}   slack ({verdict})\n\n")


def metrics(stage="finish", setup="-13.97", holds=(63.21, 17.54), counts=(0, 0, 0)):
    return (section(stage, "report_tns", "tns max -13.97")
            + section(stage, "report_worst_slack", f"worst slack max {setup}")
            + section(stage, "report_checks -path_delay min", "".join(hold_path(value) for value in holds))
            + section(stage, "max_slew_violation_count", f"max slew violation count {counts[0]}")
            + section(stage, "max_fanout_violation_count", f"max fanout violation count {counts[1]}")
            + section(stage, "max_cap_violation_count", f"max cap violation count {counts[2]}"))


CORNERS = "corner slow setup -13.967 hold 63.206\ncorner fast setup 118.625 hold 17.538\n"

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 525.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 57.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
Elapsed time: 2:57.31[h:]min:sec. CPU time: user 319.70 sys 14.36 (188%). Peak memory: 1740716KB.
"""

CELL_REPORT = """Cell type report:                       Count       Area
  Fill cell                              3653     418.02
  Tap cell                                253       7.38
  Tie cell                                274      11.98
  Inverter                                494      22.92
  Sequential cell                         269     101.97
  Multi-Input combinational cell         1645     184.32
  Total                                  6588     746.60
Report metrics stage 6, finish...

Design area 329 um^2 44% utilization.
"""


# FLOW'S SLACK

def test_known_report_gives_its_slack():
    assert flow_slack(metrics()) == (-13.97, 17.54)


@pytest.mark.parametrize("holds", [(17.54, 63.21), (63.21, 17.54)])
def test_hold_is_the_worst_path_in_either_order(holds):
    assert flow_slack(metrics(holds=holds))[1] == 17.54


def test_a_violated_hold_is_read_with_its_sign():
    assert flow_slack(metrics(holds=(12.0, -4.25)))[1] == -4.25


def test_a_stage_of_its_own():
    assert flow_slack(metrics("global route", setup="-29.62"), "global route") == (-29.62, 17.54)


def test_missing_worst_slack_fails():
    text = metrics().replace("report_worst_slack", "report_wns")
    with pytest.raises(ReportError, match="report_worst_slack"):
        flow_slack(text)


@pytest.mark.parametrize("setup", ["nan", "-13.97ps", "INF"])
def test_garbled_worst_slack_fails(setup):
    with pytest.raises(ReportError):
        flow_slack(metrics(setup=setup))


def test_hold_called_met_while_negative_fails():
    text = metrics().replace("17.54   slack (MET)", "-17.54   slack (MET)")
    with pytest.raises(ReportError, match="MET"):
        flow_slack(text)


def test_no_hold_path_fails():
    text = metrics(holds=())
    with pytest.raises(ReportError, match="hold"):
        flow_slack(text)


def test_a_section_of_another_stage_fails():
    with pytest.raises(ReportError, match="stage"):
        flow_slack(metrics("cts final"))


def test_electrical_counts():
    assert electrical_violations(metrics(counts=(3, 0, 1))) == {"slew": 3, "fanout": 0, "capacitance": 1}
    text = metrics().replace("max cap violation count 0", "max cap violation count -")
    with pytest.raises(ReportError, match="max_cap"):
        electrical_violations(text)


# CORNERS

def test_corner_report():
    assert corner_slack(CORNERS) == {"slow": (-13.967, 63.206), "fast": (118.625, 17.538)}


@pytest.mark.parametrize("text", [
    CORNERS + "corner slow setup 1.0 hold 2.0\n",
    CORNERS.replace("hold 17.538", "hold 17.5 ps"),
    CORNERS.replace("setup 118.625", "setup"),
    "",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(ReportError):
        corner_slack(text)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    values = {"slow": (-13.967, 63.206), "fast": (118.625, 17.538)}
    corners = {name: values[name] for name in order}
    assert worst(corners, ("slow", "fast")) == (-13.967, 17.538, "slow", "fast")


def test_a_missing_corner_fails():
    with pytest.raises(ReportError, match="expected"):
        worst({"slow": (1.0, 2.0)}, ("slow", "fast"))


# ROUTING

def test_route_violations_after_the_last_pass():
    assert route_violations(ROUTE_LOG) == 0
    assert route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


def test_unfinished_routing_fails():
    with pytest.raises(ReportError, match="completed"):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(ReportError, match="count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="count"):
        route_violations(ROUTE_LOG.replace("= 0.", "= many."))


def test_antennas_of_the_last_check():
    assert antenna_violations(ROUTE_LOG) == 0
    with pytest.raises(ReportError, match="antenna"):
        antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


# CELLS

def test_cells_leave_fill_out():
    assert cells_and_area(CELL_REPORT) == (2935, 269, 329.0)


@pytest.mark.parametrize("old, new", [
    ("6588", "6589"),
    ("  Tie cell                                274      11.98\n", "  Tie cell   many\n"),
    ("Design area 329 um^2", "Design area um^2"),
    ("  Sequential cell                         269     101.97\n", ""),
])
def test_garbled_cell_report_fails(old, new):
    with pytest.raises(ReportError):
        cells_and_area(CELL_REPORT.replace(old, new))


# TIMING SETUP CHECK

def test_unconstrained_controls_are_no_problem():
    text = "Warning: There are 17 unconstrained endpoints.\n  band[0]\n  cal_fail\n"
    assert clock_problems(text) == {}


def test_unclocked_registers_are_a_problem():
    text = ("Warning: There are 9 unclocked register/latch pins.\n  u_window_counter.running$_DFF_PN0_/CLK\n"
            "Warning: There is 1 combinational loop in the design.\n")
    assert clock_problems(text) == {"unclocked register/latch pins": 9, "combinational loop in the design": 1}


def test_garbled_warning_fails():
    with pytest.raises(ReportError):
        clock_problems("Warning: some registers have no clock\n")


# WHOLE RUN

def flow_tree(root, corners=CORNERS):
    reports = root / "reports/asap7/rimec_ctrl/base"
    logs = root / "logs/asap7/rimec_ctrl/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(metrics())
    (reports / "6_corner_slack.rpt").write_text(corners)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "6_report.log").write_text(CELL_REPORT + "Elapsed time: 0:13.13[h:]min:sec. CPU time: user 13.50 "
                                       "sys 1.72 (115%). Peak memory: 1KB.\n")
    return reports, logs


def test_whole_run_in_ns(tmp_path):
    flow_tree(tmp_path)
    result = routed(tmp_path, "asap7", "rimec_ctrl")
    assert result["setup_slack_ns"] == pytest.approx(-0.01397)
    assert result["hold_slack_ns"] == pytest.approx(0.01754)
    assert (result["setup_corner"], result["hold_corner"]) == ("slow", "fast")
    assert (result["route_violations"], result["antenna_violations"], result["cells"]) == (0, 0, 2935)
    assert result["steps"] == [("5_2_route", pytest.approx(177.31), pytest.approx(334.06)),
                               ("6_report", pytest.approx(13.13), pytest.approx(15.22))]


def test_corners_that_disagree_with_the_flow_fail(tmp_path):
    flow_tree(tmp_path, CORNERS.replace("-13.967", "-3.967"))
    with pytest.raises(ReportError, match="differ"):
        routed(tmp_path, "asap7", "rimec_ctrl")


def test_a_missing_report_fails(tmp_path):
    reports, _ = flow_tree(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(ReportError, match="6_corner_slack"):
        routed(tmp_path, "asap7", "rimec_ctrl")


def test_a_step_log_without_its_time_fails(tmp_path):
    _, logs = flow_tree(tmp_path)
    (logs / "4_1_cts.log").write_text("[INFO CTS-0001] done\n")
    with pytest.raises(ReportError, match="4_1_cts"):
        step_times(logs)


# BENCH

def test_bench_outside_signoff_refuses_to_run():
    bare = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-B", str(ROOT / "benches/flow.py")], cwd=ROOT, env=bare,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert "= " not in done.stdout
