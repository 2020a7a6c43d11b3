import numpy as np
import pytest

from rimec.edges import (
    COMBINER_NETS,
    SAMPLER_NETS,
    combiner_figures,
    combiner_products,
    duty_shift,
    edge_near,
    following,
    levels_at,
    logic_level,
    read_times,
    sampler_errors,
    sampler_read_times,
    window_flags,
)

PS = 1e-12
NS = 1e-9
PERIOD = 833.33 * PS


# EDGE PICKS

def test_edge_near_takes_the_one_edge_in_its_window():
    assert edge_near([1 * NS, 2 * NS, 3 * NS], 1.9 * NS, 0.2 * NS) == 2 * NS


def test_edge_near_fails_on_none_or_two():
    with pytest.raises(ValueError, match="0 edges"):
        edge_near([1 * NS, 3 * NS], 1.9 * NS, 0.2 * NS)
    with pytest.raises(ValueError, match="2 edges"):
        edge_near([1.95 * NS, 2.05 * NS], 1.9 * NS, 0.2 * NS)


def test_following_takes_the_first_later_edge():
    assert following([1 * NS, 2 * NS, 2.1 * NS], 1.5 * NS, 1 * NS) == 2 * NS
    # an edge at the same time is not later
    assert following([1 * NS, 2 * NS], 1 * NS, 1.5 * NS) == 2 * NS
    with pytest.raises(ValueError, match="no edge"):
        following([1 * NS, 2 * NS], 1.1 * NS, 0.5 * NS)


def test_garbled_times_fail():
    with pytest.raises(ValueError):
        edge_near([1 * NS, float("nan")], 0, 1)
    with pytest.raises(ValueError):
        following([[1.0]], 0, 1)


# LEVELS

def test_logic_level_bounds():
    assert logic_level(0.13, 0.7) == 0
    assert logic_level(0.15, 0.7) is None
    assert logic_level(0.55, 0.7) is None
    assert logic_level(0.57, 0.7) == 1


def test_logic_level_garbled_fails():
    with pytest.raises(ValueError):
        logic_level(float("nan"), 0.7)
    with pytest.raises(ValueError):
        logic_level(0.3, 0.0)


def test_levels_at_reads_a_ramp():
    t = np.array([0, 1, 2, 3]) * NS
    v = np.array([0.0, 0.0, 0.7, 0.7])
    assert levels_at(t, v, [0.5 * NS, 1.5 * NS, 1.9 * NS, 3 * NS], 0.7) == [0, None, 1, 1]


def test_levels_at_outside_the_run_fails():
    t = np.array([0, 1]) * NS
    with pytest.raises(ValueError, match="outside"):
        levels_at(t, [0, 0.7], [2 * NS], 0.7)
    with pytest.raises(ValueError):
        levels_at([1 * NS, 0], [0, 0.7], [0.5 * NS], 0.7)


def test_read_times_follow_the_clock_edges():
    rises = [0.23 * NS, 0.23 * NS + PERIOD, 0.23 * NS + 2 * PERIOD]
    times = read_times(rises, [0.2 * NS + PERIOD, 0.2 * NS + 2 * PERIOD], PERIOD, 0.25)
    assert times == pytest.approx([0.23 * NS + 1.25 * PERIOD, 0.23 * NS + 2.25 * PERIOD], abs=0.001 * PS)


def test_read_times_without_a_clock_edge_fail():
    with pytest.raises(ValueError, match="clock"):
        read_times([0.23 * NS], [0.2 * NS + PERIOD], PERIOD, 0.25)


def test_sampler_reads_pattern_then_window_one_cycle_later():
    start, tap = 0.2 * NS, 25 * PS
    rises = [start + n * PERIOD + tap for n in range(5)]
    pattern, window = sampler_read_times(rises, start, PERIOD, 3, 0.25)
    # case 0 sits in cycle 1, after the arming cycle
    assert pattern == pytest.approx([start + (n + 1.25) * PERIOD + tap for n in range(3)], abs=0.001 * PS)
    assert window == pytest.approx([start + (n + 2.25) * PERIOD + tap for n in range(3)], abs=0.001 * PS)


def test_sampler_reads_fail_without_the_last_clock_edge():
    start = 0.2 * NS
    rises = [start + n * PERIOD + 25 * PS for n in range(4)]
    with pytest.raises(ValueError, match="clock"):
        sampler_read_times(rises, start, PERIOD, 3, 0.25)
    with pytest.raises(ValueError):
        sampler_read_times(rises, start, PERIOD, 0, 0.25)


# FINE WINDOW

def test_window_flags_by_sign():
    assert window_flags(0) == (0, 0)
    assert window_flags(5 * PS) == (0, 0)
    assert window_flags(-5 * PS) == (0, 0)
    # a late t8 asks for up, an early one for down
    assert window_flags(20 * PS) == (1, 0)
    assert window_flags(80 * PS) == (1, 0)
    assert window_flags(-20 * PS) == (0, 1)


def test_window_flags_between_the_bounds_fail():
    # twice the inside bound is neither inside nor outside
    with pytest.raises(ValueError, match="between"):
        window_flags(10 * PS)
    with pytest.raises(ValueError):
        window_flags(0, inside=20 * PS, outside=5 * PS)


def good_reading(error):
    upl, dnl = window_flags(error)
    levels = {"upl": upl, "dnl": dnl, "smp1": 0, "smp2": 0, "smp3": 0, "smp4": 1, "smp5": 1,
              "smp6": 1, "smp7": 1, "smp8": int(error < 0)}
    return error, levels


CASES = [0, -5 * PS, 5 * PS, -20 * PS, 20 * PS, -80 * PS, 80 * PS]


def test_correct_readings_give_no_errors():
    assert sampler_errors([good_reading(error) for error in CASES]) == (0, 0)


def test_swapped_flags_are_window_errors():
    cases = []
    for error, levels in map(good_reading, CASES):
        levels = dict(levels, upl=levels["dnl"], dnl=levels["upl"])
        cases.append((error, levels))
    assert sampler_errors(cases) == (4, 0)


def test_outside_read_as_inside_and_inside_read_as_outside():
    cases = [good_reading(error) for error in CASES]
    cases[4][1]["upl"] = 0      # +20 ps read as inside
    cases[1][1]["dnl"] = 1      # -5 ps read as early
    assert sampler_errors(cases) == (2, 0)
    cases[6][1]["dnl"] = 1      # +80 ps with both flags
    assert sampler_errors(cases) == (3, 0)


def test_pattern_errors():
    cases = [good_reading(error) for error in CASES]
    cases[6][1]["smp8"] = 1     # late t8 sampled high
    cases[0][1]["smp2"] = None  # not at a level
    assert sampler_errors(cases) == (0, 2)
    # smp8 is not judged inside the window
    cases = [good_reading(error) for error in CASES]
    cases[1][1]["smp8"] = 0
    cases[2][1]["smp8"] = 1
    assert sampler_errors(cases) == (0, 0)


def test_sampler_missing_or_unclean_input_fails():
    error, levels = good_reading(20 * PS)
    with pytest.raises(ValueError, match="lacks upl"):
        sampler_errors([(error, {k: v for k, v in levels.items() if k != "upl"})])
    with pytest.raises(ValueError, match="clean"):
        sampler_errors([(error, dict(levels, dnl=None))])
    with pytest.raises(ValueError):
        sampler_errors([])
    assert set(SAMPLER_NETS) == set(levels)


# COMBINER

FIRST = 2 * NS
TAP = 15 * PS


def combiner_edges(sets, resets, rises, falls, cycles=2):
    """Crossings of the combiner's nets for products with the given delays, repeated each cycle."""
    up = {net: [] for net in COMBINER_NETS}
    down = {net: [] for net in COMBINER_NETS}
    for cycle in range(-1, cycles):
        for k in range(8):
            at = FIRST + cycle * PERIOD + k * PERIOD / 8 + TAP
            up[f"t{k}"].append(at)
            down[f"t{k}"].append(at + PERIOD / 2)
        for k in range(4):
            even = FIRST + cycle * PERIOD + k * PERIOD / 4 + TAP
            odd = even + PERIOD / 8
            up["out"].append(even + sets[k])
            down["out"].append(odd + resets[k])
            up["clk_out"].append(even + sets[k] + rises[k])
            down["clk_out"].append(odd + resets[k] + falls[k])
    return ({net: np.sort(times) for net, times in up.items()},
            {net: np.sort(times) for net, times in down.items()})


SETS = [18.0 * PS, 18.5 * PS, 19.0 * PS, 18.2 * PS]
RESETS = [18.4 * PS, 17.0 * PS, 19.3 * PS, 18.2 * PS]
BUFFER_RISES = [31.0 * PS, 31.2 * PS, 31.1 * PS, 31.0 * PS]
BUFFER_FALLS = [31.3 * PS, 31.2 * PS, 30.4 * PS, 31.0 * PS]


def test_products_known_delays():
    rises, falls = combiner_edges(SETS, RESETS, BUFFER_RISES, BUFFER_FALLS)
    products = combiner_products(rises, falls, FIRST, PERIOD)
    assert [p["set"] for p in products] == pytest.approx(SETS, abs=1e-4 * PS)
    assert [p["reset"] for p in products] == pytest.approx(RESETS, abs=1e-4 * PS)
    assert [p["buffer_rise"] for p in products] == pytest.approx(BUFFER_RISES, abs=1e-4 * PS)
    assert [p["buffer_fall"] for p in products] == pytest.approx(BUFFER_FALLS, abs=1e-4 * PS)
    # a high time is an eighth of the period plus the reset and fall paths less the set and rise paths
    highs = [PERIOD / 8 + r - s + f - u for s, r, u, f in zip(SETS, RESETS, BUFFER_RISES, BUFFER_FALLS)]
    assert [p["high"] for p in products] == pytest.approx(highs, abs=1e-4 * PS)
    assert products[0]["period"] == pytest.approx(PERIOD / 4 + (SETS[1] + BUFFER_RISES[1])
                                                  - (SETS[0] + BUFFER_RISES[0]), abs=1e-4 * PS)


def test_figures_pick_the_worst_with_its_sign():
    rises, falls = combiner_edges(SETS, RESETS, BUFFER_RISES, BUFFER_FALLS)
    figures = combiner_figures(combiner_products(rises, falls, FIRST, PERIOD))
    # set less reset: -0.4, +1.5, -0.3, 0 ps; rise less fall: -0.3, 0, +0.7, 0 ps
    assert figures["combiner_skew"] == pytest.approx(1.5 * PS, abs=1e-4 * PS)
    assert figures["buffer_skew"] == pytest.approx(0.7 * PS, abs=1e-4 * PS)
    assert figures["set_delay"] == pytest.approx(18.0 * PS, abs=1e-4 * PS)
    assert figures["buffer_delay"] == pytest.approx(31.0 * PS, abs=1e-4 * PS)


def test_figures_worst_in_both_orders():
    rises, falls = combiner_edges([18 * PS, 20 * PS, 18 * PS, 18 * PS], [20 * PS, 18.5 * PS, 18 * PS, 18 * PS],
                                  BUFFER_RISES, BUFFER_RISES)
    products = combiner_products(rises, falls, FIRST, PERIOD)
    # -2 ps then +1.5 ps, and the other way round
    assert combiner_figures(products)["combiner_skew"] == pytest.approx(-2 * PS, abs=1e-4 * PS)
    assert combiner_figures(products[::-1])["combiner_skew"] == pytest.approx(-2 * PS, abs=1e-4 * PS)
    rises, falls = combiner_edges([18 * PS, 20 * PS, 18 * PS, 18 * PS], [19.5 * PS, 18 * PS, 18 * PS, 18 * PS],
                                  BUFFER_RISES, BUFFER_RISES)
    products = combiner_products(rises, falls, FIRST, PERIOD)
    assert combiner_figures(products)["combiner_skew"] == pytest.approx(2 * PS, abs=1e-4 * PS)
    assert combiner_figures(products[::-1])["combiner_skew"] == pytest.approx(2 * PS, abs=1e-4 * PS)


def test_duty_range():
    products = [{"set": 0, "reset": 0, "buffer_rise": 0, "buffer_fall": 0, "high": h * PS, "period": 200 * PS}
                for h in (104, 96, 100)]
    figures = combiner_figures(products)
    assert figures["duty_min_pct"] == pytest.approx(48.0)
    assert figures["duty_max_pct"] == pytest.approx(52.0)
    assert combiner_figures(products[::-1])["duty_min_pct"] == pytest.approx(48.0)


def test_swapped_output_edges_fail():
    rises, falls = combiner_edges(SETS, RESETS, BUFFER_RISES, BUFFER_FALLS)
    rises["out"], falls["out"] = falls["out"], rises["out"]
    with pytest.raises(ValueError):
        combiner_products(rises, falls, FIRST, PERIOD)


def test_combiner_missing_or_extra_edges_fail():
    rises, falls = combiner_edges(SETS, RESETS, BUFFER_RISES, BUFFER_FALLS)
    with pytest.raises(ValueError, match="clk_out"):
        combiner_products({k: v for k, v in rises.items() if k != "clk_out"}, falls, FIRST, PERIOD)
    glitch = dict(rises, t2=np.sort(np.append(rises["t2"], FIRST + PERIOD / 4 + 30 * PS)))
    with pytest.raises(ValueError, match="2 edges"):
        combiner_products(glitch, falls, FIRST, PERIOD)
    stuck = dict(rises, clk_out=rises["clk_out"][rises["clk_out"] < FIRST])
    with pytest.raises(ValueError, match="no edge"):
        combiner_products(stuck, falls, FIRST, PERIOD)
    with pytest.raises(ValueError):
        combiner_figures([])
    with pytest.raises(ValueError):
        combiner_figures([{"set": 0, "reset": 0, "buffer_rise": 0, "buffer_fall": 0, "high": 0, "period": 1}])


# DUTY SHIFT
def test_duty_shift_takes_the_largest_change_with_its_sign():
    reference = [104 * PS, 105 * PS, 104.5 * PS, 105 * PS]
    longer = [104.5 * PS, 105 * PS, 104.5 * PS, 105 * PS]
    shorter = [104 * PS, 102 * PS, 104.5 * PS, 105 * PS]
    assert duty_shift(reference, [longer, shorter]) == pytest.approx(-3 * PS)
    assert duty_shift(reference, [shorter, longer]) == pytest.approx(-3 * PS)
    assert duty_shift(reference, [longer]) == pytest.approx(0.5 * PS)


def test_duty_shift_of_a_short_or_missing_run_fails():
    with pytest.raises(ValueError):
        duty_shift([104 * PS] * 4, [[104 * PS] * 3])
    with pytest.raises(ValueError):
        duty_shift([104 * PS] * 4, [])
    with pytest.raises(ValueError):
        duty_shift([104 * PS] * 4, [[104 * PS, float("nan"), 104 * PS, 104 * PS]])
