"""Controller place and route."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
WORK_FOLDERS = ("logs", "objects", "reports", "results")
STAGE = Path("sky130hd") / "hipsi_ctrl" / "base"
CORES = 2
TIMEOUT = 25 * 60
METRIC_COUNTS = ("max_slew", "max_cap", "max_fanout", "setup_violation_count", "hold_violation_count")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def slack(text, where):
    value = float(text)
    # Reject the infinite slack that OpenSTA gives a corner without timed paths.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{where}: slack {text} means no path was timed")
    return value


def read_corners(path, corners=CORNERS):
    """Slacks in ns by corner and check, and the antenna count, from the flow's own corner report."""
    slacks, antennas = {}, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        found = re.fullmatch(r"(\w+) (setup|hold) " + NUMBER, line.strip())
        if found:
            corner, check, value = found.groups()
            if check in slacks.setdefault(corner, {}):
                raise FlowError(f"{where}: second {check} slack for corner {corner}")
            slacks[corner][check] = slack(value, where)
            continue
        found = re.fullmatch(r"antenna_nets (\d+)", line.strip())
        if found and antennas is None:
            antennas = int(found.group(1))
            continue
        raise FlowError(f"{where}: cannot read '{line.strip()}'")

    for corner in corners:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise FlowError(f"{path}: no {check} slack for corner {corner}")
    if antennas is None:
        raise FlowError(f"{path}: no antenna count")
    return slacks, antennas


def worst(slacks, check):
    return min(checks[check] for checks in slacks.values())


def count_drc(path):
    """Violations in the detailed router's DRC report, which is empty when it has none."""
    count = 0
    for line in read_text(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"{path}: cannot read '{line.strip()}'")
    return count


def read_metrics(path):
    """Violation counts and worst slacks over all corners from the final stage's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise FlowError(f"{path}: {error}") from error
    counts = {}
    for name in METRIC_COUNTS:
        value = metrics.get(f"finish__timing__drv__{name}")
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: no count finish__timing__drv__{name}")
        counts[name] = value
    slacks = {}
    for check in CHECKS:
        value = metrics.get(f"finish__timing__{check}__ws")
        if not isinstance(value, (int, float)):
            raise FlowError(f"{path}: no slack finish__timing__{check}__ws")
        slacks[check] = slack(value, path)
    return counts, slacks


def figures(reports, metrics):
    """violations, setup_slack_ns and hold_slack_ns from a finished run's reports and final metrics."""
    # Read the corners, the router and the final metrics
    reports = Path(reports)
    slacks, antennas = read_corners(reports / "6_corners.rpt")
    drc = count_drc(reports / "5_route_drc.rpt")
    counts, flow_worst = read_metrics(metrics)

    # Compare the corner figures with the flow's own
    for check in CHECKS:
        if abs(worst(slacks, check) - flow_worst[check]) > 0.001:
            raise FlowError(f"{check} slack {worst(slacks, check)} at the corners, {flow_worst[check]} in the final metrics")

    return {
        "violations": drc + antennas + sum(counts.values()),
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
    }


def peak_cores(logs):
    """Highest CPU share of any stage, from the timing lines of the stage logs."""
    shares = [int(share) for log in Path(logs).glob("*.log") for share in re.findall(r"CPU time: .*\((\d+)%\)", read_text(log))]
    return max(shares, default=0) / 100


def flow_environment(environment, root=ROOT):
    """The environment for the stock flow's make, without what a calling make passes down.

    A `make test PYTHON=build/venv/bin/python` puts its variables in MAKEFLAGS and in the environment,
    and the flow's own make then runs a relative PYTHON_EXE from its work folder. Make's own variables are
    dropped, and a relative interpreter path is made absolute from the project's root.
    """
    cleaned = {name: value for name, value in environment.items()
               if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    for name in ("PYTHON", "PYTHON_EXE"):
        value = cleaned.get(name)
        if value and "/" in value and not os.path.isabs(value):
            cleaned[name] = str((Path(root) / value).resolve())
    return cleaned


def run_flow(run, flow_home):
    # Start from empty work folders, because a stage that failed leaves its log, which make then takes as done.
    for folder in WORK_FOLDERS:
        shutil.rmtree(run / folder, ignore_errors=True)

    command = [
        "make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}",
        f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", "finish",
    ]

    # Run every stage up to the final report
    print(f"flow: running ORFS in {run} on {CORES} cores, log in flow.log", flush=True)
    start = time.monotonic()
    with open(run / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=run, stdout=log, stderr=subprocess.STDOUT, start_new_session=True,
                                   env=flow_environment(os.environ))
        try:
            status = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow did not finish in {TIMEOUT // 60} minutes") from None
    if status != 0:
        tail = read_text(run / "flow.log").splitlines()[-15:]
        raise FlowError("the flow failed with exit status {}:\n{}".format(status, "\n".join(tail)))
    print(f"flow: finished in {time.monotonic() - start:.0f} s, at most {peak_cores(run / 'logs' / STAGE):.1f} cores", flush=True)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run.mkdir(parents=True, exist_ok=True)

    # Run the flow and read its figures
    try:
        run_flow(run, flow_home)
        print("flow: reading the final reports", flush=True)
        results = figures(run / "reports" / STAGE, run / "logs" / STAGE / "6_report.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value}" for name, value in results.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
