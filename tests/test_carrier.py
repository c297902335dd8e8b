# ==============================================================================
# test_carrier.py   PWL carrier bursts of the transient benches
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("carrier", Path(__file__).parents[1] / "benches" / "carrier.py")
carrier = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(carrier)

PERIOD = 1 / carrier.CARRIER_HZ


def test_burst_has_the_given_periods_and_peak():
    points = carrier.corners([(1e-6, 3)], amplitude=0.2)
    times = [time for time, _ in points[1:]]
    assert times[0] == pytest.approx(1e-6)
    assert times[-1] - times[0] == pytest.approx(3 * PERIOD)
    assert max(value for _, value in points) == pytest.approx(0.2)
    assert min(value for _, value in points) == pytest.approx(-0.2)
    # a quarter period in, the sine is at its positive peak, not its negative one
    quarter = carrier.POINTS_PER_PERIOD // 4
    assert points[1 + quarter][1] == pytest.approx(0.2)


def test_bursts_are_sorted_and_overlap_is_refused():
    points = carrier.corners([(2e-6, 1), (1e-6, 1)], amplitude=1.0)
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    with pytest.raises(ValueError):
        carrier.corners([(1e-6, 10), (1e-6 + 2 * PERIOD, 1)], amplitude=1.0)


def test_repeat_closes_the_pattern_and_must_follow_the_bursts():
    text = carrier.subcircuit("burst", [(0.44e-6, 60)], 0.2, "test", points_per_period=8, repeat=0.5e-6)
    assert text.rstrip().splitlines()[-2].endswith("0.000000) r=0")
    with pytest.raises(ValueError):
        carrier.subcircuit("burst", [(0.44e-6, 600)], 0.2, "test", repeat=0.5e-6)


def test_garbled_burst_argument_fails():
    with pytest.raises(ValueError):
        carrier.burst("1e-6")
    with pytest.raises(ValueError):
        carrier.burst("1e-6:ten")
