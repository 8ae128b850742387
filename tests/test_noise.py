import math
import shutil
import subprocess

import numpy as np
import pytest

from lna import rf
from lna.rf import MeasurementError

K = 1.380649e-23


def density(factor, rs=50.0):
    return math.sqrt(4 * K * 290 * rs * factor)


def test_noise_figure_known_factor():
    nf = rf.noise_figure_db([density(10 ** 0.5)])
    assert nf[0] == pytest.approx(5.0, abs=1e-9)


def test_noise_figure_is_referred_to_290_kelvin():
    # a 5 dB amplifier read against a 358 K source would show about 4.1 dB
    nf = rf.noise_figure_db([density(10 ** 0.5)])
    wrong = rf.noise_figure_db([density(10 ** 0.5)], source_temp=358.15)
    assert nf[0] == pytest.approx(5.0, abs=1e-9)
    assert wrong[0] == pytest.approx(5.0 - 10 * math.log10(358.15 / 290), abs=1e-9)


def test_source_dtemp_puts_source_at_290_kelvin():
    assert rf.source_dtemp(85) == pytest.approx(-68.15)
    assert rf.source_dtemp(-20) == pytest.approx(36.85)
    assert 85 + 273.15 + rf.source_dtemp(85) == pytest.approx(290.0)


@pytest.mark.parametrize("bad", [[], [float("nan")], [0.0], [-1e-9]])
def test_bad_noise_density_fails(bad):
    with pytest.raises(MeasurementError):
        rf.noise_figure_db(bad)


DECK = """series resistor at 85 C
.temp 85
vsrc src 0 dc 0 ac 1
rs src in 50 dtemp={dtemp}
rser in out 50
rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 3 2.40e9 2.48e9
setplot noise1
print inoise_spectrum
.endc
.end
"""


def test_series_resistor_at_358_kelvin_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "series.sp"
    deck.write_text(DECK.format(dtemp=rf.source_dtemp(85)))
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, check=True).stdout
    values = [float(line.split()[2]) for line in output.splitlines()
              if line[:1].isdigit() and len(line.split()) == 3]
    assert len(values) == 3
    nf = rf.noise_figure_db(values)
    # F = 1 + R T / (Rs T0) with the series resistor at 358.15 K
    expected = 10 * math.log10(1 + 358.15 / 290)
    assert np.allclose(nf, expected, atol=0.01)
