"""Figures of the PFD and charge pump bench, from its waveforms and currents."""

import numpy as np

from rimec.measure import crossings


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is NaN or inf")
    return value


def _series(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    if length is not None and len(array) != length:
        raise ValueError(f"{name} has {len(array)} values, expected {length}")
    return array


def _trace(t, v, name):
    t = _series(t, "t")
    v = _series(v, name, len(t))
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must hold at least 2 strictly increasing times")
    return t, v


# PUMP CURRENTS

def held_current(t, i, start):
    """Time-weighted mean of a held node's current from start to the end of the run."""
    t, i = _trace(t, i, "i")
    start = _number(start, "start")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.4e} s lies outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    return charge(t, i, start, t[-1]) / (t[-1] - start)


def pump_currents(sourced, sunk):
    """Up and down currents from the currents that the holding sources carry.

    sourced is the holding source's current with only up on, sunk with only dn on, both
    positive when the pump drives current into the held node. The up current must come
    out positive and the down current negative, so swapped switches fail here.
    """
    sourced = _number(sourced, "sourced")
    sunk = _number(sunk, "sunk")
    if sourced <= 0:
        raise ValueError(f"up sources no current ({sourced:.4e} A)")
    if sunk >= 0:
        raise ValueError(f"dn sinks no current ({sunk:.4e} A)")
    return sourced, -sunk


def mismatch(up, dn):
    """(up - dn) over their mean, both currents positive."""
    up = _number(up, "up")
    dn = _number(dn, "dn")
    if up <= 0 or dn <= 0:
        raise ValueError(f"pump currents must be positive, not up {up:.4e} and dn {dn:.4e}")
    return (up - dn) / (0.5 * (up + dn))


def sink_share(sink, pump_sink):
    """A sink current over the pump's own sink current, which must be positive."""
    sink = _number(sink, "sink")
    pump_sink = _number(pump_sink, "pump_sink")
    if pump_sink <= 0:
        raise ValueError(f"the pump sinks no current ({pump_sink:.4e} A)")
    return sink / pump_sink


def worst_mismatch(levels, up, dn, low, high, tolerance=1e-3):
    """Level and signed mismatch of the largest mismatch over low to high.

    The levels must reach both ends of the window within tolerance (V).
    """
    levels = _series(levels, "levels")
    up = _series(up, "up", len(levels))
    dn = _series(dn, "dn", len(levels))
    low, high = _number(low, "low"), _number(high, "high")
    if not low < high:
        raise ValueError(f"the window {low} to {high} V is empty")
    if np.min(np.abs(levels - low)) > tolerance or np.min(np.abs(levels - high)) > tolerance:
        raise ValueError(f"the levels do not reach both ends of {low} to {high} V")
    inside = [k for k, level in enumerate(levels) if low - tolerance <= level <= high + tolerance]
    values = [(float(levels[k]), mismatch(up[k], dn[k])) for k in inside]
    return max(values, key=lambda pair: abs(pair[1]))


# CHARGE AND OFFSET

def charge(t, i, start, stop):
    """Integral of i over start to stop, with the ends interpolated."""
    t, i = _trace(t, i, "i")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"{start:.4e} to {stop:.4e} s is not inside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.interp(times, t, i)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def zero_charge_offset(offsets, charges):
    """Input offset at zero net charge, from a straight line through (offset, charge).

    Returns (offset, slope). The net charge must grow with the fb delay.
    """
    offsets = _series(offsets, "offsets")
    charges = _series(charges, "charges", len(offsets))
    if len(set(offsets.tolist())) < 2:
        raise ValueError("the fit needs at least two different offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError("net charge does not grow with the fb delay (swapped up and dn?)")
    return float(-intercept / slope), float(slope)


def pulse_ratio(offsets, net_widths, charges, current):
    """The pump's charge per second of net pulse over its DC current, and the PFD's width gain.

    offsets are the input offsets (fb late positive), net_widths the up width less the dn
    width of the same cycles and charges their net charge into the held node. Returns (charge
    per second of net width over current, net width per second of offset), each the slope of
    a straight line. Both must be positive, so swapped up and dn or a dead pump fail.
    """
    offsets = _series(offsets, "offsets")
    net_widths = _series(net_widths, "net widths", len(offsets))
    charges = _series(charges, "charges", len(offsets))
    current = _number(current, "current")
    if current <= 0:
        raise ValueError(f"the DC current must be positive, not {current:.4e} A")
    if len(set(offsets.tolist())) < 2 or len(set(net_widths.tolist())) < 2:
        raise ValueError("the fits need at least two different offsets and net widths")
    width_gain = np.polyfit(offsets, net_widths, 1)[0]
    if not width_gain > 0:
        raise ValueError("the net pulse does not grow with the fb delay (swapped up and dn?)")
    per_width = np.polyfit(net_widths, charges, 1)[0]
    if not per_width > 0:
        raise ValueError("the net charge does not grow with the net pulse (swapped pump halves?)")
    return float(per_width / current), float(width_gain)


# PULSES

def pulse_pair(t, up, dn, level, start, stop, span):
    """The first up and dn pulses after start, taken as one event.

    The event starts at the first rising edge of either after start, which must come before
    stop; a pulse of the other output belongs to it if it rises within span. Returns
    (first rise, up width, dn width, overlap), where the overlap is the time both are high
    and a missing pulse has zero width. Fails if a pulse has not ended by the end of the run.
    """
    t, up = _trace(t, up, "up")
    _, dn = _trace(t, dn, "dn")
    level, start, stop, span = (_number(value, name) for value, name in
                                ((level, "level"), (start, "start"), (stop, "stop"), (span, "span")))
    edges = {}
    for name, wave in (("up", up), ("dn", dn)):
        rises = crossings(t, wave, level, "rise")
        edges[name] = (rises[rises >= start], crossings(t, wave, level, "fall"))
    candidates = [rises[0] for rises, _ in edges.values() if len(rises)]
    if not candidates or min(candidates) > stop:
        raise ValueError(f"no pulse starts between {start:.4e} and {stop:.4e} s")
    first = min(candidates)
    spans = {}
    for name, (rises, falls) in edges.items():
        own = rises[rises <= first + span]
        if len(own) == 0:
            continue
        ends = falls[falls > own[0]]
        if len(ends) == 0:
            raise ValueError(f"the {name} pulse rising at {own[0]:.4e} s never ends")
        spans[name] = (own[0], ends[0])
    widths = {name: spans[name][1] - spans[name][0] if name in spans else 0.0 for name in ("up", "dn")}
    overlap = 0.0
    if len(spans) == 2:
        overlap = max(0.0, min(spans["up"][1], spans["dn"][1]) - max(spans["up"][0], spans["dn"][0]))
    return float(first), float(widths["up"]), float(widths["dn"]), float(overlap)


def edge_delay(t, source, target, level, start, source_edge="rise", target_edge="rise"):
    """Delay from the first source edge after start to the next target edge."""
    t, source = _trace(t, source, "source")
    _, target = _trace(t, target, "target")
    start = _number(start, "start")
    begin = crossings(t, source, level, source_edge)
    begin = begin[begin >= start]
    if len(begin) == 0:
        raise ValueError(f"no {source_edge} of the source after {start:.4e} s")
    end = crossings(t, target, level, target_edge)
    end = end[end >= begin[0]]
    if len(end) == 0:
        raise ValueError(f"no {target_edge} of the target after {begin[0]:.4e} s")
    return float(end[0] - begin[0])


def fall_time(t, v, low, high, start):
    """Time from the first fall through high after start to the next fall through low."""
    t, v = _trace(t, v, "v")
    low, high, start = _number(low, "low"), _number(high, "high"), _number(start, "start")
    if not low < high:
        raise ValueError(f"the low level {low} is not below the high level {high}")
    top = crossings(t, v, high, "fall")
    top = top[top >= start]
    if len(top) == 0:
        raise ValueError(f"no fall through {high} after {start:.4e} s")
    bottom = crossings(t, v, low, "fall")
    bottom = bottom[bottom >= top[0]]
    if len(bottom) == 0:
        raise ValueError(f"the fall from {top[0]:.4e} s never reaches {low}")
    return float(bottom[0] - top[0])


def first_pulse_signs(cases):
    """Count of first pulses of the wrong sign, and the largest net pulse at D = T.

    cases holds (D in periods, net pulse up minus dn in s). A net pulse must have the sign
    of D - T; a zero net pulse away from D = T counts as wrong.
    """
    cases = list(cases)
    if not cases:
        raise ValueError("no arming cases")
    wrong, at_period, seen = 0, 0.0, False
    for delay, net in cases:
        delay, net = _number(delay, "delay"), _number(net, "net pulse")
        if abs(delay - 1.0) < 1e-6:
            seen = True
            at_period = max(at_period, abs(net))
        elif np.sign(net) != np.sign(delay - 1.0):
            wrong += 1
    if not seen:
        raise ValueError("no case at D = T")
    return wrong, at_period


# BUDGET FIGURES

def mismatch_overlap(mismatch_value, overlap):
    """Static phase error that a pump mismatch leaves over the up/dn overlap (s)."""
    mismatch_value = _number(mismatch_value, "mismatch")
    overlap = _number(overlap, "overlap")
    if overlap <= 0:
        raise ValueError(f"the overlap must be positive, not {overlap:.4e} s")
    return abs(mismatch_value) * overlap


def overlap_margin(overlap, window_delay, hold, guard):
    """Overlap left after the fine window's delay, the sampling flop's hold time and a guard."""
    values = [_number(value, name) for value, name in
              ((overlap, "overlap"), (window_delay, "window delay"), (hold, "hold"), (guard, "guard"))]
    if values[0] <= 0 or values[1] <= 0:
        raise ValueError("the overlap and the window delay must be positive")
    return values[0] - (values[1] + values[2] + values[3])
