# ==============================================================================
# test_model.py   cascade model of the attenuator states
# ==============================================================================
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf

from circuits import port_s
from spanstep import measure, model, sizing

CASES = Path(__file__).resolve().parent / "cases" / "model"
DATA = Path(__file__).resolve().parent.parent / "spanstep" / "data"
FREQUENCY = np.array([2.40e9, 2.45e9, 2.50e9])
OMEGA = 2.0 * np.pi * FREQUENCY
SHORT_OHM = 1e-6


# ------------------------------------------------------------------------------
# Ideal switches and cores
# ------------------------------------------------------------------------------
def series_switch(ohm):
    """Two-port of a bare series resistance, or an open switch for None."""
    if ohm is None:
        return (0.0, 0.0)
    return (1.0 / ohm, -1.0 / ohm)


def tracked_switch(through_ohm, track_ohm):
    """Three-port (a, b, k): the through channel from a to b and the tracking device from k to b."""
    g_through = 0.0 if through_ohm is None else 1.0 / through_ohm
    g_track = 1.0 / track_ohm
    y = np.array([[g_through, -g_through, 0.0],
                  [-g_through, g_through + g_track, -g_track],
                  [0.0, -g_track, g_track]])
    return tuple(y[row, column] for column in range(3) for row in range(3))


def ideal_switches(tracking=None, through_ohm=None):
    """Shorts when on, opens when off; tracking maps a bit to its tracking device's ohms.

    through_ohm maps a bit to the on-resistance of its through switch.
    """
    tracking = tracking or {}
    through_ohm = through_ohm or {}
    two_ports = {}
    for bit in range(model.BITS):
        if bit in tracking:
            two_ports[f"t{bit}", "on"] = tracked_switch(SHORT_OHM, tracking[bit])
            two_ports[f"t{bit}", "off"] = tracked_switch(None, tracking[bit])
        else:
            two_ports[f"t{bit}", "on"] = series_switch(through_ohm.get(bit, SHORT_OHM))
            two_ports[f"t{bit}", "off"] = series_switch(None)
        two_ports[f"s{bit}", "on"] = series_switch(SHORT_OHM)
        two_ports[f"s{bit}", "off"] = series_switch(None)
    dummies = {(name, state): 0.0 for name in model.DUMMY_NAMES for state in model.STATES}
    return model.SwitchSet(FREQUENCY, two_ports, dummies)


def ideal_cells():
    return tuple(model.Cell(50.0, 50.0, *sizing.bridged_t(loss)) for loss in sizing.CELL_LOSSES_DB)


def ideal_core(switches=None, cells=None, **options):
    return model.Core(switches or ideal_switches(), cells or ideal_cells(), **options)


def chain_branches(cells, code, vag_ohm):
    """Admittance branches of five cells with ideal switches and a shared vag, for port_s."""
    branches = [("vag", None, 1.0 / vag_ohm)]
    for position, bit in enumerate(model.CHAIN_BITS):
        a, b, m = f"n{position}", f"n{position + 1}", f"m{bit}"
        cell = cells[bit]
        branches += [(a, m, 1.0 / cell.arm_in), (m, b, 1.0 / cell.arm_out), (a, b, 1.0 / cell.bridge)]
        if (code >> bit) & 1:
            branches.append((m, "vag", 1.0 / cell.shunt))
        else:
            branches.append((a, b, 1.0 / SHORT_OHM))
    return branches


# ------------------------------------------------------------------------------
# Cells against closed forms
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bit", range(model.BITS))
def test_ideal_cell_gives_the_sizing_loss_matched(bit):
    loss = sizing.CELL_LOSSES_DB[bit]
    s = model.cell_alone_s(ideal_core(), bit, [0, 1, 2])
    assert s[:, 1, 0] == pytest.approx(np.full(3, 10.0 ** (-loss / 20.0)), abs=1e-6)
    assert s[:, 0, 1] == pytest.approx(np.full(3, 10.0 ** (-loss / 20.0)), abs=1e-6)
    assert np.max(np.abs(s[:, 0, 0])) < 1e-6
    assert np.max(np.abs(s[:, 1, 1])) < 1e-6


def test_unity_ratio_gives_six_db():
    # R1 = R4 = Z0 at 10^(L/20) = 2
    core = ideal_core(cells=tuple(model.Cell(50.0, 50.0, 50.0, 50.0) for _ in range(model.BITS)))
    s = model.cell_alone_s(core, 4, [1])[0]
    assert s[1, 0] == pytest.approx(0.5, abs=1e-6)


def test_ideal_chain_steps_a_quarter_db():
    s = model.state_s(ideal_core(), 0.0, pad_f=0.0)
    assert np.max(np.abs(measure.attenuation_error_db(s))) < 1e-5
    assert measure.attenuation_db(s)[16, 1] == pytest.approx(4.0, abs=1e-5)
    assert measure.attenuation_db(s)[0, 1] == pytest.approx(0.0, abs=1e-5)
    assert np.max(np.abs(s[..., 0, 0])) < 1e-5


def test_asymmetric_cell_keeps_its_orientation():
    cells = list(ideal_cells())
    cells[3] = model.Cell(30.0, 70.0, 20.0, 40.0)
    s = model.cell_alone_s(ideal_core(cells=tuple(cells)), 3, [1])[0]
    expected = port_s([("a", "m", 1 / 30.0), ("m", "b", 1 / 70.0), ("a", "b", 1 / 20.0), ("m", None, 1 / 40.0)],
                      "a", "b")
    np.testing.assert_allclose(s, expected, atol=1e-6)
    assert abs(s[0, 0] - s[1, 1]) > 0.05


def test_tracking_device_adds_to_the_bridge():
    cells = list(ideal_cells())
    cells[4] = model.Cell(50.0, 50.0, 12.0, 80.0)
    core = ideal_core(switches=ideal_switches(tracking={4: 5.0}), cells=tuple(cells))
    s = model.cell_alone_s(core, 4, [1])[0]
    expected = port_s([("a", "m", 0.02), ("m", "b", 0.02), ("a", "k", 1 / 12.0), ("k", "b", 1 / 5.0),
                       ("m", None, 1 / 80.0)], "a", "b")
    np.testing.assert_allclose(s, expected, atol=1e-6)
    # the same bridge without the tracking device is 5 ohm short of it
    without = model.cell_alone_s(ideal_core(cells=tuple(cells)), 4, [1])[0]
    assert abs(abs(without[1, 0]) - abs(s[1, 0])) > 0.01


def test_series_mim_sits_between_the_middle_node_and_r4():
    side_f, feed = 150e-15, 20e3
    series_z = model.parallel(1.0 / (1j * OMEGA * side_f), feed)
    cells = list(ideal_cells())
    cells[0] = model.Cell(50.0, 50.0, 2.0, 400.0, series_z)
    core = ideal_core(cells=tuple(cells), capacitance=model.place_capacitance([("p0", None, 3e-15)]))
    s = model.cell_alone_s(core, 0, [1])[0]
    expected = port_s([("a", "m", 0.02), ("m", "b", 0.02), ("a", "b", 0.5), ("m", "p", 1.0 / series_z[1]),
                       ("p", None, 1j * OMEGA[1] * 3e-15), ("p", "x", 1 / 400.0),
                       ("x", None, 1 / SHORT_OHM)], "a", "b")
    np.testing.assert_allclose(s, expected, atol=1e-9)


@pytest.mark.parametrize("code", [5, 26, 31])
def test_cells_share_vag(code):
    core = ideal_core(vag=np.full(3, 5.0 + 0j))
    s = model.state_s(core, 0.0, codes=[code], pad_f=0.0)[0, 1]
    expected = port_s(chain_branches(ideal_cells(), code, 5.0), "n0", f"n{model.BITS}")
    np.testing.assert_allclose(s, expected, atol=1e-6)
    # each cell's own return through the bank would read otherwise
    if code == 31:
        alone = 10.0 ** (-sum(sizing.CELL_LOSSES_DB) / 20.0)
        assert abs(20.0 * np.log10(abs(s[1, 0]) / alone)) > 0.1


# ------------------------------------------------------------------------------
# Drawn wiring
# ------------------------------------------------------------------------------
def test_wiring_at_a_switch_terminal_adds_to_its_channel():
    wired = ideal_core(wiring=model.Wiring(ports=(("t4", "a", 3.0), ("t4", "b", 4.0))))
    expected = model.state_s(ideal_core(switches=ideal_switches(through_ohm={4: 7.0})), 0.0, codes=[0], pad_f=0.0)
    found = model.state_s(wired, 0.0, codes=[0], pad_f=0.0)
    np.testing.assert_allclose(found, expected, atol=1e-6)
    assert not np.allclose(found, model.state_s(ideal_core(), 0.0, codes=[0], pad_f=0.0), atol=1e-3)


def test_chain_trunk_is_a_series_stage_at_its_node():
    plain = ideal_core()
    trunk = ideal_core(wiring=model.Wiring(chain=(("n0", 7.0),)))
    points = [0, 1, 2]
    expected = model.cascade(model.series(np.full(3, 7.0)), model.core_s(plain, [0, 21], points))
    np.testing.assert_allclose(model.core_s(trunk, [0, 21], points), expected, atol=1e-9)
    at_end = ideal_core(wiring=model.Wiring(chain=((f"n{model.BITS}", 7.0),)))
    expected = model.cascade(model.core_s(plain, [0, 21], points), model.series(np.full(3, 7.0)))
    np.testing.assert_allclose(model.core_s(at_end, [0, 21], points), expected, atol=1e-9)


def plain_mesh(alone=(), wires=()):
    """Mesh of an untracked, uncapped core: each net one node, but the keys alone on nodes of their own.

    wires are (key, key, ohm) between terminal keys.
    """
    nets = {"n0": ["Xblk_in:n0"], f"n{model.BITS}": [f"Xblk_out:n{model.BITS}"], "vag": ["Xvag1:vag", "Xvag2:vag"]}
    for position, bit in enumerate(model.CHAIN_BITS):
        cell = f"X{bit}."
        nets[f"n{position}"] += [cell + key for key in ("Xra:a", "Xr1:a", "Xthru.Xm:a")]
        nets.setdefault(f"n{position + 1}", []).extend(cell + key for key in ("Xrb:b", "Xr1:b", "Xthru.Xm:b"))
        nets[f"m{bit}"] = [cell + key for key in ("Xra:m", "Xrb:m", "Xr4:m")]
        nets[f"x{bit}"] = [cell + key for key in ("Xr4:x", "Xshunt.Xm:x")]
        nets["vag"] += [f"{cell}Xshunt.Xm:vag", f"Xdum{bit}.Xd.Xm:vag"]
    sites, centres = [], []
    for net, keys in nets.items():
        centres.append((net, len(sites)))
        sites.append(tuple(key for key in keys if key not in alone))
        sites += [(key,) for key in keys if key in alone]
    index = {key: number for number, site in enumerate(sites) for key in site}
    elements = tuple((index[first], index[second], ohm) for first, second, ohm in wires)
    return model.Mesh(tuple(sites), elements, tuple(centres))


def test_mesh_of_one_node_a_net_is_the_cascade():
    left, right = np.full(3, 4.0 + 0j), np.full(3, 9.0 + 0j)
    capacitance = model.place_capacitance([("m4", None, 50e-15), ("n1", "n2", 30e-15), ("vag", None, 100e-15)])
    cascade = ideal_core(vag=right, vag_input=left, capacitance=capacitance)
    mesh = ideal_core(vag=right, vag_input=left, capacitance=capacitance, mesh=plain_mesh())
    codes, points = [0, 5, 21, 31], [0, 1, 2]
    np.testing.assert_allclose(model.core_s(mesh, codes, points), model.core_s(cascade, codes, points), atol=1e-6)


def test_mesh_legs_and_trunks_match_the_cascade_wiring():
    left, right = np.full(3, 4.0 + 0j), np.full(3, 9.0 + 0j)
    legs = plain_mesh(alone=("X4.Xthru.Xm:a", "X4.Xthru.Xm:b", "Xblk_in:n0"),
                      wires=(("X4.Xthru.Xm:a", "X4.Xra:a", 3.0), ("X4.Xthru.Xm:b", "X4.Xrb:b", 4.0),
                             ("Xblk_in:n0", "X0.Xra:a", 7.0)))
    wiring = model.Wiring(ports=(("t4", "a", 3.0), ("t4", "b", 4.0)), chain=(("n0", 7.0),))
    codes, points = [0, 16, 31], [0, 2]
    found = model.core_s(ideal_core(vag=right, vag_input=left, mesh=legs), codes, points)
    expected = model.core_s(ideal_core(vag=right, vag_input=left, wiring=wiring), codes, points)
    np.testing.assert_allclose(found, expected, atol=1e-6)
    plain = model.core_s(ideal_core(vag=right, vag_input=left, mesh=plain_mesh()), codes, points)
    assert np.max(np.abs(found - plain)) > 1e-3


def test_mesh_without_a_terminal_fails():
    left, right = np.full(3, 4.0 + 0j), np.full(3, 9.0 + 0j)
    mesh = plain_mesh()
    short = model.Mesh(tuple(tuple(key for key in site if key != "X2.Xr4:x") for site in mesh.sites),
                       mesh.wires, mesh.centres)
    with pytest.raises(ValueError, match="no terminal X2.Xr4:x"):
        model.core_s(ideal_core(vag=right, vag_input=left, mesh=short), [0], [0])


@pytest.mark.parametrize("code", [16, 31])
def test_vag_line_segments_lie_between_the_banks(code):
    left, right = np.full(3, 4.0 + 0j), np.full(3, 9.0 + 0j)
    # the output bank cut off by its segment leaves the input bank alone, wherever it sits
    cut = ideal_core(vag=right, vag_input=left, wiring=model.Wiring(vag=((model.BITS, 1e12),)))
    alone = ideal_core(vag=left)
    np.testing.assert_allclose(model.core_s(cut, [code], [1]), model.core_s(alone, [code], [1]), atol=1e-9)
    cut = ideal_core(vag=right, vag_input=left, wiring=model.Wiring(vag=((0, 1e12),)))
    alone = ideal_core(vag=right)
    np.testing.assert_allclose(model.core_s(cut, [code], [1]), model.core_s(alone, [code], [1]), atol=1e-9)
    both = ideal_core(vag=right, vag_input=left)
    lumped = ideal_core(vag=model.parallel(left, right))
    np.testing.assert_allclose(model.core_s(both, [code], [1]), model.core_s(lumped, [code], [1]), atol=1e-9)
    # a segment in the middle of the line moves a shunt-state code
    middle = ideal_core(vag=right, vag_input=left, wiring=model.Wiring(vag=((2, 500.0),)))
    assert np.max(np.abs(model.core_s(middle, [code], [1]) - model.core_s(both, [code], [1]))) > 1e-3


@pytest.mark.parametrize("options, message", [
    ({"ports": (("t4", "a", -1.0),)}, "finite and positive"),
    ({"ports": (("t4", "a", 1.0), ("t4", "a", 2.0))}, "two series"),
    ({"chain": (("n9", 1.0),)}, "distinct nodes"),
    ({"vag": ((6, 1.0),)}, "distinct segments"),
])
def test_bad_wiring_fails(options, message):
    with pytest.raises(ValueError, match=message):
        model.Wiring(**options)


# ------------------------------------------------------------------------------
# Two-ports and cascade
# ------------------------------------------------------------------------------
def test_series_and_shunt_known_answers():
    # 50 ohm in series: S21 = 2/3, S11 = +1/3; 20 mS to ground: S21 = 2/3, S11 = -1/3
    series = model.series(50.0)
    shunt = model.shunt(1.0 / 50.0)
    assert series[1, 0] == pytest.approx(2.0 / 3.0)
    assert series[0, 0] == pytest.approx(1.0 / 3.0)
    assert shunt[1, 0] == pytest.approx(2.0 / 3.0)
    assert shunt[0, 0] == pytest.approx(-1.0 / 3.0)
    assert model.one_port(1.0 / 150.0)[0, 0] == pytest.approx(0.5)


def test_bond_wire_q_and_fixed_resistance():
    s = model.bond_wire(OMEGA, 1e-9)
    impedance = 2.0 * 50.0 * s[:, 0, 0] / (1.0 - s[:, 0, 0])
    assert impedance.real == pytest.approx(np.full(3, 2.0 * np.pi * 2.45e9 * 1e-9 / 20.0))
    assert impedance[1].imag / impedance[1].real == pytest.approx(20.0)
    assert impedance[0].imag / impedance[0].real == pytest.approx(20.0 * 2.40 / 2.45)


def test_swapped_port_order_shows():
    forward = model.cascade(model.bond_wire(OMEGA, 2e-9), model.shunt(1j * OMEGA * 100e-15))
    backward = model.cascade(model.shunt(1j * OMEGA * 100e-15), model.bond_wire(OMEGA, 2e-9))
    assert not np.allclose(forward[..., 0, 0], forward[..., 1, 1])
    np.testing.assert_allclose(backward[..., 0, 0], forward[..., 1, 1])
    np.testing.assert_allclose(backward[..., 1, 1], forward[..., 0, 0])


def test_cascade_matches_scikit_rf_networks():
    grid = skrf.Frequency.from_f(FREQUENCY, unit="hz")
    stages = [model.bond_wire(OMEGA, 0.5e-9), model.shunt(1j * OMEGA * 100e-15),
              model.series(1.0 / (1j * OMEGA * 20e-12)), model.from_y(np.array([[0.03, -0.01], [-0.012, 0.02]]))]
    expected = skrf.network.cascade_list([skrf.Network(frequency=grid, s=np.broadcast_to(stage, (3, 2, 2)), z0=50.0)
                                  for stage in stages])
    np.testing.assert_allclose(model.cascade(*stages), expected.s, atol=1e-12)
    thru = model.series(np.zeros(3))
    np.testing.assert_allclose(model.cascade(thru, thru, thru), thru, atol=1e-15)
    np.testing.assert_allclose(thru[:, 1, 0], 1.0)


def test_y_matrix_with_swapped_ports():
    y = np.array([[0.02 + 0.001j, -0.01], [-0.01, 0.05 - 0.002j]])
    s = model.from_y(y)
    swapped = model.from_y(y[::-1, ::-1])
    assert s[0, 0] == pytest.approx(swapped[1, 1])
    assert abs(s[0, 0] - s[1, 1]) > 0.1


def test_touchstone_of_every_state(tmp_path):
    s = model.state_s(ideal_core(), 1e-9)
    networks = model.networks(FREQUENCY, s, name="tt_state")
    assert len(networks) == model.CODES
    networks[31].write_touchstone(dir=str(tmp_path))
    read = skrf.Network(str(tmp_path / "tt_state_31.s2p"))
    np.testing.assert_allclose(read.s, s[31], atol=1e-9)


def test_bad_core_or_cascade_fails():
    with pytest.raises(ValueError, match="not finite"):
        ideal_core(chain_feed=np.array([3e3, np.nan, 3e3]))
    with pytest.raises(ValueError, match="cells"):
        model.Core(ideal_switches(), ideal_cells()[:4])
    with pytest.raises(ValueError):
        model.cascade()


# ------------------------------------------------------------------------------
# Figures of every state
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bit", [0, 4])
def test_matched_pad_noise_figure_equals_its_loss(bit):
    s = model.cell_alone_s(ideal_core(), bit, [1])
    assert model.noise_figure_db(s)[0] == pytest.approx(sizing.CELL_LOSSES_DB[bit], abs=1e-5)


def test_noise_figure_takes_the_output_match():
    # 50 ohm in series then 100 ohm to ground: available gain 1/4; in the other order 4/15
    series_first = model.cascade(model.series(50.0), model.shunt(0.01))
    shunt_first = model.cascade(model.shunt(0.01), model.series(50.0))
    assert model.noise_figure_db(series_first) == pytest.approx(10.0 * np.log10(4.0))
    assert model.noise_figure_db(shunt_first) == pytest.approx(10.0 * np.log10(15.0 / 4.0))


def test_phase_shift_against_state_zero_wraps():
    s = np.zeros((3, 1, 2, 2), dtype=complex)
    s[:, 0, 1, 0] = 0.5 * np.exp(1j * np.radians([-30.0, -220.0, 140.0]))
    assert model.insertion_phase_deg(s)[:, 0] == pytest.approx([-30.0, 140.0, 140.0])
    assert model.phase_shift_deg(s)[:, 0] == pytest.approx([0.0, 170.0, 170.0])
    s[1, 0, 1, 0] = 0.0
    with pytest.raises(ValueError, match="S21 is zero"):
        model.noise_figure_db(s)


# ------------------------------------------------------------------------------
# Placing the extracted capacitance
# ------------------------------------------------------------------------------
def test_capacitance_goes_to_its_cell():
    placed = model.place_capacitance([
        ("n0", "n1", 1e-15), ("m2", "n2", 2e-15), ("n1", None, 3e-15), ("k2", "n2", 4e-15),
        ("rf_in", "n0", 5e-15), ("rf_out", None, 6e-15), ("vag", None, 7e-15), ("n0", "vag", 8e-15),
    ])
    assert placed.cells[0] == (("a", "b", 1e-15), ("b", None, 3e-15), ("a", "vag", 8e-15))
    assert placed.cells[1] == (("m", "b", 2e-15), ("k", "b", 4e-15))
    assert placed.blocks == (5e-15, 0.0)
    assert placed.ports == (0.0, 6e-15)
    assert placed.vag == 7e-15


@pytest.mark.parametrize("pair", [("n0", "n2"), ("m2", "n3"), ("x9", None)])
def test_capacitance_across_cells_fails(pair):
    with pytest.raises(ValueError, match="no place"):
        model.place_capacitance([(*pair, 1e-15)])


def test_capacitance_at_a_node_the_cell_lacks_fails():
    core = ideal_core(capacitance=model.place_capacitance([("k0", None, 1e-15)]))
    with pytest.raises(ValueError, match="no node k"):
        model.state_s(core, 1e-9)


# ------------------------------------------------------------------------------
# Switch data
# ------------------------------------------------------------------------------
def copy_data(folder, corner="tt"):
    target = folder / corner
    shutil.copytree(DATA / corner, target)
    return target


def test_reader_takes_the_comment_line(tmp_path):
    path = tmp_path / "switch.txt"
    path.write_text(
        "# generated by make switch-data from benches/switch.sp at tt\n"
        " frequency y11 y11 y21 y21\n"
        " 2.4e9 0.1 0.002 -0.1 -0.001\n"
        " 2.5e9 0.1 0.003 -0.1 -0.002\n"
    )
    frequency, columns = model.read_table(path, ("y11", "y21"))
    assert frequency == pytest.approx([2.4e9, 2.5e9])
    assert columns["y11"] == pytest.approx([0.1 + 0.002j, 0.1 + 0.003j])
    assert columns["y21"] == pytest.approx([-0.1 - 0.001j, -0.1 - 0.002j])


@pytest.mark.parametrize("body, message", [
    (" frequency y11 y11\n 2.4e9 0.1 zero\n", "garbled"),
    (" frequency y11 y11\n 2.4e9 0.1\n", "fields"),
    (" frequency y11 y11\n 2.4e9 0.1 nan\n", "NaN"),
    (" frequency y11\n 2.4e9 0.1\n", "column y11"),
    (" frequency y11 y11\n", "no data"),
    (" frequency y11 y11\n 2.5e9 0.1 0.0\n 2.4e9 0.1 0.0\n", "ascending"),
    (" time y11 y11\n 2.4e9 0.1 0.0\n", "frequency"),
])
def test_reader_rejects_bad_files(tmp_path, body, message):
    path = tmp_path / "switch.txt"
    path.write_text(body)
    with pytest.raises(ValueError, match=message):
        model.read_table(path, ("y11",))


def test_missing_switch_file_fails(tmp_path):
    folder = copy_data(tmp_path)
    (folder / "switch_s3_off.txt").unlink()
    with pytest.raises(ValueError, match="switch_s3_off"):
        model.load_switches(folder)


def test_garbled_switch_file_fails(tmp_path):
    folder = copy_data(tmp_path)
    path = folder / "switch_t4_on.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="switch_t4_on.txt:5: garbled"):
        model.load_switches(folder)


def test_dummy_file_on_other_frequencies_fails(tmp_path):
    folder = copy_data(tmp_path)
    path = folder / "dummy_d2_on.txt"
    path.write_text(path.read_text().replace("2.4000000000e+09", "2.3900000000e+09"))
    with pytest.raises(ValueError, match="frequency points differ"):
        model.load_switches(folder)


# ------------------------------------------------------------------------------
# Passive values
# ------------------------------------------------------------------------------
def test_passives_build_the_core():
    passives = model.read_passives(CASES / "passives.txt")
    assert passives["X4.Xr4"] == ("res_generic_po", pytest.approx(52.78806584))
    assert passives["Xvag1"] == ("cap_mim_m3_1", pytest.approx(20.060045e-12))
    switches = model.load_switches(DATA / "tt")
    core = model.core_from_passives(switches, passives)
    assert core.cells[4].shunt[0] == pytest.approx(52.78806584)
    assert core.cells[0].shunt_series is not None and core.cells[4].shunt_series is None
    assert 1.0 / core.blocks[0][5] == pytest.approx(1j * 2.0 * np.pi * 2.45e9 * 20.060045e-12)


@pytest.mark.parametrize("old, new, message", [
    ("X3.Xr1          res_generic_po  10              1.26349         6.124296058e+00",
     "X3.Xr1          res_generic_po  10              1.26349         6.12429605Be+00", "garbled"),
    ("X3.Xr1          res_generic_po  10              1.26349         6.124296058e+00",
     "X3.Xr1          res_generic_po  10              1.26349", "fields"),
    ("X3.Xr1          res_generic_po  10              1.26349         6.124296058e+00",
     "X3.Xr1          res_generic_po  10              1.26349         -6.1", "positive"),
    ("X3.Xr1          res_generic_po", "X3.Xr1          res_lovely_po", "unknown model"),
    ("X3.Xr1", "X3.Xr4", "twice"),
    ("device ", "part ", "header"),
])
def test_garbled_passives_fail(tmp_path, old, new, message):
    path = tmp_path / "passives.txt"
    text = (CASES / "passives.txt").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        model.read_passives(path)


def test_missing_or_extra_passive_fails(tmp_path):
    with pytest.raises(ValueError, match="missing file"):
        model.read_passives(tmp_path / "passives.txt")
    passives = model.read_passives(CASES / "passives.txt")
    switches = model.load_switches(DATA / "tt")
    fewer = {key: value for key, value in passives.items() if key != "X2.Xrb"}
    with pytest.raises(ValueError, match="no X2.Xrb"):
        model.core_from_passives(switches, fewer)
    more = dict(passives, **{"X2.Xr5": ("res_generic_po", 10.0)})
    with pytest.raises(ValueError, match="no place for X2.Xr5"):
        model.core_from_passives(switches, more)
    swapped = dict(passives, **{"Xblk_in": ("res_generic_po", 10.0)})
    with pytest.raises(ValueError, match="a mim was expected"):
        model.core_from_passives(switches, swapped)


def test_typical_core_stays_in_its_window():
    passives = model.read_passives(CASES / "passives.txt")
    core = model.core_from_passives(model.load_switches(DATA / "tt"), passives)
    error = measure.attenuation_error_db(model.state_s(core, 1e-9))
    assert 0.05 < np.max(np.abs(error)) < 0.4
    assert model.noise_figure_db(model.state_s(core, 1e-9, codes=[0], points=[5]))[0, 0] == pytest.approx(1.65, abs=0.2)
    shorted = replace(core, blocks=(None, None))
    assert not np.allclose(model.state_s(shorted, 1e-9, codes=[0]), model.state_s(core, 1e-9, codes=[0]))
