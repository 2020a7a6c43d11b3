import math

import numpy as np
import pytest

from rimec.bandwidth import bandwidth_3db_hz, step_response, transfer_magnitude
from rimec.measure import loop_bandwidth_3db_hz, loop_bandwidth_hz

MHZ = 1e6
PS = 1e-12


def first_order(g, step=4 * PS, before=5, after=200, offset=0.0):
    """Per-cycle errors of the loop g / (z - (1 - g)) after an offset step at the PFD input.

    The error settles at minus the step: e[k] = -step (1 - (1 - g)^k).
    """
    k = np.arange(after)
    return np.concatenate((np.zeros(before), -step * (1 - (1 - g) ** k))) + offset


def second_order(g, pole, step=4 * PS, cycles=300):
    """The same loop with a pole in its line's response: D follows Vctrl through (1 - pole)/(z - pole).

    The PFD sees the error plus the step; the error itself settles at minus the step.
    """
    vctrl = delay = 0.0
    errors = [0.0]
    for _ in range(cycles):
        errors.append(delay)
        seen = delay + step
        delay = pole * delay + (1 - pole) * vctrl
        vctrl -= g * seen
    return np.array(errors)


# KNOWN ANSWERS

def test_design_review_case_reads_59_7_mhz():
    found = bandwidth_3db_hz(first_order(0.31), 1e9)
    assert found == pytest.approx(loop_bandwidth_3db_hz(0.31, 1e9), abs=0.01 * MHZ)
    assert found / MHZ == pytest.approx(59.7, abs=0.1)
    # not the logarithm's 59.1 MHz, nor g fref / 2 pi
    assert abs(found - loop_bandwidth_hz(0.31, 1e9)) > 0.5 * MHZ
    assert abs(found - 0.31 * 1e9 / (2 * math.pi)) > 5 * MHZ


def test_65_mhz_case_at_0_8_ghz():
    found = bandwidth_3db_hz(first_order(0.393), 0.8e9)
    assert found / MHZ == pytest.approx(64.93, abs=0.05)


@pytest.mark.parametrize("g,fref", [(0.325, 0.8e9), (0.270, 1.0e9), (0.230, 1.2e9), (0.40, 1.2e9)])
def test_trim_targets_match_the_closed_form(g, fref):
    assert bandwidth_3db_hz(first_order(g), fref) == pytest.approx(loop_bandwidth_3db_hz(g, fref), rel=1e-4)


def test_bandwidth_scales_with_fref():
    errors = first_order(0.31)
    at_1 = bandwidth_3db_hz(errors, 1e9)
    at_2 = bandwidth_3db_hz(errors, 2e9)
    assert at_2 == pytest.approx(2 * at_1, rel=1e-6)
    assert at_1 / MHZ == pytest.approx(59.7, abs=0.1)


def test_larger_gain_reads_wider():
    narrow = bandwidth_3db_hz(first_order(0.20), 1e9)
    wide = bandwidth_3db_hz(first_order(0.40), 1e9)
    assert narrow < wide
    assert narrow / MHZ == pytest.approx(loop_bandwidth_3db_hz(0.20, 1e9) / MHZ, abs=0.01)


def test_pole_in_the_line_matches_its_transfer():
    g, pole, fref = 0.27, 0.3, 1e9
    found = bandwidth_3db_hz(second_order(g, pole), fref)
    # the closed loop is g (1 - p) / ((z - 1)(z - p) + g (1 - p)); its -3 dB point by a fine scan
    f = np.linspace(1e3, fref / 2, 200001)
    z = np.exp(2j * math.pi * f / fref)
    h = np.abs(g * (1 - pole) / ((z - 1) * (z - pole) + g * (1 - pole)))
    expected = f[np.nonzero(h <= 1 / math.sqrt(2))[0][0]]
    assert found == pytest.approx(expected, abs=0.01 * MHZ)
    # the pole peaks the transfer and moves the bandwidth away from the first-order figure
    assert abs(found - loop_bandwidth_3db_hz(g, fref)) > 1 * MHZ


# SIGN, OFFSET AND DELAY DO NOT MATTER

def test_step_of_either_sign_reads_alike():
    up = bandwidth_3db_hz(first_order(0.31, step=4 * PS), 1e9)
    down = bandwidth_3db_hz(first_order(0.31, step=-4 * PS), 1e9)
    assert up == pytest.approx(down, rel=1e-9)


def test_static_offset_and_step_size_do_not_matter():
    plain = bandwidth_3db_hz(first_order(0.31), 1e9)
    shifted = bandwidth_3db_hz(first_order(0.31, step=9 * PS, offset=-1.7 * PS), 1e9)
    assert shifted == pytest.approx(plain, rel=1e-9)


def test_cycles_before_the_step_are_a_delay_only():
    short = bandwidth_3db_hz(first_order(0.31, before=1), 1e9)
    long = bandwidth_3db_hz(first_order(0.31, before=30), 1e9)
    assert short == pytest.approx(long, rel=1e-9)


def test_step_response_is_normalised():
    response = step_response(first_order(0.5, before=1, after=60))
    assert response[0] == 0
    assert response[1] == 0
    assert response[2] == pytest.approx(0.5)
    assert response[-1] == pytest.approx(1.0)
    assert transfer_magnitude(response, [0.0], 1e9)[0] == pytest.approx(1.0)


# FAILURES

def test_unsettled_response_fails():
    with pytest.raises(ValueError, match="not settled"):
        bandwidth_3db_hz(first_order(0.02, after=60), 1e9)


def test_wrong_sign_correction_fails():
    # the error grows by 20 % a cycle
    errors = np.concatenate(([0.0], 3 * PS * 1.2 ** np.arange(60)))
    with pytest.raises(ValueError):
        bandwidth_3db_hz(errors, 1e9)


def test_gain_too_large_for_a_3db_point_fails():
    with pytest.raises(ValueError, match="within 3 dB"):
        bandwidth_3db_hz(first_order(0.9), 1e9)


def test_no_step_fails():
    with pytest.raises(ValueError, match="do not step"):
        bandwidth_3db_hz(np.full(40, 2 * PS), 1e9)


@pytest.mark.parametrize("errors", [[], [1e-12] * 5, [0.0, float("nan")] + [1e-12] * 20,
                                    [0.0, float("inf")] + [1e-12] * 20, [[0.0, 1e-12]] * 20])
def test_garbled_errors_fail(errors):
    with pytest.raises(ValueError):
        bandwidth_3db_hz(errors, 1e9)


@pytest.mark.parametrize("fref", [0.0, -1e9, float("nan")])
def test_bad_fref_fails(fref):
    with pytest.raises(ValueError):
        bandwidth_3db_hz(first_order(0.31), fref)


# MODEL RUN

from rimec.bandwidth import pump_current_at, read_step_run, trimmed_gain  # noqa: E402

RUN = """lock_cycles = 398
band = 1
trim = 9
vctrl_v = 2.973776e-01
kd_s_per_v = 5.976371e-09
error -2 -9.0e-14
error -1 -9.1e-14
error 0 -9.1e-14
error 1 4.62e-13
error 2 1.08e-12
locked_drops = 0
range_errors = 0
model_step: done
"""


def test_step_run_reads_figures_and_errors():
    figures, errors = read_step_run(RUN)
    assert figures["lock_cycles"] == 398
    assert figures["kd_s_per_v"] == pytest.approx(5.976371e-09)
    assert errors == pytest.approx([-9.0e-14, -9.1e-14, -9.1e-14, 4.62e-13, 1.08e-12])


@pytest.mark.parametrize("text,message", [
    (RUN.replace("model_step: done\n", ""), "end"),
    (RUN.replace("lock_cycles = 398\n", ""), "lock_cycles"),
    (RUN.replace("error 1 4.62e-13\n", ""), "follows"),
    (RUN.replace("error 2 1.08e-12", "error 2 1.08e-12x"), "unparsed"),
    (RUN.replace("trim = 9", "trim = nine"), "not a number"),
    (RUN + "band = 2\n", "twice"),
    ("\n".join(line for line in RUN.splitlines() if not line.startswith("error")) + "\n", "no errors"),
])
def test_garbled_step_run_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_step_run(text)


TABLE = {0: (19.1e-6, 19.0e-6), 8: (29.5e-6, 29.3e-6), 16: (39.7e-6, 39.5e-6), 24: (49.1e-6, 48.8e-6),
         31: (57.9e-6, 57.5e-6)}


def test_pump_current_between_codes():
    assert pump_current_at(TABLE, 16) == pytest.approx(39.6e-6)
    assert pump_current_at(TABLE, 12) == pytest.approx(0.5 * (29.4e-6 + 39.6e-6))
    with pytest.raises(ValueError):
        pump_current_at(TABLE, 32)


def test_trimmed_gain_known_answer():
    # 39.6 uA, 5.0 ns/V and 750 fF remove 0.264 of the error a cycle, whatever the sign of Kd
    assert trimmed_gain(TABLE, 16, 5.0e-9, 750e-15) == pytest.approx(0.264)
    assert trimmed_gain(TABLE, 16, -5.0e-9, 750e-15) == pytest.approx(0.264)
    assert trimmed_gain(TABLE, 16, 5.0e-9, 1500e-15) == pytest.approx(0.132)
    with pytest.raises(ValueError):
        trimmed_gain(TABLE, 16, 0.0, 750e-15)
    with pytest.raises(ValueError):
        trimmed_gain(TABLE, 16, 5.0e-9, 0.0)


# LOCK RUNS AND BOUNDARY CASES
from rimec.bandwidth import boundary_references, counted_lock, read_lock_run, worst_lock  # noqa: E402

LOCK_RUN = """reference_step acquire cycle 166 band 4 to 9.760606e+08 Hz
reference_step track cycle 314 band 3 to 1.146160e+09 Hz
lock_cycles = 782
trim_timeout = 0
trim_clamp = 0
trims = 2
tries = 2
band = 2
trim = 10
kd_s_per_v = 3.362360e-09
locked_drops = 0
range_errors = 0
model_step: done
"""


def test_lock_run_reads_figures_and_steps():
    figures, steps = read_lock_run(LOCK_RUN)
    assert figures["lock_cycles"] == 782 and figures["trims"] == 2 and figures["tries"] == 2
    assert steps == [("acquire", 166, 4, pytest.approx(9.760606e8)), ("track", 314, 3, pytest.approx(1.14616e9))]


@pytest.mark.parametrize("text,message", [
    (LOCK_RUN.replace("model_step: done\n", ""), "end"),
    (LOCK_RUN.replace("trims = 2\n", ""), "trims"),
    (LOCK_RUN.replace("cycle 166", "cycle x"), "unparsed reference step"),
    (LOCK_RUN.replace("9.760606e+08 Hz", "9.760606e+08"), "unparsed reference step"),
    (LOCK_RUN.replace("1.146160e+09", "-1.146160e+09"), "reference step to"),
    (LOCK_RUN + "band = 2\n", "twice"),
])
def test_garbled_lock_run_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_lock_run(text)


def test_boundary_references_either_side_of_each_band():
    found = boundary_references([0.6e-9, 1.0e-9, 1.25e-9], 0.8e9, 1.2e9)
    assert [(band, side) for band, side, _, _ in found] == [(0, 0.995), (0, 1.005), (1, 0.995), (1, 1.005)]
    assert [frequency for _, _, frequency, _ in found] == pytest.approx(
        [1 / 0.597e-9, 1 / 0.603e-9, 1 / 0.995e-9, 1 / 1.005e-9])
    # T just under D(b, Vmid) is the faster reference and ends in band b
    assert found[0][2] > found[1][2]
    assert [inside for _, _, _, inside in found] == [False, False, True, True]


@pytest.mark.parametrize("delays", [[1.0e-9], [1.0e-9, 0.9e-9], [1.0e-9, math.nan], [0.0, 1.0e-9]])
def test_bad_boundary_delays_fail(delays):
    with pytest.raises(ValueError):
        boundary_references(delays, 0.8e9, 1.2e9)


def test_worst_lock_in_either_order():
    assert worst_lock({"a": 394, "b": 782}) == ("b", 782)
    assert worst_lock({"b": 782, "a": 394}) == ("b", 782)
    with pytest.raises(ValueError):
        worst_lock({})
    with pytest.raises(ValueError):
        worst_lock({"a": math.nan})


def test_a_step_in_acquisition_counts_from_reset_release():
    assert counted_lock(398, [("acquire", 166, 4, 1.0e9)]) == 398


def test_a_step_in_tracking_counts_from_the_step():
    assert counted_lock(782, [("acquire", 166, 4, 1.0e9), ("track", 314, 3, 1.2e9)]) == 468
    assert counted_lock(766, [("track", 298, 4, 1.0e9)]) == 468


def test_a_step_after_lock_or_in_another_state_fails():
    with pytest.raises(ValueError, match="cycle"):
        counted_lock(300, [("track", 314, 3, 1.2e9)])
    with pytest.raises(ValueError, match="state"):
        counted_lock(700, [("bias", 100, 3, 1.2e9)])
