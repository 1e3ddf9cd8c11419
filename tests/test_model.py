import math
import os
import shutil
from dataclasses import replace

import numpy as np
import pytest

from benches import measure
from benches import model as bench
from model import loop, records
from model import parameters as model_parameters

PF = 1e-12
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
GOOD_FILE = os.path.join(CASES, "model_parameters_tt.txt")
GARBLED_FILE = os.path.join(CASES, "model_parameters_garbled.txt")


@pytest.mark.parametrize("cx", [1.0 * PF, 1.25 * PF, 1.5 * PF, 1.93 * PF, 2.0 * PF])
@pytest.mark.parametrize("cycles", [32, 128])
def test_ideal_loop_gives_back_its_input(cx, cycles):
    parameters = loop.balanced(loop.ideal(), cx)
    assert loop.mean(parameters, cx, cycles) == pytest.approx(loop.ideal_mean(cx), abs=1e-12)


def test_ideal_loop_follows_its_own_capacitors():
    # Coff of 1.3 pF and Cref of 0.9 pF move the mean to (Cx - Coff) / Cref
    parameters = loop.balanced(loop.ideal(cref=0.9 * PF, coff=1.3 * PF), 1.75 * PF)
    assert loop.mean(parameters, 1.75 * PF, 64) == pytest.approx(0.5, abs=1e-12)


def test_ideal_loop_fitted_g1_is_its_capacitor_ratio():
    parameters = loop.balanced(loop.ideal(cref=0.9 * PF, cint=4.5 * PF), 1.2 * PF)
    record = loop.simulate(parameters, 1.2 * PF, 32)
    steps = np.diff(record.x1)
    assert np.allclose(steps, 0.2 * ((1.2 - 1.5) / 0.9 - record.levels), atol=1e-12)


@pytest.mark.parametrize("cx, u", [(1.0 * PF, -0.5), (2.0 * PF, 0.5)])
def test_finite_gain_pulls_the_mean_toward_zero_by_its_leak(cx, u):
    # S and the mirror lose C_S Vd / A a cycle, a leak of l = C_S / (A Cint) on X1, and X1 averages
    # g2' / g2 of the mean, so the corrected mean falls short by l (g2' / g2) u / g1 = 2 l u
    gain = 1000.0
    parameters = replace(loop.balanced(loop.ideal(), cx), oa1_gain=gain)
    c_sense_total = parameters.c_sense + parameters.c_pad + cx
    leak = c_sense_total / (gain * parameters.cint)
    error = loop.mean(parameters, cx, 4000) - u
    assert error == pytest.approx(-2 * leak * u, rel=0.1)
    assert abs(error) > 1e-3


def test_finite_gain_error_grows_as_the_gain_falls():
    cx = 2.0 * PF
    errors = [loop.mean(replace(loop.balanced(loop.ideal(), cx), oa1_gain=gain), cx, 4000) - 0.5
              for gain in (4000.0, 1000.0)]
    assert errors[1] == pytest.approx(4 * errors[0], rel=0.1)


def test_linear_settling_leaves_its_exponential():
    assert loop.settling_error(0.2, 50e-9, 10e6, 400e-9) == pytest.approx(0.2 * math.exp(-8), rel=1e-12)
    assert loop.settling_error(-0.2, 50e-9, 10e6, 400e-9) == pytest.approx(-0.2 * math.exp(-8), rel=1e-12)


def test_slewing_delays_the_linear_settling():
    # 0.5 V at 2 V/us with tau = 50 ns: 200 ns of slewing, then 0.1 V left to settle for 200 ns
    assert loop.settling_error(0.5, 50e-9, 2e6, 400e-9) == pytest.approx(0.1 * math.exp(-4), rel=1e-9)
    # still slewing at the end of a 100 ns phase
    assert loop.settling_error(-0.5, 50e-9, 2e6, 100e-9) == pytest.approx(-0.3, rel=1e-9)


def test_charge_at_rest_moves_the_mean_by_its_share_of_full_scale():
    cx = 1.5 * PF
    parameters = replace(loop.balanced(loop.ideal(), cx), charge_at_rest=0.9e-15)
    # 0.9 fC a cycle against vref Cref = 0.9 pC is 0.1% of full scale
    assert loop.mean(parameters, cx, 2000) == pytest.approx(1e-3, rel=0.02)


def test_good_parameter_file_is_read_in_si_units():
    parameters = model_parameters.read(GOOD_FILE)
    assert parameters.cref == pytest.approx(1.00119 * PF, rel=1e-5)
    assert parameters.oa1_gain == pytest.approx(10 ** (93.802 / 20), rel=1e-5)
    assert parameters.oa1_ugf_integrate == pytest.approx(2.60507e6, rel=1e-5)
    assert parameters.r_switch == pytest.approx(267.294, rel=1e-5)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / model_parameters.FILE_NAME
    original = model_parameters.read(GOOD_FILE)
    model_parameters.write(path, original)
    again = model_parameters.read(path)
    for field in ("cref", "coff", "cint", "oa1_gain", "oa2_gain", "charge_at_rest", "comparator_offset"):
        assert getattr(again, field) == pytest.approx(getattr(original, field), rel=1e-9, abs=1e-30)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_parameters.ParameterError, match="cannot read"):
        model_parameters.read(tmp_path / "none.txt")


def test_garbled_parameter_file_fails():
    with pytest.raises(model_parameters.ParameterError, match="line"):
        model_parameters.read(GARBLED_FILE)


def good_lines():
    with open(GOOD_FILE) as handle:
        return handle.read().splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "no value"),
    (lambda lines: lines + lines[:1], "twice"),
    (lambda lines: lines + ["cfoo_pf = 1.0"], "unknown"),
    (lambda lines: [line.replace("= ", "") if line.startswith("cref_pf") else line for line in lines], "not a name"),
    (lambda lines: [("cint_pf = nan" if line.startswith("cint_pf") else line) for line in lines], "finite"),
    (lambda lines: [("coff_pf = -1.5" if line.startswith("coff_pf") else line) for line in lines], "out of range"),
    (lambda lines: [("oa1_gain_db = 9O" if line.startswith("oa1_gain_db") else line) for line in lines],
     "not a number"),
])
def test_each_garbling_fails(tmp_path, change, message):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(change(good_lines())) + "\n")
    with pytest.raises(model_parameters.ParameterError, match=message):
        model_parameters.read(path)


def test_run_folder_gives_its_corner(tmp_path):
    for corner in ("tt", "fast"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(GOOD_FILE, folder / model_parameters.FILE_NAME)
    assert model_parameters.locate(str(tmp_path), "fast").endswith(os.path.join("model", "fast",
                                                                                 model_parameters.FILE_NAME))
    with pytest.raises(model_parameters.ParameterError, match="0 model bench runs"):
        model_parameters.locate(str(tmp_path), "slow")


def test_records_fail_on_a_garbled_file(capsys):
    assert records.main(["linearity", GARBLED_FILE]) == 1
    assert "line" in capsys.readouterr().err
    paths = [f"tt={GOOD_FILE}", f"slow={GOOD_FILE}", f"fast={GARBLED_FILE}"]
    assert records.main(["offset-gain"] + paths) == 1


def test_records_want_every_corner_once():
    with pytest.raises(model_parameters.ParameterError):
        records.corner_paths([f"tt={GOOD_FILE}", f"tt={GOOD_FILE}", f"fast={GOOD_FILE}"])
    with pytest.raises(model_parameters.ParameterError):
        records.corner_paths([f"tt={GOOD_FILE}", f"fast={GOOD_FILE}"])


def test_offset_and_gain_of_shifted_capacitors():
    # Coff 15 fF short reads +1.5% of full scale at 1.5 pF; Cref 2% large reads a gain error near -2%
    offset = loop.balanced(loop.ideal(coff=1.485 * PF), 1.5 * PF)
    assert records.offset_and_gain(offset, 512)["offset_pct_fs"] == pytest.approx(1.5, abs=0.02)
    gain = loop.balanced(loop.ideal(cref=1.02 * PF), 1.5 * PF)
    assert records.offset_and_gain(gain, 512)["gain_err_pct"] == pytest.approx(100 * (1 / 1.02 - 1), abs=0.05)


@pytest.mark.parametrize("model, transistors, worst", [
    ({"1.0p": -0.50, "1.5p": 0.00, "2.0p": 0.50}, {"1.0p": -0.497, "1.5p": 0.002, "2.0p": 0.501}, 0.3),
    ({"1.0p": -0.50, "1.5p": 0.00, "2.0p": 0.50}, {"1.0p": -0.499, "1.5p": 0.002, "2.0p": 0.506}, 0.6),
    ({"1.0p": -0.50, "1.5p": 0.00, "2.0p": 0.50}, {"1.0p": -0.499, "1.5p": -0.008, "2.0p": 0.502}, 0.8),
])
def test_worst_agreement_in_either_order(model, transistors, worst):
    assert bench.worst_agreement(model, transistors) == pytest.approx(worst, abs=1e-9)
    reversed_model = dict(reversed(list(model.items())))
    reversed_transistors = dict(reversed(list(transistors.items())))
    assert bench.worst_agreement(reversed_model, reversed_transistors) == pytest.approx(worst, abs=1e-9)
    assert bench.worst_agreement(transistors, model) == pytest.approx(worst, abs=1e-9)


def test_worst_agreement_needs_the_same_finite_points():
    with pytest.raises(bench.ModelBenchError):
        bench.worst_agreement({"1.0p": -0.5, "2.0p": 0.5}, {"1.0p": -0.5, "1.5p": 0.0})
    with pytest.raises(bench.ModelBenchError):
        bench.worst_agreement({"1.0p": -0.5}, {"1.0p": float("nan")})
    with pytest.raises(bench.ModelBenchError):
        bench.worst_agreement({}, {})


def write_rest_run(folder, drift, cycles=16, release=4.5e-6, vref=0.9):
    period = 1e-6
    time = np.arange(0, release + (cycles + 0.5) * period, 5e-9)
    clock = np.where(((time - 0.5e-6) % period) < period / 2, 1.8, 0.0)
    clock[time < 0.5e-6] = 0.0
    # X1 steps by the drift at each clock edge after the release, holding between edges
    after = np.clip(np.floor((time - release) / period) + 1, 0, None)
    x1 = drift * after + 0.003 * np.exp(-after)
    with open(os.path.join(folder, "model_rest.wave"), "w") as handle:
        handle.write("time v(clk) v(x1p) v(x1n)\n")
        for row in zip(time, clock, 0.9 + vref * x1 / 2, 0.9 - vref * x1 / 2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, "model_rest.facts"), "w") as handle:
        handle.write(f"vdd 1.8\nvref {vref}\nrelease {release}\ncycles {cycles}\n")


@pytest.mark.parametrize("drift", [3e-4, -2e-4])
def test_drift_at_rest_is_the_slope_after_settling(tmp_path, drift):
    write_rest_run(tmp_path, drift)
    assert bench.drift_at_rest(str(tmp_path)) == pytest.approx(drift, rel=0.03)


def test_drift_at_rest_fails_without_its_files(tmp_path):
    with pytest.raises(measure.MeasurementError):
        bench.drift_at_rest(str(tmp_path))


def test_drift_at_rest_fails_on_a_short_run(tmp_path):
    write_rest_run(tmp_path, 3e-4)
    facts = (tmp_path / "model_rest.facts").read_text().replace("cycles 16", "cycles 40")
    (tmp_path / "model_rest.facts").write_text(facts)
    with pytest.raises(bench.ModelBenchError, match="ends before"):
        bench.drift_at_rest(str(tmp_path))


def test_block_figures_must_all_be_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db             =  9.380200e+01\ngain_db = 93.802\n")
    assert bench.read_figures(str(log), ("gain_db",)) == {"gain_db": pytest.approx(93.802)}
    with pytest.raises(bench.ModelBenchError, match="lacks"):
        bench.read_figures(str(log), ("gain_db", "slew_v_per_us"))
    log.write_text("gain_db = 93.802\ngain_db = 80.1\n")
    with pytest.raises(bench.ModelBenchError, match="twice"):
        bench.read_figures(str(log), ("gain_db",))
    log.write_text("gain_db = nan\n")
    with pytest.raises(bench.ModelBenchError):
        bench.read_figures(str(log), ("gain_db",))


def test_comparator_ramp_is_cut_in_its_own_deck():
    text = bench.deck_text("cmp", "/header.spice", "/cells.spice", bench.COMPARATOR_RAMP)
    assert ".param vramp = 10m" in text and ".param nramp = 20" in text
    assert text.splitlines()[1:3] == [".include /header.spice", ".include /cells.spice"]
    with pytest.raises(bench.ModelBenchError):
        bench.deck_text("cmp", "/header.spice", "/cells.spice", {"nosuch": "1"})


def test_untripped_comparator_fails():
    blocks = {"cmp": {"offset_mv": 1000.0, "hyst_mv": 1000.0}}
    with pytest.raises(bench.ModelBenchError, match="trip"):
        bench.parameter_figures(blocks, {}, 0.9)
