# ==============================================================================
# wiring.py   drawn heads and wiring of the cascade model
# ==============================================================================
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from spanstep import model

RESCAP_NAMES = ("res_typical__cap_typical", "res_high__cap_high", "res_high__cap_low",
                "res_low__cap_high", "res_low__cap_low")
TNOM_C = 27.0
KINDS = ("head", "wire", "same")
PINS = ("rf_in", "rf_out")

# lines of the table
BANNER = re.compile(r"\* \S+\.rnet +\S.*")
COLUMNS = "* name kind net first second rescap ohm tc1 tc2"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIELDS = 9

# terminals of a cell's devices
CELL_TERMINALS = {"Xra": ("a", "m"), "Xrb": ("m", "b"), "Xr1": ("a", "b", "k"), "Xr4": ("m", "p", "x"),
                  "Xthru.Xm": ("a", "b"), "Xthru.Xk": ("k", "b"), "Xshunt.Xm": ("x", "vag"),
                  "Xcs": ("m", "p"), "Xrf": ("m", "p")}
GENERIC = ("Xra", "Xrb", "Xr1", "Xr4")
CELL_KEY = re.compile(r"X(\d)\.(.+):(\w+)")
DUMMY_KEY = re.compile(r"Xdum(\d)\.Xd\.Xm:vag")
# the feeds' terminals, which the model's feeds leave out
IGNORED = ("Xfeed_c:n0", "Xfeed_v:vag")


class Resistor(NamedTuple):
    name: str
    kind: str
    net: str
    first: str
    second: str
    values: dict    # rescap: (ohm at 27 C, tc1, tc2)

    def ohm(self, rescap, temperature):
        ohm, tc1, tc2 = self.values[rescap]
        delta = temperature - TNOM_C
        return ohm * (1.0 + tc1 * delta + tc2 * delta**2)


# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
def terminal_net(key, chain_bits=model.CHAIN_BITS):
    """Chain name of the node that a terminal key ("X4.Xthru.Xm:a") sits on."""
    last = f"n{len(chain_bits)}"
    outer = {"Xblk_in:rf_in": "rf_in", "Xblk_in:n0": "n0", f"Xblk_out:{last}": last, "Xblk_out:rf_out": "rf_out",
             "Xvag1:vag": "vag", "Xvag2:vag": "vag", "Xfeed_c:n0": "n0", "Xfeed_v:vag": "vag",
             "pin:rf_in": "rf_in", "pin:rf_out": "rf_out"}
    if key in outer:
        return outer[key]
    match = DUMMY_KEY.fullmatch(key)
    if match and int(match.group(1)) in chain_bits:
        return "vag"
    match = CELL_KEY.fullmatch(key)
    if match and int(match.group(1)) in chain_bits and match.group(3) in CELL_TERMINALS.get(match.group(2), ()):
        bit = int(match.group(1))
        names = {cell: chain for chain, cell in model.cell_names(chain_bits.index(bit), bit).items()}
        return names[match.group(3)]
    raise ValueError(f"{key} is no terminal of the core")


def generic_head(key):
    """Whether a terminal key is one of a generic resistor's ends."""
    match = CELL_KEY.fullmatch(key)
    return bool(match) and match.group(2) in GENERIC


def table_beside(netlist):
    """The table that spanstep/series.py writes beside an extracted netlist."""
    path = Path(netlist).with_suffix(".rnet")
    if not path.is_file():
        raise ValueError(f"missing file {path}, the heads and wiring of {Path(netlist).name}")
    return path


def check_netlist(resistors, netlist):
    """Fail unless the netlist's heads and wires are the table's at typical and 27 C.

    The sign-off copies the extracted netlist into each run folder, so the
    table reaches a bench by its own path and must be shown to belong to
    that extraction.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ValueError(f"missing file {netlist}")
    drawn = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"R(head|wire)_\S+", fields[0], re.IGNORECASE):
            if len(fields) != 4 or not NUMBER.fullmatch(fields[3]):
                raise ValueError(f"{netlist}: garbled resistor line {line.strip()!r}")
            drawn[fields[0].lower()] = float(fields[3])
    table = {resistor.name.lower(): resistor.ohm(RESCAP_NAMES[0], TNOM_C)
             for resistor in resistors if resistor.kind != "same"}
    for name in sorted(set(drawn) | set(table)):
        if name not in drawn or name not in table:
            raise ValueError(f"{name} is in {'the table' if name in table else netlist.name} alone")
        if not math.isclose(drawn[name], table[name], rel_tol=1e-5):
            raise ValueError(f"{name} reads {drawn[name]:g} ohm in {netlist.name} and {table[name]:g} in the table")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def _checked(where, name, kind, net, first, second, numbers, chain_bits):
    ohm, tc1, tc2 = numbers
    if kind == "head":
        if not generic_head(second) or first != f"{second}@body":
            raise ValueError(f"{where}: head from {first} to {second} is no generic resistor's")
        device, node = second.split(":")
        if name != f"Rhead_{device.replace('.', '_')}_{node}":
            raise ValueError(f"{where}: head {name} does not name {second}")
        ends = [second]
    else:
        prefix = "Rwire" if kind == "wire" else "Rsame"
        if not re.fullmatch(rf"{prefix}_{re.escape(net)}_\d+", name):
            raise ValueError(f"{where}: {kind} {name} is not named {prefix}_{net}_<number>")
        if first == second:
            raise ValueError(f"{where}: {name} joins {first} to itself")
        ends = [first, second]
    for key in ends:
        if terminal_net(key, chain_bits) != net:
            raise ValueError(f"{where}: {key} is on {terminal_net(key, chain_bits)}, not {net}")
    if kind == "same" and numbers != (0.0, 0.0, 0.0):
        raise ValueError(f"{where}: {name} joins one node but reads {ohm:g} ohm")
    if kind != "same" and not ohm > 0.0:
        raise ValueError(f"{where}: {name} reads {ohm:g} ohm")


def read_table(path, chain_bits=model.CHAIN_BITS):
    """Heads, wires and joins of the table that spanstep/series.py writes, as Resistors."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    try:
        lines = path.read_text(encoding="ascii", errors="strict").splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not ASCII text") from None
    if len(lines) < 2 or not BANNER.fullmatch(lines[0]) or lines[1] != COLUMNS:
        raise ValueError(f"{path}: banner and column lines are not those of spanstep/series.py")

    found = {}
    for number, line in enumerate(lines[2:], 3):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != FIELDS:
            raise ValueError(f"{where}: {len(fields)} fields, {FIELDS} expected")
        name, kind, net, first, second, rescap, *texts = fields
        if kind not in KINDS:
            raise ValueError(f"{where}: unknown kind {kind!r}")
        if rescap not in RESCAP_NAMES:
            raise ValueError(f"{where}: unknown r+c file {rescap!r}")
        if not all(NUMBER.fullmatch(text) for text in texts):
            raise ValueError(f"{where}: garbled line {line.strip()!r}")
        numbers = tuple(float(text) for text in texts)
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"{where}: a value is out of range")
        _checked(where, name, kind, net, first, second, numbers, chain_bits)

        resistor = found.setdefault(name, Resistor(name, kind, net, first, second, {}))
        if resistor[:5] != (name, kind, net, first, second):
            raise ValueError(f"{where}: {name} differs from its first line")
        if rescap in resistor.values:
            raise ValueError(f"{where}: {name} at {rescap} twice")
        resistor.values[rescap] = numbers

    if not found:
        raise ValueError(f"{path}: no resistors")
    for resistor in found.values():
        missing = [rescap for rescap in RESCAP_NAMES if rescap not in resistor.values]
        if missing:
            raise ValueError(f"{path}: {resistor.name} has no line at {', '.join(missing)}")
    return tuple(found.values())


def values_at(resistors, rescap, temperature):
    """Ohm of every resistor by name at an r+c file and a temperature in C."""
    if rescap not in RESCAP_NAMES:
        raise ValueError(f"unknown r+c file {rescap!r}")
    values = {}
    for resistor in resistors:
        ohm = resistor.ohm(rescap, temperature)
        if resistor.kind != "same" and not ohm > 0.0:
            raise ValueError(f"{resistor.name} reads {ohm:g} ohm at {rescap}, {temperature:g} C")
        values[resistor.name] = ohm
    return values


# ------------------------------------------------------------------------------
# Two-point resistance of one net
# ------------------------------------------------------------------------------
class Nodes:
    """Terminal keys joined into nodes."""

    def __init__(self):
        self.parent = {}

    def root(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def sites(self):
        """The keys of each node, each node and the nodes sorted."""
        groups = {}
        for key in sorted(self.parent):
            groups.setdefault(self.root(key), []).append(key)
        sites = sorted(groups.values())
        return sites, {key: number for number, site in enumerate(sites) for key in site}


def two_point_ohm(net, resistors, values):
    """Sites of one net and the two-point resistance between each pair, by nodal analysis of its wires.

    A site is the terminals that same lines put on one node, as a sorted list of keys.
    """
    nodes = Nodes()
    for resistor in resistors:
        nodes.root(resistor.first)
        nodes.root(resistor.second)
        if resistor.kind == "same":
            nodes.join(resistor.first, resistor.second)
    sites, index = nodes.sites()

    count = len(sites)
    laplacian = np.zeros((count, count))
    neighbours = [set() for _ in sites]
    for resistor in resistors:
        if resistor.kind != "wire":
            continue
        first, second = index[resistor.first], index[resistor.second]
        if first == second:
            continue
        conductance = 1.0 / values[resistor.name]
        laplacian[first, first] += conductance
        laplacian[second, second] += conductance
        laplacian[first, second] -= conductance
        laplacian[second, first] -= conductance
        neighbours[first].add(second)
        neighbours[second].add(first)

    # every site reached from the first
    reached, front = {0}, [0]
    while front:
        front = [other for site in front for other in neighbours[site] if other not in reached]
        reached.update(front)
    if len(reached) != count:
        apart = sorted(set(range(count)) - reached)
        raise ValueError(f"net {net}: {sites[apart[0]][0]} is joined to none of {sites[0][0]}'s wiring")

    # inverse with the first site grounded
    impedance = np.zeros((count, count))
    if count > 1:
        impedance[1:, 1:] = np.linalg.inv(laplacian[1:, 1:])
    diagonal = np.diag(impedance)
    return sites, diagonal[:, None] + diagonal[None, :] - 2.0 * impedance


# ------------------------------------------------------------------------------
# Terminals of the model
# ------------------------------------------------------------------------------
def required_terminals(chain_bits, tracked, capped):
    """Terminals that the model needs in the table, and the generic ends that need a head."""
    needed = {"Xblk_in:n0", f"Xblk_out:n{len(chain_bits)}", "Xvag1:vag", "Xvag2:vag"}
    heads = set()
    for bit in chain_bits:
        bridge = "k" if bit in tracked else "b"
        shunt = "p" if bit in capped else "m"
        ends = ("Xra:a", "Xra:m", "Xrb:m", "Xrb:b", "Xr1:a", f"Xr1:{bridge}", f"Xr4:{shunt}", "Xr4:x")
        heads |= {f"X{bit}.{end}" for end in ends}
        switches = ("Xthru.Xm:a", "Xthru.Xm:b", "Xshunt.Xm:x", "Xshunt.Xm:vag")
        switches += ("Xthru.Xk:k", "Xthru.Xk:b") if bit in tracked else ()
        switches += ("Xcs:m", "Xcs:p") if bit in capped else ()
        needed |= {f"X{bit}.{end}" for end in switches} | {f"Xdum{bit}.Xd.Xm:vag"}
    return needed | heads, heads


def _check_complete(resistors, chain_bits):
    """Fail on a table that misses a terminal or head of the model, or holds one it has no place for."""
    keys = {key for resistor in resistors if resistor.kind != "head" for key in (resistor.first, resistor.second)}
    tracked = {bit for bit in chain_bits if f"X{bit}.Xthru.Xk:k" in keys or f"X{bit}.Xthru.Xk:b" in keys}
    capped = {bit for bit in chain_bits if f"X{bit}.Xcs:m" in keys or f"X{bit}.Xcs:p" in keys}
    needed, heads = required_terminals(chain_bits, tracked, capped)
    optional = set(IGNORED) | {f"X{bit}.Xrf:{node}" for bit in capped for node in ("m", "p")}
    missing = sorted(needed - keys)
    if missing:
        raise ValueError(f"the table joins no wiring to {', '.join(missing)}")
    unknown = sorted(key for key in keys - needed - optional if terminal_net(key, chain_bits) not in PINS)
    if unknown:
        raise ValueError(f"the model has no place for the wiring of {', '.join(unknown)}")
    found = {resistor.second for resistor in resistors if resistor.kind == "head"}
    if found != heads:
        raise ValueError(f"no head on {', '.join(sorted(heads - found))}" if heads - found else
                         f"the model has no place for the heads of {', '.join(sorted(found - heads))}")


# ------------------------------------------------------------------------------
# Heads and wiring for the model
# ------------------------------------------------------------------------------
def nearest(resistance):
    """Place of the node whose two-point resistances to all others sum least, the first of a tie."""
    total = resistance.sum(axis=1)
    return int(np.flatnonzero(total <= total.min() * (1.0 + 1e-9))[0])


def mesh_at(resistors, rescap, temperature, chain_bits=model.CHAIN_BITS):
    """Heads by device and the drawn wiring as a model.Mesh, at an r+c file and temperature.

    A tracking device's b joins its through switch's b, as in the switch
    bench. Each net's capacitance sits on its terminal nearest to all the
    others at typical and 27 C, where the extracted netlist keeps it.
    """
    _check_complete(resistors, chain_bits)
    values = values_at(resistors, rescap, temperature)
    typical = values_at(resistors, RESCAP_NAMES[0], TNOM_C)
    heads = {}
    for resistor in resistors:
        if resistor.kind == "head":
            device = resistor.second.split(":")[0]
            heads[device] = heads.get(device, 0.0) + values[resistor.name]

    # one node for the terminals of each same line and each tracked switch's b;
    # the pins' nets lie outside the core that the mesh stands for
    nodes = Nodes()
    wires = [resistor for resistor in resistors if resistor.kind != "head" and resistor.net not in PINS]
    for resistor in wires:
        nodes.root(resistor.first)
        nodes.root(resistor.second)
        if resistor.kind == "same":
            nodes.join(resistor.first, resistor.second)
    for key in list(nodes.parent):
        if re.fullmatch(r"X\d\.Xthru\.Xk:b", key):
            nodes.join(key, key.replace(".Xk:b", ".Xm:b"))
    sites, index = nodes.sites()
    sites = [tuple(site) for site in sites]
    elements = tuple((index[resistor.first], index[resistor.second], values[resistor.name]) for resistor in wires
                     if resistor.kind == "wire" and index[resistor.first] != index[resistor.second])

    centres = []
    for net in sorted({resistor.net for resistor in wires}):
        members = [resistor for resistor in wires if resistor.net == net]
        own, resistance = two_point_ohm(net, members, typical)
        centres.append((net, index[own[nearest(resistance)][0]]))
    return dict(sorted(heads.items())), model.Mesh(tuple(sites), elements, tuple(centres))
