#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

PERIOD = 833.33e-12  # 1.2 GHz reference
EDGE = 25e-12
START = 200e-12  # first t0 edge, after the flip-flops have settled from uic
READ = 0.25  # fraction of a period after a t0 edge at which outputs are read

# Error of t8 against its t0 edge in ps, late positive. The PFD resets in every
# cycle, so each case needs one reference cycle and the cases share one run.
ERRORS_PS = [0, -5, 5, -20, 20, -80, 80]
OUTPUTS = [f"smp{k}" for k in range(1, 9)] + ["upl", "dnl"]


def case_name(error_ps):
    return ("m" if error_ps < 0 else "p") + str(abs(error_ps))


def phase8_source(errors_ps, vdd):
    """PWL for phase 8: one rising edge per cycle, shifted by that cycle's error."""
    points = [(0.0, 0.0)]
    for n, error_ps in enumerate(errors_ps + [0]):
        rise = START + n * PERIOD + error_ps * 1e-12
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
    return f"Vph8 ph8 0 pwl({text})"


def deck(errors_ps, header, netlist, vdd):
    cycles = len(errors_ps)
    lines = ["phase sampler over t8 phase errors",
             "* defaults first, so that the corner's values in the header replace them",
             ".param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f",
             f".include {header}",
             f".include {netlist}",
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
    lines.append(phase8_source(errors_ps, vdd))
    lines += [f"Rph{k} ph{k} phi{k} {{1k*res_scale}}" for k in range(9)]
    lines += ["",
              "* TAPS",
              "Xtap0 phi0 t0 vdd 0 tap",
              "Xclk0 phi0 tc0 vdd 0 tap"]
    lines += [f"Xtap{k} phi{k} t{k} vdd 0 tap" for k in range(1, 9)]
    lines.append("* phase 8 drives a second tap like phase 0, as in the line")
    lines.append("Xtwin8 phi8 twin8 vdd 0 tap")
    lines.append("* t8 also drives a sampler data pin, so t0 gets the same pin as a dummy")
    lines.append("Xload0 0 vdd tc0 t0 load0 DFFHQNx1_ASAP7_75t_R")
    lines += ["",
              "* PFD",
              "Xpfdu 0 vdd t0 vdd rstn vdd upn DFFASRHQNx1_ASAP7_75t_R",
              "Xpfdd 0 vdd t8 vdd rstn vdd dnn DFFASRHQNx1_ASAP7_75t_R",
              "Nupn up upn 0 0 nmos_rvt l=20n nfin=2",
              "Nupp up upn vdd vdd pmos_rvt l=20n nfin=2",
              "Ndnn dn dnn 0 0 nmos_rvt l=20n nfin=2",
              "Ndnp dn dnn vdd vdd pmos_rvt l=20n nfin=2",
              "* two stacks in opposite order, so up and dn load the NAND alike",
              "Nra1 rb up rs 0 nmos_rvt l=20n nfin=2",
              "Nra2 rs dn 0 0 nmos_rvt l=20n nfin=2",
              "Nra3 rb dn rt 0 nmos_rvt l=20n nfin=2",
              "Nra4 rt up 0 0 nmos_rvt l=20n nfin=2",
              "Nra5 rb up vdd vdd pmos_rvt l=20n nfin=2",
              "Nra6 rb dn vdd vdd pmos_rvt l=20n nfin=2",
              "* reset delay of about 30 ps at tt, from the later output to RESETN",
              "Nrc1n rc1 rb 0 0 nmos_rvt l=20n nfin=1",
              "Nrc1p rc1 rb vdd vdd pmos_rvt l=20n nfin=1",
              "Nrc2n rstn rc1 0 0 nmos_rvt l=20n nfin=2",
              "Nrc2p rstn rc1 vdd vdd pmos_rvt l=20n nfin=2"]
    lines += ["Xpumpu 0 vdd up pumpu INVx1_ASAP7_75t_R",
              "Xpumpd 0 vdd dn pumpd INVx1_ASAP7_75t_R"]
    lines += [f"Cw{net} {net} 0 {{wire_cap}}" for net in ["upn", "dnn", "up", "dn", "rb", "rs", "rt", "rc1", "rstn"]]
    lines += ["",
              "* SAMPLER AND LOGIC INPUTS",
              "Xdut tc0 t1 t2 t3 t4 t5 t6 t7 t8 up dn smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl vdd 0 phase_sampler"]
    lines += [f"Xin{net} 0 vdd {net} in{net} INVx1_ASAP7_75t_R" for net in OUTPUTS]
    lines += ["",
              ".ic v(up)=0 v(dn)=0 v(upn)={vdd} v(dnn)={vdd} v(rstn)={vdd} v(rb)={vdd}",
              f".tran 1p {START + (cycles + READ + 0.05) * PERIOD:.4e} uic"]
    # smp reflects the edge it was sampled on; upl and dnl are re-timed once more
    for n in range(cycles):
        for net in OUTPUTS:
            edge = n if net.startswith("smp") else n + 1
            lines.append(f".meas tran {net}_c{n} find v({net}) at={START + (edge + READ) * PERIOD:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def bit(volts, vdd):
    """0 or 1 for a clean level, None in between."""
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    return None


def main():
    started = time.monotonic()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    errors_ps = [int(word) for word in os.environ.get("SAMPLER_ERRORS_PS", "").split()] or ERRORS_PS

    # SIMULATION
    path = work / "sampler.sp"
    path.write_text(deck(errors_ps, header, netlist, vdd))
    log = work / "sampler.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"failed|aborted|^\s*error", text, re.I | re.M):
        sys.exit(f"simulation or measure failed, see {log}")
    values = {m.group(1).lower(): float(m.group(2))
              for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}

    # FIGURES
    window_errors = sign_errors = pattern_errors = 0
    for n, error_ps in enumerate(errors_ps):
        name = case_name(error_ps)
        read = {net: bit(values[f"{net}_c{n}"], vdd) for net in OUTPUTS}
        upl, dnl = read["upl"], read["dnl"]
        if upl is None or dnl is None:
            sys.exit(f"case {name}: upl or dnl is not at a clean level")
        print(f"upl_{name} = {upl}")
        print(f"dnl_{name} = {dnl}")
        pattern = "".join("x" if read[f"smp{k}"] is None else str(read[f"smp{k}"]) for k in range(8, 0, -1))
        print(f"smp[8:1] {name} {pattern}")

        if abs(error_ps) >= 20:
            window_errors += int(upl == 0 and dnl == 0)
            # a late t8 asks for up and an early one for dn, never the other way
            sign_errors += int(dnl == 1 if error_ps > 0 else upl == 1)
            pattern_errors += int(read["smp8"] != (1 if error_ps < 0 else 0))
        elif abs(error_ps) <= 5:
            window_errors += int(upl == 1 or dnl == 1)
        pattern_errors += int((read["smp1"], read["smp2"], read["smp6"], read["smp7"]) != (0, 0, 1, 1))

    print(f"sampler_window_errors = {window_errors}")
    print(f"sampler_sign_errors = {sign_errors}")
    print(f"sampler_pattern_errors = {pattern_errors}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
