import pytest

from model import trim


def test_ideal_means_give_no_error():
    figures = trim.untrimmed_figures(-0.5, 0.5)
    assert figures["mean_err_pct_fs"] == pytest.approx(0.0)
    assert figures["offset_pct_fs"] == pytest.approx(0.0)
    assert figures["gain_err_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("low, high, worst", [(-0.47, 0.51, 3.0), (-0.51, 0.47, 3.0)])
def test_worst_point_is_taken_in_either_order(low, high, worst):
    assert trim.untrimmed_figures(low, high)["mean_err_pct_fs"] == pytest.approx(worst)


def test_offset_and_gain_keep_their_signs():
    shifted = trim.untrimmed_figures(-0.45, 0.55)
    assert shifted["offset_pct_fs"] == pytest.approx(5.0)
    assert shifted["gain_err_pct"] == pytest.approx(0.0)
    stretched = trim.untrimmed_figures(-0.6, 0.6)
    assert stretched["gain_err_pct"] == pytest.approx(20.0)
    shrunk = trim.untrimmed_figures(-0.3, 0.3)
    assert shrunk["gain_err_pct"] == pytest.approx(-40.0)


def test_deck_sets_the_capacitance_and_inlines_the_harness(tmp_path):
    text = trim.deck_text("2.0p", "/models/header.spice", "/cells/netlist.spice")
    assert ".param cx=2.0p" in text
    assert ".param cx=1.5p" not in text
    assert "$ROOT" not in text
    assert text.index(".include /models/header.spice") < text.index("xdut ")
    assert "csensor plate sense {cx}" in text


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() != 0
