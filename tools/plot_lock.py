#!/usr/bin/env python3
"""Draws the lock transient of a finished loop bench run, and its model runs where there are any, with the loop bench's own plot."""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimec import waves  # noqa: E402
from rimec.settle import read_settle_run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the loop bench's run folder, holding loop.txt")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args()

    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    data = waves.read_wrdata(Path(arguments.run) / "loop.txt")
    arrivals, errors = bench.cycle_errors(data, arguments.vdd)
    model_log = Path(arguments.run) / "loop_model.log"
    model_errors = read_settle_run(model_log.read_text(), len(errors))[1] if model_log.exists() else None
    whole_log = Path(arguments.run) / "loop_rimec.log"
    whole_errors = (read_settle_run(whole_log.read_text(), len(errors), done="loop_rimec: done")[1]
                    if whole_log.exists() else None)
    bench.plot(arguments.png, data, arrivals, errors, arguments.corner, model_errors, whole_errors)


if __name__ == "__main__":
    main()
