import math
import os
import re
import subprocess
from pathlib import Path

# lines that void a run
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$"
                     r"|^.*(timestep too small|simulation\(s\) aborted|\bfailed\b).*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class RunError(Exception):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")):
    """The sign-off variables a command bench needs; it never runs on defaults."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)} (run this bench through signoff)")
    found = {name: os.environ[name] for name in names}
    if "SIGNOFF_VDD" in found:
        vdd = _number(found["SIGNOFF_VDD"])
        if vdd is None or not vdd > 0:
            raise RunError(f"SIGNOFF_VDD is {found['SIGNOFF_VDD']!r}, not a positive supply")
        found["vdd"] = vdd
    return found


def _number(word):
    # float() also takes "1_0" and "nan", which ngspice never prints as a figure
    if "_" in word:
        return None
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check_log(text, name="ngspice"):
    """Stop on any line that voids a run; ngspice can exit 0 after an abort."""
    if not text.strip():
        raise RunError(f"{name}: empty log")
    bad = FAILURE.search(text)
    if bad:
        raise RunError(f"{name}: {bad.group(0).strip()}")


def figures(text, names):
    """The value printed as 'name = number' for every name, each exactly once."""
    names = [name.lower() for name in names]
    if len(set(names)) != len(names):
        raise ValueError("a name is asked for twice")
    found = {}
    for match in FIGURE.finditer(text):
        name = match.group(1).lower()
        if name not in names:
            continue
        if name in found:
            raise RunError(f"{name} printed more than once")
        value = _number(match.group(2))
        if value is None:
            raise RunError(f"{name} = {match.group(2)} is not a number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"not printed: {' '.join(missing)}")
    return found


def run(folder, name, deck):
    """One batch run in folder; returns its log after check_log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    try:
        check_log(text, name)
    except RunError as error:
        raise RunError(f"{error}; see {log}") from None
    return text
