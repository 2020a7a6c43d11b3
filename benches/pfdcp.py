#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec import pump as measure  # noqa: E402
from rimec.measure import crossings, worst  # noqa: E402
from rimec.waves import read_wrdata  # noqa: E402

EDGE = 25e-12
SETTLE = 0.6e-9  # flip-flop settling after uic, before the first source edge
VMID_GUESS = 0.335
WINDOW = (0.22, 0.45)  # the pump's range
CONTROL_WINDOW = (0.25, 0.42)  # the window comparators' range, for mismatch times overlap
MID_CODE = 16
CF_BENCH = "250f"

# the arm is released this far (in periods) after a reference edge at the PFD pin
ARM_PHASES = [0.0, 0.25, 0.5, 0.75]
DELAYS = [0.7, 1.0, 8.0 / 7.0, 1.3]  # line delay D in periods
OFFSETS_PS = [0.0, -6.0, 6.0]  # fb against ref at D = T, for the zero-charge search
WARM_CYCLES = 2  # extra cycles at the first offset, while the pump's switch nodes reach their periodic state
CYCLES_PER_OFFSET = 2
# Maximum steps, each tried in turn where a run stops on a too-small step. At tt, 2 ps moved the
# offset by 0.005 ps and the overlap by 0.1 ps against 1 ps; the net pulses of the arming cases are
# tens of ps wide. A 6 ps step stalled at tt, and 4 ps stalls the cases at ff within 5 ps of the start.
OFFSET_STEPS = ["2p", "1p"]
CASES_STEPS = ["4p", "2p"]

# FINE WINDOW BUDGET
# Hold time of DFFASRHQNx1_ASAP7_75t_R for falling data, from the kit's Liberty
# (asap7sc7p5t_SEQ_RVT_{TT,SS,FF}_nldm_220123.lib, hold_rising fall_constraint), the larger at a
# 5 or 10 ps clock transition and a 40 ps data transition; the sampler's DFFHQNx1 is shorter. The
# bench fails if up or dn falls slower than that.
HOLD_PS = {"tt": 23.55, "ss": 32.03, "ff": 18.32}
HOLD_DATA_SLEW_PS = 40.0
GUARD_PS = 10.0


def fail(message):
    print(f"pfdcp: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    """Run only under signoff: no default supply, models or corner."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {', '.join(missing)} (run this bench through signoff)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        fail(f"SIGNOFF_VDD is {vdd}")
    process = os.environ["SIGNOFF_PROCESS"].lower()
    if process not in HOLD_PS:
        fail(f"no flip-flop hold time for process {process!r}")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "work": Path(os.environ["SIGNOFF_DIR"]).resolve(), "vdd": vdd, "process": process}


class Stalled(Exception):
    pass


def run_deck(work, name, text, may_stall=False):
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text()
    if may_stall and re.search(r"timestep too small", report, re.I):
        raise Stalled(name)
    if result.returncode != 0 or re.search(r"aborted|timestep too small|^\s*error|\bfailed\b", report, re.I | re.M):
        fail(f"simulation {name} failed, see {log}")
    try:
        wave = read_wrdata(work / f"{name}.dat")
    except ValueError as error:
        fail(f"simulation {name}: {error}")
    if len(wave["time"]) < 10:
        fail(f"simulation {name} gave no usable waveforms, see {log}")
    return wave


def header(title, env, method="trap"):
    # the corner's header holds vdd, res_scale, cap_scale and wire_cap; there are no defaults
    return [title,
            f".include {env['header']}",
            f".include {env['netlist']}",
            f".options method={method} klu",
            "Vdd vdd 0 {vdd}"]


def run_stepped(work, name, deck, steps):
    """Run a deck at the first maximum step in steps that does not stall; returns (waves, step in ps)."""
    for k, step in enumerate(steps):
        try:
            return run_deck(work, name, deck(step), may_stall=k + 1 < len(steps)), float(step.rstrip("p"))
        except Stalled:
            (work / f"{name}.log").rename(work / f"{name}_{step}.log")
    fail(f"simulation {name} stalled at every step")


def control(name, step, stop, vectors, max_step, vdd):
    # vdd is given as an initial condition too, so capacitors to vdd start at their .ic voltage
    return [f".ic v(vdd)={vdd}",
            ".save " + " ".join(vectors),
            f".tran {step} {stop:.5e} 0 {max_step} uic",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=15",
            "run",
            f"wrdata {name}.dat " + " ".join(vectors),
            ".endc",
            ".end"]


def code_bits(code):
    return " ".join("vdd" if (code >> k) & 1 else "0" for k in range(4, -1, -1))


def bias(lines, vctrl):
    """A replica bias that reads vctrl and gives vbn, vbp and the pump's Vmid, as in the core."""
    lines += [f"Xbias {vctrl} vbn vbp vmid vdd vdd 0 replica_bias"]


def cell_lines(netlist, cell):
    """Element lines of a subcircuit in the netlist, continuation lines joined, comments dropped."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        fail(f"the netlist has no {cell}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    body = []
    for line in match.group(2).splitlines():
        line = re.split(r"[$;]", line)[0].strip()
        if line and not line.startswith("*"):
            body.append(line.split())
    return ports, body


# INPUT SHAPING

def clock_path(lines, name, source_true, source_comp):
    """Source pin to PFD pin through a delay cell and its tap, as in the line."""
    lines += [f"R{name}p {source_true} {name}_inp {{1k*res_scale}}",
              f"R{name}n {source_comp} {name}_inn {{1k*res_scale}}",
              f"X{name}cell {name}_inp {name}_inn {name}_outp {name}_outn vbn vbp 0 vdd vdd vdd 0 delay_cell",
              f"X{name}tap {name}_outp {name} vdd 0 tap",
              f"X{name}twin {name}_outp {name}_twin vdd 0 tap",
              f"X{name}next {name}_outn {name}_next vdd 0 tap",
              # the core loads t0 and t8 with a dummy tap besides the PFD pin
              f"X{name}dummy {name} {name}_dummy vdd 0 tap"]


def clock_sources(lines, name, edges, vdd, period):
    """Complementary PWL sources with a rising edge at each time in edges, 50 % duty."""
    high = []
    for rise in edges:
        if high and rise <= high[-1][1] + 2 * EDGE:
            high[-1] = (high[-1][0], rise + period / 2)
        else:
            high.append((rise, rise + period / 2))
    points = [(0.0, 0.0)]
    for rise, fall in high:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    true = " ".join(f"{t:.9e} {v:g}" for t, v in points)
    comp = " ".join(f"{t:.9e} {vdd - v:g}" for t, v in points)
    lines += [f"V{name}s {name}_src 0 pwl({true})",
              f"V{name}c {name}_srcn 0 pwl({comp})"]


def arm_path(lines, points, vdd):
    """The arm, as the logic would drive it, through two kit inverters."""
    text = " ".join(f"{t:.9e} {vdd * v:g}" for t, v in points)
    lines += [f"Varm arm_src 0 pwl({text})",
              "Rarm arm_src arm_in {1k*res_scale}",
              "Xarm1 0 vdd arm_in arm_mid INVx1_ASAP7_75t_R",
              "Xarm2 0 vdd arm_mid arm INVx1_ASAP7_75t_R"]


def terminals(words):
    """Terminal nets of an element line: four for a transistor, the pins of an instance, two otherwise."""
    nets = [word.lower() for word in words[1:] if "=" not in word]
    kind = words[0][0].lower()
    if kind in "nm":
        return nets[:4]
    if kind == "x":
        return nets[:-1]
    return nets[:2]


def sampler_load(lines, netlist):
    """The phase sampler's own devices on up and dn, taken from its cell: the lock window's delay
    stages and sampling flip-flops, whose clocks are the delayed PFD edges as in the core."""
    _, body = cell_lines(netlist, "phase_sampler")
    rails = {"vdd", "vss", "0"}
    taken = [words for words in body if {"up", "dn"} & set(terminals(words))]
    # the delay stages: every device whose gate, or capacitor whose node, a taken transistor drives
    driven = {terminals(words)[0] for words in taken if words[0][0].lower() in "nm"} - rails
    grown = True
    while grown:
        grown = False
        for words in body:
            if words in taken:
                continue
            nets, kind = terminals(words), words[0][0].lower()
            if (kind in "nm" and nets[1] in driven) or (kind == "c" and nets[0] in driven):
                taken.append(words)
                if kind in "nm" and nets[0] not in rails:
                    driven.add(nets[0])
                grown = True
    flops = [words for words in taken if words[0][0].lower() == "x"]
    if len(flops) != 2 or len(driven) < 2:
        fail("the phase sampler no longer has one window flip-flop and delay stage on each of up and dn")
    for words in taken:
        nets = terminals(words)
        mapped = ["0" if net == "vss" else net if net in ("up", "dn", "vdd") else f"smp_{net}" for net in nets]
        lines.append(" ".join([f"{words[0]}_smp"] + mapped + words[1 + len(nets):]))
    return sorted(driven)


# PUMP CURRENTS

def internal_nodes(netlist, cell):
    """Nets inside a subcircuit of the netlist that are not its ports."""
    ports, body = cell_lines(netlist, cell)
    nets = set()
    for words in body:
        kind = words[0][0].lower()
        if kind not in "ncr":
            continue
        count = 4 if kind == "n" else 2
        nets.update(word.lower() for word in words[1:1 + count])
    return sorted(nets - {port.lower() for port in ports} - {"0"})


# up, dn, en, cal, win; "trim" holds the levels that the logic drives while it counts windows
PUMP_MODES = {"idle": ("0", "0", "vdd", "0", "0"), "up": ("vdd", "0", "vdd", "0", "0"),
              "dn": ("0", "vdd", "vdd", "0", "0"), "trim": ("0", "0", "0", "vdd", "vdd")}


def middle_voltage(env):
    """Vmid as the replica bias makes it, and the bias's settled nets there."""
    nodes = internal_nodes(env["netlist"], "replica_bias")
    vectors = ["v(vmid)", "v(vbn)", "v(vbp)"] + [f"v(xbias.{node})" for node in nodes]
    lines = header("middle of the control window from the replica bias", env, "gear")
    lines.append(f"Vline vline 0 {VMID_GUESS}")
    bias(lines, "vline")
    lines += control("vmid", "1p", 5e-9, vectors, "20p", env["vdd"])
    wave = run_deck(env["work"], "vmid", "\n".join(lines) + "\n")
    vmid = float(wave["v(vmid)"][-1])
    if not 0.2 < vmid < 0.5:
        fail(f"Vmid from the replica bias is {vmid:.4f} V")
    # the decks with flip-flops start the bias from these nets, as they start each pump from its own
    state = {vector[2:-1]: float(wave[vector][-1]) for vector in vectors}
    return round(vmid, 4), ".ic " + " ".join(f"v({net})={value:.5f}" for net, value in state.items())


def pump_states(env, vmid):
    """Settled voltage of every internal net of one pump at Vmid in each mode."""
    # the many-pump decks start from these states; from all-zero nets, or from a state that the
    # inputs contradict, they can stop on a singular matrix at -40 C
    nodes = internal_nodes(env["netlist"], "charge_pump")
    lines = header("single charge pumps at the middle of the window", env, "gear")
    lines.append(f"Vline vline 0 {vmid}")
    bias(lines, "vline")
    probes = []
    for mode, (up, dn, en, cal, win) in PUMP_MODES.items():
        lines += [f"V{mode} {mode}_v 0 {vmid}",
                  f"X{mode} {up} {dn} {win} {code_bits(MID_CODE)} {en} {cal} 0 vmid {mode}_v vdd 0 charge_pump CF={CF_BENCH}",
                  f".ic v(x{mode}.sense)={vmid} v(x{mode}.replica)={vmid}"]
        probes += [f"v(x{mode}.{node})" for node in nodes]
    lines += control("state", "1p", 16e-9, probes, "50p", env["vdd"])
    wave = run_deck(env["work"], "state", "\n".join(lines) + "\n")
    return {mode: {node: float(wave[f"v(x{mode}.{node})"][-1]) for node in nodes} for mode in PUMP_MODES}


def pump_start(instance, state):
    return ".ic " + " ".join(f"v({instance}.{node})={value:.5f}" for node, value in state.items())


def pump_currents(env, vmid, states):
    levels = sorted({WINDOW[0], CONTROL_WINDOW[0], 0.30, vmid, 0.375, CONTROL_WINDOW[1], WINDOW[1]})
    # gear, because trapezoidal steps ring on a held node at these long steps
    lines = header("charge pump currents over the control window", env, "gear")
    lines.append(f"Vline vline 0 {vmid}")
    bias(lines, "vline")
    probes = []

    def pump(name, vctrl, mode, code):
        up, dn, en, cal, win = PUMP_MODES[mode]
        lines.append(f"V{name} {name}_v 0 {vctrl:.4f}")
        lines.append(f"X{name} {up} {dn} {win} {code_bits(code)} {en} {cal} 0 vmid {name}_v vdd 0 charge_pump CF={CF_BENCH}")
        lines.append(pump_start(f"x{name}", dict(states[mode], sense=vctrl, replica=vctrl)))
        probes.append(f"i(v{name})")

    for k, level in enumerate(levels):
        pump(f"up{k}", level, "up", MID_CODE)
        pump(f"dn{k}", level, "dn", MID_CODE)
    for code in (0, 31):
        pump(f"up_c{code}", vmid, "up", code)
        pump(f"dn_c{code}", vmid, "dn", code)
    pump("trim", vmid, "trim", MID_CODE)
    stop = 12e-9
    lines += control("pump", "1p", stop, probes, "50p", env["vdd"])
    wave = run_deck(env["work"], "pump", "\n".join(lines) + "\n")

    def held(name):
        # the holding source's current, positive when the pump drives current into the held node
        try:
            return measure.held_current(wave["time"], wave[f"i(v{name})"], stop - 2e-9)
        except ValueError as error:
            fail(f"pump {name}: {error}")

    def pair(up_name, dn_name):
        try:
            return measure.pump_currents(held(up_name), held(dn_name))
        except ValueError as error:
            fail(f"pump {up_name} and {dn_name}: {error}")

    up, dn = zip(*[pair(f"up{k}", f"dn{k}") for k in range(len(levels))])
    for level, source, sink in zip(levels, up, dn):
        print(f"window vctrl={level:.3f}V up_ua={source * 1e6:.2f} dn_ua={sink * 1e6:.2f} "
              f"mismatch_pct={measure.mismatch(source, sink) * 100:+.3f}")
    try:
        wide = measure.worst_mismatch(levels, up, dn, *WINDOW)
        narrow = measure.worst_mismatch(levels, up, dn, *CONTROL_WINDOW)
    except ValueError as error:
        fail(str(error))
    mid = levels.index(vmid)
    codes = {code: pair(f"up_c{code}", f"dn_c{code}") for code in (0, 31)}
    # a shut sink is a figure here, not a stop: the trim's row judges it
    sink = -held("trim")
    try:
        share = measure.sink_share(sink, dn[mid])
    except ValueError as error:
        fail(str(error))
    return {
        "icp_up_ua": up[mid] * 1e6,
        "icp_dn_ua": dn[mid] * 1e6,
        "icp_min_ua": 0.5 * sum(codes[0]) * 1e6,
        "icp_max_ua": 0.5 * sum(codes[31]) * 1e6,
        "pump_mismatch_pct": abs(wide[1]) * 100,
        "pump_mismatch_window_pct": narrow[1] * 100,
        "pump_mismatch_window_v": narrow[0],
        "trim_sink_ua": sink * 1e6,
        "trim_sink_ratio": share,
    }


# PFD AND PUMP AT A HELD CONTROL VOLTAGE

def pfd_deck(env, name, title, edges, arm_points, stop, state, vmid, period, max_step, bias_start):
    """PFD through delay cells, with the real pump held at Vmid and the sampler's window on up and dn."""
    vdd = env["vdd"]
    lines = header(title, env)
    lines += ["Vhold hold 0 {:.4f}".format(vmid)]
    bias(lines, "hold")
    lines.append(bias_start)
    clock_sources(lines, "ref", edges["ref"], vdd, period)
    clock_sources(lines, "fb", edges["fb"], vdd, period)
    clock_path(lines, "ref", "ref_src", "ref_srcn")
    clock_path(lines, "fb", "fb_src", "fb_srcn")
    arm_path(lines, arm_points, vdd)
    lines.append("Xpfd ref fb arm up dn vdd 0 pfd")
    lines += [f"Xpump up dn 0 {code_bits(MID_CODE)} vdd 0 0 vmid hold vdd 0 charge_pump CF={CF_BENCH}",
              pump_start("xpump", state)]
    window = sampler_load(lines, env["netlist"])
    if not {"uk", "dk"} <= set(window):
        fail(f"the sampler's window stages drive {window}, not uk and dk")
    vectors = ["v(ref)", "v(fb)", "v(arm)", "v(up)", "v(dn)", "v(smp_uk)", "v(smp_dk)",
               "v(xpfd.both)", "v(xpfd.reset_n)", "i(vhold)"]
    lines += control(name, "1p", stop, vectors, max_step, vdd)
    return "\n".join(lines) + "\n"


def offset_search(env, vmid, state, period, bias_start, current=None):
    """Offset, overlap and pulse figures; the pulse ratio only where the pump's DC current is given."""
    vdd = env["vdd"]
    # cycle 0 arms the PFD; each offset then runs CYCLES_PER_OFFSET cycles and its last one is measured
    first = [1 + WARM_CYCLES + k * CYCLES_PER_OFFSET for k in range(len(OFFSETS_PS))]
    first[0] = 1
    measured = [1 + WARM_CYCLES + (k + 1) * CYCLES_PER_OFFSET - 1 for k in range(len(OFFSETS_PS))]
    cycles = measured[-1] + 1
    ref_edges = [SETTLE + n * period for n in range(cycles + 1)]
    fb_edges = []
    for n, rise in enumerate(ref_edges):
        segment = max([k for k in range(len(OFFSETS_PS)) if n >= first[k]] or [0])
        fb_edges.append(rise + OFFSETS_PS[segment] * 1e-12)
    arm = [(0, 0), (SETTLE / 2, 0), (SETTLE / 2 + EDGE, 1)]
    stop = ref_edges[-1]
    wave, step = run_stepped(env["work"], "offset", lambda step: pfd_deck(
        env, "offset", "offset and overlap of the PFD and pump at a held control voltage",
        {"ref": ref_edges, "fb": fb_edges}, arm, stop, state, vmid, period, step, bias_start), OFFSET_STEPS)
    t = wave["time"]
    level = vdd / 2

    # path delays, used to place the arm edges of the cases
    ref_pin = crossings(t, wave["v(ref)"], level, "rise")
    ref_pin = ref_pin[ref_pin >= SETTLE]
    if len(ref_pin) < cycles:
        fail("the reference did not reach the PFD")
    ref_delay = ref_pin[0] - ref_edges[0]
    arm_pin = crossings(t, wave["v(arm)"], level, "rise")
    if len(arm_pin) == 0:
        fail("the arm did not reach the PFD")
    arm_delay = arm_pin[0] - arm[1][0]

    try:
        charges = [measure.charge(t, wave["i(vhold)"], ref_pin[n] - 0.3 * period, ref_pin[n] + 0.7 * period)
                   for n in measured]
        zero, slope = measure.zero_charge_offset([x * 1e-12 for x in OFFSETS_PS], charges)

        # charge per ps of net pulse over the DC current, and net pulse per ps of input offset
        pulses = {}
        if current is not None:
            nets = []
            for n in measured:
                _, up_net, dn_net, _ = measure.pulse_pair(t, wave["v(up)"], wave["v(dn)"], level,
                                                          ref_pin[n] - 0.2 * period, ref_pin[n] + 0.5 * period,
                                                          period / 2)
                nets.append(up_net - dn_net)
            ratio, width_gain = measure.pulse_ratio([x * 1e-12 for x in OFFSETS_PS], nets, charges, current)
            pulses = {"pump_pulse_ratio": ratio, "pfd_width_gain": width_gain}

        # overlap, reset delay and the window's delay at zero input error
        n = measured[OFFSETS_PS.index(0.0)]
        start, end = ref_pin[n] - 0.2 * period, ref_pin[n] + 0.5 * period
        _, up_width, dn_width, overlap = measure.pulse_pair(t, wave["v(up)"], wave["v(dn)"], level, start, end,
                                                            period / 2)
        reset = measure.edge_delay(t, wave["v(xpfd.both)"], wave["v(xpfd.reset_n)"], level, start, "rise", "fall")
        window = worst([measure.edge_delay(t, wave["v(up)"], wave["v(smp_uk)"], level, start),
                        measure.edge_delay(t, wave["v(dn)"], wave["v(smp_dk)"], level, start)])
        falls = [measure.fall_time(t, wave[f"v({net})"], 0.1 * vdd, 0.9 * vdd, start) for net in ("up", "dn")]
    except ValueError as error:
        fail(f"offset run: {error}")
    return {
        "pfd_offset_ps": zero * 1e12,
        "pfd_overlap_ps": overlap * 1e12,
        "pfd_up_width_ps": up_width * 1e12,
        "pfd_dn_width_ps": dn_width * 1e12,
        "pfd_reset_delay_ps": reset * 1e12,
        "pfd_window_delay_ps": window * 1e12,
        "pfd_output_fall_ps": worst(falls) * 1e12,
        "pump_charge_at_zero_fc": charges[OFFSETS_PS.index(0.0)] * 1e15,
        "pump_gain_fc_per_ps": slope * 1e15 * 1e-12,
        **pulses,
        "offset_step_ps": step,
    }, ref_delay, arm_delay


# FIRST PULSE AFTER ARMING

def schedule(delays):
    """Cases in order: (delay, phase, arm fall, arm rise, window end), times in periods."""
    cases, cycle = [], 1
    for delay in delays:
        for phase in ARM_PHASES:
            # arm low clears the re-timing flop at once, so the arm may rise again within the period;
            # a release that misses the falling edge it coincides with waits one more period
            rise = cycle + phase if phase > 0.5 else cycle + 1 + phase
            length = 3 if phase == 0.5 else 2
            cases.append((delay, phase, cycle + 0.6, rise, cycle + length + 0.58))
            cycle += length
    return cases, cycle + 1


def arming_cases(env, vmid, state, ref_delay, arm_delay, period, bias_start):
    vdd = env["vdd"]
    cases, cycles = schedule(DELAYS)
    start = SETTLE
    ref_edges = [start + n * period for n in range(cycles + 1)]
    fb_edges = []
    for n, rise in enumerate(ref_edges):
        delay = DELAYS[0]
        for case in cases:
            if n >= int(case[2]):
                delay = case[0]
        fb_edges.append(rise + delay * period)
    # the edges before the first case run the line at its first delay
    fb_edges = sorted([rise - period for rise in fb_edges[:2]] + fb_edges)
    fb_edges = [x for x in fb_edges if x > start / 2]

    # arm edges are placed at the PFD pin, relative to the ref pin
    def pin(cycle):
        return start + ref_delay + cycle * period - arm_delay

    arm = [(0, 0), (start / 2, 0), (start / 2 + EDGE, 1)]
    for _, _, fall, rise, _ in cases:
        arm += [(pin(fall), 1), (pin(fall) + EDGE, 0), (pin(rise), 0), (pin(rise) + EDGE, 1)]
    stop = ref_edges[-1]
    wave, step = run_stepped(env["work"], "cases", lambda step: pfd_deck(
        env, "cases", "cases of the PFD first pulse after arming", {"ref": ref_edges, "fb": fb_edges},
        arm, stop, state, vmid, period, step, bias_start), CASES_STEPS)
    t = wave["time"]
    level = vdd / 2
    ref_pin = start + ref_delay

    results = []
    for delay, phase, fall, rise, end in cases:
        try:
            event = measure.pulse_pair(t, wave["v(up)"], wave["v(dn)"], level, ref_pin + rise * period,
                                       ref_pin + end * period, period / 2)
        except ValueError as error:
            fail(f"no first pulse for D = {delay:.3f} T, arm at {phase} T: {error}")
        results.append((delay, phase, event[1] - event[2]))
    try:
        wrong, at_period = measure.first_pulse_signs([(delay, net) for delay, _, net in results])
    except ValueError as error:
        fail(str(error))
    return wrong, at_period, results, step


def main():
    started = time.monotonic()
    parser = argparse.ArgumentParser(description="PFD and charge pump bench")
    # signoff runs the 1.2 GHz end; 1250 runs the 0.8 GHz end by hand
    parser.add_argument("--period-ps", type=float, default=833.33)
    period = parser.parse_args().period_ps * 1e-12
    env = environment()
    cells = Path(env["netlist"]).read_text().lower()
    for cell in ("pfd", "charge_pump", "tap", "delay_cell", "replica_bias", "phase_sampler",
                 "invx1_asap7_75t_r", "dffhqnx1_asap7_75t_r"):
        if f".subckt {cell} " not in cells:
            fail(f"the netlist has no {cell}")

    vmid, bias_start = middle_voltage(env)
    states = pump_states(env, vmid)
    figures = pump_currents(env, vmid, states)
    # the pump's charge per second of net pulse is judged against its mean DC current at Vmid
    current = 0.5 * (figures["icp_up_ua"] + figures["icp_dn_ua"]) * 1e-6
    offset, ref_delay, arm_delay = offset_search(env, vmid, states["idle"], period, bias_start, current)
    figures.update(offset)
    wrong, at_period, results, figures["cases_step_ps"] = arming_cases(env, vmid, states["idle"], ref_delay,
                                                                       arm_delay, period, bias_start)
    for delay, phase, net in results:
        print(f"case D={delay:.3f}T arm={phase:.2f}T net_pulse_ps={net * 1e12:+.1f}")
    figures["pfd_wrong_sign"] = wrong
    figures["pfd_first_pulse_ps_at_t"] = at_period * 1e12

    # budget of the static error and of the fine window
    hold = HOLD_PS[env["process"]]
    if figures["pfd_output_fall_ps"] > HOLD_DATA_SLEW_PS:
        fail(f"up or dn falls in {figures['pfd_output_fall_ps']:.1f} ps, slower than the hold figure assumes")
    try:
        figures["mismatch_overlap_ps"] = measure.mismatch_overlap(
            figures["pump_mismatch_window_pct"] / 100, figures["pfd_overlap_ps"])
        figures["pfd_overlap_margin_ps"] = measure.overlap_margin(
            figures["pfd_overlap_ps"], figures["pfd_window_delay_ps"], hold, GUARD_PS)
    except ValueError as error:
        fail(str(error))
    figures["pfd_hold_ps"] = hold
    figures["vmid_v"] = vmid

    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            fail(f"{name} is missing")
        print(f"{name} = {value:.4g}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
