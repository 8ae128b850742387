"""Bias bench: trim, core current and slice headroom."""

import sys

from .. import bench, ngspice

NOMINAL_SLICE_A = bench.TRIM_TARGET_A
SAME_SAMPLE_TOLERANCE = 1e-3
RATIO = 25
MID_CODE = 8
MARGIN_CODE = 15
STEER = "@m.xlna.xmux.xsteer.msky130_fd_pr__pfet_01v8"


def margins(ctx, mode):
    """Control lines that print Vds - Vdsat of M1, MS, MR and MSC, in mV."""
    lines = []
    for name, device in bench.core_devices(ctx).items():
        lines += [f"let margin = 1000 * ({device}[vds] - {device}[vdsat])",
                  f"echo {name}_margin_{mode}_mv = $&margin"]
    return lines


def operating_deck(ctx, code):
    """Amplifier mode at the trimmed and mid codes, then slice mode at the trimmed code and 15."""
    lines = ["* amplifier mode, then slice mode, RF ports terminated",
             bench.pins(code, en=1, test_en=0, test_sel=0),
             "rsource rfin 0 50", "rload rfout 0 50", ".control", "set num_threads=1"]

    # read the core at the trimmed code
    lines += ["op", "let icore = -i(vsupply)", "echo core_trim = $&icore"]

    # read the headroom at full scale in amplifier mode
    lines += [bench.alter_code(ctx, MARGIN_CODE), "op", *margins(ctx, "amp")]

    # read the core, VDDA and the steered slice at mid-scale
    lines += [bench.alter_code(ctx, MID_CODE), "op",
              "let icore = -i(vsupply)", "echo core_mid = $&icore",
              "let ianalog = -i(vsupplya)", "echo vdda_mid = $&ianalog",
              f"let islice = {STEER}[id]", "echo slice_amp_mid = $&islice"]

    # switch to slice mode with TEST forced to 0.9 V, as the tester does
    lines += [bench.alter_pins(ctx, test_en=1, test_sel=1, rforce=bench.SLICE_FORCE_OHM),
              bench.alter_code(ctx, code), "op",
              "let islice = -i(vforce)", "echo slice_trim = $&islice"]

    # read the headroom at full scale in slice mode
    lines += [bench.alter_code(ctx, MARGIN_CODE), "op", *margins(ctx, "slice")]
    lines.append(".endc")
    return ngspice.deck(ctx, "bias operating points", "\n".join(lines))


def measure(ctx):
    """Trim one sample and print its figures."""
    print(f"bias: trimming at {ctx.corner}, seed {ctx.seed}", file=sys.stderr)
    code, readings = bench.trimmed_code(ctx)
    print(f"bias: code {code}, slice {readings[code] * 1e6:.2f} uA; operating points",
          file=sys.stderr)
    run = ngspice.run(ctx, "bias", operating_deck(ctx, code))

    core = run.figure("core_trim")
    core_mid = run.figure("core_mid")
    slice_trim = run.figure("slice_trim")
    if slice_trim <= 0:
        raise ngspice.SimulationError(f"slice current {slice_trim:g} A is not positive")
    ratio_error = abs(core / (RATIO * slice_trim) - 1) * 100
    headroom = {f"{name}_margin_{mode}_mv": run.figure(f"{name}_margin_{mode}_mv")
                for name in bench.CORE_DEVICES for mode in ("amp", "slice")}
    vdda = run.figure("vdda_mid")
    steps = [(readings[c + 1] - readings[c]) / NOMINAL_SLICE_A * 100 for c in range(15)]

    # check that both runs drew the same mismatch sample
    print(f"bias: slice {slice_trim * 1e6:.3f} uA in the operating run against "
          f"{readings[code] * 1e6:.3f} uA in the trim run", file=sys.stderr)
    if abs(slice_trim / readings[code] - 1) > SAME_SAMPLE_TOLERANCE:
        raise ngspice.SimulationError("the trim and operating runs disagree on the slice "
                                      "current, so they did not simulate the same sample")

    print(f"core_ma = {core * 1e3:.5f}")
    print(f"untrimmed_ma = {core_mid * 1e3:.5f}")
    print(f"code = {code}")
    print(f"slice_ua = {slice_trim * 1e6:.4f}")
    print(f"ratio_error_pct = {ratio_error:.4f}")
    print(f"msc_margin_mv = {headroom['msc_margin_slice_mv']:.2f}")
    for name, value in headroom.items():
        print(f"{name} = {value:.2f}")
    print(f"margin_min_mv = {min(headroom.values()):.2f}")
    print(f"vdda_ma = {vdda * 1e3:.5f}")
    print(f"vdda_bias_ma = {(vdda - abs(run.figure('slice_amp_mid'))) * 1e3:.5f}")
    print(f"step_min_pct = {min(steps):.4f}")
    print(f"step_max_pct = {max(steps):.4f}")


def main():
    measure(ngspice.context())


if __name__ == "__main__":
    main()
