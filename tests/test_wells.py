# ==============================================================================
# test_wells.py   drawn well outline and its capacitance
# ==============================================================================
import re
from pathlib import Path

import pytest

from spanstep import netlist, wells


def test_outline_of_a_four_finger_switch():
    # tap ring inside 7.6 x 15.5 um, p-well 0.75 um beyond, nwell ring 2.3 um beyond
    rings = wells.outline(4, 12.5)
    assert rings.pwell.area == pytest.approx(9.1 * 17.0, rel=1e-12)
    assert rings.nwell.area == pytest.approx(12.2 * 20.1, rel=1e-12)
    assert rings.dnwell.x2 - rings.dnwell.x1 == pytest.approx(11.3, rel=1e-12)


def test_extracted_well_capacitance():
    pwell, dnwell = wells.extracted(4, 12.5)
    assert pwell == pytest.approx(0.12 * 154.7, rel=1e-12)
    assert dnwell == pytest.approx(0.12 * 245.22, rel=1e-12)


def test_kit_junction_capacitance():
    pwell, dnwell = wells.kit(4, 12.5)
    assert pwell == pytest.approx(0.214 * 154.7 + 0.247 * 52.2, rel=1e-12)
    assert dnwell == pytest.approx(0.0295 * 245.22 + 0.55 * 64.6, rel=1e-12)


def test_capacitance_grows_with_fingers_and_width():
    assert wells.extracted(80, 10)[0] > wells.extracted(40, 10)[0] > wells.extracted(40, 5)[0]


@pytest.mark.parametrize("gates, finger", [(0, 10), (4, 0), (4, -1)])
def test_no_switch_fails(gates, finger):
    with pytest.raises(ValueError):
        wells.outline(gates, finger)


# ------------------------------------------------------------------------------
# The switch bench carries the drawn wells
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switch.sp"
CORE = ROOT / "design" / "core.sp"


def bench_vectors(text):
    return {name: float(value) for name, value in re.findall(r"^let (\w+) = ([\d.]+)\s*$", text, re.M)}


def test_bench_outline_is_the_drawn_one():
    text = BENCH.read_text()
    offsets = dict(re.findall(r"let (\w+_[xy]) = (?:1\.2\*gates|finger)_\$name \+ ([\d.]+)", text))
    for gates, finger in ((4, 12.5), (108, 10.0)):
        rings = wells.outline(gates, finger)
        for name, rect in (("pwell", rings.pwell), ("nwell", rings.nwell)):
            assert 1.2 * gates + float(offsets[f"{name}_x"]) == pytest.approx(rect.x2 - rect.x1, abs=1e-9)
            assert finger + float(offsets[f"{name}_y"]) == pytest.approx(rect.y2 - rect.y1, abs=1e-9)


def test_bench_wells_hold_each_switch_and_its_tracking_fingers():
    text = BENCH.read_text()
    vectors = bench_vectors(text)
    core = netlist.core_devices(CORE)
    switches = re.findall(r"^X([tsd]\d) .*$", text, re.M)
    assert len(switches) == 15
    for line in re.findall(r"^X[tsd]\d .*$", text, re.M):
        name = line.split()[0][1:]
        _, params = netlist.split_parameters(line.split()[1:])
        fingers, width = netlist.value(params["nf"], {}), netlist.value(params["w"], {})
        tracking = core.get(f"X{name[1]}.Xthru.Xk")
        if name[0] == "t" and tracking is not None:
            fingers += tracking.params["nf"]
        assert vectors[f"gates_{name}"] == fingers
        assert vectors[f"finger_{name}"] == pytest.approx(width / netlist.value(params["nf"], {}), rel=1e-12)
