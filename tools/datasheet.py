#!/usr/bin/env python3
"""Writes doc/datasheet.md from one signoff run's values, the configuration and the open list."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from results_table import limit_text, pending as read_pending  # noqa: E402
CORNERS = ("tt", "ss", "ff")
PLOTS = (("tuning.png", "Tuning curves of every band on the running line"),
         ("lock_transient.png", "Lock transient of the transistor loop at tt, with its models"),
         ("phase_noise.png", "Phase noise by source, the random-jitter estimate"),
         ("outpath.png", "Output duty and supply-ripple jitter"),
         ("flow.png", "The control logic after routing"))
JITTER_PP = ("`jitter_pp` is the peak-to-peak movement of each output edge under the ripple against the mean of "
             "its own slot in the reference cycle, and the fixed pattern of the four output edges in a "
             "reference cycle is not included.")
PINS = (
    ("ref", "in", "reference clock, 0.8 to 1.2 GHz, single-ended"),
    ("clk_out", "out", "output clock, four times the reference, into 20 fF"),
    ("rst_n", "in", "hard reset, active low, asynchronous"),
    ("addr[3:0], wdata[7:0], wr, rd", "in", "register bus, on clk_logic"),
    ("rdata[7:0]", "out", "register read data, one clk_logic cycle after rd"),
    ("clk_logic", "out", "the reference divided by four, the register bus's clock"),
    ("locked", "out", "lock flag"),
    ("cal_fail", "out", "calibration failed, the loop held at Vmid"),
    ("vdd, vss", "supply", "0.7 V ± 5 %"),
)


def read_rows(config_path):
    config = tomllib.loads(config_path.read_text())
    included = config.get("include", [])
    limits = {}
    for path in [included] if isinstance(included, str) else included:
        limits = tomllib.loads((ROOT / path).read_text())
    rows = limits.get("spec", []) + config.get("spec", [])
    return config, limits, rows


def read_values(run):
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            values[(line["row"], line["where"])] = float(line["value"])
    if not values:
        raise SystemExit(f"{run}/spec/values.csv holds no value")
    return values


def number(value):
    return "" if value is None else f"{value:.4g}"


def source_of(row):
    about = row.get("about", "")
    if "estimate" in about:
        return "estimate"
    if "(model against schematic)" in about:
        return "model against schematic"
    if "(model" in about or row["figure"].split(".")[0] in ("model", "logic", "logic_cases"):
        return "model"
    if row["figure"].startswith("flow."):
        return "routed logic"
    return "schematic"


def margin(row, found):
    """The worst corner's distance inside the limit, in the row's unit; negative outside."""
    if not found:
        return None
    distances = []
    for value in found.values():
        if "min" in row:
            distances.append(value - row["min"])
        if "max" in row:
            distances.append(row["max"] - value)
    return min(distances) if distances else None


def bench_figures(run, bench, corner):
    """The `name = number` lines that a command bench printed at a corner, or {} if it did not run."""
    log = run / "spec" / bench / corner / "command.log"
    if not log.exists():
        return {}
    figures = {}
    for found in re.finditer(r"(?m)^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$", log.read_text(errors="replace")):
        figures[found[1]] = float(found[2])
    return figures


def performance(rows, values, report, pending, name):
    verdicts = {item["name"]: item["status"] for item in report["checks"].get("spec", {}).get("items", [])}
    lines = ["| row | limit | unit | tt | ss | ff | worst margin | from | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = {corner: value for (row_name, corner), value in values.items() if row_name == row["name"]}
        status = verdicts.get(row["name"], "not run")
        if f"{name}:spec:{row['name']}" in pending:
            status = "open"
        if row.get("stretch"):
            status = "stretch"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(number(found.get(corner)) for corner in CORNERS)
                     + f" | {number(margin(row, found))} | {source_of(row)} | {status} |")
    return lines


def power(run):
    lines = []
    for corner in CORNERS:
        figures = bench_figures(run, "loop", corner)
        if "power_mw" in figures:
            lines.append(f"| {corner} | {figures['power_mw']:.3f} |")
    if not lines:
        return ["The loop bench printed no power in this run."]
    return (["| corner | total (mW) |", "|---|---|"] + lines
            + ["", "The split by block is not measured yet; it stands open in `signoff/pending` "
               "(`datasheet_power_by_block`)."])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/rimec.toml")
    parser.add_argument("--run", required=True, help="the signoff run's folder")
    parser.add_argument("--label", required=True, help="the run's name, as the README gives it")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args()

    config_path = ROOT / arguments.config
    config, limits, rows = read_rows(config_path)
    name = config.get("name", config_path.stem)
    run = Path(arguments.run)
    try:
        report = json.loads((run / "report.json").read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"{run}/report.json: {error}") from None
    values = read_values(run)
    pending = read_pending(ROOT / "signoff" / "pending")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    model = {corner: bench_figures(run, "model", corner) for corner in CORNERS}

    text = ["# RIMEC datasheet", "",
            f"Generated by `tools/datasheet.py` from {arguments.label} (`signoff run {arguments.config}`, "
            f"verdict `{report['verdict']}`) with the configuration of commit {commit}. Every figure below "
            "is that run's, and the column `from` says whether it comes from the schematic netlists, the "
            "model fitted to block runs at the corner, the routed logic or an estimate. Nothing analog is "
            "laid out, so no figure includes extracted parasitics.", "",
            "## What it is", "",
            "RIMEC is a delay-locked x4 clock multiplier that forwards the transmit clock of a die-to-die "
            "link. An eight-stage current-starved delay line is locked to one period of a 0.8 to 1.2 GHz "
            "reference, and an edge combiner makes 3.2 to 4.8 GHz from its eight phases. A control logic "
            "searches the line's capacitor band, trims the charge pump for a loop bandwidth near 50 MHz, "
            "detects lock and guards against false lock and a lost reference. It is designed at transistor "
            "level on the ASAP7 predictive FinFET models.", "",
            "## Pins", "",
            "| pin | direction | function |", "|---|---|---|"]
    text += [f"| `{pin}` | {direction} | {what} |" for pin, direction, what in PINS]
    text += ["", "The registers are listed in `doc/logic.md`.", "",
             "## Operating conditions", "",
             "| corner | models | supply (V) | temperature (°C) | passives | wire load (fF a net) |",
             "|---|---|---|---|---|---|"]
    for corner in limits.get("corner", []):
        params = corner.get("params", {})
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"R × {params.get('res_scale', 1)}, C × {params.get('cap_scale', 1)} | "
                    f"{params.get('wire_cap', 0) * 1e15:g} |")
    text += ["", "## Performance", ""]
    text += performance(rows, values, report, pending, name)
    text += ["", JITTER_PP, "", "## Calibration sequence", "",
             "After `rst_n` rises the logic presets Vctrl to Vmid with the pump off, searches the band in "
             "three steps by reading the sampled tap pattern, closes the loop at the mid trim code, counts "
             "calibration windows to trim the pump for the band's gain target, and declares lock after 16 "
             "cycles inside the fine window with neither comparator set. A comparator held in acquisition "
             "steps the band, a lost reference parks the loop at Vmid and restarts it when the reference "
             "returns, and three failed tries set `cal_fail`.", ""]
    cycles = {corner: figures.get("lock_cycles") for corner, figures in model.items()}
    if any(value is not None for value in cycles.values()):
        text += ["| corner | reset release to lock, worst reference (reference cycles) |", "|---|---|"]
        text += [f"| {corner} | {number(value)} |" for corner, value in cycles.items()]
        text += [""]
    text += ["## Power", "", "The loop bench's closed transistor loop at 1.2 GHz, locked, over its last ten "
             "reference cycles.", ""]
    text += power(run)
    text += ["", "## Plots", ""]
    for file, title in PLOTS:
        if (ROOT / "doc" / file).exists():
            text += [f"![{title}]({file})", ""]
    text += ["## Wire loads", "",
             "Every bench was run with each local net's wire load doubled in place of an extraction; "
             "`doc/wire_loads.md` gives each row's margin beside the nominal run, and the rows that fail "
             "there are open below.", "",
             "## Open items", "",
             "Each item below is in `signoff/pending` with its reason, which gives its best figure and the "
             "attempts made.", ""]
    text += [f"- `{key}`: {reason}" for key, reason in pending.items()]
    (ROOT / arguments.out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    sys.exit(main())
