#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from rimec.fold import largest_difference, read_edges, sliced_subcircuit, use_sliced  # noqa: E402
from rimec.model_params import log_failure  # noqa: E402

DECK = ROOT / "benches" / "fold.sp"
CELL = "delay_cell"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run(env, form):
    """The deck with the corner's cells, in the sliced form read from the cell file if asked."""
    lines = DECK.read_text().splitlines()
    extra = []
    if form == "sliced":
        lines = use_sliced(lines, CELL)
        extra = sliced_subcircuit((ROOT / "cells" / f"{CELL}.sp").read_text(), CELL)
    deck = [lines[0], f".include {env['SIGNOFF_NETLIST']}"] + lines[1:]
    # the corner's parameters come after the deck's own defaults
    at = deck.index(".control")
    deck[at:at] = extra + [f".include {env['SIGNOFF_HEADER']}"]
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"fold_{form}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"fold_{form}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = log_failure(text)
    if bad or result.returncode != 0:
        raise BenchError(f"ngspice run {form} failed: {bad or f'exit {result.returncode}'}; see {log}")
    return read_edges(text)


def main():
    start = time.monotonic()
    env = environment()
    edges = {form: run(env, form) for form in ("folded", "sliced")}
    for name, value in edges["folded"].items():
        print(f"folded_{name} = {value:.4f}")
    for name, value in edges["sliced"].items():
        print(f"sliced_{name} = {value:.4f}")
    print(f"fold_error_ps = {largest_difference(edges['folded'], edges['sliced']):.5f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"fold: {error}", file=sys.stderr)
        sys.exit(1)
