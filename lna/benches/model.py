"""Model bench: Verilog-A model fitted at the corner, against the transistors"""

import math
import sys

import numpy as np

from .. import bench, model, ngspice, plan, rf, transient

OSDI = ngspice.ROOT / "build" / "lna.osdi"
DETECTOR_CODE = model.FIT_CODES[-1]
DETECTOR_LEVELS = ("low", "mid")
# The compression runs go to the same ngspice session as the detector's, first at
# the detector's code and then at the trimmed code.
COMPRESSION_RUNS = ("first", "second")
COMPRESSION_LEVELS = ("first", "second", "third")
P1DB_SPAN_DB = 2.0
P1DB_STEP_DB = 0.2
# two tones 20 dB below the 1 dB point, as make linearity runs the transistors
TONE_BACKOFF_DB = 20.0
FITTED = ("rin", "gm_nom", "gm_exp", "gm_bend", "a3_nom", "a3_exp", "knee_nom", "knee_slope",
          "rt", "lt", "ct", "c1", "c2", "rdc", "voff", "kdet", "rdet", "cdet")


# sweep start when no compression law was fitted
UNCOMPRESSED_START_DBM = -20.0


def log(text):
    print(f"model: {text}", file=sys.stderr)


def code_list(codes):
    """A list of trim codes as a deck's control block reads it."""
    for code in codes:
        bench.bits(code)
    return "( " + " ".join(str(int(code)) for code in codes) + " )"


def transistor_sp(ctx, name, codes, low_power_codes=()):
    """Transistor S-parameters around the band in amplifier mode, in one ngspice run:
    each code at full power, then each of low_power_codes in low-power mode.

    Returns a dict from (code, low_power) to the network.
    """
    paths = {(int(code), False): ctx.workdir / f"model_sp_{int(code)}.s2p" for code in codes}
    paths.update({(int(code), True): ctx.workdir / f"model_sp_lp_{int(code)}.s2p"
                  for code in low_power_codes})
    if not paths:
        raise model.ModelError("no codes to sweep")
    for path in paths.values():
        path.unlink(missing_ok=True)
    ngspice.run(ctx, name, ngspice.load_deck(ctx, "model_sp", codes=code_list(codes),
                                             low_power_codes=code_list(low_power_codes)))
    return {key: rf.read_touchstone(path) for key, path in paths.items()}


def carrier_index(network):
    index = int(abs(network.f - plan.F0).argmin())
    if abs(network.f[index] - plan.F0) > 1.0:
        raise model.ModelError(f"no point on {plan.F0:g} Hz in the S-parameter sweep")
    return index


def carrier_s21_db(network):
    """|S21| at 2.44 GHz in dB."""
    magnitude = abs(complex(network.s[carrier_index(network), 1, 0]))
    if not magnitude > 0:
        raise model.ModelError("S21 on the carrier is zero or not a number")
    return 20 * math.log10(magnitude)


def level_amplitudes(time, value, stops, windows):
    """RFOUT amplitude at each step of a stepped CW run, over the window that ends each step."""
    time = np.real(np.asarray(time, dtype=complex))
    value = np.real(np.asarray(value, dtype=complex))
    if time.size == 0 or time.size != value.size:
        raise model.ModelError("the stepped run is empty or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise model.ModelError("the stepped run holds values that are not numbers")
    amplitudes = []
    for stop, window in zip(stops, windows):
        if time[-1] < stop - 1e-13:
            raise model.ModelError(f"the stepped run ends before {stop:g} s")
        inside = (time >= stop - window - 1e-13) & (time <= stop + 1e-13)
        amplitudes.append(transient.sine_amplitude(time[inside], value[inside], plan.F0))
    return amplitudes


def transistor_cw(ctx, code):
    """TEST off, TEST's output impedance and two CW levels in detector test mode, then
    the stepped compression levels in amplifier mode at the detector's code and at
    code, in one ngspice session."""
    raws = [f"model_cw_{level}.raw" for level in DETECTOR_LEVELS]
    raws += [f"model_cw_{run}.raw" for run in COMPRESSION_RUNS]
    for name in raws:
        (ctx.workdir / name).unlink(missing_ok=True)
    run = ngspice.run(ctx, "model_cw", ngspice.load_deck(
        ctx, "model_cw", code=DETECTOR_CODE, second_code=code))
    result = {"test_off_v": run.figure("test_off_v"),
              "z_test": complex(run.figure("z_test_re"), run.figure("z_test_im")),
              "probe_frequency": run.figure("probe_frequency_hz")}

    # detector levels
    for level in DETECTOR_LEVELS:
        vectors = ngspice.read_raw(ctx.workdir / f"model_cw_{level}.raw")[0]["vectors"]
        result[f"rfout_{level}_v"] = transient.sine_amplitude(vectors["time"],
                                                               vectors["v(rfout)"], plan.F0)
        result[f"test_{level}_v"] = transient.cycle_average(vectors["time"],
                                                            vectors["v(test)"], plan.F0)

    # compression levels at both codes
    emf = [run.figure(f"emf_{level}_v") for level in COMPRESSION_LEVELS]
    stops = [run.figure(f"{level}_stop_s") for level in COMPRESSION_LEVELS]
    windows = [run.figure("first_window_s")] + [run.figure("level_window_s")] * 2
    result["compression"] = {}
    for name, run_code in zip(COMPRESSION_RUNS, (DETECTOR_CODE, code)):
        vectors = ngspice.read_raw(ctx.workdir / f"model_cw_{name}.raw")[0]["vectors"]
        out = level_amplitudes(vectors["time"], vectors["v(rfout)"], stops, windows)
        result["compression"][run_code] = (emf, out)
    return result


def fit(ctx, trimmed):
    """Model parameters from block runs of the transistors at the context's corner,
    with the compression law fitted at the trimmed code and at the detector's code."""
    # S-parameters at the fit codes
    log("S-parameters at codes " + ", ".join(str(code) for code in model.FIT_CODES))
    swept = transistor_sp(ctx, "model_sp_fit", model.FIT_CODES)
    networks = {code: swept[code, False] for code in model.FIT_CODES}
    frequency = networks[model.FIT_CODES[0]].f
    index = carrier_index(networks[model.FIT_CODES[0]])
    for code, network in networks.items():
        if len(network.f) != len(frequency) or abs(network.f - frequency).max() > 1.0:
            raise model.ModelError(f"the sweep at code {code} has other frequencies")

    rin = model.input_resistance([n.s[index, 0, 0] for n in networks.values()])
    magnitudes = {code: abs(n.s[:, 1, 0]) for code, n in networks.items()}
    s22 = sum(n.s[index, 1, 1] for n in networks.values()) / len(networks)
    tank, shape_error = model.fit_tank(frequency, magnitudes, plan.F0, s22)
    gm_nom, gm_exp, gm_bend = model.fit_transconductance(
        {code: float(m[index]) for code, m in magnitudes.items()}, plan.F0, tank, rin)

    # detector at one fit code, compression at that code and the trimmed one
    log(f"detector at code {DETECTOR_CODE}, CW levels at codes {DETECTOR_CODE} and {trimmed}")
    cw = transistor_cw(ctx, trimmed)
    try:
        a3_nom, a3_exp, knee_nom, knee_slope, law = model.fit_compression(cw["compression"], rin)
        compression_error = None
    except model.ModelError as error:
        # Keep the small-signal figures: the gain law does not use the compression
        # law, so a circuit that stops compressing at one code still gets its S21
        # error judged.
        a3_nom, a3_exp, knee_nom, knee_slope, law = 0.0, 0.0, 10.0, 0.0, {}
        compression_error = str(error)
        log(f"no compression law: {error}; P1dB and IIP3 are not printed")
    kdet = model.fit_square_law([cw[f"rfout_{level}_v"] for level in DETECTOR_LEVELS],
                                [cw[f"test_{level}_v"] - cw["test_off_v"]
                                 for level in DETECTOR_LEVELS])
    rdet, cdet = model.fit_output(cw["z_test"], cw["probe_frequency"])

    parameters = {"rin": rin, "gm_nom": gm_nom, "gm_exp": gm_exp, "gm_bend": gm_bend,
                  "a3_nom": a3_nom, "a3_exp": a3_exp, "knee_nom": knee_nom,
                  "knee_slope": knee_slope, **tank,
                  "voff": cw["test_off_v"], "kdet": kdet, "rdet": rdet, "cdet": cdet}
    for name in FITTED:
        model.finite(parameters[name], name)
    parameters["shape_error_db"] = shape_error
    parameters["fit_law"] = law
    parameters["compression_error"] = compression_error
    parameters["fit_s21_db"] = {code: 20 * math.log10(m[index]) for code, m in magnitudes.items()}
    return parameters


def with_model(ctx):
    """Load the compiled model in the context's ngspice runs.

    The sign-off command loads it through its own start-up file; a local
    context gets an osdi line in its start-up file, as the sign-off writes.
    """
    if ctx.init_dir is None:
        return
    if not OSDI.is_file():
        raise ngspice.SimulationError(f"no compiled model {OSDI}: run make model")
    init = ctx.init_dir / ".spiceinit"
    text = init.read_text() if init.is_file() else ""
    line = f"osdi {OSDI}"
    if line not in text.splitlines():
        init.write_text(text + line + "\n")


def model_figures(ctx, parameters, code):
    """S21 at 2.44 GHz, input P1dB and IIP3 of the model at a trim code, with its CW sweep,
    and S21 at the fit's codes."""
    with_model(ctx)
    values = {name: float(parameters[name]) for name in FITTED}
    compressing = parameters.get("compression_error") is None
    if compressing:
        a3 = model.cubic_coefficient(values["a3_nom"], values["a3_exp"], code)
        knee = model.compression_knee(values["knee_nom"], values["knee_slope"], code)
        estimate = model.p1db_estimate(a3, knee, values["rin"])
    else:
        estimate = UNCOMPRESSED_START_DBM
    count = int(round(2 * P1DB_SPAN_DB / P1DB_STEP_DB)) + 1
    p_tone = estimate - TONE_BACKOFF_DB
    run = ngspice.run(ctx, f"model_va_{code}", ngspice.load_deck(
        ctx, "model_va", code=code, fit_codes=code_list(model.FIT_CODES),
        p_start=estimate - P1DB_SPAN_DB, p_step=P1DB_STEP_DB, p_count=count, p_tone=p_tone,
        **values))

    s21_fit = {c: run.figure(f"s21_fit_code{c}_db") for c in model.FIT_CODES}
    s21_low_power = run.figure("s21_low_power_db")
    if not compressing:
        return {"s21_db": run.figure("s21_db"), "s21_fit_db": s21_fit,
                "s21_low_power_db": s21_low_power, "curve": []}

    levels = [run.figure(f"level_{k}") for k in range(count)]
    amplitudes = [run.figure(f"amplitude_{k}") for k in range(count)]
    reference_emf = run.figure("reference_emf_v")
    reference_amplitude = run.figure("reference_amplitude_v")
    p1db = model.p1db(levels, [model.emf_from_dbm(p) for p in levels], amplitudes,
                      reference_emf, reference_amplitude)
    iip3 = model.iip3(run.figure("tone_level_dbm"),
                      [run.figure("im3_low_amplitude_v"), run.figure("im3_high_amplitude_v")],
                      [run.figure("gain_im3_low_db"), run.figure("gain_im3_high_db")])
    curve = [(model.dbm_from_emf(reference_emf), reference_amplitude), *zip(levels, amplitudes)]
    return {"s21_db": run.figure("s21_db"), "p1db_dbm": p1db, "iip3_dbm": iip3,
            "s21_fit_db": s21_fit, "s21_low_power_db": s21_low_power,
            "curve": [{"p_in_dbm": level, "amplitude_v": amplitude} for level, amplitude in curve]}


def transistor_s21_db(ctx, code):
    """Transistor S21 at 2.44 GHz at one code, at full power and in low-power mode."""
    swept = transistor_sp(ctx, f"model_sp_{code}", [code], [code])
    return carrier_s21_db(swept[code, False]), carrier_s21_db(swept[code, True])


def main():
    ctx = ngspice.context()
    log(f"trim at {ctx.corner}")
    code, _ = bench.trimmed_code(ctx, name="model_trim")
    if code in model.FIT_CODES:
        raise model.ModelError(f"the trim landed on code {code}, which the gain law uses")

    log(f"fit at {ctx.corner}")
    parameters = fit(ctx, code)

    # The low-power gain is a prediction: the fit saw full-power runs only.
    log(f"model and transistors at code {code}, full power and low-power mode")
    figures = model_figures(ctx, parameters, code)
    transistor, transistor_lp = transistor_s21_db(ctx, code)

    # The fit set gm to meet the transistors at its own codes, so the compiled model
    # misses them there only if it differs from the fit's equations. The same holds for
    # the equations' low-power S21.
    fit_codes = figures["s21_fit_db"]
    lp_equations = 20 * math.log10(abs(complex(model.s21(plan.F0, parameters, code,
                                                         low_power=True))))

    print(f"s21_error_db = {abs(figures['s21_db'] - transistor):.4f}")
    print(f"lp_s21_error_db = {abs(figures['s21_low_power_db'] - transistor_lp):.4f}")
    if parameters["compression_error"] is None:
        print(f"p1db_dbm = {figures['p1db_dbm']:.3f}")
        print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    else:
        log(f"P1dB and IIP3 left unmeasured: {parameters['compression_error']}")
    print(f"code = {code}")
    print(f"s21_model_db = {figures['s21_db']:.4f}")
    print(f"s21_transistor_db = {transistor:.4f}")
    print(f"lp_s21_model_db = {figures['s21_low_power_db']:.4f}")
    print(f"lp_s21_transistor_db = {transistor_lp:.4f}")
    for c in model.FIT_CODES:
        print(f"fit_error_code{c}_db = {abs(fit_codes[c] - parameters['fit_s21_db'][c]):.4f}")
    print(f"lp_equation_error_db = {abs(figures['s21_low_power_db'] - lp_equations):.4f}")
    print(f"shape_error_db = {parameters['shape_error_db']:.4f}")
    if parameters["compression_error"] is None:
        for c, (a3, knee) in sorted(parameters["fit_law"].items()):
            print(f"a3_code{c} = {a3:.6g}")
            print(f"knee_code{c} = {knee:.6g}")
    for name in FITTED:
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
