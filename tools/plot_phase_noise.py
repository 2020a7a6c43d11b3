#!/usr/bin/env python3
"""Draws the output's phase noise by source from finished rj bench runs, with the run named on the plot."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimec import rj  # noqa: E402

FOUT = 4.8e9
SOURCES = ("line", "bias", "pump", "taps", "refbuf", "combiner", "buffer")


def load(folder):
    path = Path(folder) / "phase_noise.npz"
    if not path.exists():
        raise SystemExit(f"{path}: no phase noise from an rj run")
    data = np.load(path)
    missing = [name for name in ("frequency",) + SOURCES if name not in data.files]
    if missing:
        raise SystemExit(f"{path}: lacks {', '.join(missing)}")
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of each rj run, the folder holding phase_noise.npz")
    parser.add_argument("--label", required=True, help="the run that made the folders, named on the plot")
    arguments = parser.parse_args()

    runs = [run.split("=", 1) for run in arguments.runs]
    figure, axes = plt.subplots(1, len(runs), figsize=(5.2 * len(runs), 4.2), sharey=True, squeeze=False)
    for axis, (corner, folder) in zip(axes[0], runs):
        data = load(folder)
        frequency = data["frequency"]
        total = sum(data[name] for name in SOURCES)
        for name in SOURCES:
            jitter = rj.rms(frequency, data[name]) * 1e12
            axis.semilogx(frequency, rj.phase_noise_dbc(data[name], FOUT), label=f"{name} ({jitter:.2f} ps)")
        axis.semilogx(frequency, rj.phase_noise_dbc(total, FOUT), "k", linewidth=2,
                      label=f"total ({rj.rms(frequency, total) * 1e12:.2f} ps rms)")
        axis.set_title(f"{corner}")
        axis.set_xlabel("offset from 4.8 GHz (Hz)")
        axis.set_xlim(rj.BAND)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0][0].set_ylabel("L(f) (dBc/Hz)")
    axes[0][0].set_ylim(-170, -80)
    figure.suptitle("Phase noise at 4.8 GHz by source, an estimate from kicks and .noise "
                    f"(rj bench, {arguments.label}; drawn by tools/plot_phase_noise.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=110)


if __name__ == "__main__":
    main()
