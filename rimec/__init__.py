from rimec.waves import read_wrdata
from rimec.measure import (
    average_power,
    crossings,
    correction_ratio,
    decay_ratio,
    line_delays,
    loop_lock,
    loop_bandwidth_3db_hz,
    loop_bandwidth_hz,
    loop_gain,
    phase_errors,
    settling_index,
    worst,
)

__all__ = [
    "average_power",
    "crossings",
    "correction_ratio",
    "decay_ratio",
    "line_delays",
    "loop_lock",
    "loop_bandwidth_3db_hz",
    "loop_bandwidth_hz",
    "loop_gain",
    "phase_errors",
    "read_wrdata",
    "settling_index",
    "worst",
]
