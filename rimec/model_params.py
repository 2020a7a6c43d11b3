import importlib.util
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from rimec.measure import crossings, worst
from rimec.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (0.22, 0.45)          # pump's Vctrl range (V)
BANDS = range(8)
ICP_CODES = (0, 8, 16, 24, 31)
CAL_CODE = 16
BIAS_STEP = 0.010              # Vctrl step for the replica-bias pole (V)
BIAS_STEPS = ("10p", "4p")
REFMON_STEPS = ("5p", "2p")  # 10 ps stalled at tt
WINDOW_RAMP = 100e-9           # 0.15 to 0.55 V each way, 4 mV/ns
WINDOW_HOLD = 5e-9
WINDOW_STEPS = ("20p", "10p")
SAMPLER_RANGE = (4.0, 22.0)    # magnitudes of phase error searched for each window edge (ps)
SAMPLER_TOLERANCE = 2.5        # bracket width at which the edge search stops (ps)
SAMPLER_STEPS = ("4p", "2p", "1p")  # 4 ps moved upl and dnl by 0.5 ps against a 1 ps run
COMBINER_STEPS = ("2p", "1p")  # 2 ps moved the skew by 0.04 ps against the bench's 0.5 ps
PFD_STEPS = ["4p", "2p"]       # 4 ps moved the offset by 0.09 ps and the overlap by 0.5 ps against 2 ps
# Below 0 C the line, sampler, monitor and PFD runs stalled at their first step (ff, CI run 3), so
# there each starts one rung down and skips the stalled run. Every band's running line stalled at
# ff at 4 ps a fifth of a nanosecond after its first Vctrl step, and bands 0, 4 and 7 ran through
# at 3 ps.
COLD_STEPS = {"line": ("3p", "2p", "1p"), "sampler": ("2p", "1p"), "refmon": ("2p",), "pfd": ["2p"]}
FIRST_STEP = "0.1p"            # a uic start stalled at a 4 ps step unless its first step is short

KEYS = ("vdd", "line", "icp", "cf", "cal_fraction", "pfd_overlap", "pfd_offset", "bias_tau",
        "preset_tau", "vmid", "window_lo", "window_hi", "sampler_dnl", "sampler_upl", "combiner_skew",
        "refmon_trip", "pump_pulse_gain", "cal_window_gain", "buffer_rise", "buffer_fall")
# what the loop bench's model reads: the line, pump, PFD and bias, not the monitors
LOOP_KEYS = ("vdd", "line", "icp", "cf", "cal_fraction", "pfd_overlap", "pfd_offset", "bias_tau",
             "preset_tau", "vmid", "pump_pulse_gain", "cal_window_gain")
LINE_MIN_POINTS = 4           # both ends of the pump's range, Vmid and a point between below it


class ExtractionError(Exception):
    pass


# ENVIRONMENT
def environment(variables=None):
    """The signoff environment of one corner, every entry required."""
    variables = os.environ if variables is None else variables
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_CAP_SCALE", "SIGNOFF_RES_SCALE", "SIGNOFF_TEMP")
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise ExtractionError(f"not set: {', '.join(missing)} (run the model bench through signoff)")
    env = {name: variables[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_CAP_SCALE", "SIGNOFF_RES_SCALE", "SIGNOFF_TEMP"):
        try:
            value = float(env[name])
        except ValueError:
            raise ExtractionError(f"{name} = {env[name]!r} is not a number") from None
        if not math.isfinite(value) or (name != "SIGNOFF_TEMP" and not value > 0):
            raise ExtractionError(f"{name} = {value} must be {'finite' if name == 'SIGNOFF_TEMP' else 'positive'}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["cap_scale"] = float(env["SIGNOFF_CAP_SCALE"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    return env


def steps_for(env, block, steps):
    """The step ladder of a block's runs at this corner's temperature."""
    return COLD_STEPS[block] if env.get("temp", 25.0) < 0 else steps


def bench_module(name):
    """A bench script of benches/ loaded as a module, for its deck and helper functions."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"rimec_bench_{name}", path)
    if spec is None or not path.exists():
        raise ExtractionError(f"no bench {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# NGSPICE
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|simulation\(s\) failed"
                     r"|measurement failed|\bmeas\w*\s+failed|^\s*doAnalyses:", re.I | re.M)
STOPPED = re.compile(r"condition met: stop", re.I)


def log_failure(text):
    """The first line of an ngspice log that reports a failure, or None.

    A `stop when` condition ends its transient with a doAnalyses line; that line is
    expected right after the stop, and the caller checks that the waveform got there.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        if line.strip().lower().startswith("doanalyses:") and index and STOPPED.search(lines[index - 1]) \
                and not re.search(r"timestep too small", line, re.I):
            continue
        return line.strip()
    return None


def run_deck(folder, name, lines, check=True):
    """Runs one deck in batch mode in folder; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if check:
        bad = log_failure(text)
        if bad or done.returncode != 0:
            raise ExtractionError(f"ngspice run {name} failed: {bad or f'exit {done.returncode}'}; see {log}")
    return text


def run_stepped(folder, name, deck_for_step, steps):
    """Runs a deck at the first maximum step in steps that does not stall; returns the log text."""
    for index, step in enumerate(steps):
        try:
            return run_deck(folder, name, deck_for_step(step))
        except ExtractionError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
        (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}_{step}.log")
    raise ExtractionError(f"ngspice run {name} has no step to run at")


def head(env, title, options="method=trap klu"):
    return [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'core' / 'vcdl.sp'}",
            f".options {options}"]


def bits(prefix, code, width):
    return [f"V{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(width)]


def printed(text, name):
    """Every value printed as `name = number`, in order."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    values = []
    for word in found:
        try:
            values.append(float(word))
        except ValueError:
            raise ExtractionError(f"{name} = {word!r} is not a number") from None
    return values


def spice_number(text):
    """A number with an ngspice scale suffix of time (f, p, n, u)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if text and text[-1].lower() in scales:
        return float(text[:-1]) * scales[text[-1].lower()]
    return float(text)


def operating_point(text):
    """Node voltages of a `print all` after an op, source currents left out."""
    nodes = {}
    for name, word in re.findall(r"(?m)^([\w.#]+) = (\S+)$", text):
        if "#" in name:
            continue
        try:
            nodes[name] = float(word)
        except ValueError:
            raise ExtractionError(f"node {name} = {word!r} is not a number") from None
    return nodes


# LINE
# The table comes from the running line, as the line bench takes its figures: one run a band
# holds Vctrl as a staircase of levels, clocked by the reference through refbuf, and each level
# gives D as the sum of every stage's last rising pair after the level has settled. The first
# edge after an operating point runs slow (5 % at tt, 87 to 116 ps at ss, where the band
# capacitors' switched-off nodes have leaked to rest), so the first level waits LEAD_CYCLES
# references. Each level runs at a reference period near its own D, as the loop does at lock:
# at tt in band 3 D moved by up to 0.5 % with the period between 0.875 and 1.75 of D, and by
# 0.9 % at the slow end.
LINE_STEPS = ("4p", "2p", "1p")  # a run that stalls runs again at the next step
# The first edge after the operating point runs slow, and the next ones still carry some of it.
# At ss in band 1 at 0.332 V and 1.2 GHz the second edge took 2.8 ps and the third 0.25 ps more
# than the running line. A lock point's run starts at one side of its Kd pair, so it measures
# from its fourth period on. A band's run starts at 0.22 V, far from every lock point, where
# the second edge reads at most 4.7 ps (0.4 %) slow at tt and two more of the line's slowest
# periods doubled the line block's time.
LEAD_CYCLES = 1
LOCK_LEAD_CYCLES = 3
SETTLE = 0.3e-9                # a step of 57 mV from 0.22 V settled to 1 ps in it at tt
SPAN = 1.2                     # periods a level lasts after SETTLE: one pair through every stage
LEVEL_RAMP = 20e-12
REF_START = 50e-12
PERIOD_FIT = (0.87, 1.15)      # reference period over D that a level accepts
PERIOD_LONGER = 1.5            # a run that lost an edge runs again with its periods this much longer
LINE_ATTEMPTS = 3
KD_STEP = 0.010                # each lock point's Kd from its band's runs this far either side (V)
# Closer points let a picosecond of difference between runs tilt the model's slope between them
# by a third of Kd, so no two of a band's points lie closer than this.
LEVEL_SPACING = 0.005
# Guessed delays at the four levels, from a run at tt (ns). Band 0 starts from its own, and
# every later band from the band before, measured, times the guess's step between the two.
LINE_GUESS = ((1.207, 0.769, 0.562, 0.385), (1.635, 1.039, 0.751, 0.504), (2.096, 1.326, 0.961, 0.644),
              (2.542, 1.604, 1.166, 0.784), (3.027, 1.912, 1.388, 0.937), (3.477, 2.197, 1.594, 1.079),
              (3.944, 2.494, 1.804, 1.226), (4.394, 2.780, 2.012, 1.368))
LOCK_REFERENCES = (0.8e9, 0.9e9, 1.0e9, 1.1e9, 1.2e9)
PHASES = tuple(f"v(xline.p{k})" for k in range(9))


class LostEdge(ExtractionError):
    pass


def line_circuit(env, band, vctrl):
    return bits("band", band, 3) + [
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl:.6f}",
        "Vref refsrc 0 0",
        "Rref refsrc ref 1k",
        "Xrefbuf ref inp inn vdd 0 refbuf",
        "Xbias vctrl vbn vbp vmid en vdd 0 replica_bias",
        "Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl"]


def line_start(env, folder):
    """Operating point of refbuf, replica bias and line at band 3 and 0.335 V: Vmid and a nodeset.

    At ff and -40 C the operating point of a line with two more stages ahead of d0 failed every
    stepping method at the reference input. A 1 TOhm shunt on every node, a leak of under a
    picoampere, lets it converge, so a failed first try runs once more with it.
    """
    deck = head(env, "rimec line at rest") + line_circuit(env, 3, 0.335)
    deck += [".control", "op", "print all", ".endc", ".end"]
    try:
        text = run_deck(folder, "line_op", deck)
    except ExtractionError as error:
        if "timestep too small" not in str(error).lower():
            raise
        (Path(folder) / "line_op.log").rename(Path(folder) / "line_op_first.log")
        text = run_deck(folder, "line_op", deck[:1] + [".options rshunt=1e12"] + deck[1:])
    nodes = operating_point(text)
    if "vmid" not in nodes:
        raise ExtractionError("the line's operating point printed no vmid")
    return nodes


def line_levels(vmid):
    """Vctrl levels of every band: both ends of the pump's range, Vmid, and halfway below it.

    The step up from 0.22 V must go through the point between, since the bias settles
    slowly out of its lowest current. Above Vmid, where the loop locks, each band in use
    has its lock points' runs, and a band without them misses a point at 0.39 V by 0.2 to
    0.5 % at tt.
    """
    if not WINDOW[0] < vmid < WINDOW[1]:
        raise ExtractionError(f"Vmid = {vmid:.4f} V lies outside {WINDOW[0]} to {WINDOW[1]} V")
    return [WINDOW[0], 0.5 * (WINDOW[0] + vmid), vmid, WINDOW[1]]


def level_schedule(periods, settle=SETTLE, span=SPAN, lead=LEAD_CYCLES):
    """Start of every level and the run's stop: the first after lead periods of its own."""
    periods = [float(p) for p in periods]
    if not periods or not all(math.isfinite(p) and p > 0 for p in periods):
        raise ExtractionError("every level needs a positive period")
    starts = [lead * periods[0]]
    for period in periods[:-1]:
        starts.append(starts[-1] + settle + span * period)
    return starts, starts[-1] + settle + span * periods[-1]


def reference_rises(starts, periods, stop, first=REF_START):
    """Rising edges of the reference: each level's own period, taken up at the level's start.

    The edge after one that falls short of the next level comes a new period after it, and
    never before that level starts, so each level sees its own period from its first edge.
    """
    if len(starts) != len(periods) or not starts or first < 0:
        raise ExtractionError("one period a level, and a first edge at zero or later")
    rises, at = [], first
    while at < stop:
        rises.append(at)
        k = max([0] + [i for i, begin in enumerate(starts) if begin <= at])
        following = at + periods[k]
        if k + 1 < len(starts) and following > starts[k + 1]:
            following = max(starts[k + 1], at + periods[k + 1])
        at = following
    return rises


def staircase(values, starts, ramp=LEVEL_RAMP):
    """PWL points holding values[k] from starts[k], each step a short ramp."""
    points = [(0.0, values[0])]
    for value, at in zip(values[1:], starts[1:]):
        points += [(at - ramp, points[-1][1]), (at, value)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def running_deck(env, band, vctrls, periods, nodeset, name, step, lead=LEAD_CYCLES):
    """One transient of the running line at one band, Vctrl held at each level in turn."""
    vdd = env["vdd"]
    starts, stop = level_schedule(periods, lead=lead)
    rises = reference_rises(starts, periods, stop)
    points = [(0.0, 0.0)]
    for k, rise in enumerate(rises):
        high = 0.5 * ((rises[k + 1] if k + 1 < len(rises) else rise + periods[-1]) - rise)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    deck = head(env, f"rimec running line, band {band}") + line_circuit(env, band, vctrls[0])
    deck[deck.index(f"Vctrl vctrl 0 {vctrls[0]:.6f}")] = f"Vctrl vctrl 0 pwl({staircase(vctrls, starts)})"
    deck[deck.index("Vref refsrc 0 0")] = "Vref refsrc 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"
    deck += [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodeset.items())
             if node.startswith(("xline.", "xbias.", "xrefbuf.")) or node in ("vbn", "vbp", "inp", "inn")]
    deck += [f".save {' '.join(PHASES)}", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"tran 1p {stop:.6e} 0 {step}", f"wrdata {name}.txt {' '.join(PHASES)}", ".endc", ".end"]
    return deck, starts, stop


def level_delays(t, phases, starts, stop, periods, level, settle=SETTLE):
    """φ0 to φ8 delay of every level, the sum of each stage's last rising pair after settle."""
    from rimec.line import pair_delays

    ends = list(starts[1:]) + [stop]
    delays = []
    for begin, end, period in zip(starts, ends, periods):
        inside = (t >= begin) & (t < end)
        if np.count_nonzero(inside) < 10:
            raise ExtractionError(f"the level from {begin * 1e9:.3f} ns holds no waveform")
        rises = [crossings(t[inside], v[inside], level, "rise") for v in phases]
        try:
            delays.append(float(pair_delays(rises, begin + settle, end, period).sum()))
        except ValueError as error:
            raise LostEdge(f"level from {begin * 1e9:.3f} ns: {error}") from None
    return delays


def run_levels(env, folder, band, vctrls, periods, nodeset, tag, lead=LEAD_CYCLES):
    """D at each level of one run, the run repeated at the next step of the ladder if it stalls.

    Returns (delays, count of runs made again).
    """
    ladder = steps_for(env, "line", LINE_STEPS)
    for index, step in enumerate(ladder):
        name = f"{tag}_{step}"
        deck, starts, stop = running_deck(env, band, vctrls, periods, nodeset, name, step, lead)
        text = run_deck(folder, name, deck, check=False)
        bad = log_failure(text)
        if bad and re.search(r"timestep too small", bad, re.I) and index < len(ladder) - 1:
            continue
        if bad or not (Path(folder) / f"{name}.txt").exists():
            raise ExtractionError(f"{name}: {bad or 'no waveform written'}; see {name}.log")
        data = read_wrdata(Path(folder) / f"{name}.txt")
        try:
            return level_delays(data["time"], [data[v] for v in PHASES], starts, stop, periods,
                                env["vdd"] / 2), index
        except LostEdge as error:
            raise LostEdge(f"{name}, band {band}: {error}") from None
    raise ExtractionError(f"{tag} has no step to run at")


def periods_fit(periods, delays, fit=PERIOD_FIT):
    """True when every level's reference period lies within fit of its own D."""
    return all(fit[0] <= p / d <= fit[1] for p, d in zip(periods, delays))


def measured_levels(env, folder, band, plan, guesses, nodeset, tag):
    """Levels and their D, the reference at each level's D, from guessed delays on.

    plan(guesses) gives the run's levels and periods from guesses at plan.levels. A run
    whose periods miss their delays runs again from the delays it measured, and one that
    lost an edge runs again from longer guesses. Returns (levels, delays, runs made again).
    """
    again = 0
    for attempt in range(LINE_ATTEMPTS):
        vctrls, periods = plan(guesses)
        try:
            delays, stalled = run_levels(env, folder, band, vctrls, periods, nodeset, f"{tag}_{attempt}",
                                         plan.lead)
        except LostEdge:
            if attempt == LINE_ATTEMPTS - 1:
                raise
            guesses, again = [PERIOD_LONGER * g for g in guesses], again + 1
            continue
        again += stalled
        if periods_fit(periods, delays):
            return vctrls, delays, again
        measured = dict(zip(vctrls, delays))
        guesses, again = [measured.get(v, g) for v, g in zip(plan.levels, guesses)], again + 1
    raise ExtractionError(f"{tag}: the reference periods never came within {PERIOD_FIT} of D")


class LevelPlan:
    """The levels of one band's run from guessed delays at the sweep's own levels: those levels
    and the Kd pairs of the lock points that the guesses place in the band."""

    lead = LEAD_CYCLES

    def __init__(self, levels, vmid, references, below):
        self.levels, self.vmid, self.references, self.below = list(levels), vmid, references, below

    def __call__(self, guesses):
        return band_levels(self.levels, lock_plan(self.levels, guesses, self.vmid, self.references, self.below),
                           guesses)


class FixedLevels:
    """Given levels, each at its guessed delay as its period."""

    lead = LOCK_LEAD_CYCLES

    def __init__(self, vctrls):
        self.levels = list(vctrls)

    def __call__(self, guesses):
        return list(self.levels), list(guesses)


def band_guess(table, band, levels):
    """Guessed delays of a band at the levels: band 0 from LINE_GUESS, every later band from
    the band before as measured, times LINE_GUESS's step between the two at each level, and
    from band 2 on times the last measured step over the guess's. The band steps of one
    corner lie off the guess's alike (about 0.9 % larger at ss than at tt from band 2 on),
    so the lock pairs placed on the guess land within a millivolt or two."""
    if len(levels) != len(LINE_GUESS[0]) or band >= len(LINE_GUESS):
        raise ExtractionError(f"no guess of band {band} at {len(levels)} levels")
    if band == 0:
        return [1e-9 * d for d in LINE_GUESS[0]]
    rows = dict(table[band - 1])
    guesses = [rows[v] * new / old for v, new, old in zip(levels, LINE_GUESS[band], LINE_GUESS[band - 1])]
    if band >= 2:
        before = dict(table[band - 2])
        guesses = [g * (rows[v] / before[v]) / (old / older)
                   for g, v, old, older in zip(guesses, levels, LINE_GUESS[band - 1], LINE_GUESS[band - 2])]
    return guesses


def guessed_lock_point(levels, delays, period):
    """Vctrl where a band's guessed delays give period: 1/D as a quadratic through the last three
    levels where the period lies among them, else linear in 1/D between levels.

    Between Vmid and 0.45 V 1/D bends, and a straight line in 1/D placed the lock points at tt
    3.5 to 4 mV high where the quadratic missed by 0.6 to 1.8 mV.
    """
    from rimec.line import interpolated_vctrl

    straight = interpolated_vctrl(levels, delays, period)
    upper = levels[-3:]
    if not delays[-1] <= period <= delays[-3]:
        return straight
    fit = np.polyfit(upper, [1 / d for d in delays[-3:]], 2)
    fit[-1] -= 1 / period
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-12 and upper[0] - 1e-9 <= r.real <= upper[-1] + 1e-9]
    return min(roots, key=lambda r: abs(r - straight)) if roots else straight


def lock_plan(levels, delays, vmid, references, below, step=KD_STEP):
    """Lock points that the search gives this band, and their Kd levels, from its delays at levels.

    A reference belongs to the band when its period lies above below, the band before's D at
    Vmid (None for band 0), and at or under the band's own D at Vmid. Returns
    [(fref, vctrl, (low, high))], each level step from the lock point and inside the pump's range.
    """
    from rimec.line import points_around

    middle = delays[levels.index(vmid)]
    plan = []
    for fref in references:
        period = 1 / fref
        if period > middle or (below is not None and period <= below):
            continue
        try:
            vctrl = guessed_lock_point(levels, delays, period)
        except ValueError as error:
            raise ExtractionError(f"no lock point at {fref / 1e9:.2f} GHz: {error}") from None
        low, _, high = points_around(vctrl, WINDOW, step)
        plan.append((fref, vctrl, (low, high)))
    return plan


def band_levels(levels, plan, guesses, spacing=LEVEL_SPACING):
    """The run's levels in rising Vctrl with their reference periods: the sweep's own at their
    guessed delays and each lock point's pair at its period; a pair level within spacing of
    another level is left out."""
    chosen = list(zip(levels, guesses))
    for fref, _, pair in plan:
        for vctrl in pair:
            if all(abs(vctrl - v) > spacing for v, _ in chosen):
                chosen.append((vctrl, 1 / fref))
    chosen.sort()
    return [v for v, _ in chosen], [p for _, p in chosen]


def lock_gains(table, vmid, references=LOCK_REFERENCES, step=KD_STEP, tolerance=LEVEL_SPACING):
    """Each reference's band, lock point and Kd from its band's runs nearest step either side.

    The runs were placed on the band's guessed delays, so each may sit up to tolerance from
    its place. Returns the gains found, and for each lock point whose band has no run within
    tolerance of a side, (fref, band, vctrl, [the places of the missing sides]).
    """
    from rimec.line import interpolated_vctrl, search_band

    bands = sorted(table)
    gains, missing = [], []
    for fref in references:
        period = 1 / fref
        try:
            band = bands[search_band([dict(table[b])[vmid] for b in bands], period)]
            rows = table[band]
            vctrl = interpolated_vctrl([v for v, _ in rows], [d for _, d in rows], period)
        except (ValueError, KeyError) as error:
            raise ExtractionError(f"no lock point at {fref / 1e9:.2f} GHz: {error}") from None
        nearest = [min(rows, key=lambda row: abs(row[0] - place)) for place in (vctrl - step, vctrl + step)]
        lacking = [place for place, row in zip((vctrl - step, vctrl + step), nearest)
                   if abs(row[0] - place) > tolerance]
        if lacking:
            missing.append((fref, band, vctrl, lacking))
            continue
        below, above = nearest
        gains.append({"fref": fref, "band": band, "vctrl": vctrl, "low": below[0], "high": above[0],
                      "kd": (above[1] - below[1]) / (above[0] - below[0])})
    return gains, missing


def added_points(rows, new, keep, spacing=LEVEL_SPACING):
    """A band's points with new ones added; an old point within spacing of a new one goes,
    unless it is one of keep (the sweep's own levels), in which case the new one goes.

    A lock point's pair of new points also takes the place of every old point between them but
    keep, so that the model's slope across the pair is the pair's own Kd. D moves a picosecond or
    two with the reference period and the run a level sits in (at ss in band 1 at 0.346 V, 824.5 ps
    at 833 ps and 826.7 ps at 909 ps), and a point from another run between the pair bent the
    slope there by a fifth.
    """
    kept = [(v, d) for v, d in new if all(abs(v - k) > spacing for k in keep)]
    span = (min(v for v, _ in kept), max(v for v, _ in kept)) if len(kept) == 2 else None
    old = [(v, d) for v, d in rows
           if v in keep or (all(abs(v - n) > spacing for n, _ in kept) and not (span and span[0] < v < span[1]))]
    return sorted(old + kept)


def check_line(points, delays):
    """Each band's delay must fall as Vctrl rises; returns {band: [(vctrl, D), ...]} in rising Vctrl."""
    if len(points) != len(delays) or not points:
        raise ExtractionError(f"{len(points)} line points but {len(delays)} delays")
    table = {}
    for (band, vctrl), delay in zip(points, delays):
        if not (math.isfinite(delay) and delay > 0):
            raise ExtractionError(f"band {band} at {vctrl:.3f} V: delay {delay} is not a positive number")
        table.setdefault(band, []).append((vctrl, delay))
    for band, rows in table.items():
        rows.sort()
        if len(rows) < LINE_MIN_POINTS:
            raise ExtractionError(f"band {band} has {len(rows)} points, the model needs {LINE_MIN_POINTS} or more")
        for (v1, d1), (v2, d2) in zip(rows, rows[1:]):
            if v2 == v1:
                raise ExtractionError(f"band {band} has two points at {v1:.4f} V")
            if not d2 < d1:
                raise ExtractionError(f"band {band}: D rises from {d1 * 1e12:.1f} to {d2 * 1e12:.1f} ps "
                                      f"between {v1:.3f} and {v2:.3f} V")
    return table


def line_sweep(env, folder, levels, nodeset, vmid, bands=BANDS, references=LOCK_REFERENCES):
    """The line table of every band on the running line, each lock point's Kd runs among its band's.

    Each band runs once at the levels and at ±KD_STEP around the lock points that the search
    gives it, placed on its guessed delays. A lock point that lands elsewhere on the measured
    table runs again on its own. Returns (table as check_line gives it, the lock points'
    gains, the count of runs made again).
    """
    if vmid not in levels:
        raise ExtractionError(f"Vmid = {vmid:.4f} V is not among the sweep's levels")
    table, again, below = {}, 0, None
    for band in bands:
        vctrls, delays, more = measured_levels(env, folder, band, LevelPlan(levels, vmid, references, below),
                                               band_guess(table, band, levels), nodeset, f"line_b{band}")
        again += more
        table[band] = list(zip(vctrls, delays))
        check_line([(band, v) for v in vctrls], delays)
        below = dict(table[band])[vmid]

    gains, missing = lock_gains(table, vmid, references)
    for fref, band, vctrl, places in missing:
        places = [min(max(place, WINDOW[0]), WINDOW[1]) for place in places]
        _, delays, more = measured_levels(env, folder, band, FixedLevels(places), [1 / fref] * len(places),
                                          nodeset, f"lock_{fref / 1e9:.1f}ghz")
        again += more + 1
        table[band] = added_points(table[band], list(zip(places, delays)), levels)
    if missing:
        gains, missing = lock_gains(table, vmid, references)
        if missing:
            raise ExtractionError(f"no Kd runs around the lock point at {missing[0][0] / 1e9:.2f} GHz")
    points = sorted((band, v) for band, rows in table.items() for v, _ in rows)
    delays = [dict(table[band])[v] for band, v in points]
    return check_line(points, delays), gains, again


# PUMP
PUMP_SETTLE = 16e-9  # each pump case runs this long from its mode's settled state


def pump_start(env, folder):
    """Vmid, the replica bias's settled nets and one pump's settled nets in each mode, from
    the PFD and pump bench's own settling runs.

    The pump and bias have no reliable operating point at -40 C, so every deck that holds
    them starts from these states with uic.
    """
    pfdcp = bench_module("pfdcp")
    work = Path(folder) / "pfd"
    work.mkdir(parents=True, exist_ok=True)
    settings = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "work": work.resolve(),
                "vdd": env["vdd"], "process": env.get("SIGNOFF_PROCESS", "")}
    try:
        vmid, bias_start = pfdcp.middle_voltage(settings)
        states = pfdcp.pump_states(settings, vmid)
    except SystemExit as stop:
        raise ExtractionError(f"the pump settling runs failed ({stop}); see {work}") from None
    except (TypeError, AttributeError, ValueError) as error:
        raise ExtractionError(f"benches/pfdcp.py no longer offers the settling runs used here: {error}") from None
    for mode in ("idle", "up", "dn", "trim"):
        if mode not in states or not states[mode]:
            raise ExtractionError(f"no settled pump state for mode {mode}")
    return {"settings": settings, "vmid": vmid, "bias_start": bias_start, "states": states, "pfdcp": pfdcp}


# up, dn, en, cal, win; the sink is measured at the levels that the logic drives while it counts
PUMP_MODES = {"up": ("{vdd}", "0", "{vdd}", "0", "0"), "dn": ("0", "{vdd}", "{vdd}", "0", "0"),
              "trim": ("0", "0", "0", "{vdd}", "{vdd}")}


def pump_cases():
    return {"up": ICP_CODES, "dn": ICP_CODES, "trim": (CAL_CODE,)}


def pump_deck(env, start, mode, codes, cf_cell):
    vmid, vdd = start["vmid"], env["vdd"]
    up, dn, en, cal, win = PUMP_MODES[mode]
    state = start["states"][mode]
    deck = head(env, f"rimec pump current, {mode}", "method=gear klu") + bits("trim", codes[0], 5) + [
        "Vdd vdd 0 {vdd}", f"Vline vline 0 {vmid}", "Xbias vline vbn vbp vmid vdd vdd 0 replica_bias",
        f"Vhold hold 0 {vmid}", f"Vup up 0 {up}", f"Vdn dn 0 {dn}", f"Vcal cal 0 {cal}", f"Vwin win 0 {win}",
        f"Ven en 0 {en}",
        f"Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal 0 vmid hold vdd 0 charge_pump CF={cf_cell}",
        f".ic v(vdd)={vdd}", start["bias_start"],
        ".ic " + " ".join(f"v(xpump.{node})={volts:.5f}" for node, volts in sorted(state.items())),
        ".save i(vhold)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for code in codes:
        deck += [f"alter Vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        deck += [f"tran 10p {PUMP_SETTLE:.4e} 0 50p uic", f"wrdata pump_{mode}_{code}.txt i(vhold)", "destroy all"]
    deck += [".endc", ".end"]
    return deck


def held_current(t, i, stop, span=2e-9):
    """Time average of a held source's current over the last span, checked against the span before."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or not np.all(np.isfinite(i)) or len(t) < 3:
        raise ExtractionError("a held current needs matching finite samples")
    if t[-1] < stop - 1e-6 * stop or t[0] > stop - 2 * span:
        raise ExtractionError(f"the run ends at {t[-1]:.4g} s, not at {stop:.4g} s")

    def average(a, b):
        inside = (t > a) & (t < b)
        tk = np.concatenate(([a], t[inside], [b]))
        ik = np.concatenate(([np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]))
        return float(np.sum(0.5 * (ik[1:] + ik[:-1]) * np.diff(tk)) / (b - a))

    last, before = average(stop - span, stop), average(stop - 2 * span, stop - span)
    if abs(last - before) > 0.005 * abs(last) + 1e-9:
        raise ExtractionError(f"the held current moves from {before * 1e6:.3f} to {last * 1e6:.3f} uA; "
                              "the pump has not settled")
    return last


def pump_table(records):
    """Pump currents from the held source's current in each case.

    records maps (code, mode) to the current into the Vctrl holding source (A), positive
    when the pump sources. Returns ({code: (up, dn)}, cal_fraction). An up current that
    sinks or a dn current that sources (swapped or dead halves) fails.
    """
    table = {}
    for code in ICP_CODES:
        if (code, "up") not in records or (code, "dn") not in records:
            raise ExtractionError(f"pump code {code}: up or dn current missing")
        up, dn = records[(code, "up")], -records[(code, "dn")]
        for name, value in (("up", up), ("dn", dn)):
            if not (math.isfinite(value) and value > 1e-7):
                raise ExtractionError(f"pump code {code}: {name} current {value * 1e6:.3f} uA has the wrong sign "
                                      f"or is missing")
        table[code] = (up, dn)
    for low, high in zip(ICP_CODES, ICP_CODES[1:]):
        if not (table[high][0] > table[low][0] and table[high][1] > table[low][1]):
            raise ExtractionError(f"pump current does not rise from code {low} to code {high}")
    if (CAL_CODE, "trim") not in records:
        raise ExtractionError("calibration current missing")
    cal = -records[(CAL_CODE, "trim")]
    fraction = cal / table[CAL_CODE][1]
    if not 0 < fraction < 1:
        raise ExtractionError(f"calibration sink over dn current is {fraction:.4f}, outside (0, 1)")
    return table, fraction


def pump_currents(env, folder, start, cf_cell):
    records = {}
    for mode, codes in pump_cases().items():
        run_deck(folder, f"pump_{mode}", pump_deck(env, start, mode, codes, cf_cell))
        for code in codes:
            data = read_wrdata(Path(folder) / f"pump_{mode}_{code}.txt")
            try:
                records[(code, mode)] = held_current(data["time"], data["i(vhold)"], PUMP_SETTLE)
            except ExtractionError as error:
                raise ExtractionError(f"pump code {code}, {mode}: {error}") from None
    return pump_table(records)


# CALIBRATION WINDOWS
CAL_WIDTHS = (105e-12, 155e-12)  # t0 to t1 at lock, 1.2 and 0.8 GHz
CAL_PERIOD = 1.0e-9
CAL_START = 1.0e-9               # first window, after the drivers settle from uic
CAL_REPEAT = 3                   # windows of each width, the last one measured
CAL_STEPS = ("4p", "2p")
CAL_WINDOW_CODE = 16             # the trim counts its windows at the mid code


def cal_schedule(widths, period, start, repeat):
    """Window openings (rise, fall) and the measured cycles' starts.

    Each width opens repeat windows a period apart, the last one measured; a last
    cycle with no window measures the pump's idle charge. Returns (windows, starts of
    the measured cycles, one per width and then the idle one, each a period long).
    """
    windows, measured = [], []
    for index, width in enumerate(widths):
        for k in range(repeat):
            at = start + (index * repeat + k) * period
            windows.append((at, at + width))
        measured.append(windows[-1][0] - 0.2 * period)
    measured.append(measured[-1] + period)
    return windows, measured


def window_charge_ratio(widths, charges, idle, current):
    """Charge per calibration window over the DC sink current times the window's width.

    charges are the net charges into Vctrl of the measured cycles (negative, the sink
    pulls), idle that of a cycle with no window. Returns one ratio per width.
    """
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.ndim != 1 or widths.shape != charges.shape or len(widths) < 2 \
            or not np.all(np.isfinite(charges)) or not math.isfinite(idle):
        raise ExtractionError("calibration windows need one finite charge per width, two widths or more")
    if not np.all(widths > 0) or not (math.isfinite(current) and current > 0):
        raise ExtractionError("calibration widths and the sink current must be positive")
    ratios = (idle - charges) / (current * widths)
    if not np.all(ratios > 0):
        raise ExtractionError("a calibration window did not pull charge from Vctrl")
    return [float(r) for r in ratios]


def cal_deck(env, start, cf_cell, step):
    """Pump at the trim's counting code with Vctrl held, en low and cal high, win opened by a logic driver."""
    vmid, vdd = start["vmid"], env["vdd"]
    windows, measured = cal_schedule(CAL_WIDTHS, CAL_PERIOD, CAL_START, CAL_REPEAT)
    points = [(0.0, 0.0)]
    for rise, fall in windows:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    stop = measured[-1] + CAL_PERIOD
    deck = head(env, "rimec calibration window charge", "method=gear klu") + bits("trim", CAL_WINDOW_CODE, 5) + [
        "Vdd vdd 0 {vdd}", f"Vline vline 0 {vmid}", "Xbias vline vbn vbp vmid vdd vdd 0 replica_bias",
        f"Vhold hold 0 {vmid}", "Vup up 0 0", "Vdn dn 0 0", "Vcal cal 0 {vdd}", "Ven en 0 0",
        "Vwin win_src 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")",
        "Rwin win_src win_in {1k*res_scale}",
        "Xwin1 0 vdd win_in win_b INVx1_ASAP7_75t_R", "Xwin2 0 vdd win_b win INVx1_ASAP7_75t_R",
        f"Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal 0 vmid hold vdd 0 charge_pump CF={cf_cell}",
        f".ic v(vdd)={vdd} v(win)=0 v(win_b)={vdd}", start["bias_start"],
        ".ic " + " ".join(f"v(xpump.{node})={volts:.5f}" for node, volts in sorted(start["states"]["trim"].items())),
        ".save i(vhold) v(win)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"tran {FIRST_STEP} {stop:.6e} 0 {step} uic", "wrdata cal_window.txt v(win) i(vhold)", ".endc", ".end"]
    return deck, measured


def cal_window_gain(env, folder, start, cf_cell, cal_current, log=print):
    """Calibration sink's charge per window of the trim over its DC current times the width."""
    from rimec import pump as charge_measures

    measured = []

    def deck(step):
        lines, starts = cal_deck(env, start, cf_cell, step)
        measured[:] = starts
        return lines

    run_stepped(folder, "cal_window", deck, CAL_STEPS)
    data = read_wrdata(Path(folder) / "cal_window.txt")
    t, i, win = data["time"], data["i(vhold)"], data["v(win)"]
    opened = crossings(t, win, env["vdd"] / 2, "rise")
    opened = opened[opened > 0.5 * CAL_START]
    if len(opened) != len(CAL_WIDTHS) * CAL_REPEAT:
        raise ExtractionError(f"win opened {len(opened)} times, {len(CAL_WIDTHS) * CAL_REPEAT} expected")
    try:
        charges = [charge_measures.charge(t, i, at, at + CAL_PERIOD) for at in measured]
    except ValueError as error:
        raise ExtractionError(f"calibration windows: {error}") from None
    ratios = window_charge_ratio(CAL_WIDTHS, charges[:-1], charges[-1], cal_current)
    log(f"calibration windows at code {CAL_WINDOW_CODE}: "
        + ", ".join(f"{w * 1e12:.0f} ps {q * 1e15:+.4f} fC" for w, q in zip(CAL_WIDTHS, charges))
        + f", idle {charges[-1] * 1e15:+.4f} fC; charge over DC " + ", ".join(f"{r:.4f}" for r in ratios))
    return float(np.mean(ratios))


def filter_capacitor(cap_scale):
    """C_f as the core sets it on the pump: (the cell's CF text, farads at the corner)."""
    core = re.sub(r"\n\+", " ", (ROOT / "core" / "rimec_core.sp").read_text())
    found = re.search(r"(?im)^xpump\s.*\bcharge_pump\b.*?\bcf\s*=\s*(\d+(?:\.\d+)?)f\b", core)
    if not found:
        raise ExtractionError("the core gives the pump no CF in femtofarads")
    return f"{found[1]}f", float(found[1]) * 1e-15 * cap_scale


# TIME CONSTANTS
def time_constant(t, v, start, stop, settled=0.2):
    """Time from start until v is within 1/e of its change over [start, stop].

    The final value is the mean over the last `settled` fraction of the span, which must
    hold within 2 % of the change, or the response has not settled.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise ExtractionError("a step response needs matching finite samples")
    if stop > t[-1] and stop - t[-1] <= 1e-6 * (stop - start):
        stop = t[-1]  # the run ends within rounding of its stop time
    if not (t[0] <= start < stop <= t[-1]):
        raise ExtractionError(f"span {start:.4g} to {stop:.4g} s lies outside the samples")
    inside = (t >= start) & (t <= stop)
    tk, vk = t[inside], v[inside]
    initial = float(np.interp(start, t, v))
    tail = tk >= stop - settled * (stop - start)
    if np.count_nonzero(tail) < 2:
        raise ExtractionError("too few samples in the settled tail")
    final = float(np.mean(vk[tail]))
    change = final - initial
    if not abs(change) > 1e-9 * (abs(initial) + abs(final)):
        raise ExtractionError("the response does not move")
    if np.ptp(vk[tail]) > 0.02 * abs(change):
        raise ExtractionError(f"the response has not settled by {stop:.4g} s")
    remaining = (final - vk) / change
    below = np.nonzero(remaining <= math.exp(-1))[0]
    if not len(below) or below[0] == 0:
        raise ExtractionError("the response steps at once or never reaches 1/e of its change")
    k = below[0]
    fraction = (remaining[k - 1] - math.exp(-1)) / (remaining[k - 1] - remaining[k])
    return float(tk[k - 1] + fraction * (tk[k] - tk[k - 1]) - start)


def bias_tau(env, folder, vmid, nodeset):
    """Replica-bias pole from a Vctrl step up and back, vbn and vbp with the line as their load."""
    up, down, stop = 0.2e-9, 1.6e-9, 3.0e-9
    high = vmid + BIAS_STEP
    deck = head(env, "rimec replica bias step") + line_circuit(env, 3, vmid)
    # the reference is held, so no edge runs through the line
    deck = [line for line in deck if not line.startswith(("Vctrl ", "Vref "))] + ["Vref refsrc 0 0"]
    deck += [f"Vctrl vctrl 0 pwl(0 {vmid:.6f} {up:.4e} {vmid:.6f} {up + 10e-12:.4e} {high:.6f} "
             f"{down:.4e} {high:.6f} {down + 10e-12:.4e} {vmid:.6f})"]
    deck += [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodeset.items())
             if node.startswith(("xline.", "xbias.", "xrefbuf."))]
    deck += [".save v(vbn) v(vbp)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             "TRAN", "wrdata bias.txt v(vbn) v(vbp)", ".endc", ".end"]
    run_stepped(folder, "bias", lambda step: [f"tran 1p {stop:.4e} 0 {step}" if line == "TRAN" else line
                                              for line in deck], BIAS_STEPS)
    data = read_wrdata(Path(folder) / "bias.txt")
    taus = [time_constant(data["time"], data[node], start, end)
            for node in ("v(vbn)", "v(vbp)") for start, end in ((up, down), (down, stop))]
    return worst(taus)


def preset_tau(env, folder, cf_cell, start):
    """Vmid preset on C_f, pump off, from each end of the pump's range; the slower one.

    The run starts from uic with the bias and pump at their settled idle state, Vctrl at
    the end of the range.
    """
    stop = 150e-9
    taus = []
    idle = " ".join(f"v(xpump.{node})={volts:.5f}" for node, volts in sorted(start["states"]["idle"].items()))
    for name, level in (("preset_low", WINDOW[0]), ("preset_high", WINDOW[1])):
        deck = head(env, "rimec Vmid preset on the loop filter", "method=gear") + bits("trim", CAL_CODE, 5) + [
            "Vdd vdd 0 {vdd}", "Vup up 0 0", "Vdn dn 0 0", "Vwin win 0 0", "Ven en 0 0", "Vcal cal 0 0",
            "Vpreset preset 0 {vdd}", "Vrst rst_n 0 {vdd}",
            "Xbias vctrl vbn vbp vmid rst_n vdd 0 replica_bias",
            f"Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd 0 charge_pump CF={cf_cell}",
            f".ic v(vdd)={env['vdd']}", start["bias_start"], f".ic {idle}", f".ic v(vctrl)={level}",
            ".save v(vctrl)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"tran 0.1n {stop:.4e} 0 0.1n uic", f"wrdata {name}.txt v(vctrl)", ".endc", ".end"]
        run_deck(folder, name, deck)
        data = read_wrdata(Path(folder) / f"{name}.txt")
        # a uic run writes its first point one step in
        taus.append(time_constant(data["time"], data["v(vctrl)"], data["time"][0], stop))
    return worst(taus)


# WINDOW COMPARATORS
def window_thresholds(t, vctrl, lo, hi, level, turn):
    """Thresholds of the two comparators from a ramp up to turn and back down.

    lo falls and hi rises on the way up, hi falls and lo rises on the way down; each
    threshold is the mean of its two trips, which cancels the comparator's delay and
    hysteresis. Each flag must switch exactly once each way.
    """
    t = np.asarray(t, dtype=float)

    def once(v, edge, up):
        times = crossings(t, v, level, edge)
        times = times[times < turn] if up else times[times > turn]
        if len(times) != 1:
            raise ExtractionError(f"a window flag switched {len(times)} times on the {'rising' if up else 'falling'} "
                                  "ramp, expected once")
        return float(np.interp(times[0], t, vctrl))

    lo_v = 0.5 * (once(lo, "fall", True) + once(lo, "rise", False))
    hi_v = 0.5 * (once(hi, "rise", True) + once(hi, "fall", False))
    if not lo_v < hi_v:
        raise ExtractionError(f"window_lo {lo_v:.4f} V is not below window_hi {hi_v:.4f} V")
    return lo_v, hi_v


def window(env, folder):
    rise, hold = WINDOW_RAMP, WINDOW_HOLD
    stop = 2 * rise + 2 * hold
    deck = head(env, "rimec vctrl window trip points", "method=trap rshunt=1e12") + [
        "Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 pwl(0 0.15 {hold:.4e} 0.15 {hold + rise:.4e} 0.55 {hold * 2 + rise:.4e} 0.55 "
        f"{stop:.4e} 0.15)",
        "Xwindow vctrl lo hi vdd 0 vctrl_window",
        "Xload_lo 0 vdd lo load_lo INVx1_ASAP7_75t_R",
        "Xload_hi 0 vdd hi load_hi INVx1_ASAP7_75t_R",
        ".save v(vctrl) v(lo) v(hi)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "TRAN", "wrdata window.txt v(vctrl) v(lo) v(hi)", ".endc", ".end"]
    # the comparators stall Newton at their edges with longer steps (50 ps stalled at 1 mV/ns)
    for step in WINDOW_STEPS:
        text = run_deck(folder, "window", [f"tran 0.5n {stop:.4e} 0 {step}" if line == "TRAN" else line
                                           for line in deck], check=False)
        bad = log_failure(text)
        if not bad:
            break
        if not re.search(r"timestep too small", bad, re.I) or step == WINDOW_STEPS[-1]:
            raise ExtractionError(f"ngspice run window failed: {bad}; see window.log")
    data = read_wrdata(Path(folder) / "window.txt")
    return window_thresholds(data["time"], data["v(vctrl)"], data["v(lo)"], data["v(hi)"], env["vdd"] / 2,
                             hold * 1.5 + rise)


# PFD
PFD_PERIOD = 833.33e-12  # the PFD and pump bench's 1.2 GHz end


# PULSED CHARGE
PULSE_ERRORS_PS = (-20.0, 20.0)  # added to the offset run's own errors for the pump's charge per error


def pulse_gain_ratio(errors, charges, up, dn):
    """Charge per second of phase error over the pump's DC current.

    errors (s, fb late positive) and charges (C per cycle, into Vctrl) come from the
    PFD and pump run; up and dn are the DC currents at the same code. Returns (ratio
    from a straight line through every point, ratio from the inner pair, ratio from
    the outer pair). The net charge must grow with the fb delay, and at least two
    errors of each sign are needed.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or not np.all(np.isfinite(charges)) \
            or not np.all(np.isfinite(errors)):
        raise ExtractionError("pulsed charge needs one finite charge per error")
    if np.count_nonzero(errors < 0) < 2 or np.count_nonzero(errors > 0) < 2:
        raise ExtractionError("pulsed charge needs two or more errors either side of zero")
    if not (math.isfinite(up) and math.isfinite(dn) and up > 0 and dn > 0):
        raise ExtractionError(f"pump currents {up} and {dn} A are not both positive")
    mean = 0.5 * (up + dn)
    slope = float(np.polyfit(errors, charges, 1)[0])
    if not slope > 0:
        raise ExtractionError("net charge does not grow with the fb delay (swapped up and dn?)")
    order = np.argsort(np.abs(errors))
    negative = [k for k in order if errors[k] < 0]
    positive = [k for k in order if errors[k] > 0]

    def pair(a, b):
        return (charges[b] - charges[a]) / (errors[b] - errors[a]) / mean

    return slope / mean, float(pair(negative[0], positive[0])), float(pair(negative[-1], positive[-1]))


class ChargeRecorder:
    """Stands in for the charge measures of one copy of the PFD bench and keeps what
    its zero-charge fit was given."""

    def __init__(self, measures):
        self.measures = measures
        self.fits = []

    def __getattr__(self, name):
        return getattr(self.measures, name)

    def zero_charge_offset(self, offsets, charges):
        self.fits.append((list(offsets), list(charges)))
        return self.measures.zero_charge_offset(offsets, charges)


def pfd_figures(env, start, currents, log=print):
    """Up/dn overlap, input offset at zero net charge and the pump's pulsed charge per
    error, from the PFD and pump bench's own offset run.

    The run is this extraction's own copy of the bench, with PULSE_ERRORS_PS added to
    its errors: ref and fb through delay cells, the arm through a logic driver, the pump
    at code 16 into a held Vctrl whose current is integrated over each cycle, and the
    sampler's window stages on up and dn. The offset is fitted over the bench's own
    errors alone, as in the bench; the pulsed gain over every error but zero.
    """
    from rimec import pump as charge_measures

    pfdcp = start["pfdcp"]
    try:
        own = [float(error) for error in pfdcp.OFFSETS_PS]
        code = pfdcp.MID_CODE
        pfdcp.OFFSET_STEPS = steps_for(env, "pfd", PFD_STEPS)
        pfdcp.OFFSETS_PS = own + list(PULSE_ERRORS_PS)
        recorder = pfdcp.measure = ChargeRecorder(pfdcp.measure)
        figures, _, _ = pfdcp.offset_search(start["settings"], start["vmid"], start["states"]["idle"], PFD_PERIOD,
                                            start["bias_start"])
    except SystemExit as stop:
        raise ExtractionError(f"the PFD and pump run failed ({stop}); see {start['settings']['work']}") from None
    except (TypeError, AttributeError, ValueError) as error:
        raise ExtractionError(f"benches/pfdcp.py no longer offers the offset search used here: {error}") from None
    if len(recorder.fits) != 1 or len(recorder.fits[0][0]) != len(own) + len(PULSE_ERRORS_PS):
        raise ExtractionError("the offset run did not fit its charges once over every error")
    errors, charges = recorder.fits[0]
    if 0.0 not in own or code not in currents:
        raise ExtractionError(f"the offset run has no zero error or no DC pump current at its code {code}")
    try:
        offset, _ = charge_measures.zero_charge_offset(errors[:len(own)], charges[:len(own)])
    except ValueError as error:
        raise ExtractionError(f"offset run: {error}") from None
    pulsed = [(e, q) for e, q in zip(errors, charges) if e != 0.0]
    gain, inner, outer = pulse_gain_ratio([e for e, _ in pulsed], [q for _, q in pulsed], *currents[code])
    log(f"pulsed charge at code {code}: "
        + ", ".join(f"{e * 1e12:+.0f} ps {q * 1e15:+.4f} fC" for e, q in sorted(pulsed))
        + f"; dQ/de over Icp {gain:.4f} (inner pair {inner:.4f}, outer pair {outer:.4f})")
    overlap, _ = pfd_pair(figures)
    if not math.isfinite(offset):
        raise ExtractionError("the PFD offset is not a number")
    return overlap, offset, gain


def pfd_pair(figures):
    """(overlap, offset) in seconds from the PFD bench's figures in ps."""
    try:
        overlap, offset = figures["pfd_overlap_ps"] * 1e-12, figures["pfd_offset_ps"] * 1e-12
    except KeyError as missing:
        raise ExtractionError(f"the PFD run gave no {missing}") from None
    if not (math.isfinite(overlap) and overlap > 0):
        raise ExtractionError(f"up/dn overlap {overlap} s is not positive")
    if not math.isfinite(offset):
        raise ExtractionError("the PFD offset is not a number")
    return overlap, offset


# PHASE SAMPLER
def window_edges(decide_pair, inner, outer, tolerance):
    """Both edges of the fine lock window by bisection, in ps.

    decide_pair(negative, positive) runs one case of each error and returns (dnl at the
    negative one, upl at the positive one). Returns (dnl edge, upl edge), the middle of
    each last bracket, the dnl edge negative. An edge outside [inner, outer] leaves every
    decision of its side alike and fails.
    """
    if not 0 <= inner < outer or not tolerance > 0:
        raise ValueError("need 0 <= inner < outer and a positive tolerance")
    brackets = [[inner, outer], [inner, outer]]
    seen = [set(), set()]
    while max(high - low for low, high in brackets) > tolerance:
        middles = [0.5 * (low + high) for low, high in brackets]
        hits = decide_pair(-middles[0], middles[1])
        for side in range(2):
            seen[side].add(bool(hits[side]))
            brackets[side][1 if hits[side] else 0] = middles[side]
    for side, name in enumerate(("dnl", "upl")):
        if len(seen[side]) < 2:
            raise ExtractionError(f"the {name} edge is not between {inner} and {outer} ps")
    return -0.5 * sum(brackets[0]), 0.5 * sum(brackets[1])


SAMPLER_PERIOD = 833.33e-12  # 1.2 GHz
SAMPLER_FALL = 200e-12       # first falling t0 edge, after the flip-flops have settled from uic
SAMPLER_START = SAMPLER_FALL + SAMPLER_PERIOD / 2  # first rising t0 edge, the first case
SAMPLER_READ = 0.25          # fraction of a period after a t0 edge at which the flags are read
EDGE = 25e-12


def sampler_deck(env, negative, positive, settled, mid_code=CAL_CODE, step="1p"):
    """PFD, pump and phase sampler as in the core, t0 and t8 from sources through taps.

    t0 and t8 start high and fall together at SAMPLER_FALL, which arms the PFD, so cycle 0
    already runs t8 early by negative ps and cycle 1 late by positive ps. The taps t1 to t7
    only feed the pattern flops, which the window does not read, so they are held at the
    levels they have at a t0 edge in lock. Replica bias and pump start from their settled
    idle state at Vmid (settled, from pump_start), since a uic start from zero stalls at -40 C.
    """
    period, start = SAMPLER_PERIOD, SAMPLER_START
    vdd = env["vdd"]

    def phase(errors):
        points = [(0.0, vdd), (SAMPLER_FALL, vdd), (SAMPLER_FALL + EDGE, 0.0)]
        for n, error in enumerate(errors):
            rise = start + n * period + error * 1e-12
            points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
        return "pwl(" + " ".join(f"{t:.9e} {v:g}" for t, v in points) + ")"

    deck = head(env, "rimec fine lock window edges") + [
        "Vdd vdd 0 {vdd}",
        f"Vph0 ph0 0 {phase((0.0, 0.0, 0.0, 0.0))}",
        f"Vph8 ph8 0 {phase((negative, positive, 0.0, 0.0))}",
        "Rph0 ph0 phi0 {1k*res_scale}",
        "Rph8 ph8 phi8 {1k*res_scale}",
        "* main and second taps as in the line, with the core's stand-ins for the missing pins",
        "Xtap0 phi0 t0 vdd 0 tap", "Xsec0 phi0 s0 vdd 0 tap",
        "Xtap8 phi8 t8 vdd 0 tap", "Xsec8 phi8 s8 vdd 0 tap", "Cdummy8 s8 0 {6f*cap_scale}",
        "Xcombiner0 t0 nc_comb vdd 0 tap", "Xdummy0 t0 nc0 vdd 0 tap", "Xdummy8 t8 nc8 vdd 0 tap",
        "Xpfd t0 t8 arm up dn vdd 0 pfd",
        "* arm is high from the start; the PFD takes it on the first falling edge of t0",
        "Varm arm_src 0 {vdd}",
        "Rarm arm_src arm_in {1k*res_scale}",
        "Xarm1 0 vdd arm_in arm_b INVx1_ASAP7_75t_R", "Xarm2 0 vdd arm_b arm INVx1_ASAP7_75t_R",
        "* the pump at its running levels, Vctrl held, as the load of up and dn",
        "Ven en 0 {vdd}", "Vcal cal 0 0", "Vpreset preset 0 0", "Vwin win 0 0",
        f"Vhold vctrl 0 {settled['vmid']:.5f}",
        "Xbias vctrl vbn vbp vmid vdd vdd 0 replica_bias",
        "Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd 0 charge_pump "
        f"CF={filter_capacitor(env['cap_scale'])[0]}"]
    deck += bits("trim", mid_code, 5)
    deck += [f"Vt{k} t{k} 0 {'{vdd}' if k >= 5 else 0}" for k in range(1, 8)]
    deck += ["Xsampler s0 t1 t2 t3 t4 t5 t6 t7 t8 up dn smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl vdd 0 "
             "phase_sampler",
             "Xload_upl 0 vdd upl in_upl INVx1_ASAP7_75t_R", "Xload_dnl 0 vdd dnl in_dnl INVx1_ASAP7_75t_R",
             f".ic v(vdd)={vdd} v(up)=0 v(dn)=0",
             settled["bias_start"],
             ".ic " + " ".join(f"v(xpump.{node})={volts:.5f}" for node, volts in sorted(settled["states"]["idle"].items())),
             ".save v(s0) v(upl) v(dnl)", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"tran {FIRST_STEP} {start + (2 + SAMPLER_READ + 0.1) * period:.9e} 0 {step} uic",
             "wrdata sampler.txt v(s0) v(upl) v(dnl)", ".endc", ".end"]
    return deck


def sampler_flags(t, s0, dnl, upl, vdd):
    """(dnl after the case of cycle 0, upl after the case of cycle 1), each read a quarter
    period after the t0 edge that re-times it."""
    from rimec.edges import levels_at, read_times

    clock = crossings(t, s0, vdd / 2, "rise")
    at = read_times(clock, [SAMPLER_START + n * SAMPLER_PERIOD for n in (1, 2)], SAMPLER_PERIOD, SAMPLER_READ)
    flags = levels_at(t, dnl, at[:1], vdd)[0], levels_at(t, upl, at[1:], vdd)[0]
    if None in flags:
        raise ExtractionError("dnl or upl is not at a clean level when read")
    return flags[0] == 1, flags[1] == 1


def sampler_edges(env, folder, start):
    """Phase errors at which dnl and upl assert, on the real PFD, pump and sampler."""
    runs = [0]

    def decide_pair(negative, positive):
        runs[0] += 1
        run_stepped(folder, f"sampler{runs[0]}",
                    lambda step: sampler_deck(env, negative, positive, start, step=step),
                    steps_for(env, "sampler", SAMPLER_STEPS))
        waves = read_wrdata(Path(folder) / "sampler.txt")
        return sampler_flags(waves["time"], waves["v(s0)"], waves["v(dnl)"], waves["v(upl)"], env["vdd"])

    dnl, upl = window_edges(decide_pair, SAMPLER_RANGE[0], SAMPLER_RANGE[1], SAMPLER_TOLERANCE)
    return dnl * 1e-12, upl * 1e-12


# COMBINER
def combiner_deck(bench, env, stop):
    """The combiner bench's deck as lines, the index of its one tran line, and that line's stop."""
    deck = bench.deck(env, stop).rstrip("\n").split("\n")
    found = [index for index, line in enumerate(deck) if re.match(rf"tran {bench.STEP} \S+ 0 {bench.STEP}( uic)?$", line)]
    if len(found) != 1:
        raise ExtractionError(f"the combiner bench's deck no longer has its one tran line at its {bench.STEP} step")
    return deck, found, deck[found[0]].split()[2]


def combiner(env, folder):
    """Set less reset delay of the combiner, worst of its products, and the output buffer's rising
    and falling delays, mean of the products, on the combiner bench's deck."""
    bench = bench_module("combiner")
    from rimec.edges import COMBINER_NETS, combiner_figures, combiner_products

    first = bench.START + bench.SETTLED * bench.PERIOD
    deck, found, stop = combiner_deck(bench, env, first + 1.25 * bench.PERIOD)

    start = " uic" if deck[found[0]].endswith(" uic") else ""

    def stepped(step):
        return deck[:found[0]] + [f"tran 1p {stop} 0 {step}{start}"] + deck[found[0] + 1:]

    run_stepped(folder, "combiner", stepped, COMBINER_STEPS)
    waves = read_wrdata(Path(folder) / "combiner.txt")
    t, half = waves["time"], env["vdd"] / 2
    rises = {net: crossings(t, waves[f"v({net})"], half, "rise") for net in COMBINER_NETS}
    falls = {net: crossings(t, waves[f"v({net})"], half, "fall") for net in COMBINER_NETS}
    products = combiner_products(rises, falls, first, bench.PERIOD)
    buffer_rise = float(np.mean([product["buffer_rise"] for product in products]))
    buffer_fall = float(np.mean([product["buffer_fall"] for product in products]))
    if not (buffer_rise > 0 and buffer_fall > 0):
        raise ExtractionError(f"output buffer delays {buffer_rise:.3e} and {buffer_fall:.3e} s are not positive")
    return combiner_figures(products)["combiner_skew"], buffer_rise, buffer_fall


# REFERENCE MONITOR
REFMON_PERIOD = 1.25e-9  # 0.8 GHz, the longest gap between edges in use
REFMON_EDGES = 6         # t0 edges after reset release before the stop


def refmon_trip_time(t, t0, lost, vdd, stop_at):
    """Time from the last t0 rise before stop_at to the first ref_lost rise after it."""
    rises = crossings(t, t0, vdd / 2, "rise")
    rises = rises[rises < stop_at]
    if not len(rises):
        raise ExtractionError("t0 never rose before the reference stopped")
    trips = crossings(t, lost, vdd / 2, "rise")
    if len(trips[trips < stop_at]):
        raise ExtractionError("ref_lost rose while the reference ran")
    trips = trips[trips >= stop_at]
    if not len(trips):
        raise ExtractionError("ref_lost never rose after the reference stopped")
    return float(trips[0] - rises[-1])


def refmon_trip(env, folder):
    """ref_monitor on φ0's second tap, the reference stopped high and stopped low; the slower trip."""
    period, start, vdd = REFMON_PERIOD, 2.0e-9, env["vdd"]
    stop_high = start + REFMON_EDGES * period + 0.25 * period  # while high
    stop_low = start + REFMON_EDGES * period + 0.75 * period   # while low
    deck = head(env, "rimec reference monitor trip") + ["Vdd vdd 0 {vdd}"]
    for name, stop_at, level in (("high", stop_high, vdd), ("low", stop_low, 0.0)):
        points = [(0.0, 0.0)]
        for n in range(REFMON_EDGES + 1):
            rise = start + n * period
            for at, volts in ((rise, vdd), (rise + period / 2, 0.0)):
                if at < stop_at:
                    points += [(at, vdd - volts), (at + EDGE, volts)]
        deck += [f"V{name} ph_{name} 0 pwl(" + " ".join(f"{t:.9e} {v:g}" for t, v in points) + ")",
                 f"R{name} ph_{name} phi_{name} {{1k*res_scale}}",
                 f"Xsec_{name} phi_{name} t0_{name} vdd 0 tap",
                 f"Xmon_{name} t0_{name} rst_n lost_{name} vdd 0 ref_monitor",
                 f"Xload_{name} 0 vdd lost_{name} in_{name} INVx1_ASAP7_75t_R"]
    end = stop_low + 12e-9
    deck += ["Vrst rst_src 0 pwl(0 0 1n 0 1.025n {vdd})", "Rrst rst_src rst_n {1k*res_scale}",
             # kit gates have no operating point at -40 C, so the run starts from uic
             f".ic v(vdd)={vdd} v(rst_n)=0 v(lost_high)=0 v(lost_low)=0",
             ".save v(t0_high) v(t0_low) v(lost_high) v(lost_low)",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             "TRAN", "wrdata refmon.txt v(t0_high) v(t0_low) v(lost_high) v(lost_low)",
             ".endc", ".end"]
    run_stepped(folder, "refmon", lambda step: [f"tran {FIRST_STEP} {end:.9e} 0 {step} uic" if line == "TRAN"
                                                else line for line in deck], steps_for(env, "refmon", REFMON_STEPS))
    data = read_wrdata(Path(folder) / "refmon.txt")
    return max(refmon_trip_time(data["time"], data["v(t0_high)"], data["v(lost_high)"], vdd, stop_high),
               refmon_trip_time(data["time"], data["v(t0_low)"], data["v(lost_low)"], vdd, stop_low))


# PARAMETER FILE
def format_params(params, keys=KEYS):
    missing = [key for key in keys if key not in params]
    if missing:
        raise ExtractionError(f"parameters missing: {', '.join(missing)}")
    lines = [f"vdd            {params['vdd']:.6g}"]
    marks = {}
    for gain in params.get("line_gains", []):
        for side in ("low", "high"):
            marks[(gain["band"], gain[side])] = f"  # Kd run of the {gain['fref'] / 1e9:.1f} GHz lock point"
    for band in sorted(params["line"]):
        for vctrl, delay in params["line"][band]:
            lines.append(f"line           {band} {vctrl:.6f} {delay:.6e}{marks.get((band, vctrl), '')}")
    for code in sorted(params["icp"]):
        up, dn = params["icp"][code]
        lines.append(f"icp            {code} {up:.6e} {dn:.6e}")
    for key in [key for key in keys if key not in ("vdd", "line", "icp")]:
        value = params[key]
        if not math.isfinite(value):
            raise ExtractionError(f"{key} is not a number")
        lines.append(f"{key:<14} {value:.6e}")
    return "\n".join(lines) + "\n"


def read_params(path, keys=KEYS):
    """The parameter file back as a dict like extract()'s; anything unparsed fails.

    With every key, as the model bench writes it, every band must be there too.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read ({error})") from None
    params = {"line": {}, "icp": {}}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, words = line[0], line[1:]
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ExtractionError(f"{path}:{number}: unparsed line {raw.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ExtractionError(f"{path}:{number}: NaN or inf in {raw.strip()!r}")
        if key == "line" and len(values) == 3 and values[0] == int(values[0]):
            params["line"].setdefault(int(values[0]), []).append((values[1], values[2]))
        elif key == "icp" and len(values) == 3 and values[0] == int(values[0]):
            params["icp"][int(values[0])] = (values[1], values[2])
        elif key in keys and key not in ("line", "icp") and len(values) == 1:
            if key in params:
                raise ExtractionError(f"{path}:{number}: {key} given twice")
            params[key] = values[0]
        else:
            raise ExtractionError(f"{path}:{number}: unparsed line {raw.strip()!r}")
    missing = [key for key in keys if key not in params or params[key] == {}]
    if missing:
        raise ExtractionError(f"{path}: missing {', '.join(missing)}")
    if set(keys) == set(KEYS) and sorted(params["line"]) != list(BANDS):
        raise ExtractionError(f"{path}: line records for bands {sorted(params['line'])}, all of {list(BANDS)} needed")
    check_line([(band, v) for band, rows in params["line"].items() for v, _ in rows],
               [d for rows in params["line"].values() for _, d in rows])
    return params


# EXTRACTION
def extract(env, folder, log=print):
    """Runs the block simulations at the corner and writes model_params.txt in folder.

    Returns (params, path, seconds per block).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seconds = {}
    params = {"vdd": env["vdd"]}

    def timed(name, function, *arguments):
        started = time.monotonic()
        result = function(*arguments)
        seconds[name] = time.monotonic() - started
        log(f"block {name}: {seconds[name]:.1f} s")
        return result

    cf_cell, params["cf"] = filter_capacitor(env["cap_scale"])
    nodes = timed("line_op", line_start, env, folder)
    params["vmid"] = vmid = nodes["vmid"]
    start = timed("pump_start", pump_start, env, folder)
    params["icp"], params["cal_fraction"] = timed("pump", pump_currents, env, folder, start, cf_cell)
    params["cal_window_gain"] = timed("cal_window", cal_window_gain, env, folder, start, cf_cell,
                                      params["cal_fraction"] * params["icp"][CAL_WINDOW_CODE][1], log)
    params["window_lo"], params["window_hi"] = timed("window", window, env, folder)
    params["bias_tau"] = timed("bias", bias_tau, env, folder, vmid, nodes)
    params["preset_tau"] = timed("preset", preset_tau, env, folder, cf_cell, start)
    params["combiner_skew"], params["buffer_rise"], params["buffer_fall"] = timed("combiner", combiner, env, folder)
    params["pfd_overlap"], params["pfd_offset"], params["pump_pulse_gain"] = timed(
        "pfd", pfd_figures, env, start, params["icp"], log)
    params["refmon_trip"] = timed("refmon", refmon_trip, env, folder)
    params["sampler_dnl"], params["sampler_upl"] = timed("sampler", sampler_edges, env, folder, start)
    params["line"], params["line_gains"], retried = timed("line", line_sweep, env, folder,
                                                          line_levels(vmid), nodes, vmid)
    seconds["line_retried_points"] = retried
    keys, path = KEYS, folder / "model_params.txt"
    path.write_text(format_params(params, keys))
    read_params(path, keys)
    return params, path, seconds
