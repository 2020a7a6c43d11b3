import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LockState:
    locked: bool
    error: float   # mean of the last hold errors (s)
    spread: float  # their peak-to-peak (s)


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


def lock_state(errors, hold=10, spread=2e-12, bound=20e-12):
    """Locked when the last hold errors sit within spread and their mean within bound."""
    errors = _vector(errors, "errors")
    if hold < 1:
        raise ValueError(f"hold must be at least 1, not {hold}")
    if len(errors) < hold:
        raise ValueError(f"need {hold} errors, have {len(errors)}")
    tail = errors[-hold:]
    mean = float(tail.mean())
    width = float(np.ptp(tail))
    return LockState(bool(width <= spread and abs(mean) <= bound), mean, width)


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
    spurs taken are at the carrier plus and minus fref.
    """
    t, v = _waveform(t, v)
    if not isinstance(multiple, int) or multiple < 2:
        raise ValueError(f"multiple must be an integer of at least 2, not {multiple!r}")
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
    sidebands = spectrum[[(multiple - 1) * periods, (multiple + 1) * periods]]
    return float(20 * np.log10(max(sidebands.max(), 1e-30) / carrier))
