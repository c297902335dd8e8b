# ==============================================================================
# series.py   heads and wiring of the RF path in the extracted core
# ==============================================================================
import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import klayout.db as db
import numpy as np

from spanstep import merge, parasitics, rnet, wiring
from spanstep.drawing import Drawing
from spanstep.model import CHAIN_BITS
from spanstep.rnet import TNOM_C

RESCAP_FOLDER = "sky130A/libs.tech/combined/rescap"
RESISTOR_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
RESCAP_FILES = wiring.RESCAP_NAMES
TYPICAL = RESCAP_FILES[0]
# the temperature coefficients are fitted exactly through these, in C
TEMPERATURES = (-40.0, 27.0, 85.0)
INNER = parasitics.INNER
PINS = wiring.PINS
# couplings of a reduced net below this share of its largest are left out
SMALLEST_COUPLING = 1e-6
# plate ports stay this far inside the MIM, where met4 or met3 surely covers them
PLATE_MARGIN_UM = 0.05
WIRING_CONDUCTORS = ("sd", "li", "met1", "met2", "met3", "met4")


@dataclass
class Terminal:
    key: str        # <device path>:<node>
    net: str        # named node of the chain
    ports: list     # (conductor, Polygon)


@dataclass
class Resistor:
    name: str
    kind: str       # head or wire
    net: str
    first: str
    second: str
    values: dict    # rescap: (ohm at 27 C, tc1, tc2)


def node_name(key):
    return INNER + re.sub(r"[^A-Za-z0-9]", "_", key)


# ------------------------------------------------------------------------------
# Device terminals of the drawing
# ------------------------------------------------------------------------------
def mim_path(symbolic, names, chain_bits):
    """Schematic path of a MIM from the named nodes of its plates."""
    if symbolic == {"rf_in", "n0"}:
        return "Xblk_in"
    if symbolic == {f"n{len(chain_bits)}", "rf_out"}:
        return "Xblk_out"
    if symbolic == {"vag", None}:
        return "Xvag"
    for bit in chain_bits:
        if symbolic == {f"m{bit}", f"p{bit}"}:
            return f"X{bit}.Xcs"
    raise ValueError(f"MIM on {sorted(map(str, symbolic))} is none of the core's")


def feed_path(symbolic, chain_bits):
    if symbolic == {"vbias", "n0"}:
        return "Xfeed_c"
    if symbolic == {"vbias", "vag"}:
        return "Xfeed_v"
    for bit in chain_bits:
        if symbolic == {f"m{bit}", f"p{bit}"}:
            return f"X{bit}.Xrf"
    raise ValueError(f"high-poly resistor on {sorted(map(str, symbolic))} is none of the core's feeds")


def drawing_terminals(drawing, chain_bits=CHAIN_BITS):
    """Terminals of every RF net of the drawing, and the generic heads as (terminal, Head)."""
    extraction = drawing.extraction()
    names = parasitics.chain_nodes(extraction.resistors, extraction.mims, chain_bits)
    inner, _ = parasitics.switch_nets(extraction, names, chain_bits)
    resistors, switches = schematic_devices(names, chain_bits)
    symbol = {net: name for name, net in names.items()}
    symbol.update({net: net for net in ("vbias", "vss")})
    dbu = drawing.dbu
    shrink = round(PLATE_MARGIN_UM / dbu)
    terminals, heads = {}, []

    def add(key, net, port):
        terminal = terminals.setdefault(key, Terminal(key, net, []))
        if terminal.net != net:
            raise ValueError(f"terminal {key} on two nets")
        terminal.ports.append(port)

    # poly resistors: generic heads and the high-poly feeds on the chain
    for resistor in drawing.resistors:
        nets = [head.net for head in resistor.heads]
        if resistor.generic:
            path, nodes = resistors.get(frozenset(nets), (None, None))
            if path is None:
                raise ValueError(f"generic resistor at {resistor.body.bbox()} is none of the chain's")
            for head in resistor.heads:
                key = f"{path}:{nodes[head.net]}"
                add(key, symbol[head.net], ("li", db.Polygon(head.cuts.bbox())))
                heads.append((key, head))
        elif any(net in symbol and symbol[net] not in ("vbias", "vss") for net in nets):
            path = feed_path({symbol.get(net) for net in nets}, chain_bits)
            for head in resistor.heads:
                if symbol.get(head.net) in (None, "vbias", "vss"):
                    continue
                name = symbol[head.net]
                key = f"{path}:{cell_nodes(path, names, chain_bits).get(name, name)}"
                add(key, symbol[head.net], ("li", db.Polygon(head.cuts.bbox())))

    # switch fingers, a port strip beside each channel
    for gate in drawing.gates:
        if gate.net not in inner:
            raise ValueError(f"gate at {gate.box} belongs to no switch")
        path, nodes = switches[inner[gate.net]]
        for net, strips in gate.sides.items():
            if net not in nodes:
                raise ValueError(f"{path} has a stripe on {net}")
            for strip in strips:
                add(f"{path}:{nodes[net]}", symbol[net], ("sd", strip))

    # MIM plates, the top one through met4 over it
    banks = sorted((mim for mim in drawing.mims if symbol.get(mim.bottom) == "vss"),
                   key=lambda mim: mim.capm.bbox().center().x)
    for mim in drawing.mims:
        plates = {symbol.get(mim.top), symbol.get(mim.bottom)}
        path = mim_path({name if name != "vss" else None for name in plates}, names, chain_bits)
        if path == "Xvag":
            path = f"Xvag{banks.index(mim) + 1}"
        inside = db.Region(mim.capm).sized(-shrink)
        for net, conductor in ((mim.top, "met4"), (mim.bottom, "met3")):
            name = symbol.get(net)
            if name in (None, "vss"):
                continue
            bit_nodes = cell_nodes(path, names, chain_bits)
            add(f"{path}:{bit_nodes.get(name, name)}", name, (conductor, next(inside.each())))

    # pins of the core
    for pin in ("rf_in", "rf_out"):
        if pin not in drawing.pins:
            raise ValueError(f"no {pin} label on met3")
        add(f"pin:{pin}", pin, ("met3", drawing.pins[pin]))

    for key, terminal in terminals.items():
        if terminal.net is None:
            raise ValueError(f"terminal {key} is on no named node")
    return names, terminals, heads


def cell_nodes(path, names, chain_bits):
    """Chain name to cell name of the nodes of the cell that holds path, empty outside a cell."""
    match = re.match(r"X(\d)\.", path)
    if not match:
        return {}
    bit = int(match.group(1))
    position = chain_bits.index(bit)
    return {f"n{position}": "a", f"n{position + 1}": "b", f"m{bit}": "m", f"k{bit}": "k",
            f"p{bit}": "p", f"x{bit}": "x", "vag": "vag"}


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


# ------------------------------------------------------------------------------
# Networks at the kit's values
# ------------------------------------------------------------------------------
def kit_files(pdk_root):
    rescap = {name: Path(pdk_root) / RESCAP_FOLDER / f"{name}.spice" for name in RESCAP_FILES}
    return rescap, Path(pdk_root) / RESISTOR_MODELS


def conditions(pdk_root):
    """Sheet and cut values of every r+c file at every fitted temperature."""
    rescap, models = kit_files(pdk_root)
    values = {}
    for name, path in rescap.items():
        parameters = rnet.kit_parameters(path, models)
        for temperature in TEMPERATURES:
            values[name, temperature] = rnet.kit_values(parameters, temperature)
    return values


def net_geometry(drawing, net):
    """Conductors and cuts of one net of the drawing, the empty ones left out."""
    shapes = {layer: drawing.shapes(net, layer) for layer in ("sd", "li", "met1", "met2", "met3", "met4",
                                                              "licon", "mcon", "via", "via2", "via3")}
    geometry = {layer: shapes[layer] for layer in WIRING_CONDUCTORS}
    geometry["licon_sd"] = shapes["licon"] & shapes["sd"]
    for cut in ("mcon", "via", "via2", "via3"):
        geometry[cut] = shapes[cut]
    return {name: region for name, region in geometry.items() if not region.is_empty()}


def rescap_keys(pdk_root):
    """rcp1 and rp1 of each r+c file, by which a bench knows the file that its corner includes."""
    rescap, _ = kit_files(pdk_root)
    keys = {}
    for name, path in rescap.items():
        parameters = rnet.kit_parameters(path)
        keys[name] = (parameters["rcp1"], parameters["rp1"])
    if len(set(keys.values())) != len(keys):
        raise ValueError("two r+c files share rcp1 and rp1")
    return keys


def temperature_fit(values):
    """(ohm at 27 C, tc1, tc2) through the values at TEMPERATURES."""
    delta = np.array(TEMPERATURES) - TNOM_C
    coefficients = np.polyfit(delta, np.array(values), 2)
    ohm = np.polyval(coefficients, 0.0)
    return float(ohm), float(coefficients[1] / ohm), float(coefficients[0] / ohm)


def head_resistor(drawing, key, head, values):
    """Rhead of one generic head: its poly from the body's edge to the li over its cuts."""
    li = db.Polygon(head.cuts.bbox())
    geometry = {"poly": head.poly, "li": db.Region(li), "licon_poly": head.cuts}
    network = rnet.extract(geometry, {"edge": [("poly", head.edge)], "li": [("li", li)]}, drawing.dbu)
    groups = [network.terminals["edge"], network.terminals["li"]]
    fitted = {}
    for rescap in RESCAP_FILES:
        ohms = []
        for temperature in TEMPERATURES:
            reduced = rnet.reduce(network.conductance(*values[rescap, temperature]), groups)
            ohms.append(1.0 / -reduced[0, 1])
        fitted[rescap] = temperature_fit(ohms)
    path, node = key.split(":")
    return Resistor(f"Rhead_{path.replace('.', '_')}_{node}", "head", None, f"{key}@body", key, fitted)


@dataclass
class NetMesh:
    """Reduced network of one net: its sites, each a list of terminal keys on one node."""

    net: str
    sites: list
    couplings: dict     # (rescap, temperature): conductance between sites, siemens
    centre: int         # the site that keeps the net's extracted name


def net_mesh(drawing, names, net, members, values):
    """Reduce one net of the drawing to its terminals at every condition."""
    geometry = net_geometry(drawing, names[net])
    network = rnet.extract(geometry, {terminal.key: terminal.ports for terminal in members}, drawing.dbu)

    # terminals on one node form one site
    sites, groups = [], []
    for terminal in sorted(members, key=lambda item: item.key):
        nodes = set(network.terminals[terminal.key])
        shared = [index for index, group in enumerate(groups) if group & nodes]
        if len(shared) > 1:
            raise ValueError(f"net {net}: terminal {terminal.key} joins two sites")
        if shared:
            sites[shared[0]].append(terminal.key)
            groups[shared[0]] |= nodes
        else:
            sites.append([terminal.key])
            groups.append(nodes)
    couplings = {}
    if len(sites) > 1:
        for condition, (sheets, cuts) in values.items():
            reduced = rnet.reduce(network.conductance(sheets, cuts), [sorted(group) for group in groups])
            couplings[condition] = -reduced

    if net in PINS:
        centre = next(index for index, site in enumerate(sites) if f"pin:{net}" in site)
    elif len(sites) == 1:
        centre = 0
    else:
        # the same rule as the model's, so that both put the capacitance on one node
        centre = wiring.nearest(rnet.effective_resistance(-couplings[TYPICAL, TNOM_C]))
    return NetMesh(net, sites, couplings, centre)


def wire_resistors(mesh):
    """Plain resistors of a reduced net, and a zero-ohm record for each terminal that shares a site."""
    found = []
    for site in mesh.sites:
        for key in site[1:]:
            found.append(Resistor(f"Rsame_{mesh.net}_{len(found)}", "same", mesh.net, site[0], key,
                                  {rescap: (0.0, 0.0, 0.0) for rescap in RESCAP_FILES}))
    if not mesh.couplings:
        return found
    typical = mesh.couplings[TYPICAL, TNOM_C]
    count = len(mesh.sites)
    largest = np.max(typical[~np.eye(count, dtype=bool)])
    if not largest > 0.0:
        raise ValueError(f"net {mesh.net}: its terminals are not coupled")
    reach = np.max(np.where(np.eye(count, dtype=bool), 0.0, typical), axis=1) / largest
    if reach.min() < SMALLEST_COUPLING:
        raise ValueError(f"net {mesh.net}: terminal {mesh.sites[int(np.argmin(reach))][0]} reaches no other")
    number = 0
    for first in range(count):
        for second in range(first + 1, count):
            share = np.array([coupling[first, second] for coupling in mesh.couplings.values()]) / largest
            if share.min() < -SMALLEST_COUPLING:
                raise ValueError(f"net {mesh.net}: negative coupling between {mesh.sites[first][0]} "
                                 f"and {mesh.sites[second][0]} ({share.min():.3g} of the largest)")
            if share.max() < SMALLEST_COUPLING:
                continue
            if share.min() <= 0.0:
                raise ValueError(f"net {mesh.net}: coupling of {mesh.sites[first][0]} and "
                                 f"{mesh.sites[second][0]} vanishes at a condition")
            fitted = {rescap: temperature_fit([1.0 / mesh.couplings[rescap, temperature][first, second]
                                               for temperature in TEMPERATURES]) for rescap in RESCAP_FILES}
            found.append(Resistor(f"Rwire_{mesh.net}_{number}", "wire", mesh.net, mesh.sites[first][0],
                                  mesh.sites[second][0], fitted))
            number += 1
    return found


# ------------------------------------------------------------------------------
# Extraction of every net, in parallel
# ------------------------------------------------------------------------------
_STATE = {}


def _load(gds, pdk_root):
    drawing = Drawing(gds)
    names, terminals, heads = drawing_terminals(drawing)
    _STATE.update(drawing=drawing, names=names, terminals=terminals, heads=heads, values=conditions(pdk_root))


def _net_job(net):
    members = [terminal for terminal in _STATE["terminals"].values() if terminal.net == net]
    return net_mesh(_STATE["drawing"], _STATE["names"], net, members, _STATE["values"])


def _head_job(index):
    key, head = _STATE["heads"][index]
    return head_resistor(_STATE["drawing"], key, head, _STATE["values"])


def extract_core(gds, pdk_root, jobs=None):
    """Heads and wire resistors of the drawn core, and the reduced mesh of every RF net."""
    _load(gds, pdk_root)
    nets = sorted({terminal.net for terminal in _STATE["terminals"].values()})
    # the largest nets first, so that no worker is left with one at the end
    size = {net: sum(len(terminal.ports) for terminal in _STATE["terminals"].values() if terminal.net == net)
            for net in nets}
    nets.sort(key=lambda net: -size[net])
    jobs = jobs or os.cpu_count() or 1
    if jobs > 1:
        # forked workers inherit the loaded drawing, so none reads it again
        with ProcessPoolExecutor(jobs, mp_context=get_context("fork")) as pool:
            meshes = list(pool.map(_net_job, nets))
            heads = list(pool.map(_head_job, range(len(_STATE["heads"]))))
    else:
        meshes = [_net_job(net) for net in nets]
        heads = [_head_job(index) for index in range(len(_STATE["heads"]))]
    meshes.sort(key=lambda mesh: mesh.net)
    wires = [resistor for mesh in meshes for resistor in wire_resistors(mesh)]
    for resistor in heads:
        resistor.net = _STATE["terminals"][resistor.second].net
    return heads, wires, meshes


# ------------------------------------------------------------------------------
# Netlist with the heads and wiring
# ------------------------------------------------------------------------------
def site_nodes(meshes, extracted_names):
    """Netlist node of every terminal key: the net's extracted name at its centre site, an inner node elsewhere."""
    nodes = {}
    for mesh in meshes:
        for index, site in enumerate(mesh.sites):
            node = extracted_names[mesh.net] if index == mesh.centre else node_name(site[0])
            for key in site:
                nodes[key] = node
    return nodes


def insert(extracted, heads, wires, meshes, chain_bits=CHAIN_BITS):
    """Extracted netlist text with each RF terminal on its own node, joined by the heads and wires at 27 C typical."""
    extraction = parasitics.read(extracted)
    if extraction.series:
        raise ValueError(f"{extracted} already holds series resistors")
    names = parasitics.chain_nodes(extraction.resistors, extraction.mims, chain_bits)
    inner, _ = parasitics.switch_nets(extraction, names, chain_bits)
    resistors, switches = schematic_devices(names, chain_bits)
    symbol = {net: name for name, net in names.items()}
    named = dict(names, rf_in="rf_in", rf_out="rf_out")
    nodes = site_nodes(meshes, named)
    head_of = {resistor.second: resistor for resistor in heads}
    used = set()

    def plate(net):
        """Chain name of a net, the net itself for a pin or vbias, None for vss and the rest."""
        if net in PINS or net == "vbias":
            return net
        return symbol.get(net)

    def moved(path, node, with_head=False):
        key = f"{path}:{node}"
        if key not in nodes:
            raise ValueError(f"{extracted}: the drawing has no terminal {key}")
        used.add(key)
        if with_head:
            if key not in head_of:
                raise ValueError(f"{extracted}: no head for {key}")
            return node_name(key) + "_h"
        return nodes[key]

    lines, banks, found = [], 0, set()
    inside = False
    for line in merge.logical_lines(Path(extracted).read_text()):
        tokens = line.split("**")[0].split()
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            if not inside:
                raise ValueError(f"{extracted}: .ends outside a subcircuit")
            for resistor in heads:
                ohm = resistor.values[TYPICAL][0]
                lines.append(f"{resistor.name} {node_name(resistor.second)}_h {nodes[resistor.second]} {ohm:.6g}")
            for resistor in wires:
                if resistor.kind == "wire":
                    lines.append(f"{resistor.name} {nodes[resistor.first]} {nodes[resistor.second]} "
                                 f"{resistor.values[TYPICAL][0]:.6g}")
            inside = False
        elif inside and word.startswith("x") and "sky130_fd_pr__res_generic_po" in tokens:
            path, pins = resistors.get(frozenset(tokens[1:3]), (None, None))
            if path is None or path in found or len(set(tokens[1:3])) != 2:
                raise ValueError(f"{extracted}: generic resistor {tokens[0]} on {tokens[1]}, {tokens[2]} is none of the chain's")
            found.add(path)
            tokens[1:3] = [moved(path, pins[net], with_head=True) for net in tokens[1:3]]
            line = " ".join(tokens)
        elif inside and word.startswith("x") and any("nfet" in token for token in tokens[5:6]):
            path, pins = switches.get(inner.get(tokens[2]), (None, None))
            if path is None or path in found or {tokens[1], tokens[3]} - set(pins):
                raise ValueError(f"{extracted}: transistor {tokens[0]} on {tokens[1]}, {tokens[3]} is no switch of the chain")
            found.add(path)
            tokens[1], tokens[3] = moved(path, pins[tokens[1]]), moved(path, pins[tokens[3]])
            line = " ".join(tokens)
        elif inside and word.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in tokens:
            path = mim_path({plate(net) for net in tokens[1:3]}, names, chain_bits)
            if path == "Xvag":
                # the two banks are alike from vag to vss, so either may take either end
                banks += 1
                path = f"Xvag{banks}"
            cell = cell_nodes(path, names, chain_bits)
            for place in (1, 2):
                name = symbol.get(tokens[place], tokens[place])
                if name in named:
                    tokens[place] = moved(path, cell.get(name, name))
            line = " ".join(tokens)
        elif inside and word.startswith("x") and any(token.startswith("sky130_fd_pr__res_") for token in tokens[3:5]):
            plates = {plate(net) for net in tokens[1:3]}
            if plates & set(names):
                path = feed_path(plates, chain_bits)
                cell = cell_nodes(path, names, chain_bits)
                for place in (1, 2):
                    name = plate(tokens[place])
                    if name in names:
                        tokens[place] = moved(path, cell.get(name, name))
                line = " ".join(tokens)
        lines.append(line)

    expected = {path for path, _ in resistors.values()} | {path for path, _ in switches.values()}
    missing = sorted(expected - found)
    if missing:
        raise ValueError(f"{extracted}: no device found for {', '.join(missing)}")
    if banks != 2:
        raise ValueError(f"{extracted}: {banks} vag capacitors, 2 expected")
    unused = sorted(set(nodes) - used - {f"pin:{pin}" for pin in PINS})
    if unused:
        raise ValueError(f"{extracted}: no device for the drawing's terminal {', '.join(unused)}")
    return lines


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def write_table(path, heads, wires, source):
    lines = [f"* {Path(path).name}   generated by spanstep/series.py from {source}; do not edit",
             "* name kind net first second rescap ohm tc1 tc2"]
    for resistor in heads + wires:
        for rescap in RESCAP_FILES:
            ohm, tc1, tc2 = resistor.values[rescap]
            lines.append(f"{resistor.name} {resistor.kind} {resistor.net} {resistor.first} {resistor.second} "
                         f"{rescap} {ohm:.6g} {tc1:.6g} {tc2:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_corners(path, heads, wires, source, keys):
    """Control include that sets every head and wire to the r+c file and temperature of the run."""
    resistors = [resistor for resistor in heads + wires if resistor.kind != "same"]
    lines = [f"* {Path(path).name}   generated by spanstep/series.py from {source}; do not edit",
             "* The bench sets spanstep_core to the core's instance path before this file.",
             "vrnet_rcp1 rnet_rcp1 0 {rcp1}",
             "vrnet_rp1 rnet_rp1 0 {rp1}",
             ".control", "let rnet_rcp1 = @vrnet_rcp1[dc]", "let rnet_rp1 = @vrnet_rp1[dc]",
             "let rnet_dt = $temp - 27", "let rnet_file = 0"]
    # ngspice's if compares numbers only, so each file is known by its place
    for number, rescap in enumerate(RESCAP_FILES, 1):
        rcp1, rp1 = keys[rescap]
        lines.append(f"if abs(rnet_rcp1 - {rcp1}) < 0.005 & abs(rnet_rp1 - {rp1}) < 0.005")
        lines.append(f"  let rnet_file = {number}")
        lines.append(f"  set rnet_rescap = {rescap}")
        lines.append("end")
    lines.append("if rnet_file = 0")
    lines.append('  echo "rnet error: rcp1 and rp1 match none of the kit\'s r+c files"')
    lines.append("  quit 1")
    lines.append("end")
    for number, rescap in enumerate(RESCAP_FILES, 1):
        lines.append(f"if rnet_file = {number}")
        for resistor in resistors:
            ohm, tc1, tc2 = resistor.values[rescap]
            lines.append(f"  let rnet_ohm = {ohm:.6g}*(1+{tc1:.6g}*rnet_dt+{tc2:.6g}*rnet_dt*rnet_dt)")
            lines.append(f"  alter r.{{$spanstep_core}}.{resistor.name.lower()} = $&rnet_ohm")
        lines.append("end")
    lines.append("echo rnet: heads and wiring at $rnet_rescap, $temp C")
    for resistor in (item for item in heads):
        lines.append(f"print @r.{{$spanstep_core}}.{resistor.name.lower()}[resistance]")
    lines += [".endc"]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spanstep.series",
        description="Extract the RF path's series resistance from the drawn core and insert it into the "
                    "extracted netlist as plain resistors.")
    parser.add_argument("gds")
    parser.add_argument("extracted", help="Magic's merged extraction of the same core")
    parser.add_argument("output", help="netlist with heads and wiring; the .rnet table and .corners.sp "
                                       "include are written beside it")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise ValueError("PDK_ROOT not set")
        heads, wires, meshes = extract_core(arguments.gds, pdk_root, arguments.jobs)
        lines = insert(arguments.extracted, heads, wires, meshes)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"series: error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    source = f"{Path(arguments.gds).name} and {Path(arguments.extracted).name}"
    output.write_text("\n".join([f"* {output.name}   generated by spanstep/series.py from {source}; do not edit"]
                                + lines) + "\n")
    write_table(output.with_suffix(".rnet"), heads, wires, source)
    write_corners(output.with_suffix(".corners.sp"), heads, wires, source, rescap_keys(pdk_root))
    total = sum(resistor.values[TYPICAL][0] for resistor in heads)
    print(f"series: {len(heads)} heads ({total:.1f} ohm in all at typical, 27 C), "
          f"{sum(resistor.kind == 'wire' for resistor in wires)} wires over {len(meshes)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
