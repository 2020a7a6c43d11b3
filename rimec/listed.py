import re

KEY = re.compile(r"^(\S+)\s+(.*\S)\s*$")


def listed_misses(text, prefix):
    """{name: reason} of the open list's rows whose key is prefix + name.

    A row of that kind with no reason, or the same name twice, is an error, so that a listed
    miss always says why it is listed.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        if not key.startswith(prefix):
            continue
        match = KEY.match(line.strip())
        name = key[len(prefix):]
        if not match or not name or len(match.group(2).split()) < 3:
            raise ValueError(f"line {number}: {key} needs a name and a reason of three words or more")
        if name in found:
            raise ValueError(f"line {number}: {name} is listed twice")
        found[name] = match.group(2)
    return found
