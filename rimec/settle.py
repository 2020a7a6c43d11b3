import math


def _figures(text):
    """The `name = number` lines of a run; a value that is not a number fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise ValueError(f"line {number}: {words[0]} = {words[2]!r} is not a number") from None
    return figures


def read_settle_run(text, cycles, done="loop_model: done"):
    """Start voltage, end voltage and per-cycle errors of one of the loop bench's model runs.

    The run prints `name = number` lines and one `error k value` record a paired
    cycle, k from 0 without a gap, and ends with the line done. A run that did not
    reach its end, printed fewer than `cycles` errors or fired an operating-range
    assertion fails.
    """
    errors = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 3 and words[0] == "error":
            try:
                index, value = int(words[1]), float(words[2])
            except ValueError:
                raise ValueError(f"line {number}: unparsed error record {line.strip()!r}") from None
            if index != len(errors):
                raise ValueError(f"line {number}: error record {index} where {len(errors)} was due")
            if not math.isfinite(value):
                raise ValueError(f"line {number}: error {value}")
            errors.append(value)
    figures = _figures(text)
    if done not in text:
        raise ValueError("the model run did not reach its end")
    for name in ("vctrl_start_v", "vctrl_end_v", "range_errors"):
        if name not in figures:
            raise ValueError(f"the model run printed no {name}")
    if figures["range_errors"] != 0:
        raise ValueError(f"{figures['range_errors']:.0f} operating-range assertions fired in the model run")
    if len(errors) != cycles:
        raise ValueError(f"the model run printed {len(errors)} errors, {cycles} expected")
    return figures, errors


def read_choice(text):
    """Band, code, trim outcome and lock cycle of the logic's run from reset release.

    A run without lock, without its end line, with a figure missing or not an
    integer, or with an operating-range assertion fails.
    """
    if "loop_rimec: done" not in text:
        if "lock_cycles = none" in text:
            raise ValueError("the logic did not lock the model from reset release")
        raise ValueError("the logic's run did not reach its end")
    figures = _figures(text)
    for name in ("lock_cycles", "band", "trim", "trim_clamp", "trim_timeout", "locked_after", "range_errors"):
        if name not in figures:
            raise ValueError(f"the logic's run printed no {name}")
        if figures[name] != int(figures[name]):
            raise ValueError(f"{name} = {figures[name]} is not an integer")
    if figures["range_errors"] != 0:
        raise ValueError(f"{figures['range_errors']:.0f} operating-range assertions fired in the logic's run")
    if not 0 <= figures["band"] <= 7 or not 0 <= figures["trim"] <= 31:
        raise ValueError(f"band {figures['band']:.0f} or code {figures['trim']:.0f} out of range")
    if figures["locked_after"] != 1:
        raise ValueError("the logic dropped lock within 64 cycles of locking")
    return {name: int(value) for name, value in figures.items()}
