#!/usr/bin/env python3
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimec import model_params  # noqa: E402
from rimec.bandwidth import (bandwidth_3db_hz, boundary_references, counted_lock, read_lock_run,  # noqa: E402
                             read_step_run, trimmed_gain, worst_lock)

FREFS = (0.8e9, 0.9e9, 1.0e9, 1.1e9, 1.2e9)  # the reference range in 0.1 GHz steps
BENCH = ROOT / "benches" / "model_step.sv"
RUN_LIMIT = 600  # seconds for one Icarus run
PINNED = (0, 31)  # trim codes held by register for the bandwidth's spread
# Start states whose reference moves once the sequence reaches acquisition, tracking, or both,
# so that the logic steps the band, restarts with a second trim, or does both on its way to lock.
STEP_START = 0.8e9
STEP_CASES = ("acquire", "track", "both")


class BenchError(Exception):
    pass


def sources():
    """The logic, the models and the step bench; a missing part stops the bench before any block run."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    models = sorted((ROOT / "model").glob("*.sv"))
    names = {path.name for path in rtl + models}
    missing = [name for name in ("rimec_ctrl.sv", "rimec_model.sv") if name not in names]
    if missing or not (ROOT / "model" / "params.svh").exists() or not BENCH.exists():
        raise BenchError(f"the model is not ready: missing {', '.join(missing) or 'model/params.svh or the step bench'}")
    return rtl + models + [BENCH]


def compile_model(folder, files):
    target = folder / "model_step.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "model_step", "-o", str(target)]
                          + [str(path) for path in files], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def run_vvp(folder, target, name, arguments):
    try:
        done = subprocess.run(["vvp", "-n", str(target)] + arguments, cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: the model ran past {RUN_LIMIT} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(ERROR|FATAL)\b", text):
        raise BenchError(f"{name}: the model stopped (exit {done.returncode}); see {name}.log")
    if "lock_cycles = none" in text:
        raise BenchError(f"{name}: no lock; see {name}.log")
    return text


def run_model(folder, target, params, fref, pin=None):
    name = f"model_{fref / 1e9:.1f}ghz" + ("" if pin is None else f"_trim{pin}")
    text = run_vvp(folder, target, name, [f"+params={params}", f"+fref={fref:.6e}"]
                   + ([] if pin is None else [f"+trim_pin={pin}"]))
    try:
        return read_step_run(text)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def run_lock(folder, target, params, name, fref, step="none"):
    """Lock cycles and trim outcome of one start from reset release, with its reference steps."""
    text = run_vvp(folder, target, name, [f"+params={params}", f"+fref={fref:.6e}", f"+ref_step={step}",
                                          "+lock_only"])
    try:
        figures, steps = read_lock_run(text)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    if figures["range_errors"] != 0:
        raise BenchError(f"{name}: {figures['range_errors']:.0f} operating-range assertions fired")
    if len(steps) != {"none": 0, "acquire": 1, "track": 1, "both": 2}[step]:
        raise BenchError(f"{name}: {len(steps)} reference steps printed for +ref_step={step}")
    return figures, steps


def main():
    started = time.monotonic()
    env = model_params.environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    files = sources()

    # BLOCK RUNS
    params, path, seconds = model_params.extract(env, folder, log=lambda text: print(text, flush=True))
    blocks_done = time.monotonic()

    # MODEL
    target = compile_model(folder, files)
    results = {}
    for fref in FREFS:
        figures, errors = run_model(folder, target, path, fref)
        for name in ("trim_clamp", "trim_timeout"):
            if name not in figures:
                raise BenchError(f"{fref / 1e9:.1f} GHz: the model run printed no {name}")
        if figures["range_errors"] != 0:
            raise BenchError(f"{fref / 1e9:.1f} GHz: {figures['range_errors']:.0f} operating-range assertions fired")
        if figures["locked_drops"] != 0:
            raise BenchError(f"{fref / 1e9:.1f} GHz: locked dropped during the phase step")
        try:
            bandwidth = bandwidth_3db_hz(errors, fref)
        except ValueError as error:
            raise BenchError(f"{fref / 1e9:.1f} GHz: {error}") from None
        # the pump moves pump_pulse_gain times its DC charge per second of error in the loop's pulses
        gain = params["pump_pulse_gain"] * trimmed_gain(params["icp"], int(figures["trim"]), figures["kd_s_per_v"],
                                                        params["cf"])
        results[fref] = (figures, bandwidth, gain)

    # BAND BOUNDARIES
    # T at 0.995 and 1.005 of each band's D at Vmid, where they fall inside the reference range
    bands = sorted(params["line"])
    vmid_delays = [dict(params["line"][band])[params["vmid"]] for band in bands]
    locks = {f"{fref / 1e9:.1f}".replace(".", "p"): figures["lock_cycles"] for fref, (figures, _, _) in results.items()}
    boundaries = []
    for band, side, fref, inside in boundary_references(vmid_delays, FREFS[0], FREFS[-1]):
        name = f"boundary_b{band}_{'in' if side < 1 else 'out'}"
        if not inside:
            boundaries.append((name, band, side, fref, None))
            continue
        figures, _ = run_lock(folder, target, path, name, fref)
        boundaries.append((name, band, side, fref, figures))
        locks[name] = figures["lock_cycles"]

    # BAND STEP AND SECOND TRIM
    # a case whose reference steps out of the range is printed but does not count
    stepped = []
    for case in STEP_CASES:
        name = f"step_{case}"
        figures, steps = run_lock(folder, target, path, name, STEP_START, case)
        stepped.append((name, figures, steps))
        if all(FREFS[0] <= hz <= FREFS[-1] for _, _, _, hz in steps):
            locks[name] = counted_lock(figures["lock_cycles"], steps)

    # TRIM PINNED AT ITS LIMITS
    # not a row: how far the bandwidth could move if the trim went wrong
    pinned = {}
    for fref in (FREFS[0], FREFS[-1]):
        for pin in PINNED:
            try:
                figures, errors = run_model(folder, target, path, fref, pin)
                pinned[(fref, pin)] = bandwidth_3db_hz(errors, fref)
            except (BenchError, ValueError) as error:
                print(f"pinned trim {pin} at {fref / 1e9:.1f} GHz not measured: {error}")

    # FIGURES
    failures = 0
    for fref, (figures, bandwidth, gain) in results.items():
        tag = f"{fref / 1e9:.1f}".replace(".", "p")
        clamp, timeout = int(figures["trim_clamp"]), int(figures["trim_timeout"])
        failures += clamp or timeout
        print(f"trim at {fref / 1e9:.1f} GHz: band {figures['band']:.0f}, code {figures['trim']:.0f}, "
              f"{'clamped' if clamp else 'no clamp'}, {'timed out' if timeout else 'no timeout'}")
        print(f"lock_cycles_{tag} = {figures['lock_cycles']:.0f}")
        print(f"band_{tag} = {figures['band']:.0f}")
        print(f"trim_{tag} = {figures['trim']:.0f}")
        print(f"trim_clamp_{tag} = {clamp}")
        print(f"trim_timeout_{tag} = {timeout}")
        print(f"g_{tag} = {gain:.4f}")
        print(f"bw_{tag}_mhz = {bandwidth / 1e6:.3f}")
    print(f"trim_failures = {failures}")
    for name, band, side, fref, figures in boundaries:
        if figures is None:
            print(f"{name}: T = {side} D({band}, Vmid) at {fref / 1e9:.4f} GHz lies outside "
                  f"{FREFS[0] / 1e9:.1f} to {FREFS[-1] / 1e9:.1f} GHz, not run")
            continue
        print(f"{name}: T = {side} D({band}, Vmid) at {fref / 1e9:.4f} GHz, band {figures['band']:.0f}, "
              f"code {figures['trim']:.0f}, {'clamped' if figures['trim_clamp'] else 'no clamp'}, "
              f"{'timed out' if figures['trim_timeout'] else 'no timeout'}")
        print(f"lock_cycles_{name} = {figures['lock_cycles']:.0f}")
    for name, figures, steps in stepped:
        moves = ", ".join(f"at {state} (cycle {cycle}, band {band}) to {hz / 1e9:.4f} GHz"
                          + ("" if FREFS[0] <= hz <= FREFS[-1] else " outside the range")
                          for state, cycle, band, hz in steps)
        print(f"{name}: {STEP_START / 1e9:.1f} GHz stepped {moves}; {figures['tries']:.0f} tries, "
              f"{figures['trims']:.0f} trims, band {figures['band']:.0f}, code {figures['trim']:.0f}, "
              f"{'clamped' if figures['trim_clamp'] else 'no clamp'}, "
              f"{'timed out' if figures['trim_timeout'] else 'no timeout'}")
        print(f"lock_cycles_{name} = {figures['lock_cycles']:.0f}")
        print(f"lock_after_step_{name} = {figures['lock_cycles'] - steps[-1][1]:.0f}")
        print(f"lock_counted_{name} = {counted_lock(figures['lock_cycles'], steps):.0f}")
        if name not in locks:
            print(f"{name} is not counted in lock_cycles: its reference leaves the range")
    worst_name, worst_cycles = worst_lock(locks)
    bandwidths = [bandwidth for _, bandwidth, _ in results.values()]
    print(f"worst lock: {worst_name}")
    print(f"lock_cycles = {worst_cycles:.0f}")
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"bw_ratio = {max(bandwidth / fref for fref, (_, bandwidth, _) in results.items()):.5f}")

    for (fref, pin), bandwidth in pinned.items():
        print(f"bw_{fref / 1e9:.1f}_trim{pin}_mhz = {bandwidth / 1e6:.3f}".replace(".", "p", 1))
    if len(pinned) == 2 * len(PINNED):
        print(f"bw_ratio_pinned = {max(bandwidth / fref for (fref, _), bandwidth in pinned.items()):.5f}")

    # PARAMETERS
    print(f"vmid_v = {params['vmid']:.4f}")
    for code, (up, dn) in sorted(params["icp"].items()):
        print(f"icp{code}_up_ua = {up * 1e6:.3f}")
        print(f"icp{code}_dn_ua = {dn * 1e6:.3f}")
    print(f"cf_ff = {params['cf'] * 1e15:.2f}")
    print(f"cal_fraction = {params['cal_fraction']:.4f}")
    print(f"pfd_overlap_ps = {params['pfd_overlap'] * 1e12:.2f}")
    print(f"pfd_offset_ps = {params['pfd_offset'] * 1e12:.3f}")
    print(f"pump_pulse_gain = {params['pump_pulse_gain']:.4f}")
    print(f"cal_window_gain = {params['cal_window_gain']:.4f}")
    print(f"bias_tau_ps = {params['bias_tau'] * 1e12:.1f}")
    print(f"preset_tau_ns = {params['preset_tau'] * 1e9:.2f}")
    print(f"window_lo_v = {params['window_lo']:.4f}")
    print(f"window_hi_v = {params['window_hi']:.4f}")
    print(f"sampler_dnl_ps = {params['sampler_dnl'] * 1e12:.2f}")
    print(f"sampler_upl_ps = {params['sampler_upl'] * 1e12:.2f}")
    print(f"combiner_skew_ps = {params['combiner_skew'] * 1e12:.3f}")
    print(f"refmon_trip_ns = {params['refmon_trip'] * 1e9:.3f}")
    print(f"buffer_rise_ps = {params['buffer_rise'] * 1e12:.2f}")
    print(f"buffer_fall_ps = {params['buffer_fall'] * 1e12:.2f}")
    for band, rows in sorted(params["line"].items()):
        print(f"d_vmid_b{band}_ns = {dict(rows)[params['vmid']] * 1e9:.4f}")
    for gain in params["line_gains"]:
        tag = f"{gain['fref'] / 1e9:.1f}".replace(".", "p")
        print(f"lock point at {gain['fref'] / 1e9:.1f} GHz: band {gain['band']}, {gain['vctrl']:.4f} V, Kd from "
              f"{gain['low']:.4f} and {gain['high']:.4f} V")
        print(f"kd_lock_{tag}_ns_per_v = {gain['kd'] * 1e9:.4f}")
    for name, value in seconds.items():
        print(f"{name}_s = {value:.1f}" if name != "line_retried_points" else f"line_runs_again = {value}")
    print(f"blocks_s = {blocks_done - started:.1f}")
    print(f"model_s = {time.monotonic() - blocks_done:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_params.ExtractionError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
