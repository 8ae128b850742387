"""Detector calibration at the typical corner"""

import json
import sys

from . import detect, ngspice, plan
from .benches import detector

GENERATOR = "python3 -m lna.calibrate"


def main():
    workdir = ngspice.ROOT / "build" / "calibrate"
    ctx = ngspice.local_context(workdir, "tt")
    print(f"calibrate: detector measurement at {ctx.corner}", file=sys.stderr)
    figures = detector.measure(ctx)
    c = detect.calibration_constant(figures["delta_v"], figures["s21_db"])

    # Write the constant with the run that gave it
    data = {
        "generated": f"written by {GENERATOR}; edit nothing here, run it again",
        "generator": GENERATOR,
        "c_v_per_mw": c,
        "corner": ctx.corner,
        "code": figures["code"],
        "p_in_dbm": plan.P_TEST_DBM,
        "delta_v": figures["delta_v"],
        "s21_db": figures["s21_db"],
        "test_off_v": figures["test_off_v"],
        "rfout_amplitude_v": figures["rfout_amplitude_v"],
    }
    detect.CALIBRATION.write_text(json.dumps(data, indent=2) + "\n")
    print(f"calibrate: wrote {detect.CALIBRATION}", file=sys.stderr)
    print(f"c_v_per_mw = {c:.6g}")
    print(f"delta_mv = {figures['delta_v'] * 1e3:.4f}")
    print(f"s21_db = {figures['s21_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
