import math

import numpy as np
import pytest

from benches import noise as bench
from benches import trim
from model import logic
from model import noise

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
TEMPERATURE_LINE = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"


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


def read(logs):
    return noise.read_blocks(logs["oa1_noise"], logs["oa1_loop"], logs["oa2_loop"], logs["cmp"])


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


def bench_environment(monkeypatch, folder):
    for name in ("oa1_noise", "oa1_loop", "oa2_loop", "cmp"):
        (folder / name).mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_bench_prints_the_worst_point(tmp_path, monkeypatch, capsys):
    logs = block_logs(tmp_path / "given")
    bench_environment(monkeypatch, tmp_path / "run")
    monkeypatch.setattr(trim, "run_side_by_side", fake_runs(logs))
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    points = [float(printed[f"code_af_{label}"]) for label in ("1p0", "1p5", "2p0")]
    assert float(printed["code_af"]) == pytest.approx(max(points), rel=1e-5)
    assert float(printed["spice_cpu_s"]) == 4.0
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
