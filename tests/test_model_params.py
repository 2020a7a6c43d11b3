import math
from pathlib import Path

import numpy as np
import pytest

from rimec import model_params as mp
from rimec.model_params import ExtractionError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
UA = 1e-6
VDD = 0.7


def ramp(t, at, vdd=VDD, edge=40 * PS):
    """0 before at, rising to vdd over edge; its mid-crossing is at + edge / 2."""
    return vdd * np.clip((t - at) / edge, 0, 1)


# ENVIRONMENT

def signoff_variables(**changes):
    variables = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": "/tmp/x",
                 "SIGNOFF_VDD": "0.665", "SIGNOFF_CORNER": "ss", "SIGNOFF_CAP_SCALE": "1.2",
                 "SIGNOFF_RES_SCALE": "1.2", "SIGNOFF_TEMP": "125"}
    variables.update(changes)
    return {name: value for name, value in variables.items() if value is not None}


def test_environment_reads_the_corner():
    env = mp.environment(signoff_variables())
    assert env["vdd"] == pytest.approx(0.665)
    assert env["cap_scale"] == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CAP_SCALE", "SIGNOFF_DIR"])
def test_environment_without_a_variable_fails(name):
    with pytest.raises(ExtractionError, match=name):
        mp.environment(signoff_variables(**{name: None}))


@pytest.mark.parametrize("value", ["0.7V", "", "-0.7", "0"])
def test_environment_with_a_bad_supply_fails(value):
    with pytest.raises(ExtractionError):
        mp.environment(signoff_variables(SIGNOFF_VDD=value))


# NGSPICE LOGS

def test_clean_log_passes():
    assert mp.log_failure("Circuit: x\nNote: Starting dynamic gmin stepping\nd = 1.2e-09\n") is None


def test_stop_condition_ends_a_run_quietly():
    text = "3 : condition met: stop  when v(xline.p8) > 0.56\ndoAnalyses: Too many iterations without convergence\n"
    assert mp.log_failure(text) is None


@pytest.mark.parametrize("text", [
    "doAnalyses: Too many iterations without convergence\n",
    "Error: no such vector v(x)\n",
    "doAnalyses: TRAN:  Timestep too small; time = 7.4e-07\n",
    "3 : condition met: stop\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "simulation(s) aborted\n",
    "measurement failed\n",
])
def test_failed_runs_are_caught(text):
    assert mp.log_failure(text) is not None


def test_printed_values_and_operating_point():
    text = "vhold#branch = -3.96e-05\nvmid = 3.350749e-01\nxbias.vbn = 0.383\nv(x) = 1\n"
    assert mp.printed(text, "vhold#branch") == [-3.96e-05]
    nodes = mp.operating_point(text)
    assert nodes == {"vmid": pytest.approx(0.3350749), "xbias.vbn": pytest.approx(0.383)}
    with pytest.raises(ExtractionError):
        mp.printed("vhold#branch = nan_x\n", "vhold#branch")


# LINE

def test_levels_span_the_window_through_vmid():
    levels = mp.line_levels(0.335)
    assert levels == pytest.approx([0.22, 0.2775, 0.335, 0.45])


@pytest.mark.parametrize("vmid", [0.20, 0.45, 0.5])
def test_vmid_outside_the_window_fails(vmid):
    with pytest.raises(ExtractionError, match="Vmid"):
        mp.line_levels(vmid)


def line_points(delays_by_band, levels=(0.22, 0.28, 0.335, 0.39, 0.45)):
    points, delays = [], []
    for band, delays_of_band in delays_by_band.items():
        for v, d in zip(levels, delays_of_band):
            points.append((band, v))
            delays.append(d)
    return points, delays


def test_line_table_in_rising_vctrl():
    points, delays = line_points({0: [1.4e-9, 0.86e-9, 0.62e-9, 0.49e-9, 0.42e-9]})
    table = mp.check_line(points[::-1], delays[::-1])
    assert [v for v, _ in table[0]] == [0.22, 0.28, 0.335, 0.39, 0.45]
    assert table[0][0][1] == pytest.approx(1.4e-9)


def test_delay_rising_with_vctrl_fails():
    points, delays = line_points({3: [2.7e-9, 1.7e-9, 1.2e-9, 1.25e-9, 0.8e-9]})
    with pytest.raises(ExtractionError, match="band 3: D rises"):
        mp.check_line(points, delays)


def test_too_few_points_fail():
    points, delays = line_points({2: [2.2e-9, 1.4e-9, 1.0e-9]})
    with pytest.raises(ExtractionError, match="4 or more"):
        mp.check_line(points, delays)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-9, 0.0])
def test_bad_delay_fails(bad):
    points, delays = line_points({0: [1.4e-9, 0.86e-9, bad, 0.49e-9, 0.42e-9]})
    with pytest.raises(ExtractionError):
        mp.check_line(points, delays)


# RUNNING LINE

def test_levels_follow_each_other_after_the_lead():
    starts, stop = mp.level_schedule([1 * NS, 2 * NS], settle=0.3 * NS, span=1.2, lead=1)
    assert starts == pytest.approx([1.0 * NS, 2.5 * NS])
    assert stop == pytest.approx(5.2 * NS)
    with pytest.raises(ExtractionError, match="positive period"):
        mp.level_schedule([1 * NS, 0.0])


def test_lock_runs_wait_three_periods_and_band_runs_one():
    lock = mp.FixedLevels([0.33, 0.35])
    starts, stop = mp.level_schedule([1 * NS, 2 * NS], settle=0.3 * NS, span=1.2, lead=lock.lead)
    assert starts == pytest.approx([3.0 * NS, 4.5 * NS])
    assert stop == pytest.approx(7.2 * NS)
    assert mp.LevelPlan([0.22, 0.28, 0.33, 0.45], 0.33, [1.2e9], None).lead == 1


def test_reference_takes_up_each_level_period_at_its_start():
    # a shorter period starts at the level, never before it
    rises = mp.reference_rises([1.0 * NS, 2.5 * NS], [1.0 * NS, 0.5 * NS], 3.6 * NS, first=0.05 * NS)
    assert np.array(rises) / NS == pytest.approx([0.05, 1.05, 2.05, 2.55, 3.05, 3.55])
    # a longer one follows the last edge of the level before by its own length
    rises = mp.reference_rises([1.0 * NS, 2.5 * NS], [0.5 * NS, 1.5 * NS], 5.0 * NS, first=0.05 * NS)
    assert np.array(rises) / NS == pytest.approx([0.05, 0.55, 1.05, 1.55, 2.05, 3.55])


def running_phases(t, entries, hops):
    """Nine phases; edge k enters at entries[k] and takes hops[k] a stage."""
    phases = []
    for stage in range(9):
        v = np.zeros_like(t)
        for k, (enter, hop) in enumerate(zip(entries, hops)):
            rise = enter + stage * hop
            fall = rise + 0.3 * NS
            v = v + ramp(t, rise) - ramp(t, fall)
        phases.append(np.clip(v, 0, VDD))
    return phases


def test_level_delay_from_each_stage_last_pair():
    t = np.arange(0, 8 * NS, 1 * PS)
    # level 0 from 1 ns at 100 ps a stage, level 1 from 3 ns at 150 ps a stage
    entries = [0.05 * NS, 1.05 * NS, 2.05 * NS, 3.05 * NS, 4.55 * NS, 6.05 * NS]
    hops = [100 * PS, 100 * PS, 100 * PS, 150 * PS, 150 * PS, 150 * PS]
    delays = mp.level_delays(t, running_phases(t, entries, hops), [1.0 * NS, 3.0 * NS], 8 * NS,
                             [1.0 * NS, 1.5 * NS], VDD / 2, settle=0.3 * NS)
    assert delays == pytest.approx([800 * PS, 1200 * PS], abs=0.05 * PS)


def test_level_with_phases_in_reverse_order_fails():
    t = np.arange(0, 4 * NS, 1 * PS)
    phases = running_phases(t, [0.05 * NS, 1.05 * NS, 2.05 * NS], [100 * PS] * 3)[::-1]
    with pytest.raises(mp.LostEdge):
        mp.level_delays(t, phases, [1.0 * NS], 4 * NS, [1.0 * NS], VDD / 2, settle=0.3 * NS)


def test_level_that_lost_an_edge_fails():
    t = np.arange(0, 4 * NS, 1 * PS)
    phases = running_phases(t, [0.05 * NS, 1.05 * NS, 2.05 * NS], [100 * PS] * 3)
    phases[8] = np.zeros_like(t)
    with pytest.raises(mp.LostEdge, match="node 8"):
        mp.level_delays(t, phases, [1.0 * NS], 4 * NS, [1.0 * NS], VDD / 2, settle=0.3 * NS)


def test_periods_fit_their_delays():
    assert mp.periods_fit([1.0 * NS, 1.1 * NS], [1.05 * NS, 1.0 * NS])
    assert not mp.periods_fit([1.0 * NS, 0.8 * NS], [1.0 * NS, 1.0 * NS])
    assert not mp.periods_fit([1.2 * NS], [1.0 * NS])


LEVELS = (0.22, 0.2775, 0.335, 0.45)


def made_up_line(band, v):
    """A starved line: load over a square-law current, plus a fixed part that the band does not scale."""
    return (0.6e-9 + 0.2e-9 * band) * (0.335 - 0.12) ** 2 / (v - 0.12) ** 2 + 0.05e-9


def test_band_guess_scales_the_band_before_by_the_guess_step():
    assert mp.band_guess({}, 0, LEVELS) == pytest.approx([1e-9 * d for d in mp.LINE_GUESS[0]])
    table = {1: [(v, 2 * d * 1e-9) for v, d in zip(LEVELS, mp.LINE_GUESS[1])],
             2: [(v, 2 * d * 1e-9) for v, d in zip(LEVELS, mp.LINE_GUESS[2])]}
    assert mp.band_guess(table, 3, LEVELS) == pytest.approx([2e-9 * d for d in mp.LINE_GUESS[3]])
    assert mp.band_guess({0: table[1]}, 1, LEVELS) == pytest.approx(
        [2e-9 * d * n / o for d, n, o in zip(mp.LINE_GUESS[1], mp.LINE_GUESS[1], mp.LINE_GUESS[0])])
    # a last step 1 % above the guess's carries over to the next
    table[2] = [(v, 1.01 * d) for v, d in table[2]]
    assert mp.band_guess(table, 3, LEVELS) == pytest.approx([1.01 ** 2 * 2e-9 * d for d in mp.LINE_GUESS[3]])
    with pytest.raises(ExtractionError, match="no guess"):
        mp.band_guess({}, 0, LEVELS[:3])


def test_lock_plan_takes_the_references_of_its_band():
    delays = [made_up_line(2, v) for v in LEVELS]
    below = made_up_line(1, 0.335)
    # band 2 serves 0.85 to 1.05 ns at Vmid: 1.2 GHz belongs to band 1, 0.8 GHz to a slower band
    plan = mp.lock_plan(list(LEVELS), delays, 0.335, [0.8e9, 1.0e9, 1.2e9], below)
    assert [fref for fref, _, _ in plan] == [1.0e9]
    fref, vctrl, (low, high) = plan[0]
    assert 0.335 < vctrl < 0.45
    assert (low, high) == pytest.approx((vctrl - 0.01, vctrl + 0.01))
    # band 0 takes every reference up to its D at Vmid
    assert mp.lock_plan(list(LEVELS), delays, 0.335, [1.2e9], None)[0][0] == 1.2e9


def test_band_levels_merge_a_pair_level_onto_a_sweep_level():
    plan = [(1.0e9, 0.3415, (0.3315, 0.3515)), (0.95e9, 0.3445, (0.3345, 0.3545))]
    vctrls, periods = mp.band_levels([0.22, 0.2775, 0.335, 0.45], plan, [2e-9, 1.3e-9, 1e-9, 0.7e-9])
    # 0.3315 and 0.3345 lie within 5 mV of Vmid, and 0.3545 within 5 mV of 0.3515
    assert vctrls == pytest.approx([0.22, 0.2775, 0.335, 0.3515, 0.45])
    assert periods == pytest.approx([2e-9, 1.3e-9, 1e-9, 1e-9, 0.7e-9])


def test_added_points_replace_close_ones_but_keep_the_sweep_levels():
    rows = [(0.22, 2.0), (0.2775, 1.3), (0.335, 1.0), (0.357, 0.92), (0.45, 0.7)]
    added = mp.added_points(rows, [(0.354, 0.93), (0.338, 0.99)], [0.22, 0.2775, 0.335, 0.45])
    assert added == [(0.22, 2.0), (0.2775, 1.3), (0.335, 1.0), (0.354, 0.93), (0.45, 0.7)]


def test_added_pair_replaces_the_points_between_it_but_keeps_the_sweep_levels():
    rows = [(0.22, 2.0), (0.2775, 1.3), (0.335, 1.0), (0.346, 0.97), (0.352, 0.955), (0.45, 0.7)]
    keep = [0.22, 0.2775, 0.335, 0.45]
    expected = [(0.22, 2.0), (0.2775, 1.3), (0.335, 1.0), (0.34, 0.98), (0.36, 0.93), (0.45, 0.7)]
    assert mp.added_points(rows, [(0.34, 0.98), (0.36, 0.93)], keep) == expected
    assert mp.added_points(rows, [(0.36, 0.93), (0.34, 0.98)], keep) == expected
    # a sweep level between the pair stays
    assert mp.added_points(rows, [(0.325, 1.03), (0.345, 0.975)], keep) == [
        (0.22, 2.0), (0.2775, 1.3), (0.325, 1.03), (0.335, 1.0), (0.345, 0.975), (0.352, 0.955), (0.45, 0.7)]
    # a single new point takes only the places within spacing
    assert mp.added_points(rows, [(0.349, 0.96)], keep) == [
        (0.22, 2.0), (0.2775, 1.3), (0.335, 1.0), (0.349, 0.96), (0.45, 0.7)]


def test_lock_gain_from_the_runs_either_side():
    # D falls 4 ns a volt around the lock point at 1 GHz
    rows = [(0.22, 1.6e-9), (0.2775, 1.25e-9), (0.335, 1.1e-9), (0.35, 1.04e-9), (0.37, 0.96e-9), (0.45, 0.7e-9)]
    table = {0: [(v, 0.5 * d) for v, d in rows], 1: rows}
    gains, missing = mp.lock_gains(table, 0.335, [1.0e9])
    assert missing == []
    assert gains[0]["band"] == 1 and gains[0]["vctrl"] == pytest.approx(0.36, abs=1e-3)
    assert gains[0]["kd"] == pytest.approx(-4e-9, rel=1e-6)
    assert (gains[0]["low"], gains[0]["high"]) == (0.35, 0.37)


def test_lock_point_without_runs_either_side_is_missing():
    rows = [(0.22, 1.6e-9), (0.2775, 1.25e-9), (0.335, 1.1e-9), (0.45, 0.7e-9)]
    table = {0: [(v, 0.5 * d) for v, d in rows], 1: rows}
    gains, missing = mp.lock_gains(table, 0.335, [1.0e9])
    assert gains == [] and missing[0][:2] == (1.0e9, 1)
    assert missing[0][3] == pytest.approx([missing[0][2] - 0.01, missing[0][2] + 0.01])
    # with a run near the upper side only the lower one is missing
    table[1] = sorted(rows + [(0.366, 0.95e-9)])
    _, missing = mp.lock_gains(table, 0.335, [1.0e9])
    assert missing[0][3] == pytest.approx([missing[0][2] - 0.01])


def test_reference_beyond_every_band_fails():
    rows = [(0.22, 1.6e-9), (0.2775, 1.25e-9), (0.335, 1.1e-9), (0.45, 0.7e-9)]
    with pytest.raises(ExtractionError, match="0.50 GHz"):
        mp.lock_gains({0: [(v, 0.5 * d) for v, d in rows], 1: rows}, 0.335, [0.5e9])


def test_kd_runs_are_marked_in_the_file():
    rows = [(0.22, 1.6e-9), (0.2775, 1.25e-9), (0.335, 1.1e-9), (0.35, 1.04e-9), (0.37, 0.96e-9), (0.45, 0.7e-9)]
    gains, _ = mp.lock_gains({0: [(v, 0.5 * d) for v, d in rows], 1: rows}, 0.335, [1.0e9])
    text = mp.format_params({"vdd": 0.7, "line": {1: rows}, "line_gains": gains, "icp": {0: (1e-5, 1e-5)}},
                            keys=("vdd", "line", "icp"))
    marked = [line for line in text.splitlines() if "Kd run of the 1.0 GHz lock point" in line]
    assert [line.split()[2] for line in marked] == ["0.350000", "0.370000"]


# PUMP

def pump_records(up=(19.1, 29.5, 39.6, 49.3, 57.6), dn=(19.1, 29.5, 39.7, 49.5, 57.8), cal=4.96):
    records = {}
    for code, source, sink in zip(mp.ICP_CODES, up, dn):
        records[(code, "up")] = source * UA
        records[(code, "dn")] = -sink * UA
    records[(mp.CAL_CODE, "trim")] = -cal * UA
    return records


def test_pump_table_from_held_currents():
    table, fraction = mp.pump_table(pump_records())
    assert table[16] == (pytest.approx(39.6 * UA), pytest.approx(39.7 * UA))
    assert table[0][0] < table[31][0]
    assert fraction == pytest.approx(4.96 / 39.7)


def test_swapped_up_and_dn_fail():
    records = pump_records()
    for code in mp.ICP_CODES:
        records[(code, "up")], records[(code, "dn")] = records[(code, "dn")], records[(code, "up")]
    with pytest.raises(ExtractionError, match="wrong sign"):
        mp.pump_table(records)


def test_dead_pump_half_fails():
    records = pump_records()
    records[(8, "dn")] = 0.0
    with pytest.raises(ExtractionError, match="code 8: dn"):
        mp.pump_table(records)


def test_trim_that_does_not_rise_fails():
    with pytest.raises(ExtractionError, match="code 16 to code 24"):
        mp.pump_table(pump_records(up=(19.1, 29.5, 39.6, 38.0, 57.6)))


def test_missing_case_and_bad_calibration_fail():
    records = pump_records()
    del records[(24, "up")]
    with pytest.raises(ExtractionError, match="code 24"):
        mp.pump_table(records)
    with pytest.raises(ExtractionError, match="calibration"):
        mp.pump_table(pump_records(cal=-4.96))


def test_held_current_is_the_time_average_of_the_last_span():
    t = np.concatenate((np.linspace(0, 12 * NS, 50), np.linspace(12.01 * NS, 16 * NS, 400)))
    i = 39.6 * UA + 0.5 * UA * np.exp(-t / (1 * NS))
    assert mp.held_current(t, i, 16 * NS) == pytest.approx(39.6 * UA, rel=1e-4)
    assert mp.held_current(t, -i, 16 * NS) == pytest.approx(-39.6 * UA, rel=1e-4)


def test_held_current_still_moving_fails():
    t = np.linspace(0, 16 * NS, 800)
    with pytest.raises(ExtractionError, match="not settled"):
        mp.held_current(t, 40 * UA * (1 - np.exp(-t / (5 * NS))), 16 * NS)


def test_held_current_of_a_short_run_fails():
    t = np.linspace(0, 10 * NS, 500)
    with pytest.raises(ExtractionError, match="ends at"):
        mp.held_current(t, np.full_like(t, 40 * UA), 16 * NS)


def test_filter_capacitor_takes_cap_scale():
    text, nominal = mp.filter_capacitor(1.0)
    _, scaled = mp.filter_capacitor(1.2)
    assert text.endswith("f")
    assert nominal == pytest.approx(float(text[:-1]) * 1e-15)
    assert scaled == pytest.approx(1.2 * nominal)


# TIME CONSTANTS

@pytest.mark.parametrize("sign", [1, -1])
def test_time_constant_of_an_exponential(sign):
    t = np.linspace(0, 2 * NS, 4001)
    start, tau = 0.2 * NS, 80 * PS
    v = 0.38 + sign * 0.005 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    assert mp.time_constant(t, v, start, 2 * NS) == pytest.approx(tau, rel=0.01)
    # twice the time constant reads twice
    v2 = 0.38 + sign * 0.005 * (1 - np.exp(-np.clip(t - start, 0, None) / (2 * tau)))
    assert mp.time_constant(t, v2, start, 2 * NS) == pytest.approx(2 * tau, rel=0.01)


def test_unsettled_response_fails():
    t = np.linspace(0, 2 * NS, 2001)
    v = 0.3 + 0.01 * (1 - np.exp(-t / (1 * NS)))
    with pytest.raises(ExtractionError, match="not settled"):
        mp.time_constant(t, v, 0.0, 2 * NS)


def test_flat_response_and_bad_span_fail():
    t = np.linspace(0, 2 * NS, 2001)
    with pytest.raises(ExtractionError, match="does not move"):
        mp.time_constant(t, np.full_like(t, 0.3), 0.0, 2 * NS)
    with pytest.raises(ExtractionError, match="outside"):
        mp.time_constant(t, np.full_like(t, 0.3), 0.0, 3 * NS)
    with pytest.raises(ExtractionError):
        mp.time_constant(t, np.full_like(t, math.nan), 0.0, 2 * NS)


# WINDOW COMPARATORS

def window_waves(lo_v=0.25, hi_v=0.42, hysteresis=0.004, delay=3 * NS):
    """A ramp 0.15 to 0.55 V and back at 1 mV/ns; flags switch a delay after each trip."""
    t = np.arange(0, 840 * NS, 0.5 * NS)
    turn = 440 * NS
    vctrl = np.where(t < turn, 0.15 + 1e6 * np.clip(t - 20 * NS, 0, 400 * NS),
                     0.55 - 1e6 * np.clip(t - 460 * NS, 0, 400 * NS))

    def at(level):
        rising = 20 * NS + (level - 0.15) / 1e6 + delay
        falling = 460 * NS + (0.55 - level) / 1e6 + delay
        return rising, falling

    lo_fall, lo_rise = at(lo_v + hysteresis / 2)[0], at(lo_v - hysteresis / 2)[1]
    hi_rise, hi_fall = at(hi_v + hysteresis / 2)[0], at(hi_v - hysteresis / 2)[1]
    lo = VDD * ((t < lo_fall) | (t > lo_rise))
    hi = VDD * ((t > hi_rise) & (t < hi_fall))
    return t, vctrl, lo.astype(float), hi.astype(float), turn


def test_window_thresholds_cancel_delay_and_hysteresis():
    t, vctrl, lo, hi, turn = window_waves()
    lo_v, hi_v = mp.window_thresholds(t, vctrl, lo, hi, VDD / 2, turn)
    assert lo_v == pytest.approx(0.25, abs=0.5e-3)
    assert hi_v == pytest.approx(0.42, abs=0.5e-3)


def test_window_flags_swapped_fail():
    t, vctrl, lo, hi, turn = window_waves()
    with pytest.raises(ExtractionError):
        mp.window_thresholds(t, vctrl, hi, lo, VDD / 2, turn)


def test_window_flag_that_never_switches_fails():
    t, vctrl, lo, hi, turn = window_waves()
    with pytest.raises(ExtractionError, match="0 times"):
        mp.window_thresholds(t, vctrl, lo, np.zeros_like(hi), VDD / 2, turn)


# PFD

def test_pfd_pair_in_seconds():
    assert mp.pfd_pair({"pfd_overlap_ps": 104.0, "pfd_offset_ps": -1.9}) == \
        (pytest.approx(104e-12), pytest.approx(-1.9e-12))


@pytest.mark.parametrize("figures", [{"pfd_offset_ps": 0.1}, {"pfd_overlap_ps": 104.0},
                                     {"pfd_overlap_ps": -5.0, "pfd_offset_ps": 0.1},
                                     {"pfd_overlap_ps": 104.0, "pfd_offset_ps": math.nan}])
def test_pfd_pair_missing_or_bad_fails(figures):
    with pytest.raises(ExtractionError):
        mp.pfd_pair(figures)


# PHASE SAMPLER

def fake_window(dnl_edge, upl_edge):
    calls = []

    def decide(negative, positive):
        calls.append((negative, positive))
        return negative <= dnl_edge, positive >= upl_edge
    return decide, calls


@pytest.mark.parametrize("dnl_edge,upl_edge", [(-10.4, 12.3), (-16.2, 8.7)])
def test_window_edges_found_on_each_side(dnl_edge, upl_edge):
    decide, calls = fake_window(dnl_edge, upl_edge)
    dnl, upl = mp.window_edges(decide, 3.0, 27.0, 1.5)
    assert dnl == pytest.approx(dnl_edge, abs=0.75)
    assert upl == pytest.approx(upl_edge, abs=0.75)
    assert len(calls) == 4
    assert all(negative < 0 < positive for negative, positive in calls)


def test_window_edge_outside_the_search_fails():
    decide, _ = fake_window(-40.0, 12.0)
    with pytest.raises(ExtractionError, match="dnl edge"):
        mp.window_edges(decide, 3.0, 27.0, 1.5)
    decide, _ = fake_window(-10.0, 1.0)
    with pytest.raises(ExtractionError, match="upl edge"):
        mp.window_edges(decide, 3.0, 27.0, 1.5)


def test_sampler_flags_read_after_each_retiming_edge():
    period, start = mp.SAMPLER_PERIOD, mp.SAMPLER_START
    t = np.arange(0, start + 3.4 * period, 1 * PS)
    s0 = sum(ramp(t, start + n * period - 20 * PS) - ramp(t, start + (n + 0.5) * period) for n in range(4))
    # dnl high only after the edge of cycle 1, upl only after that of cycle 2
    dnl = ramp(t, start + 1 * period + 60 * PS) - ramp(t, start + 2 * period + 60 * PS)
    upl = ramp(t, start + 2 * period + 60 * PS)
    assert mp.sampler_flags(t, s0, dnl, upl, VDD) == (True, True)
    assert mp.sampler_flags(t, s0, upl, dnl, VDD) == (False, False)
    with pytest.raises(ExtractionError, match="clean level"):
        mp.sampler_flags(t, s0, dnl * 0.5, upl, VDD)


# REFERENCE MONITOR

def test_refmon_trip_from_the_last_edge():
    t = np.arange(0, 20 * NS, 5 * PS)
    t0 = ramp(t, 3 * NS) - ramp(t, 3.6 * NS) + ramp(t, 4.2 * NS)
    lost = ramp(t, 8.5 * NS)
    assert mp.refmon_trip_time(t, t0, lost, VDD, 4.5 * NS) == pytest.approx(4.3 * NS, abs=1 * PS)


def test_refmon_trip_while_running_or_never_fails():
    t = np.arange(0, 20 * NS, 5 * PS)
    t0 = ramp(t, 3 * NS)
    with pytest.raises(ExtractionError, match="while the reference ran"):
        mp.refmon_trip_time(t, t0, ramp(t, 3.5 * NS), VDD, 4.5 * NS)
    with pytest.raises(ExtractionError, match="never rose"):
        mp.refmon_trip_time(t, t0, np.zeros_like(t), VDD, 4.5 * NS)


# PULSED CHARGE

def test_pulse_gain_known_answer():
    errors = np.array([-20, -10, 10, 20]) * PS
    up, dn = 40 * UA, 38 * UA
    charges = 1.25 * 39 * UA * errors + 0.3e-15
    ratio, inner, outer = mp.pulse_gain_ratio(errors, charges, up, dn)
    assert ratio == pytest.approx(1.25)
    assert inner == pytest.approx(1.25)
    assert outer == pytest.approx(1.25)


def test_pulse_gain_inner_and_outer_pairs_in_both_orders():
    errors = np.array([-20, -10, 10, 20]) * PS
    charges = np.array([-20 * 1.1, -10 * 1.3, 10 * 1.3, 20 * 1.1]) * PS * 40 * UA
    ratio, inner, outer = mp.pulse_gain_ratio(errors, charges, 40 * UA, 40 * UA)
    assert inner == pytest.approx(1.3)
    assert outer == pytest.approx(1.1)
    order = [3, 1, 0, 2]
    again = mp.pulse_gain_ratio(errors[order], charges[order], 40 * UA, 40 * UA)
    assert again == pytest.approx((ratio, inner, outer))


def test_pulse_gain_half_strength_reads_half():
    errors = np.array([-20, -10, 10, 20]) * PS
    ratio, _, _ = mp.pulse_gain_ratio(errors, 0.5 * 40 * UA * errors, 40 * UA, 40 * UA)
    assert ratio == pytest.approx(0.5)


def test_pulse_gain_swapped_sign_fails():
    errors = np.array([-20, -10, 10, 20]) * PS
    with pytest.raises(ExtractionError, match="swapped"):
        mp.pulse_gain_ratio(errors, -40 * UA * errors, 40 * UA, 40 * UA)


@pytest.mark.parametrize("errors,charges,up,dn,message", [
    ([-20 * PS, 10 * PS, 20 * PS], [-0.8e-15, 0.4e-15, 0.8e-15], 40 * UA, 40 * UA, "either side"),
    ([-20 * PS, -10 * PS, 10 * PS, 20 * PS], [-0.8e-15, math.nan, 0.4e-15, 0.8e-15], 40 * UA, 40 * UA, "finite"),
    ([-20 * PS, -10 * PS, 10 * PS], [-0.8e-15, -0.4e-15, 0.4e-15, 0.8e-15], 40 * UA, 40 * UA, "finite"),
    ([-20 * PS, -10 * PS, 10 * PS, 20 * PS], [-0.8e-15, -0.4e-15, 0.4e-15, 0.8e-15], 40 * UA, -1 * UA, "positive"),
])
def test_pulse_gain_garbled_inputs_fail(errors, charges, up, dn, message):
    with pytest.raises(ExtractionError, match=message):
        mp.pulse_gain_ratio(errors, charges, up, dn)


def test_cal_schedule_repeats_each_width_and_ends_idle():
    windows, measured = mp.cal_schedule((100 * PS, 150 * PS), 1 * NS, 1 * NS, 3)
    assert len(windows) == 6
    assert windows[0] == (pytest.approx(1 * NS), pytest.approx(1.1 * NS))
    assert windows[3] == (pytest.approx(4 * NS), pytest.approx(4.15 * NS))
    assert measured == [pytest.approx(2.8 * NS), pytest.approx(5.8 * NS), pytest.approx(6.8 * NS)]


def test_window_charge_known_answer_in_both_orders():
    current, idle = 2.4 * UA, -0.01e-15
    widths = [105 * PS, 155 * PS]
    charges = [idle - 1.1 * current * widths[0], idle - 1.0 * current * widths[1]]
    assert mp.window_charge_ratio(widths, charges, idle, current) == pytest.approx([1.1, 1.0])
    assert mp.window_charge_ratio(widths[::-1], charges[::-1], idle, current) == pytest.approx([1.0, 1.1])


def test_window_charge_of_a_sourcing_sink_fails():
    with pytest.raises(ExtractionError, match="did not pull"):
        mp.window_charge_ratio([105 * PS, 155 * PS], [0.25e-15, 0.37e-15], 0.0, 2.4 * UA)


@pytest.mark.parametrize("widths,charges,idle,current,message", [
    ([105 * PS], [-0.25e-15], 0.0, 2.4 * UA, "two widths"),
    ([105 * PS, 155 * PS], [-0.25e-15, math.nan], 0.0, 2.4 * UA, "finite"),
    ([105 * PS, 155 * PS], [-0.25e-15, -0.37e-15], math.inf, 2.4 * UA, "finite"),
    ([105 * PS, 155 * PS], [-0.25e-15, -0.37e-15], 0.0, 0.0, "positive"),
])
def test_window_charge_garbled_inputs_fail(widths, charges, idle, current, message):
    with pytest.raises(ExtractionError, match=message):
        mp.window_charge_ratio(widths, charges, idle, current)


class FakeBench:
    """The parts of the PFD bench's module that the offset run uses, with a pump of
    charge q0 + gain Icp e per cycle, kinked beyond 10 ps when asked."""

    def __init__(self, gain, kink=1.0, q0=0.2e-15):
        from rimec import pump
        self.measure = pump
        self.OFFSETS_PS = [0.0, -6.0, 6.0]
        self.OFFSET_STEPS = ["2p", "1p"]
        self.MID_CODE = 16
        self.gain, self.kink, self.q0 = gain, kink, q0

    def offset_search(self, settings, vmid, state, period, bias_start):
        errors = [e * PS for e in self.OFFSETS_PS]
        charges = [self.q0 + self.gain * 40 * UA * e * (self.kink if abs(e) > 10 * PS else 1.0) for e in errors]
        zero, slope = self.measure.zero_charge_offset(errors, charges)
        return {"pfd_offset_ps": zero / PS, "pfd_overlap_ps": 104.0}, 0.0, 0.0


def pfd_start(bench):
    return {"pfdcp": bench, "settings": {"work": "/tmp/none"}, "vmid": 0.335, "states": {"idle": {}},
            "bias_start": ""}


def test_pfd_figures_offset_from_own_errors_and_pulsed_gain():
    bench = FakeBench(1.25, kink=1.2)
    overlap, offset, gain = mp.pfd_figures({}, pfd_start(bench), {16: (41 * UA, 39 * UA)}, log=lambda text: None)
    assert overlap == pytest.approx(104 * PS)
    assert offset == pytest.approx(-0.2e-15 / (1.25 * 40 * UA))
    assert bench.OFFSETS_PS == [0.0, -6.0, 6.0, -20.0, 20.0]
    assert bench.OFFSET_STEPS == mp.PFD_STEPS
    slope = np.polyfit([-20, -6, 6, 20], [-20 * 1.2, -6, 6, 20 * 1.2], 1)[0]
    assert gain == pytest.approx(1.25 * slope)


def test_pfd_figures_without_the_current_at_its_code_fails():
    with pytest.raises(ExtractionError, match="code 16"):
        mp.pfd_figures({}, pfd_start(FakeBench(1.25)), {8: (30 * UA, 30 * UA)}, log=lambda text: None)


def test_pfd_figures_with_a_bench_lacking_the_run_fails():
    bench = FakeBench(1.25)
    del bench.MID_CODE
    with pytest.raises(ExtractionError, match="no longer offers"):
        mp.pfd_figures({}, pfd_start(bench), {16: (40 * UA, 40 * UA)}, log=lambda text: None)


def test_stepped_run_reruns_a_stall_at_the_next_step(tmp_path, monkeypatch):
    runs = []

    def fake(folder, name, lines, check=True):
        runs.append(lines[0])
        (tmp_path / f"{name}.log").write_text("log")
        if lines[0] == "2p":
            raise ExtractionError("ngspice run x failed: doAnalyses: TRAN: Timestep too small")
        return "done"

    monkeypatch.setattr(mp, "run_deck", fake)
    assert mp.run_stepped(tmp_path, "x", lambda step: [step], ("2p", "1p")) == "done"
    assert runs == ["2p", "1p"]
    assert (tmp_path / "x_2p.log").exists()


def test_stepped_run_fails_on_a_stall_at_the_last_step_or_another_error(tmp_path, monkeypatch):
    def stalled(folder, name, lines, check=True):
        (tmp_path / f"{name}.log").write_text("log")
        raise ExtractionError("ngspice run x failed: Timestep too small")

    monkeypatch.setattr(mp, "run_deck", stalled)
    with pytest.raises(ExtractionError, match="too small"):
        mp.run_stepped(tmp_path, "x", lambda step: [step], ("2p", "1p"))

    def broken(folder, name, lines, check=True):
        raise ExtractionError("ngspice run x failed: error on line 3")

    monkeypatch.setattr(mp, "run_deck", broken)
    with pytest.raises(ExtractionError, match="line 3"):
        mp.run_stepped(tmp_path, "x", lambda step: [step], ("2p", "1p"))


# PARAMETER FILE

def test_hand_written_file_reads():
    params = mp.read_params(CASES / "model_params_tt.txt")
    assert params["vdd"] == pytest.approx(0.7)
    assert params["icp"][16] == (pytest.approx(3.9719e-05), pytest.approx(3.9481e-05))
    assert len(params["line"]) == 8
    assert params["sampler_dnl"] < 0 < params["sampler_upl"]


def test_written_file_reads_back(tmp_path):
    params = mp.read_params(CASES / "model_params_tt.txt")
    path = tmp_path / "params.txt"
    path.write_text(mp.format_params(params))
    again = mp.read_params(path)
    for key in mp.KEYS:
        if key in ("line", "icp"):
            continue
        assert again[key] == pytest.approx(params[key], rel=1e-5)
    assert again["line"][7][0] == (pytest.approx(0.22), pytest.approx(4.3956e-09, rel=1e-5))
    assert again["icp"][31][1] == pytest.approx(5.7527e-05, rel=1e-5)


def test_loop_file_of_one_band_reads_back(tmp_path):
    params = mp.read_params(CASES / "model_params_tt.txt")
    params["line"] = {2: params["line"][2]}
    for key in [key for key in mp.KEYS if key not in mp.LOOP_KEYS]:
        del params[key]
    path = tmp_path / "loop_params.txt"
    path.write_text(mp.format_params(params, mp.LOOP_KEYS))
    again = mp.read_params(path, mp.LOOP_KEYS)
    assert sorted(again["line"]) == [2]
    assert again["pump_pulse_gain"] == pytest.approx(params["pump_pulse_gain"], rel=1e-5)
    # the full model needs every band and every key
    with pytest.raises(ExtractionError, match="missing"):
        mp.read_params(path)


def test_full_file_without_a_band_fails(tmp_path):
    params = mp.read_params(CASES / "model_params_tt.txt")
    del params["line"][5]
    path = tmp_path / "params.txt"
    path.write_text(mp.format_params(params))
    with pytest.raises(ExtractionError, match="bands"):
        mp.read_params(path)


def test_format_without_a_key_fails():
    params = mp.read_params(CASES / "model_params_tt.txt")
    del params["preset_tau"]
    with pytest.raises(ExtractionError, match="preset_tau"):
        mp.format_params(params)


@pytest.mark.parametrize("case,message", [
    ("model_params_unparsed.txt", "unparsed"),
    ("model_params_no_cf.txt", "missing cf"),
    ("model_params_twice.txt", "given twice"),
])
def test_garbled_files_fail(case, message):
    with pytest.raises(ExtractionError, match=message):
        mp.read_params(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="cannot read"):
        mp.read_params(tmp_path / "none.txt")


def test_spice_numbers_with_scale():
    assert mp.spice_number("8n") == pytest.approx(8e-9)
    assert mp.spice_number("4p") == pytest.approx(4e-12)
    assert mp.spice_number("2.5e-9") == pytest.approx(2.5e-9)
    with pytest.raises(ValueError):
        mp.spice_number("4ps")


def test_combiner_bench_deck_has_one_tran_line():
    bench = mp.bench_module("combiner")
    deck, found, stop = mp.combiner_deck(bench, signoff_variables(), 5e-9)
    assert len(found) == 1
    assert mp.spice_number(stop) == pytest.approx(5e-9, rel=1e-3)


def test_combiner_deck_takes_a_uic_start():
    class Bench:
        STEP = "1p"

        @staticmethod
        def deck(env, stop):
            return f"title\ntran 1p {stop:.6e} 0 1p uic\ntran 2p 1e-9 0 2p\n.end\n"

    deck, found, stop = mp.combiner_deck(Bench, {}, 3e-9)
    assert found == [1]
    assert deck[1].endswith(" uic")
    assert mp.spice_number(stop) == pytest.approx(3e-9, rel=1e-3)


def test_combiner_deck_without_its_tran_line_fails():
    class Bench:
        STEP = "1p"

        @staticmethod
        def deck(env, stop):
            return "title\n.end\n"

    with pytest.raises(ExtractionError, match="tran line"):
        mp.combiner_deck(Bench, {}, 5e-9)


def test_cold_corner_starts_one_rung_down():
    cold = mp.environment(signoff_variables(SIGNOFF_TEMP="-40"))
    warm = mp.environment(signoff_variables(SIGNOFF_TEMP="25"))
    assert cold["temp"] == -40.0
    assert mp.steps_for(cold, "line", mp.LINE_STEPS) == ("3p", "2p", "1p")
    assert mp.steps_for(warm, "line", mp.LINE_STEPS) == mp.LINE_STEPS
    assert mp.steps_for(cold, "sampler", mp.SAMPLER_STEPS)[0] == "2p"


def test_temperature_that_is_no_number_fails():
    with pytest.raises(ExtractionError, match="SIGNOFF_TEMP"):
        mp.environment(signoff_variables(SIGNOFF_TEMP="hot"))


def test_levels_run_again_at_their_own_delays(monkeypatch):
    calls, leads = [], []

    def fake_run(env, folder, band, vctrls, periods, nodeset, tag, lead):
        calls.append(list(periods))
        leads.append(lead)
        return [made_up_line(2, v) for v in vctrls], 0

    monkeypatch.setattr(mp, "run_levels", fake_run)
    plan = mp.LevelPlan(LEVELS, 0.335, [1.0e9], made_up_line(1, 0.335))
    guesses = [0.7 * made_up_line(2, v) for v in LEVELS]
    vctrls, delays, again = mp.measured_levels({}, ".", 2, plan, guesses, {}, "t")
    # the guesses 30 % short miss; the second run takes the measured delays and its lock pair
    assert len(calls) == 2 and again == 1
    # the pair's lower level falls within 5 mV of Vmid, which serves for it
    assert len(vctrls) == len(LEVELS) + 1 and min(np.diff(vctrls)) > mp.LEVEL_SPACING
    assert mp.periods_fit(calls[1], delays)
    assert leads == [mp.LEAD_CYCLES] * 2


def test_levels_that_lose_edges_run_longer_then_fail(monkeypatch):
    calls = []

    def lost(env, folder, band, vctrls, periods, nodeset, tag, lead):
        calls.append(list(periods))
        assert lead == mp.LOCK_LEAD_CYCLES
        raise mp.LostEdge("node 3 did not rise in the level")

    monkeypatch.setattr(mp, "run_levels", lost)
    with pytest.raises(mp.LostEdge):
        mp.measured_levels({}, ".", 0, mp.FixedLevels([0.3, 0.32]), [1e-9, 1e-9], {}, "t")
    assert len(calls) == mp.LINE_ATTEMPTS
    assert calls[1] == pytest.approx([mp.PERIOD_LONGER * 1e-9] * 2)


def test_guessed_lock_point_follows_the_bend_above_vmid():
    levels = [0.22, 0.2775, 0.3351, 0.45]
    delays = [2547.2e-12, 1604.1e-12, 1166.8e-12, 785.6e-12]
    # the running line of band 3 at tt reached 1.0 ns at 0.3711 V
    assert mp.guessed_lock_point(levels, delays, 1.0e-9) == pytest.approx(0.3711, abs=0.002)
    # below the upper levels the guess is linear in 1/D
    assert mp.guessed_lock_point(levels, delays, 2.0e-9) == pytest.approx(
        float(np.interp(0.5e9, [1 / 2547.2e-12, 1 / 1604.1e-12], [0.22, 0.2775])))
    with pytest.raises(ValueError):
        mp.guessed_lock_point(levels, delays, 3.0e-9)
