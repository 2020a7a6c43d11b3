from pathlib import Path

import numpy as np


def _number(word):
    # float() also takes "1_0", which ngspice never writes
    if "_" in word:
        return None
    try:
        return float(word)
    except ValueError:
        return None


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (as in the header, e.g. "v(t0)") to a
    float array. The first column must be time, strictly increasing.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such wrdata file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    # HEADER
    names = lines[0][1]
    if names[0] != "time":
        raise ValueError(
            f"{path}: header must start with 'time', found {names[0]!r}"
            " (was the file written with wr_singlescale and wr_vecnames set?)"
        )
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header {names}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # ROWS
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(words)} columns, header has {len(names)}"
            )
        values = [_number(word) for word in words]
        if None in values:
            word = words[values.index(None)]
            raise ValueError(f"{path}:{number}: {word!r} is not a number")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: NaN or inf in {' '.join(words)!r}")
        rows.append(values)

    # TIME
    data = np.array(rows, dtype=float)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise ValueError(
            f"{path}:{lines[bad + 2][0]}: time does not increase strictly"
            f" ({time[bad]:.9e} then {time[bad + 1]:.9e}; if the steps are below"
            " the printed precision, set numdgt higher before wrdata)"
        )
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def operating_point(text):
    """Node voltages of an ngspice `print all` after an `op`.

    Returns a dict from node name to volts. Branch currents and the models'
    internal nodes (names with '#') are left out. A line of the form
    'name = word' whose word is not a number fails, and so does a text
    that holds no node at all.
    """
    nodes = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        name, word = words[0].lower(), words[2]
        if "#" in name or not name.replace(".", "").replace("_", "").replace("%", "").isalnum():
            continue
        value = _number(word)
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} = {word!r} is not a number")
        if name in nodes and nodes[name] != value:
            raise ValueError(f"{name} is printed twice with different values")
        nodes[name] = value
    if not nodes:
        raise ValueError("no node voltages in the operating point")
    return nodes
