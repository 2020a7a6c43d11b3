import numpy as np
import pytest

from rimec.mismatch import (
    corner_vt_sigma,
    edge_through,
    flat_nets,
    flatten,
    hold_vctrl,
    logical_lines,
    peak_to_peak,
    pooled_stage_sigma,
    read_draws,
    read_state,
    rising_crossings,
    spacing_errors,
    subcircuit_table,
    threshold_draw,
    transistor_count,
    with_mismatch,
    worst_seed,
)

PS = 1e-12
NS = 1e-9

CELLS = """
.subckt inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2   ; pull-down
Np out in vdd vdd pmos_rvt l=20n nfin=2
Cw out vss {wire_cap}
.ends inv
.subckt buf a y VDD VSS
X1 a m VDD VSS inv
X2 m y vdd vss inv
R1 y
+ vss 1k $ continued
.ends buf
"""


# NETLIST TEXT

def test_comments_and_continuations():
    lines = logical_lines("* title\nR1 a b 1k ; note\n+ tc=0\nC1 a 0 1f $x=1\n\n")
    assert lines == ["R1 a b 1k tc=0", "C1 a 0 1f"]
    assert logical_lines("R2 a b 1k\n+ tc=0") == ["R2 a b 1k tc=0"]


def test_subcircuit_table():
    table, top = subcircuit_table(CELLS + "Xtop in out vdd 0 buf\n")
    assert table["buf"][0] == ["a", "y", "vdd", "vss"]
    assert len(table["inv"][1]) == 3
    assert top == ["Xtop in out vdd 0 buf"]


@pytest.mark.parametrize("text", [
    ".subckt a x\nR1 x 0 1k\n",                          # no .ends
    ".ends a\n",                                          # no .subckt
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",       # nested
    ".subckt a x w=1\nR1 x 0 1k\n.ends a\n",              # parameters
    ".subckt a x\n.ends a\n.subckt a x\n.ends a\n",       # twice
    "+ R1 x 0 1k\n",                                      # continuation of nothing
])
def test_garbled_subcircuits_fail(text):
    with pytest.raises(ValueError):
        subcircuit_table(text)


# FLATTENING

def flat_buffer():
    table, _ = subcircuit_table(CELLS)
    return flatten([".param wire_cap=0.1f", "Xb in out vdd 0 buf", "Cl out 0 1f"], table)


def test_flatten_names_and_nets():
    lines = flat_buffer()
    assert lines[0] == ".param wire_cap=0.1f"
    assert "Nxb.x1.nn xb.m in 0 0 nmos_rvt l=20n nfin=2" in lines
    assert "Nxb.x2.np out xb.m vdd vdd pmos_rvt l=20n nfin=2" in lines
    assert "Cxb.x2.cw out 0 {wire_cap}" in lines
    assert "Rxb.r1 out 0 1k" in lines
    assert lines[-1] == "Cl out 0 1f"
    assert transistor_count(lines) == 4
    assert set(flat_nets(lines)) == {"xb.m", "in", "0", "vdd", "out"}


@pytest.mark.parametrize("line", [
    "Xb in out vdd buf",              # a port short
    "Xb in out vdd 0 nothing",        # unknown subcircuit
    "Xb in out vdd 0 buf w=2",        # parameters
    "Qb c b e npn",                   # a kind it does not know
    "Nb d g s nmos_rvt",              # too few words
    "Nb d g s b nfin=2 nmos_rvt",     # no model after the nodes
])
def test_flatten_refuses(line):
    table, _ = subcircuit_table(CELLS)
    with pytest.raises(ValueError):
        flatten([line], table)


def test_flatten_refuses_recursion():
    table, _ = subcircuit_table(".subckt loop a\nX1 a loop\n.ends loop\n")
    with pytest.raises(ValueError):
        flatten(["Xl n loop"], table)


# MISMATCH

def draws_of(seed, sigma, count=4000):
    return np.array([threshold_draw(seed, f"n{k}", sigma) for k in range(count)])


def test_draws_fixed_by_seed_and_scaled_by_sigma():
    first = draws_of(7, 0.01)
    assert np.array_equal(first, draws_of(7, 0.01))
    assert not np.array_equal(first, draws_of(8, 0.01))
    assert np.std(first) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(first)) < 0.001
    assert np.std(draws_of(7, 0.02)) == pytest.approx(0.02, rel=0.05)
    # neighbouring seeds and names are not correlated
    assert abs(np.corrcoef(first, draws_of(8, 0.01))[0, 1]) < 0.1


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan")])
def test_bad_sigma_fails(sigma):
    with pytest.raises(ValueError):
        threshold_draw(1, "n1", sigma)
    with pytest.raises(ValueError):
        with_mismatch(flat_buffer(), 1, sigma)


def test_a_device_keeps_its_draw_when_others_change():
    lines, _ = with_mismatch(flat_buffer(), 3, 0.01)
    fewer, _ = with_mismatch([line for line in flat_buffer() if not line.startswith("Nxb.x1.")], 3, 0.01)
    assert read_draws(fewer) == {name: value for name, value in read_draws(lines).items()
                                 if name.startswith("nxb.x2.")}


def test_every_transistor_gets_its_own_draw():
    lines, draws = with_mismatch(flat_buffer(), 3, 0.01)
    written = read_draws(lines)
    assert list(written) == ["nxb.x1.nn", "nxb.x1.np", "nxb.x2.nn", "nxb.x2.np"]
    assert np.allclose(list(written.values()), draws, rtol=1e-5)
    assert len(set(written.values())) == 4
    assert all("delvtrand" not in line for line in lines if line[0] in "CR.")


def test_second_draw_and_missing_draw_fail():
    lines, _ = with_mismatch(flat_buffer(), 3, 0.01)
    with pytest.raises(ValueError):
        with_mismatch(lines, 4, 0.01)
    with pytest.raises(ValueError):
        read_draws(flat_buffer())
    with pytest.raises(ValueError):
        with_mismatch(flat_buffer() + flat_buffer()[1:2], 3, 0.01)
    with pytest.raises(ValueError):
        with_mismatch([".param a=1", "R1 a 0 1k"], 3, 0.01)


def test_corner_vt_sigma():
    header = "* ss\n.param vdd=0.665\n.param vt_sigma=0.01\n"
    assert corner_vt_sigma(None, header) == pytest.approx(0.01)
    assert corner_vt_sigma("0.02", header) == pytest.approx(0.02)
    for variable, text in ((None, "* tt\n"), (None, header + ".param vt_sigma=0.02\n"), ("ten", header),
                           ("0", header), ("10", header)):
        with pytest.raises(ValueError):
            corner_vt_sigma(variable, text)


# START STATE

def test_read_state():
    text = ("* Intermediate Transient Solution\n* Recorded at simulation time: 3.49e-09\n"
            ".ic v(xline.p0) = 0.664\n.ic v(XLINE.N0) = 1.2e-05\n")
    assert read_state(text) == {"xline.p0": 0.664, "xline.n0": 1.2e-05}


@pytest.mark.parametrize("text", ["", "* nothing\n", ".ic v(a) = \n", ".ic v(a) = high\n",
                                  ".ic v(a) = nan\n", ".nodeset v(a) = 0.1\n", ".ic v(a 0.1\n"])
def test_garbled_state_fails(text):
    with pytest.raises(ValueError):
        read_state(text)


# HOLD POINT

def test_hold_vctrl():
    # D falls 3 ns/V through 1.28 ns at 0.35 V
    assert hold_vctrl((0.35, 0.37), (1.28 * NS, 1.22 * NS), 1.25 * NS) == pytest.approx(0.36)
    assert hold_vctrl((0.35, 0.37), (1.28 * NS, 1.22 * NS), 1.31 * NS) == pytest.approx(0.34)
    with pytest.raises(ValueError):
        hold_vctrl((0.35, 0.37), (1.22 * NS, 1.28 * NS), 1.25 * NS)
    with pytest.raises(ValueError):
        hold_vctrl((0.35,), (1.22 * NS,), 1.25 * NS)


# PHASE SPACING

def test_cubic_crossing_known_answer():
    # a 30 ps edge sampled every 10 ps, crossing mid-rail at 123.4 ps
    t = np.arange(0, 400e-12, 10e-12)
    v = 0.35 * (1 + np.tanh((t - 123.4 * PS) / (15 * PS)))
    linear = np.interp(0.35, v[10:15], t[10:15])
    found = rising_crossings(t, v, 0.35)
    assert len(found) == 1
    assert abs(found[0] - 123.4 * PS) < 0.05 * PS < abs(linear - 123.4 * PS)
    # a falling edge is not a rise, and the crossing follows the level
    assert len(rising_crossings(t, 0.7 - v, 0.35)) == 0
    assert rising_crossings(t, v, 0.35 * (1 + np.tanh(1)))[0] == pytest.approx(138.4 * PS, abs=0.2 * PS)


def test_cubic_crossing_garbled_input_fails():
    t = np.arange(0, 100e-12, 10e-12)
    v = np.linspace(0, 0.7, len(t))
    v[4] = float("nan")
    with pytest.raises(ValueError):
        rising_crossings(t, v, 0.35)
    with pytest.raises(ValueError):
        rising_crossings([0, 1e-12, 2e-12], [0, 0.5, 0.7], 0.35)


INTERVALS = np.array([150, 160, 155, 158, 152, 157, 154, 164]) * PS   # D = 1250 ps


def tap_rises(first, intervals, period):
    """Two edges' rises at every tap, the second one period after the first."""
    times = first + np.concatenate([[0], np.cumsum(intervals)])
    return [[t, t + period] for t in times]


def test_edge_through_follows_one_edge():
    rises = tap_rises(0.3 * NS, INTERVALS, 1.25 * NS)
    assert np.allclose(edge_through(rises, rises[0][1]), np.array(rises)[:, 1])
    # at D = T the first edge reaches t8 as the second enters t0
    assert np.allclose(edge_through(rises, rises[0][0]), np.array(rises)[:, 0])


def test_edge_through_fails_on_a_missing_rise():
    rises = tap_rises(0.3 * NS, INTERVALS, 1.25 * NS)
    rises[5] = rises[5][:1]
    with pytest.raises(ValueError):
        edge_through(rises, rises[0][1])
    with pytest.raises(ValueError):
        edge_through([[0.0, float("nan")], [1.0], [2.0]], 0.0)
    with pytest.raises(ValueError):
        edge_through(rises, 0.1 * NS)


def test_spacing_errors_known_answer():
    times = 0.3 * NS + np.concatenate([[0], np.cumsum(INTERVALS)])
    errors, delay = spacing_errors(times)
    assert delay == pytest.approx(1250 * PS)
    assert np.allclose(errors, INTERVALS - 156.25 * PS)
    assert peak_to_peak(errors) == pytest.approx(14 * PS)
    # twice the mismatch, twice the figure
    doubled = 0.3 * NS + np.concatenate([[0], np.cumsum(2 * INTERVALS - 156.25 * PS)])
    assert peak_to_peak(spacing_errors(doubled)[0]) == pytest.approx(28 * PS)


def test_spacing_errors_refuse_swapped_edges():
    times = 0.3 * NS + np.concatenate([[0], np.cumsum(INTERVALS)])
    times[[3, 4]] = times[[4, 3]]
    with pytest.raises(ValueError):
        spacing_errors(times)
    for bad in ([], [1.0, 2.0], [0.0, 1.0, float("inf")]):
        with pytest.raises(ValueError):
            spacing_errors(bad)
    with pytest.raises(ValueError):
        peak_to_peak([])


def test_worst_seed_both_orders():
    assert worst_seed({101: 8.5 * PS, 102: 23.5 * PS}) == (102, 23.5 * PS)
    assert worst_seed({102: 23.5 * PS, 101: 8.5 * PS}) == (102, 23.5 * PS)
    with pytest.raises(ValueError):
        worst_seed({})


def test_pooled_stage_sigma_known_answer():
    # every stage 1 % of D/8 off its mean: sum of squares 8e-4 a seed over 7 degrees of freedom
    errors = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 1.5625 * PS
    sigma = pooled_stage_sigma([errors, 2 * errors], [1250 * PS, 1250 * PS])
    assert sigma == pytest.approx(np.sqrt((8e-4 + 32e-4) / 14))
    assert pooled_stage_sigma([errors], [1250 * PS]) == pytest.approx(0.01 * np.sqrt(8 / 7))
    with pytest.raises(ValueError):
        pooled_stage_sigma([errors], [])
    with pytest.raises(ValueError):
        pooled_stage_sigma([errors], [0.0])
