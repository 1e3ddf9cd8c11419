import os
import re
import subprocess
import sys

from model import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "cdc_logic.sv")
BENCHES = os.path.join(ROOT, "tests", "logic")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    """Run one tool, keep its output in the folder, fail on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}:\n{result.stdout}")
    return result.stdout


def figure(text, name):
    """The last 'name = integer' line of a simulation's output."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no '{name} =' line in the simulation output")
    return int(found[-1])


def simulate(folder, bench, arguments=()):
    """Compile one bench with the RTL and run it, returning vvp's output."""
    image = os.path.join(folder, f"{bench}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", bench,
         os.path.join(BENCHES, f"{bench}.sv"), RTL], folder, f"{bench}.compile.log")
    output = run(["vvp", "-n", image, *arguments], folder, f"{bench}.log")
    if re.search(r"^(error|ERROR|FATAL)", output, re.MULTILINE):
        raise BenchError(f"{bench} reported an error:\n{output}")
    return output


def self_check(folder):
    """Mismatches of the RTL against the model over every vector."""
    path = os.path.join(folder, "vectors.txt")
    count = logic.write_vectors(path)
    output = simulate(folder, "logic_bench", [f"+vectors={path}"])
    edges = figure(output, "edges")
    if edges != count:
        raise BenchError(f"logic_bench replayed {edges} of {count} edges")
    return figure(output, "mismatches")


def reset_test(folder):
    """Unknown outputs after the reset edge."""
    output = simulate(folder, "reset_bench")
    edges = figure(output, "edges")
    if edges != 273:
        raise BenchError(f"reset_bench ran {edges} of 273 edges")
    return figure(output, "unknowns")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    try:
        mismatches = self_check(folder)
        unknowns = reset_test(folder)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"mismatches = {mismatches}")
    print(f"unknowns = {unknowns}")
    print(f"failures = {mismatches + unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
