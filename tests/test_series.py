# ==============================================================================
# test_series.py   drawn series resistance in the extracted core
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

from spanstep import parasitics, series

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "series"
CHAIN = CASES / "chain.spice"
BRANCHES = CASES / "chain.series"
BITS = (4, 1)
GDS = ROOT / "build" / "layout" / "spanstep_core.gds"
NETLIST = ROOT / "build" / "layout" / "spanstep_core.spice"
KIT = "sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"


def inserted(tmp_path, branches=BRANCHES, chain=CHAIN):
    output = tmp_path / "core.spice"
    output.write_text(series.insert(chain, branches, BITS))
    return output


def resistors(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("R"):
            found[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return found


def path_to(found, start, end):
    """Summed resistance along the series resistors from start to end, which form a tree."""
    reached = {start: 0.0}
    waiting = [start]
    while waiting:
        here = waiting.pop()
        for first, second, ohm in found.values():
            for near, far in ((first, second), (second, first)):
                if near == here and far not in reached:
                    reached[far] = reached[here] + ohm
                    waiting.append(far)
    assert end in reached, f"no way from {start} to {end}"
    return reached[end]


def device_nodes(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields[1:5]
    raise AssertionError(f"no {name}")


def edited(tmp_path, old, new):
    text = BRANCHES.read_text()
    assert old in text
    path = tmp_path / "edited.series"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Insertion on a hand-written extraction
# ------------------------------------------------------------------------------
def test_heads_and_wires_go_in_series_with_each_terminal(tmp_path):
    output = inserted(tmp_path)
    found = resistors(output)

    # X2 is X4.Xra: head and wire to the split n0, then the trunk to the DC block's net
    a, m = device_nodes(output, "X2")[:2]
    assert path_to(found, a, "a_10#") == pytest.approx(2.5 + 0.3 + 0.6)
    # a wire of 0.05 ohm stays out, its head goes in
    assert path_to(found, m, "a_20#") == pytest.approx(2.5)
    # a head of 0.05 ohm goes in
    assert found["Rhead_X1_Xr1_a"][2] == pytest.approx(0.05)
    # through switch X4: drain side before the split, source side on n1's own net
    drain, _, source = device_nodes(output, "Xm1")[:3]
    assert path_to(found, source, "a_10#") == pytest.approx(3.0 + 0.6)
    assert path_to(found, drain, "a_50#") == pytest.approx(1.9)
    # a wire of exactly 0.1 ohm stays out, and the tracking device's b lands
    # behind the through switch's wire on their shared source bus
    assert device_nodes(output, "Xm2")[0] == "sr_X4_Xthru_Xm_b_w"
    assert path_to(found, device_nodes(output, "Xm2")[0], "a_50#") == pytest.approx(1.9)
    assert "Rwire_X4_Xthru_Xk_b" not in found
    assert len([name for name in found if name.startswith("Rhead")]) == 16
    assert len(found) == 16 + 23 + 2 + 2


def test_the_cell_after_a_split_moves_and_the_capacitors_stay(tmp_path):
    output = inserted(tmp_path)
    found = resistors(output)

    # n1: X4 before it keeps a_50#, X1 after it reaches a_50# through the trunk
    b = device_nodes(output, "X3")[1]
    assert path_to(found, b, "a_50#") == pytest.approx(2.5 + 3.4)
    a = device_nodes(output, "X4")[0]
    assert path_to(found, a, "a_50#") == pytest.approx(7.0 + 0.2 + 0.75)
    assert found["Rwire_chain_n1"][:2] == ("a_50#", "sr_n1")
    assert "C1 a_50# vss 0.04p" in output.read_text()
    # n2's trunk is too short to split, so the output DC block stays on a_90#
    assert "Rwire_chain_n2" not in found
    assert device_nodes(output, "X1")[0] == "a_90#"


def test_vag_splits_at_the_shunt_taps(tmp_path):
    output = inserted(tmp_path)
    found = resistors(output)

    # segment 1 is 0.1 ohm and stays out, so both cells share one tap
    assert "Rwire_vag_1" not in found
    shunt = device_nodes(output, "Xm5")[2]
    assert path_to(found, shunt, "a_80#") == pytest.approx(5.3 + 0.9)
    # the second vag capacitor stands at the far end
    far = device_nodes(output, "X13")[0]
    assert path_to(found, far, "a_80#") == pytest.approx(1.1 + 0.9)
    assert device_nodes(output, "X12")[0] == "a_80#"
    # a dummy's drain and source share one wire
    drain, _, source = device_nodes(output, "Xm6")[:3]
    assert drain == source
    assert path_to(found, drain, "a_80#") == pytest.approx(5.0 + 0.9)


def test_the_extraction_reads_as_before(tmp_path):
    output = inserted(tmp_path)
    assert parasitics.chain_capacitance(output, BITS) == parasitics.chain_capacitance(CHAIN, BITS)
    assert parasitics.switch_wiring(output, BITS) == parasitics.switch_wiring(CHAIN, BITS)
    before, after = parasitics.read(CHAIN), parasitics.read(output)
    assert after.transistors == before.transistors and after.resistors == before.resistors
    assert not before.series and len(after.series) == 43


def test_series_resistance_reads_the_inserted_branches(tmp_path):
    found = parasitics.series_resistance(inserted(tmp_path))
    assert ("head", "X4.Xr1", "k", 3.0) in found
    assert ("wire", "X4.Xthru.Xm", "a", 3.0) in found
    assert ("wire", "Xdum1.Xd.Xm", "vag", 5.8) in found
    assert ("wire", "chain", "n1", 0.75) in found
    assert ("wire", "vag", "2", 1.1) in found
    assert len(found) == 43


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_series_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing file"):
        series.insert(CHAIN, tmp_path / "absent.series", BITS)


@pytest.mark.parametrize("old, new, message", [
    ("wire    chain               n1     0.75", "wire    chain               n1     short", "not a resistance"),
    ("head    X4.Xr4              m      15.0", "head    X4.Xr4              m", "garbled"),
    ("wire    vag                 2      1.1", "wire    vag                 2      -1.1", "resistance"),
    ("head    X1.Xr4              x      15.5", "", "no head for X1.Xr4 at x"),
    ("wire    X4.Xra              a      0.3", "wire    X4.Xra              a      0.3\nwire    X4.Xra  a  0.4",
     "twice"),
])
def test_garbled_series_file_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        series.insert(CHAIN, edited(tmp_path, old, new), BITS)


def test_device_missing_from_the_netlist_fails(tmp_path):
    extra = edited(tmp_path, "wire    vag                 2      1.1",
                   "wire    vag                 2      1.1\nwire    X3.Xra              a      0.3")
    with pytest.raises(ValueError, match="no such device terminal.*X3.Xra"):
        series.insert(CHAIN, extra, BITS)
    wrong_node = edited(tmp_path, "wire    X4.Xr1              k      1.4",
                        "wire    X4.Xr1              k      1.4\nwire    X4.Xr1              b      1.4")
    with pytest.raises(ValueError, match="X4.Xr1 b"):
        series.insert(CHAIN, wrong_node, BITS)


def test_netlist_without_a_named_device_fails(tmp_path):
    chain = tmp_path / "chain.spice"
    chain.write_text(CHAIN.read_text().replace("X7 a_20# a_30#", "X7 a_20# a_31#"))
    with pytest.raises(ValueError):
        series.insert(chain, BRANCHES, BITS)


def test_inserting_twice_fails(tmp_path):
    with pytest.raises(ValueError, match="already holds"):
        series.insert(inserted(tmp_path), BRANCHES, BITS)


# ------------------------------------------------------------------------------
# Names of the inserted resistors
# ------------------------------------------------------------------------------
def deck(tmp_path, lines):
    path = tmp_path / "named.spice"
    path.write_text(CHAIN.read_text().replace(".ends", "\n".join(lines) + "\n.ends"))
    return path


def test_names_parse_to_device_and_node(tmp_path):
    path = deck(tmp_path, ["Rhead_X4_Xr1_a a_10# sr_1 2.68", "Rwire_X4_Xthru_Xk_b sr_2 a_50# 1.9",
                           "Rwire_Xdum4_Xd_Xm_vag sr_3 a_80# 5k", "Rwire_chain_n2 a_90# sr_4 1.1",
                           "Rwire_vag_3 a_80# sr_5 1.7"])
    assert parasitics.series_resistance(path) == [
        ("head", "X4.Xr1", "a", 2.68), ("wire", "X4.Xthru.Xk", "b", 1.9), ("wire", "Xdum4.Xd.Xm", "vag", 5e3),
        ("wire", "chain", "n2", 1.1), ("wire", "vag", "3", 1.7)]


@pytest.mark.parametrize("line", ["Rfeed a_10# sr_1 2", "Rhead_X4_Xrq_a a_10# sr_1 2",
                                  "Rwire_X4_Xra_q a_10# sr_1 2", "Rwire_chain_m2 a_10# sr_1 2",
                                  "Rwire_vag_n a_80# sr_1 2"])
def test_unknown_names_fail(tmp_path, line):
    with pytest.raises(ValueError, match="no series resistor|names no device"):
        parasitics.series_resistance(deck(tmp_path, [line]))


def test_a_resistor_between_two_extracted_nets_fails(tmp_path):
    with pytest.raises(ValueError, match="join 2 extracted nets"):
        parasitics.read(deck(tmp_path, ["Rwire_chain_n1 a_50# a_90# 1.0"]))


# ------------------------------------------------------------------------------
# Drawn heads against the netlist
# ------------------------------------------------------------------------------
# Each generic head of the GDS as "w l licons": body on 66/13 outside
# rpm and urpm, heads where its poly runs beyond the body.
HEADS = r"""
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
poly, body, licon = region(66, 20), region(66, 13), region(66, 44)
precision = region(86, 20) + region(79, 20)
for piece in body.each():
    if not db.Region(piece).interacting(precision).is_empty():
        continue
    box = piece.bbox()
    strip = poly.interacting(db.Region(piece))
    heads = (strip - body).interacting(db.Region(piece))
    along_x = strip.bbox().width() > box.width()
    width, length = (box.height(), box.width()) if along_x else (box.width(), box.height())
    for head in heads.each():
        one = db.Region(head)
        print(width * layout.dbu, length * layout.dbu, licon.inside(one).count())
"""


def kit_values():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(os.environ["PDK_ROOT"]) / KIT).read_text()
    return {name: float(value) for name, value in re.findall(r"(rcp1)\s*=\s*([-+0-9.eE]+)", text)}


def test_every_drawn_head_matches_its_head_resistors():
    for path in (GDS, NETLIST):
        if not path.is_file():
            pytest.fail(f"missing {path.relative_to(ROOT)}: run `make all`")
    # the Python with klayout.db, as the Makefile takes it
    python = os.environ.get("PYTHON_EXE") or "python3"
    run = subprocess.run([python, "-c", HEADS, str(GDS)], capture_output=True, text=True,
                         check=False)
    assert run.returncode == 0, run.stderr
    kit = kit_values()
    drawn = {}
    for line in run.stdout.splitlines():
        width, length, licons = line.split()
        ohm = kit["rcp1"] / int(licons)
        drawn.setdefault((round(float(width), 3), round(float(length), 3)), []).append(ohm)

    found = resistors(NETLIST)
    listed = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "sky130_fd_pr__res_generic_po" in fields:
            size = {key: float(value) for key, value in (field.split("=") for field in fields[4:])}
            for node in fields[1:3]:
                heads = [ohm for name, (a, b, ohm) in found.items() if name.startswith("Rhead") and node in (a, b)]
                assert len(heads) == 1, f"{fields[0]} at {node}: {len(heads)} heads"
                listed.setdefault((round(size["w"], 3), round(size["l"], 3)), []).extend(heads)

    assert sum(len(ohms) for ohms in drawn.values()) == 40
    assert sorted(drawn) == sorted(listed)
    for size, ohms in drawn.items():
        assert sorted(listed[size]) == pytest.approx(sorted(ohms), rel=1e-3), size
