# ==============================================================================
# wiring.py   drawn heads and wiring fitted to the cascade model
# ==============================================================================
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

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

# terminals of a cell's devices, and where a terminal's wiring goes in the model
CELL_TERMINALS = {"Xra": ("a", "m"), "Xrb": ("m", "b"), "Xr1": ("a", "b", "k"), "Xr4": ("m", "p", "x"),
                  "Xthru.Xm": ("a", "b"), "Xthru.Xk": ("k", "b"), "Xshunt.Xm": ("x", "vag"),
                  "Xcs": ("m", "p"), "Xrf": ("m", "p")}
GENERIC = ("Xra", "Xrb", "Xr1", "Xr4")
SWITCHES = {"Xthru.Xm": "t", "Xthru.Xk": "k", "Xshunt.Xm": "s"}
CELL_KEY = re.compile(r"X(\d)\.(.+):(\w+)")
DUMMY_KEY = re.compile(r"Xdum(\d)\.Xd\.Xm:vag")
IGNORED = ("Xfeed_c:n0", "Xfeed_v:vag")

# A fitted leg under a micro-ohm is left out, because each port of the model
# adds a node to its cell's nodal matrix and a near-short spoils its conditioning.
SMALLEST_OHM = 1e-6
# Where a net's two-point resistances leave a split open (two terminals in
# series), this weak pull towards zero makes the fit split it evenly.
RIDGE = 1e-4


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


class Fit(NamedTuple):
    heads: dict             # device path: ohm of its heads
    wires: dict             # device path: ohm of the wiring in series with it
    wiring: model.Wiring
    error: float            # worst relative error of any two-point resistance

    @property
    def added(self):
        """Ohm in series with each passive, as model.core_from_passives takes it."""
        return {path: self.heads.get(path, 0.0) + self.wires.get(path, 0.0)
                for path in sorted(set(self.heads) | set(self.wires))}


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
def two_point_ohm(net, resistors, values):
    """Sites of one net and the two-point resistance between each pair, by nodal analysis of its wires.

    A site is the terminals that same lines put on one node, as a sorted list of keys.
    """
    parent = {}

    def root(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            key = parent[key]
        return key

    for resistor in resistors:
        first, second = root(resistor.first), root(resistor.second)
        if resistor.kind == "same":
            parent[max(first, second)] = min(first, second)
    groups = {}
    for key in sorted(parent):
        groups.setdefault(root(key), []).append(key)
    sites = sorted(groups.values())
    index = {key: number for number, site in enumerate(sites) for key in site}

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
# Model topology
# ------------------------------------------------------------------------------
def _route(key, net, chain_bits):
    """Parameters from a terminal to its net's first hub, and whether it has a leg of its own.

    A chain node has one hub for the cell before it and one for the cell after,
    with the trunk between; the DC blocks reach the cell's hub through the trunk
    alone. The vag line has a hub per cell in chain order, segment 0 from the
    input-side bank to the first, and the banks have no leg.
    """
    count = len(chain_bits)
    if key == "Xblk_in:n0" or key == f"Xblk_out:n{count}":
        return (("chain", net),), False
    if key == "Xvag1:vag":
        return (("vag", 0),), False
    if key == "Xvag2:vag":
        return tuple(("vag", segment) for segment in range(1, count + 1)), False
    match = CELL_KEY.fullmatch(key) or DUMMY_KEY.fullmatch(key)
    if not match:
        raise ValueError(f"net {net}: the model has no place for {key}")
    position = chain_bits.index(int(match.group(1)))
    if net == "vag":
        return tuple(("vag", segment) for segment in range(1, position + 1)), True
    if re.fullmatch(r"n\d", net) and int(net[1:]) == position and net != "n0":
        return (("chain", net),), True
    return (), True


def _destination(key):
    """Where a terminal's leg goes: ("added", device path) or ("port", (switch, node))."""
    match = DUMMY_KEY.fullmatch(key)
    if match:
        return "port", (f"d{match.group(1)}", "vag")
    bit, device, node = CELL_KEY.fullmatch(key).groups()
    if device in SWITCHES:
        return "port", (f"{SWITCHES[device]}{bit}", node)
    # The series MIM's wiring goes to R4, which it is in series with at RF; the
    # feed's stays on the feed, which carries next to none of the current.
    if device == "Xcs":
        return "added", f"X{bit}.Xr4"
    return "added", f"X{bit}.{device}"


def fit_net(net, sites, resistance, chain_bits=model.CHAIN_BITS):
    """Legs and structural parameters of one net that fit its two-point resistances.

    Returns {parameter: ohm}, with ("leg", site) for a site's own leg, and the
    worst relative error. A site of several terminals counts as one, and its
    leg goes to each of them.
    """
    routes, kept = [], []
    for number, site in enumerate(sites):
        keys = [key for key in site if key not in IGNORED]
        if not keys:
            continue
        found = {_route(key, net, chain_bits) for key in keys}
        if len(found) != 1:
            raise ValueError(f"net {net}: {', '.join(keys)} share a node but not a place in the model")
        hub, leg = found.pop()
        routes.append(set(hub) | ({("leg", number)} if leg else set()))
        kept.append(number)
    parameters = sorted(set().union(*routes), key=str)
    column = {parameter: index for index, parameter in enumerate(parameters)}

    pairs = [(first, second) for first in range(len(kept)) for second in range(first + 1, len(kept))]
    if not pairs:
        return {}, 0.0
    paths = np.zeros((len(pairs), len(parameters)))
    target = np.array([resistance[kept[first], kept[second]] for first, second in pairs])
    for row, (first, second) in enumerate(pairs):
        for parameter in routes[first] ^ routes[second]:
            paths[row, column[parameter]] = 1.0

    ridge = RIDGE / np.median(target)
    system = np.vstack((paths / target[:, None], ridge * np.eye(len(parameters))))
    goal = np.concatenate((np.ones(len(pairs)), np.zeros(len(parameters))))
    ohms, _ = nnls(system, goal)
    error = float(np.max(np.abs(paths @ ohms / target - 1.0)))
    return {parameter: float(ohm) for parameter, ohm in zip(parameters, ohms)}, error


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
def fit_wiring(resistors, rescap, temperature, chain_bits=model.CHAIN_BITS):
    """Heads and wiring by device, the model's Wiring and the worst fit error, at an r+c file and temperature.

    Heads go to their device. The wiring of each net is fitted by non-negative
    least squares on relative error to the model's fixed topology. rf_in and
    rf_out have no wiring in the model, and the feeds' terminals are left out.
    """
    _check_complete(resistors, chain_bits)
    values = values_at(resistors, rescap, temperature)

    heads = {}
    for resistor in resistors:
        if resistor.kind == "head":
            device = resistor.second.split(":")[0]
            heads[device] = heads.get(device, 0.0) + values[resistor.name]
    wires, ports, chain, vag = {}, {}, {}, {}

    error = 0.0
    nets = sorted({resistor.net for resistor in resistors if resistor.kind != "head"} - set(PINS))
    for net in nets:
        members = [resistor for resistor in resistors if resistor.kind != "head" and resistor.net == net]
        sites, resistance = two_point_ohm(net, members, values)
        parameters, net_error = fit_net(net, sites, resistance, chain_bits)
        error = max(error, net_error)
        for (kind, where), ohm in parameters.items():
            if kind == "chain":
                chain[where] = ohm
            elif kind == "vag":
                vag[where] = ohm
            else:
                for key in sites[where]:
                    if key in IGNORED:
                        continue
                    place, name = _destination(key)
                    target = wires if place == "added" else ports
                    target[name] = target.get(name, 0.0) + ohm

    def kept(entries):
        return tuple((*key, ohm) if isinstance(key, tuple) else (key, ohm)
                     for key, ohm in sorted(entries.items()) if ohm >= SMALLEST_OHM)

    wiring = model.Wiring(kept(ports), kept(chain), kept(vag))
    return Fit(dict(sorted(heads.items())), dict(sorted(wires.items())), wiring, error)
