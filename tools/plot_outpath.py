#!/usr/bin/env python3
"""Draws doc/outpath.png, the output duty and the ripple jitter with its split, from outpath bench runs."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CASES = [(reference, duty) for reference in ("48", "32") for duty in ("40", "50", "60")]
RAILS = (("line", "line and bias"), ("tap", "taps"), ("ref", "refbuf"), ("comb", "combiner"), ("buf", "buffer"))
DUTY_LIMITS = (47.0, 53.0)
JITTER_LIMIT = 10.0


def figures(log):
    text = Path(log).read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    needed = [f"duty{k}_{reference}_d{duty}_pct" for reference, duty in CASES for k in range(1, 5)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing[:4])}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=PATH of an outpath run's command.log")
    arguments = parser.parse_args()

    figure, (duty_axis, jitter_axis) = plt.subplots(1, 2, figsize=(8.4, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    jitter = None
    markers = iter("osd^v")
    for run in arguments.runs:
        corner, _, log = run.partition("=")
        values = figures(log)
        marker = next(markers)
        for index, (reference, duty) in enumerate(CASES):
            duties = [values[f"duty{k}_{reference}_d{duty}_pct"] for k in range(1, 5)]
            x = [index + 0.15 * (k - 1.5) for k in range(4)]
            duty_axis.plot(x, duties, marker, markersize=3, color=f"C{arguments.runs.index(run)}",
                           label=corner if index == 0 else None)
        if "jitter_pp_ps" in values:
            jitter = (corner, values)

    # DUTY
    for limit in DUTY_LIMITS:
        duty_axis.axhline(limit, color="red", linewidth=0.8)
    duty_axis.axhline(50, color="gray", linewidth=0.5)
    duty_axis.set_xticks(range(len(CASES)))
    duty_axis.set_xticklabels([f"{int(r) / 10:.1f} GHz\n{d} %" for r, d in CASES], fontsize=7)
    duty_axis.set_ylabel("output duty (%), cycles 1 to 4")
    duty_axis.set_title("duty at each reference duty, Vctrl held for D = T", fontsize=8)
    duty_axis.legend(fontsize=7)
    duty_axis.grid(True, axis="y", alpha=0.3)

    # RIPPLE
    if jitter is None:
        raise SystemExit("no run printed jitter_pp_ps")
    corner, values = jitter
    labels = ["all rails"] + [label for _, label in RAILS]
    heights = [values["jitter_pp_ps"]] + [values[f"jitter_{rail}_pp_ps"] for rail, _ in RAILS]
    # blue: edges late while the rail is high, orange: early
    colours = ["C3"] + ["C0" if abs(values[f"jitter_{rail}_phase_deg"]) < 90 else "C1" for rail, _ in RAILS]
    jitter_axis.bar(range(len(labels)), heights, color=colours)
    jitter_axis.axhline(JITTER_LIMIT, color="red", linewidth=0.8)
    jitter_axis.set_xticks(range(len(labels)))
    jitter_axis.set_xticklabels(labels, rotation=35, ha="right", fontsize=7)
    jitter_axis.set_ylabel("clk_out edge jitter (ps pp)")
    jitter_axis.set_title(f"20 mV pp at 100 MHz, {corner}, 4.8 GHz\n(blue: edges late while the rail is high, "
                          "orange: early)", fontsize=7)
    jitter_axis.grid(True, axis="y", alpha=0.3)

    figure.suptitle("RIMEC output path (red: limits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=72)


if __name__ == "__main__":
    main()
