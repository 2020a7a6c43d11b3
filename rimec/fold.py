import math
import re

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
EDGES = ("edge_t0_ps", "edge_t1_ps", "edge_t2_ps", "edge_t3_ps", "fall_t3_ps")
WINDOW_NODES = ("amp_hi_mv", "stage_hi_mv", "amp_lo_mv", "lo_b_mv")
MERGED = tuple(f"merged_{name}" for name in WINDOW_NODES)
SLICED = tuple(f"sliced_{name}" for name in WINDOW_NODES)


def read_edges(text, names=EDGES):
    """The fold deck's figures of the given names; each must be printed once, as a finite positive number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} = {value} is not a positive number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return {name: found[name] for name in names}


def largest_difference(first, second):
    """Largest magnitude of the difference of two runs' figures, taken over the same names."""
    if set(first) != set(second) or not first:
        raise ValueError("the two runs must print the same figures")
    return max(abs(first[name] - second[name]) for name in first)


def sliced_subcircuit(text, cell):
    """The .subckt {cell}_sliced block of a cell file, exactly once, as its lines."""
    name = f"{cell}_sliced".lower()
    blocks, current = [], None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            current = [line]
        elif current is not None:
            current.append(line)
            if keyword == ".ends":
                blocks.append(current)
                current = None
    if current is not None:
        raise ValueError(f"{name} has no .ends")
    if len(blocks) != 1:
        raise ValueError(f"need one subcircuit {name}, found {len(blocks)}")
    return blocks[0]


def use_sliced(lines, cell):
    """Deck lines with every instance of cell calling {cell}_sliced; at least one must."""
    out, changed = [], 0
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() == cell.lower():
            words[-1] = f"{cell}_sliced"
            line = " ".join(words)
            changed += 1
        out.append(line)
    if not changed:
        raise ValueError(f"no instance of {cell} to slice")
    return out


def form_difference(text):
    """Largest difference (mV) between the merged and sliced comparators' nodes of the window deck."""
    merged = read_edges(text, MERGED)
    sliced = read_edges(text, SLICED)
    return largest_difference({name[len("merged_"):]: value for name, value in merged.items()},
                              {name[len("sliced_"):]: value for name, value in sliced.items()})
