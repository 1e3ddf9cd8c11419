import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SHARES = (
    ("s_reset_code_af", "S reset"),
    ("trim_reset_code_af", "bank reset"),
    ("mirror_reset_code_af", "mirror reset"),
    ("join_low_band_code_af", "OA1 below fs/2"),
    ("join_high_band_code_af", "OA1 above fs/2"),
    ("chopper_code_af", "chopper kT/C"),
    ("int2_sampling_code_af", "int2 sampling"),
    ("oa1_hold_code_af", "OA1 in hold"),
)
NOISE_LIMIT_AF = 40
SIZE = (6.4, 3.6)


def read_figures(path, names):
    try:
        return measure.read_figures(path, names)
    except measure.MeasurementError as error:
        sys.exit(f"plots: {error}")


def read_sweep(path):
    rows = []
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith("#") or "=" in line or not line.strip():
                    continue
                cx_pf, code = line.split()[:2]
                rows.append((float(cx_pf), int(code)))
    except (OSError, ValueError) as error:
        sys.exit(f"plots: cannot read the sweep {path}: {error}")
    if len(rows) < 2:
        sys.exit(f"plots: {path} holds no sweep")
    return np.array(rows, dtype=float)


def code_error(spec, sweep_path, output):
    sweep = read_sweep(sweep_path)
    error = 100 * (sweep[:, 1] / measure.CODE_SCALE - (sweep[:, 0] - 1.5))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(sweep[:, 0], error, label="model, 101 steps", linewidth=1)
    points = []
    for cx in ("1.0p", "1.5p", "2.0p"):
        path = os.path.join(spec, "convert", f"tt_cx_{cx}", "post.log")
        figures = read_figures(path, ["code"])
        value = float(cx.rstrip("p"))
        points.append((value, 100 * (figures["code"] / measure.CODE_SCALE - (value - 1.5))))
    points = np.array(points)
    axes.plot(points[:, 0], points[:, 1], "o", label="transistors, extracted int1 (convert bench)")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Cx, pF (tt corner, no trim)")
    axes.set_ylabel("code error, % of full scale")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def noise_budget(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(SHARES) + 1)
    height = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        path = os.path.join(spec, "noise", corner, "command.log")
        names = [name for name, _ in SHARES] + ["code_af"]
        figures = read_figures(path, names)
        values = [figures[name] for name in names]
        axes.barh(positions + (index - 1) * height, values, height, label=corner)
    axes.axvline(NOISE_LIMIT_AF, color="black", linestyle="--", linewidth=1, label="row noise, 40 aF")
    axes.set_yticks(positions, [label for _, label in SHARES] + ["code (with the loop)"])
    axes.invert_yaxis()
    axes.set_xlabel("aF rms per code (model)")
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def startup(spec, bench, corner, output):
    folder = os.path.join(spec, bench, corner)
    facts = measure.read_facts(os.path.join(folder, "startup.facts"))
    wave = measure.read_wave(os.path.join(folder, "startup.wave"))
    time = 1e6 * wave["time"]
    enable = measure.crossings(wave["time"], wave["v(en)"], facts["vdd"] / 2, rising=True)
    start = 1e6 * enable[0] if len(enable) else 0.0
    x1 = (wave["v(xdut.xmod.x1p)"] - wave["v(xdut.xmod.x1n)"]) / facts["vref"]
    common = (wave["v(xdut.xmod.x1p)"] + wave["v(xdut.xmod.x1n)"]) / 2

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time - start, wave["v(en)"], label="en", linewidth=1)
    axes.plot(time - start, wave["v(en_a)"], label="en_a", linewidth=1)
    axes.plot(time - start, wave["v(rst_i)"], label="rst_i", linewidth=1, linestyle="--")
    axes.plot(time - start, wave["v(xdut.ib1)"], label="ib1 node", linewidth=1)
    axes.plot(time - start, wave["v(xdut.vcmi)"], label="vcmi", linewidth=1)
    axes.plot(time - start, common, label="int1 output common mode", linewidth=1)
    axes.plot(time - start, x1, label="X1 (of vref)", linewidth=1)
    axes.set_xlim(-1, 8)
    axes.set_xlabel(f"time from enable, us ({bench} bench, {corner} corner, extracted int1)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots")
    parser.add_argument("--spec", default=os.path.join("build", "signoff", "cdc", "spec"),
                        help="the spec folder of a run of signoff/cdc.toml")
    parser.add_argument("--sweep", default=os.path.join("build", "model", "linearity_tt.txt"),
                        help="the record of make model-linearity")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    code_error(options.spec, options.sweep, os.path.join(options.out, "code_error.png"))
    noise_budget(options.spec, os.path.join(options.out, "noise_budget.png"))
    startup(options.spec, "startup_timer", "slow", os.path.join(options.out, "startup.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
