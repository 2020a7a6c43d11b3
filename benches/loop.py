#!/usr/bin/env python3
"""Closed RIMEC loop on transistors at one corner, after the block runs that it needs."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimec import measure, netlist, waves  # noqa: E402

FREF = 1.2e9
PERIOD = 1 / FREF
CYCLES = 40
HOLD = 10
VMID_NOMINAL = 0.335
WINDOW = (0.25, 0.42)
TRIM_PRESET = 16
PRESET_BAND = {"tt": 2, "ss": 1, "ff": 2}  # first band tried; the line runs below confirm or step it
INITIAL_ERROR = 25e-12
ARM_AT = 1.5e-9
STEP = "1p"
PHI0, PHI8 = "xcore.xline.p0", "xcore.xline.p8"
CORE_PORTS = ("ref clk_out band2 band1 band0 trim4 trim3 trim2 trim1 trim0 en cal preset arm rst_n "
              "smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl lo hi ref_lost clk_logic clk_ref vctrl vdd 0")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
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
        ".options method=trap",
    ])


def logic_sources(band, trim, en, arm, preset="0", cal="0"):
    """The control logic's outputs, held at preset codes."""
    lines = ["Vdd vdd 0 {vdd}"]
    for bit in range(3):
        lines.append(f"Vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}")
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{{'vdd' if trim >> bit & 1 else 0}}}")
    lines += [f"Ven en 0 {en}", f"Vcal cal 0 {cal}", f"Vpreset preset 0 {preset}", f"Varm arm 0 {arm}",
              "Vrst rst_n 0 {vdd}"]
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
def line_points(env, folder, band, levels, dwell=3e-9):
    """D at each Vctrl level, on the line alone with Vctrl held by the bench.

    φ0 to φ8 is taken at the starved nodes, which see only tap inputs, so what the
    taps drive in the core does not change it.
    """
    times = []
    for index, level in enumerate(levels):
        start = index * dwell
        times += [f"{start + (10e-12 if index else 0):.4e} {level}", f"{start + dwell:.4e} {level}"]
    deck = [head(env, "rimec line gain at the lock point"), "Vdd vdd 0 {vdd}"]
    deck += [f"Vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(3)]
    deck += reference_source()
    deck += ["Vrst rst_n 0 {vdd}", f"Vhold vctrl 0 pwl({' '.join(times)})",
             "Xrefbuf ref inp inn vdd 0 refbuf",
             "Xbias vctrl vbn vbp vmid rst_n vdd 0 replica_bias",
             "Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl"]
    stop = dwell * len(levels)
    deck += [f".tran {STEP} {stop:.4e}"]
    deck += wrdata("line", [f"v(xline.p{k})" for k in range(9)]) + [".end", ""]
    _, seconds = ngspice(folder, "line", "\n".join(deck))
    data = waves.read_wrdata(folder / "line.txt")
    vdd = float(env["SIGNOFF_VDD"])
    # Each φ8 edge is walked back stage by stage to the φ0 edge that launched it. A stage
    # is far shorter than T, so the latest earlier edge of the phase before is its cause.
    edges = [measure.crossings(data["time"], data[f"v(xline.p{k})"], vdd / 2, "rise") for k in range(9)]
    delays = []
    for index, level in enumerate(levels):
        start, end = index * dwell, (index + 1) * dwell
        found = []
        for arrival in edges[8]:
            at = arrival
            for k in range(7, -1, -1):
                earlier = edges[k][edges[k] < at]
                if not len(earlier):
                    break
                at = earlier[-1]
            else:
                if at > start + 0.3e-9 and arrival < end:
                    found.append(arrival - at)
        # no edge through the line inside the dwell: slower than the dwell allows
        delays.append(found[-1] if found else math.inf)
    return delays, seconds


def lock_point(levels, delays):
    """Vctrl where D = T, and the slope dD/dVctrl there, between the two points that bracket it."""
    pairs = [(level, delay) for level, delay in zip(levels, delays) if math.isfinite(delay)]
    for (v1, d1), (v2, d2) in zip(pairs, pairs[1:]):
        if (d1 - PERIOD) * (d2 - PERIOD) <= 0 and d1 != d2:
            slope = (d2 - d1) / (v2 - v1)
            return v1 + (PERIOD - d1) / slope, slope
    return None, None


# PUMP AND BIAS OPERATING POINT
def bias_point(env, folder, name, vctrl, up="0", dn="0"):
    """Operating point of replica bias and pump with Vctrl held: node voltages and the held current.

    These blocks hold no flip-flop, so their operating point converges; the closed loop,
    which must start from uic, takes their nodes from here so that the pump's own
    matching loop does not spend the first ten reference cycles settling.
    """
    deck = [head(env, f"rimec bias point {name}"), "Vdd vdd 0 {vdd}"]
    deck += [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if TRIM_PRESET >> bit & 1 else 0}}}" for bit in range(5)]
    deck += [f"Vup up 0 {up}", f"Vdn dn 0 {dn}", "Vwin win 0 0", "Ven en 0 {vdd}", "Vcal cal 0 0",
             "Vpreset preset 0 0", "Vrst rst_n 0 {vdd}", f"Vhold vctrl 0 {vctrl:.5f}",
             "Xbias vctrl vbn vbp vmid rst_n vdd 0 replica_bias",
             "Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd 0 charge_pump",
             ".control", "op", "print all", ".endc", ".end", ""]
    text, _ = ngspice(folder, f"bias_{name}", "\n".join(deck))
    nodes = {found[1]: float(found[2]) for found in re.finditer(r"(?m)^(x(?:bias|pump)\.[\w.]+|vbn|vbp|vmid) = (\S+)$", text)}
    current = re.search(r"(?m)^vhold#branch = (\S+)$", text)
    if not nodes or not current:
        raise BenchError(f"the bias point {name} printed no node voltages or current")
    return nodes, float(current[1])


def pump_current(env, folder, vctrl):
    """Icp up and down at the preset code, Vctrl held."""
    _, source = bias_point(env, folder, "up", vctrl, up="{vdd}")
    _, sink = bias_point(env, folder, "dn", vctrl, dn="{vdd}")
    return {"up": abs(source), "dn": abs(sink)}


def pump_capacitor():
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
    return float(value[:-1]) * 1e-15 * float(os.environ.get("SIGNOFF_CAP_SCALE", "1"))


# CLOSED LOOP
def closed_loop(env, folder, band, vctrl_start, start_nodes):
    stop = ARM_AT + (CYCLES + 0.5) * PERIOD
    deck = [head(env, "rimec closed loop on transistors")]
    deck += logic_sources(band, TRIM_PRESET, en="{vdd}", arm=f"pwl(0 0 {ARM_AT:.4e} 0 {ARM_AT + 20e-12:.4e} {{vdd}})")
    deck += reference_source() + core_instance()
    deck += [f".ic v(vctrl)={vctrl_start:.5f}"]
    deck += [f".ic v(xcore.{node})={volts:.6g}" for node, volts in sorted(start_nodes.items())]
    deck += [f".tran {STEP} {stop:.4e} uic"]
    deck += wrdata("loop", [f"v({PHI0})", f"v({PHI8})", "v(vctrl)", "v(clk_out)", "i(Vdd)"]) + [".end", ""]
    _, seconds = ngspice(folder, "loop", "\n".join(deck))
    return waves.read_wrdata(folder / "loop.txt"), seconds, stop


def devices(env):
    text = Path(env["SIGNOFF_NETLIST"]).read_text() + (ROOT / "core/vcdl.sp").read_text() + (ROOT / "core/rimec_core.sp").read_text()
    return netlist.count_transistors(text, "rimec_core")


def plot(path, data, cycle_times, errors, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(data["time"] * 1e9, data["v(vctrl)"] * 1e3)
    upper.set_ylabel("Vctrl (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(cycle_times * 1e9, errors * 1e12, "o-", markersize=3)
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_ylabel("φ8 - φ0 error (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.suptitle(f"RIMEC lock transient, transistors, {os.environ.get('SIGNOFF_CORNER')}, fref = 1.2 GHz")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    # BAND AND VCTRL AT LOCK
    levels = [0.27, 0.335, 0.40]
    band = PRESET_BAND.get(env["SIGNOFF_CORNER"], 2)
    for attempt in range(4):
        delays, line_seconds = line_points(env, folder, band, levels)
        vlock, kd = lock_point(levels, delays)
        if vlock is not None:
            break
        # too slow everywhere: fewer capacitors; too fast: more
        band += -1 if min(delays) > PERIOD else 1
        if not 0 <= band <= 7:
            raise BenchError(f"no band reaches T = {PERIOD * 1e12:.1f} ps inside the Vctrl window")
    else:
        raise BenchError("no band found for the lock point after 4 tries")
    icp = pump_current(env, folder, vlock)
    cf = pump_capacitor()
    gain = measure.loop_gain((icp["up"] + icp["dn"]) / 2, kd, cf)
    if not 0 < gain < 1:
        raise BenchError(f"loop gain g = {gain:.3f} per cycle is outside (0, 1): the loop would not settle")

    # LOCK
    vstart = vlock - INITIAL_ERROR / abs(kd)
    start_nodes, _ = bias_point(env, folder, "start", vstart)
    data, loop_seconds, stop = closed_loop(env, folder, band, vstart, start_nodes)
    cycle_times, errors = measure.phase_errors(data["time"], data[f"v({PHI0})"], data[f"v({PHI8})"], vdd / 2, PERIOD)
    armed = cycle_times > ARM_AT
    cycle_times, errors = cycle_times[armed], errors[armed]
    state = measure.lock_state(errors, hold=HOLD)
    settle = measure.settling_index(errors, 1e-12)
    last = stop - HOLD * PERIOD
    power = measure.average_power(data["time"], data["i(Vdd)"], vdd, last, stop)
    spur = measure.spur_dbc(data["time"], data["v(clk_out)"], FREF, 4, HOLD, stop)
    decay = measure.decay_ratio(errors, 1e-12)
    if os.environ.get("RIMEC_PLOT"):
        plot(os.environ["RIMEC_PLOT"], data, cycle_times, errors, vdd)

    steps = len(data["time"])
    figures = {
        "band_lock": band,
        "vctrl_lock_v": vlock,
        "kd_ns_per_v": kd * 1e9,
        "icp_up_ua": icp["up"] * 1e6,
        "icp_dn_ua": icp["dn"] * 1e6,
        "cf_ff": cf * 1e15,
        "loop_gain_g": gain,
        "bw_predicted_mhz": measure.loop_bandwidth_hz(gain, FREF) / 1e6,
        "loop_gain_measured": 1 - decay,
        "initial_error_ps": errors[0] * 1e12,
        "settle_cycles": -1 if settle is None else settle,
        "locked": int(state.locked),
        "phase_error_ps": abs(state.error) * 1e12,
        "phase_error_signed_ps": state.error * 1e12,
        "error_spread_ps": state.spread * 1e12,
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "devices": devices(env),
        "loop_steps": steps,
        "loop_wall_s": loop_seconds,
        "line_wall_s": line_seconds,
        "wall_s": time.monotonic() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
