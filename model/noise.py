import argparse
import math
import re
import sys

import numpy as np

from benches import measure
from model import logic

BOLTZMANN = 1.380649e-23
VREF = 0.9
FULL_SCALE = 1e-12
OFFSET_CAPACITANCE = 1.5e-12
LSB = FULL_SCALE / 32768
BENCH_CX = 2.0e-12
ROW_POINTS = (1.0e-12, 1.5e-12, 2.0e-12)
STUDY_POINTS = (1.0e-12, 1.25e-12, 1.5e-12, 1.75e-12, 2.0e-12)

G1 = 0.25
G2 = 1.0
G2_FEEDBACK = 0.5

# int1 and int2 capacitors in array units (15.66 um squares); Cref2 is an 11.03 um square
CINT1_UNITS = 8
CINT2_UNITS = 1
CS2_UNITS = 1
CREF2_UNITS = (11.03 / 15.66) ** 2

NOISE_FIGURES = ("c_s_pf", "c_trim_pf", "c_unit_pf", "c_mirror_pf", "c_gate_pf", "q_p2_ac", "q_p2_low_ac",
                 "q_p2_low_code_ac", "q_p2_low_chop_code_ac", "q_p1_ac", "oa1_out_noise_uv",
                 "oa1_out_noise_p1_uv")
SHARE_NAMES = ("s_reset", "trim_reset", "mirror_reset", "join_low_band", "join_high_band",
               "int2_sampling", "oa1_hold", "chopper")
CHOP_FIGURE = "chop_alternating"
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")

# the comparator bench prints 1000 mV where it finds no trip point
COMPARATOR_LIMIT_MV = 100.0


class NoiseError(Exception):
    pass


def read_figures(path, names):
    try:
        return measure.read_figures(path, names)
    except measure.MeasurementError as error:
        raise NoiseError(str(error)) from error


def read_temperature(path):
    try:
        with open(path) as handle:
            found = set(TEMPERATURE_LINE.findall(handle.read()))
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if len(found) != 1:
        raise NoiseError(f"{path} names {len(found)} analysis temperatures, not one")
    return float(found.pop())


def read_chop(path):
    """The alternating fraction of OA1's error charge from a chopper run's log, 0 without one."""
    if path is None:
        return 0.0
    fraction = read_figures(path, (CHOP_FIGURE,))[CHOP_FIGURE]
    if not 0.0 <= fraction <= 1.0:
        raise NoiseError(f"{path}: {CHOP_FIGURE} = {fraction} is outside 0 to 1")
    return fraction


def read_blocks(noise_log, oa1_loop_log, oa2_loop_log, cmp_log, chop_log=None):
    """Everything the model takes from the block runs of one corner, checked for sense."""
    blocks = read_figures(noise_log, NOISE_FIGURES)
    for name in NOISE_FIGURES:
        if blocks[name] <= 0:
            raise NoiseError(f"{noise_log}: {name} = {blocks[name]} is not positive")
    blocks["temperature_c"] = read_temperature(noise_log)
    for name, path in (("oa1_gain_db", oa1_loop_log), ("oa2_gain_db", oa2_loop_log)):
        gain = read_figures(path, ("gain_db",))["gain_db"]
        if gain <= 0:
            raise NoiseError(f"{path}: gain_db = {gain} leaves no loop")
        blocks[name] = gain
    comparator = read_figures(cmp_log, ("offset_mv", "hyst_mv"))
    for name, value in comparator.items():
        if abs(value) >= COMPARATOR_LIMIT_MV:
            raise NoiseError(f"{cmp_log}: {name} = {value} (no trip point found)")
    blocks["offset_mv"] = comparator["offset_mv"]
    blocks["hysteresis_mv"] = comparator["hyst_mv"]
    blocks[CHOP_FIGURE] = read_chop(chop_log)
    return blocks


def sinc3_taps(decimation):
    box = np.ones(decimation, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def white_weight(taps):
    """Variance per code of unit white noise per cycle, the filter normalized to unit gain."""
    return float(np.sum(taps.astype(float) ** 2) / float(np.sum(taps)) ** 2)


def shaped_weight(taps):
    """The same for noise that enters shaped by (1 - z^-1)."""
    difference = np.diff(np.concatenate(([0], taps, [0]))).astype(float)
    return float(np.sum(difference ** 2) / float(np.sum(taps)) ** 2)


def sinc3_response(frequency, period, decimation):
    """|H(f)| of sinc3 at unit gain, the form the oa1_noise deck weights the band below fs/2 with."""
    angle = np.pi * np.asarray(frequency, dtype=float) * period
    return np.abs(np.sin(decimation * angle) / (decimation * np.sin(angle))) ** 3


def chopped_response(frequency, period, decimation):
    """|H(fs/2 - f)|, what sinc3 makes of noise at f that the chopper moves to fs/2 - f.

    For even D this is |sin(D pi f T) / (D cos(pi f T))|^3. Written from fs/2, as the deck
    does, so that it stays finite at fs/2 itself.
    """
    # a picoradian off fs/2 keeps 0/0 away and moves nothing else
    away = np.pi * (0.5 / period - np.asarray(frequency, dtype=float)) * period + 1e-12
    return np.abs(np.sin(decimation * away) / (decimation * np.sin(away))) ** 3


def band_integral(frequency, density, weight):
    """Trapezoidal integral of density times weight, as ngspice's integ takes it."""
    values = np.asarray(density, dtype=float) * np.asarray(weight, dtype=float)
    steps = np.diff(np.asarray(frequency, dtype=float))
    return float(np.sum(0.5 * steps * (values[1:] + values[:-1])))


def ktc_charge(capacitance, temperature_c):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) * capacitance)


def capacitances(figures, cx):
    unit = figures["c_unit_pf"] * 1e-12
    return {
        "sense": figures["c_s_pf"] * 1e-12 - BENCH_CX + cx,
        "trim": figures["c_trim_pf"] * 1e-12,
        "mirror": figures["c_mirror_pf"] * 1e-12,
        "cint1": CINT1_UNITS * unit,
        "cint2": CINT2_UNITS * unit,
        "cs2": CS2_UNITS * unit,
        "cref2": CREF2_UNITS * unit,
        "gate": figures["c_gate_pf"] * 1e-12,
    }


def chopper_capacitance(caps):
    """C_eq of one chopper switch: the gate in series with its summing-node island, Cint with S apart."""
    return caps["gate"] * caps["cint1"] / (caps["gate"] + caps["cint1"])


def shares(figures, temperature_c, cx, taps, alternating=0.0):
    """Per-cycle charge (aC rms) and per-code noise (aF rms) of each source at one capacitance.

    The resets of S and of the mirror are kT/C of the corner's capacitances. The sample
    that the join switches leave at the end of p2 is taken whole from .noise, which holds
    OA1, the switches and the plate drivers; its band below fs/2 reaches the code through
    the exact sinc3 response and the rest as white noise. The alternating fraction of it,
    which the chopper turns, reaches the code through sinc3 at fs/2 - f instead, and each
    toggle adds 8 kT C_eq of white charge. int2's shares enter as an error on X1, which
    refers to int1's input through (1 - z^-1) / g1.
    """
    if not 0.0 <= alternating <= 1.0:
        raise NoiseError(f"{CHOP_FIGURE} = {alternating} is outside 0 to 1")
    caps = capacitances(figures, cx)
    white = white_weight(taps)
    shaped = shaped_weight(taps)
    charge = {}
    code = {}

    # kT/C of the resets at the end of p1
    for name, capacitance in (("s_reset", caps["sense"] - caps["trim"]),
                              ("trim_reset", caps["trim"]),
                              ("mirror_reset", caps["mirror"])):
        charge[name] = ktc_charge(capacitance, temperature_c)
        code[name] = charge[name] * math.sqrt(white) / VREF

    # join sample at the end of p2, scaled with the capacitance that holds OA1's noise
    bench = capacitances(figures, BENCH_CX)
    scale = (caps["sense"] + caps["mirror"]) / (bench["sense"] + bench["mirror"])
    high = max(figures["q_p2_ac"] ** 2 - figures["q_p2_low_ac"] ** 2, 0.0)
    charge["join_sample"] = scale * figures["q_p2_ac"] * 1e-18
    low_band = math.hypot(alternating * figures["q_p2_low_chop_code_ac"],
                          (1 - alternating) * figures["q_p2_low_code_ac"])
    code["join_low_band"] = scale * low_band * 1e-18 / VREF
    left = scale * (1 - alternating) * figures["q_p2_low_code_ac"] * 1e-18 / VREF
    code["join_high_band"] = scale * math.sqrt(white * high) * 1e-18 / VREF

    # int2's sampling kT/C and OA1's hold noise, both as errors on X1
    int2_x1 = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * (caps["cs2"] + caps["cref2"])) / (caps["cs2"] * VREF)
    hold_x1 = figures["oa1_out_noise_p1_uv"] * 1e-6 / VREF
    for name, error in (("int2_sampling", int2_x1), ("oa1_hold", hold_x1)):
        code[name] = error / G1 * FULL_SCALE * math.sqrt(shaped)

    # two switches open at each toggle and each gate carries its charge to the other island
    toggle = math.sqrt(8 * BOLTZMANN * (temperature_c + 273.15) * chopper_capacitance(caps))
    charge["chopper"] = alternating * toggle
    code["chopper"] = charge["chopper"] * math.sqrt(white) / VREF

    total_code = math.sqrt(sum(value ** 2 for value in code.values()))
    return {
        "charge_ac": {name: 1e18 * value for name, value in charge.items()},
        "code_af": {name: 1e18 * value for name, value in code.items()},
        "cycle_ac": 1e18 * math.sqrt(sum(value ** 2 for value in charge.values())),
        "code_total_af": 1e18 * total_code,
        "low_band_left_af": 1e18 * left,
        "cycle_white_af": 1e18 * total_code / math.sqrt(white),
        "reset_ktc_ac": 1e18 * ktc_charge(caps["sense"] + caps["mirror"], temperature_c),
    }


def leakages(figures, cx, oa1_gain_db, oa2_gain_db, alternating=0.0):
    """Fraction of each integrator's state lost a cycle through finite gain.

    With the chopper toggling, the pair's gates carry 2 C_gate X1/A to the other island at
    each toggle, a charge that keeps its sign and so adds to int1's leak.
    """
    caps = capacitances(figures, cx)
    gain1 = 10 ** (oa1_gain_db / 20)
    sense = 0.5 * (caps["sense"] + caps["mirror"])
    leak1 = sense / caps["cint1"] / gain1
    if alternating > 0:
        leak1 += 2 * caps["gate"] / (gain1 * caps["cint1"])
    leak2 = (caps["cs2"] + caps["cref2"]) / caps["cint2"] / 10 ** (oa2_gain_db / 20)
    return leak1, leak2


def alternate(sequence):
    """A per-cycle sequence multiplied by (-1)^n at cycle n, as the chopper turns OA1's error."""
    values = np.asarray(sequence)
    signs = np.where(np.arange(len(values)) % 2 == 0, 1, -1).astype(values.dtype)
    return values * signs


def decide(x2, previous, offset, hysteresis):
    """Comparator levels: +1 above offset - hysteresis after a +1, above offset + hysteresis after a -1."""
    return np.where(x2 - offset + hysteresis * previous > 0, 1.0, -1.0)


def conversions(cx, noise_af, leak1, leak2, offset, hysteresis, count, seed, taps,
                injected_ac=None, chopped=False):
    """Codes of repeated conversions of the loop equations, each from reset.

    X1, X2, offset and hysteresis are in units of vref differential, noise_af is the
    analog noise per cycle referred to the input. injected_ac is a charge per cycle (aC)
    that enters int1 beside the input in every conversion, multiplied by (-1)^n at cycle n
    when chopped, as OA1's error charge is by the chopper.
    """
    generator = np.random.default_rng(seed)
    u = (cx - OFFSET_CAPACITANCE) / FULL_SCALE
    noise = noise_af * 1e-18 / FULL_SCALE
    injected = np.zeros(len(taps))
    if injected_ac is not None:
        injected = np.asarray(injected_ac, dtype=float) * 1e-18 / VREF / FULL_SCALE
        if injected.shape != (len(taps),) or not np.all(np.isfinite(injected)):
            raise NoiseError(f"the injected charge needs {len(taps)} finite values, one a cycle")
        if chopped:
            injected = alternate(injected)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    level = -np.ones(count)
    levels = np.empty((count, len(taps)), dtype=np.int64)
    for cycle in range(len(taps)):
        # comparator at the rise of p1
        level = decide(x2, level, offset, hysteresis)
        levels[:, cycle] = level

        # int2 takes the X1 that int1 held in p1, both integrate in p2
        x2 = (1 - leak2) * x2 + G2 * x1 - G2_FEEDBACK * level
        x1 = (1 - leak1) * x1 + G1 * (u + injected[cycle] + noise * generator.standard_normal(count) - level)
    filtered = levels @ taps[::-1]
    return np.array([logic.scale(int(value)) for value in filtered])


def code_rms_af(codes):
    return float(np.std(codes)) * LSB * 1e18


def point_label(cx):
    """A figure suffix for a capacitance, such as 1p5 for 1.5 pF."""
    text = f"{cx * 1e12:.2f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "p")


def study(blocks, points, count, seed, taps, code_af=None, alternating=None):
    """Analog noise, leakage and code rms at each point, seed + index at the index-th point.

    The analog noise is the estimate from the block figures, or code_af per code when given.
    The chopper's alternating fraction is the blocks' unless given.
    """
    offset = blocks["offset_mv"] * 1e-3 / VREF
    hysteresis = blocks["hysteresis_mv"] * 1e-3 / VREF
    if alternating is None:
        alternating = blocks[CHOP_FIGURE]
    rows = []
    for index, cx in enumerate(points):
        estimate = shares(blocks, blocks["temperature_c"], cx, taps, alternating)
        analog_code = estimate["code_total_af"] if code_af is None else code_af
        analog_cycle = analog_code / math.sqrt(white_weight(taps))
        leak1, leak2 = leakages(blocks, cx, blocks["oa1_gain_db"], blocks["oa2_gain_db"], alternating)
        codes = conversions(cx, analog_cycle, leak1, leak2, offset, hysteresis, count, seed + index, taps)
        rows.append({"cx": cx, "shares": estimate["code_af"], "charges": estimate["charge_ac"],
                     "reset_ktc_ac": estimate["reset_ktc_ac"], "analog_code_af": analog_code,
                     "low_band_left_af": estimate["low_band_left_af"],
                     "analog_cycle_af": analog_cycle, "leak1": leak1, "leak2": leak2,
                     "code_af": code_rms_af(codes)})
    return rows


def worst(rows):
    """The row of the largest code rms."""
    if not rows:
        raise NoiseError("no conversions to judge")
    return max(rows, key=lambda row: row["code_af"])


def mirror_response(c_sense, c_mirror, c_int, mirror_switched, cycles):
    """X1 in p1 after one unit charge packet into half A at cycle 0, with an ideal OA1.

    Each half's summing-node island holds Cint(c +- X/2); S (and the mirror when it is
    switched) joins at its reset level in p2 and leaves holding its share of the
    common-mode level c, which its reset then discards.
    """
    held_a = 0.0
    held_b = 0.0
    states = []
    for cycle in range(cycles):
        # p2: S and the mirror joined
        island_a = held_a + (1.0 if cycle == 0 else 0.0)
        common = (island_a + held_b) / (2 * c_int + c_sense + c_mirror)
        held_a = island_a - c_sense * common
        if mirror_switched:
            held_b -= c_mirror * common

        # p1: S apart, the mirror apart or still joined
        if mirror_switched:
            states.append((held_a - held_b) / c_int)
        else:
            common = (held_a + held_b) / (2 * c_int + c_mirror)
            states.append((held_a - held_b + c_mirror * common) / c_int)
    return np.array(states)


def tail_leak(states):
    return float(1 - states[-1] / states[-2])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.noise",
                                     description="study the code noise from one corner's block run logs")
    parser.add_argument("--noise", required=True, help="run.log of the oa1_noise deck")
    parser.add_argument("--oa1-loop", required=True, help="run.log of the oa1_loop deck, same corner")
    parser.add_argument("--oa2-loop", required=True, help="run.log of the oa2_loop deck, same corner")
    parser.add_argument("--cmp", required=True, help="run.log of the cmp deck, same corner")
    parser.add_argument("--chop", help="run.log that prints chop_alternating, same corner (0 without)")
    parser.add_argument("--offset-mv", type=float, help="comparator offset instead of the run's")
    parser.add_argument("--hysteresis-mv", type=float, help="comparator hysteresis instead of the run's")
    parser.add_argument("--conversions", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--analog-code-af", type=float, help="study this analog noise per code instead")
    parser.add_argument("--points", choices=("row", "study"), default="study")
    options = parser.parse_args(arguments)
    try:
        blocks = read_blocks(options.noise, options.oa1_loop, options.oa2_loop, options.cmp, options.chop)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if options.offset_mv is not None:
        blocks["offset_mv"] = options.offset_mv
    if options.hysteresis_mv is not None:
        blocks["hysteresis_mv"] = options.hysteresis_mv
    taps = sinc3_taps(logic.DECIMATION)
    points = ROW_POINTS if options.points == "row" else STUDY_POINTS
    rows = study(blocks, points, options.conversions, options.seed, taps, options.analog_code_af)
    for row in rows:
        label = point_label(row["cx"])
        for name, value in row["charges"].items():
            print(f"{name}_cycle_ac_{label} = {value:.4g}")
        print(f"reset_ktc_ac_{label} = {row['reset_ktc_ac']:.4g}")
        for name, value in row["shares"].items():
            print(f"{name}_code_af_{label} = {value:.4g}")
        print(f"analog_code_af_{label} = {row['analog_code_af']:.4g}")
        print(f"leak1_pct_{label} = {100 * row['leak1']:.4g}")
        print(f"leak2_pct_{label} = {100 * row['leak2']:.4g}")
        print(f"code_af_{label} = {row['code_af']:.4g}")
    print(f"code_af = {worst(rows)['code_af']:.4g}")
    print(f"{CHOP_FIGURE} = {blocks[CHOP_FIGURE]:.4g}")

    # half B's mirror left joined to its summing node
    caps = capacitances(blocks, BENCH_CX)
    for switched, name in ((True, "switched"), (False, "joined")):
        states = mirror_response(caps["sense"], caps["mirror"], caps["cint1"], switched, 300)
        print(f"mirror_{name}_leak_pct = {100 * tail_leak(states):.4g}")
        print(f"mirror_{name}_kept_300 = {states[-1] / states[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
