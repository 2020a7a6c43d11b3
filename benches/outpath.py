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
from rimec.edges import following  # noqa: E402
from rimec.line import comparator_window, pair_delays, search_band, vctrl_for  # noqa: E402
from rimec.outpath import (change_of_cycle, corrected_hold, cycle_delay, cycle_figures,  # noqa: E402
                           duty_extremes, following_cycle, peak_to_peak, reference_points, ripple_phase, slot_errors,
                           tap_rail_line, tone_pp, vctrl_guess)
from rimec.waves import operating_point  # noqa: E402

DECK = ROOT / "benches" / "outpath.sp"
LINE = ROOT / "core" / "vcdl.sp"
CELLS = ("refbuf", "delay_cell", "tap", "replica_bias", "combiner", "out_buffer", "INVx1_ASAP7_75t_R")
TAPS = tuple(f"v(t{k})" for k in range(9))
OUTPUTS = ("v(out)", "v(clk_out)")
RAILS = ("line", "tap", "ref", "comb", "buf")

# REFERENCES
# 4.8 and 3.2 GHz out; the names go into the printed figures.
REFERENCES = ((1.2e9, "48"), (0.8e9, "32"))
REF_EDGE = 25e-12
REF_START = 50e-12

# COMPARATOR WINDOW
# As the line bench takes it: design thresholds at 0.7 V that follow the supply, less
# three sigma of the comparators' offset.
COMPARATORS = (0.25, 0.42)
NOMINAL_VDD = 0.70
COMPARATOR_SIGMA = 0.004

# BAND SEARCH
# A run holds band 0 at the window's fast end, halfway and Vmid, then the slower bands at
# Vmid, and each level's D comes from the last rising pair of every hop inside it. The
# period serves both references: D at Vmid moved 0.2 ps between 0.6 and 0.833 ns periods in
# the line bench. A band step moves D by a quarter or more, and a level's last edge must
# have entered the line after the step: at ss a level of 0.3 ns and 1.2 periods read band 1
# off edges that were in flight at the step. So a band's level lasts BAND_SPAN periods,
# enough for an edge of up to 1.7 ns with 0.5 ns from the reference to t0, and the bands
# run in two groups, the second only when no band of the first reaches the longest
# reference (only ff so far).
BAND_PERIOD = 1.0e-9
BAND_GROUPS = ((1, 2, 3, 4), (5, 6, 7))
SETTLE = 0.3e-9
SPAN = 1.2
BAND_SPAN = 2.5
LEAD = 2
LEVEL_RAMP = 20e-12

# HOLD POINTS
# The reference's duty moves D (at tt and 4.8 GHz, 60 % ran the line 5.2 ps short of 50 %)
# and the loop would take that out, so each duty gets a hold point of its own. One run a
# reference holds sections of whole reference cycles: 50 % at the guess, 50 % LOCK_STEP
# each side of it, then 40 % and 60 % at the guess; D is read on the last cycle of each.
# The quadratic through the three 50 % points gives each duty's hold point, its curve
# taken as the 50 % one moved by the duty's own change at the guess. A hold point further
# than half a step beyond the points runs once more around the 50 % one.
# Three cycles make a section: the second 60 % cycle after a 40 % one was still 0.4 ps
# off the third at tt, and the third within 0.01 ps of the fourth.
LOCK_STEP = 0.005
LOCK_ATTEMPTS = 3
LEAD_CYCLES = 4
SECTION = 3
DUTIES = ((0.5, "50"), (0.4, "40"), (0.6, "60"))
# The duty budget holds 0.3 ps for D - T. A duty whose residual is larger is held again,
# moved along the 50 % curve's slope (at ss the 60 % hold point first ran 0.65 ps short).
RESIDUAL = 0.3e-12
RESIDUAL_ATTEMPTS = 2

# RIPPLE
# At ss only, at 4.8 GHz out: 20 mV peak to peak at 100 MHz on every rail for two of
# its periods, then on one rail at a time for one period. Edges are taken from
# RIPPLE_LEAD reference periods after the start, each against the mean of its place in
# the reference cycle over whole ripple periods, so the clean reference stands for the
# ideal edge. The phase of the edges' error against the rail's ripple shows which
# blocks cancel: the line's edges come late while its rail is high, an inverter's early.
RIPPLE_CORNER = "ss"
RIPPLE = 0.020
RIPPLE_FREQUENCY = 100e6
RIPPLE_PERIODS = 2
SPLIT_PERIODS = 1
RIPPLE_LEAD = 3
RIPPLE_TOLERANCE = 0.1     # largest relative miss of a rail's ripple against RIPPLE

# STEPS
# The starved ramps take over 100 ps, so the runs start at a 4 ps maximum step. A run that
# stalls runs again at the next step. At ff (-40 C) the runs stalled at 4 ps within a
# nanosecond or two, on nodes that moved from run to run, and one of six at 2 ps as well,
# as the line bench's runs do there; so once a run has stalled at 4 ps the later runs
# start at 2 ps, and only a run that stalls again goes down to 1 ps.
STEPS = ("4p", "2p", "1p")

STALL = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
FAILURE = re.compile(r"\berror\b|timestep too small|aborted|simulation\(s\) failed", re.I)


class BenchError(Exception):
    pass


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["folder"] = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    for cell in CELLS:
        if cell.lower() not in defined:
            raise BenchError(f"{cell} is not in {env['SIGNOFF_NETLIST']}; list it in the bench's cells")
    try:
        rails = tap_rail_line(LINE.read_text())
    except ValueError as error:
        raise BenchError(f"{LINE}: {error}") from None
    env["line"] = env["folder"] / "vcdl_rails.sp"
    env["line"].write_text(rails)
    env["body"] = circuit(DECK.read_text())
    env["window"] = comparator_window(env["vdd"], *COMPARATORS, NOMINAL_VDD, COMPARATOR_SIGMA)
    env["steps"], env["retried"], env["simulated"], env["cost"], env["first_step"] = 0, 0, 0.0, {}, 0
    return env


def circuit(text):
    """The deck's lines without its title, analysis, saves and end."""
    lines = text.splitlines()[1:]
    kept = [line for line in lines if not re.match(r"(?i)\s*\.(tran|save|end)\b", line)]
    for source in ("Vctrl ", "Vband2 ", "Vband1 ", "Vband0 ", "Vref "):
        if sum(line.startswith(source) for line in kept) != 1:
            raise BenchError(f"{DECK} must hold one line starting '{source.strip()}'")
    return kept


# DECKS
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def staircase(values, starts):
    """PWL points holding values[k] from starts[k], each step a short ramp."""
    points = [(0.0, values[0])]
    for value, at in zip(values[1:], starts[1:]):
        points += [(at - LEVEL_RAMP, points[-1][1]), (at, value)]
    return points


def deck(env, title, params, sources=None, nodeset=None, control=()):
    """A whole deck: the bench's circuit with its sources replaced, then the corner and params."""
    body = list(env["body"])
    for name, value in (sources or {}).items():
        index = next(k for k, line in enumerate(body) if line.startswith(name + " "))
        words = body[index].split()
        body[index] = " ".join(words[:3] + [value])
    lines = [title, f".include {env['SIGNOFF_NETLIST']}", f".include {env['line']}"] + body
    lines += [f".include {env['SIGNOFF_HEADER']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".nodeset v({node})={volts:.6g}" for node, volts in sorted((nodeset or {}).items())]
    return lines + [".control"] + list(control) + [".endc", ".end"]


def run(env, name, make):
    """Runs make(step) at the first step of the ladder that does not stall."""
    began = time.monotonic()
    for step in STEPS[env["first_step"]:]:
        lines = make(step)
        path = env["folder"] / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = env["folder"] / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=env["folder"], stdout=handle,
                                  stderr=subprocess.STDOUT)
        text = log.read_text()
        if STALL.search(text) and step != STEPS[-1]:
            env["retried"] += 1
            env["first_step"] = max(env["first_step"], min(STEPS.index(step) + 1, len(STEPS) - 2))
            continue
        bad = [line for line in text.splitlines() if FAILURE.search(line)]
        if bad:
            raise BenchError(f"ngspice reported '{bad[0].strip()}'; see {log}")
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
        env["cost"][name] = time.monotonic() - began
        return text
    raise BenchError(f"{name} stalled at every step")


def transient(env, name, stop, vectors):
    def control(step):
        env["simulated"] += stop
        return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                f"tran {step} {stop:.6g} 0 {step}", f"wrdata {name}.txt {' '.join(vectors)}"]
    return control


def waves(env, name, vectors, level):
    data = read_wrdata(env["folder"] / f"{name}.txt")
    env["steps"] += len(data["time"])
    t = data["time"]
    rises = {v: crossings(t, data[v], level, "rise") for v in vectors}
    falls = {v: crossings(t, data[v], level, "fall") for v in vectors}
    return data, rises, falls


# OPERATING POINT
# nets that a source sets, left out of the nodeset
SOURCE_NETS = {"vdd", "vctrl", "band0", "band1", "band2", "refsrc"}


def rest(env):
    """Vmid and the node voltages at rest, the runs' nodeset.

    From its default start Newton does not converge on the line, so every run
    would step gmin; from these nodes a run's operating point takes a few
    iterations.
    """
    text = run(env, "rest", lambda step: deck(env, "output path at rest", {"bit1": 1, "vhold": 0.335},
                                              control=["op", "print all"]))
    try:
        nodes = operating_point(text)
    except ValueError as error:
        raise BenchError(f"rest.log: {error}") from None
    if "vmid" not in nodes or "xline.p8" not in nodes:
        raise BenchError("rest.log: the operating point printed no vmid or line node")
    nodeset = {node: volts for node, volts in nodes.items()
               if node not in SOURCE_NETS and "%" not in node and not node.startswith("gen")}
    return nodes["vmid"], nodeset


# RUNNING LINE
def staircase_run(env, name, period, levels, lead, nodeset):
    """D from t0 to t8 at each (band, vctrl, span) level of one transient, None where its edges are lost.

    A level lasts SETTLE and span periods, and its D is the sum of the hops' last
    rising pairs after SETTLE.
    """
    starts = [lead * period]
    for _, _, span in levels:
        starts.append(starts[-1] + SETTLE + span * period)
    starts, stop = starts[:-1], starts[-1]
    sources = {"Vctrl": pwl(staircase([v for _, v, _ in levels], starts))}
    for bit in (2, 1, 0):
        sources[f"Vband{bit}"] = pwl(staircase([env["vdd"] * ((b >> bit) & 1) for b, _, _ in levels], starts))
    run(env, name, lambda step: deck(env, name, {"fref": f"{1 / period:.6g}"}, sources, nodeset,
                                     transient(env, name, stop, TAPS)(step)))
    _, rises, _ = waves(env, name, TAPS, env["vdd"] / 2)
    delays = []
    for begin, end in zip(starts, starts[1:] + [stop]):
        try:
            delays.append(float(pair_delays([rises[v] for v in TAPS], begin + SETTLE, end, period).sum()))
        except ValueError:
            delays.append(None)
    return delays


def band_search(env, vmid, nodeset):
    """D at Vmid of each band up to the first that reaches the longest reference, and band 0's curve."""
    high = env["window"][1]
    curve = [high, (vmid + high) / 2, vmid]
    longest = max(1 / f for f, _ in REFERENCES)
    vmid_delays, shape = [], None
    for index, group in enumerate(BAND_GROUPS):
        levels = [(0, v, SPAN) for v in curve] if index == 0 else []
        levels += [(band, vmid, BAND_SPAN) for band in group]
        delays = staircase_run(env, f"bands{index}", BAND_PERIOD, levels, LEAD, nodeset)
        if index == 0:
            shape, delays = delays[:3], delays[3:]
            if None in shape:
                raise BenchError("bands0: band 0 lost edges on its curve")
            vmid_delays.append(shape[-1])
        for band, delay in zip(group, delays):
            if delay is None:
                raise BenchError(f"bands{index}: band {band} lost edges before a band reached "
                                 f"{longest * 1e9:.3f} ns")
            vmid_delays.append(delay)
            if delay >= longest:
                return vmid_delays, curve[::-1], shape[::-1]
    raise BenchError(f"no band reaches {longest * 1e9:.3f} ns at Vmid")


# SECTIONS OF REFERENCE CYCLES
def sectioned_run(env, name, band, period, sections, nodeset):
    """One transient of sections (duty, vctrl, cycles); the figures of each section's last two cycles.

    Vctrl steps half a period after the reference rise that starts a section, once
    the last edge of the section before has left the line; a measured edge that
    reaches t8 after the next step fails. One more rise ends the run, so that the
    last cycle's fourth output period closes.
    """
    duties, vctrl, ends = [], [], []
    for duty, level, count in sections:
        duties += [duty] * count
        vctrl += [level] * count
        ends.append(len(duties) - 1)
    duties.append(sections[-1][0])
    vctrl.append(sections[-1][1])
    starts = [REF_START + n * period for n in range(len(duties))]
    stop = starts[-1] + 0.75 * period
    sources = {"Vref": pwl(reference_points(REF_START, period, duties, REF_EDGE, env["vdd"])),
               "Vctrl": pwl(staircase(vctrl, [at + period / 2 for at in starts]))}
    params = {"fref": f"{1 / period:.6g}"} | bits(band)
    vectors = TAPS + OUTPUTS
    run(env, name, lambda step: deck(env, name, params, sources, nodeset, transient(env, name, stop, vectors)(step)))
    _, rises, falls = waves(env, name, vectors, env["vdd"] / 2)
    rises = {key[2:-1]: value for key, value in rises.items()}
    falls = {key[2:-1]: value for key, value in falls.items()}
    figures = []
    try:
        for end in ends:
            pair = []
            for n in (end - 1, end):
                t0 = following_cycle(rises["t0"], starts[n], period)
                cycle = cycle_figures(rises, falls, t0, period)
                cycle["delay"] = cycle_delay([rises[f"t{k}"] for k in range(9)], t0, period)
                if n + 1 < len(starts) and t0 + cycle["delay"] > starts[n + 1] + period / 2:
                    raise ValueError(f"cycle {n} reaches t8 after Vctrl's next step")
                pair.append(cycle)
            figures.append(pair)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return figures


def holds(env, band, period, guess, nodeset, tag):
    """Each duty's Vctrl where D = T in the band, from its sections around the guess."""
    for attempt in range(LOCK_ATTEMPTS):
        levels = (guess, guess + LOCK_STEP, guess - LOCK_STEP)
        sections = [(0.5, guess, LEAD_CYCLES), (0.5, levels[1], SECTION), (0.5, levels[2], SECTION)]
        sections += [(duty, guess, SECTION) for duty, _ in DUTIES[1:]]
        figures = sectioned_run(env, f"hold{tag}_{attempt}", band, period, sections, nodeset)
        delays = [pair[-1]["delay"] for pair in figures]
        ordered = sorted(zip(levels, delays[:3]))
        span = (ordered[0][0] - 2 * LOCK_STEP, ordered[-1][0] + 2 * LOCK_STEP)
        points = ([v for v, _ in ordered], [d for _, d in ordered])
        found = {"50": vctrl_for(*points, period, span)}
        for (duty, name), delay in zip(DUTIES[1:], delays[3:]):
            found[name] = vctrl_for(*points, period - (delay - delays[0]), span)
        missing = [name for name, vhold in found.items() if vhold is None]
        if missing:
            raise BenchError(f"hold{tag}_{attempt}: D = T at {', '.join(missing)} % lies beyond the points "
                             f"around {guess:.4f} V")
        if all(abs(vhold - guess) <= 1.5 * LOCK_STEP for vhold in found.values()):
            return found, points
        guess = found["50"]
    raise BenchError(f"hold{tag}: a hold point lay beyond the points around the guess after "
                     f"{LOCK_ATTEMPTS} runs")


def duty_run(env, band, period, found, points, nodeset, tag):
    """Each duty's last two cycles at its own hold point, run again where D - T exceeds RESIDUAL."""
    for attempt in range(RESIDUAL_ATTEMPTS):
        sections = [(duty, found[name], LEAD_CYCLES if name == "50" else SECTION) for duty, name in DUTIES]
        figures = sectioned_run(env, f"duty{tag}_{attempt}", band, period, sections, nodeset)
        cases = {name: pair for (_, name), pair in zip(DUTIES, figures)}
        residuals = {name: pair[-1]["delay"] - period for name, pair in cases.items()}
        if all(abs(residual) <= RESIDUAL for residual in residuals.values()):
            break
        found = {name: corrected_hold(*points, found[name], residuals[name]) if abs(residuals[name]) > RESIDUAL
                 else found[name] for name in found}
    return cases, found


def bits(band):
    return {f"bit{bit}": (band >> bit) & 1 for bit in (2, 1, 0)}


# RIPPLE
def ripple_run(env, band, period, vhold, nodeset, rails, periods):
    name = "ripple_" + ("all" if len(rails) > 1 else rails[0])
    cycles = round(periods * (1 / period) / RIPPLE_FREQUENCY)
    if abs(cycles * period * RIPPLE_FREQUENCY - periods) > 1e-9:
        raise BenchError(f"{periods} ripple periods hold no whole number of reference periods")
    start = REF_START + RIPPLE_LEAD * period
    stop = start + (cycles + 1) * period
    params = {"fref": f"{1 / period:.6g}", "vhold": f"{vhold:.6f}", "duty": 0.5, "ripple": RIPPLE,
              "fripple": f"{RIPPLE_FREQUENCY:.6g}"} | bits(band)
    params |= {f"on_{rail}": int(rail in rails) for rail in RAILS}
    vectors = ("v(clk_out)",) + tuple(f"v(vdd_{rail})" for rail in rails)
    run(env, name, lambda step: deck(env, name, params, None, nodeset, transient(env, name, stop, vectors)(step)))
    data, rises, falls = waves(env, name, ("v(clk_out)",), env["vdd"] / 2)
    try:
        first = following(rises["v(clk_out)"], start, period, "clk_out rise")
        # the product before the first falls about period / 8 ahead of it
        window = (first - period / 16, first - period / 16 + cycles * period)
        errors = [slot_errors(edges["v(clk_out)"], window[0], period, 4, cycles) for edges in (rises, falls)]
        ripples = {rail: tone_pp(data["time"], data[f"v(vdd_{rail})"], RIPPLE_FREQUENCY, *window) for rail in rails}
        taken = [edges["v(clk_out)"][edges["v(clk_out)"] >= window[0]][:4 * cycles] for edges in (rises, falls)]
        phase = ripple_phase(np.concatenate(taken), np.concatenate([np.ravel(e) for e in errors]), data["time"],
                             data[f"v(vdd_{rails[0]})"], RIPPLE_FREQUENCY, *window)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    for rail, pp in ripples.items():
        if abs(pp / RIPPLE - 1) > RIPPLE_TOLERANCE:
            raise BenchError(f"{name}: the {rail} rail carries {pp * 1e3:.2f} mV of ripple, not "
                             f"{RIPPLE * 1e3:.0f} mV")
    each = cycles // periods
    return {"pp": peak_to_peak(*errors), "rise": peak_to_peak(errors[0]), "fall": peak_to_peak(errors[1]),
            "ripples": ripples, "phase": phase,
            "periods": [peak_to_peak(*(e[k * each:(k + 1) * each] for e in errors)) for k in range(periods)]}


def main():
    started = time.monotonic()
    env = environment()
    vmid, nodeset = rest(env)
    low, high = env["window"]
    if not low < vmid < high:
        raise BenchError(f"vmid = {vmid:.4f} V lies outside the comparators' window")

    # BAND AND HOLD POINTS OF EACH REFERENCE
    vmid_delays, curve, shape = band_search(env, vmid, nodeset)
    held = {}
    for frequency, tag in REFERENCES:
        period = 1 / frequency
        band = search_band(vmid_delays, period)
        guess = vctrl_guess(curve, shape, shape[0], vmid_delays[band], period)
        found, points = holds(env, band, period, guess, nodeset, tag)
        held[tag] = {"band": band, "period": period, "found": found, "guess": guess, "points": points}

    # DUTY
    cases, settling, residual = {}, [], {}
    for frequency, tag in REFERENCES:
        hold = held[tag]
        runs, hold["found"] = duty_run(env, hold["band"], hold["period"], hold["found"], hold["points"], nodeset, tag)
        for name, (before, last) in runs.items():
            cases[f"{tag}_d{name}"] = last
            settling.append(change_of_cycle(before, last))
            residual[f"{tag}_d{name}"] = last["delay"] - hold["period"]
    (duty_min, at_min), (duty_max, at_max) = duty_extremes(cases)

    # RIPPLE
    jitter = {}
    if env["SIGNOFF_CORNER"] == RIPPLE_CORNER:
        hold = held["48"]
        args = (env, hold["band"], hold["period"], hold["found"]["50"], nodeset)
        jitter["all"] = ripple_run(*args, RAILS, RIPPLE_PERIODS)
        for rail in RAILS:
            jitter[rail] = ripple_run(*args, (rail,), SPLIT_PERIODS)
    wall = time.monotonic() - started

    # FIGURES
    print(f"duty_min_pct = {duty_min:.3f}")
    print(f"duty_max_pct = {duty_max:.3f}")
    print(f"lowest duty in case {at_min}, highest in case {at_max}")
    for name, figures in cases.items():
        for k, high_time in enumerate(figures["highs"], 1):
            print(f"high{k}_{name}_ps = {high_time * 1e12:.3f}")
        for k, duty in enumerate(figures["duties"], 1):
            print(f"duty{k}_{name}_pct = {duty:.3f}")
        print(f"combiner_skew_{name}_ps = {figures['combiner_skew'] * 1e12:.3f}")
        print(f"buffer_skew_{name}_ps = {figures['buffer_skew'] * 1e12:.3f}")
        print(f"d_minus_t_{name}_ps = {residual[name] * 1e12:.3f}")
    worst = max(residual.values(), key=abs)
    print(f"d_minus_t_ps = {worst * 1e12:.3f}")
    for tag, hold in held.items():
        print(f"band_{tag} = {hold['band']}")
        print(f"vguess_{tag}_v = {hold['guess']:.5f}")
        for name, vhold in hold["found"].items():
            print(f"vhold_{tag}_d{name}_v = {vhold:.5f}")
    print(f"duty_settle_change_ps = {max(settling) * 1e12:.3f}")
    if jitter:
        print(f"jitter_pp_ps = {jitter['all']['pp'] * 1e12:.3f}")
        print(f"jitter_rise_pp_ps = {jitter['all']['rise'] * 1e12:.3f}")
        print(f"jitter_fall_pp_ps = {jitter['all']['fall'] * 1e12:.3f}")
        for k, pp in enumerate(jitter["all"]["periods"], 1):
            print(f"jitter_period{k}_pp_ps = {pp * 1e12:.3f}")
        print(f"jitter_phase_deg = {jitter['all']['phase']:.1f}")
        for rail in RAILS:
            print(f"jitter_{rail}_pp_ps = {jitter[rail]['pp'] * 1e12:.3f}")
            print(f"jitter_{rail}_phase_deg = {jitter[rail]['phase']:.1f}")
        for rail, pp in jitter["all"]["ripples"].items():
            print(f"ripple_{rail}_mv = {pp * 1e3:.3f}")
    print(f"vmid_v = {vmid:.4f}")
    for band, delay in enumerate(vmid_delays):
        print(f"d_vmid_b{band}_ns = {delay * 1e9:.4f}")
    for name, seconds in env["cost"].items():
        print(f"cost_{name}_s = {seconds:.1f}")
    print(f"simulated_ns = {env['simulated'] * 1e9:.1f}")
    print(f"time_steps = {env['steps']}")
    print(f"retried_runs = {env['retried']}")
    print(f"first_step_ps = {STEPS[env['first_step']][:-1]}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"outpath: {error}", file=sys.stderr)
        sys.exit(1)
