#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rimec.measure import worst  # noqa: E402

PERIOD = 833.33e-12  # 1.2 GHz reference, 4.8 GHz out
EDGE = 25e-12
START = 100e-12
SETTLED = 2  # reference cycles run before the measured one


def deck(header, netlist):
    lines = ["combiner and output buffer from ideal phases",
             "* defaults first, so that the corner's values in the header replace them",
             ".param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f",
             f".include {header}",
             f".include {netlist}",
             f".param per={PERIOD} tedge={EDGE} tstart={START}",
             ".options method=trap",
             "Vdd vdd 0 {vdd}",
             "",
             "* PHASES THROUGH TAPS"]
    for k in range(8):
        lines += [f"Vph{k} ph{k} 0 pulse(0 {{vdd}} {{tstart+{k}*per/8}} {{tedge}} {{tedge}} {{per/2-tedge}} {{per}})",
                  f"Rph{k} ph{k} phi{k} {{1k*res_scale}}",
                  f"Xtap{k} phi{k} t{k} vdd 0 tap",
                  f"Xtwin{k} phi{k} twin{k} vdd 0 tap"]
    lines += ["",
              "* DUT AND LOAD",
              "Xcomb t0 t1 t2 t3 t4 t5 t6 t7 out win vdd 0 combiner",
              "Xbuf out clk_out vdd 0 out_buffer",
              "Cload clk_out 0 20f",
              "",
              f".tran 0.5p {START + (SETTLED + 1.25) * PERIOD:.4e}"]

    # Each window opens an eighth of a period before the product's set edge and
    # again an eighth after it, so every trigger and target finds its own edge.
    first = START + SETTLED * PERIOD
    for k in range(4):
        before = first + k * PERIOD / 4 - PERIOD / 16
        inside = before + PERIOD / 8
        after = before + PERIOD / 4
        even, odd = f"t{2 * k}", f"t{2 * k + 1}"
        lines += [
            f".meas tran set{k} trig v({even}) val={{vdd/2}} rise=1 td={before:.4e} "
            f"targ v(out) val={{vdd/2}} rise=1 td={before:.4e}",
            f".meas tran reset{k} trig v({odd}) val={{vdd/2}} rise=1 td={inside:.4e} "
            f"targ v(out) val={{vdd/2}} fall=1 td={inside:.4e}",
            f".meas tran bufrise{k} trig v(out) val={{vdd/2}} rise=1 td={before:.4e} "
            f"targ v(clk_out) val={{vdd/2}} rise=1 td={before:.4e}",
            f".meas tran buffall{k} trig v(out) val={{vdd/2}} fall=1 td={inside:.4e} "
            f"targ v(clk_out) val={{vdd/2}} fall=1 td={inside:.4e}",
            f".meas tran high{k + 1} trig v(clk_out) val={{vdd/2}} rise=1 td={before:.4e} "
            f"targ v(clk_out) val={{vdd/2}} fall=1 td={inside:.4e}",
            f".meas tran period{k + 1} trig v(clk_out) val={{vdd/2}} rise=1 td={before:.4e} "
            f"targ v(clk_out) val={{vdd/2}} rise=1 td={after:.4e}",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    started = time.monotonic()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))

    # SIMULATION
    path = work / "combiner.sp"
    path.write_text(deck(header, netlist))
    log = work / "combiner.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"failed|aborted|^\s*error", text, re.I | re.M):
        sys.exit(f"simulation or measure failed, see {log}")
    values = {m.group(1).lower(): float(m.group(2))
              for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    expected = [f"{name}{k}" for name in ("set", "reset", "bufrise", "buffall") for k in range(4)]
    expected += [f"{name}{k}" for name in ("high", "period") for k in range(1, 5)]
    missing = [name for name in expected if name not in values]
    if missing:
        sys.exit(f"measures missing from {log}: {' '.join(missing)}")

    # FIGURES
    highs = [values[f"high{k}"] for k in range(1, 5)]
    duties = [100 * values[f"high{k}"] / values[f"period{k}"] for k in range(1, 5)]
    for k, high in enumerate(highs, 1):
        print(f"high{k}_ps = {high * 1e12:.3f}")
    print(f"duty_min_pct = {min(duties):.3f}")
    print(f"duty_max_pct = {max(duties):.3f}")
    # skew is the set path minus the reset path, worst of the four products
    combiner_skew = worst(values[f"set{k}"] - values[f"reset{k}"] for k in range(4))
    buffer_skew = worst(values[f"bufrise{k}"] - values[f"buffall{k}"] for k in range(4))
    print(f"combiner_skew_ps = {combiner_skew * 1e12:.3f}")
    print(f"buffer_skew_ps = {buffer_skew * 1e12:.3f}")
    print(f"set_delay_ps = {values['set0'] * 1e12:.3f}")
    print(f"buffer_delay_ps = {values['bufrise0'] * 1e12:.3f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
