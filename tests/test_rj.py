import math

import numpy as np
import pytest

from rimec import rj

PS = 1e-12
FREF = 1.2e9
T = 1 / FREF


def log_grid(low=1e3, high=20e9, per_decade=50):
    return np.logspace(math.log10(low), math.log10(high), int(round(math.log10(high / low) * per_decade)) + 1)


def box_source(gamma, width, count=40):
    """Phases over one period with the sensitivity gamma on a window of the given width, 0 elsewhere."""
    phases = (np.arange(count) + 0.5) * T / count - T / 2
    step = T / count
    inside = np.abs(phases) < width / 2
    assert math.isclose(np.count_nonzero(inside) * step, width, rel_tol=1e-9)
    return phases, np.where(inside, gamma, 0.0)


# KNOWN SOURCE

def test_white_source_gives_hand_answer():
    # 2 ps a fC over 125 ps of the cycle, 10 pA/rtHz white: S_t = T·Γ²·S·W, flat in the band
    gamma, width, density = 2 * PS / 1e-15, 125 * PS, 10e-12
    phases, sens = box_source(gamma, width)
    flicker = np.zeros((len(phases), 3))
    psd = rj.edge_psd(phases, sens, np.full(len(phases), density ** 2), flicker, T)
    hand = T * gamma ** 2 * density ** 2 * width
    assert np.allclose(psd, hand, rtol=1e-9)
    band = np.array([1e4, 1e8])
    expected = math.sqrt(hand * (1e8 - 1e4))
    assert rj.rms(band, [hand, hand]) == pytest.approx(expected, rel=1e-9)


def test_flicker_source_gives_hand_answer():
    # K/f flicker through the same window adds up as one current: rms = ΓW·sqrt(K·ln(f2/f1))
    gamma, width, k = 2 * PS / 1e-15, 125 * PS, 1e-18
    phases, sens = box_source(gamma, width)
    band = log_grid(1e4, 1e8, 200)
    flicker = np.tile(k / band, (len(phases), 1))
    psd = rj.edge_psd(phases, sens, np.zeros(len(phases)), flicker, T)
    expected = gamma * width * math.sqrt(k * math.log(1e4))
    assert rj.rms(band, psd) == pytest.approx(expected, rel=2e-3)
    # half the window gives half the jitter, not a quarter or the same
    phases, sens = box_source(gamma, width / 2, count=80)
    flicker = np.tile(k / band, (len(phases), 1))
    half = rj.rms(band, rj.edge_psd(phases, sens, np.zeros(len(phases)), flicker, T))
    assert half == pytest.approx(expected / 2, rel=2e-3)


def test_negative_sensitivity_cancels_flicker_but_not_white():
    phases = np.array([-0.1, 0.1]) * T
    gamma = np.array([1.0, -1.0]) * 1e3
    flicker = np.ones((2, 2)) * 1e-20
    psd = rj.edge_psd(phases, gamma, np.zeros(2), flicker, T)
    assert np.allclose(psd, 0)
    psd = rj.edge_psd(phases, gamma, np.full(2, 1e-20), np.zeros((2, 2)), T)
    assert np.all(psd > 0)


def test_split_spectrum():
    frequency = log_grid(1e4, 12e9, 20)
    density = np.sqrt(4e-24 + 1e-18 / frequency)
    white, excess = rj.split_spectrum(frequency, density, FREF)
    assert white == pytest.approx(4e-24, rel=0.01)
    assert excess[0] == pytest.approx(1e-22, rel=0.01)


def test_split_needs_the_white_span():
    frequency = log_grid(1e4, 1e9, 20)
    with pytest.raises(rj.JitterError):
        rj.split_spectrum(frequency, np.ones_like(frequency) * 1e-12, FREF)


# LOOP

def test_closed_loop_ends():
    g = 0.23
    low, half = rj.closed_loop([1e3, FREF / 2], FREF, g)
    assert abs(low) == pytest.approx(1, abs=1e-5)
    assert half == pytest.approx(g / (g - 2))
    bandwidth = rj.loop_bandwidth(g, FREF)
    assert bandwidth == pytest.approx(-math.log(0.77) * FREF / 2 / math.pi)
    assert rj.loop_gain_target(FREF, bandwidth) == pytest.approx(g)


def test_stage_weights_in_and_out_of_the_loop():
    g = 0.23
    low = [w[0] for w in rj.stage_weights([1e2], FREF, g)]
    # the loop takes half of each of d1 to d8 off the output; d0 acts like the reference
    assert np.allclose(low, [1, 0.25, 0.25, 0, 0, -0.25, -0.25, -0.5, -0.5], atol=1e-5)
    high = [w[0] for w in rj.stage_weights([FREF / 2], FREF, g)]
    h = g / (g - 2)
    reach = [1, 0.75, 0.75, 0.5, 0.5, 0.25, 0.25, 0, 0]
    assert high[0] == pytest.approx(1 - 0.5 * h * 2)
    assert np.allclose(high[1:], [r - 0.5 * h for r in reach[1:]])


def test_bias_is_high_passed_and_pump_low_passed():
    g, kd, icp = 0.23, -5e-9, 20e-6
    frequency = np.array([1e3, 1e7, 3e8])
    bias = np.abs(rj.bias_weight(frequency, FREF, g, kd))
    assert bias[0] < 1e-4 * abs(kd)
    assert bias[2] > 0.3 * abs(kd) / 2
    pump = np.abs(rj.pump_weight(frequency, FREF, g, icp))
    assert pump[0] == pytest.approx(0.5 / icp, rel=1e-4)
    assert pump[2] < pump[0] / 2


def test_bias_images_cancel_in_d():
    g, kd = 0.23, -5e-9
    # an image at 8·fref turns every stage alike, one at fref does not reach D at all
    same = rj.bias_weight([1e3], FREF, g, kd, image=8)
    assert abs(same[0]) < 1e-4 * abs(kd)
    assert abs(rj.bias_weight([1e3], FREF, g, kd, image=1)[0]) > 0.05 * abs(kd)


def test_pump_charge_hand_answer():
    on, white_on, white_idle = 100 * PS, 1e-22, 1e-26
    psd = rj.pump_psd(on, T, white_on, np.zeros(2), white_idle, np.zeros(2))
    assert np.allclose(psd, T * (on * white_on + (T - on) * white_idle))
    with pytest.raises(rj.JitterError):
        rj.pump_psd(T, T, white_on, np.zeros(2), white_idle, np.zeros(2))


def test_shares_and_phase_noise():
    assert rj.shares({"a": 3.0, "b": 4.0}) == pytest.approx({"a": 36.0, "b": 64.0})
    # 1 ps² per Hz of time error at 4.8 GHz
    expected = 10 * math.log10((2 * math.pi * 4.8e9) ** 2 * 1e-24 / 2)
    assert rj.phase_noise_dbc([1e-24], 4.8e9)[0] == pytest.approx(expected)


def test_referred_bias_takes_the_worse_node_in_either_order():
    frequency = np.array([1e4, 1e6, 1e8])
    vbp = (np.array([2.0, 1.0, 0.5]), np.array([4.0, 2.0, 1.0]))    # out, in: gain 0.5
    vbn = (np.array([1.0, 3.0, 0.5]), np.array([1.0, 3.0, 0.5]))    # gain 1
    for first, second in ((vbp, vbn), (vbn, vbp)):
        worse = rj.referred_bias(frequency, [first, second])
        assert np.allclose(worse, [4.0, 3.0, 1.0])


# INPUTS THAT MUST FAIL

def test_missing_noise_result_fails(tmp_path):
    with pytest.raises(rj.JitterError, match="no .noise result"):
        rj.load_noise(tmp_path / "noise_000.txt")


def test_noise_table_reads():
    text = " frequency noise1.onoise_spectrum\n 1e4 2e-11\n 2e4 1.5e-11\n 4e4 1e-11\n"
    frequency, density = rj.read_noise(text, "table")
    assert list(frequency) == [1e4, 2e4, 4e4]
    assert density[1] == 1.5e-11


@pytest.mark.parametrize("text", [
    "",
    " frequency noise1.onoise_spectrum\n",
    " frequency noise1.onoise_spectrum\n 1e4 2e-11\n 2e4 nan\n 4e4 1e-11\n",
    " frequency noise1.onoise_spectrum\n 1e4 2e-11\n 2e4 1.5e-1l\n 4e4 1e-11\n",
    " frequency noise1.onoise_spectrum\n 1e4 2e-11\n 2e4\n 4e4 1e-11\n",
    " frequency noise1.onoise_spectrum\n 1e4 2e-11\n 1e4 1.5e-11\n 4e4 1e-11\n",
    " time v(out)\n 1e4 2e-11\n 2e4 1.5e-11\n 4e4 1e-11\n",
])
def test_garbled_noise_table_fails(text):
    with pytest.raises(rj.JitterError):
        rj.read_noise(text, "table")


def test_phases_must_rise_within_one_period():
    with pytest.raises(rj.JitterError):
        rj.phase_weights([0.0, 0.0], T)
    with pytest.raises(rj.JitterError):
        rj.phase_weights([0.0, T], T)


def test_band_must_be_covered():
    with pytest.raises(rj.JitterError):
        rj.in_band(log_grid(1e5, 1e9, 10))
