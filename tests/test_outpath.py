import numpy as np
import pytest

from rimec.outpath import (change_of_cycle, corrected_hold, cycle_delay, cycle_figures, duty_extremes, following_cycle,
                           peak_to_peak, reference_points, ripple_phase, slot_errors, tap_rail_line, tone_pp,
                           vctrl_guess)

PS = 1e-12
NS = 1e-9
T = 833.333 * PS

LINE = """* a line
.subckt vcdl inp inn vbn vbp t0 t1 vdd vss
Xd0 inp inn p0 n0 vbn vbp vdd vss delay_cell
Xtap0 p0 t0 vdd vss tap
Xtap1 p1 t1
+ vdd vss tap
Cdummy t1 vss 6f
.ends vcdl
.subckt other a b vdd vss
Xt a b vdd vss tap
.ends other
"""


# LINE WITH ITS TAPS ON A RAIL OF THEIR OWN

def test_taps_move_to_their_rail_and_nothing_else_does():
    text = tap_rail_line(LINE)
    lines = text.splitlines()
    assert lines[0] == ".subckt vcdl_rails inp inn vbn vbp t0 t1 vdd vss vtap"
    assert "Xd0 inp inn p0 n0 vbn vbp vdd vss delay_cell" in lines
    assert "Xtap0 p0 t0 vtap vss tap" in lines
    assert "Xtap1 p1 t1 vtap vss tap" in lines
    assert "Xt a b vdd vss tap" not in text
    assert lines[-1] == ".ends vcdl_rails"


def test_a_line_without_taps_or_definition_fails():
    with pytest.raises(ValueError, match="no instance"):
        tap_rail_line(".subckt vcdl a vdd vss\nXd a b vdd vss delay_cell\n.ends\n")
    with pytest.raises(ValueError, match="0 definitions"):
        tap_rail_line(LINE.replace("vcdl", "line"))
    with pytest.raises(ValueError, match="no .ends"):
        tap_rail_line(".subckt vcdl a vdd vss\nXt a b vdd vss tap\n")
    with pytest.raises(ValueError, match="four nodes"):
        tap_rail_line(".subckt vcdl a vdd vss\nXt a vdd vss tap\n.ends\n")
    with pytest.raises(ValueError, match="not one supply port"):
        tap_rail_line(".subckt vcdl a vdd vss\nXt a b vdd vss tap\nXu a c vx vss tap\n.ends\n")


# REFERENCE

def test_reference_duties_at_half_level():
    points = reference_points(50 * PS, 1 * NS, [0.5, 0.4], 25 * PS, 0.7)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    assert np.all(np.diff(t) > 0)
    fine = np.linspace(0, 2.1 * NS, 210001)
    wave = np.interp(fine, t, v)
    rise = fine[1:][(wave[:-1] < 0.35) & (wave[1:] >= 0.35)]
    fall = fine[1:][(wave[:-1] > 0.35) & (wave[1:] <= 0.35)]
    assert rise == pytest.approx([62.5 * PS, 1062.5 * PS], abs=0.02 * PS)
    # high for 50 % and then 40 % of the period, not the other way round
    assert fall - rise == pytest.approx([500 * PS, 400 * PS], abs=0.02 * PS)


def test_reference_without_room_for_its_edges_fails():
    with pytest.raises(ValueError, match="duty"):
        reference_points(0, 1 * NS, [0.5, 0.99], 25 * PS, 0.7)
    with pytest.raises(ValueError, match="no cycles"):
        reference_points(0, 1 * NS, [], 25 * PS, 0.7)
    with pytest.raises(ValueError):
        reference_points(0, 1 * NS, [float("nan")], 25 * PS, 0.7)


# OUTPUT CYCLES

def output_edges(highs, start=1 * NS, eighth=T / 8, set_delay=20 * PS, buffer=30 * PS, cycles=2):
    """Crossings of taps, out and clk_out for cycles reference cycles with the given high times.

    Product k rises at t(2k) + set + buffer and falls highs[k] later; t(2k+1) comes
    so that the reset path, equal to the set path, gives that fall.
    """
    rises = {net: [] for net in [f"t{k}" for k in range(9)] + ["out", "clk_out"]}
    falls = {net: [] for net in rises}
    for n in range(cycles):
        base = start + n * T
        for k in range(4):
            even = base + 2 * k * eighth
            odd = even + highs[k]
            rises[f"t{2 * k}"].append(even)
            rises[f"t{2 * k + 1}"].append(odd)
            rises["out"].append(even + set_delay)
            falls["out"].append(odd + set_delay)
            rises["clk_out"].append(even + set_delay + buffer)
            falls["clk_out"].append(odd + set_delay + buffer)
        rises["t8"].append(base + T)
    for k in range(9):
        falls[f"t{k}"] = [r + 50 * PS for r in rises[f"t{k}"]]
    return rises, falls


def test_cycle_figures_known_high_times_and_duties():
    highs = [100 * PS, 104 * PS, 110 * PS, 104 * PS]
    rises, falls = output_edges(highs)
    t0 = following_cycle(rises["t0"], 0.9 * NS, T)
    assert t0 == pytest.approx(1 * NS)
    figures = cycle_figures(rises, falls, t0, T)
    assert figures["highs"] == pytest.approx(highs, abs=1e-6 * PS)
    assert figures["periods"] == pytest.approx([T / 4] * 4, abs=1e-6 * PS)
    assert figures["duties"] == pytest.approx([100 * h / (T / 4) for h in highs])
    assert figures["duty_min_pct"] == pytest.approx(48.0, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(52.8, abs=0.01)


def test_a_missing_output_edge_fails():
    rises, falls = output_edges([104 * PS] * 4)
    falls["clk_out"] = falls["clk_out"][:2] + falls["clk_out"][3:]
    with pytest.raises(ValueError):
        cycle_figures(rises, falls, 1 * NS, T)
    with pytest.raises(ValueError, match="no edge"):
        following_cycle(rises["t0"], 3 * NS, T)


def test_cycle_delay_follows_one_edge_down_the_line():
    chain = [[k * 104 * PS + n * T for n in range(3)] for k in range(9)]
    chain[8] = [t + 2 * PS for t in chain[8]]
    assert cycle_delay(chain, chain[0][1], T) == pytest.approx(8 * 104 * PS + 2 * PS)
    chain[4] = chain[4][:1]
    with pytest.raises(ValueError, match="node 4"):
        cycle_delay(chain, chain[0][1], T)


def test_duty_extremes_pick_each_side_in_both_orders():
    a = {"duty_min_pct": 48.0, "duty_max_pct": 50.5}
    b = {"duty_min_pct": 49.0, "duty_max_pct": 52.0}
    assert duty_extremes({"a": a, "b": b}) == ((48.0, "a"), (52.0, "b"))
    assert duty_extremes({"b": b, "a": a}) == ((48.0, "a"), (52.0, "b"))
    with pytest.raises(ValueError):
        duty_extremes({})


def test_change_of_cycle_is_the_largest_move():
    one = {"highs": [1.0, 2.0, 3.0, 4.0], "periods": [5.0, 5.0, 5.0, 5.0]}
    two = {"highs": [1.0, 2.5, 3.0, 4.0], "periods": [5.0, 5.0, 4.2, 5.0]}
    assert change_of_cycle(one, two) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        change_of_cycle(one, {"highs": [1.0], "periods": [5.0]})


# LOCK

def test_vctrl_guess_scales_the_other_band():
    levels = [0.30, 0.35, 0.40]
    delays = [1.0 * NS, 0.8 * NS, 0.6 * NS]
    # a band 1.25 times slower reaches 1.0 ns where the other gives 0.8 ns
    assert vctrl_guess(levels, delays, 0.8 * NS, 1.0 * NS, 1.0 * NS) == pytest.approx(0.35)
    # a faster band: 0.6 ns scales to 0.75 ns, a fifth of the way from 0.8 to 0.6 ns in 1/D
    assert vctrl_guess(levels, delays, 1.0 * NS, 0.8 * NS, 0.6 * NS) == pytest.approx(0.36)
    with pytest.raises(ValueError):
        vctrl_guess(levels, delays, 0.8 * NS, 0.5 * NS, 1.0 * NS)


# RIPPLE

def ripple_edges(amplitude, cycles=24, slots=4, offsets=(0, 190, 410, 600), phase=0.3):
    times = []
    for n in range(cycles):
        for s in range(slots):
            at = 1 * NS + n * T + offsets[s] * PS
            times.append(at + amplitude * np.sin(2 * np.pi * 100e6 * at + phase))
    return np.array(times)


def test_slot_errors_remove_the_fixed_pattern():
    times = ripple_edges(3 * PS)
    errors = slot_errors(times, 0.9 * NS, T, 4, 24)
    assert errors.shape == (24, 4)
    # 24 reference cycles sample two ripple periods at 12 phases: pp close to 6 ps
    assert peak_to_peak(errors) == pytest.approx(6 * PS, rel=0.05)
    assert peak_to_peak(slot_errors(ripple_edges(0), 0.9 * NS, T, 4, 24)) == pytest.approx(0, abs=1e-6 * PS)


def test_slot_errors_fail_on_a_lost_edge_or_a_short_run():
    times = ripple_edges(1 * PS)
    with pytest.raises(ValueError, match="missing or extra"):
        slot_errors(np.delete(times, 37), 0.9 * NS, T, 4, 23)
    with pytest.raises(ValueError, match="needed"):
        slot_errors(times, 0.9 * NS, T, 4, 25)
    with pytest.raises(ValueError):
        slot_errors(times[::-1], 0.9 * NS, T, 4, 24)


def test_peak_to_peak_over_several_arrays():
    assert peak_to_peak(np.array([1.0, -2.0]), np.array([[3.0]])) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        peak_to_peak()
    with pytest.raises(ValueError):
        peak_to_peak(np.array([1.0, np.nan]))


def test_tone_pp_reads_the_ripple_on_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([np.linspace(0, 30 * NS, 3001), rng.uniform(0, 30 * NS, 20000)]))
    v = 0.665 + 0.010 * np.sin(2 * np.pi * 100e6 * t + 1.0) + 0.004 * np.sin(2 * np.pi * 4.8e9 * t)
    assert tone_pp(t, v, 100e6, 5 * NS, 25 * NS) == pytest.approx(0.020, rel=0.01)
    assert tone_pp(t, 2 * (v - 0.665), 100e6, 5 * NS, 15 * NS) == pytest.approx(0.040, rel=0.01)
    with pytest.raises(ValueError, match="whole number"):
        tone_pp(t, v, 100e6, 5 * NS, 20.5 * NS)
    with pytest.raises(ValueError, match="outside"):
        tone_pp(t, v, 100e6, 25 * NS, 35 * NS)


def test_corrected_hold_moves_along_the_slope():
    levels = [0.335, 0.340, 0.345]
    delays = [840 * PS, 830 * PS, 820 * PS]
    # 2 ns/V: a D 1 ps long moves the hold point 0.5 mV up, a short one down
    assert corrected_hold(levels, delays, 0.340, 1 * PS) == pytest.approx(0.3405)
    assert corrected_hold(levels, delays, 0.340, -1 * PS) == pytest.approx(0.3395)
    with pytest.raises(ValueError, match="does not fall"):
        corrected_hold(levels, delays[::-1], 0.340, 1 * PS)
    with pytest.raises(ValueError):
        corrected_hold(levels[:2], delays[:2], 0.340, 1 * PS)


def test_ripple_phase_of_late_and_early_edges():
    t = np.linspace(0, 20 * NS, 4001)
    rail = 0.665 + 0.010 * np.sin(2 * np.pi * 100e6 * t + 0.4)
    edges = np.arange(1 * NS, 19 * NS, T / 4)
    lag = np.radians(30)
    late = 2 * PS * np.sin(2 * np.pi * 100e6 * edges + 0.4 - lag)
    assert ripple_phase(edges, late, t, rail, 100e6, 0, 20 * NS) == pytest.approx(-30, abs=0.5)
    # edges that come early while the rail is high sit half a turn away
    assert abs(ripple_phase(edges, -late, t, rail, 100e6, 0, 20 * NS)) == pytest.approx(150, abs=0.5)
    with pytest.raises(ValueError, match="one error each"):
        ripple_phase(edges[:-1], late, t, rail, 100e6, 0, 20 * NS)
    with pytest.raises(ValueError, match="no ripple"):
        ripple_phase(edges, np.zeros_like(late), t, rail, 100e6, 0, 20 * NS)
