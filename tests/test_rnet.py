# ==============================================================================
# test_rnet.py   resistance networks from drawn geometry
# ==============================================================================
import klayout.db as db
import numpy as np
import pytest

from spanstep import rnet

DBU = 0.001
SHEETS = {"poly": 48.2, "sd": 114.0, "li": 12.2, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUTS = {"licon_poly": 145.28, "licon_sd": 182.0, "mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41}


def box(left, bottom, right, top):
    """Box in um."""
    return db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU))


def region(*boxes):
    result = db.Region()
    for item in boxes:
        result.insert(item)
    return result


def port(layer, *corners):
    return (layer, db.Polygon(box(*corners)))


def two_point(network, first, second, sheets=SHEETS):
    reduced = rnet.reduce(network.conductance(sheets, CUTS), [network.terminals[first], network.terminals[second]])
    return 1.0 / -reduced[0, 1]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_straight_met1_wire_is_its_square_count():
    # 1 x 10 um with 50 nm ports at the ends: 9.9 squares between them
    geometry = {"met1": region(box(0, 0, 10, 1))}
    ports = {"a": [port("met1", 0, 0, 0.05, 1)], "b": [port("met1", 9.95, 0, 10, 1)]}
    network = rnet.extract(geometry, ports, DBU)
    assert two_point(network, "a", "b") == pytest.approx(9.9 * SHEETS["met1"], rel=1e-3)


def ladder_ohm(width, columns, rows, first, pitch):
    """Head of columns of cuts fed through its poly, from the body's edge, as a 1-D ladder."""
    ohm = None
    for column in reversed(range(columns)):
        shunt = CUTS["licon_poly"] / rows
        ohm = shunt if ohm is None else 1.0 / (1.0 / shunt + 1.0 / ohm)
        ohm += SHEETS["poly"] * (first if column == 0 else pitch) / width
    return ohm


@pytest.mark.parametrize("width", [2.0, 4.0, 10.0])
def test_contacted_head_against_a_ladder_of_its_columns(width):
    # four columns of 0.17 um cuts at 0.34 um pitch, the first centred 0.34 um from the body
    side, pitch, first_edge = 0.17, 0.34, 0.255
    rows = int((width - 0.1) // pitch)
    cuts = region(*(box(first_edge + column * pitch, 0.05 + row * pitch,
                        first_edge + column * pitch + side, 0.05 + row * pitch + side)
                    for column in range(4) for row in range(rows)))
    length = first_edge + 3 * pitch + side + 0.08
    li = box(first_edge - 0.02, 0.03, first_edge + 3 * pitch + side + 0.02, 0.05 + (rows - 1) * pitch + side + 0.02)
    geometry = {"poly": region(box(0, 0, length, width)), "li": region(li), "licon_poly": cuts}
    ports = {"edge": [port("poly", 0, 0, 0.05, width)], "li": [("li", db.Polygon(li))]}
    network = rnet.extract(geometry, ports, DBU)
    expected = ladder_ohm(width, 4, rows, first_edge + side / 2, pitch)
    assert two_point(network, "edge", "li", dict(SHEETS, li=1e-6)) == pytest.approx(expected, rel=0.10)


def test_shared_branch_counts_once():
    # a 1 um wide T: stem from a to the joint, arms to b and c, each 10 um
    geometry = {"met1": region(box(0, 0, 1, 10), box(-10, 10, 11, 11))}
    ports = {"a": [port("met1", 0, 0, 1, 0.05)], "b": [port("met1", -10, 10, -9.95, 11)],
             "c": [port("met1", 10.95, 10, 11, 11)]}
    network = rnet.extract(geometry, ports, DBU)
    groups = [network.terminals[name] for name in ("a", "b", "c")]
    distance = rnet.effective_resistance(rnet.reduce(network.conductance(SHEETS, CUTS), groups))
    stem = (distance[0, 1] + distance[0, 2] - distance[1, 2]) / 2.0
    arm = (distance[0, 1] + distance[1, 2] - distance[0, 2]) / 2.0
    assert stem == pytest.approx(10.0 * SHEETS["met1"], rel=0.08)
    assert arm == pytest.approx(10.0 * SHEETS["met1"], rel=0.08)
    assert distance[1, 2] == pytest.approx(2.0 * arm, rel=1e-6)


def test_terminal_of_two_ports_feeds_both():
    # two 1 x 10 um wires, each with a port of a at its left end, joined by b's wide bar at the right
    geometry = {"met1": region(box(0, 0, 10, 1), box(0, 3, 10, 4), box(10, 0, 12, 4))}
    ports = {"a": [port("met1", 0, 0, 0.05, 1), port("met1", 0, 3, 0.05, 4)],
             "b": [port("met1", 10, 0, 12, 4)]}
    network = rnet.extract(geometry, ports, DBU)
    assert two_point(network, "a", "b") == pytest.approx(9.95 * SHEETS["met1"] / 2.0, rel=0.02)


def test_via_stack_adds_its_cuts_in_parallel():
    # met1 and met2 pads joined by a 2 x 2 via array: the four cuts in parallel between wide pads
    pad = box(0, 0, 2, 2)
    cuts = region(*(box(0.5 + 0.5 * column, 0.5 + 0.5 * row, 0.65 + 0.5 * column, 0.65 + 0.5 * row)
                    for column in range(2) for row in range(2)))
    geometry = {"met1": region(pad), "met2": region(pad), "via": cuts}
    ports = {"low": [port("met1", 0, 0, 0.05, 2)], "high": [port("met2", 1.95, 0, 2, 2)]}
    network = rnet.extract(geometry, ports, DBU)
    ohm = two_point(network, "low", "high", dict(SHEETS, met1=1e-6, met2=1e-6))
    assert ohm == pytest.approx(CUTS["via"] / 4.0, rel=1e-3)


def test_effective_resistance_of_a_known_mesh():
    # a triangle of 1, 2 and 3 S: R(0, 1) = 1/(1 + 1/(1/2 + 1/3))
    reduced = np.array([[3.0, -1.0, -2.0], [-1.0, 4.0, -3.0], [-2.0, -3.0, 5.0]])
    distance = rnet.effective_resistance(reduced)
    assert distance[0, 1] == pytest.approx(1.0 / (1.0 + 1.0 / (1.0 / 2.0 + 1.0 / 3.0)))
    assert distance[1, 0] == pytest.approx(distance[0, 1])
    assert distance[0, 2] != pytest.approx(distance[0, 1])


def test_kit_values_follow_temperature(tmp_path):
    path = tmp_path / "kit.spice"
    names = [name for entry in rnet.CONDUCTORS.values() for name in entry[:3]]
    names += [name for entry in rnet.CUTS.values() for name in entry[4][:3]]
    text = "\n".join(f".param {name} = {0.0 if name.startswith('tc') else 10.0}" for name in names)
    path.write_text(text.replace(".param tc1rcgp = 0.0", ".param tc1rcgp = 0.01"))
    sheets, cuts = rnet.kit_values(rnet.kit_parameters(path), 80.0)
    assert cuts["licon_poly"] == pytest.approx(10.0 * (1.0 + 0.01 * 50.0))
    assert sheets["met1"] == pytest.approx(10.0)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_cut_without_its_upper_conductor_fails():
    geometry = {"met1": region(box(0, 0, 2, 2)), "via": region(box(0.5, 0.5, 0.65, 0.65))}
    with pytest.raises(ValueError, match="joins met2"):
        rnet.extract(geometry, {"a": [port("met1", 0, 0, 0.05, 2)]}, DBU)


def test_empty_layer_fails():
    geometry = {"met1": region(box(0, 0, 2, 2)), "met2": db.Region()}
    with pytest.raises(ValueError, match="no met2"):
        rnet.extract(geometry, {"a": [port("met1", 0, 0, 0.05, 2)]}, DBU)


def test_unknown_layer_fails():
    with pytest.raises(ValueError, match="no conductor or cut named met9"):
        rnet.extract({"met9": region(box(0, 0, 2, 2))}, {}, DBU)


def test_port_off_its_conductor_fails():
    geometry = {"met1": region(box(0, 0, 2, 2))}
    with pytest.raises(ValueError, match="leaves its conductor"):
        rnet.extract(geometry, {"a": [port("met1", -1, 0, 0.05, 2)]}, DBU)


def test_cut_off_its_conductor_fails():
    geometry = {"met1": region(box(0, 0, 2, 2)), "met2": region(box(0, 0, 2, 2)),
                "via": region(box(3, 0.5, 3.15, 0.65))}
    with pytest.raises(ValueError, match="off their conductor"):
        rnet.extract(geometry, {"a": [port("met1", 0, 0, 0.05, 2)]}, DBU)


def test_metal_that_reaches_no_terminal_fails_to_reduce():
    # two pads joined by a via, apart from the wire that holds both terminals
    geometry = {"met1": region(box(0, 0, 10, 1), box(0, 5, 2, 7)), "met2": region(box(0, 5, 2, 7)),
                "via": region(box(0.5, 5.5, 0.65, 5.65))}
    ports = {"a": [port("met1", 0, 0, 0.05, 1)], "b": [port("met1", 9.95, 0, 10, 1)]}
    network = rnet.extract(geometry, ports, DBU)
    with pytest.raises(ValueError, match="reaches no terminal"):
        two_point(network, "a", "b")
