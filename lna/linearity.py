"""Input P1dB and IIP3 of the transistors and of the model."""

import argparse
import json
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, ngspice, plan, transient
from .benches import model as model_bench
from .model import compression_point, current_ratio, dbm_from_amplitude, iip3_side
from .rf import MeasurementError

ROOT = ngspice.ROOT
# ff_hot is where the model's P1dB lies nearest its limit
CORNERS = ("tt", "ff_hot")
RECORD = ROOT / "build" / "records" / "linearity"
DOCUMENT = ROOT / "doc" / "linearity.md"
PLOT = ROOT / "doc" / "img" / "compression.png"
COMMAND = "python3 -m lna.linearity"

# CW sweep: a small-signal reference, 2 dB steps, then 0.25 dB steps across the 1 dB point
REFERENCE_DBM = -50.0
COARSE_DBM = np.arange(-34.0, -3.0, 2.0)
FINE_STEP_DB = 0.25
FINE_POINTS = 9
CW_SETTLE_S = 8e-9
CW_WINDOW_S = 4e-9
# Gain is taken against a reference run with the same step, so most of the step's
# own error cancels. Against 2.5 ps (extracted core, tt, code 7), P1dB moved by
# 0.01 dB and IIP3 by 0.05 dB, for less than half the run time.
MAX_STEP_S = 5e-12

# two tones, levels below the 1 dB point; the window is one period of the tone spacing
TONE_BACKOFF_DB = (20.0, 15.0)
TONE_SETTLE_S = 10e-9


def least(row):
    """The lower limit of a row of the locked limits, as text."""
    table = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    for spec in table.get("spec", []):
        if spec.get("name") == row:
            return f"at least {spec['min']:g} {spec['unit']}"
    raise KeyError(f"no row {row} in signoff/lna.limits.toml")


def tone_amplitudes(time, value, frequencies):
    """Amplitude of each listed frequency, by a weighted least-squares fit over the record.

    The fit also takes an offset and a slope, and every frequency that carries
    power must be listed, since tones closer than the record's resolution leak
    into one another otherwise.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 4 * len(frequencies) + 2:
        raise MeasurementError("record too short or of unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("record has values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    columns = [np.ones_like(time), time - time[0]]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    weights = np.gradient(time) ** 0.5
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], value * weights, rcond=None)
    return [float(math.hypot(solution[2 + 2 * i], solution[3 + 2 * i]))
            for i in range(len(frequencies))]


def ac_gain_db(ctx, raw_name, frequency):
    """Small-signal transducer gain at a frequency from an ac run with a 1 V source EMF."""
    plot = ngspice.read_raw(ctx.workdir / raw_name)[0]["vectors"]
    frequencies = np.real(plot["frequency"])
    index = int(np.argmin(abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"no ac point at {frequency:g} Hz in {raw_name}")
    return 20 * math.log10(abs(2 * plot["v(rfout)"][index]))


def cw_point(ctx, code, level_dbm):
    """Transducer gain and output power at one CW input level."""
    name = f"cw_{level_dbm:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")
    (ctx.workdir / "linearity_cw.raw").unlink(missing_ok=True)
    deck = ngspice.load_deck(ctx, "linearity_cw", code=code, p_in_dbm=float(level_dbm),
                             settle=CW_SETTLE_S, window=CW_WINDOW_S, max_step=MAX_STEP_S)
    ngspice.run(ctx, name, deck)
    vectors = ngspice.read_raw(ctx.workdir / "linearity_cw.raw")[0]["vectors"]
    amplitude = transient.sine_amplitude(vectors["time"], vectors["v(rfout)"], plan.F0)
    gain = transient.gain_db(amplitude, transient.emf_amplitude(level_dbm))
    return {"p_in_dbm": float(level_dbm), "gain_db": gain,
            "p_out_dbm": dbm_from_amplitude(amplitude),
            "ac_gain_db": ac_gain_db(ctx, "linearity_cw_ac.raw", plan.F0)}


def two_tone_point(ctx, code, tone_dbm):
    """Tone and IM3 output powers, and the small-signal gain at each, for one level per tone."""
    low, high = plan.F0 - plan.TONE_OFFSET, plan.F0 + plan.TONE_OFFSET
    im3 = {"im3_low": 2 * low - high, "im3_high": 2 * high - low}
    tones = {"tone_low": low, "tone_high": high, **im3,
             "im5_low": 3 * low - 2 * high, "im5_high": 3 * high - 2 * low}
    (ctx.workdir / "linearity_two_tone.raw").unlink(missing_ok=True)
    window = 1 / plan.TONE_OFFSET
    deck = ngspice.load_deck(ctx, "linearity_two_tone", code=code, p_tone_dbm=float(tone_dbm),
                             settle=TONE_SETTLE_S, window=window, max_step=MAX_STEP_S)
    name = f"two_tone_{tone_dbm:+.1f}".replace("+", "p").replace("-", "m").replace(".", "_")
    ngspice.run(ctx, name, deck)
    vectors = ngspice.read_raw(ctx.workdir / "linearity_two_tone.raw")[0]["vectors"]
    amplitudes = dict(zip(tones, tone_amplitudes(vectors["time"], vectors["v(rfout)"],
                                                 list(tones.values()))))
    point = {"p_tone_dbm": float(tone_dbm)}
    for name, frequency in tones.items():
        if not name.startswith("im5"):
            point[f"{name}_out_dbm"] = dbm_from_amplitude(amplitudes[name])
            point[f"{name}_gain_db"] = ac_gain_db(ctx, "linearity_two_tone_ac.raw", frequency)
    for side in ("low", "high"):
        point[f"iip3_{side}_dbm"] = iip3_side(tone_dbm, point[f"im3_{side}_out_dbm"],
                                         point[f"im3_{side}_gain_db"])
    point["iip3_dbm"] = min(point["iip3_low_dbm"], point["iip3_high_dbm"])
    return point


def transistor_record(ctx):
    """Trim, then the CW sweep and the two-tone runs on the transistors."""
    started = time.monotonic()
    say = lambda text: print(f"linearity: {ctx.corner}: {text}", flush=True)
    say("trim")
    code, _ = bench.trimmed_code(ctx)
    say(f"code {code}")
    points = []

    def run_level(level):
        point = cw_point(ctx, code, level)
        points.append(point)
        say(f"CW {level:+.2f} dBm: gain {point['gain_db']:.3f} dB, "
            f"output {point['p_out_dbm']:+.2f} dBm")
        return point

    # sweep the CW level, coarse then fine across the 1 dB point
    reference = run_level(REFERENCE_DBM)["gain_db"]
    for level in COARSE_DBM:
        run_level(float(level))
    coarse = compression_point([p["p_in_dbm"] for p in points],
                               [p["gain_db"] for p in points], reference)
    centre = FINE_STEP_DB * round(coarse / FINE_STEP_DB)
    offsets = (np.arange(FINE_POINTS) - FINE_POINTS // 2) * FINE_STEP_DB
    done = {round(p["p_in_dbm"], 3) for p in points}
    for level in centre + offsets:
        if round(float(level), 3) not in done:
            run_level(float(level))
    points.sort(key=lambda p: p["p_in_dbm"])
    compression = compression_point([p["p_in_dbm"] for p in points],
                                    [p["gain_db"] for p in points], reference)
    say(f"input P1dB {compression:.2f} dBm (coarse {coarse:.2f})")

    # two tones below the 1 dB point
    tones = []
    for backoff in TONE_BACKOFF_DB:
        level = round(compression - backoff)
        say(f"two tones at {level:+.0f} dBm each")
        tone = two_tone_point(ctx, code, level)
        tones.append(tone)
        say(f"IM3 {tone['im3_low_out_dbm']:.2f} and {tone['im3_high_out_dbm']:.2f} dBm out, "
            f"IIP3 {tone['iip3_dbm']:.2f} dBm")
    return {"corner": ctx.corner, "code": code, "reference_db": reference,
            "ac_gain_db": points[0]["ac_gain_db"], "cw": points, "p1db_dbm": compression,
            "two_tone": tones, "iip3_dbm": tones[0]["iip3_dbm"],
            "run_minutes": (time.monotonic() - started) / 60}


def model_record(corner, code):
    """The model's figures and CW sweep at the same corner and code."""
    print(f"linearity: {corner}: model fit and figures at code {code}", flush=True)
    ctx = ngspice.local_context(RECORD / f"model_{corner}", corner)
    parameters = model_bench.fit(ctx)
    figures = model_bench.model_figures(ctx, parameters, code)
    curve = [{"p_in_dbm": point["p_in_dbm"],
              "p_out_dbm": dbm_from_amplitude(point["amplitude_v"]),
              "gain_db": transient.gain_db(point["amplitude_v"],
                                           transient.emf_amplitude(point["p_in_dbm"]))}
             for point in figures["curve"]]
    a3 = {str(c): float(parameters["fit_a3"][c]) for c in parameters["fit_a3"]}
    record = {"curve": curve, "a3_nom": float(parameters["a3_nom"]),
              "a3_exp": float(parameters["a3_exp"]), "a3_fit": a3,
              **{name: float(figures[name]) for name in ("s21_db", "p1db_dbm", "iip3_dbm")}}
    print(f"linearity: {corner}: model S21 {record['s21_db']:.2f} dB, "
          f"P1dB {record['p1db_dbm']:.2f} dBm, IIP3 {record['iip3_dbm']:.2f} dBm", flush=True)
    return record


def corner_record(corner, report_only):
    """Transistors, then the model at the same corner and code."""
    kept = RECORD / f"transistors_{corner}.json"
    if report_only:
        if not kept.is_file():
            raise MeasurementError(f"no kept transistor run {kept}")
        record = json.loads(kept.read_text())
    else:
        ctx = ngspice.local_context(RECORD / corner, corner)
        record = transistor_record(ctx)
        kept.write_text(json.dumps(record, indent=1) + "\n")
    return record, model_record(corner, record["code"])


def tone_table(record):
    tones = record["two_tone"]
    lines = ["| Level per tone | Tone out (low, high) | IM3 out (low, high) "
             "| Gain at IM3 (low, high) | IIP3 (low, high) |",
             "|---|---|---|---|---|"]
    for tone in tones:
        lines.append(
            f"| {tone['p_tone_dbm']:.0f} dBm | {tone['tone_low_out_dbm']:.2f}, "
            f"{tone['tone_high_out_dbm']:.2f} dBm | {tone['im3_low_out_dbm']:.2f}, "
            f"{tone['im3_high_out_dbm']:.2f} dBm | {tone['im3_low_gain_db']:.2f}, "
            f"{tone['im3_high_gain_db']:.2f} dB | {tone['iip3_low_dbm']:.2f}, "
            f"{tone['iip3_high_dbm']:.2f} dBm |")
    slope = ((tones[1]["im3_low_out_dbm"] - tones[0]["im3_low_out_dbm"])
             / (tones[1]["p_tone_dbm"] - tones[0]["p_tone_dbm"]))
    lines += ["", f"The lower IM3 product grows {slope:.2f} dB for each dB of tone level "
              "between the two levels (3 for a clean third-order product).", ""]
    return lines


def sweep_table(record):
    lines = ["| Input (dBm) | Output (dBm) | Gain (dB) | Against the reference (dB) |",
             "|---|---|---|---|"]
    for point in record["cw"]:
        lines.append(f"| {point['p_in_dbm']:.2f} | {point['p_out_dbm']:.2f} | "
                     f"{point['gain_db']:.3f} | {point['gain_db'] - record['reference_db']:+.3f} |")
    return lines + [""]


def write_document(records, models):
    corners = [record["corner"] for record in records]
    lines = [
        "# Linearity record", "",
        f"Generated by `{COMMAND}` (`make linearity`). Do not edit, run it again.", "",
        f"The transistor figures come from ngspice transients of the {ngspice.netlist_description()} at "
        + " and ".join(corners) + ", each at the trim code that the trim chose at that corner, "
        "in amplifier mode with a 50 ohm source and load. The model column comes from "
        "`lna.benches.model`, fitted at the same corner and run at the same code, so that its "
        "compression follows the code through the law fitted at codes 0 and 15.", "",
        "| Corner | Code | Figure | Transistors | Model | Specification |",
        "|---|---|---|---|---|---|",
    ]
    for record, model in zip(records, models):
        head = f"| {record['corner']} | {record['code']} "
        lines += [
            head + f"| S21 at {plan.F0 / 1e9:g} GHz (ac) | {record['ac_gain_db']:.2f} dB "
            f"| {model['s21_db']:.2f} dB | {least('s21')} |",
            head + f"| Input P1dB | {record['p1db_dbm']:.2f} dBm | {model['p1db_dbm']:.2f} dBm "
            f"| {least('p1db')} (stretch, model) |",
            head + f"| IIP3 | {record['iip3_dbm']:.2f} dBm | {model['iip3_dbm']:.2f} dBm "
            f"| {least('iip3')} (stretch, model) |",
        ]
    lines += ["", "The model's cubic coefficient, fitted at each corner:", "",
              "| Corner | a3 at code 0 (1/V^2) | a3 at code 15 (1/V^2) | a3_nom (1/V^2) "
              "| a3_exp | a3 at the code above (1/V^2) |",
              "|---|---|---|---|---|---|"]
    for record, model in zip(records, models):
        at_code = model["a3_nom"] * current_ratio(record["code"]) ** model["a3_exp"]
        lines.append(f"| {record['corner']} | {model['a3_fit']['0']:.2f} | "
                     f"{model['a3_fit']['15']:.2f} | {model['a3_nom']:.2f} | "
                     f"{model['a3_exp']:.3f} | {at_code:.2f} |")
    minutes = " and ".join(f"{record['run_minutes']:.0f} minutes at {record['corner']}"
                           for record in records)
    lines += [
        "", "## Method", "",
        f"The compression sweep steps a CW tone at {plan.F0 / 1e9:g} GHz from "
        f"{REFERENCE_DBM:g} dBm, the small-signal reference, through {COARSE_DBM[0]:g} to "
        f"{COARSE_DBM[-1]:g} dBm in 2 dB steps, then in {FINE_STEP_DB:g} dB steps across the "
        "1 dB point, which is interpolated linearly between the two levels around it. "
        f"Each level is a transient from the operating point with at most "
        f"{MAX_STEP_S * 1e12:g} ps steps, and the fundamental is fitted over whole cycles "
        f"from {CW_SETTLE_S * 1e9:g} to {(CW_SETTLE_S + CW_WINDOW_S) * 1e9:g} ns. "
        "Gain is the output amplitude over half the source EMF, taken against the reference "
        "run with the same step, so most of the step's own error cancels. The transistor runs "
        f"took {minutes}, one ngspice process a corner.", "",
        f"The two-tone runs put tones at {(plan.F0 - plan.TONE_OFFSET) / 1e9:g} and "
        f"{(plan.F0 + plan.TONE_OFFSET) / 1e9:g} GHz, each at the level below, and fit every "
        "tone, IM3 and IM5 frequency over one period of the tone spacing "
        f"({1e9 / plan.TONE_OFFSET:g} ns) after {TONE_SETTLE_S * 1e9:g} ns. Each IM3 product "
        "is referred to the input with the small-signal gain at its own frequency (ac run in "
        "the same deck), and IIP3 is the tone level plus half its distance to that product. "
        "The lower of the two sides is reported, at the lower level.", "",
    ]
    for record in records:
        lines += [f"## Transistors at {record['corner']}, code {record['code']}", "",
                  f"The reference read {record['reference_db']:.3f} dB against "
                  f"{record['ac_gain_db']:.3f} dB from the ac run of the same deck.", ""]
        lines += tone_table(record) + sweep_table(record)
    lines += ["![Output power and gain against input power](img/compression.png)", ""]
    DOCUMENT.write_text("\n".join(lines))
    print(f"linearity: wrote {DOCUMENT}", flush=True)


def plot(records, models):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(records), 2, figsize=(9, 3.2 * len(records)), dpi=80,
                                squeeze=False)
    for (left, right), record, model in zip(axes, records, models):
        points = record["cw"]
        p_in = np.array([p["p_in_dbm"] for p in points])
        label = f"{record['corner']}, code {record['code']}"
        left.plot(p_in, [p["p_out_dbm"] for p in points], "o-", markersize=3,
                  label="transistors")
        left.plot(p_in, p_in + record["reference_db"], "k:", label="small-signal gain")
        right.plot(p_in, [p["gain_db"] for p in points], "o-", markersize=3,
                   label="transistors")
        right.axhline(record["reference_db"] - 1, color="k", linestyle=":", linewidth=1)
        right.axvline(record["p1db_dbm"], color="C0", linestyle="--", linewidth=1,
                      label=f"P1dB {record['p1db_dbm']:.1f} dBm")
        model_in = [p["p_in_dbm"] for p in model["curve"]]
        left.plot(model_in, [p["p_out_dbm"] for p in model["curve"]], "x", markersize=4,
                  color="C1", label="model")
        right.plot(model_in, [p["gain_db"] for p in model["curve"]], "x", markersize=4,
                   color="C1", label="model")
        right.axvline(model["p1db_dbm"], color="C1", linestyle="--", linewidth=1,
                      label=f"model P1dB {model['p1db_dbm']:.1f} dBm")
        left.set_title(label, fontsize=9)
        right.set_title(label, fontsize=9)
        left.set_xlabel("input power (dBm)")
        left.set_ylabel("output power (dBm)")
        right.set_xlabel("input power (dBm)")
        right.set_ylabel("gain (dB)")
        left.grid(True, alpha=0.3)
        right.grid(True, alpha=0.3)
        right.legend(fontsize=8, loc="lower left")
        left.legend(fontsize=8, loc="upper left")
    figure.suptitle("Compression, extracted core and DAC against the model; "
                    "generated by make linearity", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"linearity: wrote {PLOT}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--report-only", action="store_true",
                        help="write the record from the last kept transistor runs")
    args = parser.parse_args(argv)

    # extract once, then one corner a thread
    RECORD.mkdir(parents=True, exist_ok=True)
    ngspice.extracted_cells()
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = list(pool.map(lambda corner: corner_record(corner, args.report_only),
                                CORNERS))
    records = [record for record, _ in results]
    models = [model for _, model in results]
    write_document(records, models)
    plot(records, models)
    return 0


if __name__ == "__main__":
    sys.exit(main())
