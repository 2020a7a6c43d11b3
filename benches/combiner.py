#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec.edges import COMBINER_NETS, combiner_figures, combiner_products, duty_shift  # noqa: E402
from rimec.measure import crossings  # noqa: E402
from rimec.spicelog import RunError, environment, run  # noqa: E402
from rimec.waves import read_wrdata  # noqa: E402

PERIOD = 833.33e-12  # 1.2 GHz reference, 4.8 GHz out
EDGE = 25e-12
START = 100e-12
SETTLED = 1  # reference cycles run before the measured one
TRIM = 16  # the loop's preset pump code
LOOP_CAPACITANCE = "500f"  # C_f as the core sets it
# Against 0.5 ps, a 1 ps maximum step moved the skews by 0.009 ps and the delays by 0.03 ps at most.
STEP = "1p"
# The rows come from the 50 % run. At 40 and 60 % every tap falls inside or next to another
# product's window, which the first combiner let into its edges (6.2 ps at 60 % and ss).
DUTIES = ((0.4, "40"), (0.6, "60"))


def deck(env, stop, duty=0.5, name="combiner"):
    lines = ["combiner and output buffer from phases through taps",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".param per={PERIOD} tedge={EDGE} tstart={START}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             "",
             "* PHASES THROUGH TAPS"]
    for k in range(8):
        lines += [f"Vph{k} ph{k} 0 pulse(0 {{vdd}} {{tstart+{k}*per/8}} {{tedge}} {{tedge}} {{per*{duty}-tedge}} {{per}})",
                  f"Rph{k} ph{k} phi{k} {{1k*res_scale}}",
                  f"Xtap{k} phi{k} t{k} vdd 0 tap",
                  f"Xtwin{k} phi{k} twin{k} vdd 0 tap"]
    lines += ["",
              "* DUT AND LOAD",
              "Xcomb t0 t1 t2 t3 t4 t5 t6 t7 out win vdd 0 combiner",
              "Xbuf out clk_out vdd 0 out_buffer",
              "Cload clk_out 0 20f",
              "",
              "* CALIBRATION GATE ON WIN",
              "* The pump runs as in lock, with the PFD idle. With cal high the NAND stacks on up and",
              "* dn float at DC and the operating point fails at -40 C.",
              f"Xpump 0 0 win {' '.join(f'trim{bit}' for bit in range(4, -1, -1))} en cal preset vmid vctrl"
              f" vdd 0 charge_pump CF={LOOP_CAPACITANCE}",
              "Xbias vctrl vbn vbp vmid vdd vdd 0 replica_bias",
              "Ven en 0 {vdd}",
              "Vcal cal 0 0",
              "Vpreset preset 0 0"]
    lines += [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if TRIM >> bit & 1 else 0}}}" for bit in range(5)]
    saved = " ".join(f"v({net})" for net in COMBINER_NETS)
    # The idle pump's operating point is fragile: its gmin stepping failed when only the
    # combiner changed. The run starts from uic instead, with the cycle ahead of the
    # measured one to settle; on the first combiner the figures matched the op start's.
    lines += ["* vctrl has no DC path with the pump idle",
              ".ic v(vdd)={vdd} v(vctrl)=0.335",
              "",
              f".save {saved}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=15",
              f"tran {STEP} {stop:.6e} 0 {STEP} uic",
              f"wrdata {name}.txt {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def products(env, work, name, duty, first):
    stop = first + 1.25 * PERIOD
    run(work, name, deck(env, stop, duty, name))
    waves = read_wrdata(work / f"{name}.txt")
    t, half = waves["time"], env["vdd"] / 2
    rises = {net: crossings(t, waves[f"v({net})"], half, "rise") for net in COMBINER_NETS}
    falls = {net: crossings(t, waves[f"v({net})"], half, "fall") for net in COMBINER_NETS}
    return combiner_figures(combiner_products(rises, falls, first, PERIOD))


def main():
    started = time.monotonic()
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    first = START + SETTLED * PERIOD

    # SIMULATION
    figures = products(env, work, "combiner", 0.5, first)
    others = {tag: products(env, work, f"combiner_d{tag}", duty, first) for duty, tag in DUTIES}

    # FIGURES
    for k, high in enumerate(figures["highs"], 1):
        print(f"high{k}_ps = {high * 1e12:.3f}")
    print(f"duty_min_pct = {figures['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {figures['duty_max_pct']:.3f}")
    print(f"combiner_skew_ps = {figures['combiner_skew'] * 1e12:.3f}")
    print(f"buffer_skew_ps = {figures['buffer_skew'] * 1e12:.3f}")
    print(f"set_delay_ps = {figures['set_delay'] * 1e12:.3f}")
    print(f"buffer_delay_ps = {figures['buffer_delay'] * 1e12:.3f}")
    for tag, other in others.items():
        for k, high in enumerate(other["highs"], 1):
            print(f"high{k}_d{tag}_ps = {high * 1e12:.3f}")
        print(f"combiner_skew_d{tag}_ps = {other['combiner_skew'] * 1e12:.3f}")
        print(f"buffer_skew_d{tag}_ps = {other['buffer_skew'] * 1e12:.3f}")
    shift = duty_shift(figures["highs"], [other["highs"] for other in others.values()])
    print(f"duty_shift_ps = {shift * 1e12:.3f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, OSError) as error:
        print(f"combiner: {error}", file=sys.stderr)
        sys.exit(1)
