#!/usr/bin/env python3
"""Closed RIMEC loop on transistors at one corner, after the block runs that it needs."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimec import line, measure, model_params, netlist, waves  # noqa: E402
from rimec.settle import read_choice, read_settle_run  # noqa: E402

FREF = 1.2e9
PERIOD = 1 / FREF
CYCLES = 34  # 14 to settle within 1 ps and the spur's 20 settled cycles
HOLD = 10
START_ERROR = (22e-12, 40e-12)  # D - T that the run must start from
KD_SPAN = 0.010  # Kd from Vctrl 10 mV either side of the lock point
ARM_AT = 1.5e-9
STEPS = ("2.5p", "1p")  # 2.5 ps moved the cycle errors of a 1 ps run by at most 0.07 ps; 1 ps reruns a stall
LINE_STEPS = ("5p", "2p", "1p")  # the line bench's step for the band search, then the reruns of a stall
PHASES = [f"xcore.xline.p{k}" for k in range(9)]
PFD_INPUTS = ("xcore.t0", "xcore.t8")
ARMED = "xcore.xpfd.armed_n"
SPUR_PERIODS = 20
MODEL_FILES = ("refbuf", "replica_bias", "delay_line", "pfd", "charge_pump")
MODEL_LIMIT = 300  # seconds for each model run
LAST_POINT = {}  # nodes of the last bias point that converged, the next one's first guess
CORE_PORTS = ("ref clk_out band2 band1 band0 trim4 trim3 trim2 trim1 trim0 en cal preset arm rst_n "
              "smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl lo hi ref_lost clk_logic clk_ref vctrl vdd 0")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_CAP_SCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run this bench through signoff)")
    return {name: os.environ[name] for name in names}


def ngspice(folder, name, deck):
    """Runs one deck in batch mode; any error in its log stops the bench."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = log.read_text()
    bad = re.search(r"(?im)^\s*(error|fatal).*$|timestep too small|simulation\(s\) aborted|doAnalyses: .*", text)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {bad[0].strip() if bad else done.returncode}; see {log}")
    return text, time.monotonic() - started


def head(env, title):
    return "\n".join([
        title,
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/core/vcdl.sp"',
        f'.include "{ROOT}/core/rimec_core.sp"',
    ])


def logic_sources(band, trim, en, arm, preset="0", cal="0"):
    """The control logic's outputs, held at preset codes."""
    lines = ["Vdd vdd 0 {vdd}"]
    for bit in range(3):
        lines.append(f"Vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}")
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{{'vdd' if trim >> bit & 1 else 0}}}")
    lines += [f"Ven en 0 {en}", f"Vcal cal 0 {cal}", f"Vpreset preset 0 {preset}", "Vrst rst_n 0 {vdd}"]
    # the arm comes from a logic gate, as the control logic drives it
    lines += [f"Varm arm_src 0 {arm}", "Rarm arm_src arm_in 1k", "Xarm_drive 0 vdd arm_in arm BUFx2_ASAP7_75t_R"]
    return lines


def reference_source():
    """The reference: 25 ps edges through 1 kOhm, 50 % duty."""
    width = PERIOD / 2 - 25e-12
    return [f"Vsrc src 0 pulse(0 {{vdd}} 200p 25p 25p {width:.4e} {PERIOD:.6e})", "Rsrc src ref 1k"]


def core_instance():
    return [f"Xcore {CORE_PORTS} rimec_core", "Cload clk_out 0 20f"]


def wrdata(name, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
            f"wrdata {name}.txt {' '.join(vectors)}", ".endc"]


# LINE GAIN
def run_with_steps(folder, name, deck_for_step, steps):
    """Runs the deck at the first step; a stall ("timestep too small") reruns it at the next."""
    for step in steps:
        try:
            _, seconds = ngspice(folder, name, deck_for_step(step))
            return step, seconds
        except BenchError as error:
            if step == steps[-1] or "timestep too small" not in str(error).lower():
                raise
            print(f"loop bench: {name} stalled at a {step} step, rerun at the next", file=sys.stderr)


def line_points(env, folder, name, band, levels, steps, dwell=3e-9):
    """D at each Vctrl level, on the line alone with Vctrl held by the bench.

    φ0 to φ8 is taken at the starved nodes, which see only tap inputs, so what the
    taps drive in the core does not change it. A run that stalls at the first step
    is rerun at the next.
    """
    times = []
    for index, level in enumerate(levels):
        start = index * dwell
        times += [f"{start + (10e-12 if index else 0):.6e} {level:.6f}", f"{start + dwell:.6e} {level:.6f}"]
    stop = dwell * len(levels)

    def deck(step):
        lines = [head(env, "rimec line gain at the lock point"), ".options method=trap klu", "Vdd vdd 0 {vdd}"]
        lines += [f"Vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(3)]
        lines += reference_source()
        lines += ["Vrst rst_n 0 {vdd}", f"Vhold vctrl 0 pwl({' '.join(times)})",
                  "Xrefbuf ref inp inn vdd 0 refbuf",
                  "Xbias vctrl vbn vbp vmid rst_n vdd 0 replica_bias",
                  "Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl"]
        lines += [".save " + " ".join(f"v(xline.p{k})" for k in range(9))]
        lines += [f".tran {step} {stop:.4e} 0 {step}"]
        return "\n".join(lines + wrdata(name, [f"v(xline.p{k})" for k in range(9)]) + [".end", ""])

    _, seconds = run_with_steps(folder, name, deck, steps)
    data = waves.read_wrdata(folder / f"{name}.txt")
    vdd = float(env["SIGNOFF_VDD"])
    arrivals, delays = measure.line_delays(data["time"], [data[f"v(xline.p{k})"] for k in range(9)], vdd / 2)
    found = []
    for index in range(len(levels)):
        start, end = index * dwell, (index + 1) * dwell
        # the last edge launched well after the level was set, or none: slower than the dwell allows
        inside = (arrivals - delays > start + 0.3e-9) & (arrivals < end)
        found.append(float(delays[inside][-1]) if np.any(inside) else math.inf)
    return found, seconds


# PUMP AND BIAS OPERATING POINT
def bias_point(env, folder, name, vctrl, trim, up="0", dn="0", guess=None, tries=None):
    """Operating point of replica bias and pump with Vctrl held: node voltages and the held current.

    These blocks hold no flip-flop, so their operating point converges; the closed loop,
    which must start from uic, takes their nodes from here so that the pump's own
    matching loop does not spend the first ten reference cycles settling. At -40 C the
    point away from lock converges only from a nearby solution, given as guess.
    """
    deck = [head(env, f"rimec bias point {name}"), "Vdd vdd 0 {vdd}"]
    deck += [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if trim >> bit & 1 else 0}}}" for bit in range(5)]
    deck += [f"Vup up 0 {up}", f"Vdn dn 0 {dn}", "Vwin win 0 0", "Ven en 0 {vdd}", "Vcal cal 0 0",
             "Vpreset preset 0 0", "Vrst rst_n 0 {vdd}", f"Vhold vctrl 0 {vctrl:.5f}",
             "Xbias vctrl vbn vbp vmid rst_n vdd 0 replica_bias",
             "Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd 0 charge_pump"]
    # At -40 C Newton fails at some Vctrl levels and codes and not at others. A nearby
    # solution as a nodeset, skipping the direct iteration, or a slightly larger gmin gets
    # through where the plain op stalls.
    guess = guess or LAST_POINT
    variants = [[], [".options noopiter"], [".options gmin=1e-10"]]
    if guess:
        nodeset = [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(guess.items())]
        variants = [nodeset + variant for variant in variants] + variants
    variants = variants[:tries]
    for attempt, variant in enumerate(variants):
        try:
            text, _ = ngspice(folder, f"bias_{name}", "\n".join(deck + variant + [".control", "op", "print all",
                                                                         ".endc", ".end", ""]))
            break
        except BenchError as error:
            if attempt == len(variants) - 1 or "timestep too small" not in str(error).lower():
                raise
    nodes = {found[1]: float(found[2]) for found in re.finditer(r"(?m)^(x(?:bias|pump)\.[\w.]+|vbn|vbp|vmid) = (\S+)$", text)}
    current = re.search(r"(?m)^vhold#branch = (\S+)$", text)
    if not nodes or not current:
        raise BenchError(f"the bias point {name} printed no node voltages or current")
    if not all(math.isfinite(volts) for volts in nodes.values()) or not math.isfinite(float(current[1])):
        raise BenchError(f"the bias point {name} has NaN or inf nodes")
    LAST_POINT.clear()
    LAST_POINT.update(nodes)
    return nodes, float(current[1])


def pump_current(env, folder, vctrl, trim):
    """Icp up and down at one trim code, Vctrl held; a sign that disagrees with the direction fails."""
    _, source = bias_point(env, folder, f"up{trim}", vctrl, trim, up="{vdd}")
    _, sink = bias_point(env, folder, f"dn{trim}", vctrl, trim, dn="{vdd}")
    # what the pump pushes into vctrl flows on through the holding source: positive for up
    if not (sink < 0 < source):
        raise BenchError(f"pump currents have the wrong sign: up {source:.3e} A, dn {sink:.3e} A")
    return {"up": source, "dn": -sink}


def pump_capacitor(cap_scale):
    """C_f as the core sets it on the pump (or the cell's default), times the corner's cap_scale."""
    core = re.sub(r"\n\+", " ", (ROOT / "core/rimec_core.sp").read_text())
    cell = re.sub(r"\n\+", " ", (ROOT / "cells/charge_pump.sp").read_text())
    found = re.search(r"(?im)^xpump\s.*\bcharge_pump\b.*?\bcf\s*=\s*(\S+)", core) or \
        re.search(r"(?im)^\.subckt\s+charge_pump\b.*?\bcf\s*=\s*(\S+)", cell)
    if not found:
        raise BenchError("neither the core nor cells/charge_pump.sp gives the pump's CF")
    value = found[1].lower()
    if not value.endswith("f"):
        raise BenchError(f"CF = {found[1]} is not written in femtofarads")
    return float(value[:-1]) * 1e-15 * cap_scale


# CLOSED LOOP
def closed_loop(env, folder, band, trim, vctrl_start, start_nodes):
    stop = ARM_AT + (CYCLES + 1.5) * PERIOD
    vectors = [f"v({node})" for node in PHASES + list(PFD_INPUTS) + [ARMED]]
    vectors += ["v(vctrl)", "v(clk_out)", "i(Vdd)"]

    def deck(step):
        lines = [head(env, "rimec closed loop on transistors"), ".options method=trap klu"]
        lines += logic_sources(band, trim, en="{vdd}",
                               arm=f"pwl(0 0 {ARM_AT:.4e} 0 {ARM_AT + 20e-12:.4e} {{vdd}})")
        lines += reference_source() + core_instance()
        # capacitors to vdd start right only if vdd starts at its value too
        lines += [".ic v(vdd)={vdd}", f".ic v(vctrl)={vctrl_start:.5f}"]
        lines += [f".ic v(xcore.{node})={volts:.6g}" for node, volts in sorted(start_nodes.items())]
        lines += [".save " + " ".join(vectors)]
        # a first step as long as the maximum stalls at the arm buffer's input under uic
        lines += [f".tran 0.2p {stop:.9e} 0 {step} uic"]
        return "\n".join(lines + wrdata("loop", vectors) + [".end", ""])

    step, seconds = run_with_steps(folder, "loop", deck, STEPS)
    return waves.read_wrdata(folder / "loop.txt"), seconds, stop, step


def cycle_errors(data, vdd):
    """D - T of every edge through the line from the first one that the armed PFD pairs."""
    arrivals, delays = measure.line_delays(data["time"], [data[f"v({node})"] for node in PHASES], vdd / 2)
    armed_at = measure.crossings(data["time"], data[f"v({ARMED})"], vdd / 2, "fall")
    armed_at = armed_at[armed_at > ARM_AT]
    if not len(armed_at):
        raise BenchError("the PFD never armed")
    paired = arrivals > armed_at[0]
    return arrivals[paired], delays[paired] - PERIOD


def devices(env):
    text = Path(env["SIGNOFF_NETLIST"]).read_text() + (ROOT / "core/vcdl.sp").read_text() + (ROOT / "core/rimec_core.sp").read_text()
    return netlist.count_transistors(text, "rimec_core")


def plot(path, data, arrivals, errors, corner, model_errors=None, whole_errors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3)
    upper.set_ylabel("Vctrl (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(arrivals * 1e9, errors * 1e12, "o-", markersize=3, label="transistors")
    if model_errors is not None:
        lower.plot(arrivals * 1e9, np.asarray(model_errors) * 1e12, "s--", markersize=3,
                   label="loop's models from the same first error")
    if whole_errors is not None:
        lower.plot(arrivals * 1e9, np.asarray(whole_errors) * 1e12, "^:", markersize=3,
                   label="rimec_model at the same band and code")
    if model_errors is not None or whole_errors is not None:
        lower.legend()
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("D - T, φ0 to φ8 (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.suptitle(f"RIMEC lock transient, transistors, {corner}, fref = 1.2 GHz")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# MODELS
def compile_model(folder, top, sources):
    target = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, "-o", str(target)]
                          + [str(path) for path in sources], capture_output=True, text=True)
    (folder / f"{top}_iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def run_model(folder, target, name, arguments):
    """One Icarus run; its log goes to name.log, and an error or a non-zero exit stops the bench."""
    try:
        done = subprocess.run(["vvp", "-n", str(target)] + arguments, cwd=folder, capture_output=True, text=True,
                              timeout=MODEL_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model run {name} ran past {MODEL_LIMIT} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(ERROR|FATAL)\b", text):
        raise BenchError(f"the model run {name} stopped (exit {done.returncode}); see {name}.log")
    return text


def whole_model(folder):
    sources = (sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
               + [ROOT / "benches" / "loop_rimec.sv"])
    return compile_model(folder, "loop_rimec", sources)


def logic_choice(folder, target, params):
    """Band and code that the control logic picks at FREF, with the model around it."""
    text = run_model(folder, target, "logic_choice", [f"+params={params}", f"+fref={FREF:.6e}", "+choose"])
    try:
        return read_choice(text)
    except ValueError as error:
        raise BenchError(f"logic's choice: {error}; see logic_choice.log") from None


def loop_params_file(folder, params, band, table):
    """The loop's own model's parameters: the model bench's blocks, with this band's running line."""
    loop = {key: params[key] for key in model_params.LOOP_KEYS if key != "line"}
    loop["line"] = {band: table}
    path = folder / "loop_params.txt"
    try:
        path.write_text(model_params.format_params(loop, model_params.LOOP_KEYS))
        model_params.read_params(path, model_params.LOOP_KEYS)
    except model_params.ExtractionError as error:
        raise BenchError(f"the loop's model parameters: {error}") from None
    return path


def model_settle(folder, params, band, trim, start_error, cycles):
    """The loop's blocks as models, armed as the deck arms them, from the same first error."""
    sources = [ROOT / "model" / f"{name}.sv" for name in MODEL_FILES] + [ROOT / "benches" / "loop_model.sv"]
    target = compile_model(folder, "loop_model", sources)
    arguments = [f"+params={params}", f"+fref={FREF:.6e}", f"+band={band}", f"+trim={trim}",
                 f"+start_error={start_error:.6e}", f"+arm_at={ARM_AT:.6e}", f"+cycles={cycles}"]
    text = run_model(folder, target, "loop_model", arguments)
    try:
        return read_settle_run(text, cycles)
    except ValueError as error:
        raise BenchError(f"loop model: {error}") from None


def whole_settle(folder, target, params, band, trim, start_error, cycles):
    """rimec_model with its logic held at the band and code by register, from the same first error."""
    arguments = [f"+params={params}", f"+fref={FREF:.6e}", f"+band={band}", f"+trim={trim}",
                 f"+start_error={start_error:.6e}", f"+cycles={cycles}"]
    text = run_model(folder, target, "loop_rimec", arguments)
    try:
        return read_settle_run(text, cycles, done="loop_rimec: done")
    except ValueError as error:
        raise BenchError(f"whole model: {error}") from None


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    # MODEL'S BLOCK RUNS
    # every block the logic's model needs, as the model bench runs them at this corner
    params, params_path, _ = model_params.extract(model_params.environment(), folder / "blocks",
                                                  log=lambda text: print(text, flush=True))
    model_block_seconds = time.monotonic() - started

    # BAND AND CODE
    # the real control logic around the models, from reset release to lock at FREF
    whole = whole_model(folder)
    choice = logic_choice(folder, whole, params_path)
    band, trim = choice["band"], choice["trim"]
    print(f"logic's choice at {FREF / 1e9:.1f} GHz: band {band}, code {trim}, lock in {choice['lock_cycles']} cycles, "
          f"{'clamped' if choice['trim_clamp'] else 'no clamp'}, {'timed out' if choice['trim_timeout'] else 'no timeout'}")

    # LOCK POINT IN THAT BAND
    window = (params["window_lo"], params["window_hi"])
    # the slow end stays at 0.30 V, where a level's 3 ns still holds an edge launched after it was set
    levels = [max(0.30, window[0]), 0.36, min(0.42, window[1])]
    delays, line_seconds = line_points(env, folder, f"band{band}", band, levels, LINE_STEPS)
    band_points = list(zip(levels, delays))
    vlock = None
    if all(math.isfinite(delay) for delay in delays):
        vlock = line.vctrl_for(levels, delays, PERIOD, window)
    if vlock is None:
        raise BenchError(f"the logic's band {band} does not reach T = {PERIOD * 1e12:.1f} ps on the transistors' "
                         f"running line between the comparators' {window[0]:.4f} and {window[1]:.4f} V: D = "
                         + ", ".join(f"{delay * 1e12:.1f}" for delay in delays) + " ps")

    # LOCK POINT AND LOCAL GAIN, AT THE LOOP'S STEP
    near = line.points_around(vlock, window, KD_SPAN)
    delays, seconds = line_points(env, folder, "gain", band, near, STEPS, dwell=2.5e-9)
    line_seconds += seconds
    if not all(math.isfinite(delay) for delay in delays):
        raise BenchError(f"no edge through the line near the lock point: {delays}")
    kd, vlock = line.lock_point(near, delays, PERIOD, KD_SPAN)
    if not kd < 0:
        raise BenchError(f"the line's delay does not fall as Vctrl rises near lock (Kd = {kd:.3e} s/V)")

    # START POINT
    # from the curve through the three points where it reaches that far, else measured
    target = sum(START_ERROR) / 2
    vstart = line.start_point(near, delays, PERIOD + target, KD_SPAN / 2)
    start_error = target
    measured_start = vstart is None
    if measured_start:
        vstart = vlock - target / abs(kd)
        for attempt in range(3):
            (delay,), seconds = line_points(env, folder, f"start{attempt}", band, [vstart], STEPS)
            line_seconds += seconds
            start_error = delay - PERIOD
            if START_ERROR[0] <= start_error <= START_ERROR[1]:
                break
            # secant through the lock point
            vstart = vlock + (vstart - vlock) * target / start_error
        else:
            raise BenchError(f"no start point with D - T in {START_ERROR} ps after 3 tries: "
                             f"{start_error * 1e12:.1f} ps")

    # LOOP'S OWN MODEL
    # the model bench's blocks with this band's line from the runs above
    table = line.merged_points(band_points, list(zip(near, delays)), KD_SPAN / 2)
    loop_params = loop_params_file(folder, params, band, table)

    # PUMP AT THE LOGIC'S CODE
    cf = pump_capacitor(float(env["SIGNOFF_CAP_SCALE"]))
    icp = pump_current(env, folder, vlock, trim)
    gain = measure.loop_gain((icp["up"] + icp["dn"]) / 2, kd, cf)
    if not 0 < gain < 1:
        raise BenchError(f"loop gain g = {gain:.3f} per cycle at code {trim} is outside (0, 1): the loop would not settle")
    # The idle pump steers its currents into the dummy node, the state before the first pulse.
    lock_nodes, _ = bias_point(env, folder, "lock", vlock, trim)
    start_nodes, _ = bias_point(env, folder, "start", vstart, trim, guess=lock_nodes)
    block_seconds = time.monotonic() - started

    # LOCK
    data, loop_seconds, stop, loop_step = closed_loop(env, folder, band, trim, vstart, start_nodes)
    time_axis = data["time"]
    stop = min(stop, time_axis[-1])  # the deck writes the stop time rounded
    arrivals, errors = cycle_errors(data, vdd)
    if len(errors) < CYCLES:
        raise BenchError(f"only {len(errors)} cycles after arming, {CYCLES} needed")
    state = measure.loop_lock(errors, gain, hold=HOLD)

    # first correction: Vctrl half a period either side of the first paired edge
    before, after = np.interp([arrivals[0] - PERIOD / 2, arrivals[0] + PERIOD / 2], time_axis, data["v(vctrl)"])
    first_current = icp["up"] if errors[0] > 0 else icp["dn"]
    first_ratio = measure.correction_ratio(after - before, first_current, errors[0], cf)

    _, pfd_errors = measure.phase_errors(time_axis, data[f"v({PFD_INPUTS[0]})"], data[f"v({PFD_INPUTS[1]})"],
                                         vdd / 2, PERIOD)
    pfd_error = float(np.mean(pfd_errors[-HOLD:]))
    settle = measure.settling_index(errors, 1e-12)
    power = measure.average_power(time_axis, data["i(Vdd)"], vdd, stop - HOLD * PERIOD, stop)
    # the spur needs its periods settled; without them it is not printed, and its row fails
    spur = None
    if settle is not None and len(errors) - settle >= SPUR_PERIODS:
        spur = measure.spur_dbc(time_axis, data["v(clk_out)"], FREF, 4, SPUR_PERIODS, stop)
    else:
        print(f"loop bench: fewer than {SPUR_PERIODS} cycles settled within 1 ps (from cycle {settle} of "
              f"{len(errors)}), so no spur", file=sys.stderr)
    # MODELS
    # the loop's own models and the whole model with its logic, from the same first error
    model_started = time.monotonic()
    model_figures, model_errors = model_settle(folder, loop_params, band, trim, errors[0], len(errors))
    whole_figures, whole_errors = whole_settle(folder, whole, params_path, band, trim, errors[0], len(errors))
    try:
        loop_settle = measure.settling_time(errors)
        model_settle_time = measure.settling_time(model_errors)
        whole_settle_time = measure.settling_time(whole_errors)
    except ValueError as error:
        raise BenchError(f"settling time: {error}") from None
    model_seconds = time.monotonic() - model_started
    model_error = measure.model_error_pct(loop_settle, model_settle_time)
    whole_error = measure.model_error_pct(loop_settle, whole_settle_time)

    if os.environ.get("RIMEC_PLOT"):
        plot(os.environ["RIMEC_PLOT"], data, arrivals, errors, env["SIGNOFF_CORNER"], model_errors, whole_errors)

    figures = {
        "band_lock": band,
        "trim_code": trim,
        "logic_lock_cycles": choice["lock_cycles"],
        "logic_trim_clamp": choice["trim_clamp"],
        "logic_trim_timeout": choice["trim_timeout"],
        "vctrl_lock_v": vlock,
        "vctrl_start_v": vstart,
        "kd_ns_per_v": kd * 1e9,
        "icp_up_ua": icp["up"] * 1e6,
        "icp_dn_ua": icp["dn"] * 1e6,
        "cf_ff": cf * 1e15,
        "loop_gain_g": gain,
        "bw_predicted_mhz": measure.loop_bandwidth_hz(gain, FREF) / 1e6,
        "loop_gain_measured": state.gain,
        # the first pulse starts from the pump's idle state, so the later cycles show the small-signal g
        "loop_gain_after_first": 1 - measure.decay_ratio(errors[1:], 1e-12),
        "start_error_line_ps": start_error * 1e12,
        "start_measured": int(measured_start),
        "initial_error_ps": errors[0] * 1e12,
        "first_correction_ratio": first_ratio,
        "settle_cycles": -1 if settle is None else settle,
        "locked": int(state.locked),
        # the worse of φ0 to φ8 inside the line and t0 to t8, where the PFD and the output read
        "phase_error_ps": max(abs(state.error), abs(pfd_error)) * 1e12,
        "phase_error_line_ps": state.error * 1e12,
        "phase_error_pfd_ps": pfd_error * 1e12,
        "error_spread_ps": state.spread * 1e12,
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "settling_time_cycles": loop_settle,
        "model_settling_time_cycles": model_settle_time,
        "whole_settling_time_cycles": whole_settle_time,
        "model_error_loop_pct": model_error,
        "model_error_whole_pct": whole_error,
        "model_error_pct": max(model_error, whole_error),
        "model_vctrl_start_v": model_figures["vctrl_start_v"],
        "model_vctrl_end_v": model_figures["vctrl_end_v"],
        "whole_vctrl_start_v": whole_figures["vctrl_start_v"],
        "whole_vctrl_end_v": whole_figures["vctrl_end_v"],
        "devices": devices(env),
        "loop_steps": len(time_axis),
        "loop_step_ps": float(loop_step[:-1]),
        "loop_wall_s": loop_seconds,
        "line_wall_s": line_seconds,
        "block_wall_s": block_seconds,
        "model_block_wall_s": model_block_seconds,
        "model_wall_s": model_seconds,
        "wall_s": time.monotonic() - started,
    }
    for reason in state.reasons:
        print(f"loop bench: not locked: {reason}", file=sys.stderr)
    print("cycle errors (ps): " + " ".join(f"{error * 1e12:.2f}" for error in errors))
    print("model cycle errors (ps): " + " ".join(f"{error * 1e12:.2f}" for error in model_errors))
    print("whole model cycle errors (ps): " + " ".join(f"{error * 1e12:.2f}" for error in whole_errors))
    if spur is None:
        del figures["spur_dbc"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_params.ExtractionError, ValueError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
