# ==============================================================================
# test_flow.py   slack and route violations from the sequencer's flow
# ==============================================================================
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"

SPEC = importlib.util.spec_from_file_location("run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text(encoding="ascii")


def slack_text(sections):
    """slack.tcl's printout for {(corner, check): [(group, slack), ...]}."""
    lines = []
    for (corner, check), groups in sections.items():
        lines += [f"slack {corner} {check}", "Group                                   Slack", "-" * 45]
        lines += [f"{group:<30} {slack:>14.3f}" for group, slack in groups]
        lines.append("")
    return "\n".join(lines + ["slack end"]) + "\n"


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_slack_of_the_routed_sequencer():
    slacks = run.read_slack(case("slack.log"))
    assert slacks == {
        "slow": {"setup": pytest.approx(36.757), "hold": pytest.approx(0.898)},
        "fast": {"setup": pytest.approx(39.171), "hold": pytest.approx(0.281)},
    }
    assert run.worst_slack(slacks, "setup") == pytest.approx(36.757)
    assert run.worst_slack(slacks, "hold") == pytest.approx(0.281)


@pytest.mark.parametrize("first, second", [(-0.25, 1.5), (1.5, -0.25)])
def test_worst_group_and_corner_in_either_order(first, second):
    sections = {}
    for corner in run.CORNERS:
        for check in run.CHECKS:
            sections[(corner, check)] = [("asynchronous", first), ("clk", second)]
    sections[("fast", "hold")] = [("asynchronous", first + 5), ("clk", second + 5)]
    slacks = run.read_slack(slack_text(sections))
    assert slacks["slow"]["hold"] == pytest.approx(-0.25)
    assert slacks["fast"]["hold"] == pytest.approx(4.75)
    assert run.worst_slack(slacks, "hold") == pytest.approx(-0.25)

    reversed_corners = dict(reversed(list(slacks.items())))
    assert run.worst_slack(reversed_corners, "hold") == pytest.approx(-0.25)


@pytest.mark.parametrize("old, new", [
    ("slack end", ""),
    ("clk                                     0.281", "clk                                     0.2.81"),
    ("clk                                     0.281", "clk                                     INF"),
    ("slack fast hold", "slack fast hold\n[ERROR STA-0002] no such scene"),
    ("slack fast hold", "slack fast setup"),
    ("asynchronous                            9.845\nclk                                     0.281", "No paths found."),
])
def test_missing_or_garbled_slack_fails(old, new):
    text = case("slack.log")
    assert old in text
    with pytest.raises(run.FlowError):
        run.read_slack(text.replace(old, new))


def test_worst_of_no_corner_fails():
    with pytest.raises(run.FlowError):
        run.worst_slack({}, "setup")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_violations_are_those_after_the_last_iteration():
    log = case("5_2_route.log")
    metrics = json.loads(case("5_2_route.json"))
    assert log.count("Number of violations =") == 2
    assert run.route_violations(log, metrics) == 0

    # with the two iterations swapped, the last count is 5
    swapped = log.replace("violations = 0.", "violations = X.").replace("violations = 5.", "violations = 0.")
    swapped = swapped.replace("violations = X.", "violations = 5.")
    assert run.route_violations(swapped, dict(metrics, detailedroute__route__drc_errors=5)) == 5


@pytest.mark.parametrize("old, new, metric", [
    ("Number of violations = 0.", "Number of violations = 2.", 0),
    ("Number of violations", "Number of warnings", 0),
    ("Number of violations = 0.", "Number of violations = 0.", None),
    ("Number of violations = 0.", "Number of violations = 0.", "0"),
    ("Number of violations = 0.", "Number of violations = 0.", -1),
])
def test_missing_or_disagreeing_violations_fail(old, new, metric):
    log = case("5_2_route.log").replace(old, new)
    metrics = json.loads(case("5_2_route.json"))
    if metric is None:
        del metrics[run.VIOLATION_METRIC]
    else:
        metrics[run.VIOLATION_METRIC] = metric
    with pytest.raises(run.FlowError):
        run.route_violations(log, metrics)
