import subprocess
import time
import tomllib
from pathlib import Path

from rimec.margins import MarginError


def load(config_path):
    """The project's configuration and the limits file that it includes."""
    config = tomllib.loads(Path(config_path).read_text())
    limits = tomllib.loads((Path(config_path).parent.parent / config["include"]).read_text())
    return config, limits


def simulate(config, bench, corner, settings, folder, reuse=False):
    """One `signoff sim` of a bench at a corner with --at settings, into folder.

    Returns (exit code, wall seconds, the run's values.csv). With reuse, the exit code and
    wall time of an earlier run in folder are read back instead. A run that has not finished
    (no record) reads as exit code None; a garbled record fails.
    """
    folder = Path(folder)
    record = folder.with_suffix(".exit")
    if reuse:
        if not record.exists():
            return None, 0.0, folder / "spec" / "values.csv"
        try:
            code, wall = record.read_text().split()
            return int(code), float(wall), folder / "spec" / "values.csv"
        except (OSError, ValueError):
            raise MarginError(f"{record}: no exit code and wall time of an earlier run") from None
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    started = time.monotonic()
    with open(folder.with_suffix(".log"), "w") as log:
        code = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - started
    record.write_text(f"{code} {wall:.1f}\n")
    return code, wall, folder / "spec" / "values.csv"


def splice(path, begin, end, title, text):
    """Puts text (which carries its own markers) in place of the section from begin to end of a
    document, which is made with title if it does not exist; a document without the markers fails."""
    path = Path(path)
    old = path.read_text() if path.exists() else f"# {title}\n\n{begin}\n{end}\n"
    if begin not in old or end not in old:
        raise MarginError(f"{path} has no {begin} ... {end} section")
    head, rest = old.split(begin, 1)
    path.write_text(head + text + rest.split(end, 1)[1].lstrip("\n"))


def failure_reason(log_path, width=240):
    """The first line of a signoff sim log that says why a run gave no figure, shortened."""
    try:
        lines = Path(log_path).read_text(errors="replace").splitlines()
    except OSError as error:
        return f"no log ({error})"
    for pattern in ("SIGNOFF ERROR", "not measured", "exited with", "rror"):
        for line in lines:
            if pattern in line:
                line = line.strip()
                return line if len(line) <= width else line[:width - 3] + "..."
    return "the log names no reason"
