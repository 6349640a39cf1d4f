"""Usage: python3 benches/flow.py [WORK], which reads an existing run in WORK instead of running the flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow" / "orfs"
STAGE = Path("sky130hd") / "snipad_trim" / "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the flow's worst slack has four decimals in ns
AGREEMENT_NS = 1e-3
# OpenSTA reports 1e30 s where no path is constrained
UNCONSTRAINED_NS = 1e6

SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_corner_slack(path):
    table = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{where}: unreadable line {line!r}")
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"{where}: unknown corner or check {line!r}")
        if (corner, check) in table:
            raise FlowError(f"{where}: {corner} {check} given twice")
        value = number(text, where)
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{where}: {corner} {check} has no constrained path")
        table[corner, check] = value

    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in table]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return table


def worst_slack(table, check):
    return min(table[corner, check] for corner in CORNERS)


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return number(str(value), f"{path}: {key}")


def count_drc_report(path):
    text = read_text(path)
    count = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"{path}:{line_number}: unreadable line {line!r}")
    return count


# Figures and their sources in the work folder:
#   setup_slack_ns    reports/.../6_corner_slack.rpt, worst "CORNER setup" line of slow and fast
#   hold_slack_ns     reports/.../6_corner_slack.rpt, worst "CORNER hold" line of slow and fast
#   route_violations  logs/.../5_2_route.json, key detailedroute__route__drc_errors
# flow/corner_slack.tcl writes the corner report at the end of the final report, on the routed
# design with extracted parasitics. The worst slacks must match finish__timing__setup__ws and
# finish__timing__hold__ws in logs/.../6_report.json, and the count must match the entries of
# reports/.../5_route_drc.rpt, so that a stale or partial file fails.
def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    table = read_corner_slack(reports / "6_corner_slack.rpt")
    final = logs / "6_report.json"
    result = {}
    for check in CHECKS:
        worst = worst_slack(table, check)
        metric = read_metric(final, f"finish__timing__{check}__ws")
        if abs(worst - metric) > AGREEMENT_NS:
            raise FlowError(
                f"{check} slack {worst:.4f} ns of the corner report differs from "
                f"{metric:.4f} ns in {final}")
        result[f"{check}_slack_ns"] = worst

    route = logs / "5_2_route.json"
    violations = read_metric(route, "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"{route}: {violations} is not a violation count")
    listed = count_drc_report(reports / "5_route_drc.rpt")
    if listed != violations:
        raise FlowError(
            f"{route} gives {int(violations)} violations, 5_route_drc.rpt lists {listed}")
    result["route_violations"] = int(violations)
    return result


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    environment = dict(os.environ, FLOW_WORK=str(work))
    with open(log, "w") as stream:
        status = subprocess.run(
            [str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT, env=environment,
            stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"flow failed with status {status}, see {log}:\n" + "\n".join(tail))


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 benches/flow.py [WORK]", file=sys.stderr)
        return 2
    try:
        if arguments:
            work = Path(arguments[0])
        else:
            work = WORK
            run_flow(work)
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
