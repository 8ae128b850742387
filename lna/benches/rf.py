"""RF bench: S-parameters, stability and noise figure"""

import sys

import numpy as np

from .. import bench, ngspice, plan, rf

SUFFIXES = ("c0", "c15", "trim")
PER_CODE = ("s21_db", "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "mu_min",
            "re_zin_min_ohm", "re_zin_f0_ohm", "s21_low_max_db", "s21_low_peaks",
            "mu_high_min", "s11_high_max", "s22_high_max")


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
    """Noise figure in dB at each point of the noise deck's band sweep."""
    vectors = sweep(ctx, "rf_noise", "noise.raw", "inoise_spectrum", "noise_points", top=top,
                    code=code, dtemp=rf.source_dtemp(ctx.temp))
    return rf.noise_figure_db(np.real(vectors["inoise_spectrum"]))


def measure(ctx, trimmed, top=None, node=True):
    """Every figure of the bench at the trimmed code.

    In studies, top replaces lna_top, and node=False leaves out the cascode
    node's figures for a copy in which the middle inductor is shorted.
    """
    figures = {"code": trimmed}

    # remove outputs of an earlier run, so that a file ngspice did not write is missed
    for name in ([f"sp_{suffix}.s2p" for suffix in SUFFIXES]
                 + [f"sp_{suffix}_high.s2p" for suffix in SUFFIXES] + ["noise.raw"]):
        (ctx.workdir / name).unlink(missing_ok=True)

    # S-parameters at codes 0, 15 and trimmed
    print(f"rf: S-parameters at codes 0, 15 and {trimmed}", file=sys.stderr)
    ngspice.run(ctx, "rf_sp", ngspice.load_deck(ctx, "rf_sp", top=top, code=trimmed))
    for suffix in SUFFIXES:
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
    print(f"rf: noise at code {trimmed}", file=sys.stderr)
    nf = noise_figure(ctx, trimmed, top)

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
    return figures


def main():
    ctx = ngspice.context()
    print(f"rf: trim at {ctx.corner}", file=sys.stderr)
    code, _ = bench.trimmed_code(ctx)
    figures = measure(ctx, code)
    for name in ("s21_db", "s11_max_db", "nf_max_db", "k_min", "code", "lm_resonance_ghz",
                 "z_d1_ohm", "lm_transfer", "lm_transfer_peak", "mu_high_min", "s11_high_max",
                 "s22_high_max", "s21_low_max_db", "s21_low_peaks"):
        print(f"{name} = {figures[name]:.6g}")
    for suffix in SUFFIXES:
        for name in PER_CODE:
            print(f"{name}_{suffix} = {figures[f'{name}_{suffix}']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
