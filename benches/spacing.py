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
from rimec import read_wrdata  # noqa: E402
from rimec.mismatch import (corner_vt_sigma, edge_through, flat_nets, flatten, hold_vctrl,  # noqa: E402
                            peak_to_peak, pooled_stage_sigma, read_state, rising_crossings, spacing_errors,
                            subcircuit_table, transistor_count, with_mismatch, worst_seed)
from rimec.fold import sliced_subcircuit  # noqa: E402
from rimec.model_params import log_failure, spice_number  # noqa: E402
from rimec.waves import operating_point  # noqa: E402

DECK = ROOT / "benches" / "spacing.sp"
LINE = ROOT / "core" / "vcdl.sp"
CELLS = ("refbuf", "delay_cell", "tap", "replica_bias", "INVx1_ASAP7_75t_R")
TAPS = [f"v(t{k})" for k in range(9)]
SLICED = "delay_cell"       # every slice of the line's stages draws its own offset

# FREQUENCY
# 3.2 GHz is the worse end. Both ends lock near 0.35 V (band 3 at 3.2 GHz, band 1 at 4.8 GHz
# on the running line at ss), so the stage sigma is close to the same fraction of D/8 at both,
# and D/8 is 156 ps against 104 ps. Three seeds gave 8.5, 23.5 and 26.3 ps at 3.2 GHz
# and 6.4, 16.9 and 18.7 ps at 4.8 GHz. The deck's own
# .param lines hold the band.
FREF = 0.8e9
PERIOD = 1 / FREF
VHOLD_GUESS = 0.363         # D = T at ss on the nominal line (V)
SEARCH_SPAN = 0.010         # half span of the two nominal points (V)
FIRST_EDGE = 50e-12         # the deck's first source edge (s)

# WARM START
# From rest the first edge runs about 5 % slow, and on a seed whose D is 15 % above T the
# third edge's figure still differs from the fourth's by 0.4 to 0.7 ps. Each seed therefore
# starts from the nominal running line, a quarter period before the source's fourth rise,
# and measures its second edge. The third edge then gave the same figure within 0.11 ps on
# seed 101 and 0.01 ps on seed 102, and on seed 101 the fourth edge from rest within 0.1 ps.
STATE_EDGES = 3
EDGE = 2
# Against a 1 ps run, seed 101 moved by 0.10 ps at 7 ps (0.12 ps on the interval that moved
# most). Measured on its fourth edge from rest, it had moved by 0.03 ps at 7 ps, 0.28 ps at
# 8 ps, and 0.05 ps at 10 ps with 0.64 ps on one interval.
STEP = "7p"
SEARCH_STEP = "10p"         # D of the nominal line moves by under 0.1 ps from 5 ps
# D of the nominal line's second edge is within 2 ps of its settled value
SEARCH_EDGE = 2

SEEDS = (101, 102, 103, 104, 105, 106, 107, 108, 109, 110,
         111, 112, 113, 114, 115, 116, 117, 118, 119, 120)


class BenchError(Exception):
    pass


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["folder"] = Path(env["SIGNOFF_DIR"])
    env["sigma"] = corner_vt_sigma(os.environ.get("SIGNOFF_VT_SIGMA"), Path(env["SIGNOFF_HEADER"]).read_text())
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    sliced = sliced_subcircuit((ROOT / "cells" / f"{SLICED}.sp").read_text(), SLICED)
    table, _ = subcircuit_table("\n".join([netlist, LINE.read_text()] + sliced))
    ports, body = table.pop(f"{SLICED}_sliced")
    if SLICED not in table or table[SLICED][0] != ports:
        raise BenchError(f"{SLICED}_sliced must have the ports of {SLICED}")
    table[SLICED] = (ports, body)
    for cell in CELLS:
        if cell.lower() not in table:
            raise BenchError(f"{cell} is not in {env['SIGNOFF_NETLIST']}; list it in the bench's cells")
    env["table"] = table
    return env


# RUNS
def run_ngspice(env, name, deck):
    folder = env["folder"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    bad = log_failure(log.read_text())
    if bad or result.returncode != 0:
        raise BenchError(f"ngspice run {name} failed: {bad or f'exit {result.returncode}'}; see {log}")


def transient(env, name, launch):
    """A seed's run through the measured edge, launched at t0 at about launch (s).

    The run stops once t8 has risen on that edge. A seed's own D and its latency through the
    mismatched buffer differ from the nominal's (by 17 % and 64 ps on seed 101 of a line with two
    more stages ahead of d0), so the stop is armed 0.9 T after the launch: the edge before has fallen at t8 by then for any D up to
    1.25 T, and an edge of a shorter line has already risen, so the first time t8 is high after
    that point ends the run.
    """
    return ["set wr_singlescale", "set wr_vecnames",
            f"stop when time > {launch + 0.9 * PERIOD:.4g} when v(t8) > {0.8 * env['vdd']:.4f}",
            f"tran {STEP} {launch + 1.45 * PERIOD:.4g} 0 {STEP}",
            f"wrdata {name}.txt {' '.join(TAPS)}"]


def edge_times(env, name, edge=EDGE):
    """t0 to t8 of one rising edge of a run."""
    waves = read_wrdata(env["folder"] / f"{name}.txt")
    t, half = waves["time"], env["vdd"] / 2
    rises = [rising_crossings(t, waves[tap], half) for tap in TAPS]
    if len(rises[0]) < edge:
        raise BenchError(f"{name}: t0 rose {len(rises[0])} times, edge {edge} is missing")
    try:
        return edge_through(rises, rises[0][edge - 1])
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# NOMINAL LINE
# The nominal runs take the seeds' flat circuit without draws, so that their end state holds
# every net of the sliced cells.
def nominal_deck(env, lines, points, tag, nodeset):
    deck = [f"nominal line at Vctrl {' and '.join(f'{v:.4f}' for v in points)} V"] + lines
    deck += [f".include {env['SIGNOFF_HEADER']}"]
    deck += [f".nodeset v({net})={volts:.6g}" for net, volts in sorted(nodeset.items())]
    deck += [".control"]
    for index, vctrl in enumerate(points):
        deck += [f"alter Vctrl dc={vctrl:.5f}", "set wr_singlescale", "set wr_vecnames",
                 f"tran {SEARCH_STEP} {state_time():.6g} 0 {SEARCH_STEP}",
                 f"wrdata {tag}{index}.txt {' '.join(TAPS)}", f"wrnodev {tag}{index}.ic", "destroy all"]
    # the deck's own .tran is for a run by hand
    return deck + ["quit", ".endc", ".end"]


def hold_point(env, lines, nodeset):
    """Vctrl (V) where the nominal line's D equals T, the D of its points (s), the time
    from a source edge to its rise at t0 there (s), and the state file of the nearer point."""
    centre, tried = VHOLD_GUESS, []
    for attempt in range(2):
        points = (centre - SEARCH_SPAN, centre + SEARCH_SPAN)
        tag = f"nominal{attempt}_"
        run_ngspice(env, f"nominal{attempt}", nominal_deck(env, lines, points, tag, nodeset))
        times = [edge_times(env, f"{tag}{index}", SEARCH_EDGE) for index in range(len(points))]
        delays = [spacing_errors(edge)[1] for edge in times]
        tried += list(zip(points, delays))
        vhold = hold_vctrl(points, delays, PERIOD)
        # a point outside the pair runs one more pair around it
        if points[0] - SEARCH_SPAN / 2 <= vhold <= points[1] + SEARCH_SPAN / 2:
            launch = float(np.interp(vhold, points, [edge[0] for edge in times]))
            nearer = int(abs(vhold - points[1]) < abs(vhold - points[0]))
            return vhold, tried, launch - FIRST_EDGE - (SEARCH_EDGE - 1) * PERIOD, f"{tag}{nearer}.ic"
        centre = vhold
    raise BenchError(f"no D = T point near {VHOLD_GUESS} V: {tried}")


# SEEDS
# nets that a source sets, left out of the nodeset
SOURCE_NETS = {"0", "vdd", "en", "vctrl", "band0", "band1", "band2", "refsrc"}


def line_start(env, lines):
    """Node voltages of the nominal line at rest, the nodeset of the nominal runs."""
    deck = ["nominal line at rest"] + lines + [f".include {env['SIGNOFF_HEADER']}",
                                               ".control", "save all", "op", "print all", "quit", ".endc", ".end"]
    run_ngspice(env, "line_op", deck)
    try:
        nodes = operating_point((env["folder"] / "line_op.log").read_text())
    except ValueError as error:
        raise BenchError(f"line_op.log: {error}") from None
    nets = set(flat_nets(lines)) - SOURCE_NETS
    missing = [net for net in ("xline.p8", "xline.n8", "vbn", "vbp") if net not in nodes]
    if missing:
        raise BenchError(f"line_op.log lacks {', '.join(missing)}")
    # kit cells' parasitic nets carry a '%' that a nodeset line does not take
    return {net: volts for net, volts in nodes.items() if net in nets and "%" not in net}


def state_time():
    return FIRST_EDGE + STATE_EDGES * PERIOD - PERIOD / 4


def start_state(env, name, lines):
    """Node voltages of a nominal search run at its end, the state time.

    The search point nearer the hold point serves: a seed's own D lies much further from
    the nominal than the 10 mV between them.
    """
    try:
        nodes = read_state((env["folder"] / name).read_text())
    except (ValueError, OSError) as error:
        raise BenchError(f"{name}: {error}") from None
    nets = set(flat_nets(lines)) - SOURCE_NETS
    missing = sorted(net for net in nets if net not in nodes)
    if missing:
        raise BenchError(f"{name} lacks {len(missing)} nets of the line, {missing[0]} first")
    return {net: volts for net, volts in nodes.items() if net in nets and "%" not in net}


def seed_deck(env, seed, vhold, latency, lines, state):
    flat, draws = with_mismatch(lines, seed, env["sigma"])
    deck = [f"phase spacing, seed {seed}, {len(draws)} devices with delvtrand at sigma {env['sigma']:g} V"]
    deck += flat
    deck += [f".ic v({net})={volts:.6g}" for net, volts in sorted(state.items())]
    # the source's next rise comes where the nominal run's fourth did
    first = FIRST_EDGE + STATE_EDGES * PERIOD - state_time()
    deck += [f".param vhold={vhold:.5f} tfirst={first:.6g}", f".include {env['SIGNOFF_HEADER']}", ".control"]
    launch = first + latency + (EDGE - 1) * PERIOD
    return deck + transient(env, f"seed{seed}", launch) + ["quit", ".endc", ".end"]


def circuit_lines(env):
    """The deck's circuit flattened to devices, without its analysis and measures."""
    text = DECK.read_text()
    first = re.findall(r"(?im)^\.param\b.*\btfirst=(\S+)", text)
    if len(first) != 1 or abs(spice_number(first[0]) - FIRST_EDGE) > 1e-15:
        raise BenchError(f"{DECK} must set tfirst once, to {FIRST_EDGE * 1e12:g} ps")
    table, top = subcircuit_table(text)
    if table:
        raise BenchError(f"{DECK} defines subcircuits of its own: {', '.join(table)}")
    kept = [line for line in top if not re.match(r"\.(tran|meas|measure|end)\b", line, re.I)]
    try:
        return flatten(kept, env["table"])
    except ValueError as error:
        raise BenchError(f"{DECK}: {error}") from None


def main():
    start = time.monotonic()
    env = environment()

    # HOLD POINT
    lines = circuit_lines(env)
    nodeset = line_start(env, lines)
    vhold, tried, latency, state_file = hold_point(env, lines, nodeset)
    state = start_state(env, state_file, lines)

    # SEEDS
    errors, delays, pp = {}, {}, {}
    for seed in SEEDS:
        run_ngspice(env, f"seed{seed}", seed_deck(env, seed, vhold, latency, lines, state))
        errors[seed], delays[seed] = spacing_errors(edge_times(env, f"seed{seed}"))
        pp[seed] = peak_to_peak(errors[seed])
    worst, spacing_pp = worst_seed(pp)
    sigma = pooled_stage_sigma([errors[s] for s in SEEDS], [delays[s] for s in SEEDS])
    residual = np.array([delays[s] for s in SEEDS]) - PERIOD
    wall = time.monotonic() - start

    # FIGURES
    for seed in SEEDS:
        print(f"seed{seed}_pp_ps = {pp[seed] * 1e12:.3f}")
    for index, (vctrl, delay) in enumerate(tried):
        print(f"nominal{index}_vctrl_v = {vctrl:.4f}")
        print(f"nominal{index}_d_ps = {delay * 1e12:.2f}")
    print(f"spacing_pp_ps = {spacing_pp * 1e12:.3f}")
    print(f"worst_seed = {worst}")
    print(f"stage_sigma_pct = {sigma * 100:.3f}")
    print(f"seeds = {len(SEEDS)}")
    print(f"vt_sigma_mv = {env['sigma'] * 1e3:.2f}")
    print(f"fref_ghz = {FREF / 1e9:.3f}")
    print(f"vctrl_hold_v = {vhold:.4f}")
    print(f"d_minus_t_mean_ps = {residual.mean() * 1e12:.3f}")
    print(f"d_minus_t_sigma_ps = {residual.std(ddof=1) * 1e12:.3f}")
    print(f"devices = {transistor_count(lines)}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        sys.exit(1)
