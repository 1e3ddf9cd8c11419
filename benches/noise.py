import argparse
import math
import os
import sys
import time

from benches import trim
from model import logic
from model import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# block decks in pairs, the longest (cmp) beside the shortest
PAIRS = (("cmp", "oa1_noise"), ("oa2_loop", "oa1_loop"))
CONVERSIONS = 1000
FIRST_SEED = 1


def deck_text(name, header, netlist, root=ROOT):
    """A block bench's deck with the corner's header and the cells' netlist after its title."""
    try:
        with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise noise.NoiseError(f"cannot read the {name} deck: {error}") from error
    if not lines or lines[0].startswith((".", "*")):
        raise noise.NoiseError(f"the {name} deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_blocks(folder, header, netlist, root=ROOT, chop_log=None):
    """Runs every block deck and returns the model's inputs and the CPU seconds of the runs.

    chop_log names a chopper run's log that prints chop_alternating, none for a chopper at rest.
    """
    cpu = 0.0
    for pair in PAIRS:
        decks = {os.path.join(folder, name): deck_text(name, header, netlist, root) for name in pair}
        try:
            cpu += sum(trim.run_side_by_side(decks, root).values())
        except trim.TrimError as error:
            raise noise.NoiseError(str(error)) from error
    logs = {name: os.path.join(folder, name, "run.log") for pair in PAIRS for name in pair}
    blocks = noise.read_blocks(logs["oa1_noise"], logs["oa1_loop"], logs["oa2_loop"], logs["cmp"], chop_log)
    return blocks, cpu


def figures(blocks, count=CONVERSIONS, seed=FIRST_SEED):
    """code_af, the worst code rms over the row's capacitances, with its shares and inputs."""
    taps = noise.sinc3_taps(logic.DECIMATION)
    rows = noise.study(blocks, noise.ROW_POINTS, count, seed, taps)
    worst = noise.worst(rows)
    result = {"code_af": worst["code_af"], "worst_cx_pf": 1e12 * worst["cx"]}
    for row in rows:
        label = noise.point_label(row["cx"])
        result[f"code_af_{label}"] = row["code_af"]
        result[f"analog_code_af_{label}"] = row["analog_code_af"]
    result["analog_code_af"] = max(row["analog_code_af"] for row in rows)

    # the same seeds with chop_en low
    if blocks[noise.CHOP_FIGURE] > 0:
        unchopped = noise.study(blocks, noise.ROW_POINTS, count, seed, taps, alternating=0.0)
    else:
        unchopped = rows
    result["code_af_unchopped"] = noise.worst(unchopped)["code_af"]
    for name, value in worst["shares"].items():
        result[f"{name}_code_af"] = value
    result |= {
        "leak1_pct": 100 * worst["leak1"],
        "leak2_pct": 100 * worst["leak2"],
        "oa1_gain_db": blocks["oa1_gain_db"],
        "oa2_gain_db": blocks["oa2_gain_db"],
        "cmp_offset_mv": blocks["offset_mv"],
        "cmp_hyst_mv": blocks["hysteresis_mv"],
        "temperature_c": blocks["temperature_c"],
        "chop_alternating": blocks[noise.CHOP_FIGURE],
        "c_gate_pf": blocks["c_gate_pf"],
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise noise.NoiseError(f"{name} is {value}")
    return result


def main(arguments=()):
    parser = argparse.ArgumentParser(prog="python3 -m benches.noise",
                                     description="code noise of the corner from its block runs")
    parser.add_argument("--chop", help="run.log that prints chop_alternating (0 without)")
    options = parser.parse_args(arguments)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 2
    try:
        blocks, spice_cpu = run_blocks(folder, header, netlist, chop_log=options.chop)
        start = time.process_time()
        result = figures(blocks)
        model_cpu = time.process_time() - start
    except noise.NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"spice_cpu_s = {spice_cpu:.4g}")
    print(f"model_cpu_s = {model_cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
