# ==============================================================================
# model.py   cascade model of the 32 attenuator states
# ==============================================================================
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from skrf.network import a2s, cascade_2port_s, connect_s, innerconnect_s, y2s

Z0_OHM = 50.0
PAD_F = 100e-15
BOND_Q = 20.0
BOND_Q_HZ = 2.45e9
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

# instance paths of the core's passives, as the netlist reader flattens them
ARM_PATHS = ("Xra", "Xrb")
BRIDGE_PATH = "Xr1"
SHUNT_PATH = "Xr4"
SHUNT_MIM_PATH = "Xcs"
SHUNT_FEED_PATH = "Xrf"
BLOCK_PATHS = ("Xblk_in", "Xblk_out")
CHAIN_FEED_PATH = "Xfeed_c"
VAG_FEED_PATH = "Xfeed_v"
VAG_BANK_PATHS = ("Xvag1", "Xvag2")
RESISTOR_MODELS = ("res_generic_po", "res_high_po", "res_xhigh_po")
MIM_MODEL = "cap_mim_m3_1"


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
# Passive values
# ------------------------------------------------------------------------------
PASSIVES_HEADER = ("device", "model", "w", "l", "value")


def read_passives(path):
    """Resistance (ohm) or capacitance (F) of each passive by instance path."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    lines = path.read_text(encoding="ascii", errors="strict").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered or tuple(numbered[0][1]) != PASSIVES_HEADER:
        raise ValueError(f"{path}: header is not {' '.join(PASSIVES_HEADER)}")
    if len(numbered) < 2:
        raise ValueError(f"{path}: no passives below the header")

    values = {}
    for number, fields in numbered[1:]:
        if len(fields) != len(PASSIVES_HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(PASSIVES_HEADER)} expected")
        device, model = fields[:2]
        if model not in RESISTOR_MODELS + (MIM_MODEL,):
            raise ValueError(f"{path}:{number}: unknown model {model!r}")
        try:
            value = float(fields[4])
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled line {lines[number - 1].strip()!r}") from None
        if not math.isfinite(value) or value <= 0.0:
            raise ValueError(f"{path}:{number}: value {fields[4]} is not finite and positive")
        if device in values:
            raise ValueError(f"{path}:{number}: {device} appears twice")
        values[device] = (model, value)
    return values


def write_passives(path, rows, comment):
    """rows of (device, model, w, l, value)."""
    lines = [f"# {comment}", "".join(f"{name:<16}" for name in PASSIVES_HEADER).rstrip()]
    for device, model, width, length, value in rows:
        lines.append(f"{device:<16}{model:<16}{width:<16.6g}{length:<16.6g}{value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Core at one corner
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Cell:
    """Impedances of one bridged-T cell, each a scalar or one value per frequency.

    shunt is R4. shunt_series, where given, is the branch from m to p ahead of
    R4 (the series MIM with its feed across it).
    """

    arm_in: object
    arm_out: object
    bridge: object
    shunt: object
    shunt_series: object = None


# a cell's own nodes, in the order of its nodal matrix
CELL_NODES = ("a", "b", "vag", "m", "k", "p", "x")


def cell_names(position, bit):
    """Chain-wide name of each of a cell's own nodes."""
    return {f"n{position}": "a", f"n{position + 1}": "b", "vag": "vag",
            f"m{bit}": "m", f"k{bit}": "k", f"p{bit}": "p", f"x{bit}": "x"}


@dataclass(frozen=True)
class Capacitance:
    """Capacitors of the core in the places that the cascade gives them, F.

    ports: rf_in and rf_out to ground; blocks: across each DC block; vag: vag
    to ground; cells: by chain position, (node, node or None, farad) among the
    cell's own nodes. A chain node's capacitance to ground sits in the first
    cell that holds the node.
    """

    ports: tuple = (0.0, 0.0)
    blocks: tuple = (0.0, 0.0)
    vag: float = 0.0
    cells: tuple = ((),) * BITS


def place_capacitance(capacitors, chain_bits=CHAIN_BITS):
    """Capacitance of (node, node or None, farad) entries among the core's named nodes.

    A capacitor between nodes that no single cell or port section holds can't
    stand in a cascade of cells, so it fails rather than being dropped. One
    from a port to vag is taken to ground, because vag is an RF ground behind
    its 40 pF bank.
    """
    ports, blocks, vag = [0.0, 0.0], [0.0, 0.0], 0.0
    cells = [[] for _ in chain_bits]
    names = [cell_names(position, bit) for position, bit in enumerate(chain_bits)]
    last = f"n{len(chain_bits)}"

    for first, second, farad in capacitors:
        if first is None:
            first, second = second, first
        pair = {first, second}
        if pair in ({"rf_in", None}, {"rf_out", None}, {"rf_in", "vag"}, {"rf_out", "vag"}):
            ports["rf_out" in pair] += farad
        elif pair in ({"rf_in", "n0"}, {"rf_out", last}):
            blocks["rf_out" in pair] += farad
        elif pair == {"vag", None}:
            vag += farad
        else:
            holders = [position for position, local in enumerate(names) if pair - {None} <= set(local)]
            if not holders or first is None:
                raise ValueError(f"no place in the cascade for {farad:g} F from {first} to {second}")
            local = names[holders[0]]
            cells[holders[0]].append((local[first], None if second is None else local[second], farad))
    return Capacitance(tuple(ports), tuple(blocks), vag, tuple(tuple(cell) for cell in cells))


@dataclass(frozen=True)
class Wiring:
    """Resistance of the drawn wiring that the cells' elements leave out, ohm.

    ports: (switch, node, ohm) at a switch terminal, the switch named t<bit>,
    k<bit> (tracking device), s<bit> or d<bit> (charge dummy) and the node as
    its cell names it (a, b, k, x, vag). chain: (n<k>, ohm), a trunk that
    splits chain node n<k> between the cell before it and the cell after.
    vag: (segment, ohm) of the vag line, segment 0 from the input-side bank to
    the first cell and segment BITS from the last cell to the output-side bank.
    """

    ports: tuple = ()
    chain: tuple = ()
    vag: tuple = ()

    def __post_init__(self):
        for *_, ohm in self.ports + self.chain + self.vag:
            if not (np.isfinite(ohm) and ohm > 0.0):
                raise ValueError(f"series resistance {ohm} is not finite and positive")
        keys = [entry[:-1] for entry in self.ports]
        if len(set(keys)) != len(keys):
            raise ValueError("a switch terminal has two series resistances")
        nodes = [node for node, _ in self.chain]
        if len(set(nodes)) != len(nodes) or not set(nodes) <= {f"n{k}" for k in range(BITS + 1)}:
            raise ValueError(f"chain trunks {nodes} are not distinct nodes n0 to n{BITS}")
        segments = [segment for segment, _ in self.vag]
        if len(set(segments)) != len(segments) or not set(segments) <= set(range(BITS + 1)):
            raise ValueError(f"vag segments {segments} are not distinct segments 0 to {BITS}")

    def port(self, switch, node):
        return next((ohm for name, at, ohm in self.ports if (name, at) == (switch, node)), 0.0)

    def trunk(self, node):
        return next((ohm for name, ohm in self.chain if name == node), 0.0)

    def segment(self, index):
        return next((ohm for number, ohm in self.vag if number == index), 0.0)


@dataclass(frozen=True)
class Mesh:
    """Drawn wiring of the core as plain resistors among its device terminals.

    sites: the terminal keys of each node ("X4.Xthru.Xm:a"), one tuple a
    node; wires: (site, site, ohm); centres: (net, site) of the node that
    holds each named net's capacitance.
    """

    sites: tuple
    wires: tuple
    centres: tuple

    def site(self, key):
        for index, keys in enumerate(self.sites):
            if key in keys:
                return index
        raise ValueError(f"the mesh has no terminal {key}")

    def centre(self, net):
        for name, index in self.centres:
            if name == net:
                return index
        raise ValueError(f"the mesh has no node for {net}")


@dataclass(frozen=True)
class Core:
    """Switch data and element impedances of the core at one corner.

    cells is by bit. A DC block of None is a short, a chain feed of None is
    absent, and a vag of None grounds the shunt switches. vag is the impedance
    from the vag line's output end to ground, and vag_input that from its input
    end (None leaves that end open). Each cell's charge dummy sits on vag at
    the cell, in the state that its code gives it.
    """

    switches: SwitchSet
    cells: tuple
    blocks: tuple = (None, None)
    chain_feed: object = None
    vag: object = None
    dummies: bool = True
    capacitance: Capacitance = field(default_factory=Capacitance)
    wiring: Wiring = field(default_factory=Wiring)
    vag_input: object = None
    mesh: Mesh = None

    def __post_init__(self):
        size = self.switches.frequency.shape
        elements = [value for cell in self.cells for value in vars(cell).values()]
        elements += [*self.blocks, self.chain_feed, self.vag, self.vag_input]
        for value in elements:
            if value is None:
                continue
            value = np.asarray(value, dtype=complex)
            if value.shape not in ((), size) or not np.all(np.isfinite(value)) or np.any(value == 0.0):
                raise ValueError("an element of the core is not finite and nonzero at every frequency")
        if len(self.cells) != BITS:
            raise ValueError(f"{len(self.cells)} cells, {BITS} expected")


def core_from_passives(switches, passives, capacitance=Capacitance(), wiring=Wiring(), added_ohm=None, mesh=None):
    """Core with the resistor and MIM values of a passives bench, at the switch data's frequencies.

    added_ohm gives, by instance path, resistance in series with a resistor
    of the passives (its heads and wiring). A mesh, where given, holds the
    drawn wiring in place of the wiring's legs and trunks.
    """
    omega = 2.0 * np.pi * switches.frequency
    used = set()
    added_ohm = dict(added_ohm or {})
    unknown = sorted(set(added_ohm) - set(passives))
    if unknown:
        raise ValueError(f"series resistance for {', '.join(unknown)}, which the passives hold no value for")

    def value(path, kind):
        if path not in passives:
            raise ValueError(f"the passives hold no {path}")
        model, number = passives[path]
        if (kind == "mim") != (model == MIM_MODEL):
            raise ValueError(f"{path} is a {model}, a {kind} was expected")
        used.add(path)
        return number

    def resistor(path):
        return np.full(omega.shape, value(path, "resistor") + added_ohm.get(path, 0.0), dtype=complex)

    def mim(path):
        return 1.0 / (1j * omega * value(path, "mim"))

    cells = []
    for bit in range(BITS):
        prefix = f"X{bit}."
        series = None
        if prefix + SHUNT_MIM_PATH in passives:
            series = parallel(mim(prefix + SHUNT_MIM_PATH), resistor(prefix + SHUNT_FEED_PATH))
        cells.append(Cell(
            resistor(prefix + ARM_PATHS[0]), resistor(prefix + ARM_PATHS[1]), resistor(prefix + BRIDGE_PATH),
            resistor(prefix + SHUNT_PATH), series,
        ))
    # the input-side bank carries the vag feed
    core = Core(
        switches, tuple(cells), tuple(mim(path) for path in BLOCK_PATHS), resistor(CHAIN_FEED_PATH),
        mim(VAG_BANK_PATHS[1]), capacitance=capacitance, wiring=wiring,
        vag_input=parallel(mim(VAG_BANK_PATHS[0]), resistor(VAG_FEED_PATH)), mesh=mesh,
    )
    unused = sorted(set(passives) - used)
    if unused:
        raise ValueError(f"the model has no place for {', '.join(unused)}")
    return core


# ------------------------------------------------------------------------------
# Two-ports between 50 ohm ports
# ------------------------------------------------------------------------------
def parallel(*impedances):
    return 1.0 / sum(1.0 / np.asarray(impedance, dtype=complex) for impedance in impedances)


def _s_of(matrices, convert):
    """S of (..., n, n) matrices through a scikit-rf conversion of (points, n, n)."""
    matrices = np.asarray(matrices, dtype=complex)
    shape = matrices.shape
    return convert(matrices.reshape((-1,) + shape[-2:]), Z0_OHM).reshape(shape)


def _abcd(a, b, c, d):
    entries = np.broadcast_arrays(*(np.asarray(value, dtype=complex) for value in (a, b, c, d)))
    return np.stack((np.stack(entries[:2], axis=-1), np.stack(entries[2:], axis=-1)), axis=-2)


def series(impedance):
    return _s_of(_abcd(1.0, impedance, 0.0, 1.0), a2s)


def shunt(admittance):
    return _s_of(_abcd(1.0, 0.0, admittance, 1.0), a2s)


def from_y(y):
    return _s_of(y, y2s)


def one_port(admittance):
    """Reflection of an admittance to ground, shape (..., 1, 1)."""
    admittance = np.asarray(admittance, dtype=complex)[..., np.newaxis, np.newaxis]
    return (1.0 - Z0_OHM * admittance) / (1.0 + Z0_OHM * admittance)


def bond_wire(omega, inductance, q=BOND_Q, q_hz=BOND_Q_HZ):
    """Series L with the resistance that gives Q at q_hz, held constant."""
    return series(2.0 * np.pi * q_hz * inductance / q + 1j * omega * inductance)


def cascade(*stages):
    """S of two-ports from the input port to the output port, each (..., 2, 2)."""
    if not stages:
        raise ValueError("cascade needs at least one stage")
    shape = np.broadcast_shapes(*(np.shape(stage) for stage in stages))
    result = np.broadcast_to(stages[0], shape)
    for stage in stages[1:]:
        result = cascade_2port_s(result, np.broadcast_to(stage, shape))
    return result


def _connect(a, k, b, l):
    """skrf's connect_s over any leading axes."""
    head = np.broadcast_shapes(a.shape[:-2], b.shape[:-2])
    a = np.broadcast_to(a, head + a.shape[-2:]).reshape((-1,) + a.shape[-2:])
    b = np.broadcast_to(b, head + b.shape[-2:]).reshape((-1,) + b.shape[-2:])
    joined = connect_s(a, k, b, l)
    return joined.reshape(head + joined.shape[-2:])


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# ideal junction of three ports, which joins a cell's vag to the vag line
JUNCTION = np.full((3, 3), 2.0 / 3.0) - np.eye(3)


def _at(value, frequency, points):
    """An element's scalar or per-frequency value at the chosen points."""
    return np.broadcast_to(np.asarray(value, dtype=complex), frequency.shape)[points]


def _inserted(codes, bit):
    return ((np.asarray(codes) >> bit) & 1).astype(bool)


def _by_state(inserted, when_inserted, otherwise):
    """Per state and frequency, the first where the cell is inserted."""
    mask = inserted.reshape(inserted.shape + (1,) * np.ndim(when_inserted))
    return np.where(mask, when_inserted, otherwise)


def _stamp(y, first, second, admittance):
    """Admittance from node first to node second (None for ground) into a nodal matrix."""
    y[..., first, first] += admittance
    if second is not None:
        y[..., second, second] += admittance
        y[..., first, second] -= admittance
        y[..., second, first] -= admittance


def _stamp_n_port(y, nodes, y_port):
    for row, first in enumerate(nodes):
        for column, second in enumerate(nodes):
            y[..., first, second] += y_port[..., row, column]


def _eliminate(y, kept):
    """Nodal matrix seen at the kept nodes with every other node left free."""
    inner = [node for node in range(y.shape[-1]) if node not in kept]
    y_kk = y[..., kept, :][..., :, kept]
    y_ki = y[..., kept, :][..., :, inner]
    y_ik = y[..., inner, :][..., :, kept]
    y_ii = y[..., inner, :][..., :, inner]
    return y_kk - y_ki @ np.linalg.solve(y_ii, y_ik)


def cell_y(core, position, inserted, points):
    """Y of the cell at a chain position over its nodes a, b and vag, per state and frequency.

    Every element is stamped on the cell's own nodes (a, b, vag, m, k, p, x),
    a switch terminal behind its series wiring on a node of its own, and the
    inner ones are then eliminated. A tracking device's port k carries the
    wiring at both of its terminals, because the switch bench joins its b to
    the through switch's.
    """
    bit = CHAIN_BITS[position]
    switches = core.switches
    wiring = core.wiring
    cell = core.cells[bit]
    frequency = switches.frequency
    omega = 2.0 * np.pi * frequency[points]
    inserted = np.asarray(inserted)
    tracked = switches.tracked(bit)
    capped = cell.shunt_series is not None
    nodes = list(CELL_NODES)
    a, b, vag, m, k, p, x = range(len(CELL_NODES))
    behind = []

    def terminal(node, ohm):
        """The node a switch terminal sits on, behind its wiring."""
        if ohm == 0.0:
            return node
        nodes.append(f"{nodes[node]}'{len(nodes)}")
        behind.append((node, len(nodes) - 1, ohm))
        return len(nodes) - 1

    through_ports = [terminal(a, wiring.port(f"t{bit}", "a")), terminal(b, wiring.port(f"t{bit}", "b"))]
    if tracked:
        through_ports.append(terminal(k, wiring.port(f"k{bit}", "k") + wiring.port(f"k{bit}", "b")))
    shunt_ports = [terminal(x, wiring.port(f"s{bit}", "x")), terminal(vag, wiring.port(f"s{bit}", "vag"))]
    dummy_port = terminal(vag, wiring.port(f"d{bit}", "vag"))
    y = np.zeros(inserted.shape + omega.shape + (len(nodes),) * 2, dtype=complex)
    for first, second, ohm in behind:
        _stamp(y, first, second, 1.0 / ohm)

    # arms, bridge and shunt leg
    _stamp(y, a, m, 1.0 / _at(cell.arm_in, frequency, points))
    _stamp(y, m, b, 1.0 / _at(cell.arm_out, frequency, points))
    _stamp(y, a, k if tracked else b, 1.0 / _at(cell.bridge, frequency, points))
    if capped:
        _stamp(y, m, p, 1.0 / _at(cell.shunt_series, frequency, points))
    _stamp(y, p if capped else m, x, 1.0 / _at(cell.shunt, frequency, points))

    # through switch, with the tracking device from k, and shunt switch
    through = _by_state(inserted, switches.two_ports[f"t{bit}", "off"][points],
                        switches.two_ports[f"t{bit}", "on"][points])
    shunt_switch = _by_state(inserted, switches.two_ports[f"s{bit}", "on"][points],
                             switches.two_ports[f"s{bit}", "off"][points])
    _stamp_n_port(y, through_ports, through)
    _stamp_n_port(y, shunt_ports, shunt_switch)

    # charge dummy on vag; one on gs is on while its cell is inserted
    if core.dummies:
        on = inserted == (DUMMY_LINES[bit] == "gs")
        dummy = _by_state(on, switches.dummies[f"d{bit}", "on"][points], switches.dummies[f"d{bit}", "off"][points])
        y[..., dummy_port, dummy_port] += dummy

    # capacitance of the layout, or its estimates
    absent = ([] if tracked else ["k"]) + ([] if capped else ["p"])
    for first, second, farad in core.capacitance.cells[position]:
        if first in absent or second in absent:
            raise ValueError(f"cell X{bit} has no node {first if first in absent else second}")
        second = None if second is None else CELL_NODES.index(second)
        _stamp(y, CELL_NODES.index(first), second, 1j * omega * farad)

    for name in absent:
        y[..., CELL_NODES.index(name), CELL_NODES.index(name)] = 1.0
    return _eliminate(y, [a, b, vag])


def cell_s(core, position, points):
    """Four-port S of one cell in its through and inserted states, ports (a, vag, b, vag)."""
    s = from_y(cell_y(core, position, np.array([False, True]), points))
    s = _connect(s, 2, np.broadcast_to(JUNCTION, s.shape[:-2] + (3, 3)), 0)
    return s[..., [0, 2, 1, 3], :][..., :, [0, 2, 1, 3]]


# ------------------------------------------------------------------------------
# Chain and ports
# ------------------------------------------------------------------------------
def vag_admittance(core, codes, points):
    """Admittance from the vag line's output end to ground per code and frequency: bank and wiring."""
    frequency = core.switches.frequency
    y = 1.0 / _at(core.vag, frequency, points) + 2j * np.pi * frequency[points] * core.capacitance.vag
    return np.broadcast_to(y, (len(codes), len(points)))


def trunk_s(chain_ohm, vag_ohm, shape):
    """Four-port (a, vag, b, vag) of series resistance on the chain and on the vag line."""
    s = np.zeros(shape + (4, 4), dtype=complex)
    for first, second, ohm in ((0, 2, chain_ohm), (1, 3, vag_ohm)):
        through = 2.0 * Z0_OHM / (ohm + 2.0 * Z0_OHM)
        s[..., first, first] = s[..., second, second] = ohm / (ohm + 2.0 * Z0_OHM)
        s[..., first, second] = s[..., second, first] = through
    return s


def _follow(chain, cell):
    """Four-ports (a, vag, b, vag) joined on both the chain and vag."""
    joined = _connect(chain, 2, cell, 0)
    shape = joined.shape
    joined = innerconnect_s(joined.reshape((-1,) + shape[-2:]), 2, 3)
    return joined.reshape(shape[:-2] + joined.shape[-2:])


def _end_vag(four_port, y_output, y_input=None):
    """Two-port (a, b) of a four-port (a, vag, b, vag) whose vag ends into y_input at a and y_output at b.

    A y_output of None grounds vag, and a y_input of None leaves its end open.
    """
    head = four_port.shape[:-2]
    start = np.ones(head + (1, 1), dtype=complex) if y_input is None else one_port(y_input)
    ending = -np.ones(head + (1, 1), dtype=complex) if y_output is None else one_port(y_output)
    two_port = _connect(four_port, 1, start, 0)
    return _connect(two_port, 2, ending, 0)


def core_s(core, codes, points):
    """S of the core from n0 to n5, shape (codes, points, 2, 2).

    The shunt switches of all five cells and the dummies share vag, so each
    cell is a three-port (a, b, vag) and the cascade carries vag beside the
    chain from one bank to the other. With vag taken instead as each cell's
    own return through the bank, code 31 moved by 0.022 dB at tt with 1 nH.
    A trunk of the chain or a segment of the vag line between two cells is a
    series stage of the cascade.
    """
    codes = np.asarray(codes)
    if core.mesh is not None:
        return mesh_core_s(core, codes, points)
    shape = (len(codes), len(points))
    wiring = core.wiring
    chain = None
    for position, bit in enumerate(CHAIN_BITS + (None,)):
        trunk = wiring.trunk(f"n{position}"), wiring.segment(position)
        if trunk != (0.0, 0.0):
            stage = trunk_s(*trunk, shape)
            chain = stage if chain is None else _follow(chain, stage)
        if bit is None:
            break
        states = cell_s(core, position, points)[_inserted(codes, bit).astype(int)]
        chain = states if chain is None else _follow(chain, states)
    if core.vag is None:
        return _end_vag(chain, None)
    y_input = None
    if core.vag_input is not None:
        y_input = np.broadcast_to(1.0 / _at(core.vag_input, core.switches.frequency, points), shape)
    return _end_vag(chain, vag_admittance(core, codes, points), y_input)


def mesh_core_s(core, codes, points):
    """S of the core from n0 to n5 with its drawn wiring as a mesh, shape (codes, points, 2, 2).

    Every element is stamped between the mesh's nodes of its terminals. A
    tracking device's b shares its through switch's node, because the switch
    bench joins them, and the MIM of a capped cell sits with its feed across
    it between the MIM's own terminals. What no code changes is first
    reduced to the switches' and dummies' nodes and the DC blocks'
    chain-side terminals, once for all codes; each code's switches then join
    it, and the rest is eliminated down to the two terminals.
    """
    mesh = core.mesh
    switches = core.switches
    frequency = switches.frequency
    omega = 2.0 * np.pi * frequency[points]
    codes = np.asarray(codes)
    count = len(mesh.sites)
    fixed = np.zeros((len(points), count, count), dtype=complex)
    for first, second, ohm in mesh.wires:
        _stamp(fixed, first, second, 1.0 / ohm)

    def element(first, second, impedance):
        _stamp(fixed, mesh.site(first), None if second is None else mesh.site(second),
               1.0 / _at(impedance, frequency, points))

    # arms, bridges, shunt legs and the capacitance among each cell's nets
    switched = []
    for position, bit in enumerate(CHAIN_BITS):
        cell = core.cells[bit]
        name = f"X{bit}"
        tracked = switches.tracked(bit)
        capped = cell.shunt_series is not None
        element(f"{name}.Xra:a", f"{name}.Xra:m", cell.arm_in)
        element(f"{name}.Xrb:m", f"{name}.Xrb:b", cell.arm_out)
        element(f"{name}.Xr1:a", f"{name}.Xr1:{'k' if tracked else 'b'}", cell.bridge)
        if capped:
            element(f"{name}.Xcs:m", f"{name}.Xcs:p", cell.shunt_series)
        element(f"{name}.Xr4:{'p' if capped else 'm'}", f"{name}.Xr4:x", cell.shunt)
        local = {value: key for key, value in cell_names(position, bit).items()}
        for first, second, farad in core.capacitance.cells[position]:
            second = None if second is None else mesh.centre(local[second])
            _stamp(fixed, mesh.centre(local[first]), second, 1j * omega * farad)
        through = [f"{name}.Xthru.Xm:a", f"{name}.Xthru.Xm:b"] + ([f"{name}.Xthru.Xk:k"] if tracked else [])
        switched.append((bit, [mesh.site(key) for key in through],
                         [mesh.site(f"{name}.Xshunt.Xm:x"), mesh.site(f"{name}.Xshunt.Xm:vag")],
                         mesh.site(f"Xdum{bit}.Xd.Xm:vag")))

    # vag banks, the feed at the input end
    if core.vag is not None:
        element(f"{VAG_BANK_PATHS[1]}:vag", None, core.vag)
    if core.vag_input is not None:
        element(f"{VAG_BANK_PATHS[0]}:vag", None, core.vag_input)
    vag = mesh.centre("vag")
    fixed[..., vag, vag] += 1j * omega * core.capacitance.vag

    # reduced once to the ports and the switched nodes
    ports = [mesh.site(f"{BLOCK_PATHS[0]}:n0"), mesh.site(f"{BLOCK_PATHS[1]}:n{BITS}")]
    kept = list(dict.fromkeys(ports + [node for _, through, shunt, dummy in switched
                                       for node in through + shunt + [dummy]]))
    place = {node: index for index, node in enumerate(kept)}
    reduced = _eliminate(fixed, kept)

    y = np.broadcast_to(reduced, (len(codes),) + reduced.shape).copy()
    for bit, through_nodes, shunt_nodes, dummy_node in switched:
        inserted = _inserted(codes, bit)
        through = _by_state(inserted, switches.two_ports[f"t{bit}", "off"][points],
                            switches.two_ports[f"t{bit}", "on"][points])
        _stamp_n_port(y, [place[node] for node in through_nodes], through)
        shunt_switch = _by_state(inserted, switches.two_ports[f"s{bit}", "on"][points],
                                 switches.two_ports[f"s{bit}", "off"][points])
        _stamp_n_port(y, [place[node] for node in shunt_nodes], shunt_switch)
        if core.dummies:
            on = inserted == (DUMMY_LINES[bit] == "gs")
            dummy = _by_state(on, switches.dummies[f"d{bit}", "on"][points],
                              switches.dummies[f"d{bit}", "off"][points])
            y[..., place[dummy_node], place[dummy_node]] += dummy
    return from_y(_eliminate(y, [0, 1]))


def cell_alone_s(core, bit, points):
    """S of one inserted cell alone between the 50 ohm ports, without dummies, per frequency.

    Both banks are taken at the cell, without the vag line between them.
    """
    inserted = cell_s(core, CHAIN_BITS.index(bit), points)[1]
    if core.vag is None:
        return _end_vag(inserted, None)
    frequency = core.switches.frequency
    y = 1.0 / _at(core.vag, frequency, points)
    if core.vag_input is not None:
        y = y + 1.0 / _at(core.vag_input, frequency, points)
    return _end_vag(inserted, y)


def state_s(core, lbond, codes=range(CODES), points=None, pad_f=PAD_F):
    """S-parameters of the codes between the 50 ohm ports, shape (codes, points, 2, 2)."""
    frequency = core.switches.frequency
    points = np.arange(frequency.size) if points is None else np.atleast_1d(points)
    codes = np.arange(CODES)[list(codes)]
    omega = 2.0 * np.pi * frequency[points]
    capacitance = core.capacitance

    def block(index):
        if core.blocks[index] is None:
            return series(np.zeros(omega.shape))
        admittance = 1.0 / _at(core.blocks[index], frequency, points)
        return series(1.0 / (admittance + 1j * omega * capacitance.blocks[index]))

    feed = np.zeros(omega.shape)
    if core.chain_feed is not None:
        feed = 1.0 / _at(core.chain_feed, frequency, points)

    port = [bond_wire(omega, lbond), shunt(1j * omega * pad_f)]
    into = [shunt(1j * omega * capacitance.ports[0]), block(0), shunt(feed)]
    out = [block(1), shunt(1j * omega * capacitance.ports[1])]
    return cascade(*port, *into, core_s(core, codes, points), *out, *port[::-1])


# ------------------------------------------------------------------------------
# Figures of every state
# ------------------------------------------------------------------------------
def _s21(s):
    s21 = np.asarray(s)[..., 1, 0]
    if np.any(s21 == 0.0):
        raise ValueError("S21 is zero")
    return s21


def insertion_phase_deg(s):
    """Phase of S21 per code and frequency."""
    return np.degrees(np.angle(_s21(s)))


def phase_shift_deg(s):
    """Phase of S21 relative to code 0, wrapped to (-180, 180]."""
    s21 = _s21(s)
    phase = np.degrees(np.angle(s21 / s21[0]))
    return np.where(phase <= -180.0, phase + 360.0, phase)


def noise_figure_db(s):
    """Noise figure of the passive network at 290 K from a 50 ohm source, 1 / G_available."""
    s22 = np.asarray(s)[..., 1, 1]
    available_gain = np.abs(_s21(s)) ** 2 / (1.0 - np.abs(s22) ** 2)
    return -10.0 * np.log10(available_gain)


def networks(frequency, s, name="state"):
    """scikit-rf Network of each code, for Touchstone files."""
    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="hz")
    return [skrf.Network(frequency=grid, s=s[code], z0=Z0_OHM, name=f"{name}_{code:02d}")
            for code in range(len(s))]
