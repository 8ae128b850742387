"""RF bench: S-parameters, stability and noise figure"""

import sys

import numpy as np

from .. import bench, ngspice, rf

CODES = (("c0", 0), ("c15", 15))
SP_POINTS = 991
NOISE_POINTS = 9
PER_CODE = ("s21_db", "s11_max_db", "s22_max_db", "s12_max_db", "k_min", "mu_min",
            "re_zin_min_ohm", "re_zin_f0_ohm", "s21_low_max_db", "s21_low_peaks")
CASCODE_NODE = ("xlna.d1", "xlna.s2")
NODE_NEIGHBOURS = ("xlna.g1", "xlna.s1", "xlna.d2")


def sp_deck(ctx, codes, top=None):
    """S-parameters from 0.1 to 10 GHz, one Touchstone file for each code."""
    lines = ["* 50 ohm ports on RFIN and RFOUT", bench.pins(codes[0][1]),
             "vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50",
             "vrfout rfout 0 dc 0 ac 1 portnum 2 z0 50",
             ".control", "set num_threads=1"]
    for suffix, code in codes:
        lines.append(bench.alter_code(ctx, code))
        lines.append(f"sp lin {SP_POINTS} {rf.SWEEP[0]:g} {rf.SWEEP[1]:g}")
        lines.append("let Rbase = 50")
        lines.append(f"wrs2p sp_{suffix}.s2p")
        lines.append("destroy all")
    lines.append(".endc")
    return ngspice.deck(ctx, "rf S-parameters", "\n".join(lines), top=top)


def noise_deck(ctx, code, top=None):
    """Input-referred noise in band, source at 290 K and a noiseless load."""
    dtemp = rf.source_dtemp(ctx.temp)
    body = "\n".join([
        "* 50 ohm source at 290 K, noiseless 50 ohm load", bench.pins(code),
        "vsrc src 0 dc 0 ac 1",
        f"rsrc src rfin 50 dtemp={dtemp:.4f}",
        "rload rfout 0 50 noisy=0",
        ".control", "set num_threads=1", "set filetype=ascii",
        f"noise v(rfout) vsrc lin {NOISE_POINTS} {rf.BAND[0]:g} {rf.BAND[1]:g}",
        "setplot noise1",
        "write noise.raw inoise_spectrum",
        ".endc",
    ])
    return ngspice.deck(ctx, "rf noise", body, top=top)


def node_deck(ctx, code, top=None):
    """Impedance matrix of the cascode node pair (M1's drain, M2's source) at 2.44 GHz.

    M1's gate and source and M2's drain are held at AC ground by 1 F, so that
    each node's capacitance is that of its devices and wires alone, without
    the Miller and feedback terms that the input and output networks add.
    """
    first, second = CASCODE_NODE
    lines = ["* 1 A probes into M1's drain and M2's source, RF ports terminated", bench.pins(code),
             "rsource rfin 0 50", "rload rfout 0 50",
             f"iprobe1 0 {first} dc 0 ac 1", f"iprobe2 0 {second} dc 0 ac 0"]
    lines += [f"cground{index} {node} 0 1" for index, node in enumerate(NODE_NEIGHBOURS)]
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    for column, (on, off) in enumerate((("iprobe1", "iprobe2"), ("iprobe2", "iprobe1")), 1):
        lines += [f"alter {on} acmag=1", f"alter {off} acmag=0",
                  f"ac lin 1 {rf.F0:g} {rf.F0:g}"]
        for row, node in enumerate(CASCODE_NODE, 1):
            lines += [f"let z{row}{column}_re = real(v({node}))",
                      f"let z{row}{column}_im = imag(v({node}))",
                      f"print z{row}{column}_re z{row}{column}_im"]
    lines.append(".endc")
    return ngspice.deck(ctx, "rf cascode node", "\n".join(lines), top=top)


def cascode_node(ctx, code, top=None):
    """Middle inductor, node capacitances and their resonance, from the operating point."""
    run = ngspice.run(ctx, "rf_node", node_deck(ctx, code, top))
    z = np.array([[complex(run.figure(f"z{i}{j}_re"), run.figure(f"z{i}{j}_im"))
                   for j in (1, 2)] for i in (1, 2)])
    return rf.cascode_node(z, rf.F0)


def measure(ctx, trimmed, top=None, node=True):
    """Every figure of the bench at the trimmed code.

    In studies, top replaces lna_top, and node=False leaves out the cascode
    node's figures for a copy in which the middle inductor is shorted.
    """
    codes = list(CODES) + [("trim", trimmed)]
    figures = {"code": trimmed}

    # remove outputs of an earlier run, so that a file ngspice did not write is missed
    for name in [f"sp_{suffix}.s2p" for suffix, _ in codes] + ["noise.raw"]:
        (ctx.workdir / name).unlink(missing_ok=True)

    # S-parameters at codes 0, 15 and trimmed
    print(f"rf: S-parameters at codes 0, 15 and {trimmed}", file=sys.stderr)
    ngspice.run(ctx, "rf_sp", sp_deck(ctx, codes, top))
    for suffix, _ in codes:
        network = rf.read_touchstone(ctx.workdir / f"sp_{suffix}.s2p")
        values = rf.figures(network)
        for name in PER_CODE:
            figures[f"{name}_{suffix}"] = values[name]

    # noise figure in band at the trimmed code
    print(f"rf: noise at code {trimmed}", file=sys.stderr)
    ngspice.run(ctx, "rf_noise", noise_deck(ctx, trimmed, top))
    plot = next((p for p in ngspice.read_raw(ctx.workdir / "noise.raw")
                 if "inoise_spectrum" in p["vectors"]), None)
    if plot is None:
        raise ngspice.SimulationError("no inoise_spectrum in noise.raw")
    spectrum = np.real(plot["vectors"]["inoise_spectrum"])
    if spectrum.size != NOISE_POINTS:
        raise ngspice.SimulationError(f"{spectrum.size} noise points, not {NOISE_POINTS}")
    nf = rf.noise_figure_db(spectrum)

    # middle inductor against the cascode node at the trimmed code
    if node:
        print(f"rf: cascode node at code {trimmed}", file=sys.stderr)
        figures.update(cascode_node(ctx, trimmed, top))

    figures["s21_db"] = figures["s21_db_trim"]
    figures["s11_max_db"] = figures["s11_max_db_trim"]
    figures["nf_max_db"] = float(np.max(nf))
    figures["k_min"] = min(figures[f"k_min_{suffix}"] for suffix, _ in codes)
    figures["s21_low_max_db"] = max(figures[f"s21_low_max_db_{suffix}"] for suffix, _ in codes)
    figures["s21_low_peaks"] = sum(figures[f"s21_low_peaks_{suffix}"] for suffix, _ in codes)
    return figures


def main():
    ctx = ngspice.context()
    print(f"rf: trim at {ctx.corner}", file=sys.stderr)
    code, _ = bench.trimmed_code(ctx)
    figures = measure(ctx, code)
    for name in ("s21_db", "s11_max_db", "nf_max_db", "k_min", "code", "lm_nh", "c_d1_ff",
                 "c_s2_ff", "lm_resonance_ghz", "s21_low_max_db", "s21_low_peaks"):
        print(f"{name} = {figures[name]:.6g}")
    for suffix in ("c0", "c15", "trim"):
        for name in PER_CODE:
            print(f"{name}_{suffix} = {figures[f'{name}_{suffix}']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
