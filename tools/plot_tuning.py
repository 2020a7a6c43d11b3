#!/usr/bin/env python3
"""Draws the output frequency against Vctrl for every band, from the figures of vcdl bench runs."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW = (0.22, 0.45)


def figures(log):
    text = Path(log).read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    needed = ["vmid_v"] + [f"d_{side}_b{band}_ns" for band in range(8) for side in ("slow", "vmid", "fast")]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing[:4])}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=PATH of a vcdl run's command.log")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(arguments.runs), figsize=(4 * len(arguments.runs), 4), sharey=True, squeeze=False)
    for axis, run in zip(axes[0], arguments.runs):
        corner, _, log = run.partition("=")
        values = figures(log)
        levels = [WINDOW[0], values["vmid_v"], WINDOW[1]]
        for band in range(8):
            delays = [values[f"d_{side}_b{band}_ns"] for side in ("slow", "vmid", "fast")]
            axis.plot(levels, [4 / delay for delay in delays], "o-", markersize=3, label=f"band {band}")
        axis.axhspan(3.2, 4.8, color="gray", alpha=0.15)
        axis.set_title(corner)
        axis.set_xlabel("Vctrl (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("output frequency 4/D (GHz)")
    axes[0][-1].legend(fontsize=7)
    figure.suptitle("RIMEC line tuning, transistors, three Vctrl points a band (shaded: 3.2 to 4.8 GHz)")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)


if __name__ == "__main__":
    main()
