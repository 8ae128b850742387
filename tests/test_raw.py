import numpy as np
import pytest

from lna import ngspice
from lna.ngspice import SimulationError


def test_complete_raw(cases):
    plots = ngspice.read_raw(cases / "complete_raw.txt")
    vectors = plots[0]["vectors"]
    assert plots[0]["plotname"] == "SP Analysis"
    assert np.allclose(vectors["frequency"].real, [1e9, 2e9])
    assert vectors["v(out)"][0] == pytest.approx(0.5757575757575759 - 0.1j)


def test_truncated_raw_fails(cases, tmp_path):
    lines = (cases / "complete_raw.txt").read_text().splitlines()
    cut = tmp_path / "truncated.raw"
    cut.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(SimulationError, match="truncated"):
        ngspice.read_raw(cut)


def test_garbled_raw_fails(cases, tmp_path):
    text = (cases / "complete_raw.txt").read_text().replace("5.757575757575759e-01,-1", "x.75,-1")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text)
    with pytest.raises(SimulationError, match="unreadable"):
        ngspice.read_raw(garbled)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        ngspice.read_raw(tmp_path / "absent.raw")


def test_figures_parsed_and_errors_caught():
    figures = ngspice.parse_figures("s21_db = 13.2\nnoise junk\nk_min = nan\n")
    assert figures["s21_db"] == 13.2
    assert np.isnan(figures["k_min"])
    run = ngspice.Run(stdout="", figures=figures)
    with pytest.raises(SimulationError):
        run.figure("k_min")
    with pytest.raises(SimulationError):
        run.figure("nf_max_db")
    with pytest.raises(SimulationError):
        ngspice.check_output("Error: no such vector v(out)\n")
