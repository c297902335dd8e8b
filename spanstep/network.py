# ==============================================================================
# network.py   ABCD two-port cascade of cells and ports
# ==============================================================================
import numpy as np
import skrf

Z0_OHM = 50.0
PAD_F = 100e-15
BOND_Q = 20.0
BOND_Q_HZ = 2.45e9

# Every two-port is an array of ABCD matrices of shape (frequencies, 2, 2).


# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------
def _frequency(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency must be a non-empty 1-D array")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0.0):
        raise ValueError("frequency must be finite and positive")
    return frequency


def _branch(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        value = np.atleast_1d(np.asarray(value, dtype=complex))
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if value.ndim != 1:
        raise ValueError(f"{name} must be a scalar or a 1-D array")
    if np.any(np.isnan(value)):
        raise ValueError(f"{name} contains NaN")
    return value


def _omega(frequency):
    return 2.0 * np.pi * _frequency(frequency)


def _stack(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(a, b, c, d)
    abcd = np.empty(a.shape + (2, 2), dtype=complex)
    abcd[..., 0, 0] = a
    abcd[..., 0, 1] = b
    abcd[..., 1, 0] = c
    abcd[..., 1, 1] = d
    return abcd


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------
def series(impedance):
    """Series impedance between the two ports."""
    z = _branch(impedance, "impedance")
    return _stack(1.0, z, 0.0, 1.0)


def shunt(admittance):
    """Shunt admittance to ground."""
    y = _branch(admittance, "admittance")
    return _stack(1.0, 0.0, y, 1.0)


def thru(frequency):
    return _stack(np.ones(_frequency(frequency).size), 0.0, 0.0, 1.0)


def bond_wire(frequency, inductance, q=BOND_Q, q_frequency=BOND_Q_HZ):
    """Series L with the resistance that gives Q at q_frequency, held constant."""
    resistance = 2.0 * np.pi * q_frequency * inductance / q
    return series(resistance + 1j * _omega(frequency) * inductance)


def pad(frequency, capacitance=PAD_F):
    return shunt(1j * _omega(frequency) * capacitance)


def dc_block(frequency, capacitance):
    return series(1.0 / (1j * _omega(frequency) * capacitance))


def from_y(y):
    """Two-port given by its Y matrix, for example a switch from a simulation."""
    y = np.asarray(y, dtype=complex)
    if y.shape[-2:] != (2, 2):
        raise ValueError("a Y matrix must have shape (..., 2, 2)")
    if y.ndim == 2:
        y = y[np.newaxis]
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    if np.any(y21 == 0.0):
        raise ValueError("Y matrix with y21 = 0 has no ABCD form")
    determinant = y11 * y22 - y12 * y21
    return _stack(-y22 / y21, -1.0 / y21, -determinant / y21, -y11 / y21)


# ------------------------------------------------------------------------------
# Bridged-T cell
# ------------------------------------------------------------------------------
def bridged_t_cell(bridge, shunt_impedance, arm=Z0_OHM):
    """Cell with two arms through a middle node, a bridge and a shunt branch.

    bridge is an impedance from in to out, or a Y matrix of shape
    (frequencies, 2, 2) for a two-port placed from in to out.
    """
    bridge = np.asarray(bridge, dtype=complex)
    if bridge.ndim >= 2 and bridge.shape[-2:] == (2, 2):
        bridge_y = bridge if bridge.ndim == 3 else bridge[np.newaxis]
    else:
        admittance = 1.0 / _branch(bridge, "bridge")
        bridge_y = np.empty(admittance.shape + (2, 2), dtype=complex)
        bridge_y[..., 0, 0] = admittance
        bridge_y[..., 0, 1] = -admittance
        bridge_y[..., 1, 0] = -admittance
        bridge_y[..., 1, 1] = admittance

    y_arm = 1.0 / _branch(arm, "arm")
    y_shunt = 1.0 / _branch(shunt_impedance, "shunt_impedance")
    count = max(bridge_y.shape[0], y_arm.size, y_shunt.size)

    # nodal matrix of in, out and the middle node
    nodal = np.zeros((count, 3, 3), dtype=complex)
    nodal[:, :2, :2] += bridge_y
    for port in (0, 1):
        nodal[:, port, port] += y_arm
        nodal[:, 2, 2] += y_arm
        nodal[:, port, 2] -= y_arm
        nodal[:, 2, port] -= y_arm
    nodal[:, 2, 2] += y_shunt

    # eliminate the middle node
    outer = nodal[:, :2, :2]
    column = nodal[:, :2, 2:]
    row = nodal[:, 2:, :2]
    reduced = outer - column @ row / nodal[:, 2:, 2:]
    return from_y(reduced)


# ------------------------------------------------------------------------------
# Cascade and ports
# ------------------------------------------------------------------------------
def cascade(*stages):
    """Stages from the input port to the output port."""
    if not stages:
        raise ValueError("cascade needs at least one stage")
    result = np.asarray(stages[0], dtype=complex)
    for stage in stages[1:]:
        result = result @ np.asarray(stage, dtype=complex)
    return result


def port_in(frequency, inductance, capacitance=PAD_F):
    """Bond wire from the source, then the pad at the core."""
    return cascade(bond_wire(frequency, inductance), pad(frequency, capacitance))


def port_out(frequency, inductance, capacitance=PAD_F):
    """Pad at the core, then the bond wire to the load."""
    return cascade(pad(frequency, capacitance), bond_wire(frequency, inductance))


def with_ports(frequency, core, inductance, capacitance=PAD_F):
    return cascade(
        port_in(frequency, inductance, capacitance),
        core,
        port_out(frequency, inductance, capacitance),
    )


def reverse(abcd):
    """Same two-port with its ports swapped."""
    abcd = np.asarray(abcd, dtype=complex)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    determinant = a * d - b * c
    return _stack(d / determinant, b / determinant, c / determinant, a / determinant)


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------
def to_s(abcd, z0=Z0_OHM):
    """S matrix with both ports terminated in z0 (the 50 ohm source and load)."""
    abcd = np.asarray(abcd, dtype=complex)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2.0 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2.0 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def to_network(frequency, abcd, z0=Z0_OHM, name=None):
    """scikit-rf Network of the two-port, for plots and Touchstone files."""
    frequency = _frequency(frequency)
    s = to_s(abcd, z0)
    s = np.broadcast_to(s, (frequency.size, 2, 2))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0, name=name)
