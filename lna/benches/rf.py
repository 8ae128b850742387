"""RF bench: S-parameters, stability and noise figure"""

import sys

import numpy as np

from .. import bench, ngspice, plan, rf

SUFFIXES = ("c0", "c15", "trim")
LOW_POWER_SUFFIXES = tuple(f"lp_{suffix}" for suffix in SUFFIXES)
PER_CODE = ("s21_db", "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "mu_min",
            "s22_sweep_max", "re_zin_min_ohm", "re_zin_f0_ohm", "s21_low_max_db",
            "s21_low_peaks", "mu_high_min", "s11_high_max", "s22_high_max")


def sweep(ctx, name, raw, vector, count, top=None, **params):
    """Run a bench deck and return the vectors of the plot in its raw file that holds
    vector, after checking that it has as many points as the deck printed as count."""
    (ctx.workdir / raw).unlink(missing_ok=True)
    run = ngspice.run(ctx, name, ngspice.load_deck(ctx, name, top=top, **params))
    plot = next((p for p in ngspice.read_raw(ctx.workdir / raw) if vector in p["vectors"]), None)
    if plot is None:
        raise ngspice.SimulationError(f"no {vector} in {raw}")
    size = plot["vectors"][vector].size
    points = run.figure(count)
    if size != points:
        raise ngspice.SimulationError(f"{size} points of {vector} in {raw}, not {points:g}")
    return plot["vectors"]


def cascode_node(ctx, code, top=None):
    """Measured resonance of the middle inductor with the cascode node, and the
    impedance at M1's drain at the carrier."""
    vectors = sweep(ctx, "rf_node", "node.raw", "i(transfer)", "node_points", top=top, code=code)
    if "v(z_d1)" not in vectors:
        raise ngspice.SimulationError("no v(z_d1) in node.raw")
    frequency = np.real(vectors["frequency"])
    figures = rf.transfer_peak(frequency, vectors["i(transfer)"], plan.F0)
    figures.update(rf.drain_impedance(frequency, vectors["v(z_d1)"], plan.F0))
    return figures


def noise_figure(ctx, code, top=None):
    """Noise figure in dB at each point of the noise deck's band sweep, at full power
    and in low-power mode (one ngspice session)."""
    vectors = sweep(ctx, "rf_noise", "noise.raw", "inoise_spectrum", "noise_points", top=top,
                    code=code, dtemp=rf.source_dtemp(ctx.temp))
    low_power = ngspice.read_raw(ctx.workdir / "noise_lp.raw")
    if not low_power or "inoise_spectrum" not in low_power[0]["vectors"]:
        raise ngspice.SimulationError("no inoise_spectrum in noise_lp.raw")
    low_power = low_power[0]["vectors"]["inoise_spectrum"]
    if low_power.size != vectors["inoise_spectrum"].size:
        raise ngspice.SimulationError(f"{low_power.size} points in noise_lp.raw, "
                                      f"not {vectors['inoise_spectrum'].size}")
    return (rf.noise_figure_db(np.real(vectors["inoise_spectrum"])),
            rf.noise_figure_db(np.real(low_power)))


def measure(ctx, trimmed, top=None, node=True):
    """Every figure of the bench at the trimmed code.

    In studies, top replaces lna_top, and node=False leaves out the cascode
    node's figures for a copy in which the middle inductor is shorted.
    """
    figures = {"code": trimmed}

    # remove outputs of an earlier run, so that a file ngspice did not write is missed
    for name in ([f"sp_{suffix}.s2p" for suffix in SUFFIXES + LOW_POWER_SUFFIXES]
                 + [f"sp_{suffix}_high.s2p" for suffix in SUFFIXES + LOW_POWER_SUFFIXES]
                 + ["noise.raw", "noise_lp.raw"]):
        (ctx.workdir / name).unlink(missing_ok=True)

    # S-parameters at codes 0, 15 and trimmed, full and low power
    print(f"rf: S-parameters at codes 0, 15 and {trimmed}, full and low power", file=sys.stderr)
    ngspice.run(ctx, "rf_sp", ngspice.load_deck(ctx, "rf_sp", top=top, code=trimmed))
    for suffix in SUFFIXES + LOW_POWER_SUFFIXES:
        network = rf.read_touchstone(ctx.workdir / f"sp_{suffix}.s2p")
        values = rf.figures(network)
        high = rf.read_touchstone(ctx.workdir / f"sp_{suffix}_high.s2p")
        if high.f[0] > rf.SWEEP[1] * (1 + 1e-9) or high.f[-1] < rf.PLAN["f_high"] * (1 - 1e-9):
            raise rf.MeasurementError(f"sp_{suffix}_high.s2p does not cover "
                                      f"{rf.SWEEP[1]:g} to {rf.PLAN['f_high']:g} Hz")
        values.update(rf.high_figures(high))
        for name in PER_CODE:
            figures[f"{name}_{suffix}"] = values[name]

    # noise figure in band at the trimmed code
    print(f"rf: noise at code {trimmed}, full and low power", file=sys.stderr)
    nf, nf_low_power = noise_figure(ctx, trimmed, top)

    # middle inductor against the cascode node at the trimmed code
    if node:
        print(f"rf: cascode node at code {trimmed}", file=sys.stderr)
        figures.update(cascode_node(ctx, trimmed, top))

    figures["s21_db"] = figures["s21_db_trim"]
    figures["s11_max_db"] = figures["s11_max_db_trim"]
    figures["nf_max_db"] = float(np.max(nf))
    figures["k_min"] = min(figures[f"k_min_{suffix}"] for suffix in SUFFIXES)
    figures["s21_low_max_db"] = max(figures[f"s21_low_max_db_{suffix}"] for suffix in SUFFIXES)
    figures["s21_low_peaks"] = sum(figures[f"s21_low_peaks_{suffix}"] for suffix in SUFFIXES)
    figures["mu_high_min"] = min(figures[f"mu_high_min_{suffix}"] for suffix in SUFFIXES)
    for name in ("s11_high_max", "s22_high_max"):
        figures[name] = max(figures[f"{name}_{suffix}"] for suffix in SUFFIXES)
    figures["mu_min"] = min(figures[f"mu_min_{suffix}"] for suffix in SUFFIXES)
    figures["s22_sweep_max"] = max(figures[f"s22_sweep_max_{suffix}"] for suffix in SUFFIXES)

    # low-power mode at the code of the full-power trim
    figures["lp_s21_db"] = figures["s21_db_lp_trim"]
    figures["lp_s11_max_db"] = figures["s11_max_db_lp_trim"]
    figures["lp_nf_max_db"] = float(np.max(nf_low_power))
    figures["lp_k_min"] = min(figures[f"k_min_{suffix}"] for suffix in LOW_POWER_SUFFIXES)
    figures["lp_mu_min"] = min(figures[f"mu_min_{suffix}"] for suffix in LOW_POWER_SUFFIXES)
    figures["lp_s22_sweep_max"] = max(figures[f"s22_sweep_max_{suffix}"]
                                      for suffix in LOW_POWER_SUFFIXES)
    figures["lp_mu_high_min"] = min(figures[f"mu_high_min_{suffix}"]
                                    for suffix in LOW_POWER_SUFFIXES)
    figures["lp_s22_high_max"] = max(figures[f"s22_high_max_{suffix}"]
                                     for suffix in LOW_POWER_SUFFIXES)
    return figures


def main():
    ctx = ngspice.context()
    print(f"rf: trim at {ctx.corner}", file=sys.stderr)
    code, _ = bench.trimmed_code(ctx)
    figures = measure(ctx, code)
    for name in ("s21_db", "s11_max_db", "nf_max_db", "k_min", "mu_min", "s22_sweep_max", "code",
                 "lm_resonance_ghz", "z_d1_ohm", "lm_transfer", "lm_transfer_peak",
                 "mu_high_min", "s11_high_max", "s22_high_max", "s21_low_max_db",
                 "s21_low_peaks", "lp_s21_db", "lp_s11_max_db", "lp_nf_max_db", "lp_k_min",
                 "lp_mu_min", "lp_s22_sweep_max", "lp_mu_high_min", "lp_s22_high_max"):
        print(f"{name} = {figures[name]:.6g}")
    for suffix in SUFFIXES + LOW_POWER_SUFFIXES:
        for name in PER_CODE:
            print(f"{name}_{suffix} = {figures[f'{name}_{suffix}']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
