import math

import pytest

from rimec import margins
from rimec.margins import MarginError

LOW = {"name": "window_lo", "min": 0.22, "max": 0.28, "unit": "V", "stretch": False}
CEILING = {"name": "phase_error", "min": None, "max": 5.0, "unit": "ps", "stretch": False}
FLOOR = {"name": "locked", "min": 1.0, "max": None, "unit": "", "stretch": False}


def test_margin_takes_the_nearer_limit_in_either_order():
    assert margins.margin(LOW, 0.25) == pytest.approx(0.03)
    assert margins.margin(LOW, 0.27) == pytest.approx(0.01)
    assert margins.margin(LOW, 0.23) == pytest.approx(0.01)
    assert margins.margin(CEILING, 1.35) == pytest.approx(3.65)
    assert margins.margin(FLOOR, 1.0) == 0.0


def test_margin_outside_the_limit_is_negative():
    assert margins.margin(CEILING, 6.0) == pytest.approx(-1.0)
    assert margins.margin(LOW, 0.30) == pytest.approx(-0.02)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_margin_of_a_bad_figure_fails(bad):
    with pytest.raises(MarginError):
        margins.margin(CEILING, bad)


def test_margin_lost_as_a_share_of_the_nominal_margin():
    assert margins.margin_lost(2.0, 1.5) == pytest.approx(0.25)
    assert margins.margin_lost(2.0, -1.0) == pytest.approx(1.5)
    assert margins.margin_lost(2.0, 3.0) == pytest.approx(-0.5)
    assert margins.margin_lost(0.0, 0.0) == 0.0
    assert margins.margin_lost(0.0, -1e-3) == math.inf
    with pytest.raises(MarginError, match="already outside"):
        margins.margin_lost(-1.0, 0.5)


def test_rows_need_a_limit():
    with pytest.raises(MarginError, match="neither"):
        margins.rows_of({"spec": [{"name": "x", "figure": "b.x"}]}, {})
    rows = margins.rows_of({"spec": [{"name": "x", "figure": "loop.x_ps", "max": 5, "corners": ["tt"]}]},
                           {"spec": [{"name": "y", "figure": "vcdl.y", "min": 1}]})
    assert [(row["name"], row["bench"], row["corners"]) for row in rows] == [("x", "loop", ["tt"]), ("y", "vcdl", None)]


def test_values_read_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_error,tt,1.35,ps,schematic\nphase_error,ss,0.76,ps,schematic\n")
    assert margins.read_values(path) == {("phase_error", "tt"): 1.35, ("phase_error", "ss"): 0.76}
    path.write_text("row,where,value,unit,netlist\nphase_error,tt,n/a,ps,schematic\n")
    with pytest.raises(MarginError, match="not a number"):
        margins.read_values(path)
    path.write_text("row,where,value,unit,netlist\nphase_error,tt,1,ps,schematic\nphase_error,tt,2,ps,schematic\n")
    with pytest.raises(MarginError, match="twice"):
        margins.read_values(path)
    path.write_text("name,value\nphase_error,1\n")
    with pytest.raises(MarginError, match="columns"):
        margins.read_values(path)
    with pytest.raises(MarginError, match="cannot read"):
        margins.read_values(tmp_path / "missing.csv")


def test_compare_keeps_a_missing_doubled_figure_and_ranks_the_largest_fall():
    nominal = {("phase_error", "tt"): 1.0, ("phase_error", "ss"): 2.0, ("window_lo", "tt"): 0.25}
    changed = {("phase_error", "tt"): 3.0, ("window_lo", "tt"): 0.252}
    records = margins.compare([CEILING, LOW], nominal, changed)
    by_key = {(r["row"], r["corner"]): r for r in records}
    assert by_key[("phase_error", "ss")]["changed"] is None and by_key[("phase_error", "ss")]["move"] is None
    assert by_key[("phase_error", "tt")]["move"] == pytest.approx(-2.0)
    assert by_key[("window_lo", "tt")]["move"] == pytest.approx(-0.002)
    # phase_error at tt lost 2 of its 4 ps, window_lo 0.002 of its 0.03 V
    worst = margins.largest_moves(records)
    assert [(r["row"], r["corner"]) for r in worst] == [("phase_error", "tt"), ("window_lo", "tt")]
    assert [(r["row"], r["corner"]) for r in margins.largest_moves(records[::-1])] == \
        [("phase_error", "tt"), ("window_lo", "tt")]
    gained = margins.compare([CEILING], {("phase_error", "tt"): 3.0}, {("phase_error", "tt"): 1.0})
    assert margins.largest_moves(gained) == []


def test_splice_replaces_only_the_marked_section(tmp_path):
    from rimec import simruns
    doc = tmp_path / "report.md"
    simruns.splice(doc, "<!-- a -->", "<!-- b -->", "Report", "<!-- a -->\nfirst\n<!-- b -->\n")
    doc.write_text(doc.read_text() + "\nNotes kept.\n")
    simruns.splice(doc, "<!-- a -->", "<!-- b -->", "Report", "<!-- a -->\nsecond\n<!-- b -->\n")
    text = doc.read_text()
    assert text.startswith("# Report") and "second" in text and "first" not in text and "Notes kept." in text
    doc.write_text("no markers\n")
    with pytest.raises(MarginError, match="no <!-- a -->"):
        simruns.splice(doc, "<!-- a -->", "<!-- b -->", "Report", "x")


def test_failure_reason_names_the_first_cause(tmp_path):
    from rimec import simruns
    log = tmp_path / "run.log"
    log.write_text("window ss: started\nrow window_lo, not measured: op failed\nSIGNOFF ERROR: deck never uses {res_scale}\n")
    assert simruns.failure_reason(log).startswith("SIGNOFF ERROR")
    log.write_text("row window_lo, not measured: " + "x" * 400 + "\n")
    assert simruns.failure_reason(log, width=50).endswith("...") and len(simruns.failure_reason(log, width=50)) == 50
    log.write_text("all quiet\n")
    assert simruns.failure_reason(log) == "the log names no reason"
    assert simruns.failure_reason(tmp_path / "none.log").startswith("no log")


def test_compare_keeps_only_the_rows_own_corners():
    row = dict(CEILING, corners=["tt"])
    records = margins.compare([row], {("phase_error", "tt"): 1.0}, {("phase_error", "tt"): 2.0, ("phase_error", "ff"): 9.0})
    assert [(r["row"], r["corner"]) for r in records] == [("phase_error", "tt")]


def test_reuse_reads_an_earlier_run_and_an_unfinished_one_as_none(tmp_path):
    from rimec import simruns
    folder = tmp_path / "loop_ff"
    assert simruns.simulate("cfg", "loop", "ff", [], folder, reuse=True)[0] is None
    folder.with_suffix(".exit").write_text("1 1252.0\n")
    assert simruns.simulate("cfg", "loop", "ff", [], folder, reuse=True)[:2] == (1, 1252.0)
    folder.with_suffix(".exit").write_text("garbled\n")
    with pytest.raises(MarginError, match="no exit code"):
        simruns.simulate("cfg", "loop", "ff", [], folder, reuse=True)


def test_compare_of_a_row_missed_at_the_nominal_load_loses_nothing():
    records = margins.compare([CEILING], {("phase_error", "ss"): 6.0}, {("phase_error", "ss"): 7.0})
    assert records[0]["lost"] is None and records[0]["move"] == pytest.approx(-1.0)
    assert margins.largest_moves(records) == []
