import math

BANDWIDTH = 50e6  # the loop bandwidth that each band's target aims at


def band_spans(vmid_delays, fmin, fmax):
    """Reference span that each band serves, or None where it serves none inside [fmin, fmax].

    The search takes the fastest band whose D at Vmid is T or more, so band b serves
    the references with D(b - 1, Vmid) < T <= D(b, Vmid). D must rise with the band.
    """
    if len(vmid_delays) < 2 or not fmin < fmax:
        raise ValueError("need two bands or more and fmin below fmax")
    for low, high in zip(vmid_delays, vmid_delays[1:]):
        if not (math.isfinite(low) and 0 < low < high):
            raise ValueError(f"D at Vmid must be positive and rise with the band: {vmid_delays}")
    spans = []
    for band, delay in enumerate(vmid_delays):
        top = fmax if band == 0 else min(fmax, 1 / vmid_delays[band - 1])
        bottom = max(fmin, 1 / delay)
        spans.append((bottom, top) if bottom < top else None)
    return spans


def target_codes(spans, fmin, fmax, bandwidth=BANDWIDTH):
    """Each band's gain target in 256ths, for the bandwidth at the geometric middle of its span.

    A band that serves no reference inside the range takes the target of the range's
    nearer end: fmax for a band faster than every serving one, fmin for a slower one.
    """
    serving = [band for band, span in enumerate(spans) if span is not None]
    if not serving:
        raise ValueError("no band serves the reference range")
    codes = []
    for band, span in enumerate(spans):
        if span is not None:
            centre = math.sqrt(span[0] * span[1])
        else:
            centre = fmax if band < serving[0] else fmin
        codes.append(round(256 * (1 - math.exp(-2 * math.pi * bandwidth / centre))))
    return codes


def curvature_code(old, gains, targets):
    """The curvature register that moves the trimmed gains onto their targets on average.

    The trimmed current, and so g, scales with the register.
    """
    if len(gains) != len(targets) or not gains:
        raise ValueError("need one target for each trimmed gain")
    if not all(g > 0 and t > 0 for g, t in zip(gains, targets)):
        raise ValueError("gains and targets must be positive")
    ratio = sum(t / g for g, t in zip(gains, targets)) / len(gains)
    code = round(old * ratio)
    if not 1 <= code <= 255:
        raise ValueError(f"curvature {code} does not fit the register")
    return code
