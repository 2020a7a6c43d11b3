import cmath
import math

import numpy as np
import pytest

from rimec import measure
from rimec.measure import (
    average_power,
    crossings,
    decay_ratio,
    loop_bandwidth_3db_hz,
    loop_bandwidth_hz,
    loop_gain,
    phase_errors,
    settling_index,
    worst,
)

PS = 1e-12
NS = 1e-9


def square(t, period, delay, vdd=0.7, edge=20 * PS):
    """Trapezoidal clock, low at t = delay, rising over edge, 50 % duty."""
    phase = np.mod(t - delay, period)
    high = period / 2
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return vdd * (rising - falling)


# CROSSINGS

def test_sine_crossings_at_known_times():
    t = np.arange(0, 3 * NS, 1 * PS)
    v = np.sin(2 * math.pi * 1e9 * t)
    # t = 0 sits on the level, so the first rise is the second period's
    assert crossings(t, v, 0.0, "rise") == pytest.approx([1 * NS, 2 * NS], abs=0.01 * PS)
    assert crossings(t, v, 0.0, "fall") == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS], abs=0.01 * PS)
    # asin(0.5) puts the 0.5 rise at T/12 and the fall at 5T/12
    assert crossings(t, v, 0.5, "rise")[0] == pytest.approx(NS / 12, abs=0.05 * PS)
    assert crossings(t, v, 0.5, "fall")[0] == pytest.approx(5 * NS / 12, abs=0.05 * PS)


def test_ramp_crossing_interpolates_between_coarse_samples():
    t = np.linspace(0, 1 * NS, 11)
    up = 0.7 * t / NS
    assert crossings(t, up, 0.21, "rise") == pytest.approx([0.3 * NS], abs=1e-6 * PS)
    assert len(crossings(t, up, 0.21, "fall")) == 0
    down = 0.7 - up
    assert crossings(t, down, 0.21, "fall") == pytest.approx([0.7 * NS], abs=1e-6 * PS)
    assert len(crossings(t, down, 0.21, "rise")) == 0


def test_sample_on_the_level_counts_once():
    t = np.arange(5) * PS
    v = np.array([0.0, 0.35, 0.35, 0.7, 0.7])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([1 * PS])


@pytest.mark.parametrize("edge", ["up", "Rise", "", None, "both"])
def test_crossings_bad_edge_raises(edge):
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, edge)


def test_crossings_bad_waveform_raises():
    with pytest.raises(ValueError, match="samples"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError, match="increase"):
        crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(ValueError, match="NaN"):
        crossings([0, 1, 2], [0, math.nan, 1], 0.5, "rise")
    with pytest.raises(ValueError, match="at least 2"):
        crossings([0], [0], 0.5, "rise")


# PHASE ERRORS

PERIOD = 1 / 1.2e9
TIME = np.arange(0, 10 * PERIOD, 0.5 * PS)
REF = square(TIME, PERIOD, 100 * PS)


@pytest.mark.parametrize("skew", [7 * PS, -7 * PS, 0.3 * PS, -150 * PS])
def test_skewed_square_gives_its_skew(skew):
    fb = square(TIME, PERIOD, 100 * PS + skew)
    times, errors = phase_errors(TIME, REF, fb, 0.35, PERIOD)
    assert len(errors) >= 9
    assert errors == pytest.approx(np.full(len(errors), skew), abs=0.01 * PS)
    assert times == pytest.approx(crossings(TIME, fb, 0.35, "rise"))


def test_late_by_a_period_and_more_wraps_to_the_excess():
    # a line one period plus 26.7 ps long is late by 26.7 ps
    fb = square(TIME, PERIOD, 100 * PS + PERIOD + 26.7 * PS)
    _, errors = phase_errors(TIME, REF, fb, 0.35, PERIOD)
    assert errors == pytest.approx(np.full(len(errors), 26.7 * PS), abs=0.01 * PS)


def test_skew_past_half_a_period_reads_early():
    fb = square(TIME, PERIOD, 100 * PS + 0.6 * PERIOD)
    _, errors = phase_errors(TIME, REF, fb, 0.35, PERIOD)
    assert errors == pytest.approx(np.full(len(errors), -0.4 * PERIOD), abs=0.01 * PS)


def test_half_period_skew_reads_late():
    time = np.arange(0, 4 * NS, 1 * PS)
    ref = square(time, 1 * NS, 100 * PS)
    fb = square(time, 1 * NS, 600 * PS)
    _, errors = phase_errors(time, ref, fb, 0.35, 1 * NS)
    assert errors == pytest.approx(np.full(len(errors), 0.5 * NS), abs=0.01 * PS)


def test_phase_errors_need_two_edges_each():
    few = square(TIME, 20 * PERIOD, 100 * PS)
    with pytest.raises(ValueError, match="2 rising"):
        phase_errors(TIME, REF, few, 0.35, PERIOD)
    with pytest.raises(ValueError, match="2 rising"):
        phase_errors(TIME, few, REF, 0.35, PERIOD)
    with pytest.raises(ValueError, match="2 rising"):
        phase_errors(TIME, REF, np.zeros_like(TIME), 0.35, PERIOD)
    with pytest.raises(ValueError, match="period"):
        phase_errors(TIME, REF, REF, 0.35, 0.0)


# CLOSED-LOOP LOCK

def decay(start, g, cycles=40, final=0.0):
    """Errors of a first-order sampled loop that removes g of the error each cycle."""
    return final + (start - final) * (1 - g) ** np.arange(cycles)


def test_clean_decay_from_25_ps_reads_locked():
    errors = decay(25 * PS, 0.25, final=0.8 * PS)
    state = measure.loop_lock(errors, 0.25)
    assert state.locked, state.reasons
    assert state.start == pytest.approx(25 * PS)
    assert state.error == pytest.approx(0.8 * PS, abs=0.01 * PS)
    assert state.gain == pytest.approx(0.25, abs=0.005)
    assert state.reasons == ()


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_from_either_side_reads_locked(sign):
    assert measure.loop_lock(decay(sign * 30 * PS, 0.3), 0.2).locked


def test_pump_at_a_tenth_of_its_strength_reads_unlocked():
    # a weak pump from 7 ps ends near 0.2 ps and holds within 0.5 ps, but decays ten times too slowly
    errors = decay(7 * PS, 0.025, cycles=200)[-40:]
    state = measure.loop_lock(np.concatenate(([25 * PS], errors)), 0.25)
    assert not state.locked
    assert any("measured g" in reason for reason in state.reasons)


def test_correction_of_the_wrong_sign_reads_unlocked():
    errors = 3 * PS * 1.2 ** np.arange(40)
    state = measure.loop_lock(errors, 0.2)
    assert not state.locked


def test_dead_pump_reads_unlocked():
    assert not measure.loop_lock(np.full(40, 25 * PS), 0.25).locked
    # a dead pump that happens to start inside the limit shows no fall and no decay
    state = measure.loop_lock(np.full(40, 3 * PS), 0.25)
    assert not state.locked
    assert any("starts inside" in reason for reason in state.reasons)


def test_settle_at_twice_the_period_reads_unlocked():
    period = 833.33 * PS
    errors = decay(25 * PS, 0.25, final=period)
    state = measure.loop_lock(errors, 0.25)
    assert not state.locked
    assert state.error == pytest.approx(period, rel=1e-3)


def test_gain_twice_the_prediction_is_the_bound():
    errors = decay(25 * PS, 0.3)
    assert measure.loop_lock(errors, 0.151).locked
    assert not measure.loop_lock(errors, 0.149).locked
    assert measure.loop_lock(errors, 0.59).locked
    assert not measure.loop_lock(errors, 0.61).locked


def test_hold_spread_over_half_a_picosecond_reads_unlocked():
    errors = decay(25 * PS, 0.4)
    errors[-10:] += 0.3 * PS * np.tile([-1, 1], 5)
    state = measure.loop_lock(errors, 0.4)
    assert not state.locked
    assert state.spread == pytest.approx(0.6 * PS, abs=0.05 * PS)


def test_final_error_outside_the_limit_reads_unlocked():
    for final in (5.5 * PS, -5.5 * PS):
        assert not measure.loop_lock(decay(25 * PS, 0.3, final=final), 0.3).locked
    assert measure.loop_lock(decay(25 * PS, 0.3, final=4.5 * PS), 0.3).locked


def test_loop_lock_bad_input_fails():
    with pytest.raises(ValueError, match="need 12"):
        measure.loop_lock(np.zeros(11), 0.2)
    with pytest.raises(ValueError, match="NaN"):
        measure.loop_lock(np.concatenate((decay(25 * PS, 0.3), [np.nan])), 0.2)
    with pytest.raises(ValueError, match="positive"):
        measure.loop_lock(decay(25 * PS, 0.3), 0.0)


# CORRECTION RATIO

def test_correction_ratio_of_a_known_step():
    # 40 uA over 25 ps into 750 fF is 1.333 mV
    assert measure.correction_ratio(1.3333e-3, 40e-6, 25 * PS, 750e-15) == pytest.approx(1.0, abs=1e-3)
    assert measure.correction_ratio(2.6667e-3, 40e-6, 25 * PS, 750e-15) == pytest.approx(2.0, abs=1e-3)
    # a step against the error's sign reads negative
    assert measure.correction_ratio(-1.3333e-3, 40e-6, 25 * PS, 750e-15) == pytest.approx(-1.0, abs=1e-3)
    assert measure.correction_ratio(-1.3333e-3, 40e-6, -25 * PS, 750e-15) == pytest.approx(1.0, abs=1e-3)


def test_correction_ratio_bad_input_fails():
    with pytest.raises(ValueError):
        measure.correction_ratio(1e-3, 40e-6, 0.0, 750e-15)
    with pytest.raises(ValueError):
        measure.correction_ratio(1e-3, 40e-6, 25 * PS, 0.0)


# LINE DELAY

def line_waves(delays, stage_count=8, period=833.33 * PS, cycles=6):
    """Phases of a line whose edge k (launched at k periods) takes delays[k] through it."""
    t = np.arange(0, (cycles + 3) * period, 0.5 * PS)
    phases = []
    for stage in range(stage_count + 1):
        wave = np.zeros_like(t)
        for k in range(cycles):
            at = k * period + 50 * PS + delays[k] * stage / stage_count
            wave += square(t, 1e3, at) * (t < at + period / 2)
        phases.append(np.clip(wave, 0, 0.7))
    return t, phases


def test_line_delays_follow_each_edge():
    delays = np.array([850, 840, 830, 835, 833, 833]) * PS
    t, phases = line_waves(delays)
    arrivals, found = measure.line_delays(t, phases, 0.35)
    assert found == pytest.approx(delays, abs=0.05 * PS)
    assert arrivals == pytest.approx(np.arange(6) * 833.33 * PS + 50 * PS + 10 * PS + delays, abs=0.05 * PS)


def test_line_delay_of_twice_the_period_is_not_wrapped():
    period = 833.33 * PS
    delays = np.full(6, 2 * period)
    t, phases = line_waves(delays, cycles=6)
    _, found = measure.line_delays(t, phases, 0.35)
    assert found == pytest.approx(2 * period, abs=0.05 * PS)


def test_line_delays_need_edges_and_phases():
    t, phases = line_waves(np.full(6, 833 * PS))
    with pytest.raises(ValueError, match="2 phases"):
        measure.line_delays(t, phases[:1], 0.35)
    with pytest.raises(ValueError, match="no edge"):
        measure.line_delays(t, [np.zeros_like(t)] + phases[1:], 0.35)


# SETTLING

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_halving_error(sign):
    # 20 ps halved each cycle is within 1 ps of its end from cycle 5 (0.625 ps)
    errors = 2 * PS + sign * 20 * PS * 0.5 ** np.arange(40)
    assert settling_index(errors, 1 * PS) == 5
    assert settling_index(errors, 3 * PS) == 3


def test_settling_of_a_ringing_error():
    errors = 20 * PS * (-0.5) ** np.arange(40)
    assert settling_index(errors, 1 * PS) == 5


def test_settling_counts_a_late_excursion():
    errors = np.zeros(40)
    errors[22] = 5 * PS
    assert settling_index(errors, 1 * PS) == 23


def test_settling_edge_cases():
    assert settling_index(np.full(12, 4 * PS), 1 * PS) == 0
    drifting = np.linspace(0, 40, 30) * PS
    assert settling_index(drifting, 1 * PS) is None
    with pytest.raises(ValueError, match="need 10"):
        settling_index(np.zeros(9), 1 * PS)
    with pytest.raises(ValueError, match="tolerance"):
        settling_index(np.zeros(20), -1 * PS)


# DECAY RATIO

@pytest.mark.parametrize("start", [26.7 * PS, -26.7 * PS])
def test_decay_ratio_of_a_geometric_error(start):
    errors = 0.4 * PS + start * 0.77 ** np.arange(60)
    assert decay_ratio(errors, 0.1 * PS) == pytest.approx(0.77, abs=1e-3)


def test_decay_ratio_needs_a_decay():
    with pytest.raises(ValueError, match="fewer than 2"):
        decay_ratio(np.full(20, 3 * PS), 0.1 * PS)
    with pytest.raises(ValueError, match="need 10"):
        decay_ratio(np.ones(5), 0.1 * PS)


# POWER

def test_constant_supply_current():
    t = np.linspace(0, 1 * NS, 101)
    drawn = np.full_like(t, -2e-3)
    assert average_power(t, drawn, 0.7, 0.3 * NS, 0.7 * NS) == pytest.approx(1.4e-3, rel=1e-9)
    # a current that flows into the source is power taken, so negative
    assert average_power(t, -drawn, 0.7, 0.3 * NS, 0.7 * NS) == pytest.approx(-1.4e-3, rel=1e-9)


def test_ramp_current_with_interpolated_window_ends():
    # samples every 0.1 ns, window ends between samples, mean current 0.4 mA
    t = np.linspace(0, 1 * NS, 11)
    current = -1e-3 * t / NS
    assert average_power(t, current, 0.7, 0.25 * NS, 0.55 * NS) == pytest.approx(0.28e-3, rel=1e-9)


def test_power_window_must_fit():
    t = np.linspace(0, 1 * NS, 11)
    current = np.full_like(t, -1e-3)
    for start, stop in [(0.5 * NS, 0.5 * NS), (0.6 * NS, 0.4 * NS), (-0.1 * NS, 0.5 * NS), (0.5 * NS, 1.1 * NS)]:
        with pytest.raises(ValueError, match="window"):
            average_power(t, current, 0.7, start, stop)
    with pytest.raises(ValueError, match="samples"):
        average_power(t, current[:-1], 0.7, 0, 1 * NS)


# LOOP GAIN AND BANDWIDTH

def test_loop_bandwidth_from_log_of_the_pole():
    # -ln(0.69) / (2 pi) of 1 GHz
    assert loop_bandwidth_hz(0.31, 1e9) == pytest.approx(59.057e6, abs=0.01e6)
    for fref in (0.8e9, 1.0e9, 1.2e9):
        g = 1 - math.exp(-2 * math.pi * 50e6 / fref)
        assert loop_bandwidth_hz(g, fref) == pytest.approx(50e6, rel=1e-9)


def test_design_review_case_at_minus_3_db():
    # g = 0.31 at 1 GHz reads 59.7 MHz, and g = 0.393 at 0.8 GHz 65 MHz
    assert loop_bandwidth_3db_hz(0.31, 1e9) == pytest.approx(59.7e6, abs=0.1e6)
    assert loop_bandwidth_3db_hz(0.393, 0.8e9) == pytest.approx(65.0e6, abs=0.1e6)


@pytest.mark.parametrize("g", [0.05, 0.23, 0.4, 0.8])
def test_minus_3_db_point_of_the_sampled_transfer(g):
    fref = 1.2e9
    frequency = loop_bandwidth_3db_hz(g, fref)
    z = cmath.exp(2j * math.pi * frequency / fref)
    assert abs(g / (z - (1 - g))) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("g", [0.0, 1.0, -0.1, 1.3, math.nan])
def test_loop_bandwidth_gain_out_of_range_raises(g):
    with pytest.raises(ValueError, match="g must"):
        loop_bandwidth_hz(g, 1e9)
    with pytest.raises(ValueError, match="g must"):
        loop_bandwidth_3db_hz(g, 1e9)


def test_loop_bandwidth_other_raises():
    with pytest.raises(ValueError, match="fref"):
        loop_bandwidth_hz(0.3, 0.0)
    with pytest.raises(ValueError, match="3 dB"):
        loop_bandwidth_3db_hz(0.9, 1e9)


def test_loop_gain_of_the_behavioural_loop():
    cf = 40e-6 * 1.5e-9 / 0.23
    assert cf == pytest.approx(260.87e-15, rel=1e-4)
    assert loop_gain(40e-6, -1.5e-9, cf) == pytest.approx(0.23)
    assert loop_gain(40e-6, 1.5e-9, cf) == pytest.approx(0.23)
    assert loop_gain(20e-6, -1.5e-9, cf) == pytest.approx(0.115)
    with pytest.raises(ValueError, match="cf"):
        loop_gain(40e-6, -1.5e-9, 0.0)
    with pytest.raises(ValueError, match="icp"):
        loop_gain(-40e-6, -1.5e-9, cf)


# WORST

def test_worst_by_magnitude_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-3.0, 1.0, 2.0]) == -3.0
    assert worst([2.0, 3.0]) == 3.0
    assert worst([3.0, 2.0]) == 3.0
    assert worst(np.array([-2.5, 2.0]) * PS) == -2.5 * PS


def test_worst_with_a_key():
    assert worst([4, 9, 1], key=lambda value: value) == 9
    assert worst([4, 9, 1], key=lambda value: -value) == 1
    assert worst([-7, 2], key=lambda value: value) == 2


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError, match="no values"):
        worst([])


class TestSpur:
    FREF = 1.2e9

    def wave(self, spur_amplitude, side=1):
        t = np.linspace(0, 40 / self.FREF, 200001)
        carrier = np.sin(2 * np.pi * 4 * self.FREF * t)
        spur = spur_amplitude * np.sin(2 * np.pi * (4 + side) * self.FREF * t)
        return t, carrier + spur

    def test_known_spur_above_the_carrier(self):
        t, v = self.wave(0.01)
        assert measure.spur_dbc(t, v, self.FREF, 4, 8, t[-1]) == pytest.approx(-40.0, abs=0.2)

    def test_known_spur_below_the_carrier(self):
        t, v = self.wave(0.1, side=-1)
        assert measure.spur_dbc(t, v, self.FREF, 4, 8, t[-1]) == pytest.approx(-20.0, abs=0.2)

    def test_larger_sideband_is_taken_in_both_orders(self):
        t, low = self.wave(0.1, side=-1)
        _, high = self.wave(0.01, side=1)
        both = low + high - np.sin(2 * np.pi * 4 * self.FREF * t)
        assert measure.spur_dbc(t, both, self.FREF, 4, 8, t[-1]) == pytest.approx(-20.0, abs=0.3)
        _, low = self.wave(0.01, side=-1)
        _, high = self.wave(0.1, side=1)
        both = low + high - np.sin(2 * np.pi * 4 * self.FREF * t)
        assert measure.spur_dbc(t, both, self.FREF, 4, 8, t[-1]) == pytest.approx(-20.0, abs=0.3)

    @pytest.mark.parametrize("side", [-2, 2])
    def test_a_spur_at_twice_fref_is_taken(self, side):
        t, v = self.wave(0.1, side=side)
        assert measure.spur_dbc(t, v, self.FREF, 4, 20, t[-1]) == pytest.approx(-20.0, abs=0.2)

    def test_a_spur_at_three_times_fref_is_not_taken(self):
        t, v = self.wave(0.1, side=3)
        assert measure.spur_dbc(t, v, self.FREF, 4, 20, t[-1]) < -100

    def test_window_outside_the_run_fails(self):
        t, v = self.wave(0.01)
        with pytest.raises(ValueError, match="outside"):
            measure.spur_dbc(t, v, self.FREF, 4, 50, t[-1])

    def test_wrong_multiple_fails(self):
        t, v = self.wave(0.01)
        with pytest.raises(ValueError, match="multiple"):
            measure.spur_dbc(t, v, self.FREF, 4.0, 8, t[-1])


# SETTLING TIME
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_a_geometric_decay(sign):
    ratio = 0.7
    errors = sign * 30 * PS * ratio ** np.arange(60) + 1.3 * PS
    # 0.7 ** n = 0.1 at n = ln(0.1) / ln(0.7)
    assert measure.settling_time(errors) == pytest.approx(math.log(0.1) / math.log(0.7), rel=1e-3)


def test_slower_decay_settles_later_in_proportion():
    fast = measure.settling_time(30 * PS * 0.5 ** np.arange(60))
    slow = measure.settling_time(30 * PS * 0.5 ** (np.arange(60) / 2))
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_settling_time_counts_a_late_excursion():
    errors = 30 * PS * 0.5 ** np.arange(40)
    errors[20] = 10 * PS
    assert measure.settling_time(errors) > 20


def test_settling_time_bad_input_fails():
    with pytest.raises(ValueError):
        measure.settling_time(np.zeros(30))
    with pytest.raises(ValueError):
        measure.settling_time(30 * PS * 0.9 ** np.arange(5))
    with pytest.raises(ValueError):
        measure.settling_time(30 * PS * 0.99 ** np.arange(30))
    with pytest.raises(ValueError):
        measure.settling_time(30 * PS * 0.5 ** np.arange(30), fraction=1.5)
    with pytest.raises(ValueError):
        measure.settling_time([30 * PS, math.nan] + [0.0] * 20)


def test_model_error_in_both_orders():
    assert measure.model_error_pct(4.0, 5.0) == pytest.approx(25.0)
    assert measure.model_error_pct(5.0, 4.0) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        measure.model_error_pct(0.0, 1.0)
    with pytest.raises(ValueError):
        measure.model_error_pct(1.0, math.nan)
