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
from rimec.line import (band_overlaps, frequency_range, largest_magnitude, line_delay,  # noqa: E402
                        lock_band, lock_point, narrowest, phase_rises, points_around, refbuf_skews,
                        stage_spread, supply_sensitivity)
from rimec.netlist import count_transistors  # noqa: E402

LOAD_CELL = "INVx1_ASAP7_75t_R"
WINDOW = (0.22, 0.45)
BANDS = range(8)
T_LOCK = 1 / 1.2e9         # reference period of the Kd point (s)
KD_STEP = 0.010            # half span of the Kd difference (V)
REF_PERIOD = 1.0e-9        # reference period of the refbuf skew run (s)
REF_EDGE = 25e-12
FINE_STEP = "1p"
# The starved ramps take over 100 ps, so the sweep runs at a 5 ps maximum step. The
# lock point is run again at 1 ps and the difference is printed as step_error_ps.
SWEEP_STEPS = ("5p", "4p", "2p", "1p")  # a point that stalls is run again at the next one
# At -40 C half the points stalled at 5 ps on the replica bias's enable node, each after
# part of its run, and 23 of 24 ran at 4 ps, so a sweep below 0 C starts there.
COLD_STEPS = SWEEP_STEPS[1:]
LINE_STOP = "8n"           # a point ends once phase 8 has risen, long before this
SUPPLY_STEP = 0.010        # supply moved each way for the line's supply sensitivity (V)


class BenchError(Exception):
    pass


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["steps"] = COLD_STEPS if float(env["SIGNOFF_TEMP"]) < 0 else SWEEP_STEPS
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    for cell in ("refbuf", "delay_cell", "replica_bias", "tap", LOAD_CELL.lower()):
        if cell not in defined:
            raise BenchError(f"{cell} is not in {env['SIGNOFF_NETLIST']}; list it in the bench's cells")
    env["netlist_text"] = netlist
    env["vcdl"] = ROOT / "core" / "vcdl.sp"
    return env


def preamble(env, title):
    return [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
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
MARK = "@@ point"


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


def supply_sources(supply):
    return [f"alter Vdd dc={supply:.6f}", f"alter Ven dc={supply:.6f}",
            f"alter @Vref[pulse] = [ 0 {supply:.6f} 50p {REF_EDGE:.3g} {REF_EDGE:.3g} 5n 10n ]"]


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


# LINE SWEEP
def line_circuit(env, title):
    deck = preamble(env, title)
    deck += ["",
             "* REFERENCE",
             f"Vref refsrc 0 pulse(0 {{vdd}} 50p {REF_EDGE:.3g} {REF_EDGE:.3g} 5n 10n)",
             "Rref refsrc ref 1k",
             "Xrefbuf ref inp inn vdd 0 refbuf",
             "",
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


# nets that a source sets, left out of the nodeset since each point moves some of them
SOURCE_NETS = {"vdd", "en", "vctrl", "band0", "band1", "band2", "refsrc"}


def line_start(env, vmid):
    """Node voltages of the line at rest at band 3 and Vmid, the sweep's nodeset.

    From its default start Newton does not converge on the line, so every point
    would step gmin again; from these nodes a point's operating point takes a
    few iterations, whatever its band and Vctrl.
    """
    deck = line_circuit(env, "line at rest")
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


def line_deck(env, title, points, tag, step, nodeset):
    vdd = env["vdd"]
    deck = line_circuit(env, title)
    deck += [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodeset.items())]
    phases = " ".join(f"v(xline.p{k})" for k in range(9))
    deck += ["", f".save {phases}", ".control", "set wr_singlescale", "set wr_vecnames"]
    # a point of three values runs at its own supply, the reference's swing with it
    for index, (band, vctrl, *supply) in enumerate(points):
        deck += [f"echo {MARK} {index}"]
        if supply:
            deck += supply_sources(supply[0])
        deck += band_sources(band, supply[0] if supply else vdd)
        deck += [f"alter Vctrl dc={vctrl:.6f}",
                 "delete all",
                 f"stop when v(xline.p8) > {0.8 * vdd:.4f}",
                 f"tran {step} {LINE_STOP}",
                 f"wrdata {tag}{index}.txt {phases}",
                 "destroy all"]
    deck += [".endc", ".end"]
    return deck


def phase_times(env, tag, index, supply):
    waves = read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{tag}{index}.txt")
    t, half = waves["time"], supply / 2
    rises = [crossings(t, waves[f"v(xline.p{k})"], half, "rise") for k in range(9)]
    try:
        return phase_rises(rises), len(t)
    except ValueError as error:
        raise BenchError(f"{tag}{index}: {error}") from None


def sweep(env, title, points, tag, nodeset, ladders):
    """Phase times of every point, each run at the first step of its ladder that does not stall.

    ladders gives each point its maximum steps in turn. The points that share a step run in
    one deck; a point whose transient stalls runs again at the next step of its ladder.
    """
    results, rows, retried, names = {}, 0, 0, set()
    rung = {index: 0 for index in range(len(points))}
    while rung:
        step = ladders[min(rung)][rung[min(rung)]]
        todo = [index for index in sorted(rung) if ladders[index][rung[index]] == step]
        name = f"{tag}_{step}"
        while name in names:
            name += "r"
        names.add(name)
        code, text, log = run_ngspice(env, name, line_deck(env, title, [points[i] for i in todo], name, step,
                                                            nodeset))
        parts = re.split(rf"^{MARK} (\d+)\s*$", text, flags=re.M)
        if len(parts) != 2 * len(todo) + 1:
            check_run(code, text, log)
            raise BenchError(f"{log}: {(len(parts) - 1) // 2} of {len(todo)} points ran")
        check_run(code if not STALL.search(text) else 0, parts[0], log)
        for position, index in enumerate(todo):
            segment = parts[2 * position + 2]
            if STALL.search(segment) and rung[index] < len(ladders[index]) - 1:
                rung[index] += 1
                retried += 1
                continue
            check_run(0, segment, log)
            supply = points[index][2] if len(points[index]) > 2 else env["vdd"]
            results[index], more = phase_times(env, name, position, supply)
            rows += more
            del rung[index]
    return [results[i] for i in range(len(points))], rows, retried


def main():
    start = time.monotonic()
    env = environment()
    vdd = env["vdd"]

    # REFBUF AND VMID
    deck, edges = refbuf_deck(env)
    code, text, log = run_ngspice(env, "refbuf", deck)
    check_run(code, text, log)
    skews, steps, vmid = refbuf_skew(env, edges)
    if not WINDOW[0] < vmid < WINDOW[1]:
        raise BenchError(f"vmid = {vmid:.4f} V lies outside the control window")

    # BANDS OVER THE WINDOW
    nodeset = line_start(env, vmid)
    levels = [WINDOW[0], vmid, WINDOW[1]]
    points = [(band, v) for band in BANDS for v in levels]
    results, more, retried = sweep(env, "line delay over bands and vctrl", points, "sweep", nodeset,
                                   [env["steps"]] * len(points))
    steps += more
    delay = {(band, v): line_delay(times) for (band, v), times in zip(points, results)}

    fout_min, fout_max = frequency_range(list(delay.values()))
    overlap, _ = narrowest(band_overlaps([delay[(band, WINDOW[0])] for band in BANDS],
                                         [delay[(band, WINDOW[1])] for band in BANDS]))

    # LOCK POINT AT 1.2 GHz
    band_lock, guess = lock_band(levels, [[delay[(band, x)] for x in levels] for band in BANDS],
                                 T_LOCK, vmid, WINDOW)
    near = points_around(guess, WINDOW, KD_STEP)
    lock_results, more, again = sweep(env, "line delay around the 1.2 GHz lock point",
                                      [(band_lock, v) for v in near], "lock", nodeset,
                                      [env["steps"]] * len(near))
    steps += more
    retried += again
    near_delay = [line_delay(times) for times in lock_results]
    kd, vctrl_lock = lock_point(near, near_delay, T_LOCK, KD_STEP)
    stages = np.diff(lock_results[1])
    fine_results, more, _ = sweep(env, "line delay at the 1.2 GHz lock point, fine step",
                                  [(band_lock, near[1])], "fine", nodeset, [(FINE_STEP,)])
    steps += more
    step_error = line_delay(fine_results[0]) - near_delay[1]

    # SUPPLY SENSITIVITY AT THE LOCK POINT
    # Vctrl stays put against ground while the supply moves, as under ripple with the
    # loop too slow to follow.
    supplies = [vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP]
    supply_results, more, again = sweep(env, "line delay at the 1.2 GHz lock point over the supply",
                                        [(band_lock, vctrl_lock, v) for v in supplies], "supply", nodeset,
                                        [env["steps"]] * len(supplies))
    steps += more
    retried += again
    sensitivity = supply_sensitivity(supplies, [line_delay(times) for times in supply_results], vdd)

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
    for band in BANDS:
        print(f"d_vmid_b{band}_ns = {delay[(band, vmid)] * 1e9:.4f}")
    for band in BANDS:
        print(f"d_slow_b{band}_ns = {delay[(band, WINDOW[0])] * 1e9:.4f}")
    for band in BANDS:
        print(f"d_fast_b{band}_ns = {delay[(band, WINDOW[1])] * 1e9:.4f}")
    for k, stage in enumerate(stages, start=1):
        print(f"stage{k}_ps = {stage * 1e12:.3f}")
    print(f"stage_spread_ps = {stage_spread(stages) * 1e12:.3f}")
    print(f"supply_sens_pct_per_pct = {sensitivity:.4f}")
    print(f"kd_ns_per_v = {kd * 1e9:.4f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"band_lock = {band_lock}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"step_error_ps = {step_error * 1e12:.3f}")
    print(f"refbuf_skew_ps = {largest_magnitude(skews) * 1e12:.3f}")
    print(f"devices_line = {devices_line}")
    print(f"devices_deck = {devices_deck}")
    print(f"time_steps = {steps}")
    print(f"retried_points = {retried}")
    print(f"wall_s = {wall:.1f}")
    print(f"step_cost_us = {wall / steps / devices_deck * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"vcdl: {error}", file=sys.stderr)
        sys.exit(1)
