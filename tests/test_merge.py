# ==============================================================================
# test_merge.py   parallel fingers of an extracted netlist as one device
# ==============================================================================
from pathlib import Path

import pytest

from spanstep import merge, netlist

CASE = Path(__file__).resolve().parent / "cases" / "merge" / "fingers.spice"
PORTS = ["a", "b", "g", "vss"]


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("Xm"):
            _, params = netlist.split_parameters(tokens[6:])
            found[tuple(tokens[1:5])] = {key: netlist.value(value, {}) for key, value in params.items()}
    return found


def test_fingers_become_one_device_with_their_junctions():
    found = devices(merge.merge(CASE.read_text(), PORTS))
    assert len(found) == 3
    switch = found["a", "g", "b", "w1"]
    assert switch["m"] == 3 and switch["mult"] == 3 and switch["w"] == 10
    # a carries 3.5 + 3.5 + 3.5, b carries 7 + 3.5 + 0, over three copies
    assert switch["ad"] == pytest.approx(3.5, rel=1e-6)
    assert switch["as"] == pytest.approx(3.5, rel=1e-6)
    assert switch["pd"] == pytest.approx(10.7, rel=1e-6)
    assert switch["ps"] == pytest.approx(32.1 / 3, rel=1e-6)
    assert found["a", "h", "b", "w1"]["m"] == 1


def test_shorted_dummy_keeps_its_total_area():
    dummy = devices(merge.merge(CASE.read_text(), PORTS))["vss", "k", "vss", "w2"]
    assert dummy["m"] == 2
    assert 2 * (dummy["ad"] + dummy["as"]) == pytest.approx(1200.0, rel=1e-6)


def test_other_lines_and_port_order():
    text = merge.merge(CASE.read_text(), PORTS)
    assert ".subckt cell a b g vss" in text
    assert "X6 a b sky130_fd_pr__res_generic_po w=10 l=2" in text
    assert "C0 a vss 1.5f" in text


@pytest.mark.parametrize("old, new", [
    ("ad=3.5 pd=10.7 as=0", "ad=3.5 pd=10.7 as=zero"),
    ("w=5 l=0.5\nX5", "w=5 l=0.5 m=2\nX5"),
    (".subckt cell b a g vss", ".subckt cell b a g"),
])
def test_garbled_netlists_fail(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(ValueError):
        merge.merge(text.replace(old, new), PORTS)


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        merge.merge(".subckt cell a b g vss\nC0 a vss 1f\n.ends\n", PORTS)


def test_a_labelled_inner_net_stays_inside():
    text = CASE.read_text().replace(".subckt cell b a g vss", ".subckt cell b a probe g vss")
    assert ".subckt cell b a probe g vss" in text
    merged = merge.merge(text, PORTS)
    assert ".subckt cell a b g vss" in merged


def test_a_missing_port_fails():
    text = CASE.read_text().replace(".subckt cell b a g vss", ".subckt cell b a g")
    assert ".subckt cell b a g\n" in text
    with pytest.raises(ValueError, match="ports"):
        merge.merge(text, PORTS)
