#!/usr/bin/env python3
"""Prints the logic's gain targets and curvature fitted to one model bench run, for rtl/rimec_regs.sv."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rimec import model_params  # noqa: E402
from rimec.targets import band_spans, curvature_code, target_codes  # noqa: E402

FMIN, FMAX = 0.8e9, 1.2e9


def reset_values(text):
    """Targets of bands 0 to 7 and the curvature from the register file's reset values."""
    found = re.search(r"TARGET_RESET = \{([^}]*)\}", text)
    curvature = re.search(r"CURVATURE_RESET = 8'd(\d+)", text)
    if not found or not curvature:
        raise SystemExit("rimec_regs.sv: no TARGET_RESET or CURVATURE_RESET")
    codes = [int(code) for code in re.findall(r"8'd(\d+)", found[1])]
    if len(codes) != 8:
        raise SystemExit(f"rimec_regs.sv: {len(codes)} targets, 8 expected")
    return codes[::-1], int(curvature[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a model bench run's folder, holding model_params.txt and command.log")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    params = model_params.read_params(run / "model_params.txt")
    log = (run / "command.log").read_text()
    targets, curvature = reset_values((ROOT / "rtl" / "rimec_regs.sv").read_text())

    gains, wanted = [], []
    for tag in ("0p8", "0p9", "1p0", "1p1", "1p2"):
        band = re.search(rf"(?m)^band_{tag} = (\d+)$", log)
        gain = re.search(rf"(?m)^g_{tag} = (\S+)$", log)
        if not band or not gain:
            raise SystemExit(f"{run}/command.log: no band_{tag} or g_{tag}")
        gains.append(float(gain[1]))
        wanted.append(targets[int(band[1])] / 256)
        print(f"{tag}: band {band[1]}, g {float(gain[1]):.4f} against {wanted[-1]:.4f}")

    delays = []
    for band in sorted(params["line"]):
        found = re.search(rf"(?m)^d_vmid_b{band}_ns = (\S+)$", log)
        if not found:
            raise SystemExit(f"{run}/command.log: no d_vmid_b{band}_ns")
        delays.append(float(found[1]) * 1e-9)
    spans = band_spans(delays, FMIN, FMAX)
    for band, span in enumerate(spans):
        served = "none in range" if span is None else f"{span[0] / 1e9:.3f} to {span[1] / 1e9:.3f} GHz"
        print(f"band {band}: D(Vmid) {delays[band] * 1e12:.1f} ps, serves {served}")
    codes = target_codes(spans, FMIN, FMAX)
    print("TARGET_RESET = {" + ", ".join(f"8'd{code}" for code in reversed(codes)) + "}")
    print(f"CURVATURE_RESET = 8'd{curvature_code(curvature, gains, wanted)}")


if __name__ == "__main__":
    main()
