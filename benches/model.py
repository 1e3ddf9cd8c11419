import math
import os
import re
import sys
import time

import numpy as np

from benches import measure, trim
from model import loop
from model import parameters as model_parameters

ROOT = trim.ROOT

POINTS = {"1.0p": 1.0e-12, "1.5p": 1.5e-12, "2.0p": 2.0e-12}
CYCLES = 32
SUMMING_NODES = ("v(xdut.xmod.xint1.suma)", "v(xdut.xmod.xint1.sumb)")

# the comparator's ramps cut to +-10 mV in the deck's own 0.5 mV steps, a fifth of its cycles
COMPARATOR_RAMP = {"vramp": "10m", "nramp": "20"}
COMPARATOR_UNTRIPPED_MV = 1000

# the drift at rest is fitted past the cycles in which OA1's common mode settles from the release
REST_SETTLING_CYCLES = 6

BLOCK_FIGURES = {
    "caps": ("cref_pf", "coff_pf", "cint_pf", "c_sense_pf", "c_mirror_pf", "c_summing_pf"),
    "oa1_loop": ("gain_db", "ugf_p1_mhz", "ugf_p2_mhz", "slew_v_per_us"),
    "oa2_loop": ("gain_db",),
    "switch_ron": ("r_s_ohm", "t_plate_up_ns", "t_plate_down_ns"),
    "cmp": ("offset_mv", "hyst_mv"),
}
BLOCK_DECKS = {
    "caps": "model_caps.sp",
    "oa1_loop": "oa1_loop.sp",
    "oa2_loop": "oa2_loop.sp",
    "switch_ron": "switch_ron.sp",
    "cmp": "cmp.sp",
    "rest": "model_rest.sp",
}


class ModelBenchError(Exception):
    pass


def deck_text(name, header, netlist, changes=None, root=ROOT):
    """A block deck with the corner's header and cells, and its .param lines changed as given."""
    with open(os.path.join(root, "benches", BLOCK_DECKS[name])) as handle:
        lines = handle.read().splitlines()
    for parameter, value in (changes or {}).items():
        pattern = re.compile(rf"^\.param\s+{parameter}\s*=.*$")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ModelBenchError(f"{BLOCK_DECKS[name]} has {len(found)} .param lines for {parameter}, not one")
        lines[found[0]] = f".param {parameter} = {value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def read_figures(path, names):
    try:
        return measure.read_figures(path, names)
    except measure.MeasurementError as error:
        raise ModelBenchError(str(error)) from error


def drift_at_rest(folder):
    """X1's change a cycle in the rest run, fitted to X1 late in p1 of each cycle after the release."""
    facts = measure.read_facts(os.path.join(folder, "model_rest.facts"))
    for name in ("vdd", "vref", "release", "cycles"):
        if name not in facts:
            raise ModelBenchError(f"model_rest.facts lacks {name}")
    wave = measure.read_wave(os.path.join(folder, "model_rest.wave"))
    for name in ("v(clk)", "v(x1p)", "v(x1n)"):
        if name not in wave:
            raise ModelBenchError(f"model_rest.wave lacks {name}")
    time_points = wave["time"]
    edges = measure.crossings(time_points, wave["v(clk)"], facts["vdd"] / 2, rising=True)
    if len(edges) < 2:
        raise ModelBenchError("the rest run's clock has fewer than two rising edges")
    period = np.median(np.diff(edges))
    first = int(np.argmin(np.abs(edges - facts["release"])))
    if abs(edges[first] - facts["release"]) > 0.1 * period:
        raise ModelBenchError("no clock edge releases reset in the rest run")
    cycles = int(facts["cycles"])
    if cycles < REST_SETTLING_CYCLES + 4:
        raise ModelBenchError(f"the rest run holds {cycles} cycles, too few to fit its drift")
    moments = edges[first] + (np.arange(cycles + 1) + 0.45) * period
    if moments[-1] > time_points[-1]:
        raise ModelBenchError("the rest run ends before its last sample")
    x1 = (wave["v(x1p)"] - wave["v(x1n)"]) / facts["vref"]
    samples = np.interp(moments, time_points, x1)
    settled = np.arange(REST_SETTLING_CYCLES, cycles + 1)
    return float(np.polyfit(settled, samples[settled], 1)[0])


def parameter_figures(blocks, units, vref):
    """The model's parameters, named as in its parameter file, from the block runs of one corner."""
    comparator = blocks["cmp"]
    if max(abs(comparator["offset_mv"]), abs(comparator["hyst_mv"])) >= COMPARATOR_UNTRIPPED_MV:
        raise ModelBenchError("the comparator did not trip within its ramps")
    figures = {name: blocks["caps"][name] for name in BLOCK_FIGURES["caps"]}
    # a drift of X1 at rest is charge that half A keeps each cycle
    charge_at_rest = blocks["rest"]["x1_drift"] * 1e-12 * figures["cint_pf"] * vref
    figures |= {
        "vref_v": vref,
        "offset_lsb_ff": 1e15 * units["offset_lsb"],
        "gain_lsb_ff": 1e15 * units["gain_lsb"],
        "oa1_gain_db": blocks["oa1_loop"]["gain_db"],
        "oa1_ugf_p1_mhz": blocks["oa1_loop"]["ugf_p1_mhz"],
        "oa1_ugf_p2_mhz": blocks["oa1_loop"]["ugf_p2_mhz"],
        "oa1_slew_v_per_us": blocks["oa1_loop"]["slew_v_per_us"],
        "oa2_gain_db": blocks["oa2_loop"]["gain_db"],
        "r_s_ohm": blocks["switch_ron"]["r_s_ohm"],
        "t_plate_ns": max(blocks["switch_ron"]["t_plate_up_ns"], blocks["switch_ron"]["t_plate_down_ns"]),
        "cmp_offset_mv": comparator["offset_mv"],
        "cmp_hyst_mv": comparator["hyst_mv"],
        "charge_at_rest_fc": 1e15 * charge_at_rest,
    }
    return figures


def model_point(parameters, cx, cycles=CYCLES):
    """The model's corrected mean with g1 fitted as on the transistors, and with its own g1."""
    record = loop.simulate(parameters, cx, cycles)
    bits = record.levels > 0
    g1 = measure.fitted_g1(bits, record.x1)
    return {
        "mean": float(measure.corrected_mean(bits, record.x1[0], record.x1[-1], g1)),
        "g1": g1,
        "mean_own_g1": loop.corrected_mean(record.levels, record.x1, loop.nominal_g1(parameters)),
    }


def worst_agreement(model_means, transistor_means):
    """Worst |model - transistors| in % of full scale over the points that both hold."""
    if not model_means or set(model_means) != set(transistor_means):
        raise ModelBenchError("the model and the transistors do not hold the same points")
    worst = 0.0
    for point, model_mean in model_means.items():
        transistor_mean = transistor_means[point]
        for value in (model_mean, transistor_mean):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelBenchError(f"the mean at {point} is not a number: {value!r}")
        worst = max(worst, 100.0 * abs(model_mean - transistor_mean))
    return worst


def run_blocks(folder, header, netlist):
    """The corner's block runs, two at a time, and the CPU seconds they took."""
    folders = {name: os.path.join(folder, name) for name in list(BLOCK_DECKS) + ["units"]}
    decks = {name: deck_text(name, header, netlist, COMPARATOR_RAMP if name == "cmp" else None)
             for name in BLOCK_DECKS}
    decks["units"] = trim.units_deck_text(header)
    cpu = 0.0
    names = list(decks)
    for start in range(0, len(names), 2):
        pair = {folders[name]: decks[name] for name in names[start:start + 2]}
        cpu += sum(trim.run_side_by_side(pair).values())
    blocks = {name: read_figures(os.path.join(folders[name], "run.log"), figures)
              for name, figures in BLOCK_FIGURES.items()}
    blocks["rest"] = {"x1_drift": drift_at_rest(folders["rest"])}
    units = trim.unit_values(measure.read_facts(os.path.join(folders["units"], "trim_units.facts")))
    return blocks, units, cpu


def run_transistors(folder, header, netlist):
    """Corrected means of short runs from reset at each point, with g1 fitted to each run."""
    folders = {name: os.path.join(folder, f"transistors_{trim.point_name(name)}") for name in POINTS}
    names = list(POINTS)
    cpu = 0.0
    for start in range(0, len(names), 2):
        pair = {folders[name]: trim.deck_text(name, header, netlist, CYCLES, nodes=SUMMING_NODES)
                for name in names[start:start + 2]}
        cpu += sum(trim.run_side_by_side(pair).values())
    runs = {}
    for name in POINTS:
        facts = measure.run_facts(folders[name], "calibrate")
        wave = measure.read_wave(os.path.join(folders[name], "calibrate.wave"))
        runs[name] = (measure.window_mean(facts, wave, CYCLES, fit_g1=True)
                      | measure.p2_movement(wave, facts["vdd"], CYCLES))
    return runs, cpu


def run_model_bench(folder, header, netlist, vref):
    started = time.process_time()
    blocks, units, blocks_cpu = run_blocks(folder, header, netlist)
    figures = parameter_figures(blocks, units, vref)
    parameters = model_parameters.from_figures(figures)
    model_parameters.write(os.path.join(folder, model_parameters.FILE_NAME), parameters)

    transistors, transistors_cpu = run_transistors(folder, header, netlist)
    model = {name: model_point(parameters, cx) for name, cx in POINTS.items()}

    results = dict(figures)
    for name in POINTS:
        label = trim.point_name(name)
        results[f"mean_{label}_transistors"] = transistors[name]["mean_corrected"]
        results[f"mean_{label}_model"] = model[name]["mean"]
        results[f"mean_{label}_model_own_g1"] = model[name]["mean_own_g1"]
        results[f"g1_{label}_transistors"] = transistors[name]["g1"]
        results[f"g1_{label}_model"] = model[name]["g1"]
    # OA1 in p2 against its slew limit, the worst of the three runs
    results["sum_step_max_mv"] = max(run["sum_step_max_mv"] for run in transistors.values())
    results["x1_slope_max_v_per_us"] = max(run["x1_slope_max_v_per_us"] for run in transistors.values())
    results["x1_slope_of_slew"] = results["x1_slope_max_v_per_us"] / figures["oa1_slew_v_per_us"]
    results["agree_pct_fs"] = worst_agreement({name: run["mean"] for name, run in model.items()},
                                              {name: run["mean_corrected"] for name, run in transistors.items()})
    results["blocks_cpu_s"] = blocks_cpu
    results["transistors_cpu_s"] = transistors_cpu
    results["cpu_s"] = blocks_cpu + transistors_cpu + time.process_time() - started
    return results


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vref_text = os.environ["SIGNOFF_VREF"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    try:
        vref = float(vref_text)
    except ValueError:
        print(f"model: SIGNOFF_VREF is not a number: {vref_text!r}", file=sys.stderr)
        return 2
    try:
        results = run_model_bench(folder, header, netlist, vref)
    except (ModelBenchError, trim.TrimError, measure.MeasurementError, model_parameters.ParameterError,
            loop.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
