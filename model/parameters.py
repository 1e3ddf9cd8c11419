import glob
import math
import os
import re

from model.loop import Parameters

FILE_NAME = "model_parameters.txt"
DECIBEL = "dB"

# name in the file, field of Parameters, scale to SI units, lowest value allowed (None for any)
ENTRIES = (
    ("vref_v", "vref", 1.0, "positive"),
    ("cref_pf", "cref", 1e-12, "positive"),
    ("coff_pf", "coff", 1e-12, "positive"),
    ("cint_pf", "cint", 1e-12, "positive"),
    ("c_sense_pf", "c_sense", 1e-12, "positive"),
    ("c_mirror_pf", "c_mirror", 1e-12, "positive"),
    ("c_summing_pf", "c_summing", 1e-12, "zero"),
    ("offset_lsb_ff", "offset_lsb", 1e-15, "positive"),
    ("gain_lsb_ff", "gain_lsb", 1e-15, "positive"),
    ("oa1_gain_db", "oa1_gain", DECIBEL, "positive"),
    ("oa1_ugf_p1_mhz", "oa1_ugf_hold", 1e6, "positive"),
    ("oa1_ugf_p2_mhz", "oa1_ugf_integrate", 1e6, "positive"),
    ("oa1_slew_v_per_us", "oa1_slew", 1e6, "positive"),
    ("r_s_ohm", "r_switch", 1.0, "zero"),
    ("t_plate_ns", "t_plate", 1e-9, "zero"),
    ("cmp_offset_mv", "comparator_offset", 1e-3, None),
    ("cmp_hyst_mv", "comparator_hysteresis", 1e-3, None),
    ("oa2_gain_db", "oa2_gain", DECIBEL, "positive"),
    ("charge_at_rest_fc", "charge_at_rest", 1e-15, None),
)
NAMES = tuple(entry[0] for entry in ENTRIES)
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")


class ParameterError(Exception):
    pass


def from_figures(figures):
    """Parameters from figures named as in the file, each checked for its range."""
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    values = {}
    for name, field, scale, lowest in ENTRIES:
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number: {value!r}")
        if (lowest == "positive" and value <= 0) or (lowest == "zero" and value < 0):
            raise ParameterError(f"{name} = {value:g} is out of range")
        values[field] = 10 ** (value / 20) if scale == DECIBEL else value * scale
    return Parameters(**values)


def to_figures(parameters):
    figures = {}
    for name, field, scale, _ in ENTRIES:
        value = getattr(parameters, field)
        figures[name] = 20 * math.log10(value) if scale == DECIBEL else value / scale
    return figures


def parse(text, source="the parameter file"):
    """Figures from "name = number" lines; blank lines and # comments are skipped."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ParameterError(f"{source}, line {number}: not a name and a number: {line!r}")
        name, text_value = match.groups()
        if name not in NAMES:
            raise ParameterError(f"{source}, line {number}: unknown parameter {name}")
        if name in figures:
            raise ParameterError(f"{source}, line {number}: {name} is given twice")
        try:
            figures[name] = float(text_value)
        except ValueError:
            raise ParameterError(f"{source}, line {number}: {name} is not a number: {text_value!r}") from None
    return figures


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    figures = parse(text, path)
    try:
        return from_figures(figures)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def write(path, parameters):
    with open(path, "w") as handle:
        for name, value in to_figures(parameters).items():
            handle.write(f"{name} = {value:.10g}\n")


def locate(path, corner):
    """A parameter file, or the one that a model bench run at this corner left under a folder."""
    if os.path.isfile(path):
        return path
    if not os.path.isdir(path):
        raise ParameterError(f"{path} is neither a parameter file nor a run folder")
    direct = os.path.join(path, FILE_NAME)
    if os.path.isfile(direct):
        return direct
    found = sorted(glob.glob(os.path.join(glob.escape(path), "**", "model", corner, FILE_NAME), recursive=True))
    if len(found) != 1:
        raise ParameterError(f"{path} holds {len(found)} model bench runs at {corner}, not one")
    return found[0]


def load(path, corner):
    return read(locate(path, corner))
