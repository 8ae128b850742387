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


def test_variant_shorts_the_middle_inductor_and_drops_the_mims():
    text = study.variant(TOP, (0.0, 0.0), 6.0, 3.5, 0.0, 13.25, iref_extra=1e-6)
    assert "vlm_short d1 s2 0" in text
    assert "xlm " not in text
    assert "xlg rf_ac g1 ind_q10 l=6.0000n" in text
    assert "xls s1 VSS ind_q10 l=3.5000n" in text
    assert "* xcmid left out" in text
    assert "xcmatch" not in text
    assert "xc1 d2 RFOUT sky130_fd_pr__cap_mim_m3_1 w=13.25 l=13.25" in text
    assert "iref_study iref 0 dc 1e-06" in text


def test_variant_adds_the_l_match_to_a_middle_inductor_alone():
    text = study.variant(TOP, (10.5, 0.0), 4.5, 2.5, 8.0, 14.0)
    assert "xlm d1 s2 ind_q10 l=10.5000n" in text
    assert "* xcmid left out" in text
    assert "xlg rf_ac g1 ind_q10 l=4.5000n\nxcmatch rf_ac VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8" in text
    assert "iref_study" not in text


def test_variant_splits_the_tank():
    text = study.variant(TOP, (8.5, 10.0), 4.5, 2.5, 0.0, 14.0)
    assert "xlm d1 s2 ind_q10 l=8.5000n\nxcmid d1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text
    assert text.count("xcmid ") == 1


def test_variant_of_a_top_level_without_the_lines_fails():
    with pytest.raises(SimulationError):
        study.variant(TOP.replace("xlm ", "xmiddle "), (10.0, 8.5), 4.5, 2.5, 8.0, 14.0)
    with pytest.raises(SimulationError):
        study.variant(TOP.replace("xc1 ", "xcout "), (10.0, 8.5), 4.5, 2.5, 8.0, 14.0)
    with pytest.raises(SimulationError):
        study.variant(TOP.replace("w=8.5 l=8.5", "w=8.5 l=9"), (10.0, 8.5), 4.5, 2.5, 0.0, 14.0)
