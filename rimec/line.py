import numpy as np

from rimec.edges import edge_near


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of finite numbers")
    return array


# REFERENCE BUFFER
def refbuf_skews(inp_rise, inp_fall, inn_rise, inn_fall, source_edges, within, settle=1):
    """Skew of the two buffer outputs at every source edge after the first settle cycles.

    source_edges holds (rise, fall) of each source cycle. After a source rise
    inp rises and inn falls; after a source fall inp falls and inn rises. Each
    skew is the inp edge less the inn edge, and each output must switch
    exactly once within `within` of the source edge.
    """
    source_edges = list(source_edges)
    if len(source_edges) <= settle:
        raise ValueError(f"need more than {settle} source cycles, have {len(source_edges)}")
    skews = []
    for rise, fall in source_edges[settle:]:
        for true, complement, at in ((inp_rise, inn_fall, rise), (inp_fall, inn_rise, fall)):
            skews.append(edge_near(true, at, within, "inp") - edge_near(complement, at, within, "inn"))
    return skews


def largest_magnitude(values):
    """The largest absolute value of a non-empty list."""
    values = _vector(values, "values")
    if len(values) == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


# LINE
def line_delay(times):
    """Last phase less the first."""
    return float(times[-1] - times[0])


# BANDS
def band_overlaps(slow, fast):
    """Frequency overlap of each band with the next, in percent of their mean edge.

    slow[b] and fast[b] are band b's line delay at the slow and the fast end of
    the control window; band b + 1 is the slower band. The output runs at four
    times 1/D, so the overlap is that of 4/fast[b + 1] over 4/slow[b].
    """
    slow, fast = _vector(slow, "slow"), _vector(fast, "fast")
    if len(slow) != len(fast) or len(slow) < 2:
        raise ValueError("need slow and fast delays of at least two bands, one each")
    if np.any(slow <= 0) or np.any(fast <= 0):
        raise ValueError("delays must be positive")
    slow_edge = 4 / slow[:-1]
    fast_edge = 4 / fast[1:]
    return list(100 * (fast_edge - slow_edge) / ((fast_edge + slow_edge) / 2))


def narrowest(values):
    """(smallest value, its index), the first one on a tie."""
    values = _vector(values, "values")
    if len(values) == 0:
        raise ValueError("no values")
    index = int(np.argmin(values))
    return float(values[index]), index


def frequency_range(delays):
    """Lowest and highest output frequency, 4/D, over every delay."""
    delays = _vector(delays, "delays")
    if len(delays) == 0 or np.any(delays <= 0):
        raise ValueError("need positive delays")
    return float(4 / delays.max()), float(4 / delays.min())


# LOCK POINT
def vctrl_for(levels, delays, target, window):
    """Vctrl inside the window where the quadratic through one band's points gives target.

    The root nearest the middle level is taken; None when no root lies inside.
    """
    levels, delays = _vector(levels, "levels"), _vector(delays, "delays")
    if len(levels) != 3 or len(delays) != 3:
        raise ValueError("need three levels with one delay each")
    coefficients = np.polyfit(levels, delays, 2)
    coefficients[-1] -= target
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if window[0] - 1e-9 <= r <= window[1] + 1e-9]
    return min(inside, key=lambda r: abs(r - levels[1])) if inside else None


def points_around(guess, window, step):
    """Three levels step apart, centred on guess and kept inside the window."""
    centre = min(max(guess, window[0] + step), window[1] - step)
    return [centre - step, centre, centre + step]


def lock_point(levels, delays, target, step):
    """Kd from the outer two of three points step apart, and the Vctrl where D = target.

    Kd is signed (the delay falls as Vctrl rises). The lock voltage comes from
    the least-squares line through the three points and must lie within two
    steps of the middle one.
    """
    levels, delays = _vector(levels, "levels"), _vector(delays, "delays")
    if len(levels) != 3 or len(delays) != 3:
        raise ValueError("need three levels with one delay each")
    if not np.allclose(np.diff(levels), step, rtol=1e-6, atol=0):
        raise ValueError(f"levels must rise by {step} V")
    if np.ptp(delays) == 0:
        raise ValueError("the delay does not move with Vctrl")
    kd = (delays[2] - delays[0]) / (2 * step)
    slope, offset = np.polyfit(levels, delays, 1)
    vctrl = (target - offset) / slope
    if abs(vctrl - levels[1]) > 2 * step:
        raise ValueError(f"lock voltage {vctrl:.4f} V lies outside the points around {levels[1]:.4f} V")
    return float(kd), float(vctrl)


def start_point(levels, delays, delay, reach):
    """Vctrl where the quadratic through three points gives delay, at most reach beyond them.

    The line's delay falls as Vctrl rises, so the root taken is the one on the
    falling side of the curve. Returns None when no such root lies within reach
    of the points, so that the caller measures the start instead.
    """
    levels, delays = _vector(levels, "levels"), _vector(delays, "delays")
    if len(levels) != 3 or len(delays) != 3:
        raise ValueError("need three levels with one delay each")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if not np.all(np.diff(delays) < 0):
        raise ValueError("the delay must fall as Vctrl rises")
    coefficients = np.polyfit(levels, delays, 2)
    slope = np.polyder(coefficients)
    coefficients[-1] -= delay
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-12 and np.polyval(slope, r.real) < 0]
    inside = [r for r in roots if levels[0] - reach <= r <= levels[-1] + reach]
    return float(min(inside, key=lambda r: abs(r - levels[1]))) if inside else None


def merged_points(coarse, fine, spacing):
    """(vctrl, D) points of two runs of one band in rising Vctrl, a coarse point dropped within spacing of a fine one."""
    for name, points in (("coarse", coarse), ("fine", fine)):
        for vctrl, delay in points:
            if not (np.isfinite(vctrl) and np.isfinite(delay) and delay > 0):
                raise ValueError(f"{name} point ({vctrl}, {delay}) is not a finite positive delay")
    kept = [(v, d) for v, d in coarse if all(abs(v - f) > spacing for f, _ in fine)]
    return sorted(kept + list(fine))


# STAGES
def stage_spread(stages):
    """Largest stage delay less the smallest, over at least two positive delays."""
    stages = _vector(stages, "stages")
    if len(stages) < 2:
        raise ValueError(f"need at least two stage delays, have {len(stages)}")
    if np.any(stages <= 0):
        raise ValueError("stage delays must be positive")
    return float(stages.max() - stages.min())


# RUNNING LINE
def level_starts(count, length, lead):
    """Start of each of count levels of a staircase, the first after a lead-in."""
    if count < 1 or not length > 0 or lead < 0:
        raise ValueError("need at least one level of positive length and a lead-in of zero or more")
    return [lead + k * length for k in range(count)]


def pair_delays(rises, start, stop, period):
    """Delay of each hop along a chain of nodes on its last rising pair inside [start, stop).

    rises[j] holds the rise times of node j, node j following node j - 1 on the
    same edge. A hop's pair is the last rise of node j before stop with the
    latest rise of node j - 1 before it, which must lie at or after start.
    Every hop must be shorter than the period, so that no edge is lost or
    paired with its neighbour.
    """
    if len(rises) < 2:
        raise ValueError("need a chain of at least two nodes")
    if not (period > 0 and stop > start):
        raise ValueError("need a positive period and stop after start")
    chain = [_vector(times, f"node {j}") for j, times in enumerate(rises)]
    hops = []
    for j in range(1, len(chain)):
        before, after = chain[j - 1], chain[j]
        own = after[(after < stop) & (after > start)]
        if len(own) == 0:
            raise ValueError(f"node {j} did not rise in the level")
        edge = own[-1]
        earlier = before[before < edge]
        if len(earlier) == 0 or earlier[-1] < start:
            raise ValueError(f"node {j - 1} did not rise inside the level before node {j} at "
                             f"{edge * 1e9:.4f} ns")
        hop = edge - earlier[-1]
        if hop >= period:
            raise ValueError(f"hop {j} of {hop * 1e12:.1f} ps is not shorter than the period")
        hops.append(float(hop))
    return np.array(hops)


def interpolated_vctrl(levels, delays, target):
    """Vctrl where the delay, falling with Vctrl, crosses target, linear in 1/D between levels.

    The starving current, and with it 1/D, runs close to straight over Vctrl.
    """
    levels, delays = _vector(levels, "levels"), _vector(delays, "delays")
    if len(levels) != len(delays) or len(levels) < 2:
        raise ValueError("need at least two levels with one delay each")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if np.any(delays <= 0) or np.any(np.diff(delays) >= 0):
        raise ValueError("the delay must be positive and fall as Vctrl rises")
    if not delays[-1] <= target <= delays[0]:
        raise ValueError(f"D = {target * 1e9:.4f} ns lies outside {delays[-1] * 1e9:.4f} to "
                         f"{delays[0] * 1e9:.4f} ns")
    return float(np.interp(1 / target, 1 / delays, levels))


def search_band(vmid_delays, period):
    """The fastest band whose D at Vmid is the period or more, as the band search takes it."""
    vmid_delays = _vector(vmid_delays, "delays at Vmid")
    if len(vmid_delays) < 2 or np.any(np.diff(vmid_delays) <= 0):
        raise ValueError("delays at Vmid must rise with the band")
    reached = np.flatnonzero(vmid_delays >= period)
    if len(reached) == 0:
        raise ValueError(f"no band reaches {period * 1e9:.4f} ns at Vmid")
    return int(reached[0])


def tap_sensitivity(supplies, delays, nominal, period):
    """Movement of an edge against the reference, in percent of the period per percent of supply.

    The slope comes from the least-squares line through the (supply, delay)
    points; a later edge at a higher supply gives a positive figure.
    """
    supplies, delays = _vector(supplies, "supplies"), _vector(delays, "delays")
    if len(supplies) != len(delays) or len(supplies) < 3:
        raise ValueError("need at least three supplies with one delay each")
    if np.any(supplies <= 0) or not (period > 0 and nominal > 0):
        raise ValueError("supplies, nominal and period must be positive")
    if len(np.unique(supplies)) != len(supplies):
        raise ValueError("supplies must differ")
    if not np.any(np.isclose(supplies, nominal, rtol=0, atol=1e-9)):
        raise ValueError(f"no delay at the nominal supply {nominal} V")
    slope = np.polyfit(supplies, delays, 1)[0]
    return float(slope * nominal / period)


# BAND REACH
def comparator_window(vdd, low, high, nominal, sigma):
    """Vctrl window that comparators at low and high (V at the nominal supply) allow less three sigma."""
    if not (vdd > 0 and nominal > 0 and sigma >= 0 and high > low):
        raise ValueError("need positive supplies, a non-negative sigma and high above low")
    window = (low * vdd / nominal + 3 * sigma, high * vdd / nominal - 3 * sigma)
    if window[1] <= window[0]:
        raise ValueError("three sigma close the window")
    return window


def band_reach(slow, vmid, fast, shortest, longest):
    """Margins in percent of each band's reach to the band plan's rule, (slow side, fast side).

    On the slow side a band reaches the next slower band's delay at Vmid (the
    slowest band its own step from the band below) and 8/7 of the longest period
    it can be assigned: the band search gives band b every period from band
    b - 1's delay at Vmid to its own, inside shortest to longest. On the fast side it
    reaches the next faster band's delay at Vmid. Arrays run from the fastest band.
    """
    slow, vmid, fast = _vector(slow, "slow"), _vector(vmid, "vmid"), _vector(fast, "fast")
    if not len(slow) == len(vmid) == len(fast) >= 2:
        raise ValueError("need slow, Vmid and fast delays of at least two bands, one each")
    if np.any(np.diff(vmid) <= 0) or np.any(fast <= 0):
        raise ValueError("delays at Vmid must rise with the band and every delay be positive")
    if not longest > shortest > 0:
        raise ValueError("need periods with longest above shortest above zero")
    count = len(vmid)
    slow_margins, fast_margins = [], []
    for b in range(count):
        slower = vmid[b + 1] if b + 1 < count else vmid[b] ** 2 / vmid[b - 1]
        faster = vmid[b - 1] if b > 0 else vmid[b] ** 2 / vmid[b + 1]
        need = slower
        below = vmid[b - 1] if b > 0 else 0.0
        if below < longest and vmid[b] >= shortest:
            need = max(need, 8 / 7 * min(vmid[b], longest))
        slow_margins.append(100 * (slow[b] / need - 1))
        fast_margins.append(100 * (faster / fast[b] - 1))
    return slow_margins, fast_margins
