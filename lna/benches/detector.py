"""Detector bench: gain from the detector's on-off difference"""

import sys

from .. import bench, detect, ngspice, rf, transient
from . import rf as rf_bench

FREQUENCY = rf.F0
P_IN_DBM = detect.P_IN_DBM
# TEST settles with about 50 ns behind the tester's 20 pF; at 250 ns it lies
# within 0.5% of its final step, which the calibration at tt carries to the corners
STOP_S = 250e-9
WINDOW_S = 10e-9

# Trapezoidal steps warp the output match's resonance; at 25 ps the transient
# gain was 0.5 dB off S21 at ss_hot, at 10 ps and 5 ps under 0.1 dB.
MAX_STEP_S = 10e-12

def settled_start(ctx, code, en, test_en, test_sel):
    """Control lines that hold the fixture's supplies and pins at their final levels from t = 0.

    The fixture ramps them up from zero, so a transient would otherwise begin
    with the power-up of the bias, which the whole bench covers and which can
    take longer than the detector itself to settle.
    """
    levels = dict(zip(("vtrim0", "vtrim1", "vtrim2", "vtrim3"), bench.bits(code)))
    levels.update(vsupply=1, vsupplya=1, ven=en, vtest_en=test_en, vtest_sel=test_sel)
    return "\n".join(f"alter @{name}[pwl] = [ 0 {ctx.vdd * level:g} 1 {ctx.vdd * level:g} ]"
                     for name, level in levels.items())


def detector_deck(ctx, code):
    """TEST with RF off (operating point), then with the CW tone on (transient)."""
    body = f"""* detector test mode, TEST on the voltmeter
{bench.pins(code, en=1, test_en=1, test_sel=0)}
{bench.cw_ports(P_IN_DBM, FREQUENCY)}
.control
set num_threads=1
set filetype=ascii
save v(test) v(rfout)
op
let test_off = v(test)
echo test_off_v = $&test_off
{settled_start(ctx, code, 1, 1, 0)}
tran {MAX_STEP_S:g} {STOP_S:g} {STOP_S - WINDOW_S:g} {MAX_STEP_S:g}
write detector.raw v(test) v(rfout)
.endc
"""
    return ngspice.deck(ctx, "detector bench, RF off and on", body)


def measure(ctx, code=None):
    """Trim (unless a code is given), S21 at 2.44 GHz and the detector's on-off difference."""
    figures = {}
    if code is None:
        print(f"detector: trim at {ctx.corner}", file=sys.stderr)
        code, _ = bench.trimmed_code(ctx, name="detector_trim")
    figures["code"] = code

    # S21 at the trimmed code, amplifier mode
    print(f"detector: S-parameters at code {code}", file=sys.stderr)
    ngspice.run(ctx, "detector_sp", rf_bench.sp_deck(ctx, [("detector", code)]))
    network = rf.read_touchstone(ctx.workdir / "sp_detector.s2p")
    figures["s21_db"] = rf.figures(network)["s21_db"]

    # TEST with RF off and with -25 dBm on
    print(f"detector: TEST off and on, transient to {STOP_S * 1e9:.0f} ns", file=sys.stderr)
    run = ngspice.run(ctx, "detector_tran", detector_deck(ctx, code))
    test_off = run.figure("test_off_v")
    vectors = ngspice.read_raw(ctx.workdir / "detector.raw")[0]["vectors"]
    test_on = transient.cycle_average(vectors["time"], vectors["v(test)"], FREQUENCY)
    rfout = transient.sine_amplitude(vectors["time"], vectors["v(rfout)"], FREQUENCY)
    figures.update(test_off_v=test_off, test_on_v=test_on, delta_v=test_on - test_off,
                   rfout_amplitude_v=rfout,
                   transient_gain_db=transient.gain_db(rfout, transient.emf_amplitude(P_IN_DBM)))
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
