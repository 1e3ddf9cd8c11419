import numpy as np
import pytest

from benches import measure

VDD = 1.8
VREF = 0.9
PERIOD = 1e-6
STEP = 20e-9


def first_order_bits(level, cycles, gain=1.0):
    state, bits = 0.0, []
    for _ in range(cycles):
        bit = state > 0
        state += gain * (level - (1 if bit else -1))
        bits.append(bit)
    return np.array(bits), state


def synthetic_wave(bits, x1_start, x1_end, release_cycle=5, idle_cycles=3):
    """A run whose reset falls at one clock edge, then holds the given bits, each through its p2."""
    total = release_cycle + len(bits) + idle_cycles
    time = np.arange(0, total * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    reset = np.where(time < (release_cycle * PERIOD + 3e-9), VDD, 0.0)
    cycle = np.floor(time / PERIOD).astype(int) - release_cycle
    inside = (cycle >= 0) & (cycle < len(bits))
    bit = np.zeros_like(time)
    bit[inside] = np.where(bits[cycle[inside]], VDD, 0.0)
    x1 = np.where(cycle < len(bits), x1_start, x1_end)
    outp = 0.9 + VREF * x1 / 2
    outn = 0.9 - VREF * x1 / 2
    return {"time": time, "v(clk)": clock, "v(rst_i)": reset, "v(bit)": bit,
            "v(xdut.xmod.x1p)": outp, "v(xdut.xmod.x1n)": outn}


def write_wave(path, wave):
    names = list(wave)
    table = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table)


def test_corrected_mean_adds_integrator_change():
    bits = np.array([1, 0, 1, 1])
    assert measure.corrected_mean(bits, 0.0, 0.0) == pytest.approx(0.5)
    assert measure.corrected_mean(bits, 0.1, 0.3) == pytest.approx(0.5 + 0.2 / (0.25 * 4))
    assert measure.corrected_mean(bits, 0.3, 0.1) == pytest.approx(0.5 - 0.2 / (0.25 * 4))


def test_corrected_mean_is_exact_for_a_lossless_integrator():
    level = 0.3137
    bits, state = first_order_bits(level, 128)
    # a first-order loop with unit gain is int1 with g1 = 1
    assert measure.corrected_mean(bits, 0.0, state, g1=1.0) == pytest.approx(level, abs=1e-12)


def test_expected_mean_spans_half_of_full_scale():
    assert measure.expected_mean(1.0e-12) == pytest.approx(-0.5)
    assert measure.expected_mean(2.0e-12) == pytest.approx(0.5)


def test_crossings_tell_rising_from_falling():
    time = np.arange(10.0)
    values = np.array([0, 0, 2, 2, 0, 0, 2, 2, 2, 0], dtype=float)
    assert list(measure.crossings(time, values, 1.0, rising=True)) == pytest.approx([1.5, 5.5])
    assert list(measure.crossings(time, values, 1.0, rising=False)) == pytest.approx([3.5, 8.5])


def test_window_reads_bits_and_state(tmp_path):
    bits = np.array([True, False, False, True, True, True, False, True])
    wave = synthetic_wave(bits, 0.02, -0.13)
    write_wave(tmp_path / "mean128.wave", wave)
    read = measure.read_wave(tmp_path / "mean128.wave")
    counted, x1 = measure.counted_samples(read, VDD, VREF, len(bits))
    assert list(counted) == list(bits)
    assert len(x1) == len(bits) + 1
    assert x1[0] == pytest.approx(0.02)
    assert x1[-1] == pytest.approx(-0.13)


def test_window_refuses_a_short_run():
    wave = synthetic_wave(np.ones(8, dtype=bool), 0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.counted_samples(wave, VDD, VREF, 128)


def test_mean128_from_files(tmp_path):
    bits, state = first_order_bits(-0.3, 128, gain=0.25)
    write_wave(tmp_path / "mean128.wave", synthetic_wave(bits, 0.0, state))
    (tmp_path / "mean128.facts").write_text("cx 1.2E-12\nvref 0.9\nvdd 1.8\n")
    figures = measure.mean128(tmp_path)
    assert figures["mean_corrected"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["err_pct_fs"] == pytest.approx(0.0, abs=1e-6)

    (tmp_path / "mean128.facts").write_text("cx 1.7E-12\nvref 0.9\nvdd 1.8\n")
    assert measure.mean128(tmp_path)["err_pct_fs"] == pytest.approx(50.0)


@pytest.mark.parametrize("text", ["", "time v(clk)\n0 0\n1e-9 x\n", "volts v(clk)\n0 0\n1 1\n",
                                  "time v(clk)\n0 0 0\n1e-9 1\n", "time v(clk)\n1e-9 0\n0 1\n"])
def test_garbled_wave_fails(tmp_path, text):
    (tmp_path / "bad.wave").write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_wave(tmp_path / "bad.wave")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.mean128(tmp_path)
    (tmp_path / "mean128.facts").write_text("cx 1.2E-12\nvref 0.9\n")
    with pytest.raises(measure.MeasurementError):
        measure.mean128(tmp_path)
    (tmp_path / "mean128.facts").write_text("cx 1.2E-12 pF\n")
    with pytest.raises(measure.MeasurementError):
        measure.mean128(tmp_path)


def test_post_script_exits_nonzero_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["mean128"]) != 0
    assert measure.main(["startup"]) != 0
    assert measure.main([]) != 0
    assert "err_pct_fs" not in capsys.readouterr().out


def test_last_violation_finds_the_latest_excursion():
    time = np.arange(10.0)
    error = np.array([5, 5, 0, 0, 3, 0, 0, 0, 0, 0], dtype=float)
    assert measure.last_violation(time, error, 1.0, 0.0, 9.0) == 5.0
    assert measure.last_violation(time, -error, 1.0, 0.0, 9.0) == 5.0
    assert measure.last_violation(time, error, 4.0, 0.0, 9.0) == 2.0
    assert measure.last_violation(time, np.zeros(10), 1.0, 3.0, 9.0) == 3.0


def startup_wave(bias_step_at, reset_done_at):
    time = np.arange(0, 12e-6, 10e-9)
    wave = {"time": time}
    wave["v(en)"] = np.where(time > 1e-6, VDD, 0.0)
    wave["v(en_a)"] = np.where(time > 1.1e-6, VDD, 0.0)
    wave["v(rst_i)"] = np.where((time > 1.1e-6) & (time < 5.1e-6), VDD, 0.0)
    # switching kicks of 3 mV that average out over each clock period
    kick = 3e-3 * np.sign(np.sin(2 * np.pi * time / 1e-6))
    wave["v(xdut.ib1)"] = np.where(time < bias_step_at[0], 0.5, 0.6) + kick
    wave["v(xdut.ib2)"] = np.where(time < bias_step_at[1], 0.4, 0.7)
    wave["v(xdut.vcmi)"] = np.full_like(time, 0.25)
    wave["v(xdut.xmod.xint1.suma)"] = np.full_like(time, 0.25)
    wave["v(xdut.xmod.xint1.sumb)"] = np.full_like(time, 0.25)
    wave["v(xdut.xmod.x1p)"] = np.where(time < reset_done_at, 0.95, 0.9)
    wave["v(xdut.xmod.x1n)"] = np.where(time < reset_done_at, 0.85, 0.9)
    wave["v(xdut.xmod.x2p)"] = np.full_like(time, 0.9)
    wave["v(xdut.xmod.x2n)"] = np.full_like(time, 0.9)
    return wave


@pytest.mark.parametrize("first, second", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_startup_takes_the_later_bias_node(tmp_path, first, second):
    write_wave(tmp_path / "startup.wave", startup_wave((first, second), 1.5e-6))
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    figures = measure.startup(tmp_path)
    # the later step plus the one-period average that follows it
    assert figures["t_bias_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["t_settle_us"] == pytest.approx(3.0, abs=0.05)


def test_startup_times_en_a_and_the_release_from_enable(tmp_path):
    wave = startup_wave((1.2e-6, 1.2e-6), 1.5e-6)
    time = wave["time"]
    wave["v(en_a)"] = np.where(time > 1.3e-6, VDD, 0.0)
    write_wave(tmp_path / "startup.wave", wave)
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    figures = measure.startup(tmp_path)
    assert figures["t_awake_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["t_release_us"] == pytest.approx(4.1, abs=0.01)


@pytest.mark.parametrize("node", ["v(en_a)", "v(rst_i)"])
def test_startup_without_en_a_or_reset_fails(tmp_path, node):
    wave = startup_wave((1.2e-6, 1.2e-6), 1.5e-6)
    del wave[node]
    write_wave(tmp_path / "startup.wave", wave)
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    with pytest.raises(measure.MeasurementError):
        measure.startup(tmp_path)


def test_startup_counts_an_integrator_that_resets_late(tmp_path):
    write_wave(tmp_path / "startup.wave", startup_wave((1.2e-6, 1.2e-6), 4.0e-6))
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    figures = measure.startup(tmp_path)
    assert figures["t_reset_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["t_settle_us"] == pytest.approx(3.0, abs=0.02)


def test_cycle_average_of_a_square_wave():
    time = np.arange(0, 5e-6, 1e-9)
    values = 0.7 + 0.01 * np.sign(np.sin(2 * np.pi * time / 1e-6))
    average = measure.cycle_average(time, values, 1e-6)
    late = time > 1.5e-6
    assert np.max(np.abs(average[late] - 0.7)) < 5e-5
    step = np.where(time < 2e-6, 0.5, 0.6)
    average = measure.cycle_average(time, step, 1e-6)
    assert average[np.searchsorted(time, 2.5e-6)] == pytest.approx(0.55, abs=1e-3)
    assert average[np.searchsorted(time, 3.2e-6)] == pytest.approx(0.6, abs=1e-6)


def test_startup_counts_a_summing_node_held_off_vcmi(tmp_path):
    wave = startup_wave((1.2e-6, 1.2e-6), 1.5e-6)
    time = wave["time"]
    wave["v(xdut.xmod.xint1.sumb)"] = np.where(time < 3.0e-6, 0.3, 0.25)
    write_wave(tmp_path / "startup.wave", wave)
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    figures = measure.startup(tmp_path)
    # the cycle mean comes within 5 mV of vcmi 0.9 of a period after the step
    assert figures["t_reset_us"] == pytest.approx(2.9, abs=0.05)


@pytest.mark.parametrize("late", ["x1", "x2"])
def test_startup_counts_an_output_common_mode_that_settles_late(tmp_path, late):
    wave = startup_wave((1.2e-6, 1.2e-6), 1.5e-6)
    time = wave["time"]
    # 30 mV of common mode left until 5.3 us, past the release at 5.1 us
    for side in ("p", "n"):
        wave[f"v(xdut.xmod.{late}{side})"] = np.where(time < 5.3e-6, 0.93, 0.9)
    write_wave(tmp_path / "startup.wave", wave)
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    figures = measure.startup(tmp_path)
    # the cycle mean comes within 10 mV two thirds of a period after the step
    assert figures["t_common_mode_us"] == pytest.approx(4.97, abs=0.05)
    assert figures["t_settle_us"] == pytest.approx(4.97, abs=0.05)
    assert figures["t_reset_us"] == pytest.approx(0.5, abs=0.6)


def test_startup_ignores_common_mode_moves_long_after_the_release(tmp_path):
    wave = startup_wave((1.2e-6, 1.2e-6), 1.5e-6)
    time = wave["time"]
    wave["v(xdut.xmod.x1p)"] = np.where((time > 7e-6) & (time < 8e-6), 0.95, 0.9)
    wave["v(xdut.xmod.x1n)"] = np.full_like(time, 0.9)
    write_wave(tmp_path / "startup.wave", wave)
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    assert measure.startup(tmp_path)["t_common_mode_us"] < 1.0


def conversion_wave(code, ready=True, level=None):
    """A conversion whose first bits give a mean of about -0.3, then data-ready and a held code."""
    bits, state = first_order_bits(-0.3, 128, gain=0.25)
    wave = synthetic_wave(bits, 0.0, state, idle_cycles=6)
    time = wave["time"]
    done = time > time[-1] - 3 * PERIOD
    wave["v(drdy)"] = np.where(done & ready, VDD, 0.0)
    word = code & 0xFFFF
    for bit in range(16):
        wave[f"v(code{bit})"] = np.where(done & bool(word >> bit & 1), VDD, 0.0)
    if level is not None:
        wave["v(code3)"] = np.where(done, level, 0.0)
    return wave


@pytest.mark.parametrize("code", [-9830, 9830, 32767, -32768, 0, 1])
def test_held_code_reads_the_bits_as_twos_complement(code):
    assert measure.held_code(conversion_wave(code), VDD) == code


def test_held_code_needs_data_ready_and_clean_levels():
    with pytest.raises(measure.MeasurementError):
        measure.held_code(conversion_wave(100, ready=False), VDD)
    with pytest.raises(measure.MeasurementError):
        measure.held_code(conversion_wave(100, level=0.9), VDD)
    wave = conversion_wave(100)
    del wave["v(code15)"]
    with pytest.raises(measure.MeasurementError):
        measure.held_code(wave, VDD)


@pytest.mark.parametrize("cx, code", [(1.0e-12, -16384), (2.0e-12, 16384), (1.2e-12, -9830),
                                      (2.5e-12, 32767), (0.4e-12, -32768)])
def test_expected_code_rounds_and_saturates(cx, code):
    assert measure.expected_code(cx) == code


def test_conversion_from_files(tmp_path):
    write_wave(tmp_path / "convert.wave", conversion_wave(-9830))
    (tmp_path / "convert.facts").write_text("cx 1.2E-12\nvref 0.9\nvdd 1.8\n")
    figures = measure.conversion(tmp_path)
    assert figures["mean_corrected"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["code"] == -9830
    assert figures["code_target"] == -9830
    (tmp_path / "convert.facts").write_text("cx 1.2E-12\nvdd 1.8\n")
    with pytest.raises(measure.MeasurementError):
        measure.conversion(tmp_path)


def test_counted_mean_of_a_shorter_window(tmp_path):
    bits, state = first_order_bits(0.2, 32, gain=0.25)
    write_wave(tmp_path / "calibrate.wave", synthetic_wave(bits, 0.0, state))
    (tmp_path / "calibrate.facts").write_text("cx 1.7E-12\nvref 0.9\nvdd 1.8\n")
    assert measure.mean128(tmp_path, 32, stem="calibrate")["mean_corrected"] == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.mean128(tmp_path, 128, stem="calibrate")


def first_order_states(level, cycles, gain):
    state, bits, states = 0.0, [], [0.0]
    for _ in range(cycles):
        bit = state > 0
        state += gain * (level - (1 if bit else -1))
        bits.append(bit)
        states.append(state)
    return np.array(bits), np.array(states)


@pytest.mark.parametrize("gain", [0.237, 0.2875])
def test_fitted_g1_recovers_the_loop_weight(gain):
    bits, states = first_order_states(0.4719, 32, gain)
    assert measure.fitted_g1(bits, states) == pytest.approx(gain, rel=1e-9)


def test_fitted_g1_makes_a_short_mean_exact(tmp_path):
    # a loop whose g1 is 5% below nominal, read over 32 cycles that end far from where they began
    bits, states = first_order_states(0.4719, 32, 0.2375)
    assert abs(states[-1] - states[0]) > 0.1
    write_wave(tmp_path / "calibrate.wave", synthetic_wave(bits, states[0], states[-1]))
    (tmp_path / "calibrate.facts").write_text("cx 1.9719E-12\nvref 0.9\nvdd 1.8\n")
    nominal = measure.mean128(tmp_path, 32, stem="calibrate")
    assert "g1" not in nominal
    assert abs(nominal["mean_corrected"] - 0.4719) > 1e-3

    wave = synthetic_wave(bits, states[0], states[-1])
    cycle = np.floor(wave["time"] / PERIOD).astype(int) - 5
    x1 = states[np.clip(cycle, 0, len(bits))]
    wave["v(xdut.xmod.x1p)"] = 0.9 + VREF * x1 / 2
    wave["v(xdut.xmod.x1n)"] = 0.9 - VREF * x1 / 2
    write_wave(tmp_path / "calibrate.wave", wave)
    fitted = measure.mean128(tmp_path, 32, stem="calibrate", fit_g1=True)
    assert fitted["g1"] == pytest.approx(0.2375, rel=1e-6)
    assert fitted["mean_corrected"] == pytest.approx(0.4719, abs=1e-6)


def test_fitted_g1_refuses_a_run_it_cannot_fit():
    with pytest.raises(measure.MeasurementError):
        measure.fitted_g1(np.ones(16, dtype=bool), np.linspace(0, -1, 17))
    with pytest.raises(measure.MeasurementError):
        measure.fitted_g1(np.array([True, False] * 8), np.zeros(16))
    with pytest.raises(measure.MeasurementError):
        measure.fitted_g1(np.array([True, False] * 8), np.zeros(17))
    with pytest.raises(measure.MeasurementError):
        measure.fitted_g1(np.array([True, False]), np.zeros(3))


def sleep_wave(code, enable_at=0.3e-6, ready_at=136.25e-6):
    """A conversion whose supply falls from 150 uA to 0.5 uA 1 us after data-ready, and to 0.2 uA at 5 us."""
    bits, state = first_order_bits(-0.3, 128, gain=0.25)
    wave = synthetic_wave(bits, 0.0, state, idle_cycles=20)
    time = wave["time"]
    wave["v(en)"] = np.where(time > enable_at, VDD, 0.0)
    done = time > ready_at
    wave["v(drdy)"] = np.where(done, VDD, 0.0)
    word = code & 0xFFFF
    for bit in range(16):
        wave[f"v(code{bit})"] = np.where(done & bool(word >> bit & 1), VDD, 0.0)
    wave["i(vsupply)"] = np.select([time < ready_at + 1e-6, time < ready_at + 5e-6], [-150e-6, -0.5e-6], -0.2e-6)
    return wave


def test_convert_reads_code_ready_time_and_sleep_current(tmp_path):
    write_wave(tmp_path / "convert.wave", sleep_wave(-9700))
    (tmp_path / "convert.facts").write_text("cx 1.2E-12\nvref 0.9\nvdd 1.8\n")
    figures = measure.convert(tmp_path)
    assert figures["code"] == -9700
    assert figures["err_pct_fs"] == pytest.approx(100 * abs(-9700 / 32768 + 0.3), rel=1e-9)
    assert figures["mean_err_pct_fs"] == pytest.approx(0.0, abs=1e-6)
    assert figures["t_ready_us"] == pytest.approx(135.95, abs=0.03)
    assert figures["idd_after_ua"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("low, high", [(-9700, 9700), (9700, -9700)])
def test_convert_error_takes_the_sign_of_the_target(tmp_path, low, high):
    # a code of the wrong sign is far off, the right one close
    write_wave(tmp_path / "convert.wave", sleep_wave(low))
    (tmp_path / "convert.facts").write_text("cx 1.2E-12\nvref 0.9\nvdd 1.8\n")
    first = measure.convert(tmp_path)["err_pct_fs"]
    write_wave(tmp_path / "convert.wave", sleep_wave(high))
    second = measure.convert(tmp_path)["err_pct_fs"]
    assert sorted([first, second]) == pytest.approx([100 * abs(9700 / 32768 - 0.3), 100 * abs(9700 / 32768 + 0.3)])


def test_convert_fails_without_ready_enable_or_time_to_sleep(tmp_path):
    (tmp_path / "convert.facts").write_text("cx 1.2E-12\nvref 0.9\nvdd 1.8\n")
    wave = sleep_wave(100)
    wave["v(drdy)"] = np.zeros_like(wave["time"])
    write_wave(tmp_path / "convert.wave", wave)
    with pytest.raises(measure.MeasurementError):
        measure.convert(tmp_path)

    wave = sleep_wave(100)
    wave["v(en)"] = np.zeros_like(wave["time"])
    write_wave(tmp_path / "convert.wave", wave)
    with pytest.raises(measure.MeasurementError):
        measure.convert(tmp_path)

    # data-ready 2 us before the end leaves no window 10 us after it
    write_wave(tmp_path / "convert.wave", sleep_wave(100, ready_at=151e-6))
    with pytest.raises(measure.MeasurementError):
        measure.convert(tmp_path)

    wave = sleep_wave(100)
    del wave["i(vsupply)"]
    write_wave(tmp_path / "convert.wave", wave)
    with pytest.raises(measure.MeasurementError):
        measure.convert(tmp_path)


def test_window_average_of_a_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.window_average(time, values, 0.5, 2.5) == pytest.approx(2.5, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.window_average(time, values, 2.5, 3.5)


def two_conversions(first_code, second_code, second_ready=True):
    """Data-ready high from 20 to 30 us with one code, and from 60 us to the end with another."""
    time = np.arange(0, 80e-6, STEP)
    first = (time > 20e-6) & (time < 30e-6)
    second = (time > 60e-6) & second_ready
    wave = {"time": time, "v(drdy)": np.where(first | second, VDD, 0.0)}
    for bit in range(16):
        high = (first & bool((first_code & 0xFFFF) >> bit & 1)) | (second & bool((second_code & 0xFFFF) >> bit & 1))
        wave[f"v(code{bit})"] = np.where(high, VDD, 0.0)
    wave["v(en)"] = np.where((time < 24e-6) | (time > 40e-6), VDD, 0.0)
    wave["i(vsupply)"] = np.where((time > 25e-6) & (time < 40e-6), -0.3e-6, -150e-6)
    return wave


def test_ready_codes_reads_each_conversion():
    readings = measure.ready_codes(two_conversions(32767, -5), VDD)
    assert [code for _, code in readings] == [32767, -5]
    assert readings[0][0] == pytest.approx(20e-6, abs=STEP)
    assert readings[1][0] == pytest.approx(60e-6, abs=STEP)


def test_overload_reset_reads_both_codes(tmp_path):
    write_wave(tmp_path / "overload.wave", two_conversions(32767, 200))
    (tmp_path / "overload.facts").write_text("cx_first 3e-12\ncx 1.5e-12\nvref 0.9\nvdd 1.8\n")
    figures = measure.overload_reset(tmp_path)
    assert figures["code_first"] == 32767
    assert figures["code_first_target"] == 32767
    assert figures["code_second"] == 200
    assert figures["err_second_pct_fs"] == pytest.approx(100 * 200 / 32768)
    write_wave(tmp_path / "overload.wave", two_conversions(32767, 200, second_ready=False))
    with pytest.raises(measure.MeasurementError):
        measure.overload_reset(tmp_path)


def test_overload_abort_counts_early_ready_and_sleep_current(tmp_path):
    write_wave(tmp_path / "overload.wave", two_conversions(9000, 16300))
    (tmp_path / "overload.facts").write_text("cx 2e-12\nvref 0.9\nvdd 1.8\ntdrop 24e-6\ntagain 40e-6\n")
    figures = measure.overload_abort(tmp_path)
    assert figures["ready_before_restart"] == 1
    assert figures["idd_after_drop_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["code"] == 16300
    assert figures["t_ready_us"] == pytest.approx(20.0, abs=0.05)
    (tmp_path / "overload.facts").write_text("cx 2e-12\nvref 0.9\nvdd 1.8\ntdrop 24e-6\n")
    with pytest.raises(measure.MeasurementError):
        measure.overload_abort(tmp_path)


def p2_wave(cycles, ramp_cycle, ramp_volts, bump_cycle, bump_volts):
    """Counted cycles whose X1 ramps through one p2 and whose summing nodes bump in another."""
    wave = synthetic_wave(np.zeros(cycles, dtype=bool), 0.0, 0.0)
    time = wave["time"]
    cycle = np.floor(time / PERIOD).astype(int) - 5
    phase = np.mod(time, PERIOD)
    in_p2 = phase >= PERIOD / 2
    x1 = np.where(cycle > ramp_cycle, ramp_volts, 0.0)
    ramping = (cycle == ramp_cycle) & in_p2
    x1[ramping] = ramp_volts * (phase[ramping] - PERIOD / 2) / (PERIOD / 2)
    x1[(cycle == ramp_cycle) & ~in_p2] = 0.0
    summing = np.where((cycle == bump_cycle) & in_p2 & (phase < 0.6 * PERIOD), bump_volts, 0.0)
    wave["v(xdut.xmod.x1p)"] = 0.9 + x1 / 2
    wave["v(xdut.xmod.x1n)"] = 0.9 - x1 / 2
    wave["v(xdut.xmod.xint1.suma)"] = 0.25 + summing / 2
    wave["v(xdut.xmod.xint1.sumb)"] = 0.25 - summing / 2
    return wave


@pytest.mark.parametrize("sign", [1, -1])
def test_p2_movement_finds_the_step_and_the_slope(sign):
    # 0.5 V over the 0.5 us of p2 is 1 V/us, and the bump is 12 mV
    wave = p2_wave(8, 3, sign * 0.5, 6, sign * 0.012)
    figures = measure.p2_movement(wave, VDD, 8)
    assert figures["x1_slope_max_v_per_us"] == pytest.approx(1.0, rel=1e-6)
    assert figures["sum_step_max_mv"] == pytest.approx(12.0, rel=1e-6)


def test_p2_movement_ignores_cycles_past_the_count():
    wave = p2_wave(8, 6, 2.0, 7, 0.05)
    figures = measure.p2_movement(wave, VDD, 5)
    assert figures["x1_slope_max_v_per_us"] == 0.0
    assert figures["sum_step_max_mv"] == 0.0


def test_p2_movement_needs_the_summing_nodes():
    wave = p2_wave(8, 3, 0.5, 6, 0.012)
    del wave["v(xdut.xmod.xint1.sumb)"]
    with pytest.raises(measure.MeasurementError, match="sumb"):
        measure.p2_movement(wave, VDD, 8)


def test_startup_takes_the_end_level_over_the_last_cycles(tmp_path):
    wave = startup_wave((1.2e-6, 1.2e-6), 1.5e-6)
    time = wave["time"]
    # the running level swings 6 mV either way with a period of two cycles, and the run ends in
    # a low cycle, whose mean alone would put the reset level 14 mV off instead of 8
    swing = 6e-3 * np.sign(np.sin(2 * np.pi * (time - 6e-6) / 2e-6))
    level = np.where(time < 5.3e-6, 0.908, 0.9) + np.where(time > 6e-6, swing, 0.0)
    for side in ("p", "n"):
        wave[f"v(xdut.xmod.x1{side})"] = level
    write_wave(tmp_path / "startup.wave", wave)
    (tmp_path / "startup.facts").write_text("vref 0.9\nvdd 1.8\ntclk 1e-6\n")
    assert measure.startup(tmp_path)["t_common_mode_us"] < 0.1
