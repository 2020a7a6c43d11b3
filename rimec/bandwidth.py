import math

import numpy as np

HALF_POWER = 1 / math.sqrt(2)


def step_response(errors, settled=10, tolerance=0.02):
    """Normalised phase-step response of a loop from its per-cycle phase errors.

    errors[0] is taken before the step, and the last `settled` errors after the loop has
    settled; they must hold within tolerance of the whole change. Returns y with y[0] = 0
    and y settling at 1, whatever the sign and size of the step and any static offset.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a list of finite numbers")
    if not isinstance(settled, int) or settled < 2:
        raise ValueError(f"settled must be an integer of at least 2, not {settled!r}")
    if len(errors) < settled + 3:
        raise ValueError(f"need at least {settled + 3} errors, have {len(errors)}")
    final = errors[-settled:].mean()
    change = errors[0] - final
    if change == 0 or abs(change) <= 1e3 * np.finfo(float).eps * max(abs(errors[0]), abs(final)):
        raise ValueError("the errors do not step")
    tail = errors[-settled:]
    if np.ptp(tail) > tolerance * abs(change):
        raise ValueError(f"the last {settled} errors spread over {np.ptp(tail) / abs(change):.1%} of the step; "
                         "the loop has not settled")
    return (errors[0] - errors) / change


def transfer_magnitude(response, frequencies, fref):
    """|H| at each frequency from a step response sampled once a reference cycle, H(0) = 1.

    The impulse response is the step response's first difference; the record is taken as
    settled beyond its end. A delay of whole cycles does not change |H|.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or len(response) < 2 or not np.all(np.isfinite(response)):
        raise ValueError("the step response must be a list of at least 2 finite numbers")
    if not fref > 0:
        raise ValueError(f"fref must be positive, not {fref}")
    impulse = np.diff(np.concatenate(([0.0], response)))
    total = impulse.sum()
    if not abs(total) > 0:
        raise ValueError("the step response ends where it starts")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    phase = -2j * math.pi * np.outer(frequencies / fref, np.arange(len(impulse)))
    return np.abs(np.exp(phase) @ impulse) / abs(total)


def bandwidth_3db_hz(errors, fref, settled=10, tolerance=0.02, points=4000):
    """-3 dB frequency of a loop's phase transfer, from its per-cycle phase-step response.

    errors are the phase errors of successive reference cycles, the first before the step
    and the last `settled` after the loop has settled. The result is the lowest frequency
    below fref/2 at which |H| falls to 1/sqrt(2) of its value at DC; a transfer that stays
    above that up to fref/2 fails.
    """
    if not fref > 0:
        raise ValueError(f"fref must be positive, not {fref}")
    response = step_response(errors, settled, tolerance)
    grid = np.linspace(0, fref / 2, points + 1)
    magnitude = transfer_magnitude(response, grid, fref)
    below = np.nonzero(magnitude <= HALF_POWER)[0]
    if not len(below):
        raise ValueError("the phase transfer stays within 3 dB up to fref/2")
    high = below[0]
    if high == 0:
        raise ValueError("the phase transfer is 3 dB down at DC")
    low_f, high_f = grid[high - 1], grid[high]
    for _ in range(60):
        middle = 0.5 * (low_f + high_f)
        if transfer_magnitude(response, [middle], fref)[0] > HALF_POWER:
            low_f = middle
        else:
            high_f = middle
    return 0.5 * (low_f + high_f)


# MODEL RUN
def _add_figure(figures, words, number):
    """Adds a `name = number` line's value; a value that is not a number or a name printed twice fails."""
    try:
        value = float(words[2])
    except ValueError:
        raise ValueError(f"line {number}: {words[0]} = {words[2]!r} is not a number") from None
    if words[0] in figures:
        raise ValueError(f"line {number}: {words[0]} printed twice")
    figures[words[0]] = value


def _check_end(text):
    if "model_step: done" not in text:
        raise ValueError("the model run did not reach its end")


def read_step_run(text):
    """Figures and per-cycle errors that the model's step bench printed.

    Returns (figures, errors): figures maps each `name = number` line, errors lists the
    `error k value` records in order of k, which must run without a gap. A run that did
    not reach its end, or printed no lock, fails.
    """
    figures, errors = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 3 and words[0] == "error":
            try:
                index, value = int(words[1]), float(words[2])
            except ValueError:
                raise ValueError(f"line {number}: unparsed error record {line.strip()!r}") from None
            if errors and index != errors[-1][0] + 1:
                raise ValueError(f"line {number}: error record {index} follows {errors[-1][0]}")
            if not math.isfinite(value):
                raise ValueError(f"line {number}: error {value}")
            errors.append((index, value))
        elif len(words) == 3 and words[1] == "=":
            _add_figure(figures, words, number)
    _check_end(text)
    for name in ("lock_cycles", "trim", "band", "kd_s_per_v", "locked_drops", "range_errors"):
        if name not in figures:
            raise ValueError(f"the model run printed no {name}")
    if not errors or errors[0][0] >= 0 or errors[-1][0] < 1:
        raise ValueError("the model run recorded no errors around its step")
    return figures, [value for _, value in errors]


def pump_current_at(table, code):
    """Mean of up and dn current at a trim code, linear between the codes of the table."""
    codes = sorted(table)
    if len(codes) < 2:
        raise ValueError("the pump table needs two codes or more")
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} lies outside {codes[0]} to {codes[-1]}")
    means = [0.5 * (table[c][0] + table[c][1]) for c in codes]
    return float(np.interp(code, codes, means))


def trimmed_gain(table, code, kd, cf):
    """Fraction of a phase error that one reference cycle removes at a trim code: Icp |Kd| / C_f."""
    if not cf > 0:
        raise ValueError(f"cf must be positive, not {cf}")
    if not (math.isfinite(kd) and kd != 0):
        raise ValueError(f"kd {kd} is not a gain")
    return pump_current_at(table, code) * abs(kd) / cf


def read_lock_run(text):
    """Figures of a model run that stops at lock, and the reference steps it printed.

    Returns (figures, steps): figures maps each `name = number` line, steps lists
    (state, cycle, band, frequency) of each `reference_step` line. A run that did not
    reach its end, or printed no lock, fails.
    """
    figures, steps = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] == ["reference_step"]:
            if len(words) != 9 or words[2] != "cycle" or words[4] != "band" or words[6] != "to" \
                    or words[8] != "Hz":
                raise ValueError(f"line {number}: unparsed reference step {line.strip()!r}")
            try:
                step = (words[1], int(words[3]), int(words[5]), float(words[7]))
            except ValueError:
                raise ValueError(f"line {number}: unparsed reference step {line.strip()!r}") from None
            if not (math.isfinite(step[3]) and step[3] > 0):
                raise ValueError(f"line {number}: reference step to {step[3]} Hz")
            steps.append(step)
        elif len(words) == 3 and words[1] == "=":
            _add_figure(figures, words, number)
    _check_end(text)
    for name in ("lock_cycles", "trim", "band", "trim_clamp", "trim_timeout", "trims", "tries", "locked_drops",
                 "range_errors"):
        if name not in figures:
            raise ValueError(f"the model run printed no {name}")
    return figures, steps


def boundary_references(vmid_delays, low, high, sides=(0.995, 1.005)):
    """References just inside each band boundary: T at each side times D(b, Vmid), b from 0 to the
    second slowest band.

    Returns (band, side, frequency, inside) for each, inside when low <= frequency <= high.
    """
    delays = np.asarray(vmid_delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError("delays at Vmid must be a list of at least two positive numbers")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays at Vmid must rise with the band")
    if not 0 < low < high:
        raise ValueError(f"need 0 < low < high, not {low} and {high}")
    found = []
    for band, delay in enumerate(delays[:-1]):
        for side in sides:
            frequency = 1 / (side * delay)
            found.append((band, side, float(frequency), bool(low <= frequency <= high)))
    return found


def worst_lock(cases):
    """(name, cycles) of the case that took longest to lock; cases maps names to cycles."""
    if not cases:
        raise ValueError("no lock cases")
    for name, cycles in cases.items():
        if not (math.isfinite(cycles) and cycles >= 0):
            raise ValueError(f"case {name}: lock cycles {cycles}")
    name = max(cases, key=lambda key: (cases[key], key))
    return name, cases[name]


def counted_lock(lock_cycle, steps):
    """Cycles that a stepped start counts toward lock_cycles.

    steps are (state, cycle, band, hz) in order. A reference that moves while the loop
    acquires, before its first trim, still times the lock from reset release. One that
    moves once tracking has begun leaves a loop trimmed for a reference that is gone, so
    the lock is timed from that step, as a new start.
    """
    if lock_cycle < 0 or not math.isfinite(lock_cycle):
        raise ValueError(f"lock cycle {lock_cycle}")
    start = 0
    for state, cycle, _, _ in steps:
        if state not in ("acquire", "track"):
            raise ValueError(f"reference step in state {state!r}")
        if not 0 <= cycle <= lock_cycle:
            raise ValueError(f"reference step at cycle {cycle}, lock at {lock_cycle}")
        if state == "track":
            start = cycle
    return lock_cycle - start
