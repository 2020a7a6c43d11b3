from rimec.waves import read_wrdata
from rimec.measure import (
    LockState,
    average_power,
    crossings,
    decay_ratio,
    lock_state,
    loop_bandwidth_3db_hz,
    loop_bandwidth_hz,
    loop_gain,
    phase_errors,
    settling_index,
    worst,
)

__all__ = [
    "LockState",
    "average_power",
    "crossings",
    "decay_ratio",
    "lock_state",
    "loop_bandwidth_3db_hz",
    "loop_bandwidth_hz",
    "loop_gain",
    "phase_errors",
    "read_wrdata",
    "settling_index",
    "worst",
]
