import argparse
import sys

import numpy as np

from model import loop
from model import parameters as model_parameters

CODE_SCALE = 32768
LINEARITY_LOW = 1.0e-12
LINEARITY_HIGH = 2.0e-12
LINEARITY_STEPS = 101
CALIBRATION_POINTS = (1.25e-12, 1.75e-12)
CHECK_POINTS = (1.0e-12, 1.5e-12, 2.0e-12)
RECORD_CYCLES = 1024
CORNERS = ("tt", "slow", "fast")


def ideal_code(cx):
    return CODE_SCALE * loop.ideal_mean(cx)


def linearity(parameters, steps=LINEARITY_STEPS):
    """Codes over 1.0 to 2.0 pF, and each code's distance from the best straight line, in LSB."""
    cx = np.linspace(LINEARITY_LOW, LINEARITY_HIGH, steps)
    codes = np.array([loop.code(parameters, value) for value in cx], dtype=float)
    slope, intercept = np.polyfit(cx, codes, 1)
    inl = codes - (slope * cx + intercept)
    summary = {
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "inl_max_pct_fs": 100.0 * float(np.max(np.abs(inl))) / CODE_SCALE,
        "error_max_lsb": float(np.max(np.abs(codes - ideal_code(cx)))),
        "line_gain_err_pct": 100.0 * (slope * loop.FULL_SCALE / CODE_SCALE - 1.0),
        "line_offset_pct_fs": 100.0 * (slope * loop.OFFSET_CAPACITANCE + intercept) / CODE_SCALE,
    }
    return cx, codes, inl, summary


def offset_and_gain(parameters, cycles=RECORD_CYCLES):
    """Offset at 1.5 pF in % of full scale and gain error in %, from the line through two corrected means.

    The means take the model's own g1 over many cycles, where dX1 / (g1 N) is small.
    """
    (low, high) = CALIBRATION_POINTS
    mean_low = loop.mean(parameters, low, cycles)
    mean_high = loop.mean(parameters, high, cycles)
    slope = (mean_high - mean_low) / (high - low)
    at_offset = mean_low + slope * (loop.OFFSET_CAPACITANCE - low)
    figures = {
        "offset_pct_fs": 100.0 * at_offset,
        "gain_err_pct": 100.0 * (slope * loop.FULL_SCALE - 1.0),
    }
    for cx in CHECK_POINTS:
        figures[f"code_{cx * 1e12:.1f}".replace(".", "p")] = loop.code(parameters, cx)
    return figures


def linearity_record(path, corner):
    parameters = model_parameters.load(path, corner)
    cx, codes, inl, summary = linearity(parameters)
    lines = [f"# model, {corner} parameters from {model_parameters.locate(path, corner)}",
             "# cx_pf code ideal_code inl_lsb"]
    lines += [f"{value * 1e12:.3f} {int(code)} {ideal_code(value):.1f} {error:+.2f}"
              for value, code, error in zip(cx, codes, inl)]
    lines += [f"{name} = {value:.6g}" for name, value in summary.items()]
    return lines


def offset_gain_record(paths):
    lines = ["# model, offset at 1.5 pF and gain error before trim, from corrected means of "
             f"{RECORD_CYCLES} cycles at 1.25 and 1.75 pF"]
    for corner, path in paths.items():
        parameters = model_parameters.load(path, corner)
        lines.append(f"# {corner} parameters from {model_parameters.locate(path, corner)}")
        lines += [f"{name}_{corner} = {value:.6g}" for name, value in offset_and_gain(parameters).items()]
    return lines


def corner_paths(arguments):
    """tt=PATH slow=PATH fast=PATH, each corner once."""
    paths = {}
    for argument in arguments:
        corner, _, path = argument.partition("=")
        if corner not in CORNERS or not path or corner in paths:
            raise model_parameters.ParameterError(f"expected CORNER=PATH once for each of {', '.join(CORNERS)}, "
                                                  f"not {argument!r}")
        paths[corner] = path
    if set(paths) != set(CORNERS):
        raise model_parameters.ParameterError(f"expected CORNER=PATH for each of {', '.join(CORNERS)}")
    return {corner: paths[corner] for corner in CORNERS}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    records = parser.add_subparsers(dest="record", required=True)
    linear = records.add_parser("linearity", help="code over 1.0 to 2.0 pF in 101 steps")
    linear.add_argument("parameters", help="a parameter file or a model bench run folder")
    linear.add_argument("--corner", default="tt")
    linear.add_argument("--out")
    corners = records.add_parser("offset-gain", help="offset and gain before trim at every corner")
    corners.add_argument("parameters", nargs="+", help="CORNER=PATH, a parameter file or run folder each")
    corners.add_argument("--out")
    options = parser.parse_args(arguments)
    try:
        if options.record == "linearity":
            lines = linearity_record(options.parameters, options.corner)
        else:
            lines = offset_gain_record(corner_paths(options.parameters))
    except model_parameters.ParameterError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    if options.out:
        with open(options.out, "w") as handle:
            handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
