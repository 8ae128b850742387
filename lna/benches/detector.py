"""Detector bench: gain from the detector's on-off difference"""

import sys

from .. import bench, detect, ngspice, plan, rf, transient


def measure(ctx, code=None):
    """Trim (unless a code is given), S21 at the carrier and the detector's on-off difference."""
    figures = {}
    if code is None:
        print(f"detector: trim at {ctx.corner}", file=sys.stderr)
        code, _ = bench.trimmed_code(ctx, name="detector_trim")
    figures["code"] = code

    # S21 at the trimmed code, amplifier mode
    print(f"detector: S-parameters at code {code}", file=sys.stderr)
    (ctx.workdir / "band.s2p").unlink(missing_ok=True)
    ngspice.run(ctx, "detector_sp", ngspice.load_deck(ctx, "rf_band", code=code))
    figures["s21_db"] = rf.gain_db(rf.read_touchstone(ctx.workdir / "band.s2p"))

    # TEST with RF off and with the test level on
    print("detector: TEST off, then on in a transient", file=sys.stderr)
    (ctx.workdir / "detector.raw").unlink(missing_ok=True)
    run = ngspice.run(ctx, "detector_tran", ngspice.load_deck(ctx, "detector", code=code))
    test_off = run.figure("test_off_v")
    vectors = ngspice.read_raw(ctx.workdir / "detector.raw")[0]["vectors"]
    test_on = transient.cycle_average(vectors["time"], vectors["v(test)"], plan.F0)
    rfout = transient.sine_amplitude(vectors["time"], vectors["v(rfout)"], plan.F0)
    figures.update(test_off_v=test_off, test_on_v=test_on, delta_v=test_on - test_off,
                   rfout_amplitude_v=rfout,
                   transient_gain_db=transient.gain_db(
                       rfout, transient.emf_amplitude(plan.P_TEST_DBM)))
    return figures


def main():
    ctx = ngspice.context()
    figures = measure(ctx)
    c = detect.load_calibration()
    estimate = detect.gain_estimate_db(figures["delta_v"], c)
    print(f"gain_error_db = {abs(estimate - figures['s21_db']):.4f}")
    print(f"delta_mv = {figures['delta_v'] * 1e3:.4f}")
    print(f"s21_db = {figures['s21_db']:.4f}")
    print(f"gain_estimate_db = {estimate:.4f}")
    print(f"code = {figures['code']}")
    print(f"test_off_mv = {figures['test_off_v'] * 1e3:.4f}")
    print(f"rfout_amplitude_mv = {figures['rfout_amplitude_v'] * 1e3:.4f}")
    print(f"transient_gain_db = {figures['transient_gain_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
