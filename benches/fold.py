#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from rimec.fold import form_difference, largest_difference, read_edges, sliced_subcircuit, use_sliced  # noqa: E402
from rimec.model_params import log_failure  # noqa: E402

DECK = ROOT / "benches" / "fold.sp"
WINDOW_DECK = ROOT / "benches" / "fold_window.sp"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def sliced(cell):
    return sliced_subcircuit((ROOT / "cells" / f"{cell}.sp").read_text(), cell)


def run(env, name, lines, extra):
    """A deck with the corner's cells and the extra subcircuit lines; its log's text."""
    deck = [lines[0], f".include {env['SIGNOFF_NETLIST']}"] + lines[1:]
    # the corner's parameters come after the deck's own defaults
    at = deck.index(".control")
    deck[at:at] = extra + [f".include {env['SIGNOFF_HEADER']}"]
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = log_failure(text)
    if bad or result.returncode != 0:
        raise BenchError(f"ngspice run {name} failed: {bad or f'exit {result.returncode}'}; see {log}")
    return text


def main():
    start = time.monotonic()
    env = environment()

    # DELAY CELL
    lines = DECK.read_text().splitlines()
    edges = {"folded": read_edges(run(env, "fold_folded", lines, [])),
             "sliced": read_edges(run(env, "fold_sliced", use_sliced(lines, "delay_cell"), sliced("delay_cell")))}
    for form, figures in edges.items():
        for name, value in figures.items():
            print(f"{form}_{name} = {value:.4f}")
    print(f"fold_error_ps = {largest_difference(edges['folded'], edges['sliced']):.5f}")

    # WINDOW COMPARATORS
    text = run(env, "fold_window", WINDOW_DECK.read_text().splitlines(), sliced("vctrl_window"))
    print(f"fold_window_error_mv = {form_difference(text):.5f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"fold: {error}", file=sys.stderr)
        sys.exit(1)
