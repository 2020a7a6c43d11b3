"""Device count of a SPICE hierarchy, for the benches' cost figures."""

import re
from collections import Counter


def subcircuits(text):
    """Each .subckt's name (lower case) and its element lines, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    found, name, body = {}, None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name, body = words[1].lower(), []
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            found[name] = body
            name = None
        elif name is not None:
            body.append(words)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def instance_model(words):
    """The subcircuit an X line calls: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def count_transistors(text, top):
    """Transistors (elements starting with N or M) under subcircuit top, counted through the hierarchy."""
    table = subcircuits(text)
    memo = {}

    def count(name, path):
        if name in path:
            raise ValueError(f"subcircuit {name} holds itself")
        if name not in table:
            raise ValueError(f"no subcircuit {name}")
        if name not in memo:
            total = 0
            for words in table[name]:
                first = words[0][0].lower()
                if first in "nm":
                    total += 1
                elif first == "x":
                    total += count(instance_model(words), path + (name,))
            memo[name] = total
        return memo[name]

    return count(top.lower(), ())


def instance_counts(text, top):
    """How often each subcircuit is placed under top, counted through the hierarchy."""
    table = subcircuits(text)
    totals = Counter()

    def walk(name, times):
        for words in table[name]:
            if words[0][0].lower() == "x":
                child = instance_model(words)
                totals[child] += times
                if child in table:
                    walk(child, times)

    if top.lower() not in table:
        raise ValueError(f"no subcircuit {top}")
    walk(top.lower(), 1)
    return totals
