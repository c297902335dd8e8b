# ==============================================================================
# parasitics.py   chain capacitance read back from the extracted core
# ==============================================================================
import re
from pathlib import Path
from typing import NamedTuple

from spanstep import merge, netlist, post

# nets that are AC ground for the chain: supplies, bias and the driven gate lines
GATE_LINES = {f"{line}{bit}": bit for line in ("gt", "gs") for bit in range(5)}
# every arm is drawn as z0 = 50 ohm at the design sheet of 48.2 ohm/sq, and no
# other generic resistor comes within 1% of it
ARM_OHM = 50.0
DESIGN_SHEET_OHM = 48.2
AC_GROUNDS = {"vss", "vddh", "vbias", "vwell"} | set(GATE_LINES)

# inner nodes of the series resistors that spanstep/series.py inserts
INNER = "sr_"


class Extraction(NamedTuple):
    capacitors: list    # (net, net, farad)
    resistors: list     # generic poly (net, net, w, l)
    mims: list          # (net, net)
    transistors: list   # (drain, gate, source, body)
    feeds: list         # high and extra-high poly (net, net)
    series: list        # plain resistors (name, net, net, ohm), nets as written


def read(path):
    """Capacitors, resistors, MIMs and transistors of a flat extracted subcircuit.

    A net that a plain series resistor joins to another is read as the net it
    came from, so the devices sit on the extraction's own nets.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    capacitors, resistors, mims, transistors, feeds, series = [], [], [], [], [], []
    inside = False
    for number, line in enumerate(merge.logical_lines(path.read_text()), 1):
        # Magic marks a capacitor on an undriven net with a trailing comment
        fields = line.split("**")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: capacitor with {len(fields)} fields")
            capacitors.append((fields[1], fields[2], post.parse_number(fields[3], f"{path}:{number}")))
        elif inside and word.startswith("r"):
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: resistor with {len(fields)} fields")
            series.append((fields[0], fields[1], fields[2], post.parse_number(fields[3], f"{path}:{number}")))
        elif inside and word.startswith("x") and "sky130_fd_pr__res_generic_po" in fields:
            _, params = netlist.split_parameters(fields[3:])
            size = tuple(netlist.value(params[key], {}) for key in ("w", "l"))
            resistors.append((fields[1], fields[2], *size))
        elif inside and word.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in fields:
            mims.append((fields[1], fields[2]))
        elif inside and word.startswith("x") and any("nfet" in field for field in fields[5:6]):
            transistors.append(tuple(fields[1:5]))
        elif inside and word.startswith("x") and any(field.startswith("sky130_fd_pr__res_") for field in fields[3:5]):
            feeds.append((fields[1], fields[2]))
    if not capacitors or not resistors:
        raise ValueError(f"{path}: no capacitors or no poly resistors found")
    origin = origins(series, path)

    def nets(items, count):
        return [tuple(origin.get(net, net) for net in item[:count]) + tuple(item[count:]) for item in items]

    return Extraction(nets(capacitors, 2), nets(resistors, 2), nets(mims, 2), nets(transistors, 4), nets(feeds, 2),
                      series)


def origins(series, where):
    """Net of the extraction for every inner node of the series resistors.

    Each group of nets joined by series resistors holds exactly one net that
    is not an inner node.
    """
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for _, first, second, _ in series:
        parent[root(first)] = root(second)
    groups = {}
    for net in parent:
        groups.setdefault(root(net), []).append(net)
    origin = {}
    for members in groups.values():
        outer = [net for net in members if not net.startswith(INNER)]
        if len(outer) != 1:
            raise ValueError(f"{where}: series resistors join {len(outer)} extracted nets ({', '.join(sorted(members))})")
        origin.update({net: outer[0] for net in members})
    return origin


def has_capacitors(path):
    """Whether a netlist holds capacitor lines inside a subcircuit, as an extracted core does."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    inside = False
    for line in merge.logical_lines(path.read_text()):
        word = (line.split() or [""])[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            return True
    return False


def chain_nodes(resistors, mims, chain_bits):
    """Extracted net of every named node of the core.

    The chain nodes n0 to n5 and each cell's middle node m<bit> come from a
    walk that starts at the net that the input DC block joins to rf_in and
    crosses each cell through its two arms, which are the generic resistors
    drawn at 50 ohm. Each cell's
    bridge leaves its first chain node for the second, or for k<bit> where a
    tracking device closes it. Its shunt resistor leaves m<bit>, or p<bit> past
    a series MIM, for x<bit> at the shunt switch. vag is the net that MIMs join
    to vss.
    """
    def arm(w, l):
        return abs(DESIGN_SHEET_OHM * l / w - ARM_OHM) < 0.01 * ARM_OHM

    arms = [(a, b) for a, b, w, l in resistors if arm(w, l)]
    others = [(a, b) for a, b, w, l in resistors if not arm(w, l)]
    if len(arms) != 2 * len(chain_bits):
        raise ValueError(f"{len(arms)} arms found, {2 * len(chain_bits)} expected")
    start = [a if b == "rf_in" else b for a, b in mims if "rf_in" in (a, b)]
    end = [a if b == "rf_out" else b for a, b in mims if "rf_out" in (a, b)]
    if len(start) != 1 or len(end) != 1:
        raise ValueError("no single DC block at rf_in and at rf_out")

    names = {"n0": start[0]}
    here = start[0]
    for position, bit in enumerate(chain_bits):
        middle = [b if a == here else a for a, b in arms if here in (a, b)]
        middle = [net for net in middle if net not in names.values()]
        if len(middle) != 1:
            raise ValueError(f"cell X{bit}: {len(middle)} arms leave {here}")
        names[f"m{bit}"] = middle[0]
        onward = [b if a == middle[0] else a for a, b in arms if middle[0] in (a, b)]
        onward = [net for net in onward if net != here]
        if len(onward) != 1:
            raise ValueError(f"cell X{bit}: the middle node has {len(onward) + 1} arms")
        here = onward[0]
        names[f"n{position + 1}"] = here
    if here != end[0]:
        raise ValueError("the walk along the arms does not end at the output DC block")
    names["rf_in"], names["rf_out"] = "rf_in", "rf_out"

    def leaving(net, pairs, label):
        found = [b if a == net else a for a, b in pairs if net in (a, b)]
        found = [other for other in found if other not in names.values() or other == names.get(label)]
        if len(found) != 1:
            raise ValueError(f"{len(found)} {label} branches leave {net}, 1 expected")
        return found[0]

    chain = {names[f"n{number}"] for number in range(len(chain_bits) + 1)}
    for position, bit in enumerate(chain_bits):
        first, second = names[f"n{position}"], names[f"n{position + 1}"]
        bridges = [b if a == first else a for a, b in others if first in (a, b)]
        bridges = [net for net in bridges if net == second or net not in chain | set(names.values())]
        if len(bridges) != 1:
            raise ValueError(f"cell X{bit}: {len(bridges)} bridges leave {first}")
        if bridges[0] != second:
            names[f"k{bit}"] = bridges[0]
        middle = names[f"m{bit}"]
        series = [b if a == middle else a for a, b in mims if middle in (a, b)]
        if len(series) > 1:
            raise ValueError(f"cell X{bit}: {len(series)} MIMs at its middle node")
        if series:
            names[f"p{bit}"] = series[0]
        names[f"x{bit}"] = leaving(names.get(f"p{bit}", middle), others, f"x{bit}")

    bank = {a if b.lower() == "vss" else b for a, b in mims if "vss" in (a.lower(), b.lower())}
    if len(bank) != 1:
        raise ValueError(f"{len(bank)} nets joined to vss by MIMs, vag alone expected")
    names["vag"] = bank.pop()
    return names


def chain_capacitance(path, chain_bits):
    """(node, node or None, farad) of every capacitance among the named nodes and to AC ground."""
    extraction = read(path)
    capacitors = extraction.capacitors
    names = chain_nodes(extraction.resistors, extraction.mims, chain_bits)
    node = {net: name for name, net in names.items()}
    total = {}
    for first, second, value in capacitors:
        ends = []
        for net in (first, second):
            ends.append(node.get(net, None if net.lower() in AC_GROUNDS else False))
        if False in ends or ends == [None, None]:
            continue
        if None in ends:
            key = (ends[0] or ends[1], None)
        else:
            key = tuple(sorted(ends))
        total[key] = total.get(key, 0.0) + value
    return [(first, second, value) for (first, second), value in sorted(total.items(), key=str)]


# ------------------------------------------------------------------------------
# Wiring at the switches' inner nodes
# ------------------------------------------------------------------------------
# instance of each switch in the switch bench, and the bench's node at each port
SWITCH_INSTANCES = {**{f"t{bit}": f"xt{bit}" for bit in range(5)}, **{f"s{bit}": f"xs{bit}" for bit in range(5)},
                    **{f"d{bit}": f"xd{bit}.xd" for bit in range(5)}}
DNWELL = "xwell.dnwell"


def switch_nets(extraction, names, chain_bits):
    """Switch and inner node (gate, gatek, pwell, dnwell) of each such net, and each switch's ports.

    The ports are given as the switch bench names them. A deep n-well is a net
    fed from vddh, other than a tracking device's gate, and belongs to the
    p-well to which it holds the most capacitance.
    """
    line_of = {}
    for first, second in extraction.feeds:
        for net, other in ((first, second), (second, first)):
            if other.lower() in GATE_LINES:
                line_of[net] = other.lower()
    inner, ports = {}, {}
    for drain, gate, source, body in extraction.transistors:
        ends = {drain, source}
        found = None
        for position, bit in enumerate(chain_bits):
            first, second = names[f"n{position}"], names[f"n{position + 1}"]
            if ends == {first, second}:
                found = (f"t{bit}", "gate")
                ports[f"t{bit}"] = {first: f"d_t{bit}", second: f"s_t{bit}"}
                if f"k{bit}" in names:
                    ports[f"t{bit}"][names[f"k{bit}"]] = f"k_t{bit}"
            elif f"k{bit}" in names and ends == {names[f"k{bit}"], second}:
                found = (f"t{bit}", "gatek")
            elif ends == {names[f"x{bit}"], names["vag"]}:
                found = (f"s{bit}", "gate")
                ports[f"s{bit}"] = {names[f"x{bit}"]: f"d_s{bit}", names["vag"]: f"s_s{bit}"}
        if found is None and ends == {names["vag"]} and gate in line_of:
            bit = GATE_LINES[line_of[gate]]
            found = (f"d{bit}", "gate")
            ports[f"d{bit}"] = {names["vag"]: f"n_d{bit}"}
        if found is None:
            raise ValueError(f"transistor on {drain}, {gate}, {source} belongs to no switch")
        inner[gate] = found
        inner[body] = (found[0], "pwell")

    wells = {net: switch for net, (switch, kind) in inner.items() if kind == "pwell"}
    fed = {other for first, second in extraction.feeds for net, other in ((first, second), (second, first))
           if net.lower() == "vddh" and other not in inner}
    largest = {}
    for first, second, farad in extraction.capacitors:
        for net, other in ((first, second), (second, first)):
            if net in fed and other in wells and farad > largest.get(net, (0.0, None))[0]:
                largest[net] = (farad, wells[other])
    for net, (_, switch) in largest.items():
        inner[net] = (switch, "dnwell")
    missing = sorted({f"{kind}{bit}" for kind in "tsd" for bit in chain_bits} - set(ports))
    if missing:
        raise ValueError(f"no transistor found for switch {', '.join(missing)}")
    return inner, ports


def switch_wiring(path, chain_bits):
    """(node, node or None, farad) on the switch bench's nodes for the wiring at each switch's inner nodes.

    Wiring between an inner node and its own switch's ports or inner nodes is
    placed there, and wiring to any other net is taken to ground (at both
    ends where it joins two switches). The p-well over its deep n-well and the
    deep n-well over the substrate are left out, because the switch bench
    draws both wells itself.
    """
    extraction = read(path)
    names = chain_nodes(extraction.resistors, extraction.mims, chain_bits)
    inner, ports = switch_nets(extraction, names, chain_bits)

    def bench_node(switch, net):
        if net in inner and inner[net][0] == switch:
            kind = inner[net][1]
            return f"{SWITCH_INSTANCES[switch]}.{DNWELL if kind == 'dnwell' else kind}"
        return ports[switch].get(net)

    total = {}
    for first, second, farad in extraction.capacitors:
        owners = {inner[net][0] for net in (first, second) if net in inner}
        kinds = {inner[net][1] for net in (first, second) if net in inner and len(owners) == 1}
        if not owners or kinds == {"pwell", "dnwell"}:
            continue
        if any(net not in inner and net.lower() == "vss" for net in (first, second)) and "dnwell" in kinds:
            continue
        for switch in sorted(owners):
            ends = [bench_node(switch, net) for net in (first, second)]
            if ends[0] is None and ends[1] is None:
                continue
            key = tuple(sorted(ends, key=lambda end: (end is None, end or "")))
            total[key] = total.get(key, 0.0) + farad
    return [(first, second, farad) for (first, second), farad in sorted(total.items(), key=str)]
