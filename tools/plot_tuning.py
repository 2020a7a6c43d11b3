#!/usr/bin/env python3
"""Draws the output frequency against Vctrl for every band, from the running-line figures of vcdl bench runs."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = range(8)


def figures(log):
    text = Path(log).read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    levels = sorted(int(index) for index in re.findall(r"(?m)^level(\d+)_v = ", text))
    if len(levels) < 5 or levels != list(range(len(levels))):
        raise SystemExit(f"{log} gives {len(levels)} Vctrl levels, need five or more")
    needed = ["window_low_v", "window_high_v"] + [f"d_l{index}_b{band}_ns" for index in levels for band in BANDS]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing[:4])}")
    return found, levels


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=PATH of a vcdl run's command.log")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(arguments.runs), figsize=(3.6 * len(arguments.runs), 3.6), sharey=True,
                                squeeze=False)
    for axis, run in zip(axes[0], arguments.runs):
        corner, _, log = run.partition("=")
        values, levels = figures(log)
        vctrl = [values[f"level{index}_v"] for index in levels]
        for band in BANDS:
            delays = [values[f"d_l{index}_b{band}_ns"] for index in levels]
            axis.plot(vctrl, [4 / delay for delay in delays], "o-", markersize=3, label=f"band {band}")
        axis.axhspan(3.2, 4.8, color="gray", alpha=0.15)
        axis.set_title(corner)
        axis.set_xlabel("Vctrl (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("output frequency 4/D (GHz)")
    axes[0][-1].legend(fontsize=6)
    figure.suptitle("RIMEC line tuning, running line, comparators' window less three sigma "
                    "(shaded: 3.2 to 4.8 GHz)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=72)


if __name__ == "__main__":
    main()
