# ==============================================================================
# test_wiring.py   .rnet table and the model's drawn wiring
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from spanstep import model, wiring

CASES = Path(__file__).resolve().parent / "cases" / "wiring"
TWO_CELLS = CASES / "two_cells.rnet"
TWO_BITS = (0, 1)
TYPICAL = "res_typical__cap_typical"

# factors of the heads and the wires at each r+c file in the test tables
FACTORS = {"res_typical__cap_typical": (1.0, 1.0), "res_high__cap_high": (1.4, 1.1),
           "res_high__cap_low": (1.6, 1.25), "res_low__cap_high": (0.3, 0.9), "res_low__cap_low": (0.5, 0.95)}
HEAD_TC = (1.1e-3, 2.0e-6)
WIRE_TC = (3.0e-3, -1.0e-6)
# at 85 C, 58 degrees over 27 C
HEAD_HEAT_85 = 1.0 + 1.1e-3 * 58 + 2.0e-6 * 58**2
WIRE_HEAT_85 = 1.0 + 3.0e-3 * 58 - 1.0e-6 * 58**2


def two_cells(tmp_path, edit=None):
    """Path of the two-cell table, its text changed by edit where given."""
    if edit is None:
        return TWO_CELLS
    path = tmp_path / "two_cells.rnet"
    path.write_text(edit(TWO_CELLS.read_text()))
    return path


def meshed(path=TWO_CELLS, rescap=TYPICAL, temperature=27.0):
    return wiring.mesh_at(wiring.read_table(path, TWO_BITS), rescap, temperature, TWO_BITS)


def wire_ohm(mesh, first, second):
    """Ohm of the mesh's wire between the nodes of two terminal keys."""
    ends = {mesh.site(first), mesh.site(second)}
    found = [ohm for one, other, ohm in mesh.wires if {one, other} == ends]
    assert len(found) == 1, (first, second)
    return found[0]


# ------------------------------------------------------------------------------
# Table of the whole core
# ------------------------------------------------------------------------------
def chain_terminals(chain_bits=model.CHAIN_BITS):
    """Terminals of the core by net, and the generic ends; tracked cells as model.TRACKED_BITS, the rest capped."""
    nets = {"n0": ["Xblk_in:n0", "Xfeed_c:n0"], f"n{len(chain_bits)}": [f"Xblk_out:n{len(chain_bits)}"],
            "vag": ["Xvag1:vag", "Xvag2:vag", "Xfeed_v:vag"]}
    heads = []
    for position, bit in enumerate(chain_bits):
        cell = f"X{bit}."
        tracked = bit in model.TRACKED_BITS
        members = {
            f"n{position}": ["Xra:a", "Xr1:a", "Xthru.Xm:a"],
            f"n{position + 1}": ["Xrb:b", "Xthru.Xm:b", "Xthru.Xk:b" if tracked else "Xr1:b"],
            f"m{bit}": ["Xra:m", "Xrb:m"] + (["Xr4:m"] if tracked else ["Xcs:m", "Xrf:m"]),
            f"x{bit}": ["Xr4:x", "Xshunt.Xm:x"],
            f"k{bit}" if tracked else f"p{bit}": ["Xr1:k", "Xthru.Xk:k"] if tracked else ["Xcs:p", "Xrf:p", "Xr4:p"],
        }
        for net, keys in members.items():
            nets.setdefault(net, []).extend(cell + key for key in keys)
        nets["vag"] += [f"{cell}Xshunt.Xm:vag", f"Xdum{bit}.Xd.Xm:vag"]
        ends = ["Xra:a", "Xra:m", "Xrb:m", "Xrb:b", "Xr1:a", "Xr1:k" if tracked else "Xr1:b",
                "Xr4:m" if tracked else "Xr4:p", "Xr4:x"]
        heads += [cell + end for end in ends]
    return nets, heads


def write_chain_table(path, head_ohm=1.0, wire_ohm=0.2):
    """A complete table of the core: each head head_ohm, each net a star from its first terminal of wire_ohm links."""
    nets, heads = chain_terminals()
    lines = [f"* {Path(path).name}   written by test_wiring.py",
             wiring.COLUMNS]
    for key in heads:
        device, node = key.split(":")
        net = next(name for name, keys in nets.items() if key in keys)
        for rescap, (head, _) in FACTORS.items():
            lines.append(f"Rhead_{device.replace('.', '_')}_{node} head {net} {key}@body {key} {rescap} "
                         f"{head_ohm * head:.6g} {HEAD_TC[0]:.6g} {HEAD_TC[1]:.6g}")
    for net, keys in nets.items():
        for number, key in enumerate(keys[1:]):
            for rescap, (_, wire) in FACTORS.items():
                lines.append(f"Rwire_{net}_{number} wire {net} {keys[0]} {key} {rescap} "
                             f"{wire_ohm * wire:.6g} {WIRE_TC[0]:.6g} {WIRE_TC[1]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_two_cells_give_known_heads_nodes_and_wires():
    heads, mesh = meshed()
    assert heads == pytest.approx({"X0.Xra": 2.51, "X0.Xrb": 2.55, "X0.Xr1": 1.91, "X0.Xr4": 9.1,
                                   "X1.Xra": 3.01, "X1.Xrb": 3.05, "X1.Xr1": 1.21, "X1.Xr4": 6.5}, rel=1e-9)
    # the tracking device's b shares its through switch's node; the pins' nets stay out
    assert mesh.site("X1.Xthru.Xk:b") == mesh.site("X1.Xthru.Xm:b")
    assert not any(key.startswith("pin:") for site in mesh.sites for key in site)
    assert len(mesh.sites) == 37 and len(mesh.wires) == 29
    assert wire_ohm(mesh, "X0.Xrb:b", "X1.Xra:a") == pytest.approx(1.0)
    assert wire_ohm(mesh, "Xvag1:vag", "X0.Xshunt.Xm:vag") == pytest.approx(1.5)
    # each net's capacitance on its terminal nearest to all the others
    centres = dict(mesh.centres)
    assert centres["n0"] == mesh.site("X0.Xra:a")
    assert centres["vag"] == mesh.site("X0.Xshunt.Xm:vag")
    assert centres["n2"] == mesh.site("X1.Xthru.Xm:b")


def test_values_follow_the_temperature_formula():
    resistors = {resistor.name: resistor for resistor in wiring.read_table(TWO_CELLS, TWO_BITS)}
    head = resistors["Rhead_X0_Xr4_x"]
    assert head.ohm("res_high__cap_low", 85.0) == pytest.approx(4.6 * 1.6 * HEAD_HEAT_85, rel=1e-12)
    assert head.ohm("res_high__cap_low", 85.0) == pytest.approx(7.87908608, rel=1e-9)
    values = wiring.values_at(resistors.values(), "res_low__cap_low", -40.0)
    assert values["Rwire_n1_2"] == pytest.approx(0.95 * (1.0 - 3.0e-3 * 67 - 1.0e-6 * 67**2), rel=1e-12)
    assert values["Rsame_rf_in_0"] == 0.0

    heads, mesh = meshed(rescap="res_high__cap_low", temperature=85.0)
    assert wire_ohm(mesh, "X0.Xrb:b", "X1.Xra:a") == pytest.approx(1.25 * WIRE_HEAT_85, rel=1e-9)
    assert wire_ohm(mesh, "X0.Xrb:b", "X1.Xra:a") == pytest.approx(1.463295, rel=1e-6)
    assert heads["X0.Xr1"] == pytest.approx(1.91 * 1.6 * HEAD_HEAT_85, rel=1e-9)


def test_two_point_resistance_is_nodal():
    # a triangle of 1, 1 and 2 ohm reads 0.75, 0.75 and 1 ohm; a join makes one site
    resistors = [wiring.Resistor("Rwire_m1_0", "wire", "m1", "a", "b", {}),
                 wiring.Resistor("Rwire_m1_1", "wire", "m1", "b", "c", {}),
                 wiring.Resistor("Rwire_m1_2", "wire", "m1", "a", "c", {}),
                 wiring.Resistor("Rsame_m1_0", "same", "m1", "c", "d", {})]
    values = {"Rwire_m1_0": 1.0, "Rwire_m1_1": 1.0, "Rwire_m1_2": 2.0, "Rsame_m1_0": 0.0}
    sites, resistance = wiring.two_point_ohm("m1", resistors, values)
    assert sites == [["a"], ["b"], ["c", "d"]]
    np.testing.assert_allclose(resistance, [[0.0, 0.75, 1.0], [0.75, 0.0, 0.75], [1.0, 0.75, 0.0]], atol=1e-12)
    with pytest.raises(ValueError, match="joined to none"):
        wiring.two_point_ohm("m1", resistors[:1] + [wiring.Resistor("Rsame_m1_1", "same", "m1", "c", "e", {})],
                             {"Rwire_m1_0": 1.0, "Rsame_m1_1": 0.0})


def test_the_whole_core_reads_into_a_mesh(tmp_path):
    path = write_chain_table(tmp_path / "core.rnet")
    heads, mesh = wiring.mesh_at(wiring.read_table(path), "res_low__cap_high", 85.0)
    assert len(heads) == 4 * model.BITS
    assert heads["X2.Xr1"] == pytest.approx(2 * 0.3 * HEAD_HEAT_85, rel=1e-9)
    first = model.CHAIN_BITS[0]
    assert wire_ohm(mesh, "Xblk_in:n0", f"X{first}.Xthru.Xm:a") == pytest.approx(0.2 * 0.9 * WIRE_HEAT_85, rel=1e-6)
    assert dict(mesh.centres)["n0"] == mesh.site("Xblk_in:n0")


# ------------------------------------------------------------------------------
# Order and r+c files
# ------------------------------------------------------------------------------
def test_each_rescap_file_gives_its_own_values_in_either_order():
    resistors = wiring.read_table(TWO_CELLS, TWO_BITS)
    first, second = ("res_high__cap_low", 85.0), ("res_low__cap_high", -40.0)
    forward = [wiring.mesh_at(resistors, *condition, TWO_BITS) for condition in (first, second)]
    backward = [wiring.mesh_at(resistors, *condition, TWO_BITS) for condition in (second, first)]
    assert forward == backward[::-1]
    assert forward[0][0]["X1.Xr4"] == pytest.approx(6.5 * 1.6 * HEAD_HEAT_85, rel=1e-9)
    cold = 1.0 - 1.1e-3 * 67 + 2.0e-6 * 67**2
    assert forward[1][0]["X1.Xr4"] == pytest.approx(6.5 * 0.3 * cold, rel=1e-9)


def test_mesh_holds_in_either_line_order(tmp_path):
    def reversed_lines(text):
        lines = text.splitlines()
        return "\n".join(lines[:2] + lines[:1:-1]) + "\n"

    heads, mesh = meshed()
    backward_heads, backward = meshed(two_cells(tmp_path, reversed_lines))
    assert backward_heads == heads
    assert backward.sites == mesh.sites and sorted(backward.wires) == sorted(mesh.wires)
    assert backward.centres == mesh.centres


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------
def drop(name, rescap=None):
    def edit(text):
        return "".join(line + "\n" for line in text.splitlines()
                       if not (line.startswith(name + " ") and (rescap is None or f" {rescap} " in line)))
    return edit


def replace(old, new, count=1):
    def edit(text):
        assert old in text
        return text.replace(old, new, count)
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop("Rwire_n1_2", "res_low__cap_low"), "Rwire_n1_2 has no line at res_low__cap_low"),
    (replace(" wire n0 Xblk_in:n0", " lump n0 Xblk_in:n0"), "unknown kind 'lump'"),
    (replace("res_typical__cap_typical 0.8 ", "res_typical__cap_typical 0.8x "), "garbled"),
    (replace("res_typical__cap_typical 0.8 ", "res_typical__cap_typical nan "), "garbled"),
    (replace("res_typical__cap_typical 0.8 ", "res_typical__cap_typical 1e999 "), "out of range"),
    (replace("res_typical__cap_typical 0.8 ", "res_typical__cap_typical -0.8 "), "reads -0.8 ohm"),
    (replace("res_typical__cap_typical 0.8 3.0e-03", "res_typical__cap_typical 0.8"), "8 fields"),
    (replace(" res_typical__cap_typical ", " res_typical__cap_mid "), "unknown r\\+c file"),
    (replace("Rwire_n1_2 wire n1", "Rwire_n1_2 wire n2"), "not named Rwire_n2"),
    (replace("wire n1 X0.Xrb:b X1.Xra:a", "wire n1 X0.Xrb:b X1.Xra:m"), "X1.Xra:m is on m1, not n1"),
    (replace("X0.Xrb:b X1.Xra:a res_low__cap_low", "X0.Xrb:b X1.Xthru.Xm:a res_low__cap_low"), "differs"),
    (replace("X1.Xr4:x res_typical__cap_typical", "X1.Xr4:x res_high__cap_high"), "at res_high__cap_high twice"),
    (replace("Xdum1.Xd.Xm:vag", "Xdum7.Xd.Xm:vag", 5), "Xdum7.Xd.Xm:vag is no terminal"),
    (replace("Rhead_X0_Xra_a head", "Rhead_X0_Xra_m head", 5), "does not name X0.Xra:a"),
    (replace("X0.Xra:a@body", "X0.Xra:a@edge", 5), "no generic resistor"),
    (replace("pin:rf_in res_typical__cap_typical 0 0 0", "pin:rf_in res_typical__cap_typical 0.1 0 0"),
     "joins one node"),
    (replace("* name kind net", "* name type net"), "banner and column lines"),
    (replace("* two_cells.rnet", "* two_cells.txt"), "banner and column lines"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no resistors"),
    (lambda text: "\n".join(text.splitlines()[:5] + [""] + text.splitlines()[5:]), ":6: 0 fields"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    with pytest.raises(ValueError, match=message):
        wiring.read_table(two_cells(tmp_path, edit), TWO_BITS)


@pytest.mark.parametrize("edit, message", [
    (drop("Rwire_x1_0"), "no wiring to X1.Xr4:x, X1.Xshunt.Xm:x"),
    (drop("Rhead_X1_Xr1_k"), "no head on X1.Xr1:k"),
    (drop("Rwire_n1_2"), "net n1: .* is joined to none"),
    (replace("Rwire_n0_3 wire n0 Xfeed_c:n0 Xblk_in:n0", "Rwire_n0_3 wire n0 X0.Xr1:b Xblk_in:n0", 5),
     "X0.Xr1:b is on n1"),
    (lambda text: text + "".join(f"Rwire_n1_5 wire n1 X0.Xrb:b X0.Xr1:a {rescap} 1 0 0\n"
                                 for rescap in wiring.RESCAP_NAMES), "X0.Xr1:a is on n0"),
    (lambda text: text + "".join(f"Rwire_n2_3 wire n2 X1.Xrb:b X1.Xr1:b {rescap} 1 0 0\n"
                                 for rescap in wiring.RESCAP_NAMES), "no place for the wiring of X1.Xr1:b"),
    (replace("Xshunt.Xm:x res_low__cap_low 0.76 3.0e-03", "Xshunt.Xm:x res_low__cap_low 0.76 -3.0e-01"),
     "Rwire_x1_0 reads -.* ohm at res_low__cap_low"),
])
def test_incomplete_table_fails_its_mesh(tmp_path, edit, message):
    with pytest.raises(ValueError, match=message):
        wiring.mesh_at(wiring.read_table(two_cells(tmp_path, edit), TWO_BITS), "res_low__cap_low", 85.0, TWO_BITS)


def test_table_sits_beside_its_netlist(tmp_path):
    netlist = tmp_path / "spanstep_core.spice"
    with pytest.raises(ValueError, match="missing file .*spanstep_core.rnet"):
        wiring.table_beside(netlist)
    write_chain_table(tmp_path / "spanstep_core.rnet")
    assert wiring.table_beside(netlist) == tmp_path / "spanstep_core.rnet"
    with pytest.raises(ValueError, match="missing file"):
        wiring.read_table(tmp_path / "absent.rnet")
    (tmp_path / "latin.rnet").write_bytes(TWO_CELLS.read_bytes().replace(b"two-cell", b"tw\xe4-cell"))
    with pytest.raises(ValueError, match="not ASCII"):
        wiring.read_table(tmp_path / "latin.rnet", TWO_BITS)
    with pytest.raises(ValueError, match="unknown r\\+c file"):
        wiring.values_at(wiring.read_table(TWO_CELLS, TWO_BITS), "res_mid__cap_mid", 27.0)
