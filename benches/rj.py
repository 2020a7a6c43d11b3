#!/usr/bin/env python3
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from rimec import crossings, read_wrdata  # noqa: E402
from rimec import rj  # noqa: E402
from rimec.line import comparator_window, interpolated_vctrl, pair_delays  # noqa: E402
from rimec.model_params import spice_number  # noqa: E402
from rimec.spicelog import RunError, environment, run  # noqa: E402
from rimec.waves import operating_point  # noqa: E402

BLOCK = ROOT / "benches" / "rj_block.sp"
NOISE = ROOT / "benches" / "rj_noise.sp"
BIAS = ROOT / "benches" / "rj_bias.sp"
LINE = ROOT / "core" / "vcdl.sp"
CORE = ROOT / "core" / "rimec_core.sp"

FREF = 1.2e9
PERIOD = 1 / FREF
BANDWIDTH = 50e6           # the trim's target bandwidth
COMPARATORS = (0.25, 0.42)
NOMINAL_VDD = 0.70
COMPARATOR_SIGMA = 0.004
SWEEP = "dec 10 10k 12g"

# RUNNING BLOCK
# The first edges meet a line at rest and run slow, so a staircase's first level waits LEAD
# periods and the kick run KICK_LEAD. A level lasts SETTLE and LEVEL_SPAN periods, room for
# a delay of up to 1.2 periods. The band and lock runs leave out what the taps drive, which
# does not load the line, at about half the cost of the whole block.
LEAD = 2
KICK_LEAD = 3
SETTLE = 0.3e-9
LEVEL_SPAN = 2.2
LEVEL_RAMP = 20e-12
# The replica bias's enable node stalls some runs ("timestep too small"), which run again at
# the next step of the ladder.
STEPS = ("4p", "3p", "2p", "1p")
STALL = re.compile(r"TRAN:\s+Timestep too small", re.I)

# KICKS
# Each cycle kicks one point of every source; the phases of a source crowd into its edge
# (DENSE of them within 1.5 edge times) and spread SPARSE over the rest of its period.
KICK_CYCLES = 20
CLEAN_BEFORE, CLEAN_AFTER = 2, 1
DENSE, SPARSE = 14, 6
# Each kick is a smooth 3 ps pulse of five points. A 2 ps triangle stalled the ff run at its
# peak on the tap and combiner outputs.
KICK_WIDTH = 3e-12
KICK_SHAPE = (0.0, 0.5, 1.0, 0.5, 0.0)
# Each kick moves its node by about 5 to 30 mV and its edge by about 1 ps, well above the
# 0.1 ps or so by which a 4 ps step lets a clean edge wander.
CHARGE = {"outp": 0.1e-15, "outn": 0.1e-15, "tap": 0.04e-15, "comb": 0.04e-15, "buffer": 0.3e-15,
          "inp": 0.1e-15, "inn": 0.1e-15}
# Noise runs are made only where a kick moved its edge by more than this part of the largest.
QUIET = 0.01
STAGE_A, STAGE_B, TAP_STAGE = 3, 6, 4
# The output's rising edges come from t0, t2, t4 and t6; the combiner is kicked on the edge
# from t2 and the buffer on the edge from t6.
COMB_TAP, BUFFER_TAP = 2, 6


class BenchError(Exception):
    pass


# NETLISTS
def setting(env):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    env["netlist_text"] = text
    env["stage_ports"] = rj.ports(text, "delay_cell")
    for port in ("inp", "inn", "outp", "outn", "vbn", "vbp"):
        if port not in env["stage_ports"]:
            raise BenchError(f"delay_cell has no port {port}")
    line_text = LINE.read_text()
    env["stages"], env["line_ports"] = rj.line_stages(line_text, "vcdl", env["stage_ports"],
                                                        rj.ports(text, "tap"))
    env["bands"] = sorted((p for p in env["line_ports"] if re.fullmatch(r"band\d+", p)),
                          key=lambda p: -int(p[4:]))
    if not env["bands"]:
        raise BenchError("the line has no band ports")
    probes = []
    for stage in env["stages"]:
        probes += [stage["outp"], stage["outn"]]
    env["probes"] = probes
    work = Path(env["SIGNOFF_DIR"])
    (work / "line_probed.sp").write_text(rj.promoted(line_text, "vcdl", probes, "vcdl_probed"))
    found = re.search(r"charge_pump\s+CF=(\S+)", CORE.read_text(), re.I)
    if not found:
        raise BenchError(f"{CORE} sets no CF on its pump")
    env["cf"] = spice_number(found.group(1)) * float(env.get("SIGNOFF_CAP_SCALE") or 1.0)
    block = BLOCK.read_text()
    params = {name: spice_number(value) for name, value in re.findall(r"\b(tfirst|tedge)=(\S+)", block)}
    if set(params) != {"tfirst", "tedge"}:
        raise BenchError(f"{BLOCK} must set tfirst and tedge")
    env["first_edge"] = params["tfirst"] + params["tedge"] / 2


def top_net(stage, port):
    return f"{stage}_{port}"


def line_instance(env):
    nets = [("0" if p == "vss" else p) for p in env["line_ports"]]
    nets += [top_net(f"stage{k}", port) for k in range(len(env["stages"])) for port in ("outp", "outn")]
    return "Xline " + " ".join(nets) + " vcdl_probed"


def band_lines(env, bits):
    """Band sources of every band port, each a value or a PWL text."""
    return [f"V{port} {port} 0 {bits[port]}" for port in env["bands"]]


def band_values(env, band, vdd):
    return {port: f"{vdd * ((band >> int(port[4:])) & 1):g}" for port in env["bands"]}


SECTIONS = {"line": "* OUTPUT PATH", "output": "* PFD", "whole": "* CLEAN CYCLES"}


def block_circuit(env, part="whole"):
    """The block deck's circuit without its analysis: the line, with its output path, or whole."""
    text = BLOCK.read_text()
    cut = text.find(SECTIONS[part])
    if cut < 0:
        raise BenchError(f"{BLOCK} lacks its {SECTIONS[part][2:]} section")
    lines = [line for line in text[:cut].splitlines()
             if not re.match(r"\s*(Vband\d|Xline)\b", line, re.I)]
    return lines


def staircase(values, starts):
    points = [(0.0, values[0])]
    for value, at in zip(values[1:], starts[1:]):
        points += [(at - LEVEL_RAMP, points[-1][1]), (at, value)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def block_deck(env, title, vctrl, bands, stop, step, saved, nodeset, extra=(), part="whole"):
    """A transient of the block; vctrl and each band port's source are values or PWL texts."""
    whole = part == "whole"
    deck = [f"* {title}"] + block_circuit(env, part)[1:]
    deck = [re.sub(r"^Vctrl vctrl 0 .*$", f"Vctrl vctrl 0 {vctrl}", line) for line in deck]
    deck += ["", line_instance(env)] + band_lines(env, bands) + list(extra)
    deck += [f".include {env['SIGNOFF_NETLIST']}", f".include {Path(env['SIGNOFF_DIR']) / 'line_probed.sp'}",
             f".include {env['SIGNOFF_HEADER']}"]
    # The PFD's flip-flops keep the whole block from an operating point at ff, so the whole
    # block starts from the line's rest as initial conditions and the rest from zero.
    start = "uic" if whole else ""
    deck += [f".{'ic' if whole else 'nodeset'} v({node})={volts:.6g}" for node, volts in sorted(nodeset.items())]
    if whole:
        deck += [".ic v(vdd)={vdd} v(en)={vdd}"]
    names = " ".join(f"v({net})" for net in saved)
    deck += [f".save {names}", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.2p {stop:.6g} 0 {step} {start}", f"wrdata {title.split()[0]}.txt {names}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def transient(env, tag, deck):
    """Run deck(step) down the ladder of steps until a run does not stall."""
    for step in STEPS:
        try:
            return run(env["SIGNOFF_DIR"], tag, deck(step))
        except RunError:
            text = (Path(env["SIGNOFF_DIR"]) / f"{tag}.log").read_text()
            if not STALL.search(text) or step == STEPS[-1]:
                raise
            env["retried"] = env.get("retried", 0) + 1


# OPERATING POINT
SOURCE_NETS = {"vdd", "en", "vctrl", "refsrc"}


def rest_point(env):
    """Node voltages of the line at rest, the runs' nodeset or initial state, and Vmid."""
    deck = ["* line at rest"] + block_circuit(env, "line")[1:]
    deck += [line_instance(env)] + band_lines(env, band_values(env, 3, env["vdd"]))
    deck += [f".include {env['SIGNOFF_NETLIST']}", f".include {Path(env['SIGNOFF_DIR']) / 'line_probed.sp'}",
             f".include {env['SIGNOFF_HEADER']}", ".control", "op", "print all", ".endc", ".end"]
    text = run(env["SIGNOFF_DIR"], "rest", "\n".join(deck) + "\n")
    nodes = operating_point(text)
    if "vmid" not in nodes:
        raise BenchError("the operating point printed no vmid")
    keep = {n: v for n, v in nodes.items() if n not in SOURCE_NETS and not n.startswith("band")
            and "%" not in n and "#" not in n}
    return keep, nodes["vmid"]


# RUNNING LINE
def phase_nets(env):
    return [env["stages"][k]["outp"] for k in range(rj.STAGES)]


def level_delays(env, name, starts, stop):
    """D from phase 0 to phase 8 on the last edge of each level, None where the level lost it."""
    waves = read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{name}.txt")
    t, half = waves["time"], env["vdd"] / 2
    rises = [crossings(t, waves[f"v({top_net(f'stage{k}', 'outp')})"], half, "rise") for k in range(rj.STAGES)]
    ends = list(starts[1:]) + [stop]
    delays = []
    for begin, end in zip(starts, ends):
        try:
            delays.append(float(pair_delays(rises, begin + SETTLE, end, PERIOD).sum()))
        except ValueError:
            delays.append(None)
    return delays


def staircase_run(env, title, tag, band_levels, vctrl_levels, nodeset):
    length = SETTLE + LEVEL_SPAN * PERIOD
    starts = [LEAD * PERIOD + k * length for k in range(len(vctrl_levels))]
    stop = starts[-1] + length
    bits = {port: staircase([float(band_values(env, b, env["vdd"])[port]) for b in band_levels], starts)
            for port in env["bands"]}
    saved = [top_net(f"stage{k}", "outp") for k in range(rj.STAGES)]
    transient(env, tag, lambda step: block_deck(env, f"{tag} {title}", staircase(vctrl_levels, starts), bits, stop,
                                                step, saved, nodeset, part="line"))
    return level_delays(env, tag, starts, stop)


def lock(env, nodeset, vmid):
    """Band, Kd and the lock voltage at 1.2 GHz on the running line.

    The band is the fastest whose D at Vmid is T or more, as the band search takes
    it, measured on the lower half of the bands first. A delay the level cannot
    hold (over 1.2 T) counts as longer than T. The lock voltage and Kd come from
    the band's delay at Vmid, halfway to the window's top and at its top, linear
    in 1/D for the one and from the quadratic through the three for the other.
    """
    count = 2 ** len(env["bands"])
    band = None
    for half in (range(count // 2), range(count // 2, count)):
        delays = staircase_run(env, "bands at Vmid", f"bands{half[0]}", list(half), [vmid] * len(half), nodeset)
        reached = [b for b, d in zip(half, delays) if d is None or d >= PERIOD]
        if reached:
            band = reached[0]
            break
    if band is None:
        raise BenchError(f"no band reaches {PERIOD * 1e12:.1f} ps at Vmid")
    low, high = env["window"]
    levels = [vmid, (vmid + high) / 2, high]
    found = staircase_run(env, "band over the window's upper half", "reach", [band] * 3, levels, nodeset)
    points = [(v, d) for v, d in zip(levels, found) if d is not None]
    if len(points) < 2 or points[-1][1] > PERIOD or points[0][1] < PERIOD:
        raise BenchError(f"band {band} does not bring D to {PERIOD * 1e12:.1f} ps between Vmid and the window's top")
    vctrl = interpolated_vctrl([v for v, _ in points], [d for _, d in points], PERIOD)
    if len(points) == 3:
        kd = float(np.polyval(np.polyder(np.polyfit(levels, found, 2)), vctrl))
    else:
        kd = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    return band, kd, vctrl


# CLEAN AND KICKED CYCLES
def saved_nets(env, pfd=True):
    nets = ["ref", "inp", "inn", "vbn", "vbp", "out", "clk_out", "win"] + (["up", "dn"] if pfd else [])
    nets += [top_net(f"stage{k}", port) for k in range(rj.STAGES) for port in ("outp", "outn")]
    nets += [env["stages"][k]["tap"] for k in range(rj.STAGES)]
    return nets


def reference_edges(env, count):
    return env["first_edge"] + PERIOD * np.arange(count)


def victims(env):
    """Every kicked node: its net, the probe edge that shows its shift, the edge before it, its period."""
    stage = lambda k, port: top_net(f"stage{k}", port)  # noqa: E731
    tap = lambda k: env["stages"][k]["tap"]  # noqa: E731
    return {
        "outp": dict(net=stage(STAGE_A, "outp"), centre=stage(STAGE_A, "outp"), probe=stage(STAGE_A + 2, "outp"),
                     before=stage(STAGE_A - 1, "outp"), period=PERIOD, rising=True),
        "outn": dict(net=stage(STAGE_B, "outn"), centre=stage(STAGE_B, "outp"), probe=stage(STAGE_B + 2, "outp"),
                     before=stage(STAGE_B - 1, "outp"), period=PERIOD, rising=False),
        "tap": dict(net=tap(TAP_STAGE), centre=tap(TAP_STAGE), probe=tap(TAP_STAGE),
                    before=stage(TAP_STAGE, "outp"), period=PERIOD, rising=True),
        "comb": dict(net="out", centre=f"out@{COMB_TAP}", probe=f"clk_out@{COMB_TAP}", before=tap(COMB_TAP),
                     period=PERIOD / 4, rising=True),
        "buffer": dict(net="clk_out", centre=f"clk_out@{BUFFER_TAP}", probe=f"clk_out@{BUFFER_TAP}",
                       before=tap(BUFFER_TAP), period=PERIOD / 4, rising=True),
        "inp": dict(net="inp", centre="inp", probe=stage(1, "outp"), before=None, period=PERIOD, rising=True),
        "inn": dict(net="inn", centre="inp", probe=stage(1, "outp"), before=None, period=PERIOD, rising=False),
    }


def edge_chain(env, waves, start):
    """Rising crossing of every net on the edge that leaves the reference at start (s)."""
    t, half = waves["time"], env["vdd"] / 2
    rises = lambda net: crossings(t, waves[f"v({net})"], half, "rise")  # noqa: E731
    after = lambda times, at: times[times > at][0] if np.any(times > at) else None  # noqa: E731
    edge = {"inp": after(rises("inp"), start)}
    previous = edge["inp"]
    for k in range(rj.STAGES):
        net = top_net(f"stage{k}", "outp")
        edge[net] = after(rises(net), previous)
        previous = edge[net]
        if previous is None:
            raise BenchError(f"the edge from {start * 1e9:.3f} ns never reaches stage {k}")
        tap = env["stages"][k]["tap"]
        edge[tap] = after(rises(tap), previous)
    for k in (COMB_TAP, TAP_STAGE, BUFFER_TAP):
        edge[f"out@{k}"] = after(rises("out"), edge[env["stages"][k]["tap"]])
        edge[f"clk_out@{k}"] = after(rises("clk_out"), edge[f"out@{k}"])
    if any(value is None for value in edge.values()):
        raise BenchError(f"the edge from {start * 1e9:.3f} ns is lost on its way")
    return edge


def edge_time(t, v, level, rising):
    return crossings(t, v, level, "rise" if rising else "fall")


def transition(env, waves, net, centre, rising):
    """20 to 80 % transition time of net around centre."""
    t, v = waves["time"], waves[f"v({net})"]
    low = edge_time(t, v, 0.2 * env["vdd"], rising)
    high = edge_time(t, v, 0.8 * env["vdd"], rising)
    first, second = (low, high) if rising else (high, low)
    start = first[np.argmin(np.abs(first - centre))]
    end = second[second > start]
    if len(end) == 0:
        raise BenchError(f"{net} has no whole edge near {centre * 1e9:.3f} ns")
    return float(end[0] - start)


def pulse_width(env, waves, net, start):
    t, v, half = waves["time"], waves[f"v({net})"], env["vdd"] / 2
    rise = crossings(t, v, half, "rise")
    fall = crossings(t, v, half, "fall")
    rise = rise[rise > start]
    if len(rise) == 0:
        raise BenchError(f"{net} never rises after {start * 1e9:.3f} ns")
    end = fall[fall > rise[0]]
    if len(end) == 0:
        raise BenchError(f"{net} never falls after {rise[0] * 1e9:.3f} ns")
    return float(end[0] - rise[0])


def clean_cycles(env, band, vctrl, nodeset):
    """The settled block at the lock point: edge offsets, transition times, D and the PFD's overlap."""
    stop = (KICK_LEAD + CLEAN_BEFORE + 1.6) * PERIOD + env["first_edge"]
    transient(env, "clean", lambda step: block_deck(env, "clean block at the lock point", f"{vctrl:.6f}",
                                                    band_values(env, band, env["vdd"]), stop, step,
                                                    saved_nets(env), nodeset))
    waves = read_wrdata(Path(env["SIGNOFF_DIR"]) / "clean.txt")
    start = reference_edges(env, KICK_LEAD + CLEAN_BEFORE + 1)[KICK_LEAD + CLEAN_BEFORE]
    edge = edge_chain(env, waves, start)
    offsets = {net: at - start for net, at in edge.items()}
    widths = {}
    for name, victim in victims(env).items():
        centre = edge[victim["centre"]]
        widths[name] = transition(env, waves, victim["net"], centre, victim["rising"])
    delay = edge[top_net("stage8", "outp")] - edge[top_net("stage0", "outp")]
    on_time = np.mean([pulse_width(env, waves, "up", edge[env["stages"][0]["tap"]] - 0.1 * PERIOD),
                       pulse_width(env, waves, "dn", edge[env["stages"][8]["tap"]] - 0.1 * PERIOD)])
    return dict(waves=waves, start=start, offsets=offsets, widths=widths, delay=delay, on_time=float(on_time))


def kick_phases(width, period):
    """Phases (s) from the edge: DENSE within 1.5 edge times, SPARSE over the rest of the period."""
    span = min(1.5 * width, 0.4 * period)
    dense = np.linspace(-span, span, DENSE)
    gap = period - 2 * span
    sparse = span + gap * (np.arange(1, SPARSE + 1) / (SPARSE + 1))
    sparse = (sparse + period / 2) % period - period / 2
    return np.sort(np.concatenate([dense, sparse]))


def kick_plan(env, clean):
    """(victim, cycle, phase) of every kick; the reference sources alternate between inp and inn."""
    plan = []
    grids = {name: kick_phases(clean["widths"][name], victim["period"]) for name, victim in victims(env).items()}
    cycles = range(KICK_LEAD + CLEAN_BEFORE, KICK_LEAD + CLEAN_BEFORE + KICK_CYCLES)
    for index, cycle in enumerate(cycles):
        for name in ("outp", "outn", "tap", "comb", "buffer"):
            plan.append((name, cycle, grids[name][index]))
        source = "inp" if index % 2 == 0 else "inn"
        plan.append((source, cycle, grids[source][index // 2 * 2 + (index % 2)]))
    return plan


def kick_sources(env, clean, plan):
    edges = reference_edges(env, KICK_LEAD + CLEAN_BEFORE + KICK_CYCLES + CLEAN_AFTER + 1)
    lines = ["", "* CHARGE KICKS"]
    for name, victim in victims(env).items():
        times = sorted(edges[cycle] + clean["offsets"][victim["centre"]] + phase
                       for source, cycle, phase in plan if source == name)
        if not times:
            continue
        segments = len(KICK_SHAPE) - 1
        area = sum(a + b for a, b in zip(KICK_SHAPE, KICK_SHAPE[1:])) / (2 * segments)
        peak = CHARGE[name] / (KICK_WIDTH * area)
        points = ["0 0"]
        for at in times:
            points += [f"{at + KICK_WIDTH * k / (len(KICK_SHAPE) - 1):.7g} {peak * level:.6g}"
                       for k, level in enumerate(KICK_SHAPE)]
        lines.append(f"Ikick_{name} 0 {victim['net']} pwl({' '.join(points)})")
    return lines


def kicked_cycles(env, band, vctrl, nodeset, clean):
    plan = kick_plan(env, clean)
    total = KICK_LEAD + CLEAN_BEFORE + KICK_CYCLES + CLEAN_AFTER
    stop = env["first_edge"] + (total + 0.5) * PERIOD
    transient(env, "kicked", lambda step: block_deck(env, "kicked block at the lock point", f"{vctrl:.6f}",
                                                     band_values(env, band, env["vdd"]), stop, step,
                                                     saved_nets(env, pfd=False), nodeset,
                                                     kick_sources(env, clean, plan), part="output"))
    waves = read_wrdata(Path(env["SIGNOFF_DIR"]) / "kicked.txt")
    edges = reference_edges(env, total)
    chains = {cycle: edge_chain(env, waves, edges[cycle]) for cycle in range(KICK_LEAD, total)}
    clean_set = list(range(KICK_LEAD, KICK_LEAD + CLEAN_BEFORE)) + list(range(total - CLEAN_AFTER, total))
    base = {net: np.mean([chains[c][net] - edges[c] for c in clean_set]) for net in chains[KICK_LEAD]}
    # the floor is the largest wander of a measured edge over the clean cycles
    measured = {v[key] for v in victims(env).values() for key in ("probe", "before") if v[key]}
    drift = max(abs(chains[c][net] - edges[c] - base[net]) for c in clean_set for net in measured)
    shift = lambda cycle, net: 0.0 if net is None else chains[cycle][net] - edges[cycle] - base[net]  # noqa: E731
    results = {name: [] for name in victims(env)}
    for name, cycle, phase in plan:
        victim = victims(env)[name]
        moved = shift(cycle, victim["probe"]) - shift(cycle, victim["before"])
        # the phase counts from where the victim's edge ran in this run's clean cycles
        actual = phase + clean["offsets"][victim["centre"]] - base[victim["centre"]]
        results[name].append((actual, moved / CHARGE[name]))
    return results, drift, len(waves["time"])


# NOISE AT THE POINTS OF THE CYCLE
def cell_points(env, clean, name, phase):
    """The held ports of the noise deck for one source at one phase, from the clean cycle."""
    waves, start = clean["waves"], clean["start"]
    victim = victims(env)[name]
    at = start + clean["offsets"][victim["centre"]] + phase
    value = lambda net: float(np.interp(at, waves["time"], waves[f"v({net})"]))  # noqa: E731
    stage = lambda k, port: value(top_net(f"stage{k}", port))  # noqa: E731
    if name in ("outp", "outn"):
        k = STAGE_A if name == "outp" else STAGE_B
        return {"stage_inp": stage(k - 1, "outp"), "stage_inn": stage(k - 1, "outn"),
                "stage_outp": stage(k, "outp"), "stage_outn": stage(k, "outn"),
                "stage_vbn": value("vbn"), "stage_vbp": value("vbp")}
    if name == "tap":
        return {"tap_in": stage(TAP_STAGE, "outp"), "tap_out": value(env["stages"][TAP_STAGE]["tap"])}
    if name == "comb":
        held = {f"comb_t{k}": value(env["stages"][k]["tap"]) for k in range(8)}
        return dict(held, comb_out=value("out"), comb_win=value("win"))
    if name == "buffer":
        return {"buffer_in": value("out"), "buffer_out": value("clk_out")}
    return {"refbuf_ref": value("ref"), "refbuf_inp": value("inp"), "refbuf_inn": value("inn")}


# A held point may step gmin and then the sources before it converges, so only errors void a
# noise run; every spectrum it must write is read back.
NOISE_FAILURE = re.compile(r"\berror\b|timestep too small|aborted|simulation\(s\) failed", re.I)


def run_noise(env, name, lines):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    with open(folder / f"{name}.log", "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    bad = [line.strip() for line in text.splitlines() if NOISE_FAILURE.search(line)]
    if bad or done.returncode:
        raise BenchError(f"{name}: {bad[0] if bad else f'ngspice exited with {done.returncode}'}; "
                         f"see {folder / name}.log")
    return text


SENSE = {"outp": ("sense_stage_outp", "Vstage_outp"), "outn": ("sense_stage_outn", "Vstage_outn"),
         "tap": ("sense_tap_out", "Vtap_out"), "comb": ("sense_comb_out", "Vcomb_out"),
         "buffer": ("sense_buffer_out", "Vbuffer_out"), "inp": ("sense_refbuf_inp", "Vrefbuf_inp"),
         "inn": ("sense_refbuf_inn", "Vrefbuf_inn")}


def noise_deck_lines(env, path, band, extra=()):
    text = path.read_text()
    cut = text.find(".control")
    if cut < 0:
        raise BenchError(f"{path} has no control section")
    lines = [line for line in text[:cut].splitlines() if not re.match(r"\s*Vband\d", line, re.I)]
    lines = [_stage_instance(env, line) for line in lines]
    lines += band_lines(env, band_values(env, band, env["vdd"])) + list(extra)
    return lines + [f".include {env['SIGNOFF_NETLIST']}", f".include {LINE}", f".include {env['SIGNOFF_HEADER']}"]


def _stage_instance(env, line):
    # the line's and the delay cell's ports come from their subcircuits, so a wider band code still fits
    if re.match(r"\s*Xline\b", line, re.I):
        return "Xline " + " ".join("0" if p == "vss" else p for p in env["line_ports"]) + " vcdl"
    if not re.match(r"\s*Xstage\b", line, re.I):
        return line
    nets = [p if p.startswith("band") else ("vdd" if p == "vdd" else "0" if p == "vss" else f"stage_{p}")
            for p in env["stage_ports"]]
    return "Xstage " + " ".join(nets) + " delay_cell"


def cell_noise(env, band, points):
    """Noise current density at each held output, one run per (source, phase, ports)."""
    lines = noise_deck_lines(env, NOISE, band)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (name, _, held) in enumerate(points):
        control += [f"alterparam {param}={volts:.6f}" for param, volts in held.items()]
        sense, source = SENSE[name]
        control += ["reset", f"noise v({sense}) {source} {SWEEP}",
                    f"wrdata noise_{index:03d}.txt noise{2 * index + 1}.onoise_spectrum"]
    run_noise(env, "noise", lines + control + [".endc", ".end"])
    return [rj.load_noise(Path(env["SIGNOFF_DIR"]) / f"noise_{index:03d}.txt") for index in range(len(points))]


def bias_noise(env, band, vctrl):
    """Vctrl-referred bias noise (V/rtHz), the pump's noise current on and idle, and Icp."""
    lines = noise_deck_lines(env, BIAS, band)
    lines = [re.sub(r"^\.param vhold=.*$", f".param vhold={vctrl:.6f}", line) for line in lines]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"noise v(vbp) Vctrl {SWEEP}", "wrdata bias_vbp_out.txt noise1.onoise_spectrum",
               "wrdata bias_vbp_in.txt noise1.inoise_spectrum",
               f"noise v(vbn) Vctrl {SWEEP}", "wrdata bias_vbn_out.txt noise3.onoise_spectrum",
               "wrdata bias_vbn_in.txt noise3.inoise_spectrum",
               "alterparam up=1", "alterparam dn=1", "reset",
               f"noise v(sense_pump) Vctrl {SWEEP}", "wrdata pump_on.txt noise5.onoise_spectrum",
               "alterparam up=0", "alterparam dn=0", "reset",
               f"noise v(sense_pump) Vctrl {SWEEP}", "wrdata pump_idle.txt noise7.onoise_spectrum",
               "alterparam up=1", "reset", "op", "print i(vctrl)",
               "alterparam up=0", "alterparam dn=1", "reset", "op", "print i(vctrl)", ".endc", ".end"]
    text = run_noise(env, "bias", lines + control)
    currents = [float(value) for value in re.findall(r"^i\(vctrl\)\s*=\s*(\S+)", text, re.M)]
    if len(currents) != 2:
        raise BenchError("the bias run printed no pump currents")
    folder = Path(env["SIGNOFF_DIR"])
    spectra = {name: rj.load_noise(folder / f"{name}.txt")
               for name in ("bias_vbp_out", "bias_vbp_in", "bias_vbn_out", "bias_vbn_in", "pump_on", "pump_idle")}
    return spectra, currents


# BUDGET
def budget(env, kicks, spectra_at, bias, currents, kd, on_time):
    frequency = bias["pump_on"][0]
    inside = rj.in_band(frequency)
    band = frequency[inside]
    g = rj.loop_gain_target(FREF, BANDWIDTH)
    psd = {}

    # KICKED SOURCES
    edge = {}
    for name, points in kicks.items():
        phases = np.array([phase for phase, _ in points])
        order = np.argsort(phases)
        gamma = np.array([value for _, value in points])[order]
        white, flicker = [], []
        for index in order:
            level, excess = rj.split_spectrum(*spectra_at[name][index], FREF)
            white.append(level)
            flicker.append(excess[inside])
        edge[name] = rj.edge_psd(phases[order], gamma, white, np.array(flicker), victims(env)[name]["period"])
    stages = rj.stage_weights(band, FREF, g)
    psd["line"] = rj.output_psd(stages, edge["outp"] + edge["outn"])
    psd["taps"] = rj.output_psd(rj.tap_weights(band, FREF, g), edge["tap"])
    psd["refbuf"] = rj.output_psd([rj.refbuf_weight(band, FREF, g)], edge["inp"] + edge["inn"])
    psd["combiner"] = edge["comb"]
    psd["buffer"] = edge["buffer"]

    # BIAS
    referred = {node: rj.referred_bias(frequency, [(bias[f"bias_{node}_out"][1], bias[f"bias_{node}_in"][1])])
                for node in ("vbp", "vbn")}
    worse = rj.referred_bias(frequency, [(bias[f"bias_{node}_out"][1], bias[f"bias_{node}_in"][1])
                                         for node in ("vbp", "vbn")])
    psd["bias"] = rj.bias_psd(frequency, worse, FREF, g, kd)

    # PUMP AND FILTER
    icp = float(np.mean(np.abs(currents)))
    on_white, on_flicker = rj.split_spectrum(*bias["pump_on"], FREF)
    idle_white, idle_flicker = rj.split_spectrum(*bias["pump_idle"], FREF)
    charge = rj.pump_psd(on_time, PERIOD, on_white, on_flicker[inside], idle_white, idle_flicker[inside])
    psd["pump"] = rj.output_psd([rj.pump_weight(band, FREF, g, icp)], charge)

    parts = {name: rj.rms(band, value) for name, value in psd.items()}
    total = rj.rms(band, sum(psd.values()))
    integrated = {node: rj.rms(band, (referred[node][inside]) ** 2) for node in referred}
    return dict(band=band, psd=psd, parts=parts, total=total, g=g, icp=icp, referred=integrated,
                g_mid=icp * abs(kd) / env["cf"])


def main():
    started = time.monotonic()
    env = environment()
    env["vdd"] = float(env["SIGNOFF_VDD"])
    setting(env)
    env["window"] = comparator_window(env["vdd"], *COMPARATORS, NOMINAL_VDD, COMPARATOR_SIGMA)

    # LOCK POINT
    nodeset, vmid = rest_point(env)
    band, kd, vctrl = lock(env, nodeset, vmid)

    # SENSITIVITIES
    clean = clean_cycles(env, band, vctrl, nodeset)
    kicks, drift, rows = kicked_cycles(env, band, vctrl, nodeset, clean)

    # DEVICE NOISE
    points = [(name, phase, cell_points(env, clean, name, phase)) for name in kicks for phase, gamma in kicks[name]
              if abs(gamma) > QUIET * max(abs(value) for _, value in kicks[name])]
    spectra = dict(zip([(name, phase) for name, phase, _ in points], cell_noise(env, band, points)))
    silent = next(iter(spectra.values()))
    spectra_at = {name: [spectra.get((name, phase), (silent[0], 0 * silent[1])) for phase, _ in kicks[name]]
                  for name in kicks}
    bias, currents = bias_noise(env, band, vctrl)
    result = budget(env, kicks, spectra_at, bias, currents, kd, clean["on_time"])
    np.savez(Path(env["SIGNOFF_DIR"]) / "phase_noise.npz", frequency=result["band"],
             **{name: value for name, value in result["psd"].items()},
             **{f"isf_{name}": np.array(value) for name, value in kicks.items()})
    wall = time.monotonic() - started

    # FIGURES
    print(f"note: {rj.NOTE}")
    print(f"rj_rms_ps = {result['total'] * 1e12:.4f}")
    shares = rj.shares(result["parts"])
    for name, value in result["parts"].items():
        print(f"rj_{name}_ps = {value * 1e12:.4f}")
        print(f"share_{name}_pct = {shares[name]:.2f}")
    print(f"loop_g = {result['g']:.4f}")
    print(f"loop_bw_mhz = {rj.loop_bandwidth(result['g'], FREF) / 1e6:.2f}")
    print(f"loop_g_mid_code = {result['g_mid']:.4f}")
    print(f"icp_mid_ua = {result['icp'] * 1e6:.3f}")
    print(f"cf_ff = {env['cf'] * 1e15:.1f}")
    print(f"kd_ns_per_v = {kd * 1e9:.4f}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"band_lock = {band}")
    print(f"d_minus_t_ps = {(clean['delay'] - PERIOD) * 1e12:.3f}")
    print(f"pump_on_ps = {clean['on_time'] * 1e12:.2f}")
    print(f"bias_vbp_referred_uv = {result['referred']['vbp'] * 1e6:.2f}")
    print(f"bias_vbn_referred_uv = {result['referred']['vbn'] * 1e6:.2f}")
    for name, kicked in kicks.items():
        print(f"kicks_{name} = {len(kicked)}")
        print(f"isf_peak_{name}_ps_per_fc = {max(abs(v) for _, v in kicked) * 1e-3:.4f}")
    print(f"kick_floor_ps = {drift * 1e12:.4f}")
    print(f"noise_points = {len(points)}")
    print(f"time_steps_kicked = {rows}")
    print(f"retried_runs = {env.get('retried', 0)}")
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, rj.JitterError, ValueError, OSError) as error:
        print(f"rj: {error}", file=sys.stderr)
        sys.exit(1)
