import math
import os
import re
import sys

import numpy as np

OFFSET_CAPACITANCE = 1.5e-12
FULL_SCALE = 1e-12
G1 = 0.25


class MeasurementError(Exception):
    pass


def read_wave(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not names or names[0] != "time":
        raise MeasurementError(f"{path} has no header of vector names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise MeasurementError(f"{path} does not have {len(names)} columns on every line")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path} has time that does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_facts(path):
    facts = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                name, value = line.split()
                facts[name] = float(value)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not a name and a number") from error
    return facts


FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$")


def read_figures(path, names):
    """The named figures of a run log's "name = number" lines, each printed at least once with one value."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is {text}")
        # a .meas line and its echo print the same figure to different digits
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12):
            raise MeasurementError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return figures


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def corrected_mean(bits, x1_start, x1_end, g1=G1):
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise MeasurementError("no counted cycles")
    levels = 2.0 * bits - 1.0
    return levels.mean() + (x1_end - x1_start) / (g1 * len(bits))


def expected_mean(cx):
    return (cx - OFFSET_CAPACITANCE) / FULL_SCALE


def counted_starts(wave, vdd, cycles):
    """The rising edges that start the counted cycles after the release of reset, with the one
    after the last, and the clock period."""
    time = wave["time"]
    edges = crossings(time, wave["v(clk)"], vdd / 2, rising=True)
    release = crossings(time, wave["v(rst_i)"], vdd / 2, rising=False)
    if len(release) == 0:
        raise MeasurementError("reset is never released")
    if len(edges) < 2:
        raise MeasurementError("the clock has fewer than two rising edges")
    period = np.median(np.diff(edges))

    # the edge that released reset comes a few ns before reset falls
    first = np.searchsorted(edges, release[0] + 0.1 * period) - 1
    if first < 0 or first + cycles >= len(edges):
        raise MeasurementError(f"the run does not hold {cycles} counted cycles after reset")
    return edges[first:first + cycles + 1], period


def counted_samples(wave, vdd, vref, cycles):
    """Bits of the cycles counted from the release of reset, and X1 at the start of each and after the last.

    Cycle n starts at clock edge n with p1 (int1 holds, the comparator latches) and integrates in p2.
    X1 is read late in p1 and each bit late in p2, where both are settled.
    """
    time = wave["time"]
    starts, period = counted_starts(wave, vdd, cycles)
    x1 = (wave["v(xdut.xmod.x1p)"] - wave["v(xdut.xmod.x1n)"]) / vref
    x1_samples = np.interp(starts + 0.45 * period, time, x1)
    bits = np.interp(starts[:-1] + 0.9 * period, time, wave["v(bit)"]) > vdd / 2
    return bits, x1_samples


def p2_movement(wave, vdd, cycles):
    """The largest step of the summing nodes in p2 and X1's steepest slope there, over the counted cycles.

    The summing nodes' differential level in p2 is taken against its level late in p1, and the
    slope is X1's differential change between neighbouring points of the wave, in V/us.
    """
    for node in ("v(xdut.xmod.xint1.suma)", "v(xdut.xmod.xint1.sumb)"):
        if node not in wave:
            raise MeasurementError(f"the wave lacks {node}")
    time = wave["time"]
    starts, period = counted_starts(wave, vdd, cycles)
    summing = wave["v(xdut.xmod.xint1.suma)"] - wave["v(xdut.xmod.xint1.sumb)"]
    x1 = wave["v(xdut.xmod.x1p)"] - wave["v(xdut.xmod.x1n)"]
    slope = np.abs(np.diff(x1) / np.diff(time)) * 1e-6
    step, steepest = 0.0, 0.0
    for start in starts[:-1]:
        held = np.interp(start + 0.45 * period, time, summing)
        window = (time >= start + 0.5 * period) & (time < start + period)
        if np.count_nonzero(window) < 2:
            raise MeasurementError("p2 holds fewer than two points of the wave")
        step = max(step, float(np.max(np.abs(summing[window] - held))))
        steepest = max(steepest, float(np.max(slope[window[1:] & window[:-1]])))
    return {"sum_step_max_mv": 1e3 * step, "x1_slope_max_v_per_us": steepest}


def fitted_g1(bits, x1_samples):
    """int1's own weight, from the step of X1 in each cycle against that cycle's bit.

    Each step is g1 (u - v), so a straight line through the steps against v has slope -g1.
    """
    levels = 2.0 * np.asarray(bits) - 1.0
    steps = np.diff(np.asarray(x1_samples, dtype=float))
    if len(steps) != len(levels) or len(levels) < 4:
        raise MeasurementError("too few cycles to fit g1")
    if np.all(levels == levels[0]):
        raise MeasurementError("every bit is the same, so g1 cannot be fitted")
    slope = np.polyfit(levels, steps, 1)[0]
    if not np.isfinite(slope) or -slope <= 0:
        raise MeasurementError(f"X1 does not step against the bits (slope {slope:.3g})")
    return -slope


def run_facts(folder, stem):
    facts = read_facts(os.path.join(folder, f"{stem}.facts"))
    for name in ("cx", "vref", "vdd"):
        if name not in facts:
            raise MeasurementError(f"{stem}.facts lacks {name}")
    return facts


def window_mean(facts, wave, cycles, fit_g1=False):
    """The corrected mean of the counted cycles, with the nominal g1 or one fitted to the run."""
    bits, x1_samples = counted_samples(wave, facts["vdd"], facts["vref"], cycles)
    x1_start, x1_end = x1_samples[0], x1_samples[-1]
    g1 = fitted_g1(bits, x1_samples) if fit_g1 else G1
    mean = corrected_mean(bits, x1_start, x1_end, g1)
    target = expected_mean(facts["cx"])
    figures = {
        "mean_raw": (2.0 * bits - 1.0).mean(),
        "x1_change": x1_end - x1_start,
        "mean_corrected": mean,
        "mean_target": target,
        "err_pct_fs": 100.0 * abs(mean - target),
    }
    if fit_g1:
        figures["g1"] = g1
    return figures


def mean128(folder, cycles=128, stem="mean128", fit_g1=False):
    facts = run_facts(folder, stem)
    wave = read_wave(os.path.join(folder, f"{stem}.wave"))
    return window_mean(facts, wave, cycles, fit_g1)


CODE_BITS = 16
CODE_SCALE = 32768


def expected_code(cx):
    return int(np.clip(np.floor(CODE_SCALE * expected_mean(cx) + 0.5), -CODE_SCALE, CODE_SCALE - 1))


def held_code(wave, vdd):
    """The two's-complement code held with data-ready at the end of a conversion."""
    try:
        ready = wave["v(drdy)"]
        levels = [wave[f"v(code{bit})"] for bit in range(CODE_BITS - 1, -1, -1)]
    except KeyError as missing:
        raise MeasurementError(f"the wave lacks {missing}") from None
    time = wave["time"]
    rises = crossings(time, ready, vdd / 2, rising=True)
    if len(rises) == 0 or ready[-1] < vdd / 2:
        raise MeasurementError("data-ready does not rise and hold to the end of the run")
    # read halfway between the rise of data-ready and the end, clear of the bridges' edges
    moment = (rises[-1] + time[-1]) / 2
    word = 0
    for level in levels:
        value = np.interp(moment, time, level)
        if abs(value - vdd / 2) < 0.4 * vdd:
            raise MeasurementError(f"a code bit sits at {value:.3g} V, between the logic levels")
        word = 2 * word + int(value > vdd / 2)
    return word - (1 << CODE_BITS) if word >= 1 << (CODE_BITS - 1) else word


def conversion(folder, cycles=128, fit_g1=False):
    """A full conversion from enable: the corrected mean of its first counted cycles, and its code."""
    facts = run_facts(folder, "convert")
    wave = read_wave(os.path.join(folder, "convert.wave"))
    figures = window_mean(facts, wave, cycles, fit_g1)
    figures["code"] = held_code(wave, facts["vdd"])
    figures["code_target"] = expected_code(facts["cx"])
    return figures


SLEEP_DELAY = 10e-6
SLEEP_WINDOW = 1e-6


def window_average(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], which the samples must span."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"the run does not span {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def convert(folder):
    """The code's error, data-ready after enable, and the supply current 10 us after data-ready."""
    facts = run_facts(folder, "convert")
    wave = read_wave(os.path.join(folder, "convert.wave"))
    vdd = facts["vdd"]
    time = wave["time"]
    try:
        enable_level, ready_level, supply = wave["v(en)"], wave["v(drdy)"], wave["i(vsupply)"]
    except KeyError as missing:
        raise MeasurementError(f"the wave lacks {missing}") from None

    enable = crossings(time, enable_level, vdd / 2, rising=True)
    if len(enable) == 0:
        raise MeasurementError("enable never rises")
    ready = crossings(time, ready_level, vdd / 2, rising=True)
    ready = ready[ready > enable[0]]
    if len(ready) == 0:
        raise MeasurementError("data-ready never rises after enable")

    code = held_code(wave, vdd)
    target = expected_mean(facts["cx"])
    mean = window_mean(facts, wave, 128)
    after = ready[0] + SLEEP_DELAY
    return {
        "err_pct_fs": 100.0 * abs(code / CODE_SCALE - target),
        "code": code,
        "code_target": expected_code(facts["cx"]),
        "mean_err_pct_fs": mean["err_pct_fs"],
        "t_ready_us": 1e6 * (ready[0] - enable[0]),
        "idd_after_ua": -1e6 * window_average(time, supply, after, after + SLEEP_WINDOW),
    }


def ready_codes(wave, vdd):
    """Each rise of data-ready with the code held while it stays high, read halfway through."""
    try:
        ready = wave["v(drdy)"]
    except KeyError as missing:
        raise MeasurementError(f"the wave lacks {missing}") from None
    time = wave["time"]
    rises = crossings(time, ready, vdd / 2, rising=True)
    falls = crossings(time, ready, vdd / 2, rising=False)
    readings = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        start = max(np.searchsorted(time, rise) - 1, 0)
        inside = (time >= time[start]) & (time <= end)
        held = {name: values[inside] for name, values in wave.items()}
        held["time"] = time[inside]
        if len(held["time"]) < 2:
            raise MeasurementError(f"data-ready at {rise:.4g} s is too short to read a code")
        readings.append((rise, held_code(held, vdd)))
    return readings


def overload_reset(folder):
    """An overloaded conversion, then one at the sensor's own capacitance: both codes and the second's error."""
    facts = run_facts(folder, "overload")
    wave = read_wave(os.path.join(folder, "overload.wave"))
    readings = ready_codes(wave, facts["vdd"])
    if len(readings) != 2:
        raise MeasurementError(f"the run holds {len(readings)} conversions, not two")
    (_, first), (_, second) = readings
    return {
        "code_first": first,
        "code_first_target": expected_code(facts["cx_first"]),
        "code_second": second,
        "err_second_pct_fs": 100.0 * abs(second / CODE_SCALE - expected_mean(facts["cx"])),
    }


def overload_abort(folder):
    """A conversion cut short by enable: data-ready before the restart, sleep current, and the next code."""
    facts = run_facts(folder, "overload")
    for name in ("tdrop", "tagain"):
        if name not in facts:
            raise MeasurementError(f"overload.facts lacks {name}")
    wave = read_wave(os.path.join(folder, "overload.wave"))
    time = wave["time"]
    readings = ready_codes(wave, facts["vdd"])
    early = [rise for rise, _ in readings if rise < facts["tagain"]]
    late = [(rise, code) for rise, code in readings if rise >= facts["tagain"]]
    if len(late) != 1:
        raise MeasurementError(f"the run holds {len(late)} conversions after the restart, not one")
    rise, code = late[0]
    after = facts["tdrop"] + SLEEP_DELAY
    try:
        supply = wave["i(vsupply)"]
    except KeyError as missing:
        raise MeasurementError(f"the wave lacks {missing}") from None
    return {
        "ready_before_restart": len(early),
        "idd_after_drop_ua": -1e6 * window_average(time, supply, after, after + SLEEP_WINDOW),
        "code": code,
        "err_pct_fs": 100.0 * abs(code / CODE_SCALE - expected_mean(facts["cx"])),
        "t_ready_us": 1e6 * (rise - facts["tagain"]),
    }


# a diode-connected bias node moves about Vov/100 for 2% of its current
BIAS_TOLERANCE = 1e-3
RESET_TOLERANCE = 0.01
SUMMING_TOLERANCE = 5e-3
COMMON_MODE_TOLERANCE = 0.01
FINAL_CYCLES = 4


def last_violation(time, error, tolerance, start, stop):
    """The last time in [start, stop] at which |error| exceeds tolerance, or start if none."""
    inside = (time >= start) & (time <= stop)
    late = np.nonzero(inside & (np.abs(error) > tolerance))[0]
    if len(late) == 0:
        return start
    return time[min(late[-1] + 1, len(time) - 1)]


def cycle_average(time, values, period):
    """Mean over the clock period ending at each sample, so that switching kicks average out."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    earlier = np.interp(time - period, time, integral, left=0.0)
    span = np.minimum(period, time - time[0])
    span[span == 0] = 1.0
    average = (integral - earlier) / span
    average[0] = values[0]
    return average


def startup(folder):
    facts = read_facts(os.path.join(folder, "startup.facts"))
    for name in ("vref", "vdd", "tclk"):
        if name not in facts:
            raise MeasurementError(f"startup.facts lacks {name}")
    vdd, vref = facts["vdd"], facts["vref"]
    wave = read_wave(os.path.join(folder, "startup.wave"))
    time = wave["time"]

    try:
        enable = crossings(time, wave["v(en)"], vdd / 2, rising=True)
        awake = crossings(time, wave["v(en_a)"], vdd / 2, rising=True)
        release = crossings(time, wave["v(rst_i)"], vdd / 2, rising=False)
    except KeyError as missing:
        raise MeasurementError(f"the wave lacks {missing}") from None
    if len(enable) == 0 or len(release) == 0:
        raise MeasurementError("enable never rises or reset is never released")
    enable, release = enable[0], release[0]
    awake = awake[awake >= enable]
    if len(awake) == 0:
        raise MeasurementError("en_a never rises after enable")
    if time[-1] - release < 2e-6:
        raise MeasurementError("the run ends too soon after reset to give final bias values")

    # bias levels as clock-cycle means, final from the end of the run
    bias_times = []
    for node in ("v(xdut.ib1)", "v(xdut.ib2)"):
        level = cycle_average(time, wave[node], facts["tclk"])
        bias_times.append(last_violation(time, level - level[-1], BIAS_TOLERANCE, enable, time[-1]))

    x1 = (wave["v(xdut.xmod.x1p)"] - wave["v(xdut.xmod.x1n)"]) / vref
    x2 = (wave["v(xdut.xmod.x2p)"] - wave["v(xdut.xmod.x2n)"]) / vref
    vcmi = wave["v(xdut.vcmi)"]
    reset_times = [
        last_violation(time, x1, RESET_TOLERANCE, enable, release),
        last_violation(time, x2, RESET_TOLERANCE, enable, release),
    ]
    # the summing nodes' level as cycle means, because each p2 joins S to them for a moment
    for node in ("v(xdut.xmod.xint1.suma)", "v(xdut.xmod.xint1.sumb)"):
        offset = cycle_average(time, wave[node] - vcmi, facts["tclk"])
        reset_times.append(last_violation(time, offset, SUMMING_TOLERANCE, enable, release))

    # each integrator's output common mode as cycle means against its level at the end of
    # the run, judged through the first cycle after the release as well. The end level is the
    # mean of the last cycles' means, since the running level moves with the signal and the
    # chopper by a few mV from cycle to cycle
    common_mode_times = []
    for positive, negative in (("x1p", "x1n"), ("x2p", "x2n")):
        level = (wave[f"v(xdut.xmod.{positive})"] + wave[f"v(xdut.xmod.{negative})"]) / 2
        level = cycle_average(time, level, facts["tclk"])
        final = level[time >= time[-1] - FINAL_CYCLES * facts["tclk"]].mean()
        common_mode_times.append(last_violation(time, level - final, COMMON_MODE_TOLERANCE,
                                                enable, release + facts["tclk"]))

    settled = max(bias_times + reset_times + common_mode_times)
    return {
        "t_awake_us": 1e6 * (awake[0] - enable),
        "t_release_us": 1e6 * (release - enable),
        "t_bias_us": 1e6 * (max(bias_times) - enable),
        "t_reset_us": 1e6 * (max(reset_times) - enable),
        "t_common_mode_us": 1e6 * (max(common_mode_times) - enable),
        "t_settle_us": 1e6 * (settled - enable),
    }


BENCHES = {"mean128": mean128, "startup": startup, "convert": convert,
           "overload_reset": overload_reset, "overload_abort": overload_abort}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m benches.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
