"""Bias bench: trim, core current and slice headroom."""

import sys

from .. import bench, ngspice

NOMINAL_SLICE_A = bench.TRIM_TARGET_A
SAME_SAMPLE_TOLERANCE = 1e-3
RATIO = 25
MODES = ("amp", "slice")


def operating_points(ctx, code, top=None):
    """The bias deck's figures at the trimmed code: both modes, mid-scale and full scale."""
    text = ngspice.load_deck(ctx, "bias", top=top, code=code, **bench.probes(ctx))
    return ngspice.run(ctx, "bias", text)


def measure(ctx):
    """Trim one sample; returns its figures, as main() prints them."""
    print(f"bias: trimming at {ctx.corner}, seed {ctx.seed}", file=sys.stderr)
    code, readings = bench.trimmed_code(ctx)
    print(f"bias: code {code}, slice {readings[code] * 1e6:.2f} uA; operating points",
          file=sys.stderr)
    run = operating_points(ctx, code)

    core = run.figure("core_trim")
    core_mid = run.figure("core_mid")
    slice_trim = run.figure("slice_trim")
    if slice_trim <= 0:
        raise ngspice.SimulationError(f"slice current {slice_trim:g} A is not positive")
    ratio_error = abs(core / (RATIO * slice_trim) - 1) * 100
    headroom = {f"{name}_margin_{mode}_mv": run.figure(f"{name}_margin_{mode}_mv")
                for name in bench.CORE_DEVICES for mode in MODES}
    vdda = run.figure("vdda_mid")
    steps = [(readings[c + 1] - readings[c]) / NOMINAL_SLICE_A * 100 for c in range(15)]

    # check that both runs drew the same mismatch sample
    print(f"bias: slice {slice_trim * 1e6:.3f} uA in the operating run against "
          f"{readings[code] * 1e6:.3f} uA in the trim run", file=sys.stderr)
    if abs(slice_trim / readings[code] - 1) > SAME_SAMPLE_TOLERANCE:
        raise ngspice.SimulationError("the trim and operating runs disagree on the slice "
                                      "current, so they did not simulate the same sample")

    figures = {"core_ma": core * 1e3, "untrimmed_ma": core_mid * 1e3, "code": code,
               "slice_ua": slice_trim * 1e6, "ratio_error_pct": ratio_error,
               "msc_margin_mv": headroom["msc_margin_slice_mv"]}
    figures.update(headroom)
    figures.update(margin_min_mv=min(headroom.values()), vdda_ma=vdda * 1e3,
                   vdda_bias_ma=(vdda - abs(run.figure("slice_amp_mid"))) * 1e3,
                   step_min_pct=min(steps), step_max_pct=max(steps))

    # low-power mode at the same code
    core_low = run.figure("lp_core_trim")
    slice_low = run.figure("lp_slice_trim")
    if slice_low <= 0:
        raise ngspice.SimulationError(f"low-power slice current {slice_low:g} A is not positive")
    headroom_low = {f"lp_{name}_margin_{mode}_mv": run.figure(f"lp_{name}_margin_{mode}_mv")
                    for name in bench.CORE_DEVICES for mode in MODES}
    figures.update(lp_core_ma=core_low * 1e3, lp_core_ratio=core_low / core,
                   lp_slice_ua=slice_low * 1e6,
                   lp_ratio_error_pct=abs(core_low / (RATIO * slice_low) - 1) * 100)
    figures.update(headroom_low)
    figures["lp_margin_min_mv"] = min(headroom_low.values())
    return figures


FORMATS = {"core_ma": ".5f", "untrimmed_ma": ".5f", "code": "d", "slice_ua": ".4f",
           "lp_core_ma": ".5f", "lp_core_ratio": ".5f", "lp_slice_ua": ".4f",
           "lp_ratio_error_pct": ".4f",
           "ratio_error_pct": ".4f", "vdda_ma": ".5f", "vdda_bias_ma": ".5f",
           "step_min_pct": ".4f", "step_max_pct": ".4f"}


def main():
    figures = measure(ngspice.context())
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.2f')}}")


if __name__ == "__main__":
    main()
