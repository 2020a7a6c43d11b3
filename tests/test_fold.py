import pytest

from rimec.fold import EDGES, form_difference, largest_difference, read_edges, sliced_subcircuit, use_sliced

TEXT = """edge_t0_ps = 2360.1
edge_t1_ps = 2490.25
edge_t2_ps = 2620.5
edge_t3_ps = 2750.0
fall_t3_ps = 3250.0
"""


def test_reads_every_edge():
    edges = read_edges(TEXT)
    assert edges["edge_t1_ps"] == pytest.approx(2490.25)
    assert edges["fall_t3_ps"] == pytest.approx(3250.0)


def test_missing_edge_fails():
    with pytest.raises(ValueError, match="fall_t3_ps"):
        read_edges(TEXT.replace("fall_t3_ps = 3250.0\n", ""))


def test_garbled_edge_fails():
    with pytest.raises(ValueError, match="not a number"):
        read_edges(TEXT.replace("2620.5", "2620.5.1"))
    with pytest.raises(ValueError, match="not a positive number"):
        read_edges(TEXT.replace("2620.5", "0"))


def test_edge_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        read_edges(TEXT + "edge_t0_ps = 2360.2\n")


def test_largest_difference_in_both_orders():
    first = read_edges(TEXT)
    second = dict(first, edge_t2_ps=2620.5 + 0.25, edge_t0_ps=2360.1 - 0.1)
    assert largest_difference(first, second) == pytest.approx(0.25)
    assert largest_difference(second, first) == pytest.approx(0.25)


def test_different_names_fail():
    first = read_edges(TEXT)
    with pytest.raises(ValueError):
        largest_difference(first, {"edge_t0_ps": 1.0})


CELL_FILE = """.subckt cell a b
N1 a b 0 0 nmos nfin=2
.ends cell

* SLICED FORM
.subckt cell_sliced a b
N1 a b 0 0 nmos nfin=1
N2 a b 0 0 nmos nfin=1
.ends cell_sliced
"""


def test_sliced_subcircuit_is_the_named_block():
    lines = sliced_subcircuit(CELL_FILE, "cell")
    assert lines[0] == ".subckt cell_sliced a b"
    assert lines[-1] == ".ends cell_sliced"
    assert len(lines) == 4


def test_sliced_subcircuit_missing_or_twice_fails():
    with pytest.raises(ValueError, match="found 0"):
        sliced_subcircuit(CELL_FILE, "other")
    with pytest.raises(ValueError, match="found 2"):
        sliced_subcircuit(CELL_FILE + CELL_FILE, "cell")
    with pytest.raises(ValueError, match="no .ends"):
        sliced_subcircuit(CELL_FILE.replace(".ends cell_sliced\n", ""), "cell")


def test_use_sliced_renames_only_the_cell():
    lines = ["Xd0 a b cell", "Xt0 a t tap", "Xd1 b c CELL", "Rcell a b 1k"]
    assert use_sliced(lines, "cell") == ["Xd0 a b cell_sliced", "Xt0 a t tap", "Xd1 b c cell_sliced",
                                         "Rcell a b 1k"]
    with pytest.raises(ValueError, match="no instance"):
        use_sliced(["Xt0 a t tap"], "cell")


def test_window_forms_difference_in_both_orders():
    text = ("merged_amp_hi_mv = 149.1745\nmerged_stage_hi_mv = 623.0242\nmerged_amp_lo_mv = 6.4610\n"
            "merged_lo_b_mv = 699.7589\nsliced_amp_hi_mv = 149.1735\nsliced_stage_hi_mv = 623.0242\n"
            "sliced_amp_lo_mv = 6.4613\nsliced_lo_b_mv = 699.7589\n")
    assert form_difference(text) == pytest.approx(0.0010)
    swapped = text.replace("merged_", "other_").replace("sliced_", "merged_").replace("other_", "sliced_")
    assert form_difference(swapped) == pytest.approx(0.0010)
    with pytest.raises(ValueError, match="sliced_lo_b_mv"):
        form_difference(text.replace("sliced_lo_b_mv = 699.7589\n", ""))
    assert set(read_edges(TEXT + text)) == set(EDGES)
