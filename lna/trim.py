"""Production trim of the bias code."""

import math
from dataclasses import dataclass

CODES = range(16)


class TrimError(ValueError):
    """A trim that cannot give a trustworthy code."""


@dataclass
class TrimResult:
    code: int
    reading: float
    readings: dict


def trim(measure, target, codes=CODES):
    """Step every code and keep the one whose reading lies nearest the target.

    The DAC is not assumed monotonic, so every code is read. A target outside
    the span of the readings, or a reading that is missing, negative or not a
    number, raises TrimError.
    """
    if target is None or not math.isfinite(target) or target <= 0:
        raise TrimError(f"target {target!r} is not a positive number")
    readings = {}
    for code in codes:
        value = measure(code)
        if value is None:
            raise TrimError(f"no reading at code {code}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"reading {value!r} at code {code} is not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"reading at code {code} is {value}")
        if value < 0:
            raise TrimError(f"reading at code {code} is negative ({value:g})")
        readings[code] = value
    if not readings:
        raise TrimError("no codes to step")
    low, high = min(readings.values()), max(readings.values())
    if not low <= target <= high:
        raise TrimError(f"target {target:g} lies outside the span {low:g} to {high:g}")
    code = min(readings, key=lambda c: (abs(readings[c] - target), c))
    return TrimResult(code=code, reading=readings[code], readings=readings)
