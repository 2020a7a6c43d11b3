#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# 1.2 GHz reference; PFDCP_PERIOD_PS=1250 runs the 0.8 GHz end by hand
PERIOD = float(os.environ.get("PFDCP_PERIOD_PS", "833.33")) * 1e-12
EDGE = 25e-12
SETTLE = 0.6e-9  # flip-flop settling after uic, before the first source edge
VMID_DEFAULT = 0.335
WINDOW = (0.22, 0.45)
MID_CODE = 16
CF_BENCH = "250f"

# the arm is released this far (in periods) after a reference edge at the PFD pin
ARM_PHASES = [0.0, 0.25, 0.5, 0.75]
DELAYS = [0.7, 1.0, 8.0 / 7.0, 1.3]  # line delay D in periods
OFFSETS_PS = [0.0, -6.0, 6.0]  # fb against ref at D = T, for the zero-charge search
WARM_CYCLES = 2  # extra cycles at the first offset, while the pump's switch nodes reach their periodic state
CYCLES_PER_OFFSET = 2


def fail(message):
    print(f"pfdcp: {message}", file=sys.stderr)
    sys.exit(1)


def run_deck(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text()
    if result.returncode != 0 or re.search(r"aborted|timestep too small|^\s*error", report, re.I | re.M):
        fail(f"simulation {name} failed, see {log}")
    data = work / f"{name}.dat"
    if not data.exists():
        fail(f"simulation {name} wrote no waveforms, see {log}")
    lines = data.read_text().splitlines()
    names = lines[0].lower().split()
    values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if values.ndim != 2 or len(values) < 10 or not np.all(np.isfinite(values)):
        fail(f"simulation {name} gave no usable waveforms, see {log}")
    return {key: values[:, k] for k, key in enumerate(names)}


def header(title, env, method="trap"):
    # defaults first, so the corner's values in the header win
    return [title,
            ".param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f",
            f".include {env['header']}",
            f".include {env['netlist']}",
            f".options method={method} klu",
            "Vdd vdd 0 {vdd}"]


def control(name, step, stop, vectors, max_step, vdd):
    # vdd is given as an initial condition too, so capacitors to vdd start at their .ic voltage
    return [f".ic v(vdd)={vdd}",
            f".tran {step} {stop:.5e} 0 {max_step} uic",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {name}.dat " + " ".join(vectors),
            ".endc",
            ".end"]


def code_bits(code):
    return " ".join("vdd" if (code >> k) & 1 else "0" for k in range(4, -1, -1))


def crossings(t, v, level, rising, start=0.0):
    above = v > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    return times[times >= start]


def charge(t, i, start, stop):
    keep = (t >= start) & (t <= stop)
    tk, ik = t[keep], i[keep]
    return float(np.sum(0.5 * (ik[1:] + ik[:-1]) * np.diff(tk)))


# INPUT SHAPING

def shaping(env, through_line):
    """Return a function that writes one clock path, source pin to PFD pin."""
    if through_line:
        def path(lines, name, source_true, source_comp):
            lines += [f"R{name}p {source_true} {name}_inp {{1k*res_scale}}",
                      f"R{name}n {source_comp} {name}_inn {{1k*res_scale}}",
                      f"X{name}cell {name}_inp {name}_inn {name}_outp {name}_outn vbn vbp 0 vdd vdd vdd 0 delay_cell",
                      f"X{name}tap {name}_outp {name} vdd 0 tap",
                      f"X{name}twin {name}_outp {name}_twin vdd 0 tap",
                      f"X{name}next {name}_outn {name}_next vdd 0 tap"]
        return path

    def path(lines, name, source_true, source_comp):
        lines += [f"R{name}p {source_true} {name}_in {{1k*res_scale}}",
                  f"X{name}tap {name}_in {name} vdd 0 tap",
                  f"X{name}twin {name}_in {name}_twin vdd 0 tap"]
    return path


def line_bias(lines, env):
    lines += ["Vline vline 0 {vmid}",
              "Xlinebias vline vbn vbp line_vmid vdd vdd 0 replica_bias"]


def middle_voltage(env, work):
    """Vmid as the replica bias makes it, or the nominal value without the line."""
    if not env["line"]:
        return VMID_DEFAULT
    lines = header("middle of the control window from the replica bias", env, "gear")
    lines += [f"Vline vline 0 {VMID_DEFAULT}",
              "Xlinebias vline vbn vbp vmid vdd vdd 0 replica_bias"]
    lines += control("vmid", "1p", 5e-9, ["v(vmid)"], "20p", env["vdd"])
    wave = run_deck(work, "vmid", "\n".join(lines) + "\n")
    return round(float(wave["v(vmid)"][-1]), 4)


def clock_sources(lines, name, edges, vdd):
    """Complementary PWL sources with a rising edge at each time in edges, 50 % duty."""
    high = []
    for rise in edges:
        if high and rise <= high[-1][1] + 2 * EDGE:
            high[-1] = (high[-1][0], rise + PERIOD / 2)
        else:
            high.append((rise, rise + PERIOD / 2))
    points = [(0.0, 0.0)]
    for rise, fall in high:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    true = " ".join(f"{t:.8e} {v:g}" for t, v in points)
    comp = " ".join(f"{t:.8e} {vdd - v:g}" for t, v in points)
    lines += [f"V{name}s {name}_src 0 pwl({true})",
              f"V{name}c {name}_srcn 0 pwl({comp})"]


def arm_path(lines, points, vdd):
    text = " ".join(f"{t:.8e} {vdd * v:g}" for t, v in points)
    lines += [f"Varm arm_src 0 pwl({text})",
              "Rarm arm_src arm_in {1k*res_scale}",
              "Narm1n arm_mid arm_in 0 0 nmos_rvt l=20n nfin=1",
              "Narm1p arm_mid arm_in vdd vdd pmos_rvt l=20n nfin=1",
              "Narm2n arm arm_mid 0 0 nmos_rvt l=20n nfin=2",
              "Narm2p arm arm_mid vdd vdd pmos_rvt l=20n nfin=2",
              "Cwarm_mid arm_mid 0 {wire_cap}",
              "Cwarm arm 0 {wire_cap}"]


# PUMP CURRENTS

def internal_nodes(netlist, cell):
    """Nets inside a subcircuit of the netlist that are not its ports."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text().lower())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        fail(f"the netlist has no {cell}")
    ports = {word for word in match.group(1).split() if "=" not in word}
    nets = set()
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] not in "ncr":
            continue
        count = 4 if words[0][0] == "n" else 2
        nets.update(words[1:1 + count])
    return sorted(nets - ports - {"0"})


PUMP_MODES = {"idle": ("0", "0", "0", "0"), "up": ("vdd", "0", "0", "0"),
              "dn": ("0", "vdd", "0", "0"), "cal": ("0", "0", "vdd", "vdd")}  # up, dn, cal, win


def pump_states(env, work, vmid):
    """Settled voltage of every internal net of one pump at Vmid in each mode."""
    # the many-pump decks start from these states; from all-zero nets, or from a state that the
    # inputs contradict, they can stop on a singular matrix at -40 C
    nodes = internal_nodes(env["netlist"], "charge_pump")
    lines = header("single charge pumps at the middle of the window", env, "gear")
    lines.append(f"Vmid vmid 0 {vmid}")
    probes = []
    for mode, (up, dn, cal, win) in PUMP_MODES.items():
        lines += [f"V{mode} {mode}_v 0 {vmid}",
                  f"X{mode} {up} {dn} {win} {code_bits(MID_CODE)} vdd {cal} 0 vmid {mode}_v vdd 0 charge_pump CF={CF_BENCH}",
                  f".ic v(x{mode}.sense)={vmid} v(x{mode}.replica)={vmid}"]
        probes += [f"v(x{mode}.{node})" for node in nodes]
    stop = 16e-9
    lines += control("state", "1p", stop, probes, "50p", env["vdd"])
    wave = run_deck(work, "state", "\n".join(lines) + "\n")
    return {mode: {node: float(wave[f"v(x{mode}.{node})"][-1]) for node in nodes} for mode in PUMP_MODES}


def pump_currents(env, work, vmid, states):
    levels = [WINDOW[0], 0.26, 0.30, vmid, 0.375, 0.41, WINDOW[1]]
    # gear, because trapezoidal steps ring on a held node at these long steps
    lines = header("charge pump currents over the control window", env, "gear")
    lines.append(f".param vmid={vmid}")
    lines.append("Vmid vmid 0 {vmid}")
    probes = []

    def pump(name, vctrl, up, dn, code, en="vdd", cal="0", win="0"):
        lines.append(f"V{name} {name}_v 0 {vctrl:.4f}")
        lines.append(f"X{name} {up} {dn} {win} {code_bits(code)} {en} {cal} 0 vmid {name}_v vdd 0 charge_pump CF={CF_BENCH}")
        mode = "cal" if cal != "0" else "up" if up != "0" else "dn"
        lines.append(pump_start(f"x{name}", dict(states[mode], sense=vctrl, replica=vctrl)))
        probes.append(f"i(V{name})")

    for k, level in enumerate(levels):
        pump(f"up{k}", level, "vdd", "0", MID_CODE)
        pump(f"dn{k}", level, "0", "vdd", MID_CODE)
    for code in (0, 31):
        pump(f"up_c{code}", vmid, "vdd", "0", code)
        pump(f"dn_c{code}", vmid, "0", "vdd", code)
    pump("cal", vmid, "0", "0", MID_CODE, cal="vdd", win="vdd")
    stop = 12e-9
    lines += control("pump", "1p", stop, probes, "50p", env["vdd"])
    wave = run_deck(work, "pump", "\n".join(lines) + "\n")

    t = wave["time"]
    late = t >= stop - 2e-9

    def current(name):
        # current out of the pump into the held node, positive when sourcing
        return float(np.mean(wave[f"i(v{name})"][late]))

    up = [current(f"up{k}") for k in range(len(levels))]
    dn = [-current(f"dn{k}") for k in range(len(levels))]
    for level, source, sink in zip(levels, up, dn):
        print(f"window vctrl={level:.3f}V up_ua={source * 1e6:.2f} dn_ua={sink * 1e6:.2f}")
    mismatch = max(abs(u - d) / (0.5 * (u + d)) for u, d in zip(up, dn)) * 100
    mid = levels.index(vmid)
    return {
        "icp_up_ua": up[mid] * 1e6,
        "icp_dn_ua": dn[mid] * 1e6,
        "icp_min_ua": 0.5 * (current("up_c0") - current("dn_c0")) * 1e6,
        "icp_max_ua": 0.5 * (current("up_c31") - current("dn_c31")) * 1e6,
        "pump_mismatch_pct": mismatch,
        "icp_cal_ua": -current("cal") * 1e6,
    }


def pump_start(instance, bias):
    return ".ic " + " ".join(f"v({instance}.{node})={value:.5f}" for node, value in bias.items())


def pump_leakage(env, work, vmid, bias):
    """Net current into vctrl with the pump gated off and with up and dn idle."""
    lines = header("charge pump leakage at the middle of the window", env, "gear")
    lines.append(f"Vmid vmid 0 {vmid}")
    vdd = env["vdd"]
    gated = dict(bias, enb=vdd, run=0.0)
    for name, up_dn, en, start in (("off", "vdd", "0", gated), ("idle", "0", "vdd", bias)):
        lines.append(f"V{name} {name}_v 0 {vmid}")
        lines.append(f"X{name} {up_dn} {up_dn} 0 {code_bits(MID_CODE)} {en} 0 0 vmid {name}_v vdd 0 charge_pump CF={CF_BENCH}")
        lines.append(pump_start(f"x{name}", start))
    # switch nodes that float when off settle on leakage alone, which takes microseconds
    stop = 3e-6
    lines += control("leak", "1p", stop, ["i(Voff)", "i(Vidle)"], "5n", env["vdd"])
    wave = run_deck(work, "leak", "\n".join(lines) + "\n")
    late = wave["time"] >= stop - 0.2e-6
    return {"pump_leak_off_pa": float(np.mean(wave["i(voff)"][late])) * 1e12,
            "pump_leak_idle_pa": float(np.mean(wave["i(vidle)"][late])) * 1e12}


# PFD AND PUMP AT A HELD CONTROL VOLTAGE

def pfd_deck(env, name, title, ref_edges, fb_edges, arm_points, stop, bias, vmid, through_line):
    vdd = env["vdd"]
    path = shaping(env, through_line)
    lines = header(title, env)
    lines.append(f".param vmid={vmid}")
    if through_line:
        line_bias(lines, env)
    clock_sources(lines, "ref", ref_edges, vdd)
    clock_sources(lines, "fb", fb_edges, vdd)
    path(lines, "ref", "ref_src", "ref_srcn")
    path(lines, "fb", "fb_src", "fb_srcn")
    arm_path(lines, arm_points, vdd)
    lines.append("Xpfd ref fb arm up dn vdd 0 pfd")
    vectors = ["v(ref_src)", "v(ref)", "v(fb)", "v(arm_src)", "v(arm)", "v(up)", "v(dn)",
               "v(xpfd.both)", "v(xpfd.reset_n)"]
    if bias:
        lines += ["Vmid vmid 0 {vmid}",
                  "Vhold hold 0 {vmid}",
                  f"Xpump up dn 0 {code_bits(MID_CODE)} vdd 0 0 vmid hold vdd 0 charge_pump CF={CF_BENCH}",
                  pump_start("xpump", bias)]
        vectors.append("i(Vhold)")
    else:
        lines.append("* the pump's input gates as the load of up and dn")
        for net in ("up", "dn"):
            lines += [f"N{net}_load1 {net}_ld {net} {net}_ldx 0 nmos_rvt l=20n nfin=2",
                      f"N{net}_load2 {net}_ldx vdd 0 0 nmos_rvt l=20n nfin=2",
                      f"N{net}_load3 {net}_ld {net} vdd vdd pmos_rvt l=20n nfin=2",
                      f"N{net}_load4 {net}_ld vdd vdd vdd pmos_rvt l=20n nfin=2",
                      f"Cw{net}_ld {net}_ld 0 {{wire_cap}}",
                      f"Cw{net}_ldx {net}_ldx 0 {{wire_cap}}"]
    lines += control(name, "1p", stop, vectors, "1p", vdd)
    return "\n".join(lines) + "\n"


def pulses(t, up, dn, level, start, stop):
    """Widths of the first up and dn pulses that start after start, as one event."""
    up_rise, up_fall = crossings(t, up, level, True, start), crossings(t, up, level, False, start)
    dn_rise, dn_fall = crossings(t, dn, level, True, start), crossings(t, dn, level, False, start)
    first = min(up_rise[:1].tolist() + dn_rise[:1].tolist() or [np.inf])
    if first > stop:
        return None
    widths = []
    for rise, fall in ((up_rise, up_fall), (dn_rise, dn_fall)):
        starts = rise[(rise >= first - 1e-12) & (rise <= first + PERIOD / 2)]
        if len(starts) == 0:
            widths.append(0.0)
            continue
        ends = fall[fall > starts[0]]
        if len(ends) == 0:
            return None
        widths.append(ends[0] - starts[0])
    return first, widths[0], widths[1]


def offset_search(env, work, vmid, bias):
    vdd = env["vdd"]
    # cycle 0 arms the PFD; each offset then runs CYCLES_PER_OFFSET cycles and its last one is measured
    first = [1 + WARM_CYCLES + k * CYCLES_PER_OFFSET for k in range(len(OFFSETS_PS))]
    first[0] = 1
    measured = [1 + WARM_CYCLES + (k + 1) * CYCLES_PER_OFFSET - 1 for k in range(len(OFFSETS_PS))]
    cycles = measured[-1] + 1
    ref_edges = [SETTLE + n * PERIOD for n in range(cycles + 1)]
    fb_edges = []
    for n, rise in enumerate(ref_edges):
        segment = max([k for k in range(len(OFFSETS_PS)) if n >= first[k]] or [0])
        fb_edges.append(rise + OFFSETS_PS[segment] * 1e-12)
    arm = [(0, 0), (SETTLE / 2, 0), (SETTLE / 2 + EDGE, 1)]
    stop = ref_edges[-1]
    text = pfd_deck(env, "offset", "offset of the PFD and pump at a held control voltage", ref_edges, fb_edges, arm,
                    stop, bias, vmid, env["line"])
    wave = run_deck(work, "offset", text)
    t = wave["time"]
    level = vdd / 2

    # path delays, used to place the arm edges of the cases
    ref_pin = crossings(t, wave["v(ref)"], level, True, SETTLE)
    if len(ref_pin) < cycles:
        fail("the reference did not reach the PFD")
    ref_delay = ref_pin[0] - ref_edges[0]
    arm_pin = crossings(t, wave["v(arm)"], level, True)
    if len(arm_pin) == 0:
        fail("the arm did not reach the PFD")
    arm_delay = arm_pin[0] - arm[1][0]

    current = wave["i(vhold)"]
    charges = [charge(t, current, ref_pin[n] - 0.3 * PERIOD, ref_pin[n] + 0.7 * PERIOD) for n in measured]
    slope, intercept = np.polyfit(OFFSETS_PS, charges, 1)
    if slope <= 0:
        fail("net charge does not grow with the fb delay")
    zero_ps = -intercept / slope

    # overlap at zero input error
    n = measured[OFFSETS_PS.index(0.0)]
    event = pulses(t, wave["v(up)"], wave["v(dn)"], level, ref_pin[n] - 0.2 * PERIOD, ref_pin[n] + 0.5 * PERIOD)
    if event is None:
        fail("no pulse at zero input error")
    both = crossings(t, wave["v(xpfd.both)"], level, True, ref_pin[n] - 0.2 * PERIOD)
    reset = crossings(t, wave["v(xpfd.reset_n)"], level, False, ref_pin[n] - 0.2 * PERIOD)
    if len(both) == 0 or len(reset) == 0:
        fail("no reset at zero input error")
    return {
        "pfd_offset_ps": zero_ps,
        "pfd_reset_ps": min(event[1], event[2]) * 1e12,
        "pfd_reset_delay_ps": (reset[0] - both[0]) * 1e12,
        "pump_charge_at_zero_fc": charges[OFFSETS_PS.index(0.0)] * 1e15,
        "pump_gain_fc_per_ps": slope * 1e15,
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


def arming_cases(env, work, vmid, ref_delay, arm_delay):
    vdd = env["vdd"]
    cases, cycles = schedule(DELAYS)
    start = SETTLE
    ref_edges = [start + n * PERIOD for n in range(cycles + 1)]
    fb_edges = []
    for n, rise in enumerate(ref_edges):
        delay = DELAYS[0]
        for case in cases:
            if n >= int(case[2]):
                delay = case[0]
        fb_edges.append(rise + delay * PERIOD)
    # the edges before the first case run the line at its first delay
    fb_edges = sorted([rise - PERIOD for rise in fb_edges[:2]] + fb_edges)
    fb_edges = [x for x in fb_edges if x > start / 2]

    # arm edges are placed at the PFD pin, relative to the ref pin
    def pin(cycle):
        return start + ref_delay + cycle * PERIOD - arm_delay

    arm = [(0, 0), (start / 2, 0), (start / 2 + EDGE, 1)]
    for _, _, fall, rise, _ in cases:
        arm += [(pin(fall), 1), (pin(fall) + EDGE, 0), (pin(rise), 0), (pin(rise) + EDGE, 1)]
    stop = ref_edges[-1]
    text = pfd_deck(env, "cases", "cases of the PFD first pulse after arming", ref_edges, fb_edges, arm, stop, None, vmid,
                    env["line"] and env["cases_through_line"])
    wave = run_deck(work, "cases", text)
    t = wave["time"]
    level = vdd / 2
    ref_pin = start + ref_delay

    wrong, at_t, results = 0, 0.0, []
    for delay, phase, fall, rise, end in cases:
        event = pulses(t, wave["v(up)"], wave["v(dn)"], level, ref_pin + rise * PERIOD, ref_pin + end * PERIOD)
        if event is None:
            fail(f"no first pulse for D = {delay:.3f} T, arm at {phase} T")
        net = event[1] - event[2]
        results.append((delay, phase, net))
        if abs(delay - 1.0) < 1e-6:
            at_t = max(at_t, abs(net))
        elif np.sign(net) != np.sign(delay - 1.0):
            wrong += 1
    return wrong, at_t, results


def main():
    started = time.monotonic()
    header_file = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header_file or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    cells = Path(netlist).read_text().lower()
    env = {"header": header_file, "netlist": netlist,
           "vdd": float(os.environ.get("SIGNOFF_VDD", "0.7")),
           "line": ".subckt delay_cell" in cells and ".subckt replica_bias" in cells,
           # the PFD pins see tap edges either way; the cases skip the delay cells to stay inside
           # the run-time budget unless asked (PFDCP_CASES_LINE=1)
           "cases_through_line": os.environ.get("PFDCP_CASES_LINE", "0") == "1"}
    for cell in ("pfd", "charge_pump", "tap"):
        if f".subckt {cell} " not in cells:
            fail(f"the netlist has no {cell}")
    vmid = middle_voltage(env, work)

    states = pump_states(env, work, vmid)
    bias = states["idle"]
    figures = pump_currents(env, work, vmid, states)
    figures.update(pump_leakage(env, work, vmid, bias))
    offset, ref_delay, arm_delay = offset_search(env, work, vmid, bias)
    figures.update(offset)
    wrong, at_t, results = arming_cases(env, work, vmid, ref_delay, arm_delay)
    for delay, phase, net in results:
        print(f"case D={delay:.3f}T arm={phase:.2f}T net_pulse_ps={net * 1e12:+.1f}")
    figures["pfd_wrong_sign"] = wrong
    figures["pfd_first_pulse_ps_at_t"] = at_t * 1e12
    figures["offset_through_line"] = int(env["line"])
    figures["cases_through_line"] = int(env["line"] and env["cases_through_line"])
    figures["vmid_v"] = vmid

    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            fail(f"{name} is missing")
        print(f"{name} = {value:.4g}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
