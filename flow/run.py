#!/usr/bin/env python3
# ==============================================================================
# run.py   sequencer through ORFS, slack and route violations
# ==============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT           = Path(__file__).resolve().parents[1]
CONFIG         = ROOT / "flow" / "config.mk"
SLACK_SCRIPT   = ROOT / "flow" / "slack.tcl"
WORK           = ROOT / "build" / "flow"
CORNERS        = ("slow", "fast")
CHECKS         = ("setup", "hold")
FLOW_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR", "LOG_DIR")

NUMBER           = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION_LINE     = re.compile(r"slack (?P<corner>\w+) (?P<check>\w+)")
GROUP_LINE       = re.compile(rf"(?P<group>\S+)\s+(?P<slack>{NUMBER})")
VIOLATION_LINE   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.?")
VIOLATION_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_slack(text, corners=CORNERS, checks=CHECKS):
    """Worst slack in ns of each corner and check, from slack.tcl's printout."""
    groups = {}
    section = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("[ERROR"):
            raise FlowError(f"slack line {number}: {line}")
        if ended:
            continue
        if line == "slack end":
            ended = True
            continue
        match = SECTION_LINE.fullmatch(line)
        if match:
            section = (match["corner"], match["check"])
            if section in groups:
                raise FlowError(f"slack line {number}: {' '.join(section)} appears twice")
            groups[section] = []
            continue

        # Warnings before the first section come from reading the design
        if section is None or not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        match = GROUP_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"slack line {number} is not a group and a slack: {line!r}")
        groups[section].append(float(match["slack"]))

    if not ended:
        raise FlowError("slack report ends early")
    worst = {}
    for corner in corners:
        worst[corner] = {}
        for check in checks:
            values = groups.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack at the {corner} corner")
            worst[corner][check] = min(values)
    return worst


def worst_slack(slacks, check):
    """Least slack of one check over the corners."""
    if not slacks:
        raise FlowError("no corner to take the worst of")
    return min(by_check[check] for by_check in slacks.values())


def route_violations(log_text, metrics):
    """Violations left by detailed routing, where its log and metrics agree."""
    counts = [int(match["count"]) for match in map(VIOLATION_LINE.fullmatch, map(str.strip, log_text.splitlines())) if match]
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    if VIOLATION_METRIC not in metrics:
        raise FlowError(f"the detailed-route metrics have no {VIOLATION_METRIC}")
    metric = metrics[VIOLATION_METRIC]
    if isinstance(metric, bool) or not isinstance(metric, int) or metric < 0:
        raise FlowError(f"{VIOLATION_METRIC} is not a count: {metric!r}")
    if counts[-1] != metric:
        raise FlowError(f"the route log's last count {counts[-1]} differs from its metrics' {metric}")
    return metric


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def flow_environment():
    # Yosys's abc hangs on a long temporary path
    return dict(os.environ, TMPDIR="/tmp", SPANSTEP_ROOT=str(ROOT))


def flow_make(*targets, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               "FLOW_VARIANT=base", *targets]
    if log is None:
        return subprocess.run(command, env=flow_environment(), capture_output=True, text=True)
    with open(log, "w", encoding="utf-8") as output:
        return subprocess.run(command, env=flow_environment(), stdout=output, stderr=subprocess.STDOUT, text=True)


def flow_variables():
    result = flow_make("-s", *(f"print-{name}" for name in FLOW_VARIABLES))
    if result.returncode != 0:
        raise FlowError(f"the flow's variables can't be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            values[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(encoding="utf-8", errors="replace")


def main():
    if "FLOW_HOME" not in os.environ:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    try:
        variables = flow_variables()
        results = Path(variables["RESULTS_DIR"])
        logs = Path(variables["LOG_DIR"])

        flow_log = WORK / "flow.log"
        if flow_make(log=flow_log).returncode != 0:
            raise FlowError(f"the flow failed, see {flow_log}")

        odb, spef = results / "6_final.odb", results / "6_final.spef"
        for path in (odb, spef, results / "6_final.gds"):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")
        environment = dict(flow_environment(), FINAL_ODB=str(odb), FINAL_SPEF=str(spef),
                           **{name: variables[name] for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE")})
        sta = subprocess.run(["openroad", "-no_init", "-exit", str(SLACK_SCRIPT)],
                             env=environment, capture_output=True, text=True)
        (WORK / "slack.log").write_text(sta.stdout + sta.stderr, encoding="utf-8")
        if sta.returncode != 0:
            raise FlowError(f"openroad ended with status {sta.returncode}, see {WORK / 'slack.log'}")
        slacks = read_slack(sta.stdout)

        try:
            metrics = json.loads(read_file(logs / "5_2_route.json"))
        except json.JSONDecodeError as error:
            raise FlowError(f"route metrics: {error}") from None
        violations = route_violations(read_file(logs / "5_2_route.log"), metrics)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, by_check in slacks.items():
        for check, slack in by_check.items():
            print(f"{check}_slack_{corner}_ns = {slack:.3f}")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
