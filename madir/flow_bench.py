"""Flow bench: the logic through the kit's stock OpenROAD flow, slow and fast corners in one run.

python3 -m madir.flow_bench    prints setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
                               hold_slack_fast_ns, route_violations, derate_pct and the flow's size and cost
"""

import json
import os
import re
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "madir_logic"
NUM_CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

CORNER_REPORT = "6_corner_slack.rpt"
TIMED_SDC = "6_timed.sdc"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

ROUTE_KEY = "detailedroute__route__drc_errors"
SIZE_KEYS = {
    "cell_count": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "utilisation": "finish__design__instance__utilization",
}


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return Path(home)


def folders(work):
    """The flow's reports and logs folders under a work folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "reports" / tail, work / "logs" / tail


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror or error}") from error


# CORNER SLACK

HEADER = re.compile(r"^corner (\w+) (setup|hold)\s*$")
ENDPOINT = re.compile(r"\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


def corner_slack(text):
    """Worst slack of each corner and check, from the flow's per-corner endpoint report."""
    rows = {}
    current = None
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in rows:
                raise FlowError(f"corner report lists {' '.join(current)} twice")
            rows[current] = []
            continue
        endpoint = ENDPOINT.search(line)
        if endpoint and current is not None:
            slack = float(endpoint.group(3))
            if (slack < 0) != (endpoint.group(4) == "VIOLATED"):
                raise FlowError(f"corner report: slack {slack} marked {endpoint.group(4)}")
            rows[current].append(slack)
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = rows.get((corner, check))
            if not slacks:
                raise FlowError(f"corner report has no {check} endpoint at {corner}")
            worst[corner, check] = min(slacks)
    return worst


# DERATE

DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$")


def derate_pct(text):
    """Smallest of the early and late derates that the timer held, in per cent."""
    early = []
    late = []
    for line in text.splitlines():
        match = DERATE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        numbers = [word for word in words if not word.startswith("-")]
        if len(numbers) != 1:
            raise FlowError(f"derate line not understood: {line.strip()}")
        try:
            factor = float(numbers[0])
        except ValueError as error:
            raise FlowError(f"derate line not understood: {line.strip()}") from error
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"derate line names neither early nor late: {line.strip()}")
    if not early or not late:
        raise FlowError("the timed constraints hold no early and late derate")
    return 100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late))


# METRICS

def metric(text, key, source):
    """One number from a flow metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: {error}") from error
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: no number under {key}")
    return value


def route_violations(text, source=ROUTE_METRICS):
    count = metric(text, ROUTE_KEY, source)
    if count < 0 or count != int(count):
        raise FlowError(f"{source}: {ROUTE_KEY} is {count}")
    return int(count)


# FIGURES

def figures(work):
    """Every figure of a finished flow run in a work folder."""
    reports, logs = folders(work)
    slack = corner_slack(read_text(reports / CORNER_REPORT))
    result = {
        f"{check}_slack_{corner}_ns": slack[corner, check] for corner in CORNERS for check in CHECKS
    }
    result["route_violations"] = route_violations(read_text(logs / ROUTE_METRICS))
    result["derate_pct"] = derate_pct(read_text(reports / TIMED_SDC))
    final = read_text(logs / FINAL_METRICS)
    for name, key in SIZE_KEYS.items():
        result[name] = metric(final, key, FINAL_METRICS)
    return result


def run_flow(work, log):
    """The stock flow from RTL to the final report; the wall time in seconds."""
    # The final report is the last step that times. The GDS after it is left out.
    _, logs = folders(work)
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", str(logs / "6_report.log")]
    started = time.monotonic()
    with open(log, "w") as output:
        output.write(shlex.join(command) + "\n")
        output.flush()
        process = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=work)
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit {process.returncode}, see {log}")
    return time.monotonic() - started


def main(argv):
    if argv:
        print(__doc__)
        return 2
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow-work").resolve()
    work = run_dir / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    try:
        wall = run_flow(work, run_dir / "flow.log")
        result = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {result[name]:.3f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    print(f"cell_count = {int(result['cell_count'])}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.0f}")
    print(f"utilisation_pct = {100 * result['utilisation']:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_min = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
