# ==============================================================================
# test_parasitics.py   capacitance read back from an extracted core
# ==============================================================================
from pathlib import Path

import pytest

from spanstep import parasitics

CASE = Path(__file__).resolve().parent / "cases" / "parasitics" / "chain.spice"
BITS = (4, 1)
NAMES = {
    "n0": "a_10#", "m4": "a_20#", "n1": "a_50#", "m1": "a_60#", "n2": "a_90#",
    "k4": "a_15#", "x4": "a_30#", "p1": "a_65#", "x1": "a_70#", "vag": "a_80#",
}


def capacitance(path=CASE):
    return {(first, second): value for first, second, value in parasitics.chain_capacitance(path, BITS)}


def test_named_nodes_follow_the_arms_bridges_and_shunts():
    extraction = parasitics.read(CASE)
    names = parasitics.chain_nodes(extraction.resistors, extraction.mims, BITS)
    assert {key: names[key] for key in NAMES} == NAMES
    assert "k1" not in names and "p4" not in names
    assert len(extraction.transistors) == 7 and ("a_50#", "a_101#", "a_10#", "w_100#") in extraction.transistors


def test_capacitance_to_ground_and_between_nodes():
    found = capacitance()
    assert found["n0", None] == pytest.approx(30e-15)
    # 40 fF to vss and 2 fF to the driven gate line
    assert found["n1", None] == pytest.approx(42e-15)
    # both orders of a capacitor between chain nodes add up
    assert found["n0", "n1"] == pytest.approx(6e-15)
    assert found["m4", None] == pytest.approx(6.5e-15)
    assert found["rf_in", None] == pytest.approx(140e-15)
    # a continued line, to an AC ground
    assert found["n2", None] == pytest.approx(20e-15)
    # the cells' inner nodes: across the tracking device, the shunt switch's drain, across the MIM
    assert found["k4", "n1"] == pytest.approx(30e-15)
    assert found["x4", None] == pytest.approx(9e-15)
    assert found["m1", "p1"] == pytest.approx(13e-15)
    # a_999# is no named node and wiring at the switches goes to the switch bench
    assert sum(found.values()) == pytest.approx(296.5e-15)


def test_wiring_at_the_switches_goes_to_the_switch_bench():
    wiring = {(first, second): value for first, second, value in parasitics.switch_wiring(CASE, BITS)}
    assert wiring == {
        ("d_t4", "xt4.gate"): pytest.approx(20e-15),
        ("xt4.gate", "xt4.pwell"): pytest.approx(17e-15),
        ("s_t4", "xt4.xwell.dnwell"): pytest.approx(11e-15),
        ("k_t4", "xt4.gatek"): pytest.approx(15e-15),
        ("n_d4", "xd4.xd.gate"): pytest.approx(35e-15),
        # to m1, no port of its own, and to another switch's gate
        ("xt4.gate", None): pytest.approx(0.9e-15),
        ("xt1.gate", None): pytest.approx(0.4e-15),
    }


def test_switch_without_its_transistor_fails(tmp_path):
    case = tmp_path / "chain.spice"
    case.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if not line.startswith("Xm7")))
    with pytest.raises(ValueError, match="no transistor found for switch d1"):
        parasitics.switch_wiring(case, BITS)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError, match="missing file"):
        parasitics.chain_capacitance(tmp_path / "absent.spice", BITS)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("C1 a_50# vss 0.04p", "C1 a_50# vss lots"))
    with pytest.raises(ValueError, match="lots"):
        parasitics.chain_capacitance(garbled, BITS)
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("X3 a_20# a_50#", "X3 a_20# a_55#"))
    with pytest.raises(ValueError):
        parasitics.chain_capacitance(broken, BITS)
    no_bank = tmp_path / "no_bank.spice"
    no_bank.write_text(CASE.read_text().replace("X13 a_80# vss", "X13 a_81# vss"))
    with pytest.raises(ValueError, match="vag alone"):
        parasitics.chain_capacitance(no_bank, BITS)


def test_schematic_holds_no_capacitors(tmp_path):
    assert parasitics.has_capacitors(CASE)
    schematic = tmp_path / "core.sp"
    schematic.write_text("".join(line + "\n" for line in CASE.read_text().splitlines() if not line.startswith(("C", "+"))))
    assert not parasitics.has_capacitors(schematic)
