"""Middle-inductor study: LM from a short to the resonant design, both matches re-centred."""

import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, ngspice, plan, rf, transient
from .benches import bias as bias_bench
from .benches import rf as rf_bench

ROOT = ngspice.ROOT
TOP = ROOT / "cells" / "lna_top.spice"
WORK = ROOT / "build" / "middle_inductor"
REPORT = ROOT / "doc" / "middle_inductor.md"
PLOT = ROOT / "doc" / "img" / "middle_inductor_transfer.png"
# LM alone, with no MIM at M1's drain
SWEEP_NH = (0.0, 3.5, 7.0, 10.5, 14.0, 17.0)
PLOTTED = ((0.0, 0.0), (17.0, 0.0))
# the tank split between LM and a MIM at M1's drain, resonant near the carrier: (nH, um)
SPLITS = ((17.0, 0.0), (14.0, 4.5), (10.0, 8.5), (8.5, 10.0), (7.0, 12.0))
COMPRESSION_DBM = -18.0
SMALL_SIGNAL_DBM = -50.0
S11_MATCHED_DB = -15.0
K_AIM = 1.5
K_CORNER = "ff_cold"
LG_NH = (3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0, 9.0)
LS_NH = (1.5, 2.5, 3.5)
CMATCH_UM = (0.0, 6.0, 8.0, 10.0, 12.0, 14.0)
C1_UM = (12.5, 13.25, 14.0, 14.75, 15.5)
HEADROOM_CORNER = "ff_hot"
WORKERS = 4
REFERENCE_A = 10e-6
SAME_CURRENT_STEPS = 4
SAME_CURRENT_TOLERANCE = 1e-3


def line_of(text, name):
    match = re.search(rf"^{name}\s.*$", text, re.M)
    if not match:
        raise ngspice.SimulationError(f"no {name} line in {TOP}")
    return match


def inductor(text, name):
    match = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+ind_q10\s+l=([0-9.]+)n\s*$", text, re.M)
    if not match:
        raise ngspice.SimulationError(f"no {name} line of the form 'ind_q10 l=...n' in {TOP}")
    return match, float(match.group(3))


def mim_side(text, name):
    """A square MIM's line and side, or (None, 0) where the top level has none."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$",
                      text, re.M)
    if match is None:
        if re.search(rf"^{name}\s", text, re.M):
            raise ngspice.SimulationError(f"no square {name} MIM line in {TOP}")
        return None, 0.0
    if match.group(1) != match.group(2):
        raise ngspice.SimulationError(f"no square {name} MIM line in {TOP}")
    return match, float(match.group(1))


# MIMs that a copy may add, with their nodes and the line they follow
OPTIONAL_MIMS = {"xcmatch": ("rf_ac VSS", r"^xlg\s.*$"),
                 "xcmid": ("d1 VSS", r"^(xlm|vlm_short)\s.*$")}


def set_mim(text, name, side):
    """Set a MIM's side, leave it out (side 0), or add it where the design has none."""
    match, _ = mim_side(text, name)
    if match is not None:
        fields = match.group(0).split()
        line = (f"{fields[0]} {fields[1]} {fields[2]} {fields[3]} w={side:g} l={side:g}"
                if side > 0 else f"* {name} left out")
        return text[:match.start()] + line + text[match.end():]
    if side <= 0:
        return text
    nodes, after = OPTIONAL_MIMS[name]
    anchor = re.search(after, text, re.M)
    if anchor is None:
        raise ngspice.SimulationError(f"no line in {TOP} to place {name} after")
    line = f"\n{name} {nodes} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
    return text[:anchor.end()] + line + text[anchor.end():]


def variant(text, tank, lg_nh, ls_nh, cmatch_um, c1_um, iref_extra=0.0):
    """A copy of the top level with the tank (LM in nH, the side of the MIM at M1's
    drain in um), Lg, Ls, the L-match MIM and C1 set.

    LM = 0 shorts the inductor and a zero MIM side leaves that MIM out;
    iref_extra adds a current to the reference drawn out of IREF, so that a
    copy can be brought to the design's core current.
    """
    lm_nh, cmid_um = tank
    for name, value in (("xlg", lg_nh), ("xls", ls_nh)):
        match, _ = inductor(text, name)
        text = (text[:match.start()] + f"{name} {match.group(1)} {match.group(2)} "
                f"ind_q10 l={value:.4f}n" + text[match.end():])
    match, _ = inductor(text, "xlm")
    if lm_nh == 0:
        line = f"vlm_short {match.group(1)} {match.group(2)} 0"
    else:
        line = f"xlm {match.group(1)} {match.group(2)} ind_q10 l={lm_nh:.4f}n"
    text = text[:match.start()] + line + text[match.end():]
    text = set_mim(text, "xcmid", cmid_um)
    text = set_mim(text, "xcmatch", cmatch_um)
    match, _ = mim_side(text, "xc1")
    if match is None:
        raise ngspice.SimulationError(f"no square xc1 MIM line in {TOP}")
    text = set_mim(text, "xc1", c1_um)
    if iref_extra:
        text = text.replace(".ends lna_top", "* study: reference current for the design's core "
                            f"current\niref_study iref 0 dc {iref_extra:.6g}\n.ends lna_top")
    return text


def label(tank):
    lm, cmid = tank
    if lm == 0:
        return "shorted"
    return f"{lm:g} nH" + (f" + {cmid:g} um" if cmid > 0 else "")


def band(ctx, top, code, name):
    """Worst S11 and S22 in band and S21 at the carrier at one code, from a short sweep."""
    (ctx.workdir / "band.s2p").unlink(missing_ok=True)
    ngspice.run(ctx, name, ngspice.load_deck(ctx, "rf_band", top=top, code=code))
    network = rf.read_touchstone(ctx.workdir / "band.s2p")
    db = 20 * np.log10(np.abs(network.s))
    return float(np.max(db[:, 0, 0])), float(np.max(db[:, 1, 1])), rf.gain_db(network)


def rank(candidates):
    """Grid points best first: matched points by S21, then the rest by S11."""
    matched = sorted((c for c in candidates if c[0] <= S11_MATCHED_DB), key=lambda c: -c[2])
    rest = sorted((c for c in candidates if c[0] > S11_MATCHED_DB), key=lambda c: c[0])
    return matched + rest


def grid(text, cells, tag, code, points, build):
    """Every grid point's band figures; build(point) gives its top level."""
    def one(point):
        folder = WORK / (f"{tag}_" + "_".join(f"{value:g}" for value in point))
        ctx = ngspice.local_context(folder, "tt", cells=cells)
        top = folder / "lna_top.spice"
        top.write_text(build(point))
        return band(ctx, top, code, "match") + (point,)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, points))


def least_k(text, cells, tag, code, build, point):
    """Least Rollett K from 0.1 to 10 GHz at codes 0, 15 and the trimmed code, at K_CORNER."""
    folder = WORK / (f"{tag}_k_" + "_".join(f"{value:g}" for value in point))
    ctx = ngspice.local_context(folder, K_CORNER, cells=cells)
    top = folder / "lna_top.spice"
    top.write_text(build(point))
    for suffix in rf_bench.SUFFIXES:
        (folder / f"sp_{suffix}.s2p").unlink(missing_ok=True)
    ngspice.run(ctx, "rf_sp", ngspice.load_deck(ctx, "rf_sp", top=top, code=code))
    return min(rf.figures(rf.read_touchstone(folder / f"sp_{suffix}.s2p"))["k_min"]
               for suffix in rf_bench.SUFFIXES)


_RANKED = {}


def slug(tank):
    return f"lm{tank[0]:g}_c{tank[1]:g}"


def rematch(text, cells, tank, code, c1, iref_extra, ls_choices):
    """Lg, Ls (one of ls_choices) and the L-match MIM for the input, then C1 for the
    most S21 at the carrier.

    Ls sets K, while Lg and the MIM hardly move it, so the best grid point of
    each Ls (by rank()) has its least K checked at K_CORNER, the corner of the
    least stability margin, and the best of those with K of K_AIM or more is
    taken. If none reaches it, the most stable one is taken and the copy is
    marked unstable.
    """
    def build(point):
        return variant(text, tank, *point, c1, iref_extra)

    tag = f"input_{slug(tank)}"
    key = (tank, ls_choices)
    if key not in _RANKED:
        _RANKED[key] = rank(grid(text, cells, tag, code,
                                 list(itertools.product(LG_NH, ls_choices, CMATCH_UM)), build))
    ranked = [candidate[3] for candidate in _RANKED[key]]
    best = [next(point for point in ranked if point[1] == ls) for ls in ls_choices]
    best.sort(key=ranked.index)
    with ThreadPoolExecutor(WORKERS) as pool:
        ks = list(pool.map(lambda point: least_k(text, cells, tag, code, build, point), best))
    stable = [point for point, k in zip(best, ks) if k >= K_AIM]
    if stable:
        choice, reached = stable[0], True
    else:
        choice, reached = best[ks.index(max(ks))], False
        print(f"middle-inductor: {label(tank)}, no Ls of {ls_choices} reaches K of {K_AIM:g} at "
              f"{K_CORNER} (least K {', '.join(f'{k:.2f}' for k in ks)})", file=sys.stderr)
    k_corner = ks[best.index(choice)]
    lg, ls, cmatch = choice

    def one(side):
        folder = WORK / f"output_{slug(tank)}_{ls:g}_{side:g}"
        ctx = ngspice.local_context(folder, "tt", cells=cells)
        top = folder / "lna_top.spice"
        top.write_text(variant(text, tank, lg, ls, cmatch, side, iref_extra))
        return band(ctx, top, code, "match")[2], side

    with ThreadPoolExecutor(WORKERS) as pool:
        _, c1 = max(pool.map(one, C1_UM))
    return (lg, ls, cmatch, c1), reached, k_corner


def operating_point(ctx, top, code):
    """Core current at the trimmed code, and M1's headroom there and at code 15."""
    run = bias_bench.operating_points(ctx, code, top=top)
    return {"core_ma": run.figure("core_trim") * 1e3,
            "m1_margin_mv": run.figure("m1_margin_trim_mv"),
            "m1_margin_full_mv": run.figure("m1_margin_amp_mv")}


def same_current(text, cells, tank, design, code, target_ma, extra=0.0):
    """The extra reference current that brings a copy's core current to target_ma."""
    for step in range(SAME_CURRENT_STEPS):
        folder = WORK / f"current_{slug(tank)}_{step}"
        ctx = ngspice.local_context(folder, "tt", cells=cells)
        top = folder / "lna_top.spice"
        top.write_text(variant(text, tank, *design, extra))
        core = operating_point(ctx, top, code)["core_ma"]
        if abs(core / target_ma - 1) < SAME_CURRENT_TOLERANCE:
            return extra, core
        extra = (REFERENCE_A + extra) * target_ma / core - REFERENCE_A
    raise ngspice.SimulationError(f"{label(tank)}: core current {core:.4f} mA, "
                                  f"not {target_ma:.4f}")


def cw_gain(ctx, top, code, level_dbm):
    """Transducer gain at one CW input level, from a short transient."""
    (ctx.workdir / "linearity_cw.raw").unlink(missing_ok=True)
    deck = ngspice.load_deck(ctx, "linearity_cw", top=top, code=code, p_in_dbm=float(level_dbm))
    ngspice.run(ctx, f"cw_{abs(level_dbm):g}", deck)
    vectors = ngspice.read_raw(ctx.workdir / "linearity_cw.raw")[0]["vectors"]
    amplitude = transient.sine_amplitude(vectors["time"], vectors["v(rfout)"], plan.F0)
    return transient.gain_db(amplitude, transient.emf_amplitude(level_dbm))


def measure(text, cells, tank, design, code, extra, tag):
    """Every compared figure of one copy."""
    folder = WORK / tag
    ctx = ngspice.local_context(folder, "tt", cells=cells)
    top = folder / "lna_top.spice"
    top.write_text(variant(text, tank, *design, extra))
    figures = rf_bench.measure(ctx, code, top=top, node=False)
    figures.update(operating_point(ctx, top, code))
    vectors = rf_bench.sweep(ctx, "rf_node", "node.raw", "i(transfer)", "node_points", top=top,
                             code=code)
    frequency = np.real(vectors["frequency"])
    magnitude = np.abs(vectors["i(transfer)"])
    figures["lm_transfer"] = float(rf.at_frequency(frequency, magnitude, plan.F0))
    figures.update(rf.drain_impedance(frequency, vectors["v(z_d1)"], plan.F0))
    if tank[0] > 0:
        figures.update(rf.transfer_peak(frequency, magnitude, plan.F0))

    # gain lost at the compression level against a small-signal reference
    figures["compression_db"] = (cw_gain(ctx, top, code, SMALL_SIGNAL_DBM)
                                 - cw_gain(ctx, top, code, COMPRESSION_DBM))

    # M1's headroom at the corner where it is least, code 15
    hot = ngspice.local_context(WORK / f"{tag}_{HEADROOM_CORNER}", HEADROOM_CORNER,
                                cells=cells)
    hot_top = hot.workdir / "lna_top.spice"
    hot_top.write_text(variant(text, tank, *design, extra))
    figures["m1_margin_hot_mv"] = operating_point(hot, hot_top, code)["m1_margin_full_mv"]
    figures["iref_ua"] = (REFERENCE_A + extra) * 1e6
    return figures, (frequency, magnitude)


def study():
    WORK.mkdir(parents=True, exist_ok=True)
    cells = ngspice.extracted_cells()
    ctx = ngspice.local_context(WORK / "design", "tt", cells=cells)
    text = TOP.read_text()
    _, lm0 = inductor(text, "xlm")
    _, lg0 = inductor(text, "xlg")
    _, ls0 = inductor(text, "xls")
    _, cmid0 = mim_side(text, "xcmid")
    _, cmatch0 = mim_side(text, "xcmatch")
    _, c10 = mim_side(text, "xc1")
    tank0 = (lm0, cmid0)
    code, _ = bench.trimmed_code(ctx)
    print(f"middle-inductor: design LM {lm0:g} nH, MIM at M1's drain {cmid0:g} um, Lg {lg0:g} nH, "
          f"L-match MIM {cmatch0:g} um, C1 {c10:g} um, code {code}", file=sys.stderr)
    target = operating_point(ctx, TOP, code)["core_ma"]
    print(f"middle-inductor: design core current {target:.4f} mA", file=sys.stderr)

    rows, curves = [], {}
    cases = ([((lm, 0.0), kind) for lm in SWEEP_NH for kind in ("held", "free")]
             + [(tank, "split") for tank in SPLITS if tank[1] > 0]
             + [(tank0, "design")])
    for tank, kind in cases:
        design = (lg0, ls0, cmatch0, c10)
        extra, _ = same_current(text, cells, tank, design, code, target)
        if kind == "design":
            k_corner = least_k(text, cells, "design", code,
                               lambda point: variant(text, tank, *point, c10, extra), design[:3])
            reached = k_corner >= K_AIM
        else:
            print(f"middle-inductor: {label(tank)}, matching again, Ls {kind}", file=sys.stderr)
            choices = LS_NH if kind == "free" else (ls0,)
            design, reached, k_corner = rematch(text, cells, tank, code, c10, extra, choices)
            extra, _ = same_current(text, cells, tank, design, code, target, extra)
        tag = "design" if kind == "design" else f"{slug(tank)}_{kind}"
        figures, curve = measure(text, cells, tank, design, code, extra, tag)
        figures["k_reached"] = reached
        figures["k_corner"] = k_corner
        rows.append((tank, kind, design, figures))
        if kind in ("held", "design"):
            curves[tank] = curve
        print(f"middle-inductor: {label(tank)} ({kind}), Lg {design[0]:g} nH, Ls {design[1]:g} nH, "
              f"MIM {design[2]:g} um, C1 {design[3]:g} um: S21 {figures['s21_db']:.2f} dB, "
              f"NF {figures['nf_max_db']:.2f} dB, S11 {figures['s11_max_db']:.2f} dB, "
              f"transfer {figures['lm_transfer']:.2f}, drain {figures['z_d1_ohm']:.0f} ohm, "
              f"compression {figures['compression_db']:.2f} dB", file=sys.stderr)
    return code, tank0, target, rows, curves


def plot(curves, tank0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for tank in (*PLOTTED, tank0):
        frequency, magnitude = curves[tank]
        name = "LM shorted" if tank[0] == 0 else f"LM {label(tank)}"
        axis.plot(frequency / 1e9, magnitude, label=name + (" (design)" if tank == tank0 else ""))
    axis.axvspan(plan.BAND[0] / 1e9, plan.BAND[1] / 1e9, color="0.85")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("|I(M2 drain) / I(M1 drain)|")
    axis.set_title("Cascode node current transfer, extracted core, tt")
    axis.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"middle-inductor: wrote {PLOT}", file=sys.stderr)


COMPARED = (
    ("MIM at M1's drain, side (um)", lambda design, f: f"{f['cmid_um']:g}"),
    ("Lg (nH)", lambda design, f: f"{design[0]:g}"),
    ("Ls (nH)", lambda design, f: f"{design[1]:g}"),
    ("L-match MIM side (um, 0 = none)", lambda design, f: f"{design[2]:g}"),
    ("C1 side (um)", lambda design, f: f"{design[3]:g}"),
    ("Measured resonance (GHz)",
     lambda design, f: f"{f['lm_resonance_ghz']:.3f}" if "lm_resonance_ghz" in f else "none"),
    (f"Transfer at {plan.F0 / 1e9:g} GHz", lambda design, f: f"{f['lm_transfer']:.2f}"),
    (f"Impedance at M1's drain at {plan.F0 / 1e9:g} GHz (ohm)",
     lambda design, f: f"{f['z_d1_ohm']:.0f}"),
    (f"S21 at {plan.F0 / 1e9:g} GHz (dB)", lambda design, f: f"{f['s21_db']:.2f}"),
    (f"Gain compression at {COMPRESSION_DBM:g} dBm (dB)",
     lambda design, f: f"{f['compression_db']:.2f}"),
    ("NF, worst in band (dB)", lambda design, f: f"{f['nf_max_db']:.2f}"),
    ("S11, worst in band (dB)", lambda design, f: f"{f['s11_max_db']:.2f}"),
    ("S22, worst in band (dB)", lambda design, f: f"{f['s22_max_db_trim']:.2f}"),
    ("K, least from 0.1 to 10 GHz", lambda design, f: f"{f['k_min']:.2f}"),
    (f"K, least from 0.1 to 10 GHz at {K_CORNER} (input's C1)",
     lambda design, f: f"{f['k_corner']:.2f}"),
    (f"Some Ls of the grid reaches K of {K_AIM:g} at {K_CORNER}",
     lambda design, f: "yes" if f["k_reached"] else "no, most stable taken"),
    ("mu, least from 0.1 to 10 GHz",
     lambda design, f: f"{min(f[f'mu_min_{s}'] for s in rf_bench.SUFFIXES):.4f}"),
    ("mu, least from 10 to 30 GHz", lambda design, f: f"{f['mu_high_min']:.4f}"),
    (f"Re{{Zin}} at {plan.F0 / 1e9:g} GHz (ohm)", lambda design, f: f"{f['re_zin_f0_ohm_trim']:.1f}"),
    ("Core current (mA)", lambda design, f: f"{f['core_ma']:.3f}"),
    ("Reference current (uA)", lambda design, f: f"{f['iref_ua']:.2f}"),
    ("M1 over Vdsat, tt, code 15 (mV)", lambda design, f: f"{f['m1_margin_full_mv']:.0f}"),
    (f"M1 over Vdsat, {HEADROOM_CORNER}, code 15 (mV)",
     lambda design, f: f"{f['m1_margin_hot_mv']:.0f}"),
)


def table(rows, design_row):
    header = " | ".join(label(tank) for tank in rows)
    lines = [f"| Figure | {header} | design |", "|---" * (len(rows) + 2) + "|"]
    for name, form in COMPARED:
        cells = [form(design, f) for design, f in rows.values()]
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {form(*design_row)} |")
    return lines


def change(value, up, down, unit="dB"):
    return f"{up if value >= 0 else down} {abs(value):.2f} {unit}"


def write_report(code, tank0, target, rows):
    for tank, _, _, f in rows:
        f["cmid_um"] = tank[1]
    held = {tank: (design, f) for tank, kind, design, f in rows if kind == "held"}
    free = {tank: (design, f) for tank, kind, design, f in rows if kind == "free"}
    design_row = next((design, f) for tank, kind, design, f in rows if kind == "design")
    splits = {tank: (held[tank] if tank in held else
                     next((design, f) for t, kind, design, f in rows if t == tank and kind == "split"))
              for tank in SPLITS}
    lm0, cmid0 = tank0
    ls0 = design_row[0][1]
    short, alone = held[(0.0, 0.0)], held[(17.0, 0.0)]
    seven = held[(7.0, 0.0)]
    design = design_row[1]
    best_tank, (best_design, best) = max(free.items(), key=lambda item: item[1][1]["s21_db"])
    least = min(splits, key=lambda tank: splits[tank][1]["compression_db"])
    lines = [
        "# Middle-inductor study",
        "",
        "This file and `doc/img/middle_inductor_transfer.png` are generated by",
        "`make middle-inductor` (`python3 -m lna.middle_inductor`) and are committed with",
        "their generator. Every figure comes from the extracted core and bias DAC at tt",
        f"(1.8 V, 27 C) at trim code {code}, with the top level, pads and wire estimates as in",
        f"the sign-off runs, except K at {K_CORNER} and the M1 headroom at {HEADROOM_CORNER}, which "
        "are read at those corners.",
        "",
        "For each tank, the input is matched again on a grid of",
        f"Lg ({LG_NH[0]:g} to {LG_NH[-1]:g} nH), Ls ({', '.join(f'{v:g}' for v in LS_NH)} nH) "
        f"and the L-match MIM ({', '.join(f'{v:g}' for v in CMATCH_UM)} um sides, 0 for none).",
        f"A point is matched when its worst S11 in band is {S11_MATCHED_DB:g} dB or less, and the "
        "match takes the matched point with the most S21 at the carrier (the least S11 while none "
        "is matched) whose least K from 0.1 to 10 GHz at codes 0, 15 and the trimmed code is "
        f"{K_AIM:g} or more at {K_CORNER}, where the margin is least. Only the best point of each "
        "Ls is checked for K, because Lg and the MIM hardly move it; where none reaches the aim, "
        "the most stable is taken. The output is then matched again by the C1 side "
        f"({C1_UM[0]:g} to {C1_UM[-1]:g} um) with the most S21 at the carrier. The slice and the "
        "replica keep the design's copies of Ls and LM, and LM = 0 replaces the inductor with a "
        "short. The trim code is the same in every case, and the reference current drawn out of "
        "IREF is set in each copy so that the core draws the design's "
        f"{target:.3f} mA at that code. The resonance is the peak of the current transfer from "
        "M1's drain to M2's drain, with M1's gate and source and M2's drain at AC ground (the rf "
        "bench's `rf_node` deck), and the drain impedance is M1's drain voltage in the same sweep. "
        f"The compression is the gain lost at a {COMPRESSION_DBM:g} dBm CW input against "
        f"{SMALL_SIGNAL_DBM:g} dBm, from two short transients of `benches/linearity_cw.spice`. "
        "The last column is the design itself, whose match was chosen for the five corners "
        "rather than by this rule at tt.",
        "",
        f"## LM alone, Ls held at the design's {ls0:g} nH",
        "",
        "There is no MIM at M1's drain, and Lg, the L-match MIM and C1 are matched again; "
        "this isolates the middle inductor.",
        "",
        *table(held, design_row),
        "",
        "## LM alone, Ls chosen with the match",
        "",
        *table(free, design_row),
        "",
        f"## The tank split between LM and a MIM at M1's drain, Ls held at {ls0:g} nH",
        "",
        "Each pair keeps the measured resonance near the carrier, and the input and output are "
        "matched again as above.",
        "",
        *table(splits, design_row),
        "",
        "## What the resonant middle inductor buys and costs",
        "",
        f"Alone, LM must be about 17 nH to resonate the cascode node in the band "
        f"({alone[1]['lm_resonance_ghz']:.2f} GHz); 7 nH peaks at "
        f"{seven[1]['lm_resonance_ghz']:.2f} GHz. At the design's resonance of "
        f"{design['lm_resonance_ghz']:.2f} GHz, the current reaching M2's drain at "
        f"{plan.F0 / 1e9:g} GHz is {design['lm_transfer']:.2f} times the current that M1 "
        f"delivers, against {short[1]['lm_transfer']:.2f} with a short: the loss of signal "
        "current into the node's capacitance is gone. With Ls held and the rest matched again at "
        f"the same current, the design {change(design['s21_db'] - short[1]['s21_db'], 'adds', 'costs')} "
        "of S21 against a short and changes the worst in-band noise figure by "
        f"{design['nf_max_db'] - short[1]['nf_max_db']:+.2f} dB. The least K at {K_CORNER} is "
        f"{short[1]['k_corner']:.2f} with LM shorted and {design['k_corner']:.2f} for the design."
        + (" With a short, M1's drain capacitance sits on M2's source, and that capacitive "
           "source gives M2's drain a negative conductance a few GHz above the band; above its "
           "resonance the middle inductor parts the two nodes."
           if short[1]["k_corner"] < design["k_corner"] else ""),
        "",
        f"When Ls may change as well, the most S21 at tt among the stable matches of LM alone "
        f"comes from {label(best_tank)} with Ls {best_design[1]:g} nH: {best['s21_db']:.2f} dB. The "
        "Ls that each LM takes is in the second table; the rows of the specification at the "
        "other corners are not checked in this study.",
        "",
        "## What the tank's split buys and costs",
        "",
        f"17 nH alone puts {alone[1]['z_d1_ohm']:.0f} ohm on M1's drain at the carrier, and at "
        f"{COMPRESSION_DBM:g} dBm the gain is compressed by {alone[1]['compression_db']:.2f} dB, "
        "because the drain's swing takes M1 into triode. The design's "
        f"{lm0:g} nH with a {cmid0:g} um MIM puts {design['z_d1_ohm']:.0f} ohm there and "
        f"compresses by {design['compression_db']:.2f} dB, while its transfer at the carrier "
        f"stays at {design['lm_transfer']:.2f} against {alone[1]['lm_transfer']:.2f}. Against 17 nH "
        f"alone, it {change(design['s21_db'] - alone[1]['s21_db'], 'adds', 'costs')} of S21 and "
        f"changes the worst in-band NF by {design['nf_max_db'] - alone[1]['nf_max_db']:+.2f} dB. "
        f"The least compression of the pairs, {splits[least][1]['compression_db']:.2f} dB, comes "
        f"with {label(least)} ({splits[least][1]['z_d1_ohm']:.0f} ohm, NF "
        f"{splits[least][1]['nf_max_db']:.2f} dB). Below about 10 nH the compression falls only "
        "slowly, because it is then set by M2: the tank passes more than twice M1's signal "
        "current into M2's source, and near the 1 dB point that current swings down to M2's "
        "own bias current (doc/notes/core-tank-split-compression.md). A smaller LM also takes "
        "noise figure, since the cascode and its gate resistor weigh more behind a lower "
        "transfer, and it spreads the resonance wider over the MIM corners.",
        "",
        f"The split costs {alone[1]['m1_margin_hot_mv'] - design['m1_margin_hot_mv']:+.0f} mV of "
        f"M1's headroom at {HEADROOM_CORNER} and code 15 against 17 nH alone; the smaller LM's "
        f"{lm0 * 1e-9 * 2 * np.pi * plan.F0 / 10:.1f} ohm series resistance (Q of 10 at the "
        "carrier) drops less than 17 nH's, and the cascode bias follows it down. The slice and "
        "replica copies of that resistance shrink with it.",
    ]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"middle-inductor: wrote {REPORT}", file=sys.stderr)


def main():
    code, tank0, target, rows, curves = study()
    plot(curves, tank0)
    write_report(code, tank0, target, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
