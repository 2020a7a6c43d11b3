import re
from pathlib import Path

PS_PER_NS = 1000.0
AGREEMENT_PS = 0.01   # the flow prints two decimals, the corner report three

SECTION = re.compile(r"^=+\n(.+?)\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
WORST_SETUP = re.compile(r"^worst slack max (\S+)$", re.M)
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER_LINE = re.compile(r"^corner (\S+) setup (\S+) hold (\S+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ANTENNAS = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", re.M)
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 \S+% utilization\.$", re.M)
CELL_REPORT = re.compile(r"^Cell type report:\s+Count\s+Area\n((?:  \S.*\n)+)", re.M)
CELL_ROW = re.compile(r"^  (\S.*?\S)\s+(\d+)\s+(\S+)$")
ELECTRICAL = {"slew": "max slew violation count", "capacitance": "max cap violation count",
              "fanout": "max fanout violation count"}
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
# what check_setup may report without voiding the slack: the analog controls are false paths by design
HARMLESS = ("unconstrained endpoint",)
STEP_TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", re.M)


class ReportError(Exception):
    pass


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what}: {word!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: {word!r} is not a number")
    return value


def _count(word, what):
    if not re.fullmatch(r"\d+", word):
        raise ReportError(f"{what}: {word!r} is not a count")
    return int(word)


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


def sections(text, stage):
    """{name: body} of a report_metrics file, with the stage's prefix taken off each name."""
    found = {}
    for match in SECTION.finditer(text):
        title = match.group(1).strip()
        if not title.startswith(stage + " "):
            raise ReportError(f"section {title!r} is not of stage {stage!r}")
        found[title[len(stage) + 1:]] = match.group(2)
    if not found:
        raise ReportError(f"no section of stage {stage!r}")
    return found


def flow_slack(text, stage="finish"):
    """(worst setup, worst hold) in ps from the flow's own metrics report of a stage."""
    found = sections(text, stage)
    for name in ("report_worst_slack", "report_checks -path_delay min"):
        if name not in found:
            raise ReportError(f"the {stage} report has no section {name!r}")
    setup = WORST_SETUP.findall(found["report_worst_slack"])
    if len(setup) != 1 or found["report_worst_slack"].strip() != f"worst slack max {setup[0]}":
        raise ReportError(f"unreadable worst slack: {found['report_worst_slack'].strip()!r}")
    holds = PATH_SLACK.findall(found["report_checks -path_delay min"])
    if not holds:
        raise ReportError("the hold paths give no slack")
    hold = min(_number(value, "hold slack") for value, _ in holds)
    for value, verdict in holds:
        if (_number(value, "hold slack") < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"hold slack {value} is called {verdict}")
    return _number(setup[0], "worst setup slack"), hold


def corner_slack(text):
    """{corner: (setup, hold)} in ps from the corner report that the flow writes after its own."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line in the corner report: {line!r}")
        corner = match.group(1)
        if corner in found:
            raise ReportError(f"corner {corner} is reported twice")
        found[corner] = (_number(match.group(2), f"{corner} setup"), _number(match.group(3), f"{corner} hold"))
    if not found:
        raise ReportError("the corner report is empty")
    return found


def clock_problems(text):
    """{warning: count} of check_setup that void the slack; unconstrained endpoints are not among them."""
    problems = {}
    for line in text.splitlines():
        if not line.startswith("Warning"):
            continue
        match = CHECK_WARNING.match(line.strip())
        if not match:
            raise ReportError(f"unparsed warning in the timing setup check: {line!r}")
        if not match.group(2).startswith(HARMLESS):
            problems[match.group(2)] = int(match.group(1))
    return problems


def worst(corners, corners_expected):
    """(setup, hold, setup corner, hold corner): the worst of each over the expected corners."""
    missing = sorted(set(corners_expected) - set(corners))
    extra = sorted(set(corners) - set(corners_expected))
    if missing or extra:
        raise ReportError(f"corners {sorted(corners)} reported, {sorted(corners_expected)} expected")
    setup_corner = min(corners, key=lambda name: corners[name][0])
    hold_corner = min(corners, key=lambda name: corners[name][1])
    return corners[setup_corner][0], corners[hold_corner][1], setup_corner, hold_corner


def route_violations(text):
    """Violations that the detailed router leaves: its count after its last pass."""
    if not ROUTE_DONE.search(text):
        raise ReportError("the routing log does not say that detailed routing completed")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("the routing log gives no count of violations")
    return _count(counts[-1], "route violations")


def antenna_violations(text):
    """Nets that break the antenna rule in the last check of the routing log."""
    counts = ANTENNAS.findall(text)
    if not counts:
        raise ReportError("the routing log gives no antenna check")
    return _count(counts[-1], "antenna violations")


def electrical_violations(text, stage="finish"):
    """{slew, capacitance, fanout: count} of the pins past their limits in a stage's metrics report."""
    found = sections(text, stage)
    counts = {}
    for name, words in ELECTRICAL.items():
        section = words.replace(" count", "_count").replace(" ", "_")
        body = found.get(section)
        if body is None:
            raise ReportError(f"the {stage} report has no section {section!r}")
        match = re.fullmatch(re.escape(words) + r" (\S+)", body.strip())
        if not match:
            raise ReportError(f"unreadable {section}: {body.strip()!r}")
        counts[name] = _count(match.group(1), section)
    return counts


def cells_and_area(text):
    """(cells, flip-flops, area in um2) of the final log, fill cells left out as the design area leaves them."""
    reports = CELL_REPORT.findall(text)
    areas = DESIGN_AREA.findall(text)
    if len(reports) != 1:
        raise ReportError(f"the final log has {len(reports)} cell type reports, not one")
    if len(areas) != 1:
        raise ReportError(f"the final log has {len(areas)} design areas, not one")
    rows = {}
    for line in reports[0].splitlines():
        match = CELL_ROW.match(line)
        if not match:
            raise ReportError(f"unparsed line in the cell type report: {line!r}")
        rows[match.group(1)] = _count(match.group(2), match.group(1))
    for name in ("Total", "Sequential cell"):
        if name not in rows:
            raise ReportError(f"the cell type report has no row {name!r}")
    total = sum(count for name, count in rows.items() if name != "Total")
    if total != rows["Total"]:
        raise ReportError(f"the cell type report's rows add up to {total}, its total is {rows['Total']}")
    return rows["Total"] - rows.get("Fill cell", 0), rows["Sequential cell"], _number(areas[0], "design area")


def step_times(logs):
    """[(step, wall s, cpu s)] of each step log, in the flow's order."""
    steps = []
    for path in sorted(Path(logs).glob("[0-9]_*.log")):
        if path.name.endswith(".tmp.log"):
            continue
        times = STEP_TIME.findall(_read(path))
        if not times:
            raise ReportError(f"{path} gives no elapsed time")
        wall = cpu = 0.0
        for hours, minutes, seconds, user, system in times:
            wall += int(hours or 0) * 3600 + int(minutes) * 60 + _number(seconds, "elapsed")
            cpu += _number(user, "user time") + _number(system, "system time")
        steps.append((path.stem, wall, cpu))
    if not steps:
        raise ReportError(f"no step logs in {logs}")
    return steps


def folders(work, platform, design, variant="base"):
    """(reports, logs) folders of a flow run under its work folder."""
    work = Path(work)
    return (work / "reports" / platform / design / variant, work / "logs" / platform / design / variant)


def routed(work, platform, design, corners=("slow", "fast"), variant="base"):
    """Every figure of a finished flow run under the work folder."""
    reports, logs = folders(work, platform, design, variant)
    final = _read(reports / "6_finish.rpt")
    setup, hold = flow_slack(final)
    split = corner_slack(_read(reports / "6_corner_slack.rpt"))
    corner_setup, corner_hold, setup_corner, hold_corner = worst(split, corners)
    if abs(corner_setup - setup) > AGREEMENT_PS or abs(corner_hold - hold) > AGREEMENT_PS:
        raise ReportError(f"the corners' worst setup {corner_setup} and hold {corner_hold} ps differ from the flow's "
                          f"{setup} and {hold} ps")
    cells, flops, area = cells_and_area(_read(logs / "6_report.log"))
    route_log = _read(logs / "5_2_route.log")
    return {
        "setup_slack_ns": setup / PS_PER_NS,
        "hold_slack_ns": hold / PS_PER_NS,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "corners": split,
        "route_violations": route_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        "electrical": electrical_violations(final),
        "cells": cells,
        "flops": flops,
        "area_um2": area,
        "steps": step_times(logs),
    }
