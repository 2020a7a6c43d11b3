import numpy as np
import pytest

from rimec.pump import (
    charge,
    edge_delay,
    fall_time,
    first_pulse_signs,
    held_current,
    mismatch,
    mismatch_overlap,
    overlap_margin,
    pulse_pair,
    pulse_ratio,
    pump_currents,
    sink_share,
    worst_mismatch,
    zero_charge_offset,
)

PS = 1e-12
NS = 1e-9
UA = 1e-6


def pulse(t, rise, fall, vdd=0.7, edge=10 * PS):
    """One trapezoidal pulse, rising at rise and falling at fall (mid-swing times)."""
    up = np.clip((t - rise) / edge + 0.5, 0, 1)
    down = np.clip((t - fall) / edge + 0.5, 0, 1)
    return vdd * (up - down)


# PUMP CURRENTS

def test_held_current_is_time_weighted():
    # 1 uA for the first 1 ns on a coarse grid, 3 uA for the next 1 ns on a fine one
    t = np.concatenate((np.linspace(0, 1 * NS, 3), np.linspace(1.001 * NS, 2 * NS, 1000)))
    i = np.where(t <= 1 * NS, 1 * UA, 3 * UA)
    assert held_current(t, i, 1.5 * NS) == pytest.approx(3 * UA, rel=1e-9)
    assert held_current(t, i, 0.0) == pytest.approx(2 * UA, rel=2e-3)


def test_held_current_start_outside_the_run_fails():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(ValueError):
        held_current(t, np.ones(11), 2 * NS)
    with pytest.raises(ValueError):
        held_current(t, np.ones(11), -1 * NS)


def test_pump_currents_keep_their_signs():
    assert pump_currents(40 * UA, -39 * UA) == pytest.approx((40 * UA, 39 * UA))


def test_pump_currents_swapped_fail():
    # up and dn wired the wrong way round give a sinking up and a sourcing dn
    with pytest.raises(ValueError):
        pump_currents(-40 * UA, 39 * UA)
    with pytest.raises(ValueError):
        pump_currents(40 * UA, 39 * UA)
    with pytest.raises(ValueError):
        pump_currents(-40 * UA, -39 * UA)


def test_pump_currents_garbled_input_fails():
    for bad in (None, "x", float("nan"), float("inf")):
        with pytest.raises(ValueError):
            pump_currents(bad, -39 * UA)


def test_mismatch_known_answer_and_sign():
    assert mismatch(41 * UA, 39 * UA) == pytest.approx(0.05)
    assert mismatch(39 * UA, 41 * UA) == pytest.approx(-0.05)
    assert mismatch(40 * UA, 40 * UA) == 0.0


def test_mismatch_of_a_dead_half_fails():
    with pytest.raises(ValueError):
        mismatch(0.0, 40 * UA)
    with pytest.raises(ValueError):
        mismatch(40 * UA, -40 * UA)


def test_sink_share_known_answer_and_order():
    assert sink_share(5 * UA, 40 * UA) == pytest.approx(0.125)
    # the pump's sink as the numerator would read 8, far outside any window around 1/8
    assert sink_share(40 * UA, 5 * UA) == pytest.approx(8.0)


def test_sink_share_of_a_shut_sink_is_a_figure():
    # 24 pA against 40 uA: the sink is shut, which the row judges, so no error here
    assert sink_share(24e-12, 40 * UA) == pytest.approx(6e-7)
    assert sink_share(-24e-12, 40 * UA) == pytest.approx(-6e-7)


def test_sink_share_without_a_pump_sink_or_with_garbled_input_fails():
    for pump_sink in (0.0, -40 * UA, None, "x", float("nan")):
        with pytest.raises(ValueError):
            sink_share(5 * UA, pump_sink)
    for sink in (None, "x", float("inf")):
        with pytest.raises(ValueError):
            sink_share(sink, 40 * UA)


LEVELS = [0.22, 0.25, 0.30, 0.335, 0.375, 0.42, 0.45]


def test_worst_mismatch_picks_the_largest_magnitude_in_the_window():
    up = [40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0]
    dn = [44.0, 39.6, 40.0, 40.0, 40.2, 40.8, 46.0]
    level, value = worst_mismatch(LEVELS, up, dn, 0.25, 0.42)
    assert level == 0.42
    assert value == pytest.approx((40.0 - 40.8) / 40.4)
    # the pump's wider range reaches the 0.45 V point
    level, value = worst_mismatch(LEVELS, up, dn, 0.22, 0.45)
    assert level == 0.45
    assert value == pytest.approx(-6.0 / 43.0)


def test_worst_mismatch_in_both_orders():
    up = [40.0] * 7
    low_side = [40.0, 39.0, 40.0, 40.0, 40.0, 40.5, 40.0]
    high_side = [40.0, 39.5, 40.0, 40.0, 40.0, 41.0, 40.0]
    assert worst_mismatch(LEVELS, up, low_side, 0.25, 0.42)[0] == 0.25
    assert worst_mismatch(LEVELS, up, high_side, 0.25, 0.42)[0] == 0.42
    # the worst keeps its sign: up above dn is positive
    assert worst_mismatch(LEVELS, up, low_side, 0.25, 0.42)[1] == pytest.approx(1.0 / 39.5)
    assert worst_mismatch(LEVELS, low_side, up, 0.25, 0.42)[1] == pytest.approx(-1.0 / 39.5)


def test_worst_mismatch_needs_both_window_ends():
    up = [40.0] * 5
    dn = [40.0] * 5
    with pytest.raises(ValueError):
        worst_mismatch([0.25, 0.30, 0.335, 0.375, 0.41], up, dn, 0.25, 0.42)
    with pytest.raises(ValueError):
        worst_mismatch([0.26, 0.30, 0.335, 0.375, 0.42], up, dn, 0.25, 0.42)


def test_worst_mismatch_garbled_input_fails():
    with pytest.raises(ValueError):
        worst_mismatch(LEVELS, [40.0] * 6, [40.0] * 7, 0.25, 0.42)
    with pytest.raises(ValueError):
        worst_mismatch(LEVELS, [40.0] * 6 + [float("nan")], [40.0] * 7, 0.25, 0.42)
    with pytest.raises(ValueError):
        worst_mismatch([], [], [], 0.25, 0.42)
    with pytest.raises(ValueError):
        worst_mismatch(LEVELS, [40.0] * 7, [40.0] * 7, 0.42, 0.25)


# CHARGE AND OFFSET

def test_charge_of_a_rectangle():
    t = np.linspace(0, 2 * NS, 2001)
    i = np.where((t >= 0.5 * NS) & (t < 0.6 * NS), 40 * UA, 0.0)
    # 40 uA for 100 ps is 4 fC; the sampled edges cost at most one step of 1 ps each
    assert charge(t, i, 0.0, 2 * NS) == pytest.approx(4e-15, rel=0.02)
    assert charge(t, i, 0.0, 0.4 * NS) == 0.0


def test_charge_interpolates_the_ends():
    t = np.array([0.0, 1.0, 2.0]) * NS
    i = np.array([1.0, 1.0, 1.0]) * UA
    assert charge(t, i, 0.25 * NS, 1.75 * NS) == pytest.approx(1.5e-15)


def test_charge_outside_the_run_fails():
    t = np.linspace(0, 1 * NS, 11)
    with pytest.raises(ValueError):
        charge(t, np.zeros(11), 0.5 * NS, 1.5 * NS)
    with pytest.raises(ValueError):
        charge(t, np.zeros(11), 0.6 * NS, 0.5 * NS)
    with pytest.raises(ValueError):
        charge(t[::-1], np.zeros(11), 0.1 * NS, 0.5 * NS)


def test_zero_charge_offset_known_answer():
    # 0.04 fC per ps through an offset of +1.5 ps
    offsets = np.array([0.0, -6.0, 6.0]) * PS
    charges = 0.04e-15 / PS * (offsets - 1.5 * PS)
    zero, slope = zero_charge_offset(offsets, charges)
    assert zero == pytest.approx(1.5 * PS, abs=1e-3 * PS)
    assert slope == pytest.approx(0.04e-15 / PS)
    zero, _ = zero_charge_offset(offsets, 0.04e-15 / PS * (offsets + 1.5 * PS))
    assert zero == pytest.approx(-1.5 * PS, abs=1e-3 * PS)


def test_zero_charge_offset_with_swapped_up_and_dn_fails():
    offsets = np.array([0.0, -6.0, 6.0]) * PS
    with pytest.raises(ValueError):
        zero_charge_offset(offsets, -0.04e-15 / PS * offsets)


def test_zero_charge_offset_garbled_input_fails():
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 0.0], [1e-16, 2e-16])
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 6e-12], [1e-16])
    with pytest.raises(ValueError):
        zero_charge_offset([0.0, 6e-12], [1e-16, float("nan")])


def test_pulse_ratio_known_answer():
    # net width 1.2 ps per ps of offset, 36 uA of charge per second of net width, 40 uA DC
    offsets = np.array([0.0, -6.0, 6.0]) * PS
    widths = 1.2 * offsets + 0.5 * PS
    charges = 36 * UA * widths + 0.01e-15
    ratio, gain = pulse_ratio(offsets, widths, charges, 40 * UA)
    assert ratio == pytest.approx(0.9)
    assert gain == pytest.approx(1.2)
    # a pump at twice the charge reads twice the ratio, and the width gain does not move
    ratio, gain = pulse_ratio(offsets, widths, 2 * charges, 40 * UA)
    assert ratio == pytest.approx(1.8)
    assert gain == pytest.approx(1.2)


def test_pulse_ratio_with_swapped_up_and_dn_fails():
    offsets = np.array([0.0, -6.0, 6.0]) * PS
    with pytest.raises(ValueError):
        pulse_ratio(offsets, -1.2 * offsets, 36 * UA * -1.2 * offsets, 40 * UA)
    with pytest.raises(ValueError):
        pulse_ratio(offsets, 1.2 * offsets, -36 * UA * 1.2 * offsets, 40 * UA)


def test_pulse_ratio_garbled_input_fails():
    offsets = np.array([0.0, -6.0, 6.0]) * PS
    widths = 1.2 * offsets
    with pytest.raises(ValueError):
        pulse_ratio(offsets, widths, 36 * UA * widths, 0.0)
    with pytest.raises(ValueError):
        pulse_ratio(offsets, widths[:2], 36 * UA * widths, 40 * UA)
    with pytest.raises(ValueError):
        pulse_ratio(offsets, widths, [0.0, float("nan"), 1e-16], 40 * UA)
    with pytest.raises(ValueError):
        pulse_ratio(np.zeros(3), widths, 36 * UA * widths, 40 * UA)


# PULSES

T = np.arange(0, 2 * NS, 0.5 * PS)


def test_pulse_pair_widths_and_overlap():
    up = pulse(T, 500 * PS, 605 * PS)
    dn = pulse(T, 520 * PS, 605 * PS)
    first, up_width, dn_width, overlap = pulse_pair(T, up, dn, 0.35, 400 * PS, 900 * PS, 400 * PS)
    assert first == pytest.approx(500 * PS, abs=0.01 * PS)
    assert up_width == pytest.approx(105 * PS, abs=0.01 * PS)
    assert dn_width == pytest.approx(85 * PS, abs=0.01 * PS)
    assert overlap == pytest.approx(85 * PS, abs=0.01 * PS)
    # swapped, the widths swap and the overlap stays
    first, up_width, dn_width, overlap = pulse_pair(T, dn, up, 0.35, 400 * PS, 900 * PS, 400 * PS)
    assert (up_width, dn_width) == pytest.approx((85 * PS, 105 * PS), abs=0.01 * PS)
    assert overlap == pytest.approx(85 * PS, abs=0.01 * PS)


def test_pulse_pair_overlap_of_unequal_falls():
    # dn falls 20 ps after up: the overlap runs from the later rise to the earlier fall
    up = pulse(T, 500 * PS, 600 * PS)
    dn = pulse(T, 510 * PS, 620 * PS)
    assert pulse_pair(T, up, dn, 0.35, 400 * PS, 900 * PS, 400 * PS)[3] == pytest.approx(90 * PS, abs=0.01 * PS)
    assert pulse_pair(T, dn, up, 0.35, 400 * PS, 900 * PS, 400 * PS)[3] == pytest.approx(90 * PS, abs=0.01 * PS)


def test_pulse_pair_lone_pulse_has_no_overlap():
    up = pulse(T, 500 * PS, 800 * PS)
    dn = pulse(T, 1500 * PS, 1600 * PS)
    first, up_width, dn_width, overlap = pulse_pair(T, up, dn, 0.35, 400 * PS, 900 * PS, 400 * PS)
    assert up_width == pytest.approx(300 * PS, abs=0.01 * PS)
    assert dn_width == 0.0 and overlap == 0.0


def test_pulse_pair_ignores_pulses_before_start():
    up = pulse(T, 100 * PS, 200 * PS) + pulse(T, 1100 * PS, 1150 * PS)
    dn = pulse(T, 1100 * PS, 1200 * PS)
    first, up_width, dn_width, _ = pulse_pair(T, up, dn, 0.35, 900 * PS, 1300 * PS, 400 * PS)
    assert first == pytest.approx(1100 * PS, abs=0.01 * PS)
    assert (up_width, dn_width) == pytest.approx((50 * PS, 100 * PS), abs=0.01 * PS)


def test_pulse_pair_missing_or_unfinished_pulse_fails():
    quiet = np.zeros_like(T)
    with pytest.raises(ValueError):
        pulse_pair(T, quiet, quiet, 0.35, 0.0, 1 * NS, 400 * PS)
    late = pulse(T, 1500 * PS, 1600 * PS)
    with pytest.raises(ValueError):
        pulse_pair(T, late, quiet, 0.35, 0.0, 1 * NS, 400 * PS)
    stuck = pulse(T, 1500 * PS, 5 * NS)
    with pytest.raises(ValueError):
        pulse_pair(T, stuck, quiet, 0.35, 1 * NS, 1.8 * NS, 400 * PS)
    with pytest.raises(ValueError):
        pulse_pair(T, late[:-1], quiet, 0.35, 0.0, 1.8 * NS, 400 * PS)


def test_edge_delay_known_answer_and_order():
    up = pulse(T, 500 * PS, 600 * PS)
    clock = pulse(T, 520 * PS, 700 * PS)
    assert edge_delay(T, up, clock, 0.35, 400 * PS) == pytest.approx(20 * PS, abs=0.01 * PS)
    # the reverse order finds the next up edge, which never comes
    with pytest.raises(ValueError):
        edge_delay(T, clock, up, 0.35, 400 * PS)


def test_edge_delay_between_unlike_edges():
    both = pulse(T, 500 * PS, 700 * PS)
    reset_n = 0.7 - pulse(T, 531 * PS, 650 * PS)
    assert edge_delay(T, both, reset_n, 0.35, 400 * PS, "rise", "fall") == pytest.approx(31 * PS, abs=0.01 * PS)
    # reset_n rises again before both falls, so no rise follows the fall
    with pytest.raises(ValueError):
        edge_delay(T, both, reset_n, 0.35, 400 * PS, "fall", "rise")
    with pytest.raises(ValueError):
        edge_delay(T, both, reset_n, 0.35, 400 * PS, "rise", "sideways")


def test_fall_time_known_answer():
    # a linear fall of 0.7 V over 50 ps crosses 90 % and 10 % 40 ps apart
    t = np.arange(0, 1 * NS, 1 * PS)
    v = np.clip(0.7 - 0.7 * (t - 500 * PS) / (50 * PS), 0, 0.7)
    assert fall_time(t, v, 0.07, 0.63, 0.0) == pytest.approx(40 * PS, abs=0.01 * PS)


def test_fall_time_bad_levels_or_no_fall_fails():
    t = np.arange(0, 1 * NS, 1 * PS)
    v = np.clip(0.7 - 0.7 * (t - 500 * PS) / (50 * PS), 0, 0.7)
    with pytest.raises(ValueError):
        fall_time(t, v, 0.63, 0.07, 0.0)
    with pytest.raises(ValueError):
        fall_time(t, v, 0.07, 0.63, 600 * PS)
    with pytest.raises(ValueError):
        fall_time(t, np.full_like(t, 0.7), 0.07, 0.63, 0.0)


def test_first_pulse_signs_counts_wrong_ones():
    good = [(0.7, -250 * PS), (1.0, 0.2 * PS), (8 / 7, 119 * PS), (1.3, 250 * PS), (1.0, -0.5 * PS)]
    assert first_pulse_signs(good) == (0, pytest.approx(0.5 * PS))
    swapped = [(delay, -net) for delay, net in good]
    assert first_pulse_signs(swapped) == (3, pytest.approx(0.5 * PS))


def test_first_pulse_signs_worst_at_period_in_both_orders():
    cases = [(1.0, 0.3 * PS), (1.0, -2.0 * PS), (0.7, -1 * PS)]
    assert first_pulse_signs(cases)[1] == pytest.approx(2.0 * PS)
    assert first_pulse_signs(cases[::-1])[1] == pytest.approx(2.0 * PS)


def test_first_pulse_signs_zero_pulse_is_wrong():
    assert first_pulse_signs([(1.3, 0.0), (1.0, 0.0)])[0] == 1


def test_first_pulse_signs_garbled_input_fails():
    with pytest.raises(ValueError):
        first_pulse_signs([])
    with pytest.raises(ValueError):
        first_pulse_signs([(0.7, -1e-10)])
    with pytest.raises(ValueError):
        first_pulse_signs([(1.0, float("nan"))])


# BUDGET FIGURES

def test_mismatch_overlap_known_answer():
    assert mismatch_overlap(0.01, 105 * PS) == pytest.approx(1.05 * PS)
    assert mismatch_overlap(-0.02, 150 * PS) == pytest.approx(3.0 * PS)


def test_mismatch_overlap_without_overlap_fails():
    with pytest.raises(ValueError):
        mismatch_overlap(0.01, 0.0)
    with pytest.raises(ValueError):
        mismatch_overlap(float("nan"), 100 * PS)


def test_overlap_margin_known_answer():
    assert overlap_margin(105 * PS, 20 * PS, 26 * PS, 10 * PS) == pytest.approx(49 * PS)
    assert overlap_margin(50 * PS, 29 * PS, 38 * PS, 10 * PS) == pytest.approx(-27 * PS)


def test_overlap_margin_garbled_input_fails():
    with pytest.raises(ValueError):
        overlap_margin(0.0, 20 * PS, 26 * PS, 10 * PS)
    with pytest.raises(ValueError):
        overlap_margin(105 * PS, None, 26 * PS, 10 * PS)
