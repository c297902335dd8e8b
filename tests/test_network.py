# ==============================================================================
# test_network.py   ABCD cascade and S-parameters
# ==============================================================================
import numpy as np
import pytest
import skrf

from spanstep import network, sizing

FREQUENCY = np.array([2.40e9, 2.45e9, 2.50e9])


def ideal_cell(loss_db):
    r1, r4 = sizing.bridged_t(loss_db)
    return network.bridged_t_cell(r1, r4)


@pytest.mark.parametrize("loss_db", [0.25, 0.5, 1.0, 2.0, 4.0])
def test_ideal_cell_gives_its_loss_and_is_matched(loss_db):
    s = network.to_s(ideal_cell(loss_db))
    assert -20.0 * np.log10(np.abs(s[..., 1, 0])) == pytest.approx(loss_db, abs=1e-12)
    assert np.abs(s[..., 0, 0]) == pytest.approx(0.0, abs=1e-12)
    assert np.abs(s[..., 1, 1]) == pytest.approx(0.0, abs=1e-12)


def test_chain_of_ideal_cells_adds_losses():
    chain = network.cascade(*(ideal_cell(loss) for loss in (0.25, 1.0, 4.0)))
    s = network.to_s(chain)
    assert -20.0 * np.log10(np.abs(s[..., 1, 0])) == pytest.approx(5.25, abs=1e-12)


def test_series_and_shunt_known_answers():
    # 50 ohm in series: S21 = 2/3, S11 = +1/3; 20 mS to ground: S21 = 2/3, S11 = -1/3
    series = network.to_s(network.series(50.0))
    shunt = network.to_s(network.shunt(1.0 / 50.0))
    assert series[0, 1, 0] == pytest.approx(2.0 / 3.0)
    assert series[0, 0, 0] == pytest.approx(1.0 / 3.0)
    assert shunt[0, 1, 0] == pytest.approx(2.0 / 3.0)
    assert shunt[0, 0, 0] == pytest.approx(-1.0 / 3.0)


def test_cascade_of_thru_is_thru():
    chain = network.cascade(network.thru(FREQUENCY), network.thru(FREQUENCY), network.thru(FREQUENCY))
    s = network.to_s(chain)
    assert np.allclose(chain, np.eye(2))
    assert np.allclose(s[..., 1, 0], 1.0)
    assert np.allclose(s[..., 0, 0], 0.0)

    ported = network.with_ports(FREQUENCY, network.thru(FREQUENCY), 1e-9)
    assert np.allclose(
        network.cascade(ported, network.thru(FREQUENCY)), ported
    )


def test_swapped_port_order_shows():
    forward = network.cascade(network.bond_wire(FREQUENCY, 2e-9), network.pad(FREQUENCY))
    backward = network.cascade(network.pad(FREQUENCY), network.bond_wire(FREQUENCY, 2e-9))
    s_forward = network.to_s(forward)
    s_backward = network.to_s(backward)
    assert not np.allclose(s_forward[..., 0, 0], s_forward[..., 1, 1])
    assert np.allclose(s_backward[..., 0, 0], s_forward[..., 1, 1])
    assert np.allclose(s_backward[..., 1, 1], s_forward[..., 0, 0])
    assert np.allclose(network.reverse(forward), backward)


def test_y_matrix_with_swapped_ports():
    y = np.array([[0.02 + 0.001j, -0.01], [-0.01, 0.05 - 0.002j]])
    swapped = y[::-1, ::-1]
    s = network.to_s(network.from_y(y))
    s_swapped = network.to_s(network.from_y(swapped))
    assert s[0, 0, 0] == pytest.approx(s_swapped[0, 1, 1])
    assert s[0, 1, 1] == pytest.approx(s_swapped[0, 0, 0])
    assert abs(s[0, 0, 0] - s[0, 1, 1]) > 0.1


def test_bridge_as_two_port_matches_impedance():
    r1, r4 = sizing.bridged_t(2.0)
    y = np.array([[1.0 / r1, -1.0 / r1], [-1.0 / r1, 1.0 / r1]])
    assert np.allclose(network.bridged_t_cell(y, r4), network.bridged_t_cell(r1, r4))


def test_bridge_shorted_and_shunt_open_is_nearly_thru():
    s = network.to_s(network.bridged_t_cell(1e-6, 1e12))
    assert np.abs(s[0, 1, 0]) == pytest.approx(1.0, abs=1e-7)


def test_bond_wire_q_and_fixed_resistance():
    wire = network.bond_wire(FREQUENCY, 1e-9)
    impedance = wire[:, 0, 1]
    assert impedance.real == pytest.approx(2.0 * np.pi * 2.45e9 * 1e-9 / 20.0)
    assert impedance[1].imag / impedance[1].real == pytest.approx(20.0)
    assert impedance[0].imag / impedance[0].real == pytest.approx(20.0 * 2.40 / 2.45)


def test_pad_and_dc_block_elements():
    pad = network.pad(FREQUENCY)
    block = network.dc_block(FREQUENCY, 20e-12)
    omega = 2.0 * np.pi * FREQUENCY
    assert pad[:, 1, 0] == pytest.approx(1j * omega * 100e-15)
    assert block[:, 0, 1] == pytest.approx(1.0 / (1j * omega * 20e-12))


def test_s_matches_scikit_rf():
    core = network.cascade(network.dc_block(FREQUENCY, 20e-12), ideal_cell(1.0))
    abcd = network.with_ports(FREQUENCY, core, 0.5e-9)
    expected = skrf.network.a2s(abcd, 50.0)
    assert np.allclose(network.to_s(abcd), expected, atol=1e-12)
    model = network.to_network(FREQUENCY, abcd)
    assert np.allclose(model.s, expected, atol=1e-12)
    assert np.allclose(model.f, FREQUENCY)


@pytest.mark.parametrize("bad", [[1.0, np.nan], "fifty"])
def test_rejects_bad_branch(bad):
    with pytest.raises(ValueError):
        network.series(bad)


def test_rejects_bad_frequency_and_y():
    with pytest.raises(ValueError):
        network.pad([2.4e9, -1.0])
    with pytest.raises(ValueError):
        network.from_y(np.zeros((2, 2)))
    with pytest.raises(ValueError):
        network.cascade()
