import pytest

from lna.trim import TrimError, trim

TARGET = 100e-6


def dac(step=4e-6, start=70e-6, errors=None):
    errors = errors or {}
    return lambda code: start + step * code + errors.get(code, 0.0)


def test_monotonic_dac_lands_on_nearest_code():
    # 70 uA + 4 uA x code: 100 uA lies between codes 7 (98) and 8 (102)
    result = trim(dac(start=70.5e-6), TARGET)
    assert result.code == 7
    assert result.reading == pytest.approx(98.5e-6)


def test_scaled_dac_lands_lower():
    result = trim(dac(start=80e-6), TARGET)
    assert result.code == 5


def test_non_monotonic_dac_finds_the_true_nearest():
    # a major-carry glitch: code 8 reads below code 7, code 9 nearest the target
    readings = {code: 70e-6 + 4e-6 * code for code in range(16)}
    readings[8] = 93e-6
    readings[7] = 97e-6
    readings[9] = 100.5e-6
    result = trim(readings.__getitem__, TARGET)
    assert result.code == 9


def test_every_code_is_read():
    seen = []
    trim(lambda code: seen.append(code) or 70e-6 + 4e-6 * code, TARGET)
    assert seen == list(range(16))


@pytest.mark.parametrize("target", [60e-6, 140e-6])
def test_target_outside_span_fails(target):
    with pytest.raises(TrimError, match="outside the span"):
        trim(dac(), target)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -5e-6, "garbled"])
def test_bad_reading_fails(bad):
    with pytest.raises(TrimError):
        trim(lambda code: bad if code == 11 else 70e-6 + 4e-6 * code, TARGET)


@pytest.mark.parametrize("target", [None, float("nan"), 0.0, -1e-6])
def test_bad_target_fails(target):
    with pytest.raises(TrimError):
        trim(dac(), target)


def test_tie_goes_to_lower_code():
    # readings in microamperes, so that the tie is exact
    result = trim(lambda code: 70.0 + 4.0 * code, 100.0)
    assert result.code == 7
    assert result.reading == 98.0
