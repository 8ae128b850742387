"""Gain estimate from the detector's on-off difference."""

import json
import math
from pathlib import Path

from .plan import P_TEST_DBM
from .rf import MeasurementError

CALIBRATION = Path(__file__).resolve().parent / "calibration.json"


def gain_estimate_db(delta_v, c, p_in_dbm=P_TEST_DBM):
    """G = 10 log10(dV / c) - P_in, with c in volts per milliwatt of output power."""
    for name, value in (("delta_v", delta_v), ("c", c), ("p_in_dbm", p_in_dbm)):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a number")
    if delta_v <= 0:
        raise MeasurementError(f"detector difference {delta_v:g} V is not positive")
    if c <= 0:
        raise MeasurementError(f"calibration constant {c:g} is not positive")
    return 10 * math.log10(delta_v / c) - p_in_dbm


def calibration_constant(delta_v, s21_db, p_in_dbm=P_TEST_DBM):
    """c such that the estimate equals S21 at the calibration run."""
    if delta_v is None or not math.isfinite(delta_v) or delta_v <= 0:
        raise MeasurementError(f"detector difference {delta_v!r} is not positive")
    if s21_db is None or not math.isfinite(s21_db):
        raise MeasurementError(f"S21 {s21_db!r} is not a number")
    return delta_v / 10 ** ((s21_db + p_in_dbm) / 10)


def conversion_error_db(delta_v, amplitude_v, c, load_ohm=50.0):
    """The detector's error in dB at a known sine amplitude on its 50 ohm node."""
    for name, value in (("delta_v", delta_v), ("amplitude_v", amplitude_v), ("c", c)):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a number")
    if amplitude_v <= 0:
        raise MeasurementError(f"amplitude {amplitude_v:g} V is not positive")
    return gain_estimate_db(delta_v, c, p_in_dbm=0.0) - 10 * math.log10(
        rfout_power_mw(amplitude_v, load_ohm))


def rfout_power_mw(amplitude_v, load_ohm=50.0):
    return amplitude_v ** 2 / (2 * load_ohm) * 1e3


def load_detector_constant(path=CALIBRATION):
    """The detector's own constant at the calibration: its step over the power of the
    sine that the transient put on RFOUT, in V/mW; S21 and the transient gain play no part."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no calibration file {path}: run make calibrate")
    try:
        data = json.loads(path.read_text())
        delta_v = float(data["delta_v"])
        amplitude_v = float(data["rfout_amplitude_v"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled calibration ({error})") from None
    for name, value in (("delta_v", delta_v), ("rfout_amplitude_v", amplitude_v)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: {name} {value} is not positive")
    return delta_v / rfout_power_mw(amplitude_v)


def load_calibration(path=CALIBRATION):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no calibration file {path}: run make calibrate")
    try:
        data = json.loads(path.read_text())
        c = float(data["c_v_per_mw"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled calibration ({error})") from None
    if not math.isfinite(c) or c <= 0:
        raise MeasurementError(f"{path}: calibration constant {c} is not positive")
    return c
