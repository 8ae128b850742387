"""First-cut sizing of the amplifier core"""

import argparse
import re
import sys

import numpy as np

from . import ngspice
from .plan import F0

ROOT = ngspice.ROOT
OUT = ROOT / "build" / "sizing"

W0 = 2 * np.pi * F0
RS = 50.0
Q_IND = 10.0
I_CORE = 2.5e-3
RATIO = 25
VDS1 = 0.4
VSB2 = 0.4
VDS2 = 1.0
LG_MAX = 8e-9
FINGER_W = 5.0
CASCODE_FINGER_W = 4.0
LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5)
L_CASCODE = 0.2
CIN = 5.4e-12
AVT = 3.36e-3 * 1e-6
SLICE_SIGMA_MAX = 0.025
FEED_NOISE_MAX = 0.05
FEED_TAU_MAX = 40e-9
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "css")


def measure_table(ctx, l, vds, vsb, nf=4):
    """gm/ID table of nfet_01v8 at one length, drain and source bias, per um of width."""
    w = FINGER_W * nf
    text = ngspice.load_deck(ctx, "nfet_table", l=l, nf=nf, finger=FINGER_W, vds=vds, vsb=vsb)
    run = ngspice.run(ctx, f"table_l{l:g}_vds{vds:g}_vsb{vsb:g}", text)

    columns = {"g": [], "d": [], "s": []}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("colg", "cold", "cols"):
            columns[fields[0][-1]].append([float(x) for x in fields[1:]])
    g, d, s = (np.array(columns[n]) for n in "gds")
    if not (len(g) == len(d) == len(s) == 101):
        raise ngspice.SimulationError(f"table at L={l}: {len(g)} points, not 101")

    # columns: vgs, id, then (re, im/omega) of Y_g., Y_d., Y_s. for the excited node
    table = {
        "vgs": g[:, 0],
        "id": g[:, 1] / w,
        "gm": g[:, 4] / w,
        "gds": d[:, 4] / w,
        "cgg": g[:, 3] / w,
        "cgs": -s[:, 3] / w,
        "cgd": -d[:, 3] / w,
        "cdd": d[:, 5] / w,
        "css": s[:, 7] / w,
    }
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"nfet_01v8_l{l:g}_vds{vds:g}_vsb{vsb:g}.csv"
    np.savetxt(path, np.column_stack([table[c] for c in COLUMNS]), delimiter=",",
               header=",".join(f"{c}{'' if c == 'vgs' else '_per_um'}" for c in COLUMNS),
               fmt="%.6e")
    return table


def at_density(table, id_per_um):
    """Every column of a table interpolated at a current density."""
    order = np.argsort(table["id"])
    return {name: float(np.interp(id_per_um, table["id"][order], values[order]))
            for name, values in table.items()}


def res_high_po(w, l):
    """Nominal res_high_po resistance: head plus body, as the kit models it."""
    weff = w - 0.001
    return 345.8312 / (weff + 0.1558) + 325.0 * (l + 0.247) / weff


def res_length(target, w, count=1):
    """Body length of count parallel res_high_po of width w that gives target."""
    head = 345.8312 / (w - 0.001 + 0.1558)
    return (target * count - head) * (w - 0.001) / 325.0 - 0.247


def ind_r(l):
    return W0 * l / Q_IND


def input_stage(table, l):
    """M1 at the narrowest width whose Cgs brings Lg to 8 nH or less."""
    for w in np.arange(50.0, 1000.0, 2.5):
        stage = input_stage_at(table, l, w)
        if stage["lg"] <= LG_MAX:
            return stage
    raise ValueError(f"no M1 width up to 1 mm reaches Lg <= 8 nH at L={l}")


def input_stage_at(table, l, w):
    """Input stage at one width: wT*Ls = Rs - R_Lg - R_Ls and w^2 (Lg + Ls) Ceff = 1."""
    op = at_density(table, I_CORE / w)
    cgs, cgd, gm = op["cgs"] * w, op["cgd"] * w, op["gm"] * w

    # gate capacitance with Cgd doubled by a drain load near 1/gm2, in series with Cin
    c_in = cgs + 2 * cgd
    c_eff = 1 / (1 / c_in + 1 / CIN)
    wt = gm / c_in
    lg = LG_MAX
    for _ in range(20):
        ls = (RS - ind_r(lg)) / (wt + W0 / Q_IND)
        lg = 1 / (W0**2 * c_eff) - ls

    # slice matching: the 1:25 ratio with slice and core drawn independently
    scale = 0.008 * 8 / l + 0.992
    sigma_vt = AVT * 1e6 * scale / np.sqrt(w / RATIO * l)
    gm_id = op["gm"] / op["id"]

    # estimate M1's noise, long-channel with gamma = 1: F - 1 ~ gm Rs (w0/wT)^2
    f_m1 = gm * RS * (W0 / wt) ** 2
    return dict(l=l, w=w, cgs=cgs, cgd=cgd, gm=gm, cdd=op["cdd"] * w, vgs=op["vgs"],
                gm_id=gm_id, ft=gm / cgs / (2 * np.pi), ls=ls, lg=lg,
                slice_sigma=gm_id * sigma_vt * np.sqrt(1 + 1 / RATIO), f_m1=f_m1)


def middle_inductor(c_d1, c_s2, g2):
    """LM that makes M1's drain load resistive at f0: the smallest root of Im Z = 0."""
    def z_d1(lm, w):
        z_s2 = 1 / (g2 + 1j * w * c_s2)
        return 1 / (1j * w * c_d1 + 1 / (1j * w * lm + ind_r(lm) + z_s2))

    grid = np.linspace(1e-12, 3e-9, 3001)
    imag = np.array([z_d1(lm, W0).imag for lm in grid])
    crossing = np.nonzero(np.diff(np.sign(imag)) > 0)[0]
    if crossing.size == 0:
        raise ValueError("no LM gives a resistive drain load")
    lm = float(grid[crossing[0]])
    f = np.logspace(8, 10, 201)
    phase = np.degrees(np.angle([z_d1(lm, 2 * np.pi * x) for x in f]))
    return lm, z_d1(lm, W0), float(np.max(phase))


def tapped_match(ld, c_d2, r_load=RS):
    """C1 and C2 that match r_load to the conjugate of Ld (Q = 10) and c_d2 at f0."""
    y_ld = 1 / (ind_r(ld) + 1j * W0 * ld)
    y_want = np.conj(y_ld + 1j * W0 * c_d2)
    z_want = 1 / y_want
    c2 = np.sqrt(r_load / z_want.real - 1) / (W0 * r_load)
    z2 = 1 / (1 / r_load + 1j * W0 * c2)
    c1 = 1 / (W0 * (z2.imag - z_want.imag))
    return c1, c2, 1 / y_ld.real


def mim(c, largest=30.0):
    """Count and side of equal square MIMs in parallel (2 fF/um^2, 0.15 um edge growth)."""
    count = max(1, int(np.ceil(c / (2e-15 * (largest + 0.15) ** 2))))
    return count, float(np.sqrt(c / count / 2e-15) - 0.15)


def slice_spread(samples=30, code=8):
    """Slice-to-core ratio error in slice mode at tt: without mismatch, then fixed seeds."""
    errors = []
    cells = ngspice.extracted_cells()
    for seed in [None, *range(1, samples + 1)]:
        print(f"slice ratio, seed {seed}", file=sys.stderr)
        ctx = ngspice.local_context(OUT / "mismatch", "tt", seed, cells=cells)
        text = ngspice.load_deck(ctx, "slice", first_code=code, final_code=code)
        run = ngspice.run(ctx, "ratio", text)
        errors.append(run.figure(f"core_{code}") / run.figure(f"slice_{code}") / RATIO - 1)
    return errors[0], np.array(errors[1:])


def top_inductor(name):
    """Inductance of one ind_q10 instance in cells/lna_top.spice."""
    text = (ROOT / "cells" / "lna_top.spice").read_text()
    match = re.search(rf"^{name} \S+ \S+ ind_q10 l=([0-9.]+)n", text, flags=re.M)
    if not match:
        raise ValueError(f"no ind_q10 line {name} in lna_top")
    return float(match.group(1)) * 1e-9


def report(name, value):
    print(f"{name} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables and first-cut core sizes")
    parser.add_argument("--length", type=float, help="force M1's channel length (um)")
    parser.add_argument("--ld", type=float, default=6e-9, help="load inductor (H)")
    parser.add_argument("--mismatch", action="store_true",
                        help="also run the slice ratio on lna_top with 30 mismatch samples")
    args = parser.parse_args(argv)

    ctx = ngspice.local_context(OUT / "run", "tt", cells=[ROOT / "cells" / "lna_core.spice"])

    # measure the tables
    tables = {}
    for l in LENGTHS:
        print(f"table L={l} um at Vds={VDS1} V", file=sys.stderr)
        tables[l] = measure_table(ctx, l, VDS1, 0.0)
    print(f"table L={L_CASCODE} um at Vds={VDS2} V, Vsb={VSB2} V", file=sys.stderr)
    cascode = measure_table(ctx, L_CASCODE, VDS2, VSB2)

    # compare channel lengths for the input device
    print("# L_um  W_um  gm/ID  fT_GHz  Cgs_fF  Cgd_fF  Ls_nH  Lg_nH  F_m1  slice_sigma_%")
    stages = {}
    for l in LENGTHS:
        s = input_stage(tables[l], l)
        stages[l] = s
        print(f"# {l:5.2f} {s['w']:6.1f} {s['gm_id']:6.2f} {s['ft'] / 1e9:7.2f} "
              f"{s['cgs'] * 1e15:7.1f} {s['cgd'] * 1e15:7.1f} {s['ls'] * 1e9:6.3f} "
              f"{s['lg'] * 1e9:6.2f} {s['f_m1']:5.2f} {100 * s['slice_sigma']:6.2f}")

    # choose the shortest length whose slice meets its matching target
    if args.length:
        l1 = args.length
        stages[l1] = input_stage(tables.get(l1) or measure_table(ctx, l1, VDS1, 0.0), l1)
    else:
        l1 = min(l for l in LENGTHS if stages[l]["slice_sigma"] <= SLICE_SIGMA_MAX)
    m1 = stages[l1]

    # round M1 to a multiple of 25 fingers
    nf1 = RATIO * max(1, round(m1["w"] / FINGER_W / RATIO))
    w1 = nf1 * FINGER_W
    report("m1_l_um", l1)
    report("m1_w_um", w1)
    report("m1_nf", nf1)
    report("ms_w_um", w1 / RATIO)
    report("ms_nf", nf1 // RATIO)
    m1 = input_stage_at(tables[l1], l1, w1)
    report("m1_vgs_v", m1["vgs"])
    report("m1_gm_ms", m1["gm"] * 1e3)
    report("m1_gm_id", m1["gm_id"])
    report("m1_cgs_ff", m1["cgs"] * 1e15)
    report("m1_cgd_ff", m1["cgd"] * 1e15)
    report("m1_ft_ghz", m1["ft"] / 1e9)
    report("slice_sigma_pct", 100 * m1["slice_sigma"])

    # source and gate inductors
    report("ls_nh", m1["ls"] * 1e9)
    report("lg_nh", m1["lg"] * 1e9)
    r_lg = ind_r(m1["lg"])
    report("r_lg_ohm", r_lg)
    report("f_lg", r_lg / RS)
    report("f_m1", m1["f_m1"])

    # cascode: as many fingers as M1, narrower and shorter
    nf2 = nf1
    w2 = nf2 * CASCODE_FINGER_W
    op2 = at_density(cascode, I_CORE / w2)
    g2 = (op2["gm"]) * w2
    c_s2 = op2["css"] * w2
    report("m2_w_um", w2)
    report("m2_nf", nf2)
    report("m2_gm_ms", g2 * 1e3)
    report("m2_vgs_v", op2["vgs"])
    report("c_s2_ff", c_s2 * 1e15)

    # middle inductor with M1's drain capacitance on one side and M2's source on the other
    c_d1 = m1["cdd"]
    lm, z_d1, phase = middle_inductor(c_d1, c_s2, g2)
    report("c_d1_ff", c_d1 * 1e15)
    report("lm_nh", lm * 1e9)
    report("z_d1_ohm", z_d1.real)
    report("z_d1_phase_max_deg", phase)

    # load and tapped capacitors
    c_d2 = op2["cdd"] * w2
    c1, c2, rp = tapped_match(args.ld, c_d2)
    report("ld_nh", args.ld * 1e9)
    report("ld_rp_ohm", rp)
    report("c1_pf", c1 * 1e12)
    report("c2_pf", c2 * 1e12)
    for name, c in (("c1", c1), ("c2", c2)):
        count, side = mim(c)
        report(f"{name}_count", count)
        report(f"{name}_side_um", side)

    # gate feed: its noise current sees Rs + Lg at the gate, and it charges Cin
    # and Cgs at power-up, which sets the value
    z_src = abs(RS + r_lg + 1j * W0 * m1["lg"])
    r_feed = min(z_src**2 / (RS * FEED_NOISE_MAX), FEED_TAU_MAX / (CIN + m1["cgs"]))
    report("rfeed_kohm", r_feed / 1e3)
    report("rfeed_noise_factor", z_src**2 / (RS * r_feed))
    report("rfeed_l_um", res_length(r_feed, 0.69))

    # resistor copies in the slice and replica, of the inductors drawn in lna_top
    for name in ("ls", "lm"):
        target = RATIO * ind_r(top_inductor(f"x{name}"))
        report(f"copy_{name}_ohm", target)
        for count in range(1, 13):
            length = res_length(target, 10.0, count)
            if length >= 0.5:
                report(f"copy_{name}_count", count)
                report(f"copy_{name}_l_um", length)
                break

    # check the slice against the core on the whole top level
    if args.mismatch:
        nominal, errors = slice_spread()
        report("slice_ratio_nominal_pct", 100 * nominal)
        report("slice_ratio_mean_pct", 100 * errors.mean())
        report("slice_ratio_sigma_pct", 100 * errors.std(ddof=1))
        report("slice_ratio_worst_pct", 100 * np.max(np.abs(errors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
