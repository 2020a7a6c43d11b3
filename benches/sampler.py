#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec.edges import SAMPLER_NETS, levels_at, sampler_errors, sampler_read_times  # noqa: E402
from rimec.measure import crossings  # noqa: E402
from rimec.spicelog import RunError, environment, run  # noqa: E402
from rimec.waves import read_wrdata  # noqa: E402

PERIOD = 833.33e-12  # 1.2 GHz reference
EDGE = 25e-12
START = 200e-12  # first t0 edge, after the flip-flops have settled from uic
ARM_AT = START + PERIOD / 8  # the PFD takes it on the next falling t0 edge
READ = 0.25  # fraction of a period after a clock edge at which outputs are read
TRIM = 16  # the loop's preset pump code
LOOP_CAPACITANCE = "500f"  # C_f as the core sets it
# A run that stalls runs again at the next step. Against 2 ps, 4 ps moved no saved edge by more
# than 0.2 ps at tt and ss and read the same flags; at ff 4 and 3 ps stall, so ff runs at 2 ps.
STEPS = ("4p", "2p", "1p")

# Error of t8 against its t0 edge in ps, late positive. The PFD resets in every
# cycle, so each case needs one reference cycle and the cases share one run. The
# first cycle is the arming cycle and carries no case.
ERRORS_PS = [0, -5, 5, -20, 20, -80, 80]
LOGIC_INPUTS = list(SAMPLER_NETS) + ["ref_lost"]


def case_name(error_ps):
    return ("m" if error_ps < 0 else "p") + str(abs(error_ps))


def phase8_source(errors_ps, vdd):
    """PWL for phase 8: one rising edge per cycle, shifted by that cycle's error."""
    points = [(0.0, 0.0)]
    for n, error_ps in enumerate([0] + errors_ps + [0]):
        rise = START + n * PERIOD + error_ps * 1e-12
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{t:.9e} {v:g}" for t, v in points)
    return f"Vph8 ph8 0 pwl({text})"


def deck(env, stop, step):
    vdd = env["vdd"]
    lines = ["phase sampler on the PFD over t8 phase errors",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".param per={PERIOD} tedge={EDGE} tstart={START}",
             ".options method=trap klu",
             "Vdd vdd 0 {vdd}",
             "",
             "* PHASES"]
    # phases 4 to 7 start high, as if the line had run before the first t0 edge
    for k in range(4):
        lines.append(f"Vph{k} ph{k} 0 pulse(0 {{vdd}} {{tstart+{k}*per/8}} {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})")
    for k in range(4, 8):
        lines.append(f"Vph{k} ph{k} 0 pulse({{vdd}} 0 {{tstart+{k}*per/8-per/2}} {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})")
    lines.append(phase8_source(ERRORS_PS, vdd))
    lines += [f"Rph{k} ph{k} phi{k} {{1k*res_scale}}" for k in range(9)]

    lines += ["", "* TAPS AS IN THE LINE"]
    lines += [f"Xtap{k} phi{k} t{k} vdd 0 tap" for k in range(9)]
    lines += [f"Xsec{k} phi{k} s{k} vdd 0 tap" for k in range(9)]
    lines += [f"Cdummy{k} s{k} 0 {{6f*cap_scale}}" for k in range(1, 9)]

    lines += ["",
              "* LOOP AS IN THE CORE",
              "Xpfd t0 t8 arm up dn vdd 0 pfd",
              f"Xpump up dn win {' '.join(f'trim{bit}' for bit in range(4, -1, -1))} en cal preset vmid vctrl"
              f" vdd 0 charge_pump CF={LOOP_CAPACITANCE}",
              "Xbias vctrl vbn vbp vmid vdd vdd 0 replica_bias",
              "",
              "* OUTPUT PATH AND MONITORS AS IN THE CORE",
              "Xcombiner t0 t1 t2 t3 t4 t5 t6 t7 comb win vdd 0 combiner",
              "Xbuffer comb clk_out vdd 0 out_buffer",
              "Cload clk_out 0 20f",
              "Xsampler s0 t1 t2 t3 t4 t5 t6 t7 t8 up dn smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl"
              " vdd 0 phase_sampler",
              "Xmonitor s0 vdd ref_lost vdd 0 ref_monitor",
              "Xdummy0 t0 nc0 vdd 0 tap",
              "Xdummy8 t8 nc8 vdd 0 tap",
              "",
              "* CONTROL LOGIC",
              "* arm leaves a kit buffer, the others are held at the loop's running levels",
              f"Varm arm_source 0 pwl(0 0 {ARM_AT:.9e} 0 {ARM_AT + EDGE:.9e} {{vdd}})",
              "Rarm arm_source arm_in {1k*res_scale}",
              "Xarm 0 vdd arm_in arm BUFx2_ASAP7_75t_R",
              "Ven en 0 {vdd}",
              "Vcal cal 0 0",
              "Vpreset preset 0 0"]
    lines += [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if TRIM >> bit & 1 else 0}}}" for bit in range(5)]
    lines += [f"Xin{net} 0 vdd {net} in_{net} INVx1_ASAP7_75t_R" for net in LOGIC_INPUTS]

    saved = " ".join(f"v({net})" for net in ["s0"] + list(SAMPLER_NETS))
    lines += ["",
              "* START",
              "* arm is low, so the PFD starts in reset; vctrl starts near Vmid",
              f".ic v(vdd)={vdd} v(vctrl)=0.335 v(up)=0 v(dn)=0",
              f".save {saved}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              f"tran 1p {stop:.6e} 0 {step} uic",
              f"wrdata sampler.txt {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(work, env, stop):
    """Runs the deck at each step in turn until a run does not stall; returns that step."""
    for step in STEPS:
        try:
            run(work, "sampler", deck(env, stop, step))
            return step
        except RunError:
            log = Path(work) / "sampler.log"
            stalled = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if step == STEPS[-1] or not stalled:
                raise
            print(f"sampler: stalled at a {step} step, rerun at the next", file=sys.stderr)


def main():
    started = time.monotonic()
    env = environment()
    vdd = env["vdd"]
    work = Path(env["SIGNOFF_DIR"])
    cycles = len(ERRORS_PS)

    # SIMULATION
    # case n sits in cycle n + 1; upl and dnl are re-timed once more
    stop = START + (cycles + 1 + READ + 0.1) * PERIOD
    step = simulate(work, env, stop)
    print(f"sampler_step_ps = {step[:-1]}")
    waves = read_wrdata(work / "sampler.txt")
    t = waves["time"]
    clock = crossings(t, waves["v(s0)"], vdd / 2, "rise")

    # READING
    pattern_at, window_at = sampler_read_times(clock, START, PERIOD, cycles, READ)
    levels = {net: levels_at(t, waves[f"v({net})"], window_at if net in ("upl", "dnl") else pattern_at, vdd)
              for net in SAMPLER_NETS}
    cases = []
    for n, error_ps in enumerate(ERRORS_PS):
        read = {net: levels[net][n] for net in SAMPLER_NETS}
        cases.append((error_ps * 1e-12, read))
        name = case_name(error_ps)
        pattern = "".join("x" if read[f"smp{k}"] is None else str(read[f"smp{k}"]) for k in range(8, 0, -1))
        print(f"smp[8:1] {name} {pattern}")
        for net in ("upl", "dnl"):
            if read[net] is not None:
                print(f"{net}_{name} = {read[net]}")

    # FIGURES
    window_errors, pattern_errors = sampler_errors(cases)
    print(f"sampler_window_errors = {window_errors}")
    print(f"sampler_pattern_errors = {pattern_errors}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, OSError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
