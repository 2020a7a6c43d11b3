import re
import zlib

import numpy as np

from rimec.measure import crossings

# nodes each element letter takes before its value or model
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2,
              "n": 4, "m": 4}
TRANSISTOR = ("n", "m")
GROUND = {"0", "gnd"}


# NETLIST TEXT
def logical_lines(text):
    """Lines with continuations joined and comments (whole-line and trailing ; or $) removed."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[;$]", " " + raw.rstrip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_table(text):
    """Every .subckt of text by lower-case name: (ports, element lines)."""
    table, name = {}, None
    top = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            if len(words) < 3 or any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise ValueError(f"subcircuit line '{line}' has no ports or takes parameters")
            name = words[1].lower()
            if name in table:
                raise ValueError(f"subcircuit {name} is defined twice")
            table[name] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            name = None
        elif name is not None:
            if keyword.startswith("."):
                raise ValueError(f"'{line}' inside subcircuit {name}")
            table[name][1].append(line)
        else:
            top.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return table, top


# FLATTENING
def _instance(words, table):
    """(nodes, subcircuit) of an X line; the project's instances take no parameters."""
    if any("=" in word for word in words):
        raise ValueError(f"instance {words[0]} passes parameters")
    if len(words) < 3:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    cell = words[-1].lower()
    if cell not in table:
        raise ValueError(f"instance {words[0]} calls unknown subcircuit {words[-1]}")
    nodes = [word.lower() for word in words[1:-1]]
    ports = table[cell][0]
    if len(nodes) != len(ports):
        raise ValueError(f"instance {words[0]} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
    return nodes, cell


def _element(words):
    """(nodes, rest) of a primitive element line."""
    letter = words[0][0].lower()
    if letter not in NODE_COUNT:
        raise ValueError(f"element {words[0]} is of a kind the flattener does not know")
    count = NODE_COUNT[letter]
    if len(words) < count + 2:
        raise ValueError(f"element {words[0]} has too few words")
    nodes = words[1:count + 1]
    if any("=" in node or node.startswith("{") for node in nodes):
        raise ValueError(f"element {words[0]} has a parameter among its nodes")
    if letter in TRANSISTOR and "=" in words[count + 1]:
        raise ValueError(f"transistor {words[0]} names no model")
    return [node.lower() for node in nodes], words[count + 1:]


def flatten(lines, table, path="", nets=None):
    """Element lines with every X instance expanded down to primitives.

    A device inside instance path x1.x2 is named by its letter and the path
    (M1 becomes Mx1.x2.m1), an inner net becomes x1.x2.net, and ports take the
    nets of the instance. Lines that are not elements (.param, .save) pass
    through at the top and are refused inside a subcircuit.
    """
    nets = nets or {}
    out = []
    for line in lines:
        words = line.split()
        if line.startswith("."):
            if path:
                raise ValueError(f"'{line}' inside {path}")
            out.append(line)
            continue
        name = words[0].lower()
        if name[0] == "x":
            nodes, cell = _instance(words, table)
            ports, body = table[cell]
            inner = {port: nets.get(node, _net(node, path)) for port, node in zip(ports, nodes)}
            if (path + name).count(".") > 20:
                raise ValueError(f"subcircuit {cell} holds itself")
            out += flatten(body, table, f"{path}{name}.", inner)
            continue
        nodes, rest = _element(words)
        mapped = [nets.get(node, _net(node, path)) for node in nodes]
        out.append(" ".join([name[0].upper() + path + name if path else words[0]] + mapped + rest))
    return out


def _net(node, path):
    return node if node in GROUND else path + node


def flat_nets(lines):
    """Every net of flat element lines, in order of first use."""
    nets = {}
    for line in lines:
        if not line.startswith("."):
            for node in _element(line.split())[0]:
                nets.setdefault(node, None)
    return list(nets)


# MISMATCH
def corner_vt_sigma(variable, header):
    """The corner's vt_sigma (V), from its environment variable or else the header's one .param."""
    if variable is None:
        found = re.findall(r"(?im)^\s*\.param\s+vt_sigma\s*=\s*(\S+)", header)
        if len(found) != 1:
            raise ValueError(f"need one vt_sigma in the environment or the header, found {len(found)}")
        variable = found[0]
    try:
        sigma = float(variable)
    except ValueError:
        raise ValueError(f"vt_sigma = {variable!r} is not a number") from None
    if not 0 < sigma < 0.1:
        raise ValueError(f"vt_sigma = {sigma} V is out of range")
    return sigma


def transistor_count(lines):
    return sum(1 for line in lines if line[0].lower() in TRANSISTOR)


def threshold_draw(seed, name, sigma):
    """One device's threshold shift (V), normal with the given sigma.

    The draw comes from the seed and the device's own name, so a device keeps its draw
    when others are added to the netlist or taken out.
    """
    if not sigma > 0 or not np.isfinite(sigma):
        raise ValueError(f"vt sigma must be a positive number, not {sigma}")
    stream = np.random.default_rng([int(seed), zlib.crc32(name.lower().encode())])
    return sigma * float(stream.standard_normal())


def with_mismatch(lines, seed, sigma):
    """Flat element lines with delvtrand on every transistor.

    Returns (lines, draws in netlist order); each transistor line ends with its own
    explicit value.
    """
    out, draws, names = [], [], set()
    for line in lines:
        if line[0].lower() in TRANSISTOR:
            name = line.split()[0].lower()
            if "delvtrand" in line.lower():
                raise ValueError(f"{name} already has a delvtrand")
            if name in names:
                raise ValueError(f"{name} appears twice")
            names.add(name)
            draws.append(threshold_draw(seed, name, sigma))
            line = f"{line} delvtrand={draws[-1]:.6e}"
        out.append(line)
    if not draws:
        raise ValueError("no transistors to draw for")
    return out, np.array(draws)


def read_draws(lines):
    """The delvtrand of each transistor of a flat netlist, by device name."""
    draws = {}
    for line in lines:
        if line[0].lower() in TRANSISTOR:
            match = re.search(r"\bdelvtrand=(\S+)", line, re.I)
            if not match:
                raise ValueError(f"transistor {line.split()[0]} has no delvtrand")
            draws[line.split()[0].lower()] = float(match.group(1))
    return draws


# START STATE
def read_state(text):
    """Node voltages of an ngspice wrnodev file (.ic lines), by lower-case node name."""
    nodes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line, re.I)
        if not match:
            raise ValueError(f"line {number} is not an .ic line: {line!r}")
        try:
            volts = float(match.group(2))
        except ValueError:
            raise ValueError(f"line {number}: {match.group(2)!r} is not a number") from None
        if not np.isfinite(volts):
            raise ValueError(f"line {number}: {match.group(1)} is not finite")
        nodes[match.group(1).lower()] = volts
    if not nodes:
        raise ValueError("no node voltages in the state")
    return nodes


# HOLD POINT
def hold_vctrl(points, delays, target):
    """Vctrl (V) where the line through two (Vctrl, D) points gives D = target."""
    if len(points) != 2 or len(delays) != 2:
        raise ValueError("need two points with one D each")
    (v1, v2), (d1, d2) = points, delays
    if not (v2 > v1 and d1 > d2 > 0):
        raise ValueError(f"D must fall as Vctrl rises: {d1:.4g} s at {v1} V, {d2:.4g} s at {v2} V")
    return v1 + (target - d1) * (v2 - v1) / (d2 - d1)


# PHASE SPACING
def rising_crossings(t, v, level):
    """Rising crossings of level, each on the cubic through the four samples around it.

    A tap's edge spans only a few time steps, where a straight line between two
    samples is off by a good fraction of a picosecond.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    times = []
    for guess in crossings(t, v, level, "rise"):
        after = int(np.searchsorted(t, guess))                   # t[after - 1] < guess <= t[after]
        first = min(max(after - 2, 0), len(t) - 4)
        if first < 0:
            raise ValueError("a cubic crossing needs at least 4 samples")
        scale = t[after] - t[after - 1]
        x = (t[first:first + 4] - t[after - 1]) / scale
        roots = np.roots(np.polyfit(x, v[first:first + 4] - level, 3))
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if not inside:
            raise ValueError(f"no cubic crossing between the samples at {t[after - 1]:.6g} s")
        best = min(inside, key=lambda r: abs(t[after - 1] + r * scale - guess))
        times.append(t[after - 1] + best * scale)
    return np.array(times)


def edge_through(rises_per_tap, launch):
    """Rise times of one edge at every tap, from the tap 0 rise at launch (s).

    Each later tap takes its first rise after the tap before it, so the times
    follow one edge down the line.
    """
    if len(rises_per_tap) < 3:
        raise ValueError(f"need at least 3 taps, have {len(rises_per_tap)}")
    taps = []
    for k, rises in enumerate(rises_per_tap):
        rises = np.asarray(rises, dtype=float)
        if rises.ndim != 1 or not np.all(np.isfinite(rises)):
            raise ValueError(f"tap {k} rise times must be finite numbers")
        taps.append(rises)
    if launch not in taps[0]:
        raise ValueError(f"tap 0 does not rise at {launch * 1e9:.4f} ns")
    times = [launch]
    for k, rises in enumerate(taps[1:], start=1):
        later = rises[rises > times[-1]]
        if not len(later):
            raise ValueError(f"tap {k} does not rise after tap {k - 1} at {times[-1] * 1e9:.4f} ns")
        times.append(float(later[0]))
    return np.array(times)


def spacing_errors(times):
    """Each interval between adjacent taps less the line's own D/8 (s), and D (s)."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 3 or not np.all(np.isfinite(times)):
        raise ValueError("tap times must be at least 3 finite numbers")
    intervals = np.diff(times)
    if np.any(intervals <= 0):
        raise ValueError("tap times are out of order")
    delay = times[-1] - times[0]
    return intervals - delay / len(intervals), delay


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("peak to peak of no finite values")
    return float(values.max() - values.min())


def worst_seed(figures):
    """(seed, figure) of the largest figure of a {seed: figure} table."""
    if not figures:
        raise ValueError("no seeds")
    seed = max(figures, key=lambda key: figures[key])
    return seed, figures[seed]


def pooled_stage_sigma(errors_per_seed, delays):
    """Stage delay sigma over all seeds as a fraction of D/8.

    Each seed's errors sum to zero, so a seed of n stages gives n - 1
    degrees of freedom.
    """
    if len(errors_per_seed) != len(delays) or not len(delays):
        raise ValueError("need one D for each seed's errors, and at least one seed")
    total, freedom = 0.0, 0
    for errors, delay in zip(errors_per_seed, delays):
        errors = np.asarray(errors, dtype=float)
        if len(errors) < 2 or not delay > 0:
            raise ValueError("each seed needs at least 2 stages and a positive D")
        total += float(np.sum((errors / (delay / len(errors))) ** 2))
        freedom += len(errors) - 1
    return float(np.sqrt(total / freedom))
