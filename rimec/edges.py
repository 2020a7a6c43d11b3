import math

import numpy as np

from rimec.measure import worst

INSIDE = 5e-12    # largest t8 error the fine window must read as inside
OUTSIDE = 20e-12  # smallest t8 error it must read as outside, with its sign
SAMPLER_NETS = ("upl", "dnl") + tuple(f"smp{k}" for k in range(1, 9))
COMBINER_NETS = tuple(f"t{k}" for k in range(8)) + ("out", "clk_out")


def _times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a list of finite times")
    return array


# EDGE PICKS
def edge_near(times, nominal, within, name="edge"):
    """The one time in [nominal, nominal + within); none or two is an error."""
    times = _times(times, name)
    if not within > 0:
        raise ValueError(f"within must be positive, not {within}")
    hits = times[(times >= nominal) & (times < nominal + within)]
    if len(hits) != 1:
        raise ValueError(f"{name}: {len(hits)} edges from {nominal * 1e9:.4f} ns"
                         f" over {within * 1e12:.1f} ps, expected 1")
    return float(hits[0])


def following(times, after, within, name="edge"):
    """The first time after `after`, no later than after + within."""
    times = _times(times, name)
    hits = times[(times > after) & (times <= after + within)]
    if len(hits) == 0:
        raise ValueError(f"{name}: no edge within {within * 1e12:.1f} ps after {after * 1e9:.4f} ns")
    return float(hits[0])


def logic_level(volts, vdd):
    """0 below 20 % of vdd, 1 above 80 %, None in between."""
    if not math.isfinite(volts):
        raise ValueError(f"level {volts} is not a number")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    return None


def levels_at(t, v, times, vdd):
    """logic_level of a waveform at each of times, inside the run."""
    t, v = _times(t, "t"), _times(v, "v")
    if len(t) != len(v) or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("a waveform needs increasing times and one value for each")
    times = _times(times, "times")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("a read time lies outside the run")
    return [logic_level(float(x), vdd) for x in np.interp(times, t, v)]


# SAMPLER
def window_flags(error, inside=INSIDE, outside=OUTSIDE):
    """(upl, dnl) that a t8 error must give; a late t8 (positive) asks for up."""
    if not 0 < inside < outside:
        raise ValueError("need 0 < inside < outside")
    if abs(error) <= inside:
        return 0, 0
    if error >= outside:
        return 1, 0
    if error <= -outside:
        return 0, 1
    raise ValueError(f"no reading is required at {error * 1e12:.1f} ps, between the bounds")


def sampler_errors(cases, inside=INSIDE, outside=OUTSIDE):
    """Cases that the fine window and the tap pattern read wrongly.

    cases holds (error, levels), with levels the 0, 1 or None of every net in
    SAMPLER_NETS. The window is wrong unless (upl, dnl) equals window_flags.
    The pattern wants smp1 and smp2 low and smp6 and smp7 high in every case,
    and smp8 high for an early t8 and low for a late one beyond outside.
    Returns (window errors, pattern errors).
    """
    cases = list(cases)
    if not cases:
        raise ValueError("no cases")
    window_wrong = pattern_wrong = 0
    for error, levels in cases:
        missing = [net for net in SAMPLER_NETS if net not in levels]
        if missing:
            raise ValueError(f"case {error * 1e12:+.0f} ps lacks {' '.join(missing)}")
        read = (levels["upl"], levels["dnl"])
        if None in read:
            raise ValueError(f"case {error * 1e12:+.0f} ps: upl or dnl is not at a clean level")
        window_wrong += int(read != window_flags(error, inside, outside))
        wanted = {"smp1": 0, "smp2": 0, "smp6": 1, "smp7": 1}
        if abs(error) >= outside:
            wanted["smp8"] = int(error < 0)
        pattern_wrong += int(any(levels[net] != level for net, level in wanted.items()))
    return window_wrong, pattern_wrong


def read_times(clock_rises, nominal, period, fraction):
    """A read time fraction of a period after the clock edge that follows each nominal time."""
    if not 0 < fraction < 1:
        raise ValueError(f"fraction must lie in (0, 1), not {fraction}")
    return [edge_near(clock_rises, at, period / 2, "clock") + fraction * period for at in nominal]


def sampler_read_times(clock_rises, start, period, cases, fraction):
    """Read times of the tap pattern and of upl and dnl for each case.

    Case n sits in reference cycle n + 1, after the arming cycle that starts at
    start. The pattern is read after that cycle's clock edge, and upl and dnl,
    which are re-timed once more, after the next one.
    """
    if not isinstance(cases, int) or cases < 1:
        raise ValueError(f"cases must be a positive integer, not {cases!r}")
    pattern = read_times(clock_rises, [start + (n + 1) * period for n in range(cases)], period, fraction)
    window = read_times(clock_rises, [start + (n + 2) * period for n in range(cases)], period, fraction)
    return pattern, window


# COMBINER
def combiner_products(rises, falls, first, period, products=4):
    """Delays and high times of the products of one reference cycle from first.

    rises and falls map each net of COMBINER_NETS to its crossing times. Product
    k sets out on the rise of t(2k), near first + k T/4, and resets it on the
    rise of t(2k+1) an eighth of a period later; the buffer follows each edge.
    """
    missing = [net for net in COMBINER_NETS if net not in rises or net not in falls]
    if missing:
        raise ValueError(f"no crossings for {' '.join(missing)}")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    eighth = period / 8
    found = []
    for k in range(products):
        slot = first + k * period / 4
        even = edge_near(rises[f"t{2 * k}"], slot - eighth / 2, eighth, f"t{2 * k} rise")
        odd = edge_near(rises[f"t{2 * k + 1}"], slot + eighth / 2, eighth, f"t{2 * k + 1} rise")
        out_rise = following(rises["out"], even, eighth, "out rise")
        out_fall = following(falls["out"], odd, eighth, "out fall")
        clk_rise = following(rises["clk_out"], out_rise, eighth, "clk_out rise")
        clk_fall = following(falls["clk_out"], out_fall, eighth, "clk_out fall")
        clk_next = following(rises["clk_out"], clk_fall, period / 4, "next clk_out rise")
        if not out_rise < out_fall or not clk_rise < clk_fall:
            raise ValueError(f"product {k}: out or clk_out falls before it rises")
        found.append({"set": out_rise - even, "reset": out_fall - odd,
                      "buffer_rise": clk_rise - out_rise, "buffer_fall": clk_fall - out_fall,
                      "high": clk_fall - clk_rise, "period": clk_next - clk_rise})
    return found


def combiner_figures(products):
    """Worst skews, duty range and the first product's delays."""
    if not products:
        raise ValueError("no products")
    for product in products:
        if not 0 < product["high"] < product["period"]:
            raise ValueError(f"high time {product['high']} outside (0, {product['period']})")
    duties = [100 * p["high"] / p["period"] for p in products]
    return {
        "highs": [p["high"] for p in products],
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        # set path minus reset path, and rise minus fall
        "combiner_skew": worst(p["set"] - p["reset"] for p in products),
        "buffer_skew": worst(p["buffer_rise"] - p["buffer_fall"] for p in products),
        "set_delay": products[0]["set"],
        "buffer_delay": products[0]["buffer_rise"],
    }


def duty_shift(reference, others):
    """Largest change of a product's high time from the reference run's to another run's, with its sign.

    reference and each of others are lists of high times, one per product, in the
    same order; the change of the largest size is returned, positive where the
    other run's high time is longer.
    """
    reference = _times(reference, "reference high times")
    if len(reference) == 0 or not others:
        raise ValueError("need the reference's high times and at least one other run")
    changes = []
    for other in others:
        other = _times(other, "high times")
        if len(other) != len(reference):
            raise ValueError(f"{len(other)} high times against the reference's {len(reference)}")
        changes.extend(other - reference)
    return float(max(changes, key=abs))
