import numpy as np
import pytest

from benches import chopper

PERIOD = 1e-6
RELEASE = 4.5e-6
CYCLES = 16
VREF = 0.9


def write_run(folder, mode, steps, offset_seen=0.0):
    """A rest run whose X1 steps by steps[n] in cycle n, with offset_seen added in alternate states."""
    folder.mkdir()
    time_points = np.arange(0, RELEASE + (CYCLES + 1) * PERIOD, PERIOD / 40)
    phase = np.mod(time_points - PERIOD / 2, PERIOD)
    clock = np.where(phase < PERIOD / 2, 1.8, 0.0)
    cycle = np.floor((time_points - RELEASE) / PERIOD).astype(int)
    state = np.cumsum(np.concatenate(([0.0], steps)))
    x1 = np.where(cycle < 0, 0.0, state[np.clip(cycle, 0, len(steps))])
    x1 = x1 + offset_seen * (-1.0) ** np.clip(cycle, 0, None)
    lines = ["time v(clk) v(x1p) v(x1n)"]
    for row in zip(time_points, clock, 0.9 + 0.5 * VREF * x1, 0.9 - 0.5 * VREF * x1):
        lines.append(" ".join(f"{value:.12g}" for value in row))
    (folder / "chop_rest.wave").write_text("\n".join(lines) + "\n")
    (folder / "chop_rest.facts").write_text(
        f"vdd 1.8\nvref {VREF}\nrelease {RELEASE}\ncycles {CYCLES}\nmode {mode}\n")
    return str(folder)


def three_runs(folder, oa1, other, left, offset_seen=0.0, toggle_extra=0.0):
    cycles = CYCLES + 2
    alternating = (1 - left) * oa1 * (-1.0) ** np.arange(cycles)
    folder.mkdir()
    return {
        "straight": write_run(folder / "straight", 0, np.full(cycles, other + oa1), offset_seen),
        "crossed": write_run(folder / "crossed", 1, np.full(cycles, other - oa1), -offset_seen),
        "toggling": write_run(folder / "toggling", 2, other + toggle_extra + left * oa1 + alternating,
                              offset_seen),
    }


def six_runs(tmp_path, oa1, other, left, offset_seen=0.0, toggle_extra=0.0):
    sample = three_runs(tmp_path / "sample", oa1, other, left, offset_seen, toggle_extra)
    nominal = three_runs(tmp_path / "nominal", 0.0, 0.2 * other, 0.0, 0.0, toggle_extra)
    return sample, nominal


def test_ideal_chopper_alternates_all(tmp_path):
    result = chopper.figures(*six_runs(tmp_path, oa1=4e-3, other=3e-4, left=0.0, offset_seen=2e-3))
    assert result["chop_alternating"] == pytest.approx(1.0, abs=1e-3)
    assert result["oa1_drift"] == pytest.approx(4e-3, rel=1e-3)


def test_drift_of_toggling_itself_is_not_counted_as_left_in_place(tmp_path):
    result = chopper.figures(*six_runs(tmp_path, oa1=4e-3, other=3e-4, left=0.0, toggle_extra=1e-3))
    assert result["chop_alternating"] == pytest.approx(1.0, abs=1e-3)


def test_chopper_that_never_moves_alternates_nothing(tmp_path):
    cycles = CYCLES + 2
    folders = []
    for run, drift in (("sample", 4.3e-3), ("nominal", 1e-4)):
        (tmp_path / run).mkdir()
        steps = np.full(cycles, drift)
        folders.append({name: write_run(tmp_path / run / name, mode, steps) for name, mode in chopper.MODES.items()})
    result = chopper.figures(*folders)
    assert result["chop_alternating"] == 0.0


@pytest.mark.parametrize("left", [0.25, 0.5])
def test_partial_chopper(tmp_path, left):
    result = chopper.figures(*six_runs(tmp_path, oa1=-3e-3, other=5e-4, left=left, offset_seen=1e-3,
                                       toggle_extra=4e-4))
    assert result["chop_alternating"] == pytest.approx(1 - left, abs=2e-3)


def test_offset_seen_in_each_state_does_not_bias_the_drift():
    count = np.arange(11)
    samples = 0.01 + 2e-3 * count + 3e-3 * (-1.0) ** count
    assert chopper.drift(samples) == pytest.approx(2e-3, rel=1e-9)


def test_fraction_in_both_orders():
    nominal = {"straight": 0.0, "crossed": 0.0, "toggling": 0.0}
    assert chopper.alternating_fraction({"straight": 5e-3, "crossed": -3e-3, "toggling": 1e-3}, nominal)[0] == \
        pytest.approx(1.0)
    assert chopper.alternating_fraction({"straight": -3e-3, "crossed": 5e-3, "toggling": 1e-3}, nominal)[0] == \
        pytest.approx(1.0)
    assert chopper.alternating_fraction({"straight": 5e-3, "crossed": -3e-3, "toggling": 3e-3}, nominal)[0] == \
        pytest.approx(0.5)


def test_run_of_the_wrong_mode_fails(tmp_path):
    sample, nominal = six_runs(tmp_path, oa1=4e-3, other=0.0, left=0.0)
    sample["crossed"], sample["toggling"] = sample["toggling"], sample["crossed"]
    with pytest.raises(chopper.ChopperError):
        chopper.figures(sample, nominal)


def test_missing_run_fails(tmp_path):
    sample, nominal = six_runs(tmp_path, oa1=4e-3, other=0.0, left=0.0)
    del nominal["toggling"]
    with pytest.raises(chopper.ChopperError):
        chopper.figures(sample, nominal)


def test_garbled_wave_fails(tmp_path):
    sample, nominal = six_runs(tmp_path, oa1=4e-3, other=0.0, left=0.0)
    wave = tmp_path / "sample" / "straight" / "chop_rest.wave"
    wave.write_text(wave.read_text().replace("e-", "x-", 3))
    with pytest.raises(chopper.ChopperError):
        chopper.figures(sample, nominal)


def test_facts_without_mode_fail(tmp_path):
    sample, nominal = six_runs(tmp_path, oa1=4e-3, other=0.0, left=0.0)
    facts = tmp_path / "sample" / "toggling" / "chop_rest.facts"
    facts.write_text("\n".join(line for line in facts.read_text().splitlines() if not line.startswith("mode")))
    with pytest.raises(chopper.ChopperError):
        chopper.figures(sample, nominal)


@pytest.mark.parametrize("order", [(7, 8), (8, 7)])
def test_the_sample_with_the_largest_offset_is_judged(tmp_path, order):
    # seed 7 carries too little offset to reverse, seed 8 a chopper that leaves 30% in place
    given = {7: (1e-4, 0.0), 8: (3e-3, 0.3)}
    samples = {seed: three_runs(tmp_path / f"sample{seed}", given[seed][0], 3e-4, given[seed][1])
               for seed in order}
    nominal = three_runs(tmp_path / "nominal", 0.0, 6e-5, 0.0)
    result = chopper.figures_of_samples(samples, nominal)
    assert result["chop_sample"] == 8
    assert result["chop_alternating"] == pytest.approx(0.7, abs=1e-3)
    assert result["oa1_drift"] == pytest.approx(3e-3, rel=1e-3)


def test_no_sample_fails(tmp_path):
    nominal = three_runs(tmp_path / "nominal", 0.0, 6e-5, 0.0)
    with pytest.raises(chopper.ChopperError):
        chopper.figures_of_samples({}, nominal)
