import math
import re

import pytest

from benches import measure, trim

PF = 1e-12
FF = 1e-15

# the kit's MIM capacitance per um2 and edge growth at each corner, per drawn size
CAP_CORNERS = {"low": (1.77e-15, 0.055), "typical": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}


def kit_units(corner):
    per_area, growth = CAP_CORNERS[corner]
    array = per_area * (15.66 + growth) ** 2
    bank = per_area * (1.85 + growth) ** 2
    return {"cint": 8 * array, "cref": 2 * array, "coff": 3 * array, "offset_lsb": bank, "gain_lsb": 2 * bank}


def means_of(coff, cref, points=(1.25 * PF, 1.75 * PF)):
    return {cx: (cx - coff) / cref for cx in points}


def test_two_point_line_gives_back_coff_and_cref():
    line = trim.two_point_line(means_of(1.3 * PF, 0.9 * PF))
    assert line["coff"] == pytest.approx(1.3 * PF, rel=1e-9)
    assert line["cref"] == pytest.approx(0.9 * PF, rel=1e-9)


def test_two_point_line_takes_the_points_in_either_order():
    means = means_of(1.62 * PF, 1.1 * PF)
    reversed_means = dict(reversed(list(means.items())))
    assert trim.two_point_line(reversed_means)["cref"] == pytest.approx(1.1 * PF, rel=1e-9)
    assert trim.two_point_line(reversed_means)["coff"] == pytest.approx(1.62 * PF, rel=1e-9)


@pytest.mark.parametrize("coff, cref, offset_code, gain_code", [
    (1.3, 0.9, 25, 6),      # 200 fF and 100 fF short: 25 LSBs and 6.25 LSBs added
    (1.7, 1.1, -25, -6),    # the same too large: taken off
    (1.5, 1.0, 0, 0),
])
def test_codes_at_nominal_units_keep_their_signs(coff, cref, offset_code, gain_code):
    codes = trim.trim_codes(coff * PF, cref * PF, kit_units("typical"))
    assert codes["code_offset"] == offset_code
    assert codes["code_gain"] == gain_code
    assert not codes["offset_saturated"] and not codes["gain_saturated"]


def test_codes_at_cap_low_count_the_shrunken_units():
    # fast: the array and the bank units all shrink, the bank units most (6.42 and 12.85 fF)
    units = kit_units("low")
    codes = trim.trim_codes(units["coff"], units["cref"], units)
    assert codes["offset_wanted"] == pytest.approx(29.37, abs=0.01)
    assert codes["gain_wanted"] == pytest.approx(9.79, abs=0.01)
    assert codes["code_offset"] == 29
    assert codes["code_gain"] == 10
    # nominal 8 and 16 fF LSBs would leave 5 offset LSBs and 2 gain LSBs out
    nominal = trim.trim_codes(units["coff"], units["cref"], kit_units("typical"))
    assert (nominal["code_offset"], nominal["code_gain"]) == (24, 8)


def test_codes_at_cap_high_count_the_grown_units():
    units = kit_units("high")
    codes = trim.trim_codes(units["coff"], units["cref"], units)
    assert codes["offset_wanted"] == pytest.approx(-19.65, abs=0.01)
    assert codes["gain_wanted"] == pytest.approx(-6.55, abs=0.01)
    assert codes["code_offset"] == -20
    assert codes["code_gain"] == -7


def test_a_trimmed_line_lands_on_the_target():
    units = kit_units("low")
    coff, cref = units["coff"] + 12 * FF, units["cref"] - 7 * FF
    codes = trim.trim_codes(coff, cref, units)
    trimmed_coff = coff + codes["code_offset"] * units["offset_lsb"]
    trimmed_cref = cref + codes["code_gain"] * units["gain_lsb"]
    assert abs(trimmed_coff - 1.5 * PF) <= units["offset_lsb"] / 2
    assert abs(trimmed_cref - 1.0 * PF) <= units["gain_lsb"] / 2


@pytest.mark.parametrize("coff, cref, offset_code, gain_code, offset_saturated, gain_saturated", [
    (1.5 - 63 * 0.008, 1.0, 63, 0, False, False),      # exactly the offset limit
    (1.5 - 70 * 0.008, 1.0, 63, 0, True, False),
    (1.5 + 70 * 0.008, 1.0, -63, 0, True, False),
    (1.5, 1.0 - 15 * 0.016, 0, 15, False, False),      # exactly the gain limit
    (1.5, 1.0 - 20 * 0.016, 0, 15, False, True),
    (1.5, 1.0 + 16 * 0.016, 0, -15, False, True),
])
def test_codes_saturate_at_each_bank_limit_and_say_so(coff, cref, offset_code, gain_code,
                                                      offset_saturated, gain_saturated):
    codes = trim.trim_codes(coff * PF, cref * PF, kit_units("typical"))
    assert (codes["code_offset"], codes["code_gain"]) == (offset_code, gain_code)
    assert codes["offset_saturated"] is offset_saturated
    assert codes["gain_saturated"] is gain_saturated


@pytest.mark.parametrize("wanted, code", [(2.5, 3), (-2.5, -3), (2.49, 2), (-0.4, 0), (0.0, 0)])
def test_codes_round_half_away_from_zero(wanted, code):
    assert trim.bank_code(wanted, 63) == (code, False)


@pytest.mark.parametrize("low, high, worst", [(-0.47, 0.51, 3.0), (-0.49, 0.53, 3.0), (-0.5, 0.5, 0.0)])
def test_worst_trimmed_error_in_either_order(low, high, worst):
    means = {1.0 * PF: low, 2.0 * PF: high}
    assert trim.worst_error_pct(means) == pytest.approx(worst, abs=1e-9)


def test_untrimmed_offset_and_gain_keep_their_signs():
    shifted = trim.untrimmed_figures(means_of(1.45 * PF, 1.0 * PF))
    assert shifted["offset_pct_fs"] == pytest.approx(5.0)
    assert shifted["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)
    lowered = trim.untrimmed_figures(means_of(1.55 * PF, 1.0 * PF))
    assert lowered["offset_pct_fs"] == pytest.approx(-5.0)
    small_reference = trim.untrimmed_figures(means_of(1.5 * PF, 0.8 * PF))
    assert small_reference["gain_err_pct"] == pytest.approx(25.0)
    assert small_reference["offset_pct_fs"] == pytest.approx(0.0, abs=1e-9)
    large_reference = trim.untrimmed_figures(means_of(1.5 * PF, 1.25 * PF))
    assert large_reference["gain_err_pct"] == pytest.approx(-20.0)


@pytest.mark.parametrize("means", [
    {},
    {1.25 * PF: -0.25},
    {1.25 * PF: -0.25, 1.75 * PF: math.nan},
    {1.25 * PF: -0.25, 1.75 * PF: "0.25"},
    {1.25 * PF: 0.1, 1.75 * PF: 0.1},
    {1.25 * PF: 0.25, 1.75 * PF: -0.25},
    {1.25 * PF: -0.25, 1.5 * PF: 0.0, 1.75 * PF: 0.25},
])
def test_garbled_calibration_fails(means):
    with pytest.raises(trim.TrimError):
        trim.two_point_line(means)


@pytest.mark.parametrize("broken", [
    {"gain_lsb": None},
    {"offset_lsb": 0.0},
    {"offset_lsb": -8e-15},
    {"gain_lsb": math.inf},
])
def test_missing_or_garbled_units_fail(broken):
    units = kit_units("typical")
    for name, value in broken.items():
        if value is None:
            del units[name]
        else:
            units[name] = value
    with pytest.raises(trim.TrimError):
        trim.trim_codes(1.3 * PF, 0.9 * PF, units)


def test_garbled_effective_capacitance_fails():
    with pytest.raises(trim.TrimError):
        trim.trim_codes(math.nan, 0.9 * PF, kit_units("typical"))
    with pytest.raises(trim.TrimError):
        trim.trim_codes(1.3 * PF, -0.9 * PF, kit_units("typical"))


def test_missing_or_garbled_trimmed_means_fail():
    with pytest.raises(trim.TrimError):
        trim.worst_error_pct({})
    with pytest.raises(trim.TrimError):
        trim.worst_error_pct({1.0 * PF: -0.5, 2.0 * PF: math.nan})


def test_unit_facts_are_read_and_checked(tmp_path):
    (tmp_path / "trim_units.facts").write_text(
        "cint 3.9993E-12\ncref 9.99824E-13\ncoff 1.49974E-12\noffset_lsb 8E-15\ngain_lsb 1.6E-14\n")
    units = trim.unit_values(measure.read_facts(tmp_path / "trim_units.facts"))
    assert units["gain_lsb"] == pytest.approx(16 * FF)
    (tmp_path / "trim_units.facts").write_text("cint 3.9993E-12\ncref 9.99824E-13\ncoff 1.49974E-12\noffset_lsb 8E-15\n")
    with pytest.raises(trim.TrimError):
        trim.unit_values(measure.read_facts(tmp_path / "trim_units.facts"))
    (tmp_path / "trim_units.facts").write_text("cref 9.99824E-13 F\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_facts(tmp_path / "trim_units.facts")


def test_calibration_deck_sets_capacitance_codes_and_length():
    text = trim.deck_text("1.25p", "/models/header.spice", "/cells/netlist.spice", 32)
    assert ".param cx=1.25p" in text
    assert ".param cx=1.5p" not in text
    assert ".param trim_offset=0" in text and ".param trim_gain=0" in text
    assert "$ROOT" not in text
    assert text.index(".include /models/header.spice") < text.index("xdut ")
    # four wake cycles before the edge that releases reset, then 32 counted
    assert ".tran 20n {ten+50n+36.5*tclk} uic" in text
    assert "wrdata calibrate.wave" in text
    assert "acode" not in text
    assert 'sim_args=["./cosim.vvp"]' in text


def test_each_run_gets_its_own_copy_of_the_logic(tmp_path):
    root = tmp_path / "Project"
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "cdc_cosim.vvp").write_text("logic image\n")
    deck = 'copy test\n* sim_args=["./cosim.vvp"]\nv1 a 0 dc 1\nr1 a 0 1k\n.op\n.end\n'
    trim.run_side_by_side({str(tmp_path / "run"): deck}, root=str(root))
    assert (tmp_path / "run" / "cosim.vvp").read_text() == "logic image\n"


def test_conversion_deck_sets_codes_and_records_the_code():
    text = trim.deck_text("2.0p", "/models/header.spice", "/cells/netlist.spice", 128, 29, -7, convert=True)
    assert ".param trim_offset=29" in text
    assert ".param trim_gain=-7" in text
    assert ".param trim_offset=0" not in text
    assert ".tran 20n {ten+50n+260.5*tclk} uic" in text
    assert "[ddrdy dc15 dc14" in text and "dc0] [drdy code15" in text
    assert "v(drdy)" in text.split("wrdata convert.wave")[1].splitlines()[0]


def test_units_deck_includes_the_header():
    text = trim.units_deck_text("/models/header.spice")
    assert text.splitlines()[1] == ".include /models/header.spice"
    assert "w=1.85 l=1.85" in text


def test_a_log_with_an_error_fails(tmp_path):
    (tmp_path / "clean.log").write_text("Using KLU as Direct Linear Solver\nNo. of Data Rows : 5445\n")
    trim.check_log(tmp_path / "clean.log")
    (tmp_path / "failed.log").write_text("No. of Data Rows : 12\nError: no such vector v(drdy)\n")
    with pytest.raises(trim.TrimError):
        trim.check_log(tmp_path / "failed.log")
    with pytest.raises(trim.TrimError):
        trim.check_log(tmp_path / "missing.log")


def test_no_more_than_two_runs_at_once(tmp_path):
    decks = {tmp_path / name: "title\n.end\n" for name in ("a", "b", "c")}
    with pytest.raises(trim.TrimError):
        trim.run_side_by_side(decks)
    assert not (tmp_path / "a").exists()


def test_a_failed_simulation_fails(tmp_path):
    deck = "broken deck\nv1 a 0 dc 1\nr1 a 0 nomodel_resistance\n.op\n.end\n"
    with pytest.raises(trim.TrimError):
        trim.run_side_by_side({str(tmp_path / "broken"): deck})


def test_point_names():
    assert trim.point_name("1.25p") == "1p25"
    assert trim.point_name("1.0p") == "1p0"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() != 0


def drawn_sizes(text, pattern):
    return {(float(w), float(l)) for w, l in re.findall(pattern, text)}


def test_unit_deck_draws_the_circuit_sizes():
    root = trim.ROOT
    with open(f"{root}/benches/trim_units.sp") as handle:
        deck = handle.read()
    with open(f"{root}/spice/int1.sp") as handle:
        integrator = handle.read()
    with open(f"{root}/xschem/trimdac.sch") as handle:
        banks = handle.read()
    for prefix in ("xcinta", "xcref", "xcoff"):
        drawn = drawn_sizes(integrator, rf"(?im)^{prefix}\d+ .*cap_mim_m3_1 w=(\S+) l=(\S+)")
        measured = drawn_sizes(deck, rf"(?im)^{prefix.replace('xcinta', 'xcint')}\d+ .*cap_mim_m3_1 w=(\S+) l=(\S+)")
        assert drawn and drawn == measured, prefix
    bank_units = drawn_sizes(banks, r"cap_mim_m3_1 W=(\S+) L=(\S+) ")
    assert bank_units == drawn_sizes(deck, r"(?im)^x\w*lsb\d* .*cap_mim_m3_1 w=(\S+) l=(\S+)")
    # 63 offset LSBs of one unit and 15 gain LSBs of two
    assert len(re.findall(r"cap_mim_m3_1 W=", banks)) == trim.OFFSET_LIMIT + 2 * trim.GAIN_LIMIT
    assert len(re.findall(r"(?im)^xoffsetlsb\d* ", deck)) == 1
    assert len(re.findall(r"(?im)^xgainlsb\d+ ", deck)) == 2


@pytest.mark.parametrize("low, high, worst", [(-16384 + 328, 16384 - 164, 1.0), (-16384 + 164, 16384 - 328, 1.0)])
def test_code_error_takes_the_worse_point_in_either_order(low, high, worst):
    codes = {1.0e-12: low, 2.0e-12: high}
    assert trim.worst_code_error_pct(codes) == pytest.approx(worst, abs=1e-3)


def test_code_error_is_zero_at_the_ideal_codes_and_keeps_full_scale():
    assert trim.worst_code_error_pct({1.0e-12: -16384, 2.0e-12: 16384}) == pytest.approx(0.0)
    # a code that wrapped to the other end reads as a full-scale error, not a small one
    assert trim.worst_code_error_pct({2.0e-12: -16384}) == pytest.approx(100.0)


@pytest.mark.parametrize("codes", [{}, {1.0e-12: 1.5}, {1.0e-12: 40000}, {1.0e-12: None}])
def test_garbled_codes_fail(codes):
    with pytest.raises(trim.TrimError):
        trim.worst_code_error_pct(codes)
