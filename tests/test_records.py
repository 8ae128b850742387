"""Record statistics, results table and linearity extraction."""

import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lna import linearity, mismatch, model, plan, results, transient
from lna.rf import MeasurementError

R = 50.0


def power_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * R) / 1e-3)


# mismatch statistics

def test_statistics_of_a_known_sample():
    print("statistics: four currents against 2.2 to 2.8 mA")
    stats = mismatch.statistics([2.3, 2.5, 2.7, 2.9], 2.2, 2.8)
    sigma = math.sqrt(0.2 / 3)
    assert stats["count"] == 4
    assert stats["mean"] == pytest.approx(2.6)
    assert stats["sigma"] == pytest.approx(sigma)
    assert stats["minus_3sigma"] == pytest.approx(2.6 - 3 * sigma)
    assert stats["plus_3sigma"] == pytest.approx(2.6 + 3 * sigma)
    assert (stats["below"], stats["above"]) == (0, 1)


@pytest.mark.parametrize("values", [[2.1, 2.5, 2.6, 2.95], [2.95, 2.6, 2.5, 2.1]])
def test_statistics_extremes_in_both_orders(values):
    print(f"statistics: extremes of {values}")
    stats = mismatch.statistics(values, 2.2, 2.8)
    assert (stats["lowest"], stats["highest"]) == (2.1, 2.95)
    assert (stats["below"], stats["above"]) == (1, 1)


@pytest.mark.parametrize("values", [[2.5], [2.5, float("nan")], []])
def test_statistics_refuse_too_few_or_garbled_values(values):
    with pytest.raises(ValueError):
        mismatch.statistics(values, 2.2, 2.8)


def test_code_histogram():
    print("histogram: codes 6, 7, 7 and 15")
    counts = mismatch.code_histogram([6, 7, 7.0, 15])
    assert counts[6] == 1 and counts[7] == 2 and counts[15] == 1 and sum(counts) == 4
    with pytest.raises(ValueError):
        mismatch.code_histogram([16])
    with pytest.raises(ValueError):
        mismatch.code_histogram([7.5])


# results table

def table(folder):
    return results.rows(folder, folder / "limits.toml", folder / "config.toml")


def test_results_table_from_a_small_report(results_run):
    print("results: table of the small report")
    lines = table(results_run)
    assert "verdict OPEN" in lines[0] and "extracted lna_core" in lines[0]
    s21 = next(line for line in lines if line.startswith("| S21"))
    cells = [cell.strip() for cell in s21.split("|")[1:-1]]
    assert cells == ["S21 at 2.44 GHz, after trim", "at least 10 dB", "14.19 dB", "ss_hot",
                     "15.09 dB", "rf bench, `rf.s21_db`"]
    current = next(line for line in lines if line.startswith("| Core current"))
    assert "2.2 to 2.8 mA" in current and "ff_cold sample 2" in current
    assert "2.299 to 2.636 over 4 samples" in current
    assert "2.496 to 2.51 mA (2 samples)" in current
    pending = next(line for line in lines if line.startswith("| Model S21"))
    assert "not measured" in pending and "the model bench is not built yet" in pending
    assert "| |" not in "\n".join(lines)


def test_results_table_adds_the_project_rows(results_run):
    print("results: a row of the configuration after the locked rows")
    folder = results_run
    config = folder / "config.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "s21"\nfigure = "rf.s21_db"\n'
                      'min = 10\nunit = "dB"\nabout = "S21 again"\n')
    lines = table(folder)
    own = [line for line in lines if "(the project's own row)" in line]
    assert len(own) == 4 and own[-1].startswith("| S21 again") and "14.19 dB" in own[-1]
    assert lines.index(own[-1]) == len(lines) - 1
    assert "| Supply current with EN low (the project's own row) | at most 1 uA | 0.6 uA" \
        in own[0]


def test_results_table_fails_on_a_missing_tt_value(results_run):
    folder = results_run
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("s21,tt,")) + "\n")
    with pytest.raises(results.ResultsError, match="no value at tt"):
        table(folder)


def test_results_table_fails_on_a_missing_figure(results_run):
    folder = results_run
    report = json.loads((folder / "report.json").read_text())
    del report["figures"]["spec.s21"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(results.ResultsError, match="no figure"):
        table(folder)


def test_results_table_fails_on_a_row_missing_from_the_report(results_run):
    folder = results_run
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["spec"]["notes"] = []
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(results.ResultsError, match="row p1db is not in the report"):
        table(folder)


def test_results_table_fails_without_a_report(results_run):
    folder = results_run
    (folder / "report.json").unlink()
    with pytest.raises(results.ResultsError, match="report.json"):
        table(folder)


def test_results_table_fails_on_a_schematic_netlist(results_run):
    folder = results_run
    (folder / "netlists" / "lna_core.spice").write_text("* lna_core\n")
    with pytest.raises(results.ResultsError, match="not an extracted netlist"):
        table(folder)


def test_results_go_between_the_markers(tmp_path):
    print("results: replace the lines between the markers")
    target = tmp_path / "page.md"
    target.write_text(f"# Page\n\n{results.BEGIN}\nold table\n{results.END}\n\nAfter.\n")
    results.replace_between(target, ["| new |"])
    assert target.read_text() == f"# Page\n\n{results.BEGIN}\n| new |\n{results.END}\n\nAfter.\n"
    target.write_text("# Page without markers\n")
    with pytest.raises(results.ResultsError, match="marker"):
        results.replace_between(target, ["| new |"])


# linearity extraction against a cubic y = a1 x + a3 x^3

A1 = 10 ** (15 / 20)
A3 = -A1 * (1 - 10 ** (-1 / 20)) / (0.75 * 2 * R * 1e-3 * 10 ** (-20 / 10))
P1DB_DBM = -20.0
IIP3_DBM = power_dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
F0 = plan.F0
SPACING = plan.TONE_OFFSET


def cubic(x):
    return A1 * x + A3 * x ** 3


def test_cubic_constants():
    print(f"cubic: P1dB {P1DB_DBM} dBm, IIP3 {IIP3_DBM:.3f} dBm by hand")
    assert IIP3_DBM - P1DB_DBM == pytest.approx(9.636, abs=1e-3)


def test_p1db_of_a_cubic():
    print("linearity: P1dB of a cubic from sampled CW records")
    time = np.arange(0, 4e-9, 1e-12)
    levels = np.concatenate([[linearity.REFERENCE_DBM], np.arange(-30, -22, 2.0),
                             np.arange(-21, -18.9, 0.25)])
    gains = []
    for level in levels:
        emf = transient.emf_amplitude(level)
        output = cubic(emf / 2 * np.sin(2 * math.pi * F0 * time))
        gains.append(transient.gain_db(transient.sine_amplitude(time, output, F0), emf))
    reference = gains[0]
    assert reference == pytest.approx(15.0, abs=0.002)
    assert model.compression_point(levels, gains, reference) == pytest.approx(P1DB_DBM, abs=0.02)

    # levels in reverse order give the same point
    assert model.compression_point(levels[::-1], gains[::-1], reference) == pytest.approx(P1DB_DBM, abs=0.02)


def test_p1db_needs_a_crossing():
    with pytest.raises(MeasurementError, match="not 1 dB compressed"):
        model.compression_point([-40, -30], [15.0, 14.5], 15.0)
    with pytest.raises(MeasurementError, match="already"):
        model.compression_point([-40, -30], [13.0, 12.0], 15.0)
    with pytest.raises(MeasurementError):
        model.compression_point([-40, -30], [15.0, float("nan")], 15.0)


def test_iip3_of_a_cubic():
    print("linearity: IIP3 of a cubic from a sampled two-tone record")
    low, high = F0 - SPACING, F0 + SPACING
    frequencies = [low, high, 2 * low - high, 2 * high - low,
                   3 * low - 2 * high, 3 * high - 2 * low]
    time = np.arange(0, 1 / SPACING, 2e-12)
    tone_dbm = -40.0
    amplitude = transient.emf_amplitude(tone_dbm) / 2
    tones_in = np.sin(2 * math.pi * low * time) + np.sin(2 * math.pi * high * time)
    output = cubic(amplitude * tones_in)
    tones = linearity.tone_amplitudes(time, output + 0.3, frequencies)
    assert tones[2] == pytest.approx(0.75 * abs(A3) * amplitude ** 3, rel=1e-4)
    assert tones[3] == pytest.approx(tones[2], rel=1e-4)
    gain_db = 20 * math.log10(A1)
    result = model.iip3_side(tone_dbm, power_dbm(tones[2]), gain_db)
    assert result == pytest.approx(IIP3_DBM, abs=0.01)


def test_iip3_refers_im3_with_its_own_gain():
    print("linearity: IIP3 from tone, IM3 and the gain at the IM3 frequency")
    assert model.iip3_side(-30.0, -70.0, 15.0) == pytest.approx(-2.5)
    assert model.iip3_side(-30.0, -70.0, 14.0) == pytest.approx(-3.0)
    with pytest.raises(MeasurementError):
        model.iip3_side(-30.0, float("nan"), 15.0)
    with pytest.raises(MeasurementError, match="not below"):
        model.iip3_side(-30.0, -10.0, 15.0)


def test_tone_amplitudes_of_known_sines():
    time = np.arange(0, 100e-9, 5e-12)
    signal = (0.2 * np.sin(2 * math.pi * 2.43e9 * time + 0.4)
              + 0.001 * np.cos(2 * math.pi * 2.41e9 * time) + 0.05)
    amplitudes = linearity.tone_amplitudes(time, signal, [2.43e9, 2.41e9, 2.45e9])
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-6)
    assert amplitudes[1] == pytest.approx(0.001, rel=1e-4)
    assert amplitudes[2] < 1e-8
    with pytest.raises(MeasurementError):
        linearity.tone_amplitudes(time[:5], signal[:5], [2.43e9, 2.41e9])
    with pytest.raises(MeasurementError):
        linearity.tone_amplitudes(time[::-1], signal, [2.43e9])



# model parameters

MODEL_CASE = Path(__file__).parent / "cases" / "results_run"


def model_run(tmp_path, drop=None):
    """A copy of the report fixture with a model bench log at each of its corners."""
    run = tmp_path / "run"
    shutil.copytree(MODEL_CASE, run)
    limits = tomllib.loads((MODEL_CASE / "limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    names = [name for name, _, _ in results.MODEL_PARAMETERS if name != drop]
    for index, corner in enumerate(corners):
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = "".join(f"{name} = {index + 1}.5\n" for name in names)
        (folder / "command.log").write_text("model: fit\n" + lines)
    return run, corners


def test_model_parameters_table(tmp_path):
    print("results: model parameters at every corner of the fixture's limits")
    run, corners = model_run(tmp_path)
    lines = results.model_rows(run, MODEL_CASE / "limits.toml")
    assert lines[0].endswith(" | ".join(corners) + " |")
    assert len(lines) == 2 + len(results.MODEL_PARAMETERS)
    assert lines[2].startswith("| `rin` | ohm |")
    assert lines[2].endswith(" | ".join(f"{index + 1}.5" for index in range(len(corners))) + " |")


def test_model_parameters_missing_one_fails(tmp_path):
    print("results: a parameter the model bench did not print is an error")
    run, _ = model_run(tmp_path, drop="kdet")
    with pytest.raises(results.ResultsError, match="kdet"):
        results.model_rows(run, MODEL_CASE / "limits.toml")


# linearity document at three corners

def corner_records(corner, code, p1db):
    cw = [{"p_in_dbm": level, "p_out_dbm": level + 15.0, "gain_db": 15.0 - step}
          for level, step in ((-50.0, 0.0), (-20.0, 0.5), (p1db, 1.0), (p1db + 2, 2.0))]
    tone = {"p_tone_dbm": -36.0, "tone_low_out_dbm": -21.0, "tone_high_out_dbm": -21.0,
            "im3_low_out_dbm": -82.0, "im3_high_out_dbm": -81.0, "im3_low_gain_db": 15.0,
            "im3_high_gain_db": 15.0, "iip3_low_dbm": -5.5, "iip3_high_dbm": -6.0}
    louder = {**tone, "p_tone_dbm": -31.0, "im3_low_out_dbm": -67.0}
    record = {"corner": corner, "code": code, "reference_db": 15.0, "ac_gain_db": 15.0,
              "cw": cw, "p1db_dbm": p1db, "two_tone": [tone, louder], "iip3_dbm": -6.0,
              "run_minutes": 20.0}
    model_curve = [{"p_in_dbm": p["p_in_dbm"], "p_out_dbm": p["p_out_dbm"],
                    "gain_db": p["gain_db"]} for p in cw]
    fitted = {"curve": model_curve, "a3_nom": 68.0, "a3_exp": -0.5, "knee_nom": 40.0,
              "knee_slope": -100.0,
              "law": {str(code): {"a3": 68.0 * model.current_ratio(code) ** -0.5,
                                  "knee": 40.0 - 100.0 * (model.current_ratio(code) - 1)},
                      "15": {"a3": 68.0 * 1.3 ** -0.5, "knee": 10.0}},
              "s21_db": 14.9, "p1db_dbm": p1db - 0.5, "iip3_dbm": -6.5}
    return record, fitted


def test_linearity_document_holds_every_corner(tmp_path, monkeypatch):
    print("linearity: record of tt, ff_hot and ss_cold with the model's law")
    monkeypatch.setattr(linearity, "DOCUMENT", tmp_path / "linearity.md")
    monkeypatch.setattr(linearity, "PLOT", tmp_path / "compression.png")
    pairs = [corner_records("tt", 7, -15.6), corner_records("ff_hot", 8, -17.0),
             corner_records("ss_cold", 9, -16.0)]
    records, models = [p[0] for p in pairs], [p[1] for p in pairs]
    linearity.write_document(records, models, 31.0)
    linearity.plot(records, models)
    text = (tmp_path / "linearity.md").read_text()
    assert "at tt, ff_hot and ss_cold," in text
    assert "| ff_hot | 8 | Input P1dB | -17.00 dBm | -17.50 dBm | -0.50 dB |" in text
    assert "| tt | 7 | IIP3 | -6.00 dBm | -6.50 dBm | -0.50 dB |" in text
    # a3 at code 8 is 68 x 1.02^-0.5 and the knee 40 - 100 x 0.02 through the law
    assert f"| ff_hot | {68.0 * 1.02 ** -0.5:.2f} | 38.00 | {68.0 * 1.3 ** -0.5:.2f} | 10.00 |" in text
    assert "## Transistors at ss_cold, code 9" in text
    assert "31 minutes in all" in text
    assert (tmp_path / "compression.png").stat().st_size > 0


def test_linearity_report_without_a_kept_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "RECORD", tmp_path)
    with pytest.raises(MeasurementError, match="no kept transistor run"):
        linearity.run_corners(["ff_hot"], report_only=True)


def fake_runs(monkeypatch, tmp_path, fail=None):
    """Stand-ins for the ngspice runs that count how many run at once."""
    import threading
    import time

    lock = threading.Lock()
    state = {"running": 0, "most": 0, "order": []}

    def busy(name):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
            state["order"].append(name)
        time.sleep(0.02)
        with lock:
            state["running"] -= 1
        if name == fail:
            raise MeasurementError(f"{name} failed")

    def sweep(corner):
        busy(f"sweep {corner}")
        record, _ = corner_records(corner, 7, -20.0)
        return {key: value for key, value in record.items()
                if key not in ("two_tone", "iip3_dbm")}

    def tones(corner, code, level, index):
        busy(f"tones {corner} {level}")
        return {"p_tone_dbm": level, "iip3_dbm": -9.0 - index}, 1.0

    def fit(corner, code):
        busy(f"model {corner}")
        return corner_records(corner, code, -20.0)[1]

    monkeypatch.setattr(linearity, "RECORD", tmp_path)
    monkeypatch.setattr(linearity, "transistor_sweep", sweep)
    monkeypatch.setattr(linearity, "transistor_tones", tones)
    monkeypatch.setattr(linearity, "model_record", fit)
    return state


def test_linearity_runs_share_two_workers(tmp_path, monkeypatch):
    print("linearity: three corners on two workers, two-tone levels 20 and 15 dB below P1dB")
    state = fake_runs(monkeypatch, tmp_path)
    records, models = linearity.run_corners(["tt", "ff_hot", "ss_cold"], report_only=False)
    assert state["most"] == linearity.WORKERS == 2
    assert len(state["order"]) == 12
    assert [r["corner"] for r in records] == ["tt", "ff_hot", "ss_cold"]
    assert [t["p_tone_dbm"] for t in records[2]["two_tone"]] == [-40, -35]
    # IIP3 is the lower level's, and the two-tone minutes join the sweep's
    assert records[0]["iip3_dbm"] == -9.0
    assert records[0]["run_minutes"] == pytest.approx(22.0)
    assert json.loads((tmp_path / "transistors_ss_cold.json").read_text())["code"] == 7
    assert len(models) == 3


def test_linearity_failed_run_stops_the_record(tmp_path, monkeypatch):
    fake_runs(monkeypatch, tmp_path, fail="tones ff_hot -35")
    with pytest.raises(MeasurementError, match="failed"):
        linearity.run_corners(["tt", "ff_hot"], report_only=False)
    assert not (tmp_path / "transistors_ff_hot.json").exists()
