import math


def read_settle_run(text, cycles):
    """Start voltage, end voltage and per-cycle errors of the loop bench's model run.

    The run prints `name = number` lines and one `error k value` record a paired
    cycle, k from 0 without a gap. A run that did not reach its end, printed
    fewer than `cycles` errors or fired an operating-range assertion fails.
    """
    figures, errors = {}, []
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
        elif len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise ValueError(f"line {number}: {words[0]} = {words[2]!r} is not a number") from None
    if "loop_model: done" not in text:
        raise ValueError("the model run did not reach its end")
    for name in ("vctrl_start_v", "vctrl_end_v", "range_errors"):
        if name not in figures:
            raise ValueError(f"the model run printed no {name}")
    if figures["range_errors"] != 0:
        raise ValueError(f"{figures['range_errors']:.0f} operating-range assertions fired in the model run")
    if len(errors) != cycles:
        raise ValueError(f"the model run printed {len(errors)} errors, {cycles} expected")
    return figures, errors
