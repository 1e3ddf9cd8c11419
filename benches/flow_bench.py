import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
PART = os.path.join("sky130hd", "cdc_logic", "base")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "lib")
SLOW_LIBERTY = os.path.join(LIBERTY, "sky130_fd_sc_hd__ss_n40C_1v60.lib")
FAST_LIBERTY = os.path.join(LIBERTY, "sky130_fd_sc_hd__ff_n40C_1v95.lib")
# leakage only: the kit's hottest fast corner, for the sleep current at the product's hot end
HOT_LIBERTY = os.path.join(LIBERTY, "sky130_fd_sc_hd__ff_100C_1v95.lib")


class FlowError(Exception):
    pass


def environment(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    values = dict(os.environ)
    values.update({
        "TMPDIR": "/tmp",
        "NUM_CORES": "2",
        "WORK_HOME": work,
        "DESIGN_CONFIG": os.path.join(FLOW, "config.mk"),
        "RESULTS_DIR": os.path.join(work, "results", PART),
        "SLOW_LIBERTY": SLOW_LIBERTY,
        "FAST_LIBERTY": FAST_LIBERTY,
        "HOT_LIBERTY": HOT_LIBERTY,
        "FLOW_SDC": os.path.join(FLOW, "constraint.sdc"),
    })
    return flow_home, values


def run_flow(flow_home, values, log_path):
    """The stock flow from RTL to the final report, in a fresh work folder."""
    work = values["WORK_HOME"]
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={values['DESIGN_CONFIG']}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home}"]
    with open(log_path, "w") as log:
        status = subprocess.call(command, cwd=work, env=values, stdout=log, stderr=subprocess.STDOUT)
    if status != 0:
        raise FlowError(f"the flow exited {status}, see {log_path}")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def route_violations(logs, reports):
    """Violations the detailed router left, from its log and its last DRC report."""
    found = re.findall(r"Number of violations = (\d+)", read(os.path.join(logs, "5_2_route.log")))
    if not found:
        raise FlowError("no violation count in the routing log")
    listed = read(os.path.join(reports, "5_route_drc.rpt"))
    return max(int(found[-1]), len(re.findall(r"^\s*violation type:", listed, re.MULTILINE)))


def antenna_violations(logs):
    """Nets that break the antenna rule after the router's repair, its last check."""
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", read(os.path.join(logs, "5_2_route.log")))
    if not found:
        raise FlowError("no antenna check in the routing log")
    return int(found[-1])


def analyse(values, folder):
    """Worst slacks at each corner and leakage at the fast and hot ones, from the routed block."""
    script = os.path.join(FLOW, "report.tcl")
    log_path = os.path.join(folder, "report.log")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2",
                             script], cwd=folder, env=values, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.MULTILINE):
        raise FlowError(f"the timing session failed, see {log_path}")
    slacks = {}
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            found = re.search(rf"^{check} {corner} = (\S+)$", result.stdout, re.MULTILINE)
            if not found:
                raise FlowError(f"no {check} slack at {corner} in {log_path}")
            slacks[check, corner] = float(found.group(1))
    leakage_w = {}
    for corner in ("fast", "hot"):
        total = re.search(rf"^power {corner}$.*?^Total\s+\S+\s+\S+\s+(\S+)",
                          result.stdout, re.MULTILINE | re.DOTALL)
        if not total:
            raise FlowError(f"no power table at {corner} in {log_path}")
        leakage_w[corner] = float(total.group(1))
    return slacks, leakage_w


def worst(slacks, check):
    """The smaller slack of one check over the slow and fast corners."""
    return min(slacks[check, corner] for corner in ("slow", "fast"))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_bench")
    os.makedirs(folder, exist_ok=True)
    # a work folder inside the run's own, because signoff may run this bench at several corners at once
    work = os.path.join(folder, "flow")
    started = time.time()
    try:
        flow_home, values = environment(work)
        run_flow(flow_home, values, os.path.join(folder, "flow.log"))
        logs = os.path.join(work, "logs", PART)
        route = route_violations(logs, os.path.join(work, "reports", PART))
        antenna = antenna_violations(logs)
        slacks, leakage_w = analyse(values, folder)
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + antenna}")
    for (check, corner), slack in slacks.items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"leakage_nw = {leakage_w['hot'] * 1e9:.4g}")
    print(f"leakage_cold_nw = {leakage_w['fast'] * 1e9:.4g}")
    print(f"flow_seconds = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
