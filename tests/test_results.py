import json
import shutil

import pytest

from lna import results
from lna.benches import model as model_bench
from lna.results import ResultsError


@pytest.fixture
def run(results_run):
    return results_run


def figures(folder):
    return results.Figures(folder, folder / "limits.toml", folder / "config.toml")


def cells(lines, start):
    line = next(line for line in lines if line.startswith(f"| {start}"))
    return [cell.strip() for cell in line.split("|")[1:-1]]


def edit_log(path, name, value=None):
    """Drop a figure from a bench log, or print it again with another value."""
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith(f"{name} =")]
    if value is not None:
        lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")


# tables by mode

def test_mode_table_of_the_small_run(run):
    print("results: full-power and low-power columns of the small run")
    lines = results.mode_rows(figures(run))
    assert "verdict OPEN" in lines[0] and "extracted lna_core" in lines[0]
    assert cells(lines, "S21") == ["S21 at 2.44 GHz", "15.09 dB", "14.19 dB at ss_hot",
                                   "13.7 dB", "12.4 dB at ss_hot",
                                   "rf bench, `rf.s21_db`, `rf.lp_s21_db`"]
    assert cells(lines, "Noise")[2] == "3.9 dB at ss_hot"
    assert cells(lines, "S11")[4] == "-13.5 dB at ss_hot"
    assert cells(lines, "Rollett")[2:5] == ["2.9 at ff_cold", "2.2", "1.9 at ff_cold"]
    assert cells(lines, "Core")[1:5] == ["2.496 to 2.51 mA (2 samples)",
                                         "2.299 to 2.636 mA (4 samples)",
                                         "1.25 to 1.27 mA (2 samples)",
                                         "1.15 to 1.33 mA (4 samples)"]
    assert cells(lines, "Supply")[1:5] == ["6.3 mW", "6.6 mW at ff_cold", "2.7 mW",
                                           "2.9 mW at ff_cold"]
    assert "| |" not in "\n".join(lines)


@pytest.mark.parametrize("values", [[("tt", -0.5), ("ss_hot", -3.2), ("ff_cold", 2.1)],
                                    [("ff_cold", 2.1), ("ss_hot", -3.2), ("tt", -0.5)]])
def test_worst_in_either_order(values):
    print(f"results: worst of {values}")
    assert results.spread(values, "min", "dB") == "-3.2 dB at ss_hot"
    assert results.spread(values, "max", "dB") == "2.1 dB at ff_cold"
    assert results.spread(values, "abs", "nA") == "-3.2 nA at ss_hot"
    with pytest.raises(ResultsError, match="worst"):
        results.spread(values, "mean", "dB")


def test_power_down_table_takes_each_row_limit(run):
    print("results: power-down rows with the limits of the rows that judge them")
    lines = results.power_down_rows(figures(run))
    assert cells(lines, "Supply current with EN low")[1:4] == [
        "at most 1 uA (row power_down)", "0.2 uA", "0.6 uA at ss_hot"]
    assert cells(lines, "Wake-up")[1:4] == ["at most 2 us (row wake_up)", "1 us",
                                           "1.6 us at ss_hot"]
    assert cells(lines, "TEST current with EN low, TEST held at 0 V")[1:4] == [
        "reported", "-0.5 nA", "-12 nA at ff_cold"]
    assert cells(lines, "Gain at the wake-up time")[3] == "0.31 dB at ss_hot"


def test_model_low_power_table(run):
    print("results: the model's low-power error at every corner")
    lines = results.model_low_power_rows(figures(run))
    assert "at most 0.5 dB (row model_lp_s21)" in lines[0]
    assert cells(lines, "Model against")[1:5] == ["dB", "0.0122", "0.0185", "0.0266"]
    assert cells(lines, "Trimmed code")[2:5] == ["7", "8", "7"]


def test_model_low_power_table_needs_its_row(run):
    config = run / "config.toml"
    text = config.read_text()
    config.write_text(text[:text.index('[[spec]]\nname = "model_lp_s21"')])
    with pytest.raises(ResultsError, match="no row judges model.lp_s21_error_db"):
        results.model_low_power_rows(figures(run))


# BLE connection

def test_average_current_by_hand():
    print("results: 3.5 mA for 401 us in 7.5 ms and 0.2 uA otherwise")
    duty = 401 / 7500
    assert results.average_current(3.5, 0.2, 401, 7.5) == pytest.approx(
        3500 * duty + 0.2 * (1 - duty))
    assert results.average_current(3.5, 0.2, 401, 7.5) == pytest.approx(187.32, abs=0.01)
    # a longer interval dilutes the window and leaves the power-down current
    assert results.average_current(3.5, 0.2, 401, 4000) == pytest.approx(0.5509, abs=1e-4)
    with pytest.raises(ResultsError, match="does not fit"):
        results.average_current(3.5, 0.2, 8000, 7.5)
    for bad in (float("nan"), -1.0, None, "3.5"):
        with pytest.raises(ResultsError):
            results.average_current(bad, 0.2, 401, 7.5)


def test_ble_example_of_the_small_run(run):
    print("results: the BLE example from the small run's figures at tt")
    lines = results.ble_rows(figures(run))
    assert "1 Mb/s" in lines[0] and "328 us" in lines[0]
    assert cells(lines, "Core current during")[1:3] == ["2.503 mA (mean of 2 samples)",
                                                        "1.26 mA (mean of 2 samples)"]
    assert cells(lines, "Supply current during")[1:3] == ["3.5 mA", "1.5 mA"]
    assert cells(lines, "Window")[1] == "401 us"
    # 7.5 ms: 5.35 % of 2.503, 3.5, 1.26 and 1.5 mA, and 0.2 uA for the rest
    assert cells(lines, "7.5 ms") == ["7.5 ms", "5.35 %", "134 uA", "187 uA", "67.6 uA",
                                      "80.4 uA"]
    assert cells(lines, "4 s")[3] == "0.551 uA"
    assert "| |" not in "\n".join(lines)


def test_ble_example_needs_the_typical_supply(run):
    limits = run / "limits.toml"
    limits.write_text(limits.read_text().replace("vdd = 1.8\n", ""))
    with pytest.raises(ResultsError, match="supply for corner tt"):
        results.ble_rows(figures(run))


# missing or garbled figures

@pytest.mark.parametrize("table", [results.mode_rows, results.ble_rows])
def test_missing_low_power_figure_fails(run, table):
    edit_log(run / "spec" / "bias" / "tt_sample_2" / "command.log", "lp_core_ma")
    with pytest.raises(ResultsError, match="printed no lp_core_ma at tt sample 2"):
        table(figures(run))


@pytest.mark.parametrize("value", ["nan", "abc"])
def test_garbled_figure_fails(run, value):
    edit_log(run / "spec" / "rf" / "ss_hot" / "command.log", "lp_s21_db", value)
    with pytest.raises(ResultsError, match="lp_s21_db"):
        results.mode_rows(figures(run))


def test_bench_missing_at_a_corner_fails(run):
    shutil.rmtree(run / "spec" / "whole" / "ff_cold")
    with pytest.raises(ResultsError, match="whole bench has no run at ff_cold"):
        results.power_down_rows(figures(run))


def test_bench_log_missing_fails(run):
    (run / "spec" / "model" / "ss_hot" / "command.log").unlink()
    with pytest.raises(ResultsError, match="no command.log or run.log"):
        results.model_low_power_rows(figures(run))


def test_bench_that_no_row_runs_fails(run):
    limits = run / "limits.toml"
    text = limits.read_text()
    start = text.index('[[spec]]\nname = "core_current"')
    limits.write_text(text[:start] + text[text.index("[[spec]]", start + 1):])
    with pytest.raises(ResultsError, match="no row of the configuration runs the bias bench"):
        results.mode_rows(figures(run))


def test_run_without_a_verdict_fails(run):
    report = json.loads((run / "report.json").read_text())
    del report["verdict"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(ResultsError, match="verdict"):
        figures(run)


# model card and writing

def test_model_card_holds_every_fitted_parameter(run):
    print("results: the tt model card")
    lines = results.model_card(run, run / "limits.toml")
    card = " ".join(lines)
    for name in model_bench.FITTED:
        assert f" {name}=" in card, name
    assert "gm_bend=-0.4025" in card
    assert lines[-2] == "n1 rfin rfout test 0 lna_model code=7 low_power=0"
    edit_log(run / "spec" / "model" / "tt" / "command.log", "gm_bend")
    with pytest.raises(ResultsError, match="printed no gm_bend at tt"):
        results.model_card(run, run / "limits.toml")


def test_sections_are_written_only_when_all_fit(tmp_path):
    print("results: two sections into one page, then one without its markers")
    first, second = results.markers("first"), results.markers("second")
    page = tmp_path / "page.md"
    original = f"# Page\n\n{first[0]}\nold\n{first[1]}\n\n{second[0]}\n{second[1]}\n"
    page.write_text(original)
    results.write_sections([(page, ["| a |"], *first), (page, ["| b |"], *second)])
    assert page.read_text() == (f"# Page\n\n{first[0]}\n| a |\n{first[1]}\n\n"
                                f"{second[0]}\n| b |\n{second[1]}\n")
    page.write_text(original)
    third = results.markers("third")
    with pytest.raises(ResultsError, match="marker"):
        results.write_sections([(page, ["| a |"], *first), (page, ["| c |"], *third)])
    assert page.read_text() == original


def test_every_section_of_the_datasheet_has_its_markers():
    text = results.DATASHEET.read_text().splitlines()
    for name in (results.MODES_SECTION, results.POWER_DOWN_SECTION,
                 results.MODEL_LOW_POWER_SECTION, results.BLE_SECTION,
                 results.MODEL_CARD_SECTION, "model parameters", "results table"):
        begin, end = results.markers(name)
        assert text.count(begin) == 1 and text.count(end) == 1, name
        assert text.index(begin) < text.index(end), name
