import json
import math

import pytest

from lna import detect
from lna.rf import MeasurementError


def test_estimate_with_known_difference_and_constant():
    # 12 mV for c = 0.1 V/mW: 10 log10(0.12) = -9.21 dBm out, -25 dBm in
    assert detect.gain_estimate_db(0.012, 0.1) == pytest.approx(
        10 * math.log10(0.12) + 25, abs=1e-9)
    assert detect.gain_estimate_db(0.012, 0.1) == pytest.approx(15.792, abs=1e-3)


def test_calibration_inverts_the_estimate():
    c = detect.calibration_constant(0.008, 13.0)
    assert detect.gain_estimate_db(0.008, c) == pytest.approx(13.0, abs=1e-9)
    # twice the difference is 3 dB more gain, not 6
    assert detect.gain_estimate_db(0.016, c) == pytest.approx(13.0 + 3.0103, abs=1e-3)


@pytest.mark.parametrize("delta_v, c", [(float("nan"), 0.1), (0.01, None), (0.0, 0.1),
                                        (-0.01, 0.1), (0.01, 0.0), (0.01, "0.1")])
def test_bad_inputs_fail(delta_v, c):
    with pytest.raises(MeasurementError):
        detect.gain_estimate_db(delta_v, c)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make calibrate"):
        detect.load_calibration(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{not json", json.dumps({"c": 1.0}),
                                  json.dumps({"c_v_per_mw": "nan"}),
                                  json.dumps({"c_v_per_mw": -1.0})])
def test_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        detect.load_calibration(path)


def test_calibration_file_reads(tmp_path):
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps({"c_v_per_mw": 0.25}))
    assert detect.load_calibration(path) == 0.25


def test_conversion_error_with_known_amplitude():
    # 100 mV on 50 ohm is 0.1 mW; 10 mV at c = 0.1 V/mW reads exactly that
    assert detect.conversion_error_db(0.010, 0.1, 0.1) == pytest.approx(0.0, abs=1e-9)
    # half the step reads 3.01 dB low
    assert detect.conversion_error_db(0.005, 0.1, 0.1) == pytest.approx(-3.0103, abs=1e-3)


@pytest.mark.parametrize("delta_v, amplitude_v", [(0.01, 0.0), (0.01, float("nan")),
                                                  (0.0, 0.1), (None, 0.1), (0.01, "0.1")])
def test_conversion_error_bad_inputs_fail(delta_v, amplitude_v):
    with pytest.raises(MeasurementError):
        detect.conversion_error_db(delta_v, amplitude_v, 0.1)


def test_block_bench_reads_its_deck_output(tmp_path, monkeypatch, capsys):
    from lna.benches import detector_block
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(detect, "load_detector_constant", lambda: 0.1)
    (tmp_path / "run.log").write_text("delta_mv = 5\nrfout_mv = 100\n")
    assert detector_block.main() == 0
    assert "gain_error_db = 3.0103" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "delta_mv = 5\n", "delta_mv = 5\nrfout_mv = nan\n"])
def test_block_bench_fails_on_missing_output(tmp_path, monkeypatch, text):
    from lna.benches import detector_block
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(detect, "load_detector_constant", lambda: 0.1)
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    if text and "nan" in text:
        with pytest.raises(MeasurementError):
            detector_block.main()
    else:
        assert detector_block.main() == 1


def test_detector_constant_from_the_calibration_run(tmp_path):
    # 8 mV for 100 mV on RFOUT (0.1 mW) is 0.08 V/mW, whatever S21 was
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps({"c_v_per_mw": 0.2, "delta_v": 0.008, "rfout_amplitude_v": 0.1,
                                "s21_db": 14.0}))
    assert detect.load_detector_constant(path) == pytest.approx(0.08, rel=1e-9)


@pytest.mark.parametrize("data", [{"delta_v": 0.008}, {"delta_v": 0.008, "rfout_amplitude_v": 0},
                                  {"delta_v": "x", "rfout_amplitude_v": 0.1}])
def test_detector_constant_garbled_fails(tmp_path, data):
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        detect.load_detector_constant(path)
