import math

import numpy as np

BAND = (10e3, 100e6)          # integration band of the jitter row (Hz)
MULTIPLICATION = 4
STAGES = 9                    # d0 to d8; d9 only loads phase 8
RISING_TAPS = (0, 2, 4, 6)    # the taps whose rising edges set the output's rising edges
# Part of a change of D that the mean rising output edge sees: every stage moves alike, tap k
# sits k + 1 stages down the line and D spans eight.
SHARE = float(np.mean([k + 1 for k in RISING_TAPS])) / 8
WHITE_SPAN = (1, 10)          # the white level is the mean density from 1 to 10 times fref

NOTE = ("rj_rms_ps is an estimate from simulated sensitivities and device noise: ngspice devices "
        "are silent in transient, so charge kicks give each source's impulse sensitivity and .noise "
        "at points of the cycle gives its noise")


class JitterError(ValueError):
    pass


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0 or not np.all(np.isfinite(array)):
        raise JitterError(f"{name} must be a non-empty list of finite numbers")
    return array


# NOISE TABLES
def read_noise(text, name):
    """(frequency, density) of an ngspice noise spectrum written by wrdata with its vector names.

    The density is per root hertz. An empty table, a line that is not two numbers,
    a frequency that does not rise or a negative density stops the bench.
    """
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise JitterError(f"{name}: no noise spectrum")
    if len(rows[0]) != 2 or rows[0][0].lower() != "frequency":
        raise JitterError(f"{name}: the header is {' '.join(rows[0])!r}, not frequency and one spectrum")
    values = []
    for number, words in enumerate(rows[1:], start=2):
        try:
            pair = [float(word) for word in words]
        except ValueError:
            raise JitterError(f"{name}, line {number}: {' '.join(words)!r} is not two numbers") from None
        if len(pair) != 2 or not all(math.isfinite(v) for v in pair):
            raise JitterError(f"{name}, line {number}: {' '.join(words)!r} is not two finite numbers")
        values.append(pair)
    frequency, density = np.array(values).T
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{name}: the frequencies must be positive and rise")
    if np.any(density < 0):
        raise JitterError(f"{name}: a negative noise density")
    return frequency, density


def split_spectrum(frequency, density, fref):
    """White level (per Hz) and the excess over it at every frequency (flicker, per Hz).

    The white level is the mean power density from fref to ten times fref, the
    span of the images that a short sensitivity folds into the band.
    """
    frequency, density = _vector(frequency, "frequency"), _vector(density, "density")
    power = density ** 2
    span = (frequency >= WHITE_SPAN[0] * fref * 0.999) & (frequency <= WHITE_SPAN[1] * fref * 1.001)
    if np.count_nonzero(span) < 2:
        raise JitterError(f"the spectrum does not reach {WHITE_SPAN[1]} times {fref / 1e9:.3g} GHz")
    white = float(power[span].mean())
    return white, np.clip(power - white, 0, None)


def in_band(frequency):
    frequency = _vector(frequency, "frequency")
    inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    if frequency[inside][0] > BAND[0] * 1.001 or frequency[inside][-1] < BAND[1] * 0.999:
        raise JitterError("the noise runs do not cover 10 kHz to 100 MHz")
    return inside


# IMPULSE SENSITIVITY
def sensitivity(shifts, charge):
    """Impulse sensitivity (s/C) of each kick: its edge's shift over its charge."""
    if not charge:
        raise JitterError("a kick of no charge")
    return _vector(shifts, "shifts") / charge


def phase_weights(phases, period):
    """Trapezoid weights (s) of sorted phases spread over one period, closed around the cycle."""
    phases = _vector(phases, "phases")
    if np.any(np.diff(phases) <= 0):
        raise JitterError("phases must rise")
    if phases[-1] - phases[0] >= period:
        raise JitterError("phases span more than one period")
    after = np.append(phases[1:], phases[0] + period)
    before = np.insert(phases[:-1], 0, phases[-1] - period)
    return (after - before) / 2


def edge_psd(phases, gamma, white, flicker, period):
    """One-sided PSD (s²/Hz) of an edge's time error in the band, one edge per period.

    With Γ(τ) the impulse sensitivity and S(τ, f) = S_w(τ) + S_fl(τ, f) the noise
    current at phase τ of the cycle,

        S_t(f) = T ∫ Γ(τ)² S_w(τ) dτ + (∫ Γ(τ) √S_fl(τ, f) dτ)²

    The white part is new at every edge and spreads over 0 to 1/2T; the
    flicker part moves slowly, so it adds up over the cycle as one current.
    """
    weights = phase_weights(phases, period)
    gamma, white = _vector(gamma, "gamma"), _vector(white, "white")
    flicker = np.asarray(flicker, dtype=float)
    if not (len(gamma) == len(white) == len(weights) == flicker.shape[0]):
        raise JitterError("every phase needs one sensitivity, one white level and one flicker spectrum")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("noise power cannot be negative")
    white_part = period * np.sum(weights * gamma ** 2 * white)
    flicker_part = np.sum((weights * gamma)[:, None] * np.sqrt(flicker), axis=0) ** 2
    return white_part + flicker_part


def pump_psd(on_time, period, white_on, flicker_on, white_idle, flicker_idle):
    """One-sided PSD (C²/Hz) of the charge that the pump's noise leaves on C_f each cycle.

    The pump's noise reaches Vctrl at its on point for on_time of each period
    and at its idle point for the rest, so this is edge_psd with Γ = 1.
    """
    if not 0 < on_time < period:
        raise JitterError(f"the pump's on time {on_time * 1e12:.1f} ps lies outside the period")
    idle = period - on_time
    white_part = period * (on_time * white_on + idle * white_idle)
    flicker_part = (on_time * np.sqrt(flicker_on) + idle * np.sqrt(flicker_idle)) ** 2
    return white_part + flicker_part


# LOOP
def loop_gain_target(fref, bandwidth):
    """g = 1 - exp(-2π f_BW / fref), the trim's target for a sampled loop."""
    return 1 - math.exp(-2 * math.pi * bandwidth / fref)


def loop_bandwidth(g, fref):
    if not 0 < g < 1:
        raise JitterError(f"loop gain g = {g} lies outside 0 to 1")
    return -math.log(1 - g) * fref / (2 * math.pi)


def closed_loop(frequency, fref, g):
    """H(z) = g z⁻¹ / (1 - (1 - g) z⁻¹): the part of an error of D that the loop has removed."""
    loop_bandwidth(g, fref)
    z = np.exp(2j * np.pi * _vector(frequency, "frequency") / fref)
    return g / (z - 1 + g)


def _error_weight(stage, z):
    # D as the PFD sees it is t8 of one edge less t0 of the next: d0 enters as (1 - z)
    return 1 - z if stage == 0 else np.ones_like(z)


def stage_weights(frequency, fref, g):
    """Weight of each stage's own time error in the mean rising output edge, d0 to d8.

    A stage's error reaches every rising tap at or after it, and reaches D; the
    loop takes H of D back off every stage alike, SHARE of it from the output.
    """
    hold = closed_loop(frequency, fref, g)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    weights = []
    for j in range(STAGES):
        reach = sum(1 for k in RISING_TAPS if k >= j) / len(RISING_TAPS)
        weights.append(reach - SHARE * hold * _error_weight(j, z))
    return weights


def tap_weights(frequency, fref, g):
    """Weight of each main tap's own error, t0 to t8: t0 and t8 also drive the PFD."""
    hold = closed_loop(frequency, fref, g)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    weights = []
    for k in range(STAGES):
        output = (1 / len(RISING_TAPS)) if k in RISING_TAPS else 0.0
        error = 1.0 if k == STAGES - 1 else (-z if k == 0 else 0.0)
        weights.append(output - SHARE * hold * error)
    return weights


def refbuf_weight(frequency, fref, g):
    """The reference buffer moves every tap of one edge alike; the PFD sees only its change."""
    hold = closed_loop(frequency, fref, g)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    return 1 - SHARE * hold * (1 - z)


def bias_weight(frequency, fref, g, kd, image=0):
    """Weight of a Vctrl-referred bias voltage (s/V), for its image at image·fref.

    The bias moves every stage by Kd/8 a volt. Stage j passes at about jT/8, so
    an image at image·fref reaches it turned by 2π·image·j/8; D sums the eight
    turns, which cancel unless image is a multiple of 8.
    """
    hold = closed_loop(frequency, fref, g)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    total = 0
    for j in range(STAGES):
        turn = np.exp(2j * np.pi * image * j / 8)
        reach = sum(1 for k in RISING_TAPS if k >= j) / len(RISING_TAPS)
        total = total + (reach - SHARE * hold * _error_weight(j, z)) * turn
    return kd / 8 * total


def bias_psd(frequency, density, fref, g, kd):
    """In-band PSD (s²/Hz) of the output from the bias noise, its images up to the table's end folded in."""
    frequency, density = _vector(frequency, "frequency"), _vector(density, "density")
    inside = in_band(frequency)
    band = frequency[inside]
    power = density ** 2
    total = np.abs(bias_weight(band, fref, g, kd)) ** 2 * power[inside]
    image = 1
    while (image + 1) * fref <= frequency[-1] * 1.001:
        for sign in (1, -1):
            folded = np.interp(image * fref + sign * band, frequency, power)
            total = total + np.abs(bias_weight(band, fref, g, kd, sign * image)) ** 2 * folded
        image += 1
    return total


def referred_bias(frequency, spectra):
    """Vctrl-referred bias noise (V/rtHz), the worse of the nodes at each frequency.

    spectra holds (output density, input-referred density) of each bias node. Each
    output is referred by its gain from Vctrl at the lowest frequency, so the bias's
    own roll-off stays in the spectrum that the stages fold into the band.
    """
    frequency = _vector(frequency, "frequency")
    worse = np.zeros(len(frequency))
    for output, referred in spectra:
        output, referred = _vector(output, "output density"), _vector(referred, "referred density")
        if len(output) != len(frequency) or len(referred) != len(frequency) or not referred[0] > 0:
            raise JitterError("each bias node needs both densities at every frequency")
        worse = np.maximum(worse, output / (output[0] / referred[0]))
    return worse


def pump_weight(frequency, fref, g, icp):
    """Weight (s/C) of the charge noise into C_f: referred to time by Icp, low-passed by the loop."""
    if not icp > 0:
        raise JitterError("the pump current must be positive")
    return SHARE * closed_loop(frequency, fref, g) / icp


# BUDGET
def output_psd(weights, psd):
    """Σ |a_i|² S_i over the instances of one source, every instance alike and independent."""
    return sum(np.abs(weight) ** 2 for weight in weights) * psd


def rms(frequency, psd):
    """Root of the PSD's integral over the band (trapezoid on the given points)."""
    frequency, psd = _vector(frequency, "frequency"), _vector(psd, "psd")
    if len(frequency) != len(psd) or len(frequency) < 2:
        raise JitterError("need a PSD value at each of at least two frequencies")
    if np.any(psd < 0):
        raise JitterError("a negative PSD")
    return float(np.sqrt(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(frequency))))


def phase_noise_dbc(psd, fout):
    """L(f) in dBc/Hz of a one-sided time-error PSD at the carrier fout."""
    psd = np.asarray(psd, dtype=float)
    return 10 * np.log10((2 * np.pi * fout) ** 2 * np.maximum(psd, 1e-300) / 2)


def shares(parts):
    """Each source's share (%) of the total variance, from its rms."""
    total = sum(value ** 2 for value in parts.values())
    if not total > 0:
        raise JitterError("no source gives any jitter")
    return {name: 100 * value ** 2 / total for name, value in parts.items()}


# NETLISTS
def ports(text, cell):
    """Port names of a subcircuit in netlist text, parameters left out."""
    found = [line.split() for line in _lines(text) if line.lower().startswith(".subckt ")
             and line.split()[1].lower() == cell.lower()]
    if len(found) != 1:
        raise JitterError(f"{cell} is defined {len(found)} times, not once")
    return [word.lower() for word in found[0][2:] if "=" not in word]


def _lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def line_stages(line_text, line_cell, stage_ports, tap_ports):
    """The stages of the line in the order an edge passes them, each with its nets and main tap.

    Each stage is a dict of its instance name, its port nets and 'tap', the net
    of the line's port driven by a tap on its true output (None for the dummy).
    """
    body, in_cell = [], False
    for line in _lines(line_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == line_cell:
            outer, in_cell = [w.lower() for w in words[2:]], True
        elif words[0].lower() == ".ends":
            in_cell = False
        elif in_cell and words[0].lower().startswith("x"):
            body.append(words)
    if not body:
        raise JitterError(f"no subcircuit {line_cell} with instances")
    cells = [(w[0].lower(), dict(zip(stage_ports, [n.lower() for n in w[1:-1]])))
             for w in body if w[-1].lower() == "delay_cell"]
    taps = [dict(zip(tap_ports, [n.lower() for n in w[1:-1]])) for w in body if w[-1].lower() == "tap"]
    if any(len(nets) != len(stage_ports) for _, nets in cells):
        raise JitterError("a delay cell of the line does not match the cell's ports")
    chain, net = [], "inp"
    while True:
        following = [(name, nets) for name, nets in cells if nets["inp"] == net]
        if not following:
            break
        name, nets = following[0]
        main = [tap["out"] for tap in taps if tap["in"] == nets["outp"] and tap["out"] in outer]
        chain.append(dict(nets, name=name, tap=main[0] if main else None))
        net = nets["outp"]
    if len(chain) < STAGES:
        raise JitterError(f"the line chains {len(chain)} delay cells from its input, fewer than {STAGES}")
    return chain, outer


def promoted(line_text, line_cell, nets, name):
    """The line's subcircuit under a new name with inner nets added to its ports, for kicks and probes."""
    out, done = [], False
    for line in _lines(line_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == line_cell:
            line = " ".join([".subckt", name] + words[2:] + list(nets))
            done = True
        out.append(line)
    if not done:
        raise JitterError(f"no subcircuit {line_cell}")
    return "\n".join(out) + "\n"


def load_noise(path):
    """read_noise of a file that a noise run must have written."""
    try:
        text = open(path).read()
    except OSError:
        raise JitterError(f"{path}: no .noise result") from None
    return read_noise(text, str(path))
