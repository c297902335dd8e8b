# ==============================================================================
# test_series.py   heads and wiring in the extracted core
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spanstep import parasitics, rnet, series

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "series"
CHAIN = CASES / "chain.spice"
BITS = (4, 1)
LAYOUT = ROOT / "build" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TEMPERATURE = {"res_typical__cap_typical": (27.0, 0.0), "res_high__cap_high": (1.5, 0.002)}


# ------------------------------------------------------------------------------
# A mesh for every terminal of the two-cell chain
# ------------------------------------------------------------------------------
def values(ohm, tc1=0.0):
    return {rescap: (ohm * (1.0 + 0.1 * number), tc1, 0.0) for number, rescap in enumerate(series.RESCAP_FILES)}


def chain_terminals():
    """Terminal keys of the chain case by chain net, in the form the drawing gives them."""
    extraction = parasitics.read(CHAIN)
    names = parasitics.chain_nodes(extraction.resistors, extraction.mims, BITS)
    resistors, switches = series.schematic_devices(names, BITS)
    symbol = {net: name for name, net in names.items()}
    nets = {}
    for path, nodes in list(resistors.values()) + list(switches.values()):
        for net, node in nodes.items():
            nets.setdefault(symbol[net], set()).add(f"{path}:{node}")
    for key, net in (("Xblk_in:rf_in", "rf_in"), ("pin:rf_in", "rf_in"), ("Xblk_in:n0", "n0"),
                     ("Xblk_out:n2", "n2"), ("Xblk_out:rf_out", "rf_out"), ("pin:rf_out", "rf_out"),
                     ("Xvag1:vag", "vag"), ("Xvag2:vag", "vag"), ("Xfeed_c:n0", "n0"), ("Xfeed_v:vag", "vag"),
                     ("X1.Xcs:m", "m1"), ("X1.Xcs:p", "p1"), ("X1.Xrf:m", "m1"), ("X1.Xrf:p", "p1")):
        nets.setdefault(net, set()).add(key)
    return names, {net: sorted(keys) for net, keys in nets.items()}


def chain_meshes(skip=None):
    """Each net a line of its terminals at 1 ohm a step, the pins on one site with their blocks."""
    names, nets = chain_terminals()
    meshes, heads = [], []
    for net, keys in sorted(nets.items()):
        if net in series.PINS:
            sites = [[f"pin:{net}"] + [key for key in keys if not key.startswith("pin:")]]
        else:
            sites = [[key] for key in keys if key != skip]
        count = len(sites)
        coupling = np.zeros((count, count))
        for index in range(count - 1):
            coupling[index, index + 1] = coupling[index + 1, index] = 1.0
        couplings = {(rescap, temperature): coupling for rescap in series.RESCAP_FILES
                     for temperature in series.TEMPERATURES} if count > 1 else {}
        meshes.append(series.NetMesh(net, sites, couplings, 0))
        for key in keys:
            if re.fullmatch(r"X\d\.Xr(a|b|1|4):\w+", key):
                path, node = key.split(":")
                heads.append(series.Resistor(f"Rhead_{path.replace('.', '_')}_{node}", "head", net,
                                             f"{key}@body", key, values(5.0)))
    wires = [resistor for mesh in meshes for resistor in series.wire_resistors(mesh)]
    return names, heads, wires, meshes


def inserted(tmp_path, skip=None):
    _, heads, wires, meshes = chain_meshes(skip)
    output = tmp_path / "core.spice"
    output.write_text("\n".join(series.insert(CHAIN, heads, wires, meshes, BITS)) + "\n")
    return output, heads, wires


def resistor_lines(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "R":
            found[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return found


def device(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields
    raise AssertionError(f"no {name}")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def test_every_terminal_sits_behind_its_head_and_wiring(tmp_path):
    output, heads, wires = inserted(tmp_path)
    found = resistor_lines(output)
    assert len([name for name in found if name.startswith("Rhead_")]) == len(heads) == 16
    # X4.Xra (X2 in the case) from a_10# (n0) to a_20# (m4): both heads, each on its own inner node
    fields = device(output, "X2")
    assert fields[1:3] == ["sr_X4_Xra_a_h", "sr_X4_Xra_m_h"]
    names, _, _, meshes = chain_meshes()
    nodes = series.site_nodes(meshes, {**names, "rf_in": "rf_in", "rf_out": "rf_out"})
    assert found["Rhead_X4_Xra_a"] == ("sr_X4_Xra_a_h", nodes["X4.Xra:a"], 5.0)


def test_the_centre_site_keeps_the_extracted_net_and_its_capacitors(tmp_path):
    output, _, _ = inserted(tmp_path)
    names, _, _, meshes = chain_meshes()
    nodes = series.site_nodes(meshes, {**names, "rf_in": "rf_in", "rf_out": "rf_out"})
    for mesh in meshes:
        for index, site in enumerate(mesh.sites):
            expected = names.get(mesh.net, mesh.net) if index == 0 else f"sr_{re.sub(r'[^A-Za-z0-9]', '_', site[0])}"
            assert nodes[site[0]] == expected
    before = parasitics.read(CHAIN)
    after = parasitics.read(output)
    assert sorted(after.capacitors) == sorted(before.capacitors)


def test_the_extraction_reads_as_before(tmp_path):
    output, _, wires = inserted(tmp_path)
    before, after = parasitics.read(CHAIN), parasitics.read(output)
    assert sorted(after.resistors) == sorted(before.resistors)
    assert sorted(after.transistors) == sorted(before.transistors)
    assert sorted(after.mims) == sorted(before.mims)
    assert sorted(after.feeds) == sorted(before.feeds)
    assert len(after.series) == 16 + sum(wire.kind == "wire" for wire in wires)


def test_wire_values_are_the_typical_ones_at_27_c(tmp_path):
    output, _, wires = inserted(tmp_path)
    found = resistor_lines(output)
    line = next(wire for wire in wires if wire.kind == "wire")
    assert found[line.name][2] == pytest.approx(1.0)


def test_pins_on_their_block_plate_share_one_node(tmp_path):
    output, _, wires = inserted(tmp_path)
    same = [wire for wire in wires if wire.kind == "same"]
    assert {(wire.first, wire.second) for wire in same} == {("pin:rf_in", "Xblk_in:rf_in"),
                                                          ("pin:rf_out", "Xblk_out:rf_out")}
    assert not any(name.startswith("Rsame") for name in resistor_lines(output))
    assert device(output, "X0")[2] == "rf_in"


def test_a_device_terminal_the_drawing_lacks_fails(tmp_path):
    with pytest.raises(ValueError, match="no terminal X1.Xshunt.Xm:x"):
        inserted(tmp_path, skip="X1.Xshunt.Xm:x")


def test_inserting_twice_fails(tmp_path):
    output, heads, wires = inserted(tmp_path)
    _, _, _, meshes = chain_meshes()
    with pytest.raises(ValueError, match="already holds series resistors"):
        series.insert(output, heads, wires, meshes, BITS)


# ------------------------------------------------------------------------------
# Reduced nets
# ------------------------------------------------------------------------------
def mesh_of(coupling):
    coupling = np.array(coupling, dtype=float)
    conditions = {(rescap, temperature): coupling * (1.0 + 0.01 * temperature)
                  for rescap in series.RESCAP_FILES for temperature in series.TEMPERATURES}
    return series.NetMesh("n1", [["a:a"], ["b:b"], ["c:c"]], conditions, 0)


def test_wires_follow_each_coupling_at_every_condition():
    wires = series.wire_resistors(mesh_of([[0, 2.0, 0.5], [2.0, 0, 0.0], [0.5, 0.0, 0]]))
    assert [(wire.first, wire.second) for wire in wires] == [("a:a", "b:b"), ("a:a", "c:c")]
    ohm, tc1, _ = wires[0].values[series.TYPICAL]
    assert ohm == pytest.approx(1.0 / (2.0 * 1.27))
    assert tc1 < 0.0


def test_negative_coupling_fails():
    with pytest.raises(ValueError, match="negative coupling"):
        series.wire_resistors(mesh_of([[0, 2.0, -0.5], [2.0, 0, 1.0], [-0.5, 1.0, 0]]))


def test_terminal_that_reaches_no_other_fails():
    with pytest.raises(ValueError, match="c:c reaches no other"):
        series.wire_resistors(mesh_of([[0, 2.0, 0.0], [2.0, 0, 0.0], [0.0, 0.0, 0]]))


def test_temperature_fit_is_exact_through_its_points():
    delta = np.array(series.TEMPERATURES) - 27.0
    ohm, tc1, tc2 = series.temperature_fit(10.0 * (1.0 + 2e-3 * delta - 4e-6 * delta**2))
    assert (ohm, tc1, tc2) == pytest.approx((10.0, 2e-3, -4e-6))


# ------------------------------------------------------------------------------
# Heads and wiring at the run's corner
# ------------------------------------------------------------------------------
DECK = """corner include
.param rcp1 = {rcp1} rp1 = {rp1}
.temp {temp}
.subckt core a b
Rhead_X0_Xra_a a mid 1
Rwire_n0_0 mid b 1
.ends
Xcore a 0 core
V1 a 0 1
.control
set spanstep_core = xcore
.endc
.include corners.sp
.control
op
print @r.xcore.rhead_x0_xra_a[resistance] @r.xcore.rwire_n0_0[resistance]
.endc
.end
"""


def corners_run(tmp_path, rcp1, rp1, temp):
    head = series.Resistor("Rhead_X0_Xra_a", "head", "n0", "X0.Xra:a@body", "X0.Xra:a",
                           {"res_typical__cap_typical": (10.0, 0.0, 0.0), "res_high__cap_high": (20.0, 1e-3, 0.0),
                            "res_high__cap_low": (30.0, 0.0, 0.0), "res_low__cap_high": (40.0, 0.0, 0.0),
                            "res_low__cap_low": (50.0, 0.0, 0.0)})
    wire = series.Resistor("Rwire_n0_0", "wire", "n0", "X0.Xra:a", "X0.Xthru.Xm:a", values(2.0))
    keys = {"res_typical__cap_typical": (145.28, 48.2), "res_high__cap_high": (213.88, 53.52),
            "res_high__cap_low": (243.28, 55.8), "res_low__cap_high": (25.28, 42.2),
            "res_low__cap_low": (61.28, 44.0)}
    series.write_corners(tmp_path / "corners.sp", [head], [wire], "a test", keys)
    (tmp_path / "deck.sp").write_text(DECK.format(rcp1=rcp1, rp1=rp1, temp=temp))
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)


def printed(text, name):
    match = re.search(rf"@r\.xcore\.{name}\[resistance\] = (\S+)", text)
    assert match, text
    return float(match.group(1))


def test_heads_take_the_res_high_file_at_its_temperature(tmp_path):
    result = corners_run(tmp_path, 213.88, 53.52, 85)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "heads and wiring at res_high__cap_high" in result.stdout
    assert printed(result.stdout, "rhead_x0_xra_a") == pytest.approx(20.0 * (1.0 + 1e-3 * 58.0))
    assert printed(result.stdout, "rwire_n0_0") == pytest.approx(2.2)


def test_heads_take_the_typical_file(tmp_path):
    result = corners_run(tmp_path, 145.28, 48.2, 27)
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout, "rhead_x0_xra_a") == pytest.approx(10.0)


def test_an_unknown_rescap_file_stops_the_run(tmp_path):
    result = corners_run(tmp_path, 100.0, 48.2, 27)
    assert result.returncode != 0
    assert "match none of the kit's r+c files" in result.stdout + result.stderr


def test_rescap_keys_of_the_kit_are_distinct():
    keys = series.rescap_keys(PDK_ROOT)
    assert keys["res_typical__cap_typical"] == (145.28, 48.2)
    assert keys["res_high__cap_high"][0] == pytest.approx(213.88)
    assert len(set(keys.values())) == 5


# ------------------------------------------------------------------------------
# The drawn core
# ------------------------------------------------------------------------------
def read_table(path):
    if not path.is_file():
        raise AssertionError(f"missing {path}; make extracted writes it")
    table = {}
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        name, kind, net, first, second, rescap, ohm, tc1, tc2 = line.split()
        table[name, rescap] = (kind, net, first, second, float(ohm), float(tc1), float(tc2))
    return table


def test_every_drawn_generic_head_is_in_the_table_and_the_netlist():
    table = read_table(LAYOUT / "spanstep_core.rnet")
    heads = {name: entry for (name, rescap), entry in table.items()
             if entry[0] == "head" and rescap == series.TYPICAL}
    assert len(heads) == 40
    netlist = (LAYOUT / "spanstep_core.spice").read_text()
    for name, entry in heads.items():
        assert re.search(rf"^{name} \S+ \S+ {entry[4]:.6g}$", netlist, re.MULTILINE), name


def test_heads_grow_with_the_res_high_file():
    table = read_table(LAYOUT / "spanstep_core.rnet")
    for (name, rescap), entry in table.items():
        if entry[0] == "head" and rescap == "res_high__cap_low":
            assert entry[4] > table[name, series.TYPICAL][4] * 1.3
