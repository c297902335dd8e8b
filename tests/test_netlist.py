# ==============================================================================
# test_netlist.py   kit devices read from a SPICE netlist
# ==============================================================================
from pathlib import Path

import pytest

from spanstep import netlist

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "netlist" / "chain.sp"
CORE = ROOT / "design" / "core.sp"
CHAIN = ["X0", "X1", "X2", "X3", "X4"]


def devices(path):
    return {device.path: device for device in netlist.flatten(netlist.read(path), "top")}


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
def test_numbers_and_suffixes():
    assert netlist.value("100k", {}) == pytest.approx(1e5, rel=1e-12)
    assert netlist.value("1.5meg", {}) == pytest.approx(1.5e6, rel=1e-12)
    assert netlist.value("2e-3", {}) == pytest.approx(2e-3, rel=1e-12)
    assert netlist.value("15f", {}) == pytest.approx(15e-15, rel=1e-12)


def test_expression_in_parameters():
    assert netlist.value("{w/nf}", {"w": 800.0, "nf": 80.0}) == pytest.approx(10.0, rel=1e-12)
    assert netlist.value("{r1*10/48.2}", {"r1": 24.0}) == pytest.approx(4.979253, rel=1e-6)
    assert netlist.value("{(a-b)*2}", {"a": 1.0, "b": 3.0}) == pytest.approx(-4.0, rel=1e-12)


@pytest.mark.parametrize("text", ["", "{}", "2.3.4", "1e", "{w*}", "{w nf}", "abc", "5x"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        netlist.value(text, {"w": 1.0, "nf": 1.0})


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------
def test_defaults_and_instance_values():
    found = devices(CASE)
    assert sorted(found) == ["X0.Xr1", "X0.Xsw.Xm", "X0.Xsw.Xrg", "X1.Xr1", "X1.Xsw.Xm", "X1.Xsw.Xrg"]
    assert found["X0.Xr1"].params["l"] == pytest.approx(100 / 48.2, rel=1e-12)
    assert found["X1.Xr1"].params["l"] == pytest.approx(240 / 48.2, rel=1e-12)
    assert found["X0.Xsw.Xm"].params["w"] == pytest.approx(40.0, rel=1e-12)
    assert found["X1.Xsw.Xm"].params["w"] == pytest.approx(1.5e6, rel=1e-12)
    assert found["X1.Xsw.Xm"].params["nf"] == pytest.approx(8.0, rel=1e-12)
    assert found["X0.Xsw.Xrg"].params["l"] == pytest.approx(31.76, rel=1e-12)
    assert found["X0.Xsw.Xm"].model == "nfet_g5v0d10v5"


def test_nodes_follow_the_hierarchy():
    found = devices(CASE)
    assert found["X0.Xsw.Xm"].nodes == ["in", "X0.Xsw.gate", "mid", "vss"]
    assert found["X1.Xr1"].nodes == ["mid", "out"]
    assert found["X1.Xsw.Xrg"].nodes == ["g1", "X1.Xsw.gate", "vss"]


def garbled(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "chain.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("r1=24", "r1=2.4.0"),
    ("r1=24", "r1="),
    ("r1=24", "r2=24"),
    ("X1 mid out g1 vss cell", "X1 mid out g1 cell"),
    ("Xr1  a b sky130", "Cr1  a b sky130"),
    ("sky130_fd_pr__res_generic_po", "res_generic_po"),
    ("l={r1*10/48.2}", "l={r9*10/48.2}"),
])
def test_garbled_netlists_fail(tmp_path, old, new):
    with pytest.raises(ValueError):
        devices(garbled(tmp_path, old, new))


# ------------------------------------------------------------------------------
# The core netlist
# ------------------------------------------------------------------------------
def test_core_holds_every_cell_and_only_kit_devices():
    found = netlist.core_devices(CORE, instances=CHAIN)
    for name in CHAIN:
        assert f"{name}.Xthru.Xm" in found and f"{name}.Xshunt.Xm" in found
    assert {device.model for device in found.values()} <= {
        "nfet_g5v0d10v5", "res_generic_po", "res_high_po", "res_xhigh_po", "cap_mim_m3_1"}


def test_core_without_a_cell_fails(tmp_path):
    lines = CORE.read_text().splitlines(keepends=True)
    start = next(n for n, line in enumerate(lines) if line.startswith("X2 "))
    path = tmp_path / "core.sp"
    path.write_text("".join(lines[:start] + lines[start + 2:]))
    with pytest.raises(ValueError, match="X2"):
        netlist.core_devices(path, instances=CHAIN)
