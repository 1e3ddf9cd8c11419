import math

import numpy as np
import pytest

from model import logic
from model import noise_plan as plan

GOOD_FIGURES = {
    "c_s_pf": 6.8,
    "c_trim_pf": 0.6,
    "c_unit_pf": 0.44,
    "c_mirror_pf": 5.3,
    "q_p2_ac": 600.0,
    "q_p2_low_ac": 300.0,
    "q_p2_low_code_ac": 150.0,
    "q_p1_ac": 220.0,
    "oa1_out_noise_uv": 340.0,
    "oa1_out_noise_p1_uv": 270.0,
}


def write_log(folder, lines):
    path = folder / "run.log"
    path.write_text("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n" + "\n".join(lines) + "\n")
    return str(path)


def good_lines():
    return [f"{name} = {value}" for name, value in GOOD_FIGURES.items()]


def test_sinc3_taps_of_the_logic():
    taps = plan.sinc3_taps(86)
    assert len(taps) == 256
    assert taps.sum() == 86 ** 3
    assert list(taps) == logic.TAP_WEIGHTS
    assert plan.white_weight(taps) == pytest.approx(0.0063957, rel=1e-4)


def test_weights_of_short_filters():
    # D = 2 gives taps 1 3 3 1: 20 / 64, and its first difference 1 2 0 -2 -1: 10 / 64
    taps = plan.sinc3_taps(2)
    assert list(taps) == [1, 3, 3, 1]
    assert plan.white_weight(taps) == pytest.approx(20 / 64)
    assert plan.shaped_weight(taps) == pytest.approx(10 / 64)


def test_ktc_of_one_picofarad_at_300_kelvin():
    charge = plan.ktc_charge(1e-12, 300 - 273.15)
    assert charge == pytest.approx(math.sqrt(1.380649e-23 * 300 * 1e-12), rel=1e-9)
    assert charge == pytest.approx(64.36e-18, rel=1e-3)
    assert charge / 1e-12 == pytest.approx(64.36e-6, rel=1e-3)
    assert plan.ktc_charge(2e-12, 26.85) == pytest.approx(math.sqrt(2) * charge)


@pytest.mark.parametrize("cx", [1.0e-12, 1.25e-12, 1.5e-12, 1.75e-12, 2.0e-12])
def test_quiet_loop_repeats_its_code(cx):
    taps = plan.sinc3_taps(86)
    codes = plan.conversions(cx, 0.0, 0.0, 0.0, 0.0, 0.0, 6, 1, taps)
    assert len(set(codes)) == 1
    assert codes[0] == round(32768 * (cx - 1.5e-12) / 1e-12)
    assert plan.code_rms_af(codes) == 0.0


def test_noise_spreads_the_code():
    taps = plan.sinc3_taps(86)
    codes = plan.conversions(1.37e-12, 200.0 / math.sqrt(plan.white_weight(taps)), 0.0, 0.0, 0.0, 0.0,
                             400, 3, taps)
    assert abs(np.mean(codes) - 32768 * (1.37 - 1.5)) < 3
    assert 150.0 < plan.code_rms_af(codes) < 260.0


def test_mirror_left_joined_leaks_its_share_of_the_common_mode():
    joined = plan.mirror_response(7e-12, 6e-12, 4e-12, False, 50)
    switched = plan.mirror_response(7e-12, 6e-12, 4e-12, True, 50)
    assert plan.tail_leak(joined) == pytest.approx(7 / (8 + 7 + 6), rel=1e-6)
    assert abs(plan.tail_leak(switched)) < 1e-9
    assert switched[-1] > 0.9 * switched[0]


def test_figures_read_from_a_log(tmp_path):
    path = write_log(tmp_path, ["Circuit: something", *good_lines(), "gain_db  =  7.851234e+01", "gain_db = 78.5123"])
    assert plan.read_figures(path, plan.NOISE_FIGURES) == GOOD_FIGURES
    assert plan.read_figures(path, ("gain_db",))["gain_db"] == pytest.approx(78.5123)
    assert plan.read_temperature(path) == 85.0


@pytest.mark.parametrize("line", ["q_p2_ac = ", "q_p2_ac = abc", "q_p2_ac = nan", "q_p2_ac = 1.2.3"])
def test_garbled_figure_fails(tmp_path, line):
    lines = [text for text in good_lines() if not text.startswith("q_p2_ac")] + [line]
    with pytest.raises(plan.PlanError):
        plan.read_figures(write_log(tmp_path, lines), plan.NOISE_FIGURES)


def test_missing_or_contradicting_figure_fails(tmp_path):
    missing = [text for text in good_lines() if not text.startswith("c_mirror_pf")]
    with pytest.raises(plan.PlanError):
        plan.read_figures(write_log(tmp_path, missing), plan.NOISE_FIGURES)
    with pytest.raises(plan.PlanError):
        plan.read_figures(write_log(tmp_path, good_lines() + ["q_p1_ac = 300"]), plan.NOISE_FIGURES)
    with pytest.raises(plan.PlanError):
        plan.read_figures(str(tmp_path / "absent.log"), plan.NOISE_FIGURES)


def test_command_fails_on_a_garbled_log(tmp_path, capsys):
    noise = write_log(tmp_path, [text for text in good_lines() if not text.startswith("q_p1_ac")] + ["q_p1_ac = "])
    loop = tmp_path / "loop.log"
    loop.write_text("gain_db = 78.5\n")
    assert plan.main(["--noise", noise, "--oa1-loop", str(loop), "--oa2-loop", str(loop)]) == 1
    assert "q_p1_ac" in capsys.readouterr().err


def test_shares_add_up_and_scale_with_the_sensor(tmp_path):
    taps = plan.sinc3_taps(86)
    low = plan.shares(GOOD_FIGURES, 85.0, 1.0e-12, taps)
    high = plan.shares(GOOD_FIGURES, 85.0, 2.0e-12, taps)
    assert high["code_total_af"] > low["code_total_af"]
    assert high["code_total_af"] == pytest.approx(
        math.sqrt(sum(value ** 2 for value in high["code_af"].values())))
    # S at 2.0 pF holds 6.2 pF without the bank: kT/C at 85 C through the white weight, in aF
    expected = math.sqrt(1.380649e-23 * 358.15 * 6.2e-12) * math.sqrt(plan.white_weight(taps)) / 0.9 * 1e18
    assert high["code_af"]["s_reset"] == pytest.approx(expected, rel=1e-6)
