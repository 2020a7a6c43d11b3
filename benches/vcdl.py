#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from rimec import crossings, read_wrdata  # noqa: E402
from rimec.waves import operating_point  # noqa: E402
from rimec.line import (band_overlaps, band_reach, comparator_window, frequency_range,  # noqa: E402
                        interpolated_vctrl, largest_magnitude, level_starts, lock_point, narrowest,
                        pair_delays, points_around, refbuf_skews, search_band, stage_spread,
                        tap_sensitivity)
from rimec.netlist import count_transistors  # noqa: E402

LOAD_CELL = "INVx1_ASAP7_75t_R"
BANDS = range(8)
REFERENCES = (1 / 1.2e9, 1 / 1.0e9, 1 / 0.8e9)   # lock periods, the first the one of the rows (s)
T_LOCK = REFERENCES[0]
KD_STEP = 0.010            # half span of the Kd difference (V)
SUPPLY_STEP = 0.010        # supply moved each way for t7's supply sensitivity (V)
LOCK_TOLERANCE = 0.003     # largest distance of the supply points from the lock point (V)
LOCK_ATTEMPTS = 3

# COMPARATOR WINDOW
# Design thresholds at 0.7 V; they follow the supply. The offset sigma is the design target
# of the window comparators until their bench measures it.
COMPARATORS = (0.25, 0.42)
NOMINAL_VDD = 0.70
COMPARATOR_SIGMA = 0.004

# RUNNING LINE
# Each run holds the line at one band and steps Vctrl (and the supply) as a staircase. The
# first edge after the operating point runs up to 116 ps slow at ss, so the first level waits
# LEAD_CYCLES references. Each hop (buffer, stage or tap) is measured on its last rising pair
# of the level whose input edge comes at least SETTLE after the step, so a level lasts SETTLE
# and a span of periods.
LEAD_CYCLES = 2
SWEEP_SPAN = 1.2
LOCK_SPAN = 1.2
# The rows need each band's ends and Vmid. Five levels a band, for the tuning plot, cost about
# half as much again and run by hand (SWEEP_LEVELS = 5).
SWEEP_LEVELS = 3
SETTLE = 0.3e-9
LEVEL_RAMP = 20e-12
# A reference much shorter than the line's delay loses edges in the starved stages and slows
# the line (1.1 % at 0.62 of D in band 7 at tt). Each band therefore runs at PERIOD_SHARE of its
# slow end's delay, as in the trim's excursion to 8T/7, the period predicted from the bands run
# before; a band that lands outside PERIOD_RANGE runs again at its own measured delay.
FIRST_PERIOD = 0.8e-9
FIRST_STEP = 1.3
PERIOD_SHARE = 7 / 8
PERIOD_RANGE = (0.78, 1.0)
PERIOD_RETRY = 1.5
REF_START = 50e-12
PHASES = tuple(f"v(xline.p{k})" for k in range(9))
PATH = ("v(ref)", "v(inp)") + PHASES[:8] + ("v(t7)",)
SAVED = PATH[:2] + PHASES + ("v(t7)",)

REF_PERIOD = 1.0e-9        # reference period of the refbuf skew run (s)
REF_EDGE = 25e-12
FINE_STEP = "1p"           # step of the refbuf skew run
# The starved ramps take over 100 ps, so the line runs at a 4 ps maximum step, where its
# steps are set by the edges' own error control (about 260 a nanosecond at 4 and at 5 ps).
# The replica bias's enable node stalls some runs ("timestep too small"), which run again
# at the next step.
SWEEP_STEPS = ("4p", "2p", "1p")

# BIAS NOISE
NOISE_BAND = (10e3, 100e6)
NOISE_MARK = "@@ noise"


class BenchError(Exception):
    pass


class LostEdge(BenchError):
    pass


# ENVIRONMENT
def environment(netlist=None):
    """The corner from sign-off's environment; netlist names a copy of its cells to use instead.

    A bias under design runs the lock search and the supply sensitivity on a scratch
    copy of the cells with its own replica_bias in place (lock_search with line_start's
    nodeset at the same netlist).
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["steps"] = SWEEP_STEPS
    env["netlist"] = Path(netlist or env["SIGNOFF_NETLIST"])
    netlist = env["netlist"].read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    for cell in ("refbuf", "delay_cell", "replica_bias", "tap", LOAD_CELL.lower()):
        if cell not in defined:
            raise BenchError(f"{cell} is not in {env['netlist']}; list it in the bench's cells")
    env["netlist_text"] = netlist
    env["vcdl"] = ROOT / "core" / "vcdl.sp"
    env["window"] = comparator_window(env["vdd"], *COMPARATORS, NOMINAL_VDD, COMPARATOR_SIGMA)
    env["rows"], env["retried"] = 0, 0
    return env


def preamble(env, title):
    return [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['netlist']}",
            f".include {env['vcdl']}",
            ".options method=trap klu",
            "",
            "* SUPPLY AND BIAS",
            "Vdd vdd 0 {vdd}",
            "Ven en 0 {vdd}",
            "Vctrl vctrl 0 0.335",
            "Xbias vctrl vbn vbp vmid en vdd 0 replica_bias",
            "Vband2 band2 0 0",
            "Vband1 band1 0 0",
            "Vband0 band0 0 0"]


STALL = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
# gmin stepping may warn of a singular matrix on its way; only a failed analysis counts
FAILURE = re.compile(r"\berror\b|timestep too small|aborted|simulation\(s\) failed", re.I)


def run_ngspice(env, name, deck):
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(), log


def check_run(code, text, log):
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"ngspice reported '{bad[0].strip()}'; see {log}")
    if code != 0:
        raise BenchError(f"ngspice exited with {code}; see {log}")


def band_sources(band, vdd):
    return [f"alter Vband{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in (2, 1, 0)]


# REFBUF SKEW
def refbuf_deck(env, vmid_guess=0.335):
    vdd = env["vdd"]
    points, start = [(0.0, 0.0)], 0.1e-9
    edges = []
    # the first cycle settles the buffer; each duty then counts once
    for duty in (0.5, 0.5, 0.4, 0.6):
        fall = start + duty * REF_PERIOD
        points += [(start, 0.0), (start + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
        edges.append((start, fall, duty))
        start += REF_PERIOD
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    deck = preamble(env, "refbuf skew into the first stages of the line")
    deck[deck.index("Vctrl vctrl 0 0.335")] = f"Vctrl vctrl 0 {vmid_guess}"
    deck += ["",
             "* REFERENCE",
             f"Vref refsrc 0 pwl({pwl})",
             "Rref refsrc ref 1k",
             "Xrefbuf ref inp inn vdd 0 refbuf",
             "",
             "* FIRST STAGES WITH THEIR TAPS",
             "Xd0 inp inn p0 n0 vbn vbp band2 band1 band0 vdd 0 delay_cell",
             "Xd1 p0 n0 p1 n1 vbn vbp band2 band1 band0 vdd 0 delay_cell",
             "Xd2 p1 n1 p2 n2 vbn vbp band2 band1 band0 vdd 0 delay_cell"]
    for k in range(2):
        deck += [f"Xtp{k}a p{k} tp{k}a vdd 0 tap", f"Xtp{k}b p{k} tp{k}b vdd 0 tap",
                 f"Xtn{k}a n{k} tn{k}a vdd 0 tap", f"Xtn{k}b n{k} tn{k}b vdd 0 tap"]
    # the transient's operating point gives Vmid
    deck += ["", ".save v(inp) v(inn) v(vmid)", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {FINE_STEP} {start + 0.2e-9:.6g}",
             "wrdata refbuf.txt v(inp) v(inn) v(vmid)",
             ".endc", ".end"]
    return deck, edges


def refbuf_skew(env, edges):
    waves = read_wrdata(Path(env["SIGNOFF_DIR"]) / "refbuf.txt")
    t, half = waves["time"], env["vdd"] / 2
    inp_rise = crossings(t, waves["v(inp)"], half, "rise")
    inp_fall = crossings(t, waves["v(inp)"], half, "fall")
    inn_rise = crossings(t, waves["v(inn)"], half, "rise")
    inn_fall = crossings(t, waves["v(inn)"], half, "fall")
    # the first cycle settles the buffer; every later edge counts
    skews = refbuf_skews(inp_rise, inp_fall, inn_rise, inn_fall, [(rise, fall) for rise, fall, _ in edges],
                         REF_PERIOD / 4, settle=1)
    if t[0] != 0:
        raise BenchError("refbuf.txt does not start at the operating point")
    return skews, len(t), float(waves["v(vmid)"][0])


# LINE
def line_circuit(env, title):
    deck = preamble(env, title)
    deck += ["",
             "* LINE",
             "Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl",
             "",
             "* TAP LOADS",
             "* Each main tap drives a combiner input, a flip-flop D pin and a PFD clock pin.",
             "* Until those cells are placed here, two kit inverters of similar input",
             "* capacitance stand in for them. s0 sees the same capacitor as the second taps.",
             ]
    for k in range(9):
        deck += [f"Xload{k}a 0 vdd t{k} load{k}a {LOAD_CELL}", f"Xload{k}b 0 vdd t{k} load{k}b {LOAD_CELL}"]
    # An inverter output with next to no capacitance stalls ff transients at a 5 ps step.
    for k in range(9):
        deck += [f"Cload{k}a load{k}a 0 {{wire_cap}}", f"Cload{k}b load{k}b 0 {{wire_cap}}"]
    deck += ["Cs0 s0 0 {6f*cap_scale}"]
    return deck


def reference(period):
    return ["",
            "* REFERENCE",
            f"Vref refsrc 0 pulse(0 {{vdd}} {REF_START:.4g} {REF_EDGE:.3g} {REF_EDGE:.3g} "
            f"{period / 2 - REF_EDGE:.6g} {period:.6g})",
            "Rref refsrc ref 1k",
            "Xrefbuf ref inp inn vdd 0 refbuf"]


# nets that a source sets, left out of the nodeset since each point moves some of them
SOURCE_NETS = {"vdd", "en", "vctrl", "band0", "band1", "band2", "refsrc"}


def line_start(env, vmid):
    """Node voltages of the line at rest at band 3 and Vmid, the runs' nodeset.

    From its default start Newton does not converge on the line, so every run
    would step gmin; from these nodes a run's operating point takes a few
    iterations, whatever its band and Vctrl.
    """
    deck = line_circuit(env, "line at rest") + reference(1e-9)
    deck[deck.index("Vctrl vctrl 0 0.335")] = f"Vctrl vctrl 0 {vmid:.6f}"
    deck += [".control"] + band_sources(3, env["vdd"]) + ["op", "print all", ".endc", ".end"]
    code, text, log = run_ngspice(env, "line_op", deck)
    check_run(code, text, log)
    try:
        nodes = operating_point(text)
    except ValueError as error:
        raise BenchError(f"{log}: {error}") from None
    if "xline.p8" not in nodes:
        raise BenchError(f"{log}: the operating point printed no line node")
    # kit cells' parasitic nets carry a '%' that a nodeset line does not take
    return {node: volts for node, volts in nodes.items() if node not in SOURCE_NETS and "%" not in node}


def sweep_levels(low, vmid, high, count):
    """Vctrl levels of a band's sweep: the window's ends and Vmid, and with five the points halfway."""
    if count == 3:
        return [low, vmid, high]
    if count == 5:
        return [low, (low + vmid) / 2, vmid, (vmid + high) / 2, high]
    raise BenchError(f"a sweep has three or five levels, not {count}")


def staircase(values, starts):
    """PWL points holding values[k] from starts[k], each step a short ramp."""
    points = [(0.0, values[0])]
    for value, at in zip(values[1:], starts[1:]):
        points += [(at - LEVEL_RAMP, points[-1][1]), (at, value)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def running_deck(env, title, band, period, levels, span, step, nodeset, name):
    """One transient of the running line at one band, Vctrl and supply held at each level in turn.

    levels holds (vctrl, supply) pairs. The reference keeps the corner's swing,
    as a clean clock from outside the IP. The netlist of the cells is the one in
    env, so a copy with another bias can stand in for it.
    """
    vdd = env["vdd"]
    length = SETTLE + span * period
    starts = level_starts(len(levels), length, LEAD_CYCLES * period)
    stop = starts[-1] + length
    deck = line_circuit(env, title) + reference(period)
    vctrl = staircase([v for v, _ in levels], starts)
    supply = staircase([s for _, s in levels], starts)
    deck[deck.index("Vctrl vctrl 0 0.335")] = f"Vctrl vctrl 0 pwl({vctrl})"
    deck[deck.index("Vdd vdd 0 {vdd}")] = f"Vdd vdd 0 pwl({supply})"
    deck[deck.index("Ven en 0 {vdd}")] = f"Ven en 0 pwl({supply})"
    for bit in (2, 1, 0):
        deck[deck.index(f"Vband{bit} band{bit} 0 0")] = f"Vband{bit} band{bit} 0 pwl({staircase([s * ((band >> bit) & 1) for _, s in levels], starts)})"
    deck += [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodeset.items())]
    deck += ["", f".save {' '.join(SAVED)}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step} {stop:.6g}", f"wrdata {name}.txt {' '.join(SAVED)}", ".endc", ".end"]
    return deck, starts, stop


def level_figures(env, name, period, levels, starts, stop):
    """Hop delays of every level from the last pairs of its edges."""
    waves = read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{name}.txt")
    t = waves["time"]
    ends = list(starts[1:]) + [stop]
    figures = []
    for (vctrl, supply), begin, end in zip(levels, starts, ends):
        inside = (t >= begin) & (t < end)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"{name}: the level from {begin * 1e9:.3f} ns holds no waveform")
        rises = {}
        for node in SAVED:
            level = env["vdd"] / 2 if node == "v(ref)" else supply / 2
            rises[node] = crossings(t[inside], waves[node][inside], level, "rise")
        try:
            stages = pair_delays([rises[n] for n in PHASES], begin + SETTLE, end, period)
            path = pair_delays([rises[n] for n in PATH], begin + SETTLE, end, period)
        except ValueError as error:
            raise LostEdge(f"{name}, level from {begin * 1e9:.3f} ns: {error}") from None
        figure = {"stages": stages, "delay": float(stages.sum()), "tap": float(path.sum())}
        figures.append(figure)
    return figures, len(t)


def run_line(env, title, band, period, levels, span, nodeset, tag):
    """Figures of each level, the run repeated at the next step of the ladder if it stalls."""
    for step in env["steps"]:
        name = f"{tag}_{step}"
        deck, starts, stop = running_deck(env, title, band, period, levels, span, step, nodeset, name)
        code, text, log = run_ngspice(env, name, deck)
        if STALL.search(text) and step != env["steps"][-1]:
            env["retried"] += 1
            continue
        check_run(code, text, log)
        figures, rows = level_figures(env, name, period, levels, starts, stop)
        env["rows"] += rows
        return figures
    raise BenchError(f"{tag} stalled at every step")


def sweep_band(env, band, period, levels, nodeset):
    """A band's running line over the levels, once more at its own delay when the period misses it."""
    title = f"running line over Vctrl, band {band}"
    for attempt in range(2):
        try:
            figures = run_line(env, title, band, period, levels, SWEEP_SPAN, nodeset, f"band{band}_{attempt}")
        except LostEdge as error:
            if attempt:
                raise
            print(f"vcdl: {error}; band {band} runs again at {PERIOD_RETRY} times the period", file=sys.stderr)
            env["retried"] += 1
            period *= PERIOD_RETRY
            continue
        share = period / figures[0]["delay"]
        if PERIOD_RANGE[0] <= share <= PERIOD_RANGE[1] or attempt:
            return figures, period
        env["retried"] += 1
        period = PERIOD_SHARE * figures[0]["delay"]
    raise BenchError(f"band {band}: no period fits its slow end")


# LOCK POINTS
def lock_search(env, band, period, guess, nodeset, tag, repeat):
    """Kd, the lock point and t7's supply sensitivity at one reference on the running line.

    One run holds Vctrl at the guess, 10 mV each side, then the guess at each
    supply, and with repeat once more at the first level, whose change shows how
    well the line has settled. When the lock point lands more than LOCK_TOLERANCE
    from the guess the run is made again around it.
    """
    vdd = env["vdd"]
    for attempt in range(LOCK_ATTEMPTS):
        near = points_around(guess, env["window"], KD_STEP)
        levels = [(near[1], vdd), (near[0], vdd), (near[2], vdd), (near[1], vdd - SUPPLY_STEP),
                  (near[1], vdd + SUPPLY_STEP)] + [(near[1], vdd)] * repeat
        figures = run_line(env, f"line at the {1e-9 / period:.2f} GHz lock point", band, period, levels,
                           LOCK_SPAN, nodeset, f"{tag}_{attempt}")
        # the repeat, after the line has run longest, stands for the guess where there is one
        middle = figures[-1] if repeat else figures[0]
        kd, vctrl = lock_point(near, [figures[1]["delay"], middle["delay"], figures[2]["delay"]], period, KD_STEP)
        if abs(vctrl - near[1]) <= LOCK_TOLERANCE:
            break
        guess = vctrl
    else:
        raise BenchError(f"{tag}: the lock point moved {abs(vctrl - near[1]) * 1e3:.1f} mV from the last "
                         f"guess after {LOCK_ATTEMPTS} runs")
    low, high = figures[3], figures[4]
    sensitivity = tap_sensitivity([vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP],
                                  [low["tap"], middle["tap"], high["tap"]], vdd, period)
    return {"kd": kd, "vctrl": vctrl, "offset": vctrl - near[1], "stages": middle["stages"],
            "sensitivity": sensitivity, "change": figures[-1]["delay"] - figures[0]["delay"] if repeat else None,
            "tap": middle["tap"], "delay": middle["delay"]}


# BIAS NOISE
def noise_deck(env, band, vctrl, node):
    """The bias at the lock point with the line at rest as its load, for .noise on one node.

    KLU breaks .noise in ngspice, so this deck keeps the default solver.
    """
    deck = line_circuit(env, f"bias noise on {node}") + reference(1e-9)
    deck[deck.index(".options method=trap klu")] = ".options method=trap"
    deck[deck.index("Vctrl vctrl 0 0.335")] = f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1"
    deck += [".control"] + band_sources(band, env["vdd"]) + [
        f"noise v({node}) Vctrl dec 20 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
        "setplot noise2", f"echo {NOISE_MARK} {node}", "print onoise_total", ".endc", ".end"]
    return deck


def bias_noise(env, band, vctrl):
    totals = {}
    for node in ("vbp", "vbn"):
        code, text, log = run_ngspice(env, f"noise_{node}", noise_deck(env, band, vctrl, node))
        check_run(code, text, log)
        found = re.search(rf"{NOISE_MARK} {node}\s+onoise_total\s*=\s*(\S+)", text)
        if not found:
            raise BenchError(f"{log}: no integrated noise printed")
        totals[node] = float(found.group(1))
    return totals


def main():
    start = time.monotonic()
    env = environment()
    vdd = env["vdd"]

    # REFBUF AND VMID
    deck, edges = refbuf_deck(env)
    code, text, log = run_ngspice(env, "refbuf", deck)
    check_run(code, text, log)
    skews, env["rows"], vmid = refbuf_skew(env, edges)
    low, high = env["window"]
    if not low < vmid < high:
        raise BenchError(f"vmid = {vmid:.4f} V lies outside the comparators' window")

    # BANDS OVER THE WINDOW
    nodeset = line_start(env, vmid)
    levels = sweep_levels(low, vmid, high, SWEEP_LEVELS)
    delay, periods = {}, []
    period = FIRST_PERIOD
    for band in BANDS:
        figures, period = sweep_band(env, band, period, [(v, vdd) for v in levels], nodeset)
        periods.append(period)
        for v, f in zip(levels, figures):
            delay[(band, v)] = f["delay"]
        # the next band's slow end, from this band's and its step from the band before
        ahead = delay[(band, low)] - delay[(band - 1, low)] if band else (FIRST_STEP - 1) * delay[(band, low)]
        period = PERIOD_SHARE * (delay[(band, low)] + ahead)
    curve = {band: [delay[(band, v)] for v in levels] for band in BANDS}
    fout_min, fout_max = frequency_range(list(delay.values()))
    overlap, _ = narrowest(band_overlaps([curve[b][0] for b in BANDS], [curve[b][-1] for b in BANDS]))
    vmid_delays = [curve[b][levels.index(vmid)] for b in BANDS]
    slow_margins, fast_margins = band_reach([curve[b][0] for b in BANDS], vmid_delays,
                                            [curve[b][-1] for b in BANDS], min(REFERENCES), max(REFERENCES))

    # LOCK POINTS
    locks = {}
    for period in REFERENCES:
        band = search_band(vmid_delays, period)
        guess = interpolated_vctrl(levels, curve[band], period)
        locks[period] = dict(band=band, **lock_search(env, band, period, guess, nodeset,
                                                      f"lock{round(1e-9 / period * 10)}", period == T_LOCK))
    lock = locks[T_LOCK]
    noise = bias_noise(env, lock["band"], lock["vctrl"])

    # COST
    wall = time.monotonic() - start
    devices_line = count_transistors(env["netlist_text"] + "\n" + env["vcdl"].read_text(), "vcdl")
    devices_deck = devices_line + sum(count_transistors(env["netlist_text"], cell)
                                      for cell in ("refbuf", "replica_bias")) \
        + 18 * count_transistors(env["netlist_text"], LOAD_CELL)

    # FIGURES
    print(f"fout_min_ghz = {fout_min / 1e9:.4f}")
    print(f"fout_max_ghz = {fout_max / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap:.3f}")
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    for index, v in enumerate(levels):
        print(f"level{index}_v = {v:.4f}")
    for index in range(len(levels)):
        for band in BANDS:
            print(f"d_l{index}_b{band}_ns = {curve[band][index] * 1e9:.4f}")
    for band in BANDS:
        print(f"reach_slow_b{band}_pct = {slow_margins[band]:.2f}")
    for band in BANDS:
        print(f"reach_fast_b{band}_pct = {fast_margins[band]:.2f}")
    print(f"band_reach_margin = {min(slow_margins):.2f}")
    print(f"band_reach_fast_margin = {min(fast_margins):.2f}")
    for k, stage in enumerate(lock["stages"], start=1):
        print(f"stage{k}_ps = {stage * 1e12:.3f}")
    print(f"stage_spread_ps = {stage_spread(lock['stages']) * 1e12:.3f}")
    for period, name in zip(REFERENCES, ("12", "10", "08")):
        figure = locks[period]
        print(f"band_lock_{name} = {figure['band']}")
        print(f"vctrl_lock_{name}_v = {figure['vctrl']:.4f}")
        print(f"kd_{name}_ns_per_v = {figure['kd'] * 1e9:.4f}")
        print(f"supply_sens_{name}_pct_per_pct = {figure['sensitivity']:.4f}")
        print(f"supply_offset_{name}_mv = {figure['offset'] * 1e3:.2f}")
    kds = [abs(locks[period]["kd"]) for period in REFERENCES]
    print(f"kd_spread = {max(kds) / min(kds):.3f}")
    print(f"supply_sens_pct_per_pct = {lock['sensitivity']:.4f}")
    print(f"kd_ns_per_v = {lock['kd'] * 1e9:.4f}")
    print(f"vctrl_lock_v = {lock['vctrl']:.4f}")
    print(f"band_lock = {lock['band']}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"noise_vbp_vrms = {noise['vbp']:.4e}")
    print(f"noise_vbn_vrms = {noise['vbn']:.4e}")
    print(f"t7_from_ref_ns = {lock['tap'] * 1e9:.4f}")
    print(f"settle_change_ps = {lock['change'] * 1e12:.3f}")
    for band in BANDS:
        print(f"period_b{band}_ns = {periods[band] * 1e9:.4f}")
    print(f"refbuf_skew_ps = {largest_magnitude(skews) * 1e12:.3f}")
    print(f"devices_line = {devices_line}")
    print(f"devices_deck = {devices_deck}")
    print(f"time_steps = {env['rows']}")
    print(f"retried_runs = {env['retried']}")
    print(f"wall_s = {wall:.1f}")
    print(f"step_cost_us = {wall / env['rows'] / devices_deck * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"vcdl: {error}", file=sys.stderr)
        sys.exit(1)
