import math
import os
import re
import shutil
import subprocess
import sys

from benches import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CALIBRATION_POINTS = {"1.25p": 1.25e-12, "1.75p": 1.75e-12}
CHECK_POINTS = {"1.0p": 1.0e-12, "2.0p": 2.0e-12}
CALIBRATION_CYCLES = 32
TRIMMED_CYCLES = 128

# the logic's wake cycles, then its counted cycles, from the clock edge that samples enable
WAKE_CYCLES = 5
CONVERSION_CYCLES = 261

OFFSET_LIMIT = 63
GAIN_LIMIT = 15
UNIT_NAMES = ("cint", "cref", "coff", "offset_lsb", "gain_lsb")

# ngspice lowercases d_cosim's sim_args, so a path with capitals fails to load the logic and
# the run hangs. Each run therefore reads its own copy of the logic under a lower-case name.
LOGIC = os.path.join("build", "logic", "cdc_cosim.vvp")
LOGIC_COPY = "cosim.vvp"

SPICE_INIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset num_threads=1\n"
CODE_NODES = [f"code{bit}" for bit in range(measure.CODE_BITS - 1, -1, -1)]
WAVE_NODES = ["v(clk)", "v(rst_i)", "v(bit)", "v(xdut.xmod.x1p)", "v(xdut.xmod.x1n)"]


class TrimError(Exception):
    pass


def point_name(name):
    """A folder and figure name for a capacitance such as 1.25p (1p25)."""
    return name.rstrip("p").replace(".", "p")


def deck_text(cx, header, netlist, cycles, trim_offset=0, trim_gain=0, convert=False, root=ROOT, nodes=()):
    """The mean128 deck's sources and harness at one capacitance and trim code.

    A calibration runs for the given cycles from the edge that releases reset. A conversion runs from
    enable to data-ready, and bridges the logic's code and data-ready to analog nodes in its wave.
    """
    with open(os.path.join(root, "benches", "mean128.sp")) as handle:
        lines = handle.read().splitlines()
    with open(os.path.join(root, "benches", "harness.sp")) as handle:
        harness = handle.read()
    logic = f'sim_args=["$ROOT/{LOGIC}"]'
    if harness.count(logic) != 1:
        raise TrimError(f"the harness does not load the logic from $ROOT/{LOGIC}")
    harness = harness.replace(logic, f'sim_args=["./{LOGIC_COPY}"]').replace("$ROOT", root)
    for name, value in (("trim_offset", trim_offset), ("trim_gain", trim_gain)):
        harness, count = re.subn(rf"(?m)^\.param {name}=0$", f".param {name}={int(value)}", harness)
        if count != 1:
            raise TrimError(f"the harness has no single default for {name}")

    stem = "convert" if convert else "calibrate"
    body = []
    for line in lines[1:]:
        if line.strip() == ".include $ROOT/benches/harness.sp":
            body.append(harness)
            break
        body.append(f".param cx={cx}" if line.startswith(".param cx=") else line)
    else:
        raise TrimError("mean128.sp does not include the harness")

    nodes = list(WAVE_NODES) + list(nodes)
    if convert:
        body.append("* code and data-ready as levels in the wave, read after the run")
        digital = " ".join(f"d{node.replace('code', 'c')}" for node in CODE_NODES)
        body.append(f"acode [ddrdy {digital}] [drdy {' '.join(CODE_NODES)}] fromlogic")
        nodes += ["v(drdy)"] + [f"v({node})" for node in CODE_NODES]
        stop = f"{{ten+50n+{CONVERSION_CYCLES - 0.5}*tclk}}"
    else:
        stop = f"{{ten+50n+{WAKE_CYCLES - 1 + cycles + 0.5}*tclk}}"

    saved = " ".join(nodes)
    body += [
        f".tran 20n {stop} uic",
        ".control",
        f"save {saved}",
        "run",
        "rusage time",
        f"linearize {saved}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {stem}.wave {saved}",
        f'echo "cx $&cx_value" > {stem}.facts',
        f'echo "vref $&vref_value" >> {stem}.facts',
        f'echo "vdd $&vdd_value" >> {stem}.facts',
        ".endc",
        ".end",
    ]
    if convert:
        title = "convert: a full conversion from enable at one sensor capacitance and trim code"
    else:
        title = f"calibrate: {cycles} counted cycles from reset at one sensor capacitance and trim code"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def units_deck_text(header, root=ROOT):
    with open(os.path.join(root, "benches", "trim_units.sp")) as handle:
        lines = handle.read().splitlines()
    return "\n".join([lines[0], f".include {header}"] + lines[1:]) + "\n"


def check_log(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    failure = re.search(r"(?im)^\s*(error\b.*|.*\bfatal\b.*|.*simulation interrupted.*)$", text)
    if failure:
        raise TrimError(f"{path}: {failure.group(1).strip()}")


def run_side_by_side(decks, root=ROOT):
    """Each deck in its own folder, all at once (two at most), one ngspice thread each.

    Returns the CPU seconds of each run. Every run is waited for before any is judged, so that a
    failed one leaves no simulation running.
    """
    if len(decks) > 2:
        raise TrimError("at most two ngspice runs side by side")
    started = {}
    try:
        for folder, text in decks.items():
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(SPICE_INIT)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(text)
            if LOGIC_COPY in text:
                shutil.copyfile(os.path.join(root, LOGIC), os.path.join(folder, LOGIC_COPY))
            with open(os.path.join(folder, "run.log"), "w") as log:
                started[folder] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                   stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise TrimError(f"cannot start ngspice: {error}") from error
    finally:
        outcomes = {}
        for folder, process in started.items():
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            outcomes[folder] = (process.returncode, usage.ru_utime + usage.ru_stime)
    cpu = {}
    for folder, (status, seconds) in outcomes.items():
        if status != 0:
            raise TrimError(f"ngspice failed in {folder} (exit {status})")
        check_log(os.path.join(folder, "run.log"))
        cpu[folder] = seconds
    return cpu


def unit_values(facts):
    """Cint, Cref, Coff and each bank's LSB in farads, each finite and positive."""
    values = {}
    for name in UNIT_NAMES:
        if name not in facts:
            raise TrimError(f"the unit run lacks {name}")
        value = facts[name]
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"the unit run gives {name} = {value}")
        values[name] = value
    return values


def two_point_line(means):
    """Effective Coff and Cref in farads from corrected means at two capacitances.

    means maps each sensor capacitance (F) to its mean. The means follow (Cx - Coff)/Cref.
    """
    if len(means) != 2:
        raise TrimError(f"two calibration points are needed, not {len(means)}")
    for cx, mean in means.items():
        if not (isinstance(mean, (int, float)) and math.isfinite(mean)):
            raise TrimError(f"the mean at {cx} is not a number: {mean!r}")
        if not (isinstance(cx, (int, float)) and math.isfinite(cx) and cx > 0):
            raise TrimError(f"the calibration capacitance {cx!r} is not a positive number")
    (low, mean_low), (high, mean_high) = sorted(means.items())
    if high - low < 1e-15 or abs(mean_high - mean_low) < 1e-6:
        raise TrimError("the calibration points do not span a line")
    cref = (high - low) / (mean_high - mean_low)
    if cref <= 0:
        raise TrimError(f"the mean falls as Cx rises, which gives Cref = {cref:.3g} F")
    return {"coff": low - mean_low * cref, "cref": cref}


def bank_code(wanted, limit):
    """A signed code rounded half away from zero and saturated at the bank's limit."""
    code = int(math.copysign(math.floor(abs(wanted) + 0.5), wanted))
    return max(-limit, min(limit, code)), abs(code) > limit


def trim_codes(coff, cref, units):
    """The offset and gain codes that bring the effective Coff to 1.5 pF and Cref to 1 pF.

    A positive offset code adds offset-bank LSBs to Coff and a positive gain code adds gain-bank
    LSBs to Cref.
    """
    units = unit_values(units)
    for name, value in (("coff", coff), ("cref", cref)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TrimError(f"the effective {name} is {value!r}")
    offset_wanted = (measure.OFFSET_CAPACITANCE - coff) / units["offset_lsb"]
    gain_wanted = (measure.FULL_SCALE - cref) / units["gain_lsb"]
    offset_code, offset_saturated = bank_code(offset_wanted, OFFSET_LIMIT)
    gain_code, gain_saturated = bank_code(gain_wanted, GAIN_LIMIT)
    return {
        "code_offset": offset_code,
        "code_gain": gain_code,
        "offset_wanted": offset_wanted,
        "gain_wanted": gain_wanted,
        "offset_saturated": offset_saturated,
        "gain_saturated": gain_saturated,
    }


def untrimmed_figures(means):
    """Offset at 1.5 pF in % of full scale and gain error in %, from the two-point line."""
    line = two_point_line(means)
    slope = measure.FULL_SCALE / line["cref"]
    return {
        "offset_pct_fs": 100.0 * (measure.OFFSET_CAPACITANCE - line["coff"]) / line["cref"],
        "gain_err_pct": 100.0 * (slope - 1.0),
    }


def worst_error_pct(means):
    """Worst |mean - (Cx - 1.5 pF)/1 pF| in % of full scale over the given capacitances."""
    if not means:
        raise TrimError("no trimmed means")
    worst = 0.0
    for cx, mean in means.items():
        if not (isinstance(mean, (int, float)) and math.isfinite(mean)):
            raise TrimError(f"the trimmed mean at {cx} is not a number: {mean!r}")
        worst = max(worst, 100.0 * abs(mean - measure.expected_mean(cx)))
    return worst


def worst_code_error_pct(codes):
    """Worst |code - 32768 (Cx - 1.5 pF)/1 pF| in % of full scale over the given capacitances."""
    if not codes:
        raise TrimError("no trimmed codes")
    worst = 0.0
    for cx, code in codes.items():
        if not isinstance(code, int) or not -measure.CODE_SCALE <= code < measure.CODE_SCALE:
            raise TrimError(f"the code at {cx} is not a 16-bit integer: {code!r}")
        worst = max(worst, 100.0 * abs(code / measure.CODE_SCALE - measure.expected_mean(cx)))
    return worst


def run_trim(folder, header, netlist):
    notes = []

    # unit values at the corner
    units_folder = os.path.join(folder, "units")
    units_cpu = run_side_by_side({units_folder: units_deck_text(header)})[units_folder]
    units = unit_values(measure.read_facts(os.path.join(units_folder, "trim_units.facts")))

    # calibration with the codes at zero
    folders = {name: os.path.join(folder, f"calibrate_{point_name(name)}") for name in CALIBRATION_POINTS}
    cpu = run_side_by_side({folders[name]: deck_text(name, header, netlist, CALIBRATION_CYCLES)
                            for name in CALIBRATION_POINTS})
    # g1 is fitted to each run, because it moves by about 5% with the capacitance on S and 32
    # cycles leave dX1/(g1 N) large enough to feel that
    calibration_runs = {name: measure.mean128(folders[name], CALIBRATION_CYCLES, "calibrate", fit_g1=True)
                        for name in CALIBRATION_POINTS}
    calibration = {name: run["mean_corrected"] for name, run in calibration_runs.items()}
    calibration_cpu = max(cpu.values())

    line = two_point_line({CALIBRATION_POINTS[name]: mean for name, mean in calibration.items()})
    codes = trim_codes(line["coff"], line["cref"], units)
    for bank, limit in (("offset", OFFSET_LIMIT), ("gain", GAIN_LIMIT)):
        if codes[f"{bank}_saturated"]:
            notes.append(f"the {bank} code saturates at {codes[f'code_{bank}']:+d} "
                         f"(limit {limit}, wanted {codes[f'{bank}_wanted']:+.1f})")

    # full conversions at the computed codes
    folders = {name: os.path.join(folder, f"convert_{point_name(name)}") for name in CHECK_POINTS}
    cpu = run_side_by_side({folders[name]: deck_text(name, header, netlist, TRIMMED_CYCLES, codes["code_offset"],
                                                     codes["code_gain"], convert=True)
                            for name in CHECK_POINTS})
    # the gain code moves g1 too, because it changes Cref and not Cint
    conversions = {name: measure.conversion(folders[name], TRIMMED_CYCLES, fit_g1=True) for name in CHECK_POINTS}
    trimmed = {name: run["mean_corrected"] for name, run in conversions.items()}
    conversion_cpu = max(cpu.values())

    figures = {
        "mean_err_pct_fs": worst_error_pct({CHECK_POINTS[name]: mean for name, mean in trimmed.items()}),
        "code_err_pct_fs": worst_code_error_pct({CHECK_POINTS[name]: run["code"]
                                                 for name, run in conversions.items()}),
        "code_offset": codes["code_offset"],
        "code_gain": codes["code_gain"],
        "offset_code_wanted": codes["offset_wanted"],
        "gain_code_wanted": codes["gain_wanted"],
    }
    figures |= untrimmed_figures({CALIBRATION_POINTS[name]: mean for name, mean in calibration.items()})
    figures |= {
        "cint_pf": 1e12 * units["cint"],
        "cref_pf": 1e12 * units["cref"],
        "coff_pf": 1e12 * units["coff"],
        "offset_lsb_ff": 1e15 * units["offset_lsb"],
        "gain_lsb_ff": 1e15 * units["gain_lsb"],
        "cref_effective_pf": 1e12 * line["cref"],
        "coff_effective_pf": 1e12 * line["coff"],
    }
    figures |= {f"mean_{point_name(name)}_untrimmed": mean for name, mean in calibration.items()}
    figures |= {f"mean_{point_name(name)}_trimmed": mean for name, mean in trimmed.items()}
    figures |= {f"g1_{point_name(name)}": run["g1"] for name, run in calibration_runs.items()}
    figures |= {f"g1_{point_name(name)}": run["g1"] for name, run in conversions.items()}
    figures |= {"units_cpu_s": units_cpu, "calibration_cpu_s": calibration_cpu, "conversion_cpu_s": conversion_cpu}
    return figures, notes


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures, notes = run_trim(folder, header, netlist)
    except (TrimError, measure.MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"trim: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
