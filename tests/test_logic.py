# ==============================================================================
# test_logic.py   sequencer reference model and logic bench counts
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "logic"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tb" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reference = load("reference")
logic = load("logic")


def case(name):
    return (CASES / name).read_text(encoding="ascii")


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------
def clock_through(model, codes):
    trace = []
    for code in codes:
        model.clock(code)
        trace.append((model.d, model.busy))
    return trace


def test_model_starts_at_maximum_and_rises_before_it_falls():
    model = reference.Sequencer(settle_cycles=8)
    assert (model.d, model.busy) == (31, False)
    clock_through(model, [15])
    clock_through(model, [15] * 8)
    assert (model.d, model.busy) == (15, False)

    # 15 to 16: the union for eight edges, then the new code alone
    trace = clock_through(model, [16] * 10)
    assert trace[:8] == [(31, True)] * 8
    assert trace[8:] == [(16, False)] * 2


def test_model_holds_a_request_until_the_change_is_done():
    model = reference.Sequencer(settle_cycles=3)
    model.reset()
    clock_through(model, [0] * 4)
    trace = clock_through(model, [1, 2, 2, 2, 2, 2, 2, 2])
    assert [d for d, _ in trace] == [1, 1, 1, 1, 3, 3, 3, 2]
    assert [busy for _, busy in trace] == [True, True, True, False, True, True, True, False]


def test_model_refuses_a_code_wider_than_five_bits():
    model = reference.Sequencer()
    with pytest.raises(ValueError):
        model.clock(32)
    with pytest.raises(ValueError):
        reference.Sequencer(settle_cycles=0)


# ------------------------------------------------------------------------------
# Bench counts
# ------------------------------------------------------------------------------
def test_counts_and_results_give_the_failed_checks():
    counts = logic.read_counts(case("counts.txt"))
    assert counts == {"directed_changes": (1114, 0), "random_requests": (91371, 22404)}
    passed = logic.read_results(CASES / "results.xml")
    assert passed == {"directed_changes": True, "random_requests": False}
    assert logic.bench_failures(counts, passed) == 22404


def test_failures_add_over_the_tests():
    counts = logic.read_counts("directed_changes checks=50 failures=3\nrandom_requests checks=90 failures=7\n")
    assert logic.bench_failures(counts, {"directed_changes": False, "random_requests": False}) == 10


@pytest.mark.parametrize("text", [
    "directed_changes checks=1114 failures=0\n",
    "directed_changes checks=1114 failures=0\nrandom_requests checks=9l371 failures=0\n",
    "directed_changes checks=1114 failures=0\nrandom_requests checks=0 failures=0\n",
    "directed_changes checks=1114 failures=0\nrandom_requests checks=10 failures=11\n",
    "directed_changes checks=1114 failures=0\nrandom_requests checks=10 failures=0\nrandom_requests checks=10 failures=0\n",
    "directed_changes checks=1114 failures=0\nrandom_requests checks=10 failures=0\nother checks=10 failures=0\n",
    "",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(logic.LogicError):
        logic.read_counts(text)


def test_a_test_that_stopped_or_did_not_run_fails():
    counts = {"directed_changes": (10, 0), "random_requests": (10, 2)}
    with pytest.raises(logic.LogicError):
        logic.bench_failures(counts, {"directed_changes": False, "random_requests": False})
    with pytest.raises(logic.LogicError):
        logic.bench_failures(counts, {"directed_changes": True, "random_requests": True})
    with pytest.raises(logic.LogicError):
        logic.bench_failures(counts, {"random_requests": False})


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_results(tmp_path / "results.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text(case("results.xml")[:300], encoding="ascii")
    with pytest.raises(logic.LogicError):
        logic.read_results(garbled)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def test_reset_unknowns_are_read_from_the_printout():
    assert logic.reset_unknowns(case("reset.log")) == 0
    assert logic.reset_unknowns(case("reset_sync.log")) == 384


@pytest.mark.parametrize("old, new", [
    ("reset_unknowns = 384", ""),
    ("reset_unknowns = 384", "reset_unknowns = x"),
    ("reads = 5", "reads = 0"),
    ("unknowns_before_reset = 96", "unknowns_before_reset = 0"),
    ("reads = 5", "reads = 5\nreads = 5"),
])
def test_missing_or_garbled_reset_printout_fails(old, new):
    text = case("reset_sync.log")
    assert old in text
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text.replace(old, new))
