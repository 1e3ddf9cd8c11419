import os
import subprocess
import sys

from model import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POINTS = {"1.0p": 1.0e-12, "2.0p": 2.0e-12}


def deck_text(cx, header, netlist, root=ROOT):
    """The mean128 deck at one capacitance, on the corner's models and cells."""
    with open(os.path.join(root, "benches", "mean128.sp")) as handle:
        lines = handle.read().splitlines()
    with open(os.path.join(root, "benches", "harness.sp")) as handle:
        harness = handle.read().replace("$ROOT", root)
    body = []
    for line in lines[1:]:
        if line.startswith(".param cx="):
            line = f".param cx={cx}"
        elif line.strip() == ".include $ROOT/benches/harness.sp":
            line = harness
        body.append(line.replace("$ROOT", root))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_points(folder, header, netlist):
    """Both points side by side, one ngspice thread each."""
    processes = {}
    for name in POINTS:
        run_folder = os.path.join(folder, f"cx_{name}")
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset num_threads=1\n")
        with open(os.path.join(run_folder, "run.sp"), "w") as handle:
            handle.write(deck_text(name, header, netlist))
        log = open(os.path.join(run_folder, "run.log"), "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder,
                                            stdout=log, stderr=subprocess.STDOUT), log)
    # wait for both before judging either, so that no run outlives the bench
    statuses = {}
    for name, (process, log) in processes.items():
        statuses[name] = process.wait()
        log.close()
    means = {}
    for name, status in statuses.items():
        if status != 0:
            raise measure.MeasurementError(f"ngspice failed at {name} (exit {status})")
        means[name] = measure.mean128(os.path.join(folder, f"cx_{name}"))["mean_corrected"]
    return means


def untrimmed_figures(mean_low, mean_high):
    """Offset at 1.5 pF and gain error from the line through the 1.0 and 2.0 pF means."""
    error_low = mean_low - measure.expected_mean(POINTS["1.0p"])
    error_high = mean_high - measure.expected_mean(POINTS["2.0p"])
    return {
        "mean_err_pct_fs": 100.0 * max(abs(error_low), abs(error_high)),
        "offset_pct_fs": 100.0 * (mean_low + mean_high) / 2,
        "gain_err_pct": 100.0 * ((mean_high - mean_low) - 1.0),
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 2
    try:
        means = run_points(folder, header, netlist)
    except measure.MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"mean_1p0 = {means['1.0p']:.6g}")
    print(f"mean_2p0 = {means['2.0p']:.6g}")
    for name, value in untrimmed_figures(means["1.0p"], means["2.0p"]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
