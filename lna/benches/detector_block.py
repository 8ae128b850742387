"""Detector block bench: the conversion error against the detector's constant at the calibration"""

import os
import sys
from pathlib import Path

from .. import detect, ngspice


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"detector_block: no deck output {log}", file=sys.stderr)
        return 1
    figures = ngspice.parse_figures(log.read_text())
    missing = [name for name in ("delta_mv", "rfout_mv") if name not in figures]
    if missing:
        print(f"detector_block: {log} gives no {', '.join(missing)}", file=sys.stderr)
        return 1
    error = detect.conversion_error_db(figures["delta_mv"] * 1e-3, figures["rfout_mv"] * 1e-3,
                                       detect.load_detector_constant())
    print(f"gain_error_db = {abs(error):.4f}")
    print(f"signed_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
