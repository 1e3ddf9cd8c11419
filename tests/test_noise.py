import math
import os
import re

import numpy as np
import pytest

from benches import chopper
from benches import noise as bench
from benches import trim
from model import logic
from model import noise

GOOD_FIGURES = {
    "c_s_pf": 6.8,
    "c_trim_pf": 0.6,
    "c_unit_pf": 0.44,
    "c_mirror_pf": 5.3,
    "c_gate_pf": 3.3,
    "q_p2_ac": 600.0,
    "q_p2_low_ac": 300.0,
    "q_p2_low_code_ac": 150.0,
    "q_p2_low_chop_code_ac": 40.0,
    "q_p1_ac": 220.0,
    "oa1_out_noise_uv": 340.0,
    "oa1_out_noise_p1_uv": 270.0,
}
TEMPERATURE_LINE = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# the bench's figures before the chopper entered the model, from these logs, 60 conversions, seed 5
UNCHOPPED_FIGURES = {
    "code_af": 186.57921383762425,
    "worst_cx_pf": 2.0,
    "code_af_1p0": 141.33863776330531,
    "analog_code_af_1p0": 160.02490323742373,
    "code_af_1p5": 157.73894916737706,
    "analog_code_af_1p5": 167.17102496071942,
    "code_af_2p0": 186.57921383762425,
    "analog_code_af_2p0": 174.31717392803017,
    "s_reset_code_af": 15.558686141260463,
    "trim_reset_code_af": 4.840081788587646,
    "mirror_reset_code_af": 14.385170380010234,
    "join_low_band_code_af": 166.66666666666669,
    "join_high_band_code_af": 46.172653980745466,
    "int2_sampling_code_af": 1.4452965511234854,
    "oa1_hold_code_af": 1.5047450636614461,
    "leak1_pct": 0.0072479086526787565,
    "leak2_pct": 0.12733859489948374,
    "oa1_gain_db": 87.5,
    "oa2_gain_db": 61.4,
    "cmp_offset_mv": 4.5,
    "cmp_hyst_mv": -0.25,
    "temperature_c": 85.0,
}


def good_lines():
    return [f"{name} = {value}" for name, value in GOOD_FIGURES.items()]


def write_log(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(TEMPERATURE_LINE + "\n" + "\n".join(lines) + "\n")
    return str(path)


def block_logs(folder, noise_lines=None, cmp_lines=None, oa1_gain="87.5", oa2_gain="61.4"):
    return {
        "oa1_noise": write_log(folder / "oa1_noise" / "run.log", good_lines() if noise_lines is None else noise_lines),
        "oa1_loop": write_log(folder / "oa1_loop" / "run.log",
                              [f"gain_db             =  {oa1_gain}", f"gain_db = {oa1_gain}", "pm_deg = 63"]),
        "oa2_loop": write_log(folder / "oa2_loop" / "run.log", [f"gain_db = {oa2_gain}"]),
        "cmp": write_log(folder / "cmp" / "run.log",
                         ["offset_mv = 4.5", "hyst_mv = -0.25"] if cmp_lines is None else cmp_lines),
    }


def read(logs, chop_log=None):
    return noise.read_blocks(logs["oa1_noise"], logs["oa1_loop"], logs["oa2_loop"], logs["cmp"], chop_log)


def chop_log(folder, fraction):
    return write_log(folder / "chop" / "run.log", [f"chop_alternating = {fraction}"])


def test_sinc3_taps_of_the_logic():
    taps = noise.sinc3_taps(86)
    assert len(taps) == 256
    assert taps.sum() == 86 ** 3
    assert list(taps) == logic.TAP_WEIGHTS
    assert noise.white_weight(taps) == pytest.approx(0.0063957, rel=1e-4)


def test_weights_of_short_filters():
    # D = 2 gives taps 1 3 3 1: 20 / 64, and its first difference 1 2 0 -2 -1: 10 / 64
    taps = noise.sinc3_taps(2)
    assert list(taps) == [1, 3, 3, 1]
    assert noise.white_weight(taps) == pytest.approx(20 / 64)
    assert noise.shaped_weight(taps) == pytest.approx(10 / 64)


def test_ktc_of_one_picofarad_at_300_kelvin():
    charge = noise.ktc_charge(1e-12, 300 - 273.15)
    assert charge == pytest.approx(64.36e-18, rel=1e-3)
    assert noise.ktc_charge(2e-12, 26.85) == pytest.approx(math.sqrt(2) * charge)


def test_point_labels():
    assert [noise.point_label(cx) for cx in noise.ROW_POINTS] == ["1p0", "1p5", "2p0"]
    assert noise.point_label(1.25e-12) == "1p25"


@pytest.mark.parametrize("cx", [1.0e-12, 1.25e-12, 1.5e-12, 1.75e-12, 2.0e-12])
def test_quiet_loop_repeats_its_code(cx):
    taps = noise.sinc3_taps(86)
    codes = noise.conversions(cx, 0.0, 0.0, 0.0, 0.0, 0.0, 6, 1, taps)
    assert len(set(codes)) == 1
    assert codes[0] == round(32768 * (cx - 1.5e-12) / 1e-12)
    assert noise.code_rms_af(codes) == 0.0


def test_int1_leak_scales_the_code():
    # a leak e of int1 settles the mean at u / (1 + 2 e), because int2 holds X1 at v / 2
    taps = noise.sinc3_taps(86)
    for leak, expected in ((0.01, -4176.3), (0.02, -4096.0)):
        codes = noise.conversions(1.37e-12, 0.0, leak, 0.0, 0.0, 0.0, 4, 1, taps)
        assert abs(codes[0] - expected) < 2
    codes = noise.conversions(1.37e-12, 0.0, 0.0, 0.01, 0.0, 0.0, 4, 1, taps)
    assert abs(codes[0] - 32768 * (1.37 - 1.5)) < 1


def test_comparator_trips_past_offset_and_hysteresis():
    # offset 10 mV, hysteresis 2 mV: rising trip at 12 mV, falling trip at 8 mV
    x2 = np.array([0.0115, 0.0125, 0.0085, 0.0075])
    assert list(noise.decide(x2, -np.ones(4), 0.010, 0.002)) == [-1, 1, -1, -1]
    assert list(noise.decide(x2, np.ones(4), 0.010, 0.002)) == [1, 1, 1, -1]
    assert list(noise.decide(-x2, np.ones(4), -0.010, 0.002)) == [1, -1, 1, 1]


def test_comparator_offset_is_shaped_away():
    taps = noise.sinc3_taps(86)
    for offset in (0.1, -0.1):
        codes = noise.conversions(1.37e-12, 0.0, 0.0, 0.0, offset, 0.0, 4, 1, taps)
        assert abs(codes[0] - 32768 * (1.37 - 1.5)) < 1.5


def test_white_noise_spreads_the_code_by_its_own_figure():
    taps = noise.sinc3_taps(86)
    codes = noise.conversions(1.37e-12, 200.0 / math.sqrt(noise.white_weight(taps)), 0.0, 0.0, 0.0, 0.0,
                              400, 3, taps)
    assert abs(np.mean(codes) - 32768 * (1.37 - 1.5)) < 3
    assert 180.0 < noise.code_rms_af(codes) < 220.0


def test_same_seed_same_codes():
    taps = noise.sinc3_taps(86)
    first = noise.conversions(1.5e-12, 500.0, 1e-4, 1e-3, 0.005, 0.0003, 50, 7, taps)
    again = noise.conversions(1.5e-12, 500.0, 1e-4, 1e-3, 0.005, 0.0003, 50, 7, taps)
    assert list(first) == list(again)


def test_worst_row_in_either_order():
    low = {"cx": 1.0e-12, "code_af": 30.0}
    high = {"cx": 2.0e-12, "code_af": 45.0}
    assert noise.worst([low, high]) is high
    assert noise.worst([high, low]) is high
    with pytest.raises(noise.NoiseError):
        noise.worst([])


def test_mirror_left_joined_leaks_its_share_of_the_common_mode():
    joined = noise.mirror_response(7e-12, 6e-12, 4e-12, False, 50)
    switched = noise.mirror_response(7e-12, 6e-12, 4e-12, True, 50)
    assert noise.tail_leak(joined) == pytest.approx(7 / (8 + 7 + 6), rel=1e-6)
    assert abs(noise.tail_leak(switched)) < 1e-9
    assert switched[-1] > 0.9 * switched[0]


def test_shares_add_up_and_scale_with_the_sensor():
    taps = noise.sinc3_taps(86)
    low = noise.shares(GOOD_FIGURES, 85.0, 1.0e-12, taps)
    high = noise.shares(GOOD_FIGURES, 85.0, 2.0e-12, taps)
    assert set(high["code_af"]) == set(noise.SHARE_NAMES)
    assert high["code_total_af"] > low["code_total_af"]
    assert high["code_total_af"] == pytest.approx(
        math.sqrt(sum(value ** 2 for value in high["code_af"].values())))
    # S at 2.0 pF holds 6.2 pF without the bank: kT/C at 85 C through the white weight, in aF
    expected = math.sqrt(1.380649e-23 * 358.15 * 6.2e-12) * math.sqrt(noise.white_weight(taps)) / 0.9 * 1e18
    assert high["code_af"]["s_reset"] == pytest.approx(expected, rel=1e-6)
    # the join's low band is taken as the deck weighted it: 150 aC per code over 0.9 V
    assert high["code_af"]["join_low_band"] == pytest.approx(150 / 0.9, rel=1e-6)


def test_leakage_from_the_gains():
    # int1: half of S and mirror (6.1 pF) over 8 units of 0.44 pF at 60 dB
    leak1, leak2 = noise.leakages(GOOD_FIGURES, 2.0e-12, 60.0, 40.0)
    assert leak1 == pytest.approx(6.05e-12 / 3.52e-12 / 1000, rel=1e-6)
    assert leak2 == pytest.approx((1 + noise.CREF2_UNITS) / 100, rel=1e-6)


def test_blocks_read_from_their_logs(tmp_path):
    blocks = read(block_logs(tmp_path))
    assert {name: blocks[name] for name in GOOD_FIGURES} == GOOD_FIGURES
    assert blocks["temperature_c"] == 85.0
    assert blocks["oa1_gain_db"] == 87.5
    assert blocks["oa2_gain_db"] == 61.4
    assert blocks["offset_mv"] == 4.5
    assert blocks["hysteresis_mv"] == -0.25


@pytest.mark.parametrize("line", ["q_p2_ac = ", "q_p2_ac = abc", "q_p2_ac = nan", "q_p2_ac = 1.2.3", "q_p2_ac = -5"])
def test_garbled_noise_figure_fails(tmp_path, line):
    lines = [text for text in good_lines() if not text.startswith("q_p2_ac")] + [line]
    with pytest.raises(noise.NoiseError):
        read(block_logs(tmp_path, noise_lines=lines))


def test_missing_or_contradicting_figure_fails(tmp_path):
    missing = [text for text in good_lines() if not text.startswith("c_mirror_pf")]
    with pytest.raises(noise.NoiseError):
        read(block_logs(tmp_path, noise_lines=missing))
    with pytest.raises(noise.NoiseError):
        read(block_logs(tmp_path, noise_lines=good_lines() + ["q_p1_ac = 300"]))
    with pytest.raises(noise.NoiseError):
        read(block_logs(tmp_path, cmp_lines=["offset_mv = 1.5"]))
    logs = block_logs(tmp_path)
    logs["oa2_loop"] = str(tmp_path / "absent.log")
    with pytest.raises(noise.NoiseError):
        read(logs)


def test_comparator_without_a_trip_point_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        read(block_logs(tmp_path, cmp_lines=["offset_mv = 1000", "hyst_mv = 1000"]))


def test_loop_without_gain_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        read(block_logs(tmp_path, oa1_gain="-3"))


def test_log_with_two_temperatures_fails(tmp_path):
    logs = block_logs(tmp_path)
    with open(logs["oa1_noise"], "a") as handle:
        handle.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(noise.NoiseError):
        read(logs)


def test_model_command_fails_on_a_garbled_log(tmp_path, capsys):
    logs = block_logs(tmp_path, noise_lines=[text for text in good_lines() if not text.startswith("q_p1_ac")]
                      + ["q_p1_ac = "])
    assert noise.main(["--noise", logs["oa1_noise"], "--oa1-loop", logs["oa1_loop"],
                       "--oa2-loop", logs["oa2_loop"], "--cmp", logs["cmp"]]) == 1
    assert "q_p1_ac" in capsys.readouterr().err


def test_deck_takes_header_and_netlist_after_its_title(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cmp.sp").write_text("comparator deck\nx1 a b cmp\n.end\n")
    text = bench.deck_text("cmp", "/h/header.spice", "/h/cells.spice", root=str(tmp_path))
    assert text.splitlines() == ["comparator deck", ".include /h/header.spice", ".include /h/cells.spice",
                                 "x1 a b cmp", ".end"]
    (tmp_path / "benches" / "oa1_loop.sp").write_text("* no title\n.end\n")
    with pytest.raises(noise.NoiseError):
        bench.deck_text("oa1_loop", "h", "n", root=str(tmp_path))
    with pytest.raises(noise.NoiseError):
        bench.deck_text("oa2_loop", "h", "n", root=str(tmp_path))


def test_every_block_deck_has_a_title():
    for pair in bench.PAIRS:
        for name in pair:
            assert bench.deck_text(name, "header", "netlist").splitlines()[1] == ".include header"


def fake_runs(logs):
    def run(decks, root):
        assert len(decks) <= 2
        for folder in decks:
            name = folder.rsplit("/", 1)[-1]
            with open(logs[name]) as source, open(f"{folder}/run.log", "w") as target:
                target.write(source.read())
        return {folder: 1.0 for folder in decks}
    return run


def fake_chopper(fraction):
    """Stands in for the three rest runs, writing the log they would leave."""
    def run(folder, header, netlist, root=bench.ROOT):
        log = os.path.join(folder, "chopper.log")
        with open(log, "w") as handle:
            handle.write(f"chop_alternating = {fraction}\noa1_drift = 0.001\n")
        return log, {"oa1_drift": 0.001}, 2.0
    return run


def bench_environment(monkeypatch, folder, fraction="0"):
    for name in ("oa1_noise", "oa1_loop", "oa2_loop", "cmp"):
        (folder / name).mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "run_chopper", fake_chopper(fraction))


def test_bench_prints_the_worst_point(tmp_path, monkeypatch, capsys):
    logs = block_logs(tmp_path / "given")
    bench_environment(monkeypatch, tmp_path / "run")
    monkeypatch.setattr(trim, "run_side_by_side", fake_runs(logs))
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    points = [float(printed[f"code_af_{label}"]) for label in ("1p0", "1p5", "2p0")]
    assert float(printed["code_af"]) == pytest.approx(max(points), rel=1e-5)
    assert float(printed["spice_cpu_s"]) == 6.0
    assert float(printed["cmp_offset_mv"]) == 4.5


def test_bench_fails_on_a_failed_block(tmp_path, monkeypatch, capsys):
    logs = block_logs(tmp_path / "given", cmp_lines=["offset_mv = 1000", "hyst_mv = 1000"])
    bench_environment(monkeypatch, tmp_path / "run")
    monkeypatch.setattr(trim, "run_side_by_side", fake_runs(logs))
    assert bench.main() == 1
    assert "offset_mv" in capsys.readouterr().err


def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch):
    def failed(decks, root):
        raise trim.TrimError("ngspice failed in cmp (exit 1)")
    bench_environment(monkeypatch, tmp_path / "run")
    monkeypatch.setattr(trim, "run_side_by_side", failed)
    assert bench.main() == 1


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


def deck_grid(period=1e-6, span=40e3, points=401):
    """The oa1_noise deck's frequencies below fs/2: 200 a decade from 1 Hz, then 401 over the last 40 kHz."""
    nyquist = 0.5 / period
    logarithmic = 10 ** (np.arange(int(200 * math.log10(nyquist)) + 1) / 200)
    linear = np.linspace(nyquist - span, nyquist, points)
    return logarithmic[logarithmic <= nyquist], linear


def band_codes(density, period=1e-6):
    """The deck's plain and chopped low-band integrals for a density given as a function of f."""
    logarithmic, linear = deck_grid(period)
    plain = noise.band_integral(logarithmic, density(logarithmic), noise.sinc3_response(logarithmic, period, 86) ** 2)
    far = logarithmic < linear[0]
    chopped = (noise.band_integral(logarithmic, density(logarithmic) * far,
                                   noise.chopped_response(logarithmic, period, 86) ** 2)
               + noise.band_integral(linear, density(linear), noise.chopped_response(linear, period, 86) ** 2))
    return plain, chopped


def test_chopped_response_is_sinc3_at_half_the_clock_less_f():
    period = 1e-6
    frequency = np.array([3e3, 47e3, 210e3, 455e3, 499e3])
    chopped = noise.chopped_response(frequency, period, 86)
    assert chopped == pytest.approx(noise.sinc3_response(0.5 / period - frequency, period, 86), rel=1e-6)
    direct = np.abs(np.sin(86 * np.pi * frequency * period) / (86 * np.cos(np.pi * frequency * period))) ** 3
    assert chopped == pytest.approx(direct, rel=1e-6)
    # finite at fs/2, where sinc3 passes DC, and nearly nothing where sinc3 passes DC
    assert noise.chopped_response(0.5 / period, period, 86) == pytest.approx(1.0, rel=1e-9)
    assert noise.sinc3_response(1.0, period, 86) == pytest.approx(1.0, rel=1e-6)
    assert noise.chopped_response(1.0, period, 86) < 1e-15


def test_white_band_weighs_alike_plain_or_chopped():
    # unit density below fs/2 under |H|^6 integrates to the white weight over 2 T either way
    plain, chopped = band_codes(lambda frequency: np.ones_like(frequency))
    expected = noise.white_weight(noise.sinc3_taps(86)) / (2 * 1e-6)
    assert plain == pytest.approx(expected, rel=0.02)
    assert chopped == pytest.approx(expected, rel=0.02)
    assert chopped == pytest.approx(plain, rel=0.03)


def test_flicker_from_one_hertz_is_cut_by_the_chopper():
    plain, chopped = band_codes(lambda frequency: 1.0 / frequency)
    # plain: about ln(fs / D) of the band near DC; chopped: 1/f at fs/2 times the white band
    assert 5.0 < plain < 12.0
    expected = 2e-6 * noise.white_weight(noise.sinc3_taps(86)) / (2 * 1e-6)
    assert chopped == pytest.approx(expected, rel=0.05)
    assert chopped < 1e-3 * plain


def test_band_integral_is_trapezoidal():
    assert noise.band_integral([0.0, 1.0, 3.0], [2.0, 4.0, 4.0], [1.0, 0.5, 1.0]) == pytest.approx(2.0 + 6.0)


@pytest.mark.parametrize("power, expected", [(0, 0), (1, 0), (2, 0), (3, -477042)])
def test_sinc3_nulls_an_alternating_polynomial_of_second_order(power, expected):
    # sinc3 of even D has a triple zero at fs/2: constant, linear and quadratic sequences
    # times (-1)^n sum to nothing over the taps, in integer arithmetic, and a cubic does not
    taps = noise.sinc3_taps(86)
    cycles = np.arange(256, dtype=np.int64)
    sequence = noise.alternate(cycles ** power)
    assert sequence.dtype == np.int64
    assert list(sequence[:4]) == [0 ** power, -1, 2 ** power, -(3 ** power)]
    assert int(sequence @ taps[::-1]) == expected


def test_injected_offset_moves_the_code_unless_chopped():
    # 9000 aC a cycle is 10 fF at 0.9 V, 327.7 LSB; turned by the chopper it leaves a few LSB
    taps = noise.sinc3_taps(86)
    cycles = np.arange(256)
    for cx in noise.ROW_POINTS + (1.37e-12,):
        base = noise.conversions(cx, 0.0, 0.0, 0.0, 0.0, 0.0, 2, 1, taps)[0]
        offset = np.full(256, 9000.0)
        assert abs(noise.conversions(cx, 0.0, 0.0, 0.0, 0.0, 0.0, 2, 1, taps, offset)[0] - base - 327.7) < 3
        assert abs(noise.conversions(cx, 0.0, 0.0, 0.0, 0.0, 0.0, 2, 1, taps, -offset)[0] - base + 327.7) < 3
        for sequence in (offset, 9000.0 * cycles / 255, 9000.0 * (cycles / 255) ** 2):
            chopped = noise.conversions(cx, 0.0, 0.0, 0.0, 0.0, 0.0, 2, 1, taps, sequence, chopped=True)[0]
            assert abs(chopped - base) <= 8


def test_injected_charge_needs_one_value_a_cycle():
    taps = noise.sinc3_taps(86)
    for sequence in (np.zeros(255), np.zeros(257), np.full(256, np.nan)):
        with pytest.raises(noise.NoiseError):
            noise.conversions(1.5e-12, 0.0, 0.0, 0.0, 0.0, 0.0, 2, 1, taps, sequence)


def test_deck_log_reads_and_its_garbled_copy_fails(tmp_path):
    logs = block_logs(tmp_path)
    logs["oa1_noise"] = os.path.join(CASES, "oa1_noise_tt.log")
    blocks = read(logs)
    assert blocks["c_gate_pf"] == 1.00096
    assert blocks["q_p2_low_chop_code_ac"] == 10.2413
    assert blocks["temperature_c"] == 27.0
    logs["oa1_noise"] = os.path.join(CASES, "oa1_noise_garbled.log")
    with pytest.raises(noise.NoiseError):
        read(logs)


@pytest.mark.parametrize("line", ["chop_alternating = 1.2", "chop_alternating = -0.1", "chop_alternating = abc",
                                  "chop_alternating = ", "chop_alternating = nan", "chop_alternating = inf",
                                  "alternating = 0.5"])
def test_chopper_fraction_outside_its_range_or_garbled_fails(tmp_path, line):
    logs = block_logs(tmp_path)
    with pytest.raises(noise.NoiseError):
        read(logs, write_log(tmp_path / "chop" / "run.log", [line]))
    with pytest.raises(noise.NoiseError):
        read(logs, str(tmp_path / "absent.log"))
    for fraction in (-0.01, 1.01):
        with pytest.raises(noise.NoiseError):
            noise.shares(GOOD_FIGURES, 85.0, 2.0e-12, noise.sinc3_taps(86), fraction)


def test_chopper_fraction_defaults_to_rest(tmp_path):
    logs = block_logs(tmp_path)
    assert read(logs)["chop_alternating"] == 0.0
    assert read(logs, chop_log(tmp_path, "0.75"))["chop_alternating"] == 0.75
    assert read(logs, chop_log(tmp_path, "1"))["chop_alternating"] == 1.0


def test_chopper_shares_and_leak():
    taps = noise.sinc3_taps(86)
    white = noise.white_weight(taps)
    rest = noise.shares(GOOD_FIGURES, 85.0, 2.0e-12, taps)
    half = noise.shares(GOOD_FIGURES, 85.0, 2.0e-12, taps, 0.5)
    full = noise.shares(GOOD_FIGURES, 85.0, 2.0e-12, taps, 1.0)
    assert rest["code_af"]["chopper"] == 0.0
    assert rest["code_af"]["join_low_band"] == pytest.approx(150 / 0.9, rel=1e-9)
    assert full["code_af"]["join_low_band"] == pytest.approx(40 / 0.9, rel=1e-9)
    assert half["code_af"]["join_low_band"] == pytest.approx(math.hypot(20, 75) / 0.9, rel=1e-9)
    # the part left unturned is the unchopped low band times 1 - alternating
    assert rest["low_band_left_af"] == pytest.approx(150 / 0.9, rel=1e-9)
    assert half["low_band_left_af"] == pytest.approx(75 / 0.9, rel=1e-9)
    assert full["low_band_left_af"] == 0.0
    for name in ("join_high_band", "s_reset", "mirror_reset", "int2_sampling"):
        assert full["code_af"][name] == rest["code_af"][name]
    # 8 kT C_eq a toggle, C_eq the 3.3 pF gate in series with 8 units of 0.44 pF, at 85 C
    ceq = 3.3e-12 * 3.52e-12 / (3.3e-12 + 3.52e-12)
    toggle = math.sqrt(8 * 1.380649e-23 * 358.15 * ceq) * math.sqrt(white) / 0.9 * 1e18
    assert full["code_af"]["chopper"] == pytest.approx(toggle, rel=1e-6)
    assert half["code_af"]["chopper"] == pytest.approx(toggle / 2, rel=1e-6)
    # the gates' charge adds 2 C_gate / (A Cint) to int1's leak at 60 dB
    plain1, plain2 = noise.leakages(GOOD_FIGURES, 2.0e-12, 60.0, 40.0)
    chopped1, chopped2 = noise.leakages(GOOD_FIGURES, 2.0e-12, 60.0, 40.0, 0.3)
    assert chopped1 - plain1 == pytest.approx(2 * 3.3 / (1000 * 3.52), rel=1e-6)
    assert chopped2 == plain2


def test_chopper_at_rest_gives_the_figures_of_before(tmp_path):
    logs = block_logs(tmp_path)
    for blocks in (read(logs), read(logs, chop_log(tmp_path, "0"))):
        result = bench.figures(blocks, count=60, seed=5)
        for name, value in UNCHOPPED_FIGURES.items():
            assert result[name] == pytest.approx(value, rel=1e-12, abs=1e-15), name
        assert result["chop_alternating"] == 0.0
        assert result["chopper_code_af"] == 0.0
        assert result["code_af_unchopped"] == result["code_af"]
        assert result["analog_code_af"] == result["analog_code_af_2p0"]
        assert result["c_gate_pf"] == 3.3
        assert result["low_band_left_code_af"] >= result["join_low_band_code_af"] > 0


def test_chopped_bench_keeps_its_unchopped_code(tmp_path):
    logs = block_logs(tmp_path)
    result = bench.figures(read(logs, chop_log(tmp_path, "0.9")), count=60, seed=5)
    assert result["code_af_unchopped"] == pytest.approx(UNCHOPPED_FIGURES["code_af"], rel=1e-12)
    assert result["chop_alternating"] == 0.9
    assert result["chopper_code_af"] > 0
    assert result["join_low_band_code_af"] < 0.5 * UNCHOPPED_FIGURES["join_low_band_code_af"]
    assert result["analog_code_af"] == max(result[f"analog_code_af_{label}"] for label in ("1p0", "1p5", "2p0"))
    assert result["leak1_pct"] > UNCHOPPED_FIGURES["leak1_pct"]
    unchopped = bench.figures(read(logs), count=4, seed=5)
    assert result["low_band_left_code_af"] == pytest.approx(0.1 * unchopped["low_band_left_code_af"], rel=1e-9)


def test_worst_analog_share_in_either_order(tmp_path, monkeypatch):
    # the analog share grows with Cx, so 2.0 pF's is the largest whichever way the points run
    blocks = read(block_logs(tmp_path))
    for points in (noise.ROW_POINTS, noise.ROW_POINTS[::-1]):
        monkeypatch.setattr(noise, "ROW_POINTS", points)
        result = bench.figures(blocks, count=4, seed=1)
        assert result["analog_code_af"] == result["analog_code_af_2p0"]
        assert result["analog_code_af"] > result["analog_code_af_1p0"]


def test_bench_prints_the_chopper_figures(tmp_path, monkeypatch, capsys):
    logs = block_logs(tmp_path / "given")
    bench_environment(monkeypatch, tmp_path / "run", fraction="0.6")
    monkeypatch.setattr(trim, "run_side_by_side", fake_runs(logs))
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("analog_code_af", "chop_alternating", "c_gate_pf", "chopper_code_af", "code_af_unchopped",
                 "low_band_left_code_af"):
        assert name in printed
    assert float(printed["chop_alternating"]) == 0.6
    assert float(printed["c_gate_pf"]) == 3.3


def test_bench_fails_on_a_garbled_chopper_log(tmp_path, monkeypatch, capsys):
    logs = block_logs(tmp_path / "given")
    bench_environment(monkeypatch, tmp_path / "run", fraction="1.5")
    monkeypatch.setattr(trim, "run_side_by_side", fake_runs(logs))
    assert bench.main() == 1
    assert "chop_alternating" in capsys.readouterr().err


def test_model_command_takes_a_chopper_log(tmp_path, capsys):
    logs = block_logs(tmp_path)
    arguments = ["--noise", logs["oa1_noise"], "--oa1-loop", logs["oa1_loop"], "--oa2-loop", logs["oa2_loop"],
                 "--cmp", logs["cmp"], "--points", "row", "--conversions", "4"]
    assert noise.main(arguments + ["--chop", chop_log(tmp_path, "0.5")]) == 0
    assert "chop_alternating = 0.5" in capsys.readouterr().out
    assert noise.main(arguments + ["--chop", chop_log(tmp_path, "x")]) == 1
    assert "chop_alternating" in capsys.readouterr().err


def test_mismatch_header_turns_mismatch_on_with_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    path = bench.mismatch_header(str(header), str(tmp_path / "run"), seed=7)
    assert path.endswith("mismatch_header_7.spice")
    text = open(path).read()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=7\n" in text
    assert "seed=1" not in text


def test_mismatch_header_without_its_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n")
    with pytest.raises(noise.NoiseError):
        bench.mismatch_header(str(header), str(tmp_path / "run"))


def test_chopper_decks_run_each_mode_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    decks, sets = bench.chopper_decks(str(tmp_path / "run"), str(header), "cells.spice")
    modes = sorted(int(re.search(r"(?m)^\.param mode = (\d+)$", text).group(1)) for text in decks.values())
    assert modes == [0] * 4 + [1] * 4 + [2] * 4
    kinds = [(f"sample{seed}", f"mismatch_header_{seed}.spice") for seed in bench.CHOP_SEEDS]
    for kind, first in kinds + [("nominal", "header.spice")]:
        for name, mode in chopper.MODES.items():
            text = decks[sets[kind][name]]
            assert "$ROOT" not in text
            assert text.splitlines()[1].endswith(first)
            assert f".param mode = {mode}" in text
