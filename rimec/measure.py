import math
from dataclasses import dataclass

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _waveform(t, v, name="v"):
    t = _vector(t, "t")
    v = _vector(v, name)
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} samples, {name} has {len(v)}")
    if len(t) < 2:
        raise ValueError("a waveform needs at least 2 samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


def crossings(t, v, level, edge):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t, v = _waveform(t, v)
    if edge == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    index = np.nonzero(hits)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(t, ref, fb, level, period):
    """Error of every rising fb crossing against the nearest rising ref crossing.

    Returns (fb crossing times, errors), errors = t_fb - t_ref wrapped into
    (-period/2, period/2]. A positive error means fb is late.
    """
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    ref_times = crossings(t, ref, level, "rise")
    fb_times = crossings(t, fb, level, "rise")
    if len(ref_times) < 2 or len(fb_times) < 2:
        raise ValueError(
            f"need 2 rising crossings of each at {level} V,"
            f" found {len(ref_times)} of ref and {len(fb_times)} of fb"
        )

    # nearest ref edge on either side
    after = np.clip(np.searchsorted(ref_times, fb_times), 0, len(ref_times) - 1)
    before = np.clip(after - 1, 0, len(ref_times) - 1)
    take_before = np.abs(fb_times - ref_times[before]) <= np.abs(fb_times - ref_times[after])
    nearest = np.where(take_before, ref_times[before], ref_times[after])

    half = period / 2
    errors = half - np.mod(half - (fb_times - nearest), period)
    return fb_times, errors


def settling_index(errors, tolerance):
    """First index from which every error stays within tolerance of the final mean.

    The final mean is taken over the last 10 errors. Returns None when the
    last error itself is outside the tolerance.
    """
    errors = _vector(errors, "errors")
    if len(errors) < 10:
        raise ValueError(f"need 10 errors for the final mean, have {len(errors)}")
    if not tolerance >= 0:
        raise ValueError(f"tolerance must not be negative, not {tolerance}")
    final = errors[-10:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


def decay_ratio(errors, floor):
    """Per-cycle ratio by which the error decays toward its final mean.

    Least-squares fit of d[k+1] = r * d[k], with d the error less the mean of
    the last 10, over the cycles with |d[k]| above floor. This is 1 - g of a
    first-order sampled loop.
    """
    errors = _vector(errors, "errors")
    if len(errors) < 10:
        raise ValueError(f"need 10 errors for the final mean, have {len(errors)}")
    offset = errors - errors[-10:].mean()
    now, then = offset[:-1], offset[1:]
    used = np.abs(now) > floor
    if np.count_nonzero(used) < 2:
        raise ValueError(f"fewer than 2 errors lie more than {floor} from the final mean")
    return float(np.sum(then[used] * now[used]) / np.sum(now[used] ** 2))


def settling_time(errors, fraction=0.1):
    """Cycles until the error falls within fraction of its first distance from the final mean.

    The final mean is taken over the last 10 errors. The crossing is placed
    between the last cycle outside and the next one on a log scale, as a
    first-order decay would cross it. Fails when the error never starts
    outside, or ends outside.
    """
    errors = _vector(errors, "errors")
    if len(errors) < 12:
        raise ValueError(f"need 12 errors, have {len(errors)}")
    if not 0 < fraction < 1:
        raise ValueError(f"fraction must lie in (0, 1), not {fraction}")
    distance = np.abs(errors - errors[-10:].mean())
    bound = fraction * distance[0]
    if not bound > 0:
        raise ValueError("the first error lies on the final mean: no step to settle")
    outside = np.nonzero(distance > bound)[0]
    last = int(outside[-1])
    if last >= len(errors) - 10:
        raise ValueError("the error does not stay settled over the last 10 cycles")
    before, after = distance[last], distance[last + 1]
    if after <= 0:
        return float(last + 1)
    return float(last + math.log(before / bound) / math.log(before / after))


def model_error_pct(measured, modelled):
    """Difference of a model's figure from the measured one, in percent of the measured."""
    if not (math.isfinite(measured) and math.isfinite(modelled)) or measured == 0:
        raise ValueError(f"cannot compare {modelled} with {measured}")
    return 100.0 * abs(modelled - measured) / abs(measured)


def average_power(t, i_supply, vdd, start, stop):
    """Mean power (W) delivered by a supply over [start, stop].

    ngspice reports a source's current as negative when it delivers power,
    so the result is -vdd times the mean current.
    """
    t, current = _waveform(t, i_supply, "i_supply")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(
            f"window [{start}, {stop}] must be ordered and inside [{t[0]}, {t[-1]}]"
        )
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)])
    )
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(-vdd * charge / (stop - start))


def loop_bandwidth_hz(g, fref):
    """Bandwidth of the sampled first-order loop, -ln(1 - g) * fref / (2 pi)."""
    if not 0 < g < 1:
        raise ValueError(f"loop gain g must lie in (0, 1), not {g}")
    if not fref > 0:
        raise ValueError(f"fref must be positive, not {fref}")
    return -math.log1p(-g) * fref / (2 * math.pi)


def loop_bandwidth_3db_hz(g, fref):
    """-3 dB frequency of the sampled loop's phase transfer g / (z - (1 - g)).

    This is what a model measures from its own phase transfer. It reads a
    little above loop_bandwidth_hz (59.7 against 59.1 MHz at g = 0.31 and
    1 GHz). Above g = 0.83 the transfer never falls 3 dB below fref/2.
    """
    if not 0 < g < 1:
        raise ValueError(f"loop gain g must lie in (0, 1), not {g}")
    if not fref > 0:
        raise ValueError(f"fref must be positive, not {fref}")
    pole = 1 - g
    cosine = (1 + pole**2 - 2 * g**2) / (2 * pole)
    if cosine < -1:
        raise ValueError(f"g = {g} stays within 3 dB up to fref/2")
    return math.acos(cosine) * fref / (2 * math.pi)


def loop_gain(icp, kd, cf):
    """Fraction of the phase error removed per reference cycle, icp * |kd| / cf."""
    if not cf > 0:
        raise ValueError(f"cf must be positive, not {cf}")
    if not icp >= 0:
        raise ValueError(f"icp must not be negative, not {icp}")
    return icp * abs(kd) / cf


def worst(values, key=abs):
    """The value with the largest key (the first one on a tie)."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=key)


def spur_dbc(t, v, fref, multiple, periods, stop):
    """Largest reference spur beside the output carrier, in dB below it.

    The window holds exactly `periods` reference periods ending at stop, so the
    carrier (multiple * fref) and every reference sideband fall on bins. The
    spurs taken are at the carrier plus and minus fref and plus and minus 2 fref.
    """
    t, v = _waveform(t, v)
    if not isinstance(multiple, int) or multiple < 3:
        raise ValueError(f"multiple must be an integer of at least 3, not {multiple!r}")
    if not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive integer, not {periods!r}")
    if not fref > 0:
        raise ValueError(f"fref must be positive, not {fref}")
    start = stop - periods / fref
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside [{t[0]}, {t[-1]}]")
    samples = 64 * multiple * periods
    grid = start + np.arange(samples) * (stop - start) / samples
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v) - np.mean(np.interp(grid, t, v))))
    carrier = spectrum[multiple * periods]
    if carrier <= 0:
        raise ValueError("no carrier at the output frequency")
    bins = [(multiple + side) * periods for side in (-2, -1, 1, 2)]
    return float(20 * np.log10(max(spectrum[bins].max(), 1e-30) / carrier))


# LINE DELAY
def line_delays(t, phases, level):
    """Delay through the line of every edge that reaches its last phase.

    phases holds the waveforms of phi0 to phiN in order. Each rising crossing of
    the last phase is walked back stage by stage to the phi0 crossing that
    launched it: a stage is far shorter than the reference period, so the
    latest earlier crossing of the phase before is its cause. Returns (arrival
    times at the last phase, delays). An edge whose walk runs off the start of
    the run is left out.
    """
    if len(phases) < 2:
        raise ValueError(f"need at least 2 phases, have {len(phases)}")
    edges = [crossings(t, phase, level, "rise") for phase in phases]
    arrivals, delays = [], []
    for arrival in edges[-1]:
        at = arrival
        for earlier_phase in reversed(edges[:-1]):
            earlier = earlier_phase[earlier_phase < at]
            if not len(earlier):
                break
            at = earlier[-1]
        else:
            arrivals.append(arrival)
            delays.append(arrival - at)
    if not arrivals:
        raise ValueError("no edge runs through the whole line")
    return np.array(arrivals), np.array(delays)


# CLOSED-LOOP LOCK
@dataclass(frozen=True)
class LoopLock:
    locked: bool
    start: float      # first error after arming (s)
    error: float      # mean of the last hold errors (s)
    spread: float     # their peak-to-peak (s)
    gain: float       # measured fraction of the error removed per cycle (nan when unmeasurable)
    reasons: tuple    # why it is not locked; empty when locked


def loop_lock(errors, predicted_gain, limit=5e-12, hold=10, spread=0.5e-12, factor=2.0, floor=1e-12):
    """Lock decided from the per-cycle error of a loop started off lock.

    Locked only when the error falls from a start outside limit to a final
    mean within it, the last hold errors stay within spread, and the error
    decays per cycle by a measured g within factor of predicted_gain. errors
    are D - T, not wrapped: a line settled at 2T keeps an error of T.
    """
    errors = _vector(errors, "errors")
    if hold < 2:
        raise ValueError(f"hold must be at least 2, not {hold}")
    if len(errors) < hold + 2:
        raise ValueError(f"need {hold + 2} errors, have {len(errors)}")
    if not predicted_gain > 0 or not factor > 1 or not limit > 0:
        raise ValueError("predicted_gain and limit must be positive and factor above 1")
    tail = errors[-hold:]
    mean = float(tail.mean())
    width = float(np.ptp(tail))
    try:
        gain = 1 - decay_ratio(errors, floor)
    except ValueError:
        gain = math.nan
    reasons = []
    if abs(errors[0]) <= limit:
        reasons.append("the run starts inside the limit, so it shows no fall")
    if abs(mean) > limit:
        reasons.append(f"final error {mean * 1e12:.2f} ps is outside {limit * 1e12:.1f} ps")
    if width > spread:
        reasons.append(f"last {hold} errors spread {width * 1e12:.2f} ps, over {spread * 1e12:.2f} ps")
    if not (predicted_gain / factor <= gain <= predicted_gain * factor):
        reasons.append(f"measured g {gain:.3f} is not within a factor {factor:g} of {predicted_gain:.3f}")
    return LoopLock(not reasons, float(errors[0]), mean, width, gain, tuple(reasons))


def correction_ratio(step, current, error, capacitance):
    """A Vctrl step over the step that current * error / capacitance would give."""
    if not capacitance > 0 or not current > 0:
        raise ValueError("current and capacitance must be positive")
    if error == 0:
        raise ValueError("no error, so no correction to compare")
    return float(step / (current * error / capacitance))
