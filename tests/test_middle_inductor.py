import pytest

from lna import middle_inductor as study
from lna.ngspice import SimulationError

TOP = study.TOP.read_text()


@pytest.mark.parametrize("order", [1, -1])
def test_rank_puts_matched_points_first_by_s21(order):
    # (S11, S22, S21, point): two matched points and two unmatched, in both orders
    candidates = [(-20.0, -10.0, 14.0, "a"), (-16.0, -10.0, 15.0, "b"),
                  (-9.0, -10.0, 17.0, "c"), (-12.0, -10.0, 16.0, "d")][::order]
    assert [c[3] for c in study.rank(candidates)] == ["b", "a", "d", "c"]


def test_variant_shorts_the_middle_inductor_and_drops_the_mim():
    text = study.variant(TOP, 0.0, 6.0, 3.5, 0.0, 13.25, iref_extra=1e-6)
    assert "vlm_short d1 s2 0" in text
    assert "xlm " not in text
    assert "xlg rf_ac g1 ind_q10 l=6.0000n" in text
    assert "xls s1 VSS ind_q10 l=3.5000n" in text
    assert "* xcmatch left out" in text
    assert "xc1 d2 RFOUT sky130_fd_pr__cap_mim_m3_1 w=13.25 l=13.25" in text
    assert "iref_study iref 0 dc 1e-06" in text


def test_variant_keeps_a_middle_inductor():
    text = study.variant(TOP, 10.5, 4.5, 2.5, 8.0, 14.0)
    assert "xlm d1 s2 ind_q10 l=10.5000n" in text
    assert "xcmatch rf_ac VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8" in text
    assert "iref_study" not in text


def test_variant_of_a_top_level_without_the_lines_fails():
    with pytest.raises(SimulationError):
        study.variant(TOP.replace("xlm ", "xmiddle "), 10.0, 4.5, 2.5, 8.0, 14.0)
