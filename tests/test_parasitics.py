# ==============================================================================
# test_parasitics.py   chain capacitance read back from an extraction
# ==============================================================================
from pathlib import Path

import pytest

from spanstep import parasitics

CASE = Path(__file__).resolve().parent / "cases" / "parasitics" / "chain.spice"
BITS = (4, 1)


def capacitance(path=CASE):
    return {(first, second): value for first, second, value in parasitics.chain_capacitance(path, BITS)}


def test_chain_nodes_follow_the_arms():
    _, resistors, mims = parasitics.read(CASE)
    names = parasitics.chain_nodes(resistors, mims, BITS)
    assert [names[key] for key in ("n0", "m4", "n1", "m1", "n2")] == ["a_10#", "a_20#", "a_50#", "a_60#", "a_90#"]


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
    # a_30# is no chain node, so its capacitor is left out
    assert all("a_30#" not in key for key in found)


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
