# ==============================================================================
# series.py   drawn series resistance inserted into the extracted core
# ==============================================================================
import re
import sys
from pathlib import Path
from typing import NamedTuple

from spanstep import merge, parasitics
from spanstep.model import CHAIN_BITS

THRESHOLD = 0.1     # ohm, a wire at or below it is left out; every head goes in
INNER     = parasitics.INNER


class Branch(NamedTuple):
    kind: str       # head or wire
    device: str     # schematic path, or chain or vag
    node: str
    ohm: float


# ------------------------------------------------------------------------------
# Series file written by layout/core.py
# ------------------------------------------------------------------------------
def read_series(path):
    """Branches of a series file by (kind, device, node)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    lines = path.read_text().splitlines()
    branches = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 4 or fields[0] not in ("head", "wire"):
            raise ValueError(f"{where}: garbled line '{line}'")
        kind, device, node, text = fields
        try:
            ohm = float(text)
        except ValueError:
            raise ValueError(f"{where}: {text!r} is not a resistance") from None
        if not ohm >= 0.0 or ohm == float("inf"):
            raise ValueError(f"{where}: resistance {text}")
        if (kind, device, node) in branches:
            raise ValueError(f"{where}: {kind} {device} {node} given twice")
        branches[kind, device, node] = Branch(kind, device, node, ohm)
    if not branches:
        raise ValueError(f"{path}: no branches")
    return branches


# ------------------------------------------------------------------------------
# Schematic devices of the extraction
# ------------------------------------------------------------------------------
def schematic_devices(names, chain_bits):
    """Device path and {net: node} of each generic resistor by its pair of nets, and of each switch."""
    resistors, switches = {}, {}
    for position, bit in enumerate(chain_bits):
        first, second = names[f"n{position}"], names[f"n{position + 1}"]
        middle, x = names[f"m{bit}"], names[f"x{bit}"]
        bridge = ("k", names[f"k{bit}"]) if f"k{bit}" in names else ("b", second)
        shunt = ("p", names[f"p{bit}"]) if f"p{bit}" in names else ("m", middle)
        cell = {"Xra": {first: "a", middle: "m"}, "Xrb": {middle: "m", second: "b"},
                "Xr1": {first: "a", bridge[1]: bridge[0]}, "Xr4": {shunt[1]: shunt[0], x: "x"}}
        for device, nodes in cell.items():
            resistors[frozenset(nodes)] = (f"X{bit}.{device}", nodes)
        switches[f"t{bit}", "gate"] = (f"X{bit}.Xthru.Xm", {first: "a", second: "b"})
        if f"k{bit}" in names:
            switches[f"t{bit}", "gatek"] = (f"X{bit}.Xthru.Xk", {names[f"k{bit}"]: "k", second: "b"})
        switches[f"s{bit}", "gate"] = (f"X{bit}.Xshunt.Xm", {x: "x", names["vag"]: "vag"})
        switches[f"d{bit}", "gate"] = (f"Xdum{bit}.Xd.Xm", {names["vag"]: "vag"})
    if len(resistors) != 4 * len(chain_bits):
        raise ValueError("two generic resistors of the chain share their nets")
    return resistors, switches


def position_of(device, chain_bits):
    match = re.match(r"X(?:dum)?(\d)\.", device)
    return chain_bits.index(int(match.group(1)))


# ------------------------------------------------------------------------------
# Insertion
# ------------------------------------------------------------------------------
def insert(extracted, series_path, chain_bits=CHAIN_BITS):
    """Extracted netlist text with every head and every wire above THRESHOLD as a plain resistor.

    A device terminal moves to an inner node, joined to its net through its
    head and wire. A tracking device's b joins its through switch's b behind
    that switch's wire, which holds their shared source bus. A chain node with
    a trunk is split: the cell before it (and the input DC block with the
    chain feed at n0) keeps the extracted net and its capacitors, the cell
    after it (and the output DC block at n5) moves to the new net. vag is
    split the same way at every cell's shunt tap, with the first vag
    capacitor and the vag feed on the extracted net.
    """
    branches = read_series(series_path)
    extraction = parasitics.read(extracted)
    if extraction.series:
        raise ValueError(f"{extracted} already holds series resistors")
    names = parasitics.chain_nodes(extraction.resistors, extraction.mims, chain_bits)
    inner, _ = parasitics.switch_nets(extraction, names, chain_bits)
    resistors, switches = schematic_devices(names, chain_bits)
    used = set()
    added = []

    def branch(kind, device, node):
        key = (kind, device, node)
        if key not in branches:
            raise ValueError(f"{series_path}: no {kind} for {device} at {node}")
        used.add(key)
        return branches[key].ohm

    # chain trunks and vag segments
    cells = len(chain_bits)
    chain_side = {}
    for number in range(cells + 1):
        net = names[f"n{number}"]
        ohm = branch("wire", "chain", f"n{number}")
        chain_side[number] = net
        if ohm > THRESHOLD:
            chain_side[number] = f"{INNER}n{number}"
            added.append(f"Rwire_chain_n{number} {net} {chain_side[number]} {ohm:.6g}")
    stops = [names["vag"]] + [f"{INNER}vag_cell{position}" for position in range(cells)] + [f"{INNER}vag_end"]
    for number in range(cells + 1):
        ohm = branch("wire", "vag", str(number))
        if ohm > THRESHOLD:
            added.append(f"Rwire_vag_{number} {stops[number]} {stops[number + 1]} {ohm:.6g}")
        else:
            # a short segment joins the next stop to this one
            stops[number + 1:] = [stops[number] if stop == stops[number + 1] else stop for stop in stops[number + 1:]]

    def outer_net(net, node, position):
        if node == "vag":
            return stops[position + 1]
        if net == names[f"n{position}"]:
            return chain_side[position]
        return net

    def terminal(device, node, net, head):
        position = position_of(device, chain_bits)
        label = f"{device.replace('.', '_')}_{node}"
        target = outer_net(net, node, position)
        # a tracking device shares its through switch's source bus
        if device.endswith(".Xthru.Xk") and node == "b":
            through = device.replace(".Xk", ".Xm")
            if branch("wire", through, "b") > THRESHOLD:
                target = f"{INNER}{through.replace('.', '_')}_b_w"
        ohm = branch("wire", device, node)
        if ohm > THRESHOLD:
            wired = f"{INNER}{label}_w"
            added.append(f"Rwire_{label} {wired} {target} {ohm:.6g}")
            target = wired
        if head:
            headed = f"{INNER}{label}_h"
            added.append(f"Rhead_{label} {headed} {target} {branch('head', device, node):.6g}")
            target = headed
        return target

    lines, vag_banks, found = [], 0, set()
    inside = False
    for line in merge.logical_lines(Path(extracted).read_text()):
        tokens = line.split("**")[0].split()
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            if not inside:
                raise ValueError(f"{extracted}: .ends outside a subcircuit")
            lines += added
            inside = False
        elif inside and word.startswith("x") and "sky130_fd_pr__res_generic_po" in tokens:
            device, nodes = resistors.get(frozenset(tokens[1:3]), (None, None))
            if device is None or device in found or len(set(tokens[1:3])) != 2:
                raise ValueError(f"{extracted}: generic resistor {tokens[0]} on {tokens[1]}, {tokens[2]} is none of the chain's")
            found.add(device)
            for place in (1, 2):
                tokens[place] = terminal(device, nodes[tokens[place]], tokens[place], True)
            line = " ".join(tokens)
        elif inside and word.startswith("x") and any("nfet" in token for token in tokens[5:6]):
            device, nodes = switches.get(inner.get(tokens[2]), (None, None))
            ends = {tokens[1], tokens[3]}
            if device is None or device in found or ends - set(nodes):
                raise ValueError(f"{extracted}: transistor {tokens[0]} on {tokens[1]}, {tokens[3]} is no switch of the chain")
            found.add(device)
            moved = {net: terminal(device, nodes[net], net, False) for net in sorted(ends)}
            tokens[1], tokens[3] = moved[tokens[1]], moved[tokens[3]]
            line = " ".join(tokens)
        elif inside and word.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in tokens:
            if "rf_out" in tokens[1:3] and names[f"n{cells}"] in tokens[1:3]:
                tokens[1:3] = [chain_side[cells] if net == names[f"n{cells}"] else net for net in tokens[1:3]]
            elif names["vag"] in tokens[1:3] and any(net.lower() == "vss" for net in tokens[1:3]):
                # the two vag capacitors are alike, the second stands at the far end
                vag_banks += 1
                if vag_banks == 2:
                    tokens[1:3] = [stops[-1] if net == names["vag"] else net for net in tokens[1:3]]
            line = " ".join(tokens)
        lines.append(line)

    expected = {device for device, _ in resistors.values()} | {device for device, _ in switches.values()}
    missing = sorted(expected - found)
    if missing:
        raise ValueError(f"{extracted}: no device found for {', '.join(missing)}")
    if vag_banks != 2:
        raise ValueError(f"{extracted}: {vag_banks} vag capacitors, 2 expected")
    unknown = sorted(" ".join(key) for key in set(branches) - used)
    if unknown:
        raise ValueError(f"{series_path}: no such device terminal in {extracted}: {', '.join(unknown)}")
    title = f"* Generated by spanstep/series.py from {extracted} and {series_path}; do not edit"
    return "\n".join([title] + lines) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python -m spanstep.series EXTRACTED SERIES OUTPUT")
    extracted, series_path, output = sys.argv[1:]
    text = insert(extracted, series_path)
    Path(output).write_text(text)


if __name__ == "__main__":
    main()
