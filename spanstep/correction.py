# ==============================================================================
# correction.py   bridged-T values corrected for switches and parasitics
# ==============================================================================
import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from spanstep import measure, network, parasitics, sizing

DATA = Path(__file__).resolve().parent / "data"
CORE = Path(__file__).resolve().parent.parent / "design" / "core.sp"
CENTRE_HZ = 2.45e9
STEP_DB = measure.STEP_DB
BITS = 5
CODES = 2**BITS

# cells along the chain from n0 to n5, by bit
CHAIN_BITS = (0, 2, 4, 3, 1)
# cells whose through switch carries a Ron-tracking device (a three-port)
TRACKED_BITS = (2, 3, 4)
# gate line of each charge dummy; a dummy on gs is on while its cell is inserted
DUMMY_LINES = {0: "gt", 1: "gt", 2: "gs", 3: "gs", 4: "gs"}
SWITCH_NAMES = tuple(f"t{bit}" for bit in range(BITS)) + tuple(f"s{bit}" for bit in range(BITS))
DUMMY_NAMES = tuple(f"d{bit}" for bit in range(BITS))
STATES = ("on", "off")

# res_generic_po as the kit computes it
DESIGN_SHEET_OHM = 48.2
POLY_DW_UM = 0.056
POLY_TC1 = 8.916e-4
POLY_TC2 = 8.443e-7
TNOM_C = 27.0
# arm width by bit: narrow in the tracked cells, whose arms load the chain,
# and 10 um under the capped cells' MIM
ARM_WIDTH_UM = {0: 10.0, 1: 10.0, 2: 4.0, 3: 4.0, 4: 4.0}
# res_high_po w=1 l=60 across the MIM of a capped cell
SHUNT_FEED_OHM = 20e3
BRIDGE_WIDTH_UM = 10.0
SHUNT_WIDTH_UM = 2.0

# fitting weights, per dB of step error and per unit of reflection
# A weaker match weight lets the fit raise R1 far above its ideal value, which
# trims the multi-bit errors but costs reference-state loss.
BIT_WEIGHT = 10.0
MATCH_WEIGHT = 1.0

# minimax fit: error over its window raised to this power approaches the worst
# case; return loss below the target and loss above it are penalised
MINIMAX_POWER = 8
TARGET_RL_DB = 12.5
TARGET_IL_DB = 2.9
# shortest bridge that a 10 um wide res_generic_po with full contact rows gives
BRIDGE_MIN_OHM = 2.0


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    vddh: float
    temperature: float
    sheet_ohm: float
    width_bias_um: float
    mim_f_per_um2: float
    mim_dw_um: float
    xhigh_ratio: float
    lbond: float = 1e-9


# width bias is the kit's poly_dw plus four times its polycd
CORNERS = {
    "tt":      Corner("tt",      3.3,  27.0, 48.2, POLY_DW_UM,         2.00e-15, 0.150, 1.00),
    "ss_cold": Corner("ss_cold", 3.0, -40.0, 55.6, POLY_DW_UM + 0.022, 2.23e-15, 0.245, 1.15),
    "ss_hot":  Corner("ss_hot",  3.0,  85.0, 55.6, POLY_DW_UM + 0.022, 2.23e-15, 0.245, 1.15),
    "ff_cold": Corner("ff_cold", 3.6, -40.0, 42.1, POLY_DW_UM - 0.022, 1.78e-15, 0.055, 0.85),
    "ff_hot":  Corner("ff_hot",  3.6,  85.0, 42.1, POLY_DW_UM - 0.022, 1.78e-15, 0.055, 0.85),
}


def poly_ohm(value, width_um, corner):
    """Resistance of a res_generic_po drawn as l = value * w / 48.2."""
    length = value * width_um / DESIGN_SHEET_OHM
    delta = corner.temperature - TNOM_C
    heat = 1.0 + POLY_TC1 * delta + POLY_TC2 * delta**2
    return corner.sheet_ohm * length / (width_um - corner.width_bias_um) * heat


def mim_farad(width_um, length_um, corner):
    return corner.mim_f_per_um2 * (width_um + corner.mim_dw_um) * (length_um + corner.mim_dw_um)


# ------------------------------------------------------------------------------
# Switch data
# ------------------------------------------------------------------------------
def read_table(path, complex_names):
    """Frequency and complex columns of a wrdata file, after any # lines at its top."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    lines = path.read_text(encoding="ascii", errors="strict").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    while numbered and numbered[0][1][0].startswith("#"):
        numbered.pop(0)
    if len(numbered) < 2:
        raise ValueError(f"{path}: no data below the header")

    header = [name.lower() for name in numbered[0][1]]
    if header[0] != "frequency":
        raise ValueError(f"{path}: first column is {header[0]!r}, not frequency")
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {lines[number - 1].strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinity")
        rows.append(values)
    data = np.array(rows)

    frequency = data[:, 0]
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError(f"{path}: frequency is not positive and strictly ascending")
    columns = {}
    for name in complex_names:
        where = [index for index, field in enumerate(header) if field == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise ValueError(f"{path}: column {name} appears {len(where)} times, 2 expected")
        columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return frequency, columns


def _matrix(values):
    """Square Y matrix from its entries in column order (y11, y21, y12, y22, ...)."""
    size = math.isqrt(len(values))
    if size * size != len(values) or size < 2:
        raise ValueError(f"{len(values)} parameters make no square Y matrix")
    rows = [[values[column * size + row] for column in range(size)] for row in range(size)]
    return np.stack([np.stack(row, axis=-1) for row in rows], axis=-2)


class SwitchSet:
    """Switch n-ports and dummy one-ports of one corner, by name and state.

    An n-port is given by its Y entries in column order: (y11, y21, y12, y22)
    for a switch, nine for a tracked through switch (a, b, k), or (y11, y21)
    for a symmetric switch, each a scalar or one value per frequency.
    """

    def __init__(self, frequency, two_ports, dummies):
        self.frequency = np.asarray(frequency, dtype=float)
        shape = self.frequency.shape
        self.two_ports = {}
        self.dummies = {}
        for name in SWITCH_NAMES:
            for state in STATES:
                if (name, state) not in two_ports:
                    raise ValueError(f"no two-port for switch {name} {state}")
                values = [np.broadcast_to(np.asarray(value, dtype=complex), shape)
                          for value in two_ports[name, state]]
                if len(values) == 2:
                    values += values[::-1]
                if len(values) not in (4, 9):
                    raise ValueError(f"switch {name} {state} needs 2, 4 or 9 parameters")
                self.two_ports[name, state] = _matrix(values)
            if self.two_ports[name, "on"].shape != self.two_ports[name, "off"].shape:
                raise ValueError(f"switch {name} has different port counts on and off")
        for name in DUMMY_NAMES:
            for state in STATES:
                if (name, state) not in dummies:
                    raise ValueError(f"no admittance for dummy {name} {state}")
                value = np.asarray(dummies[name, state], dtype=complex)
                self.dummies[name, state] = np.broadcast_to(value, shape)

    def tracked(self, bit):
        return self.two_ports[f"t{bit}", "on"].shape[-1] == 3

    def index(self, hz):
        """Index of a frequency that the data holds."""
        where = np.nonzero(np.isclose(self.frequency, hz, rtol=1e-9, atol=0.0))[0]
        if where.size != 1:
            raise ValueError(f"switch data holds no point at {hz:g} Hz")
        return int(where[0])


def load_switches(folder):
    folder = Path(folder)
    frequency = None
    two_ports, dummies = {}, {}

    def checked(path, names):
        nonlocal frequency
        points, columns = read_table(path, names)
        if frequency is None:
            frequency = points
        elif points.shape != frequency.shape or not np.allclose(points, frequency, rtol=1e-9, atol=0.0):
            raise ValueError(f"{path}: frequency points differ from the other files")
        return columns

    for name in SWITCH_NAMES:
        ports = 3 if name in tuple(f"t{bit}" for bit in TRACKED_BITS) else 2
        keys = tuple(f"y{row}{column}" for column in range(1, ports + 1) for row in range(1, ports + 1))
        for state in STATES:
            columns = checked(folder / f"switch_{name}_{state}.txt", keys)
            two_ports[name, state] = tuple(columns[key] for key in keys)
    for name in DUMMY_NAMES:
        for state in STATES:
            dummies[name, state] = checked(folder / f"dummy_{name}_{state}.txt", ("y11",))["y11"]
    return SwitchSet(frequency, two_ports, dummies)


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Chain:
    """Core and port network at one corner; None leaves a part out, or shorts a DC block."""

    switches: SwitchSet
    corner: Corner
    lbond: float = 1e-9
    arm: float = 50.0
    pad_f: float = network.PAD_F
    plate_f: float = 120e-15
    block_um: float | None = 100.0
    middle_f: float = 15e-15
    vag_blocks: int | None = 2
    feed_ohm: float | None = 3.3e3
    dummies: bool = True
    # side in um of the square MIM in series with R4, by bit; None for none
    shunt_cap_um: tuple = (None,) * BITS
    # extracted (node, node or None for ground, farad) among rf_in, rf_out,
    # n0 to n5 and the middle nodes m<bit>
    extra_f: tuple = ()


class Nodal:
    """Admittance matrices over (codes, frequencies); node None is ground."""

    def __init__(self, nodes, shape):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.y = np.zeros(shape + (len(nodes), len(nodes)), dtype=complex)

    def two_port(self, a, b, y, codes=None):
        """Two-port y[..., 2, 2] from a (port 1) to b, only in the codes of the mask."""
        self.n_port((a, b), y, codes)

    def n_port(self, nodes, y, codes=None):
        """N-port y[..., n, n] on the nodes in port order, only in the codes of the mask."""
        head = (Ellipsis,) if codes is None else (codes, slice(None))
        if y.shape[-1] != len(nodes):
            raise ValueError(f"a {y.shape[-1]}-port placed on {len(nodes)} nodes")
        ends = [None if node is None else self.index[node] for node in nodes]
        if all(end is None for end in ends):
            raise ValueError("an n-port needs at least one node")
        for row, i in enumerate(ends):
            for column, j in enumerate(ends):
                if i is not None and j is not None:
                    self.y[head + (i, j)] += y[..., row, column]

    def branch(self, a, b, admittance, codes=None):
        admittance = np.asarray(admittance, dtype=complex)
        y = np.empty(admittance.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = y[..., 1, 1] = admittance
        y[..., 0, 1] = y[..., 1, 0] = -admittance
        self.two_port(a, b, y, codes)

    def ports(self, first, second):
        """Two-port Y seen at two nodes with every other node left free."""
        outer = [self.index[first], self.index[second]]
        inner = [number for number in range(self.y.shape[-1]) if number not in outer]
        y_oo = self.y[..., outer, :][..., :, outer]
        y_oi = self.y[..., outer, :][..., :, inner]
        y_io = self.y[..., inner, :][..., :, outer]
        y_ii = self.y[..., inner, :][..., :, inner]
        return y_oo - y_oi @ np.linalg.solve(y_ii, y_io)


def _inserted(codes, bit):
    return ((np.asarray(codes) >> bit) & 1).astype(bool)


def shunt_impedance(r4, side, omega, corner):
    """R4, with the MIM of a capped cell and its feed across it in series, per frequency."""
    impedance = np.full(np.shape(omega), poly_ohm(r4, SHUNT_WIDTH_UM, corner), dtype=complex)
    if side is not None:
        feed = 1.0 / (SHUNT_FEED_OHM * corner.xhigh_ratio)
        impedance += 1.0 / (1j * omega * mim_farad(side, side, corner) + feed)
    return impedance


def _stamp_switch(nodal, nodes, switches, name, inserted_on, inserted, points):
    """Switch on where inserted equals inserted_on, off elsewhere."""
    for state, mask in (("on", inserted == inserted_on), ("off", inserted != inserted_on)):
        if not np.any(mask):
            continue
        nodal.n_port(nodes, switches.two_ports[name, state][points], mask)


def core_y(chain, r1, r4, codes, points):
    """Y matrix at rf_in and rf_out of the core, shape (codes, points, 2, 2)."""
    return core_nodal(chain, r1, r4, codes, points).ports("rf_in", "rf_out")


def core_nodal(chain, r1, r4, codes, points):
    """Nodal admittance of the whole core, every node kept."""
    corner = chain.corner
    frequency = chain.switches.frequency[points]
    omega = 2.0 * np.pi * frequency
    codes = np.asarray(codes)

    vag = "vag" if chain.vag_blocks is not None else None
    chain_nodes = [f"n{number}" for number in range(BITS + 1)]
    nodes = ["rf_in", "rf_out"] + chain_nodes
    nodes += [f"{kind}{bit}" for bit in CHAIN_BITS for kind in ("m", "x")]
    nodes += [f"k{bit}" for bit in CHAIN_BITS if chain.switches.tracked(bit)]
    if vag is not None:
        nodes.append(vag)
    nodal = Nodal(nodes, (codes.size, frequency.size))

    # port sides, DC blocks and feeds
    for port, inner in (("rf_in", "n0"), ("rf_out", "n5")):
        nodal.branch(port, None, 1j * omega * chain.plate_f)
        if chain.block_um is None:
            nodal.branch(port, inner, np.full(frequency.shape, 1e6))
        else:
            block = mim_farad(chain.block_um, chain.block_um, corner)
            nodal.branch(port, inner, 1j * omega * block)
    if chain.feed_ohm is not None:
        nodal.branch("n0", None, np.full(frequency.shape, 1.0 / (chain.feed_ohm * corner.xhigh_ratio)))
        if vag is not None:
            nodal.branch(vag, None, np.full(frequency.shape, 1.0 / (chain.feed_ohm * corner.xhigh_ratio)))
    if vag is not None:
        bank = chain.vag_blocks * mim_farad(100.0, 100.0, corner)
        nodal.branch(vag, None, 1j * omega * bank)

    # cells
    for position, bit in enumerate(CHAIN_BITS):
        a, b = chain_nodes[position], chain_nodes[position + 1]
        middle, shunt = f"m{bit}", f"x{bit}"
        inserted = _inserted(codes, bit)
        arm = 1.0 / poly_ohm(chain.arm, ARM_WIDTH_UM[bit], corner)
        nodal.branch(a, middle, np.full(frequency.shape, arm))
        nodal.branch(middle, b, np.full(frequency.shape, arm))
        through = (a, b, f"k{bit}") if chain.switches.tracked(bit) else (a, b)
        nodal.branch(a, through[-1], np.full(frequency.shape, 1.0 / poly_ohm(r1[bit], BRIDGE_WIDTH_UM, corner)))
        nodal.branch(middle, shunt, 1.0 / shunt_impedance(r4[bit], chain.shunt_cap_um[bit], omega, corner))
        nodal.branch(middle, None, 1j * omega * chain.middle_f)
        _stamp_switch(nodal, through, chain.switches, f"t{bit}", False, inserted, points)
        _stamp_switch(nodal, (shunt, vag), chain.switches, f"s{bit}", True, inserted, points)

    # capacitance read back from the extracted core
    for first, second, value in chain.extra_f:
        nodal.branch(first, second, 1j * omega * value)

    # charge dummies on vag
    if chain.dummies and vag is not None:
        for bit, line in DUMMY_LINES.items():
            inserted = _inserted(codes, bit) == (line == "gs")
            for state, mask in (("on", inserted), ("off", ~inserted)):
                if np.any(mask):
                    nodal.branch(vag, None, chain.switches.dummies[f"d{bit}", state][points], mask)

    return nodal


def chain_s(chain, r1, r4, codes=range(CODES), points=None):
    """S-parameters of the codes with the ports, shape (codes, points, 2, 2)."""
    if points is None:
        points = np.arange(chain.switches.frequency.size)
    points = np.atleast_1d(points)
    frequency = chain.switches.frequency[points]
    core = network.from_y(core_y(chain, r1, r4, np.arange(CODES)[list(codes)], points))
    return network.to_s(network.with_ports(frequency, core, chain.lbond, chain.pad_f))


def cell_match(chain, bit, r1, r4, point):
    """|S11| and |S22| of one inserted cell alone between 50 ohm ports."""
    corner = chain.corner
    omega = 2.0 * np.pi * chain.switches.frequency[[point]]
    vag = "vag" if chain.vag_blocks is not None else None
    through = ("a", "b", "k") if chain.switches.tracked(bit) else ("a", "b")
    nodes = ["a", "b", "m", "x"] + list(through[2:]) + ([vag] if vag else [])
    nodal = Nodal(nodes, (1, 1))
    arm = 1.0 / poly_ohm(chain.arm, ARM_WIDTH_UM[bit], corner)
    nodal.branch("a", "m", np.array([arm]))
    nodal.branch("m", "b", np.array([arm]))
    nodal.branch("a", through[-1], np.array([1.0 / poly_ohm(r1, BRIDGE_WIDTH_UM, corner)]))
    nodal.branch("m", "x", 1.0 / shunt_impedance(r4, chain.shunt_cap_um[bit], omega, corner))
    nodal.branch("m", None, 1j * omega * chain.middle_f)
    if vag is not None:
        nodal.branch(vag, None, 1j * omega * chain.vag_blocks * mim_farad(100.0, 100.0, corner))
    nodal.n_port(through, chain.switches.two_ports[f"t{bit}", "off"][[point]])
    nodal.two_port("x", vag, chain.switches.two_ports[f"s{bit}", "on"][[point]])
    s = network.to_s(network.from_y(nodal.ports("a", "b")))[0, 0]
    return abs(s[0, 0]), abs(s[1, 1])


# ------------------------------------------------------------------------------
# Correction
# ------------------------------------------------------------------------------
class CellValues(NamedTuple):
    loss_db: float
    ideal_r1: float
    ideal_r4: float
    r1: float
    r4: float
    cap_um: float | None = None


def ideal_values(arm=50.0):
    r1 = np.array([sizing.bridged_t(loss, arm).r1 for loss in sizing.CELL_LOSSES_DB])
    r4 = np.array([sizing.bridged_t(loss, arm).r4 for loss in sizing.CELL_LOSSES_DB])
    return r1, r4


def code_errors(chain, r1, r4, points):
    """Attenuation of every code relative to code 0, minus 0.25 dB per step."""
    return measure.attenuation_error_db(chain_s(chain, r1, r4, points=points))


def correct(chain, hz=CENTRE_HZ, bit_weight=BIT_WEIGHT, match_weight=MATCH_WEIGHT):
    """R1 and R4 values (netlist parameters) of the five cells, fitted at one frequency."""
    point = chain.switches.index(hz)
    ideal_r1, ideal_r4 = ideal_values(chain.arm)
    weights = np.ones(CODES - 1)
    weights[[2**bit - 1 for bit in range(BITS)]] = bit_weight

    def residuals(logs):
        r1, r4 = np.exp(logs[:BITS]), np.exp(logs[BITS:])
        errors = code_errors(chain, r1, r4, [point])[1:, 0] * weights
        match = [value for bit in range(BITS) for value in cell_match(chain, bit, r1[bit], r4[bit], point)]
        return np.concatenate((errors, match_weight * np.array(match)))

    start = np.log(np.concatenate((ideal_r1, ideal_r4)))
    fit = least_squares(
        residuals, start, jac="3-point", diff_step=1e-5, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000
    )
    if not fit.success:
        raise ValueError(f"the correction did not converge: {fit.message}")
    r1, r4 = np.exp(fit.x[:BITS]), np.exp(fit.x[BITS:])
    return [
        CellValues(loss, ideal_r1[bit], ideal_r4[bit], r1[bit], r4[bit])
        for bit, loss in enumerate(sizing.CELL_LOSSES_DB)
    ]


def condition_chains(folder=DATA, conditions=None, shunt_cap_um=(None,) * BITS, extra_f=()):
    conditions = MINIMAX_CONDITIONS if conditions is None else conditions
    switches = {}
    chains = []
    for condition in conditions:
        if condition.switches not in switches:
            switches[condition.switches] = load_switches(Path(folder) / condition.switches)
        chains.append(Chain(
            switches[condition.switches], CORNERS[condition.passives], lbond=condition.lbond,
            shunt_cap_um=tuple(shunt_cap_um), extra_f=tuple(extra_f),
        ))
    return chains


def margins(chains, r1, r4):
    """Error margin, worst return loss and reference loss at 2.5 GHz of each chain."""
    rows = []
    limit = window_db(np.arange(1, CODES))[:, np.newaxis]
    for chain in chains:
        s = chain_s(chain, r1, r4)
        error = measure.attenuation_error_db(s)[1:]
        reflection = np.maximum(np.abs(s[..., 0, 0]), np.abs(s[..., 1, 1]))
        rows.append((
            float(np.min(limit - np.abs(error))),
            float(-20.0 * np.log10(np.max(reflection))),
            float(-20.0 * np.log10(np.abs(s[0, -1, 1, 0]))),
        ))
    return np.array(rows)


def correct_minimax(chains, start_r1, start_r4, power=MINIMAX_POWER):
    """R1, R4 and shunt MIM sides that minimise the power-norm of error over window.

    A high power makes the fit approach the minimax of every code's error in
    its window over the chains and the band, while return loss under
    TARGET_RL_DB and reference loss over TARGET_IL_DB are penalised. The MIM
    side of a capped cell (one whose chains carry a side) is fitted as well.
    """
    limit = window_db(np.arange(1, CODES))[:, np.newaxis]
    capped = [bit for bit in range(BITS) if chains[0].shunt_cap_um[bit] is not None]

    def unpack(logs):
        values = np.exp(logs)
        sides = list(chains[0].shunt_cap_um)
        for index, bit in enumerate(capped):
            sides[bit] = float(values[2 * BITS + index])
        return values[:BITS], values[BITS:2 * BITS], tuple(sides)

    def residuals(logs):
        r1, r4, sides = unpack(logs)
        parts = []
        for chain in chains:
            s = chain_s(replace(chain, shunt_cap_um=sides), r1, r4)
            error = measure.attenuation_error_db(s)[1:]
            parts.append(((np.abs(error) / limit) ** (power / 2)).ravel())
            reflection = np.maximum(np.abs(s[..., 0, 0]), np.abs(s[..., 1, 1]))
            parts.append(np.maximum(0.0, TARGET_RL_DB + 20.0 * np.log10(reflection)).ravel())
            parts.append(np.atleast_1d(np.maximum(0.0, -20.0 * np.log10(np.abs(s[0, -1, 1, 0])) - TARGET_IL_DB)))
        return np.concatenate(parts)

    start_sides = [chains[0].shunt_cap_um[bit] for bit in capped]
    lower = np.log(np.concatenate((np.full(BITS, BRIDGE_MIN_OHM), np.full(BITS, 1.0), np.full(len(capped), 2.0))))
    upper = np.log(np.concatenate((np.full(2 * BITS, 1e4), np.full(len(capped), 100.0))))
    start = np.log(np.concatenate((start_r1, start_r4, start_sides)))
    start = np.clip(start, lower + 1e-9, upper - 1e-9)
    fit = least_squares(
        residuals, start, bounds=(lower, upper), diff_step=1e-4, xtol=1e-8, ftol=1e-8, max_nfev=300
    )
    if fit.status <= 0:
        raise ValueError(f"the minimax correction did not converge: {fit.message}")
    ideal_r1, ideal_r4 = ideal_values(chains[0].arm)
    r1, r4, sides = unpack(fit.x)
    return [
        CellValues(loss, ideal_r1[bit], ideal_r4[bit], r1[bit], r4[bit], sides[bit])
        for bit, loss in enumerate(sizing.CELL_LOSSES_DB)
    ]


# ------------------------------------------------------------------------------
# Spread over corners and bond wire
# ------------------------------------------------------------------------------
class Condition(NamedTuple):
    name: str
    switches: str
    passives: str
    lbond: float


# every corner of the Ron spread at both ends of the bond wire range
MINIMAX_CONDITIONS = tuple(
    Condition(f"{corner}_lbond_{label}", corner, corner, lbond)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    for label, lbond in (("0n5", 0.5e-9), ("1n", 1e-9), ("2n", 2e-9))
)

def window_db(codes):
    """Error limit of each code, the half-width of its window."""
    codes = np.asarray(codes)
    return measure.ERROR_LIMIT_DB + measure.ERROR_LIMIT_FRACTION * STEP_DB * codes


# ------------------------------------------------------------------------------
# Core netlist values
# ------------------------------------------------------------------------------
INSTANCE = re.compile(r"^X([0-4])\s")
VALUES = re.compile(r"^(\+\s+)r1=(\S+)(\s+)r4=(\S+)(\s.*)?$")
CAP_SIDE = re.compile(r"\bcs=(\S+)")


def _value_lines(lines):
    found = {}
    for number, line in enumerate(lines):
        match = INSTANCE.match(line)
        if match and number + 1 < len(lines) and VALUES.match(lines[number + 1]):
            bit = int(match.group(1))
            if bit in found:
                raise ValueError(f"cell X{bit} appears twice")
            found[bit] = number + 1
    missing = sorted(set(range(BITS)) - set(found))
    if missing:
        raise ValueError(f"no r1= r4= line for cell(s) {', '.join(f'X{bit}' for bit in missing)}")
    return found


def read_core_values(path):
    """r1 and r4 of the five cell instances, by bit."""
    lines = Path(path).read_text().splitlines()
    values = {}
    for bit, number in _value_lines(lines).items():
        match = VALUES.match(lines[number])
        values[bit] = (float(match.group(2)), float(match.group(4)))
    return values


def read_shunt_caps(path):
    """Side in um of the MIM in series with R4 of each cell, None where it has none."""
    lines = Path(path).read_text().splitlines()
    sides = [None] * BITS
    for bit, number in _value_lines(lines).items():
        found = CAP_SIDE.search(VALUES.match(lines[number]).group(5) or "")
        if found:
            sides[bit] = float(found.group(1))
    return tuple(sides)


def _format(value):
    """Four significant digits, trailing zeros kept."""
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def write_core_values(path, cells):
    """Put the corrected values on the five r1= r4= lines, leaving the rest as it is."""
    path = Path(path)
    lines = path.read_text().splitlines(keepends=True)
    bare = [line.rstrip("\r\n") for line in lines]
    for bit, number in _value_lines(bare).items():
        match = VALUES.match(bare[number])
        ending = lines[number][len(bare[number]):]
        r1 = f"r1={_format(cells[bit].r1)}"
        r4 = f"r4={_format(cells[bit].r4)}"
        rest = (match.group(5) or "").lstrip()
        if cells[bit].cap_um is not None:
            if not CAP_SIDE.search(rest):
                raise ValueError(f"cell X{bit} has no cs= to write its MIM side into")
            rest = CAP_SIDE.sub(f"cs={_format(cells[bit].cap_um)}", rest)
        lines[number] = f"{match.group(1)}{r1:<9}{r4:<9}{rest}".rstrip() + ending
    path.write_text("".join(lines))


# ------------------------------------------------------------------------------
# Ron sensitivity and node capacitance
# ------------------------------------------------------------------------------
def _channel(y, first, second):
    """Conductance stamp of the channel between two ports of an on-state n-port."""
    stamp = np.zeros_like(y)
    g = -y[..., first, second]
    stamp[..., first, first] = stamp[..., second, second] = g
    stamp[..., first, second] = stamp[..., second, first] = -g
    return stamp


def with_ron(switches, scale, tracking=True):
    """Switch set whose channels conduct 1/scale as much while on.

    A tracking device (ports b and k of a three-port) is on in both states.
    With tracking False it keeps its Ron, as a resistor in its place would.
    """
    two_ports = {}
    for name in SWITCH_NAMES:
        for state in STATES:
            y = switches.two_ports[name, state]
            channels = _channel(y, 0, 1) if state == "on" else np.zeros_like(y)
            if tracking and y.shape[-1] == 3:
                channels = channels + _channel(y, 1, 2)
            y = y + (1.0 / scale - 1.0) * channels
            size = y.shape[-1]
            two_ports[name, state] = tuple(y[..., row, column] for column in range(size) for row in range(size))
    dummies = {(name, state): switches.dummies[name, state] for name in DUMMY_NAMES for state in STATES}
    return SwitchSet(switches.frequency, two_ports, dummies)


def step_change_db(chain, r1, r4, scale=1.1, tracking=True, hz=CENTRE_HZ):
    """Change of each cell's step at hz when every Ron grows by the scale."""
    point = chain.switches.index(hz)
    codes = [0] + [2**bit for bit in range(BITS)]
    moved = replace(chain, switches=with_ron(chain.switches, scale, tracking))
    steps = []
    for each in (chain, moved):
        loss = measure.attenuation_db(chain_s(each, r1, r4, codes=codes, points=[point]))[:, 0]
        steps.append(loss[1:] - loss[0])
    return steps[1] - steps[0]


def node_capacitance_f(chain, r1, r4, code=0, hz=CENTRE_HZ):
    """Capacitance to ground of each chain node in one code, other nodes moving with it."""
    point = chain.switches.index(hz)
    nodal = core_nodal(chain, r1, r4, np.array([code]), np.array([point]))
    omega = 2.0 * np.pi * chain.switches.frequency[point]
    names = ["rf_in"] + [f"n{number}" for number in range(BITS + 1)] + ["rf_out"]
    return {name: float(np.imag(np.sum(nodal.y[0, 0, nodal.index[name], :])) / omega) for name in names}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def print_table(cells):
    print(f"{'cell':<6}{'loss_db':>9}{'ideal_r1':>11}{'ideal_r4':>11}{'r1_ohm':>11}{'r4_ohm':>11}{'mim_um':>9}")
    for bit, cell in enumerate(cells):
        side = "-" if cell.cap_um is None else f"{cell.cap_um:.3f}"
        print(
            f"X{bit:<5}{cell.loss_db:>9.2f}{cell.ideal_r1:>11.4f}{cell.ideal_r4:>11.3f}"
            f"{cell.r1:>11.4f}{cell.r4:>11.3f}{side:>9}"
        )


def print_margins(conditions, rows):
    print()
    print(f"{'condition':<20}{'margin_db':>11}{'rl_db':>8}{'il_db':>8}")
    for condition, (margin, return_loss, loss) in zip(conditions, rows):
        print(f"{condition.name:<20}{margin:>11.3f}{return_loss:>8.2f}{loss:>8.2f}")


def print_sensitivity(chain, r1, r4):
    held = step_change_db(chain, r1, r4, tracking=False)
    tracked = step_change_db(chain, r1, r4, tracking=True)
    print()
    print("step change for 10% more Ron, tt, 1 nH, 2.45 GHz")
    print(f"{'cell':<6}{'step_db':>9}{'tracking_held_db':>18}{'tracking_moves_db':>19}")
    for bit, loss in enumerate(sizing.CELL_LOSSES_DB):
        print(f"X{bit:<5}{loss:>9.2f}{held[bit]:>18.4f}{tracked[bit]:>19.4f}")


def print_capacitance(chain, r1, r4):
    capacitance = node_capacitance_f(chain, r1, r4)
    print()
    print("capacitance to ground in code 0, tt, 2.45 GHz (pad and bond wire outside)")
    print("".join(f"{name:>9}" for name in capacitance))
    print("".join(f"{value * 1e15:>9.1f}" for value in capacitance.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spanstep.correction",
        description="Fit the bridged-T cells minimax over corners and bond wires, and check the spread.",
    )
    parser.add_argument("--data", default=str(DATA), help="folder of switch data, one folder per corner")
    parser.add_argument("--core", default=str(CORE), help="core netlist whose values start the fit")
    parser.add_argument("--write", action="store_true", help="put the fitted values into the core netlist")
    parser.add_argument("--extracted", metavar="SPICE",
                        help="extracted core whose wiring capacitance joins the cascade in place of the estimates")
    arguments = parser.parse_args(argv)

    try:
        sides = read_shunt_caps(arguments.core)
        extra = ()
        if arguments.extracted:
            extra = tuple(parasitics.chain_capacitance(arguments.extracted, CHAIN_BITS))
        chains = condition_chains(arguments.data, shunt_cap_um=sides, extra_f=extra)
        if extra:
            chains = [replace(chain, plate_f=0.0, middle_f=0.0) for chain in chains]
        start = read_core_values(arguments.core)
        start_r1 = np.array([start[bit][0] for bit in range(BITS)])
        start_r4 = np.array([start[bit][1] for bit in range(BITS)])
        cells = correct_minimax(chains, np.maximum(start_r1, BRIDGE_MIN_OHM), start_r4)
        r1 = np.array([cell.r1 for cell in cells])
        r4 = np.array([cell.r4 for cell in cells])
        sides = tuple(cell.cap_um for cell in cells)
        rows = margins([replace(chain, shunt_cap_um=sides) for chain in chains], r1, r4)
        centre = replace(chains[0], corner=CORNERS["tt"], switches=load_switches(Path(arguments.data) / "tt"),
                         lbond=1e-9, shunt_cap_um=sides)
        if arguments.write:
            write_core_values(arguments.core, cells)
    except (ValueError, OSError) as error:
        print(f"correction: error: {error}", file=sys.stderr)
        return 1

    print("fit: minimax over the five corners with lbond 0.5, 1 and 2 nH, 2.4 to 2.5 GHz")
    print_table(cells)
    print_margins(MINIMAX_CONDITIONS, rows)
    print_sensitivity(centre, r1, r4)
    print_capacitance(centre, r1, r4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
