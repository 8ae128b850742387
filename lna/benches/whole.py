"""Whole-circuit bench: trim, power-up with a CW tone, power-down and wake-up."""

import sys

from .. import bench, ngspice, plan, transient, wake

FORMATS = {"code": "d", "out_amplitude_mv": ".4f", "gain_db": ".4f", "window_core_ma": ".5f",
           "settled_core_ma": ".5f", "core_error_pct": ".4f", "off_current_ua": ".5f",
           "off_0v_ua": ".5f", "off_vdda_ua": ".5f", "off_sleep_ua": ".5f",
           "test_leak_0v_na": ".4f", "test_leak_vdda_na": ".4f", "wake_up_us": ".5f",
           "wake_core_us": ".5f", "wake_vb_us": ".5f", "wake_vcas_us": ".5f",
           "wake_core_error_pct": ".4f", "wake_s21_db": ".4f", "settled_s21_db": ".4f",
           "wake_gain_error_db": ".5f", "hold_error_pct": ".4f", "sleep_us": ".5f",
           "lp_wake_up_us": ".5f", "lp_core_ma": ".5f", "lp_supply_mw": ".5f", "supply_mw": ".5f"}


def rf_figures(vectors, settled_core):
    """Gain and core current in the RF window, the latter against the settled core current."""
    time = vectors["time"]
    amplitude = transient.sine_amplitude(time, vectors["v(rfout)"], plan.F0)
    core = -transient.cycle_average(time, vectors["i(vsupply)"], plan.F0)
    return {"out_amplitude_mv": amplitude * 1e3,
            "gain_db": transient.gain_db(amplitude, transient.emf_amplitude(plan.P_TEST_DBM)),
            "window_core_ma": core * 1e3,
            "core_error_pct": abs(core / settled_core - 1) * 100}


def measure(ctx, code):
    """Every figure of the bench at one code."""
    for name in ("whole.raw", "wake.raw"):
        (ctx.workdir / name).unlink(missing_ok=True)
    print(f"whole: code {code}, CW tone from power-up, then the bias-only run", file=sys.stderr)
    ngspice.run(ctx, "whole", ngspice.load_deck(ctx, "whole", code=code))
    figures, hold = wake.bias_figures(ngspice.read_raw(ctx.workdir / "wake.raw")[0]["vectors"])
    figures.update(rf_figures(ngspice.read_raw(ctx.workdir / "whole.raw")[0]["vectors"],
                              figures["settled_core_ma"] * 1e-3))
    figures.update(wake.gain_figures(ctx, code, hold))
    figures["code"] = code
    return figures


def main():
    ctx = ngspice.context()
    print(f"whole: trimming at {ctx.corner}", file=sys.stderr)
    code, _ = bench.trimmed_code(ctx)
    figures = measure(ctx, code)
    for name, style in FORMATS.items():
        print(f"{name} = {figures[name]:{style}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
