import math
import re

import numpy as np

from rimec.edges import combiner_figures, combiner_products, following
from rimec.line import interpolated_vctrl


def _times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of finite times")
    return array


# LINE WITH ITS TAPS ON A RAIL OF THEIR OWN
def tap_rail_line(text, name="vcdl", renamed="vcdl_rails", rail="vtap", cell="tap"):
    """The subcircuit `name` of text as `renamed`, its tap cells on a supply port of their own.

    The new subcircuit has the ports of the old one and then `rail`. Every
    instance of `cell` (ports in, out, vdd, vss) takes `rail` in place of the
    line's supply port, the port that the tap instances share. Other instances
    keep their nodes. Continuation lines are joined first.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line + " ")]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {name}, expected 1")
    first = starts[0]
    ends = [k for k in range(first + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[k])]
    if not ends:
        raise ValueError(f"subcircuit {name} has no .ends")
    last = ends[0]
    if any(re.match(r"(?i)\s*\.subckt\b", line) for line in lines[first + 1:last]):
        raise ValueError(f"subcircuit {name} holds a nested definition")
    ports = lines[first].split()[2:]
    if rail.lower() in (port.lower() for port in ports):
        raise ValueError(f"{name} already has a port {rail}")
    body, supplies, moved = [], set(), 0
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == cell.lower():
            nodes = words[1:-1]
            if len(nodes) != 4:
                raise ValueError(f"{words[0]}: a {cell} has four nodes, found {len(nodes)}")
            supplies.add(nodes[2].lower())
            nodes[2] = rail
            line = " ".join([words[0]] + nodes + [words[-1]])
            moved += 1
        body.append(line)
    if moved == 0:
        raise ValueError(f"no instance of {cell} in {name}")
    if len(supplies) != 1 or not supplies <= {port.lower() for port in ports}:
        raise ValueError(f"the {cell} instances of {name} hang from {sorted(supplies)}, not one supply port")
    return "\n".join([f".subckt {renamed} {' '.join(ports + [rail])}"] + body + [f".ends {renamed}"]) + "\n"


# REFERENCE
def reference_points(first, period, duties, edge, high):
    """PWL points of a reference that rises at first + n*period and stays high duties[n] of it.

    Each edge is a ramp of `edge` seconds, and its half level comes edge/2
    after its start, as in a pulse source; the reference is low before first.
    """
    duties = [float(d) for d in duties]
    if not duties:
        raise ValueError("no cycles")
    if not (period > 0 and edge > 0 and first >= 0 and high > 0):
        raise ValueError("need a positive period, edge and level, and a start at or after zero")
    points = [(0.0, 0.0)]
    for n, duty in enumerate(duties):
        if not (math.isfinite(duty) and edge <= duty * period <= period - edge):
            raise ValueError(f"cycle {n}: duty {duty} leaves no room for its edges")
        rise = first + n * period
        fall = rise + duty * period
        if rise > points[-1][0]:
            points.append((rise, 0.0))
        points += [(rise + edge, high), (fall, high), (fall + edge, 0.0)]
    return points


# OUTPUT CYCLES
def following_cycle(t0_rises, after, period):
    """The first rise of t0 after `after`, within one period."""
    return following(t0_rises, after, period, "t0 rise")


def cycle_figures(rises, falls, t0_rise, period):
    """High times, periods and duties of the four output cycles that t0_rise starts.

    rises and falls map t0 to t7, out and clk_out to their crossing times, as
    combiner_products takes them.
    """
    products = combiner_products(rises, falls, t0_rise, period)
    figures = combiner_figures(products)
    figures["periods"] = [p["period"] for p in products]
    figures["duties"] = [100 * p["high"] / p["period"] for p in products]
    return figures


def cycle_delay(rises, t0_rise, period):
    """D of one edge: its rise at the last node less t0_rise, each node rising within period/4 of the one before."""
    if len(rises) < 2:
        raise ValueError("need a chain of at least two nodes")
    at = t0_rise
    for k, times in enumerate(rises[1:], 1):
        at = following(times, at, period / 4, f"node {k} rise")
    return at - t0_rise


def duty_extremes(cases):
    """(lowest duty, its case), (highest duty, its case) over cases of cycle_figures."""
    cases = dict(cases)
    if not cases:
        raise ValueError("no cases")
    low = min(cases, key=lambda name: cases[name]["duty_min_pct"])
    high = max(cases, key=lambda name: cases[name]["duty_max_pct"])
    return (cases[low]["duty_min_pct"], low), (cases[high]["duty_max_pct"], high)


def change_of_cycle(first, second):
    """Largest change of a high time or period from one cycle's figures to the next one's."""
    pairs = list(zip(first["highs"] + first["periods"], second["highs"] + second["periods"]))
    if len(pairs) != 8:
        raise ValueError("each cycle needs four high times and four periods")
    return max(abs(b - a) for a, b in pairs)


# LOCK
def vctrl_guess(levels, delays, reference_delay, band_delay, target):
    """Vctrl where a band reaches target, its curve taken as another band's scaled.

    levels and delays are the other band's curve (rising Vctrl, falling D), whose
    delay at some level was reference_delay; the band's own delay at that level
    was band_delay. All delays move with the starving current alike, so the
    band's curve is the other's times band_delay / reference_delay.
    """
    if not (reference_delay > 0 and band_delay > 0 and target > 0):
        raise ValueError("delays and target must be positive")
    return interpolated_vctrl(levels, delays, target * reference_delay / band_delay)


def corrected_hold(levels, delays, vhold, residual):
    """vhold moved to take out a D - T residual, along the slope of the quadratic through three points.

    The delay falls as Vctrl rises, so a D that runs long moves the hold point up.
    """
    levels, delays = np.asarray(levels, dtype=float), np.asarray(delays, dtype=float)
    if levels.shape != (3,) or delays.shape != (3,) or not np.all(np.isfinite(np.r_[levels, delays])):
        raise ValueError("need three finite levels with one delay each")
    if not (math.isfinite(vhold) and math.isfinite(residual)):
        raise ValueError("vhold and residual must be finite")
    slope = np.polyval(np.polyder(np.polyfit(levels, delays, 2)), vhold)
    if not slope < 0:
        raise ValueError(f"the delay does not fall with Vctrl at {vhold:.4f} V")
    return float(vhold - residual / slope)


# RIPPLE
def slot_errors(times, start, period, slots, cycles):
    """Timing error of each edge against the mean of its slot, over whole reference cycles.

    From the first edge at or after start, slots * cycles edges are taken; edge i
    sits in cycle i // slots and slot i % slots, and its error is its time less
    cycle * period less its slot's mean. A slot whose edges spread over more than
    period / (2 * slots) has lost or gained an edge, which fails.
    Returns an array of cycles rows and slots columns.
    """
    times = _times(times, "times")
    if not (isinstance(slots, int) and isinstance(cycles, int) and slots >= 1 and cycles >= 2):
        raise ValueError("need whole numbers of slots (1 or more) and cycles (2 or more)")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    taken = times[times >= start][:slots * cycles]
    if len(taken) < slots * cycles:
        raise ValueError(f"{len(taken)} edges after {start * 1e9:.4f} ns, {slots * cycles} needed")
    grid = taken.reshape(cycles, slots) - (np.arange(cycles) * period)[:, None]
    spread = np.ptp(grid, axis=0).max()
    if spread > period / (2 * slots):
        raise ValueError(f"a slot spreads over {spread * 1e12:.1f} ps: an edge is missing or extra")
    return grid - grid.mean(axis=0)


def peak_to_peak(*errors):
    """Largest error less the smallest over every array given."""
    values = np.concatenate([np.ravel(_times(np.ravel(e), "errors")) for e in errors]) if errors else []
    if len(values) == 0:
        raise ValueError("no errors")
    return float(values.max() - values.min())


def _tone(times, values, weight, frequency):
    """Sine and cosine parts of a least-squares fit with an offset."""
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.sin(phase), np.cos(phase)])
    root = np.sqrt(weight)[:, None]
    solution = np.linalg.lstsq(basis * root, values * root[:, 0], rcond=None)[0]
    return solution[1], solution[2]


def _window(t, v, frequency, start, stop):
    t, v = _times(t, "t"), _times(v, "v")
    if len(t) != len(v) or np.any(np.diff(t) <= 0):
        raise ValueError("a waveform needs rising times and one value for each")
    if not (frequency > 0 and stop > start):
        raise ValueError("need a positive frequency and stop after start")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"the window holds {periods:.4f} periods, not a whole number")
    if start < t[0] or stop > t[-1]:
        raise ValueError("the window lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20:
        raise ValueError("too few samples in the window")
    return t[inside], v[inside]


def tone_pp(t, v, frequency, start, stop):
    """Peak-to-peak of the sine at frequency in a waveform over [start, stop).

    The window must hold a whole number of the sine's periods. The fit is a
    least-squares one of an offset, a sine and a cosine, each sample weighted
    by its share of the time, since the simulator's steps crowd at the edges.
    """
    ts, vs = _window(t, v, frequency, start, stop)
    a, b = _tone(ts, vs, np.gradient(ts), frequency)
    return float(2 * math.hypot(a, b))


def ripple_phase(edges, errors, t, v, frequency, start, stop):
    """Phase of the edges' errors at frequency less the phase of a rail's ripple, in degrees.

    edges are the times of the errors' edges (as many as errors, in the same
    order) and t, v the rail's waveform over [start, stop). Near 0 the edges come
    late while the rail is high, near 180 early; a negative phase lags the rail.
    """
    edges, errors = _times(edges, "edges"), _times(np.ravel(errors), "errors")
    if len(edges) != len(errors) or len(edges) < 4:
        raise ValueError("need at least four edges with one error each")
    ts, vs = _window(t, v, frequency, start, stop)
    rail = complex(*_tone(ts, vs, np.gradient(ts), frequency))
    edge = complex(*_tone(edges, errors, np.ones_like(edges), frequency))
    if abs(rail) == 0 or abs(edge) == 0:
        raise ValueError("no ripple to take a phase from")
    return float(np.degrees(np.angle(edge / rail)))
