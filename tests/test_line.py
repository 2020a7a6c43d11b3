import numpy as np
import pytest

from rimec.line import (
    band_overlaps,
    band_reach,
    comparator_window,
    interpolated_vctrl,
    level_starts,
    pair_delays,
    search_band,
    tap_sensitivity,
    frequency_range,
    largest_magnitude,
    line_delay,
    lock_point,
    merged_points,
    narrowest,
    start_point,
    points_around,
    refbuf_skews,
    stage_spread,
    vctrl_for,
)

PS = 1e-12
NS = 1e-9
WINDOW = (0.22, 0.45)


# REFERENCE BUFFER

def buffer_edges(rise_skews, fall_skews, delay=20 * PS, period=1 * NS):
    """Source edges and the buffer's crossings for the given skews (inp less inn)."""
    source, inp_rise, inp_fall, inn_rise, inn_fall = [], [], [], [], []
    for n, (up, down) in enumerate(zip(rise_skews, fall_skews)):
        rise = 0.1 * NS + n * period
        fall = rise + 0.5 * period
        source.append((rise, fall))
        inp_rise.append(rise + delay + up)
        inn_fall.append(rise + delay)
        inp_fall.append(fall + delay + down)
        inn_rise.append(fall + delay)
    return inp_rise, inp_fall, inn_rise, inn_fall, source


def test_refbuf_skews_known_signs_after_settling():
    # the first cycle's 5 ps is the buffer settling and is left out
    edges = buffer_edges([5 * PS, 0.3 * PS, -0.1 * PS], [5 * PS, -0.2 * PS, 0.4 * PS])
    skews = refbuf_skews(*edges, within=0.25 * NS)
    assert skews == pytest.approx([0.3 * PS, -0.2 * PS, -0.1 * PS, 0.4 * PS], abs=1e-6 * PS)
    assert largest_magnitude(skews) == pytest.approx(0.4 * PS)


def test_refbuf_swapped_outputs_flip_the_sign():
    inp_rise, inp_fall, inn_rise, inn_fall, source = buffer_edges([0, 0.3 * PS], [0, 0.3 * PS])
    skews = refbuf_skews(inn_fall, inn_rise, inp_fall, inp_rise, source, within=0.25 * NS)
    # with the outputs swapped each edge pairs with the wrong one, so the signs turn over
    assert skews == pytest.approx([-0.3 * PS, -0.3 * PS], abs=1e-6 * PS)


def test_refbuf_missing_or_double_edge_fails():
    inp_rise, inp_fall, inn_rise, inn_fall, source = buffer_edges([0, 0.3 * PS], [0, 0.3 * PS])
    with pytest.raises(ValueError, match="inn"):
        refbuf_skews(inp_rise, inp_fall, inn_rise[:1], inn_fall, source, within=0.25 * NS)
    with pytest.raises(ValueError, match="2 edges"):
        refbuf_skews(inp_rise + [inp_rise[1] + 5 * PS], inp_fall, inn_rise, inn_fall, source, within=0.25 * NS)
    with pytest.raises(ValueError, match="source cycles"):
        refbuf_skews(inp_rise, inp_fall, inn_rise, inn_fall, source[:1], within=0.25 * NS)


def test_largest_magnitude_both_orders():
    assert largest_magnitude([0.2 * PS, -0.5 * PS]) == pytest.approx(0.5 * PS)
    assert largest_magnitude([-0.5 * PS, 0.2 * PS]) == pytest.approx(0.5 * PS)
    assert largest_magnitude([0.5 * PS, -0.2 * PS]) == pytest.approx(0.5 * PS)
    with pytest.raises(ValueError):
        largest_magnitude([])
    with pytest.raises(ValueError):
        largest_magnitude([float("nan")])


# LINE

def test_line_delay_is_the_last_phase_less_the_first():
    assert line_delay([0.1 * NS, 0.2 * NS, 0.35 * NS]) == pytest.approx(0.25 * NS)


# BANDS

def test_band_overlap_known_answer():
    # band 0 ends at 4/1.2 ns, band 1 reaches 4/1.0 ns
    overlaps = band_overlaps([1.2 * NS, 1.5 * NS], [0.8 * NS, 1.0 * NS])
    assert overlaps == pytest.approx([100 * (4 - 4 / 1.2) / ((4 + 4 / 1.2) / 2)])
    assert overlaps[0] == pytest.approx(18.18, abs=0.01)
    # the slow and fast ends swapped leave a gap
    assert band_overlaps([0.8 * NS, 1.0 * NS], [1.2 * NS, 1.5 * NS])[0] < 0


def test_band_overlap_bad_input_fails():
    with pytest.raises(ValueError):
        band_overlaps([1 * NS], [0.8 * NS])
    with pytest.raises(ValueError):
        band_overlaps([1 * NS, 1.2 * NS], [0.8 * NS])
    with pytest.raises(ValueError):
        band_overlaps([1 * NS, 0], [0.8 * NS, 0.9 * NS])


def test_narrowest_both_orders():
    assert narrowest([88.0, 49.6, 111.5]) == (49.6, 1)
    assert narrowest([111.5, 49.6, 88.0]) == (49.6, 1)
    assert narrowest([49.6, 88.0]) == (49.6, 0)
    assert narrowest([88.0, 49.6]) == (49.6, 1)
    with pytest.raises(ValueError):
        narrowest([])


def test_frequency_range():
    low, high = frequency_range([1.25 * NS, 0.8 * NS, 1.0 * NS])
    assert low == pytest.approx(3.2e9)
    assert high == pytest.approx(5.0e9)
    with pytest.raises(ValueError):
        frequency_range([1 * NS, -1 * NS])


# LOCK POINT

def quadratic(v, at=0.335, base=1.5 * NS, slope=-2e-9, curve=3e-9):
    return base + slope * (v - at) + curve * (v - at) ** 2


LEVELS = [0.22, 0.335, 0.45]


def test_vctrl_for_finds_the_root_inside():
    delays = [quadratic(v) for v in LEVELS]
    v = vctrl_for(LEVELS, delays, 1.4 * NS, WINDOW)
    assert quadratic(v) == pytest.approx(1.4 * NS, abs=1e-6 * PS)
    assert 0.335 < v < 0.45
    assert vctrl_for(LEVELS, delays, 3 * NS, WINDOW) is None


def test_points_around_stay_inside():
    assert points_around(0.30, WINDOW, 0.01) == pytest.approx([0.29, 0.30, 0.31])
    assert points_around(0.225, WINDOW, 0.01) == pytest.approx([0.22, 0.23, 0.24])
    assert points_around(0.449, WINDOW, 0.01) == pytest.approx([0.43, 0.44, 0.45])


def test_lock_point_known_slope_and_voltage():
    near = [0.32, 0.33, 0.34]
    # D falls 3 ns per V and equals the target at 0.333 V
    delays = [0.8333 * NS - 3e-9 * (v - 0.333) for v in near]
    kd, vctrl = lock_point(near, delays, 0.8333 * NS, 0.01)
    assert kd == pytest.approx(-3e-9, rel=1e-6)
    assert vctrl == pytest.approx(0.333, abs=1e-6)


def test_lock_point_curvature_uses_the_outer_points():
    near = [0.32, 0.33, 0.34]
    delays = [quadratic(v, at=0.33, base=0.8333 * NS, slope=-3e-9, curve=50e-9) for v in near]
    kd, _ = lock_point(near, delays, 0.8333 * NS, 0.01)
    assert kd == pytest.approx(-3e-9, rel=1e-6)


def test_lock_point_bad_input_fails():
    with pytest.raises(ValueError, match="rise by"):
        lock_point([0.32, 0.33, 0.35], [1 * NS, 0.97 * NS, 0.94 * NS], 0.97 * NS, 0.01)
    with pytest.raises(ValueError, match="outside"):
        lock_point([0.32, 0.33, 0.34], [1 * NS, 0.97 * NS, 0.94 * NS], 0.5 * NS, 0.01)
    with pytest.raises(ValueError):
        lock_point([0.32, 0.33], [1 * NS, 0.97 * NS], 0.97 * NS, 0.01)
    with pytest.raises(ValueError, match="does not move"):
        lock_point([0.32, 0.33, 0.34], [1 * NS, 1 * NS, 1 * NS], 0.97 * NS, 0.01)


# START POINT
def test_start_point_on_a_known_curve():
    curve = lambda v: 833e-12 - 3.2e-9 * (v - 0.369) + 20e-9 * (v - 0.369) ** 2  # noqa: E731
    levels = [0.359, 0.369, 0.379]
    found = start_point(levels, [curve(v) for v in levels], curve(0.3598), 0.005)
    assert found == pytest.approx(0.3598, abs=1e-6)


def test_start_point_past_reach_is_none():
    levels = [0.359, 0.369, 0.379]
    delays = [865e-12, 833e-12, 801e-12]
    assert start_point(levels, delays, 960e-12, 0.005) is None
    assert start_point(levels, delays, 870e-12, 0.005) == pytest.approx(0.3574, abs=2e-4)


def test_start_point_bad_input_fails():
    with pytest.raises(ValueError):
        start_point([0.359, 0.369], [865e-12, 833e-12], 870e-12, 0.005)
    with pytest.raises(ValueError):
        start_point([0.359, 0.369, 0.379], [801e-12, 833e-12, 865e-12], 870e-12, 0.005)
    with pytest.raises(ValueError):
        start_point([0.379, 0.369, 0.359], [801e-12, 833e-12, 865e-12], 870e-12, 0.005)


# MERGED POINTS
def test_merged_points_drop_a_coarse_point_near_a_fine_one():
    coarse = [(0.30, 1.1e-9), (0.36, 0.86e-9), (0.42, 0.70e-9)]
    fine = [(0.3587, 0.869e-9), (0.3687, 0.835e-9), (0.3787, 0.805e-9)]
    merged = merged_points(coarse, fine, 0.005)
    assert [v for v, _ in merged] == [0.30, 0.3587, 0.3687, 0.3787, 0.42]


def test_merged_points_keep_both_when_apart():
    merged = merged_points([(0.42, 0.7e-9), (0.30, 1.1e-9)], [(0.36, 0.86e-9)], 0.005)
    assert [v for v, _ in merged] == [0.30, 0.36, 0.42]


def test_merged_points_bad_delay_fails():
    with pytest.raises(ValueError):
        merged_points([(0.30, float("inf"))], [(0.36, 0.86e-9)], 0.005)
    with pytest.raises(ValueError):
        merged_points([(0.30, 1e-9)], [(0.36, -1.0)], 0.005)


# STAGES
def test_stage_spread_known_answer():
    stages = [102.9 * PS, 100.4 * PS, 102.5 * PS, 102.1 * PS]
    assert stage_spread(stages) == pytest.approx(2.5 * PS, abs=1e-6 * PS)


def test_stage_spread_both_orders():
    assert stage_spread([100.4 * PS, 102.9 * PS]) == pytest.approx(2.5 * PS, abs=1e-6 * PS)
    assert stage_spread([102.9 * PS, 100.4 * PS]) == pytest.approx(2.5 * PS, abs=1e-6 * PS)


def test_stage_spread_bad_input_fails():
    with pytest.raises(ValueError, match="two"):
        stage_spread([102 * PS])
    with pytest.raises(ValueError):
        stage_spread([102 * PS, float("nan")])
    with pytest.raises(ValueError, match="positive"):
        stage_spread([102 * PS, -102 * PS])


# RUNNING LINE

def chain(first, hops, period, count):
    """Rise times of a chain of nodes for count reference edges, each node hops[j] after the one before."""
    nodes = [[first + n * period for n in range(count)]]
    for hop in hops:
        nodes.append([t + hop for t in nodes[-1]])
    return nodes


def test_level_starts():
    assert level_starts(3, 2 * NS, 1 * NS) == pytest.approx([1 * NS, 3 * NS, 5 * NS])
    with pytest.raises(ValueError):
        level_starts(0, 2 * NS, 1 * NS)
    with pytest.raises(ValueError):
        level_starts(2, 0, 1 * NS)


def test_pair_delays_known_hops_on_the_last_pair():
    # the first edge runs slow; the last pairs carry the running line's hops
    rises = chain(0.05 * NS, [100 * PS, 120 * PS, 90 * PS], 1 * NS, 4)
    rises[2][0] += 40 * PS
    rises[3][0] += 40 * PS
    hops = pair_delays(rises, 0, 4 * NS, 1 * NS)
    assert hops == pytest.approx([100 * PS, 120 * PS, 90 * PS], abs=1e-6 * PS)
    # the first edge runs 40 ps slow on its second hop
    assert pair_delays(rises, 0, 1.0 * NS, 1 * NS)[1] == pytest.approx(160 * PS)


def test_pair_delays_several_edges_in_flight():
    # a line three periods long pairs every hop with its own edge, not the next one
    rises = chain(0.05 * NS, [400 * PS] * 8, 0.5 * NS, 20)
    start, stop = 5 * NS, 6.2 * NS
    rises = [[t for t in node if t >= 2 * NS] for node in rises]
    assert pair_delays(rises, start, stop, 0.5 * NS) == pytest.approx([400 * PS] * 8)
    assert pair_delays(rises, start, stop, 0.5 * NS).sum() == pytest.approx(3.2 * NS)


def test_pair_delays_input_before_the_level_fails():
    rises = chain(0.05 * NS, [300 * PS, 300 * PS], 1 * NS, 3)
    # node 1's last rise at 2.35 ns pairs with node 0 at 2.05 ns, before a start at 2.1 ns
    with pytest.raises(ValueError, match="did not rise inside the level"):
        pair_delays(rises, 2.1 * NS, 2.5 * NS, 1 * NS)


def test_pair_delays_garbled_input_fails():
    rises = chain(0.05 * NS, [100 * PS, 100 * PS], 1 * NS, 3)
    with pytest.raises(ValueError, match="node 2 did not rise"):
        pair_delays([rises[0], rises[1], []], 0, 3 * NS, 1 * NS)
    # a lost edge leaves a hop of a period and more
    lost = [rises[0][:1], rises[1], rises[2]]
    with pytest.raises(ValueError, match="not shorter than the period"):
        pair_delays(lost, 0, 3 * NS, 1 * NS)
    with pytest.raises(ValueError):
        pair_delays(rises[:1], 0, 3 * NS, 1 * NS)
    with pytest.raises(ValueError):
        pair_delays([rises[0], [float("nan")]], 0, 3 * NS, 1 * NS)


def test_interpolated_vctrl_known_answer():
    levels = [0.26, 0.30, 0.34]
    delays = [1.2 * NS, 1.0 * NS, 0.8 * NS]
    # 1/D runs from 0.8333 to 1.0 GHz over the first step: 0.9 GHz is 0.4 of the way
    assert interpolated_vctrl(levels, delays, 1 / 0.9e9) == pytest.approx(0.276)
    assert interpolated_vctrl(levels, delays, 1 / 1.125e9) == pytest.approx(0.32)
    assert interpolated_vctrl(levels, delays, 1.0 * NS) == pytest.approx(0.30)
    with pytest.raises(ValueError, match="outside"):
        interpolated_vctrl(levels, delays, 0.7 * NS)
    with pytest.raises(ValueError, match="fall"):
        interpolated_vctrl(levels, delays[::-1], 1.1 * NS)


def test_search_band_takes_the_fastest_band_at_or_past_the_period():
    vmid = [0.56 * NS, 0.74 * NS, 0.93 * NS, 1.11 * NS]
    assert search_band(vmid, 0.8333 * NS) == 2
    assert search_band(vmid, 0.74 * NS) == 1
    assert search_band(vmid, 0.5 * NS) == 0
    with pytest.raises(ValueError, match="no band"):
        search_band(vmid, 1.25 * NS)
    with pytest.raises(ValueError, match="rise"):
        search_band(vmid[::-1], 0.8333 * NS)


def test_tap_sensitivity_known_answer_in_percent_of_the_period():
    # t7 1.0 ns after the reference moves 0.7 ps a 10 mV; at 0.7 V and T = 0.8333 ns that is
    # 0.07 ps/mV * 700 mV / 833.3 ps = 0.0588 %/%
    period = 1 / 1.2e9
    figure = tap_sensitivity([0.69, 0.70, 0.71], [1.0 * NS - 0.7 * PS, 1.0 * NS, 1.0 * NS + 0.7 * PS], 0.70, period)
    assert figure == pytest.approx(0.07e-12 / 1e-3 * 0.70 / period)
    assert figure == pytest.approx(0.0588, abs=1e-4)
    # an edge that comes earlier at a higher supply is negative, in either order of points
    assert tap_sensitivity([0.71, 0.69, 0.70], [1.0 * NS - 0.7 * PS, 1.0 * NS + 0.7 * PS, 1.0 * NS],
                           0.70, period) == pytest.approx(-figure)


def test_tap_sensitivity_bad_input_fails():
    period = 1 / 1.2e9
    with pytest.raises(ValueError, match="three"):
        tap_sensitivity([0.69, 0.70], [1 * NS, 1 * NS], 0.70, period)
    with pytest.raises(ValueError, match="nominal"):
        tap_sensitivity([0.68, 0.69, 0.71], [1 * NS] * 3, 0.70, period)
    with pytest.raises(ValueError, match="differ"):
        tap_sensitivity([0.70, 0.70, 0.71], [1 * NS] * 3, 0.70, period)
    with pytest.raises(ValueError):
        tap_sensitivity([0.69, 0.70, 0.71], [1 * NS, float("nan"), 1 * NS], 0.70, period)
    with pytest.raises(ValueError, match="positive"):
        tap_sensitivity([0.69, 0.70, 0.71], [1 * NS] * 3, 0.70, 0)


# BAND REACH

def test_comparator_window_scales_with_the_supply():
    assert comparator_window(0.70, 0.25, 0.42, 0.70, 0.004) == pytest.approx((0.262, 0.408))
    assert comparator_window(0.665, 0.25, 0.42, 0.70, 0.004) == pytest.approx((0.2495, 0.387))
    with pytest.raises(ValueError, match="close"):
        comparator_window(0.70, 0.25, 0.42, 0.70, 0.03)
    with pytest.raises(ValueError):
        comparator_window(0.70, 0.42, 0.25, 0.70, 0.004)


def test_band_reach_known_margins():
    vmid = [1.0 * NS, 1.1 * NS, 1.21 * NS]
    fast = [0.85 * NS, 0.95 * NS, 1.0 * NS]
    slow = [1.2 * NS, 1.2 * NS, 1.45 * NS]
    low, high = band_reach(slow, vmid, fast, 0.8333 * NS, 1.25 * NS)
    # band 0: 8/7 of 1.0 ns; band 1: 8/7 of 1.1 ns; band 2: 8/7 of 1.21 ns
    assert low == pytest.approx([100 * (1.2 / (8 / 7) - 1), 100 * (1.2 / (8 / 7 * 1.1) - 1),
                                 100 * (1.45 / (8 / 7 * 1.21) - 1)])
    assert low[1] < 0 < low[0]
    # fast side: band 0 one own step (1.0/1.1) under Vmid, band 1 band 0's Vmid, band 2 band 1's
    assert high == pytest.approx([100 * ((1.0 / 1.1) / 0.85 - 1), 100 * (1.0 / 0.95 - 1),
                                  100 * (1.1 / 1.0 - 1)])


def test_band_reach_longest_period_caps_the_rule():
    # band 2 is assigned only up to 1.25 ns and band 3 no period at all, so the step rules
    vmid = [1.0 * NS, 1.15 * NS, 1.32 * NS, 1.5 * NS]
    slow = [1.3 * NS, 1.45 * NS, 1.6 * NS, 1.8 * NS]
    fast = [0.8 * NS, 0.95 * NS, 1.1 * NS, 1.25 * NS]
    low, _ = band_reach(slow, vmid, fast, 0.8333 * NS, 1.25 * NS)
    assert low[2] == pytest.approx(100 * (1.6 / 1.5 - 1))
    assert low[3] == pytest.approx(100 * (1.8 / (1.5 ** 2 / 1.32) - 1))


def test_band_reach_bad_input_fails():
    with pytest.raises(ValueError, match="rise"):
        band_reach([1.2 * NS, 1.3 * NS], [1.1 * NS, 1.0 * NS], [0.9 * NS, 0.8 * NS], 0.8 * NS, 1.25 * NS)
    with pytest.raises(ValueError):
        band_reach([1.2 * NS], [1.0 * NS], [0.9 * NS], 0.8 * NS, 1.25 * NS)
    with pytest.raises(ValueError):
        band_reach([1.2 * NS, 1.3 * NS], [1.0 * NS, 1.1 * NS], [0.9 * NS], 0.8 * NS, 1.25 * NS)
    with pytest.raises(ValueError, match="periods"):
        band_reach([1.2 * NS, 1.3 * NS], [1.0 * NS, 1.1 * NS], [0.9 * NS, 1.0 * NS], 1.25 * NS, 0.8 * NS)
