import math
import os
import re
import sys
import time

from benches import chopper, trim
from model import logic
from model import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# block decks in pairs, the longest (cmp) beside the shortest
PAIRS = (("cmp", "oa1_noise"), ("oa2_loop", "oa1_loop"))
CONVERSIONS = 1000
FIRST_SEED = 1

# the chopper's rest runs need OA1's offset, so they take three fixed mismatch samples beside
# the nominal circuit and judge the chopper on the one with the largest offset
CHOP_SEEDS = (7, 8, 9)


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


def mismatch_header(header, folder, seed=CHOP_SEEDS[0]):
    """The corner's header with the kit's mismatch on and a fixed seed, written into the folder."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise noise.NoiseError(f"cannot read the header {header}: {error}") from error
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise noise.NoiseError(f"the header {header} has no single mismatch switch and seed")
    path = os.path.join(folder, f"mismatch_header_{seed}.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def chopper_decks(folder, header, netlist, root=ROOT):
    """The rest deck once for each chopper mode, on each mismatch sample and on the nominal circuit.

    Returns the decks by run folder, and the run folders of each set by mode name.
    """
    try:
        with open(os.path.join(root, "benches", "chop_rest.sp")) as handle:
            lines = handle.read().replace("$ROOT", root).splitlines()
    except OSError as error:
        raise noise.NoiseError(f"cannot read the chop_rest deck: {error}") from error
    headers = {f"sample{seed}": mismatch_header(header, folder, seed) for seed in CHOP_SEEDS}
    headers["nominal"] = header
    decks = {}
    sets = {}
    for kind, first in headers.items():
        sets[kind] = {}
        for name, mode in chopper.MODES.items():
            body, count = re.subn(r"(?m)^\.param mode = \d+$", f".param mode = {mode}", "\n".join(lines[1:]))
            if count != 1:
                raise noise.NoiseError("the chop_rest deck has no single mode parameter")
            run = os.path.join(folder, f"chop_{kind}_{name}")
            decks[run] = "\n".join([lines[0], f".include {first}", f".include {netlist}", body]) + "\n"
            sets[kind][name] = run
    return decks, sets


def run_chopper(folder, header, netlist, root=ROOT):
    """chop_alternating from the rest runs, written as a log the model reads, and their CPU seconds."""
    decks, sets = chopper_decks(folder, header, netlist, root)
    cpu = 0.0
    items = list(decks.items())
    try:
        for start in range(0, len(items), 2):
            cpu += sum(trim.run_side_by_side(dict(items[start:start + 2]), root).values())
        samples = {seed: sets[f"sample{seed}"] for seed in CHOP_SEEDS}
        result = chopper.figures_of_samples(samples, sets["nominal"])
    except (trim.TrimError, chopper.ChopperError) as error:
        raise noise.NoiseError(str(error)) from error
    log = os.path.join(folder, "chopper.log")
    with open(log, "w") as handle:
        for name, value in result.items():
            handle.write(f"{name} = {value:.6g}\n")
    return log, result, cpu


def run_blocks(folder, header, netlist, root=ROOT):
    """Runs every block deck and the chopper's rest runs, and returns the model's inputs and the CPU seconds."""
    cpu = 0.0
    for pair in PAIRS:
        decks = {os.path.join(folder, name): deck_text(name, header, netlist, root) for name in pair}
        try:
            cpu += sum(trim.run_side_by_side(decks, root).values())
        except trim.TrimError as error:
            raise noise.NoiseError(str(error)) from error
    chop_log, drifts, chop_cpu = run_chopper(folder, header, netlist, root)
    logs = {name: os.path.join(folder, name, "run.log") for pair in PAIRS for name in pair}
    blocks = noise.read_blocks(logs["oa1_noise"], logs["oa1_loop"], logs["oa2_loop"], logs["cmp"], chop_log)
    blocks["chop_drifts"] = drifts
    return blocks, cpu + chop_cpu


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
    result["low_band_left_code_af"] = max(row["low_band_left_af"] for row in rows)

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
    for name, value in blocks.get("chop_drifts", {}).items():
        if name != noise.CHOP_FIGURE:
            result[name if name.startswith("chop_") else f"chop_{name}"] = value
    for name, value in result.items():
        if not math.isfinite(value):
            raise noise.NoiseError(f"{name} is {value}")
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 2
    try:
        blocks, spice_cpu = run_blocks(folder, header, netlist)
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
    sys.exit(main())
