"""Middle-inductor study: LM resonant against LM shorted, input matched again each time."""

import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, ngspice, plan, rf
from .benches import bias as bias_bench
from .benches import rf as rf_bench

ROOT = ngspice.ROOT
TOP = ROOT / "cells" / "lna_top.spice"
WORK = ROOT / "build" / "middle_inductor"
REPORT = ROOT / "doc" / "middle_inductor.md"
SWEEP_NH = (0.0, 2.0, 4.0, 9.0)
S11_MATCHED_DB = -15.0
LG_NH = (5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0)
LS_NH = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
WORKERS = 4
REFERENCE_A = 10e-6
SAME_CURRENT_STEPS = 4
SAME_CURRENT_TOLERANCE = 1e-3


def inductor(text, name):
    match = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+ind_q10\s+l=([0-9.]+)n\s*$", text, re.M)
    if not match:
        raise ngspice.SimulationError(f"no {name} line of the form 'ind_q10 l=...n' in {TOP}")
    return match, float(match.group(3))


def variant(text, lm_nh, lg_nh, ls_nh, iref_extra=0.0):
    """A copy of the top level with LM, Lg and Ls set; LM = 0 shorts the inductor.

    iref_extra adds a current to the reference drawn out of IREF, so that a
    copy can be brought to another copy's core current.
    """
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
    if iref_extra:
        text += f"\n* study: reference current trimmed to the resonant case's core current\n"
        text += f"iref_study iref 0 dc {iref_extra:.6g}\n"
    return text


def match(ctx, top, code, name):
    """Worst S11 in band and S21 at the carrier at one code, from a short sweep."""
    (ctx.workdir / "band.s2p").unlink(missing_ok=True)
    ngspice.run(ctx, name, ngspice.load_deck(ctx, "rf_band", top=top, code=code))
    network = rf.read_touchstone(ctx.workdir / "band.s2p")
    s11 = float(np.max(20 * np.log10(np.abs(network.s[:, 0, 0]))))
    return s11, rf.gain_db(network)


def better(candidate, best):
    """Most S21 among matched points; the least S11 while none is matched."""
    if best is None:
        return True
    s11, s21 = candidate[:2]
    best_s11, best_s21 = best[:2]
    if s11 <= S11_MATCHED_DB and best_s11 <= S11_MATCHED_DB:
        return s21 > best_s21
    if s11 <= S11_MATCHED_DB or best_s11 <= S11_MATCHED_DB:
        return s11 <= S11_MATCHED_DB
    return s11 < best_s11


def rematch(text, cells, lm, code, iref_extra=0.0):
    """Lg and Ls on the grid that give the most S21 with the input matched."""
    def one(point):
        lg, ls = point
        folder = WORK / f"match_lm{lm:g}_lg{lg:g}_ls{ls:g}"
        ctx = ngspice.local_context(folder, "tt", cells=cells)
        top = folder / "lna_top.spice"
        top.write_text(variant(text, lm, lg, ls, iref_extra))
        return match(ctx, top, code, "match") + (lg, ls)

    best = None
    with ThreadPoolExecutor(WORKERS) as pool:
        for candidate in pool.map(one, itertools.product(LG_NH, LS_NH)):
            if better(candidate, best):
                best = candidate
    return best


def operating_point(ctx, top, code):
    """Core current at the trimmed code, and M1's headroom there and at code 15."""
    run = bias_bench.operating_points(ctx, code, top=top)
    return {"core_ma": run.figure("core_trim") * 1e3,
            "m1_margin_mv": run.figure("m1_margin_trim_mv"),
            "m1_margin_full_mv": run.figure("m1_margin_amp_mv")}


def same_current(text, cells, lm, lg, ls, code, target_ma, extra=0.0):
    """The extra reference current that brings a copy's core current to target_ma."""
    for step in range(SAME_CURRENT_STEPS):
        folder = WORK / f"current_lm{lm:g}_{step}"
        ctx = ngspice.local_context(folder, "tt", cells=cells)
        top = folder / "lna_top.spice"
        top.write_text(variant(text, lm, lg, ls, extra))
        core = operating_point(ctx, top, code)["core_ma"]
        if abs(core / target_ma - 1) < SAME_CURRENT_TOLERANCE:
            return extra, core
        extra = (REFERENCE_A + extra) * target_ma / core - REFERENCE_A
    raise ngspice.SimulationError(f"LM {lm:g} nH: core current {core:.4f} mA, not {target_ma:.4f}")


def study():
    WORK.mkdir(parents=True, exist_ok=True)
    cells = ngspice.extracted_cells()
    ctx = ngspice.local_context(WORK / "design", "tt", cells=cells)
    text = TOP.read_text()
    _, lm0 = inductor(text, "xlm")
    _, lg0 = inductor(text, "xlg")
    _, ls0 = inductor(text, "xls")
    code, _ = bench.trimmed_code(ctx)
    print(f"middle-inductor: design LM {lm0} nH, Lg {lg0} nH, Ls {ls0} nH, code {code}",
          file=sys.stderr)

    target = operating_point(ctx, TOP, code)["core_ma"]
    print(f"middle-inductor: design core current {target:.4f} mA", file=sys.stderr)
    rows = []
    for lm in sorted({0.0, lm0, *SWEEP_NH}):
        # match at the design's Lg and Ls, then at the chosen ones, since Ls's
        # series resistance moves the core current too
        extra, _ = same_current(text, cells, lm, lg0, ls0, code, target)
        print(f"middle-inductor: LM {lm:g} nH, matching the input again", file=sys.stderr)
        s11, s21, lg, ls = rematch(text, cells, lm, code, extra)
        extra, core = same_current(text, cells, lm, lg, ls, code, target, extra)
        print(f"middle-inductor: IREF {(REFERENCE_A + extra) * 1e6:.3f} uA for {core:.4f} mA",
              file=sys.stderr)
        folder = WORK / f"lm{lm:g}"
        run_ctx = ngspice.local_context(folder, "tt", cells=cells)
        top = folder / "lna_top.spice"
        top.write_text(variant(text, lm, lg, ls, extra))
        figures = rf_bench.measure(run_ctx, code, top=top, node=lm > 0)
        figures.update(operating_point(run_ctx, top, code))
        figures["iref_ua"] = (REFERENCE_A + extra) * 1e6
        rows.append((lm, lg, ls, figures))
        print(f"middle-inductor: LM {lm:.2f} nH, Lg {lg:.2f} nH, Ls {ls:.2f} nH: "
              f"S21 {figures['s21_db']:.2f} dB, NF {figures['nf_max_db']:.2f} dB, "
              f"S11 {figures['s11_max_db']:.2f} dB, K {figures['k_min']:.2f}", file=sys.stderr)
    return code, lm0, rows


COMPARED = (
    (f"S21 at {plan.F0 / 1e9:g} GHz (dB)", "s21_db", "{:.2f}"),
    ("NF, worst in band (dB)", "nf_max_db", "{:.2f}"),
    ("S11, worst in band (dB)", "s11_max_db", "{:.2f}"),
    ("S22, worst in band (dB)", "s22_max_db_trim", "{:.2f}"),
    ("K, least from 0.1 to 10 GHz, codes 0, 15 and trimmed", "k_min", "{:.2f}"),
    (f"Re{{Zin}} at {plan.F0 / 1e9:g} GHz (ohm)", "re_zin_f0_ohm_trim", "{:.1f}"),
    ("Core current (mA)", "core_ma", "{:.3f}"),
    ("Reference current for that core current (uA)", "iref_ua", "{:.2f}"),
    ("M1 Vds over Vdsat, trimmed code (mV)", "m1_margin_mv", "{:.0f}"),
    ("M1 Vds over Vdsat, code 15 (mV)", "m1_margin_full_mv", "{:.0f}"),
)


def write_report(code, lm0, rows):
    by_lm = {lm: (lg, ls, f) for lm, lg, ls, f in rows}
    short, resonant = by_lm[0.0], by_lm[lm0]
    lines = [
        "# Middle-inductor study",
        "",
        "This file is generated by `make middle-inductor` (`python3 -m lna.middle_inductor`)",
        "and is committed with its generator. Every figure comes from the extracted core and",
        f"bias DAC at tt (1.8 V, 27 C) at trim code {code}, with the top level, pads and wire",
        "estimates as in the sign-off runs.",
        "",
        "For each value of the middle inductor LM, Lg and Ls are chosen again on a grid of",
        f"{len(LG_NH)} by {len(LS_NH)} points (Lg {LG_NH[0]:g} to {LG_NH[-1]:g} nH, "
        f"Ls {LS_NH[0]:g} to {LS_NH[-1]:g} nH) for the most S21 among the points whose",
        f"worst S11 in band is {S11_MATCHED_DB:g} dB or less, and then the rf bench's "
        "measurement runs at codes 0, 15 and the trimmed code. LM = 0 replaces the inductor",
        "with a short. The trim code is the same in every case, and the reference current",
        "drawn out of IREF is set in each copy so that the core draws the design's current at",
        "that code (the replica keeps its copy of LM's series resistance, so without this a",
        "shorted LM would run the core about 5% high).",
        "",
        "## Resonant against shorted",
        "",
        f"| Figure | LM shorted | LM = {lm0:g} nH (resonant) | Difference |",
        "|---|---|---|---|",
        f"| Lg, Ls after matching (nH) | {short[0]:g}, {short[1]:g} | "
        f"{resonant[0]:g}, {resonant[1]:g} | |",
    ]
    for label, key, form in COMPARED:
        a, b = short[2][key], resonant[2][key]
        lines.append(f"| {label} | {form.format(a)} | {form.format(b)} | "
                     f"{form.format(b - a)} |")
    if "lm_resonance_ghz" in resonant[2]:
        lines.append(f"| LM resonance with the cascode node (GHz) | | "
                     f"{resonant[2]['lm_resonance_ghz']:.3f} | |")
    gain = resonant[2]["s21_db"] - short[2]["s21_db"]
    noise = short[2]["nf_max_db"] - resonant[2]["nf_max_db"]
    headroom = short[2]["m1_margin_full_mv"] - resonant[2]["m1_margin_full_mv"]
    lines += [
        "",
        f"Here the resonant LM {'adds' if gain >= 0 else 'costs'} {abs(gain):.2f} dB of S21 "
        f"and {'lowers' if noise >= 0 else 'raises'} the worst in-band noise figure by "
        f"{abs(noise):.2f} dB against a short, each case matched again. It costs "
        f"{headroom:.0f} mV of M1's headroom at code 15 (the DC drop of LM's series "
        f"resistance), K goes from {short[2]['k_min']:.2f} to {resonant[2]['k_min']:.2f}, and "
        f"the worst in-band S11 from {short[2]['s11_max_db']:.1f} to "
        f"{resonant[2]['s11_max_db']:.1f} dB, because Ls must grow from {short[1]:g} to "
        f"{resonant[1]:g} nH to hold the input resistance against the inductive drain load.",
    ]
    lines += [
        "",
        "## Sweep",
        "",
        "| LM (nH) | Lg (nH) | Ls (nH) | S21 (dB) | NF max (dB) | S11 max (dB) | K min | "
        "Re{Zin} min (ohm) | M1 margin, code 15 (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for lm, lg, ls, f in rows:
        lines.append(f"| {lm:g} | {lg:g} | {ls:g} | {f['s21_db']:.2f} | {f['nf_max_db']:.2f} | "
                     f"{f['s11_max_db']:.2f} | {f['k_min']:.2f} | "
                     f"{f['re_zin_min_ohm_trim']:.2f} | {f['m1_margin_full_mv']:.0f} |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"middle-inductor: wrote {REPORT}", file=sys.stderr)


def main():
    code, lm0, rows = study()
    write_report(code, lm0, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
