#!/usr/bin/env python3
# ==============================================================================
# logic.py   sequencer bench and reset test, failure counts
# ==============================================================================
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
TB          = ROOT / "tb"
RTL         = ROOT / "rtl" / "spanstep_seq.sv"
RESET_TB    = TB / "spanstep_seq_reset_tb.sv"
TESTS       = ("directed_changes", "random_requests")
COCOTB_SEED = 1

COUNT_LINE  = re.compile(r"(?P<test>\w+) checks=(?P<checks>\d+) failures=(?P<failures>\d+)")
VALUE_LINE  = re.compile(r"(?P<name>\w+) = (?P<value>\d+)")
RESET_NAMES = ("reads", "unknowns_before_reset", "reset_unknowns")


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_counts(text, tests=TESTS):
    """Checks and failed checks of each test, from the bench's count lines."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = COUNT_LINE.fullmatch(line.strip())
        if not match:
            raise LogicError(f"count line {number} is garbled: {line.strip()!r}")
        test = match["test"]
        if test in counts:
            raise LogicError(f"{test} has two count lines")
        checks, failures = int(match["checks"]), int(match["failures"])
        if failures > checks:
            raise LogicError(f"{test} counts {failures} failures in {checks} checks")
        counts[test] = (checks, failures)

    for test in tests:
        if test not in counts:
            raise LogicError(f"{test} wrote no counts")
        if counts[test][0] == 0:
            raise LogicError(f"{test} made no check")
    unknown = sorted(set(counts) - set(tests))
    if unknown:
        raise LogicError(f"counts of unknown tests: {', '.join(unknown)}")
    return counts


def read_results(path):
    """Passed or failed for each test case in a cocotb results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"results file {path}: {error}") from None

    passed = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"results file {path}: a test case without a name")
        passed[name] = case.find("failure") is None and case.find("error") is None
    return passed


def bench_failures(counts, passed, tests=TESTS):
    """Failed checks over the tests; a test that stopped for another reason is an error."""
    total = 0
    for test in tests:
        if test not in passed:
            raise LogicError(f"{test} did not run")
        failures = counts[test][1]
        if not passed[test] and failures == 0:
            raise LogicError(f"{test} stopped without a failed check")
        if passed[test] and failures:
            raise LogicError(f"{test} passed with {failures} failed checks")
        total += failures
    return total


def reset_unknowns(text):
    """Unknown output bits after reset, from the reset test's printout."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.fullmatch(line.strip())
        if match and match["name"] in RESET_NAMES:
            if match["name"] in values:
                raise LogicError(f"reset test prints {match['name']} twice")
            values[match["name"]] = int(match["value"])

    missing = [name for name in RESET_NAMES if name not in values]
    if missing:
        raise LogicError(f"reset test printed no {', '.join(missing)}")
    if values["reads"] == 0:
        raise LogicError("reset test read no output")

    # Without unknowns at power-up the test could not tell a missing reset
    if values["unknowns_before_reset"] == 0:
        raise LogicError("reset test saw no unknown output before reset")
    return values["reset_unknowns"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_bench(folder):
    from cocotb_tools.runner import get_runner

    counts_path = folder / "counts.txt"
    results_path = folder / "results.xml"
    for path in (counts_path, results_path):
        path.unlink(missing_ok=True)

    # The runner raises RuntimeError when iverilog or vvp fails, and leaves
    # through sys.exit when the simulator returns a failing status.
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="spanstep_seq", build_dir=folder, always=True,
                     log_file=folder / "build.log")
        runner.test(
            test_module="test_spanstep_seq",
            hdl_toplevel="spanstep_seq",
            build_dir=folder,
            results_xml=str(results_path),
            seed=COCOTB_SEED,
            extra_env={"SPANSTEP_LOGIC_COUNTS": str(counts_path)},
            log_file=folder / "test.log",
        )
    except RuntimeError as error:
        raise LogicError(f"cocotb build or simulation failed ({error}), see {folder}") from None
    except SystemExit as stop:
        if stop.code:
            raise LogicError(f"cocotb simulation ended with status {stop.code}, see {folder}") from None

    if not counts_path.is_file():
        raise LogicError("the bench wrote no counts")
    counts = read_counts(counts_path.read_text(encoding="ascii"))
    return bench_failures(counts, read_results(results_path))


def run_reset_test(folder):
    image = folder / "reset.vvp"
    commands = [
        ["iverilog", "-g2012", "-Wall", "-s", "spanstep_seq_reset_tb", "-o", str(image), str(RTL), str(RESET_TB)],
        ["vvp", "-n", str(image)],
    ]
    log = folder / "reset.log"
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr, encoding="utf-8")
        if result.returncode != 0:
            raise LogicError(f"{command[0]} ended with status {result.returncode}, see {log}")
    return reset_unknowns(result.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    bench_folder = (work / "cocotb").resolve()
    reset_folder = (work / "reset").resolve()
    for folder in (bench_folder, reset_folder):
        folder.mkdir(parents=True, exist_ok=True)

    try:
        failures = run_bench(bench_folder)
        unknowns = run_reset_test(reset_folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
