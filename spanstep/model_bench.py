# ==============================================================================
# model_bench.py   cascade model against the transistors at one corner
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from spanstep import measure, model, netlist, parasitics, post, wiring

# paths from the project's root, where signoff starts the command
SWITCH_DECK = Path("benches/switch.sp")
MACRO_DECK = Path("benches/sparam.sp")
CORE_NETLIST = Path("design/core.sp")
BIAS_NETLIST = Path("design/bias.sp")
SWITCH_SUBCKTS = ("spanstep_switch", "spanstep_tracked", "spanstep_dummy")
CENTRE_HZ = 2.45e9

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
SIMULATOR_ERROR = re.compile(r"\berror\b|aborted|no such vector|can't open|cannot open", re.IGNORECASE)
CONDITION_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
CONDITION_NAMES = ("corner", "lbond", "netlist", "table", "rescap", "temperature")

# kit files that the sign-off header includes, and the parameters taken from them
RESCAP = re.compile(r"^\s*\.include\s+[\"']?(\S*/rescap/res_\w+__cap_\w+?)(__lin)?\.spice[\"']?\s*$",
                    re.IGNORECASE)
RESISTOR_MODELS = re.compile(r"^\s*\.include\s+[\"']?(\S*/models_resistors\.spice)[\"']?\s*$", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def expand(path, seen=()):
    """Lines of a SPICE file with every .include replaced by the file it names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    if path.resolve() in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += expand(path.parent / match.group(1).strip("\"'"), seen + (path.resolve(),))
        else:
            lines.append(line)
    return lines


def subckt_names(lines):
    return {match.group(1).lower() for match in map(SUBCKT.match, lines) if match}


def drop_subckts(lines, names):
    """Lines without the subcircuits named, which the sign-off netlist defines instead."""
    kept, dropping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            dropping = True
        if not dropping:
            kept.append(line)
        elif ENDS.match(line):
            dropping = False
    if dropping:
        raise ValueError("a subcircuit has no .ends")
    return kept


def prepare(deck, header, cells):
    """A deck on the sign-off's models and cells, its own copies of the cells left out."""
    lines = expand(deck)
    defined = subckt_names(Path(cells).read_text().splitlines())
    if not defined:
        raise ValueError(f"{cells} defines no subcircuit")
    body = drop_subckts(lines[1:], defined)
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *body]) + "\n"


def with_wiring(deck, wiring):
    """A prepared switch deck with capacitors (node, node or None, farad) ahead of its .control block."""
    lines = deck.splitlines()
    where = [number for number, line in enumerate(lines) if CONTROL.match(line)]
    if len(where) != 1:
        raise ValueError(f"the switch deck has {len(where)} .control blocks, 1 expected")
    added = ["* wiring of the extracted core at the switches' inner nodes"]
    added += [f"Cwire{index} {first} {second or 'vss'} {farad:.6g}" for index, (first, second, farad) in enumerate(wiring)]
    return "\n".join(lines[:where[0]] + added + lines[where[0]:]) + "\n"


def passive_devices(core=CORE_NETLIST):
    """Resistors and MIMs of the core outside its switches and dummies."""
    devices = [device for device in netlist.core_devices(core, skip=SWITCH_SUBCKTS).values()
               if device.model in model.RESISTOR_MODELS + (model.MIM_MODEL,)]
    if not devices:
        raise ValueError(f"{core}: no passives in spanstep_core")
    return devices


def passives_deck(devices, header, bias=BIAS_NETLIST):
    """Each passive between two ports at vbias, and the series admittance of each at 2.45 GHz."""
    # The ports sit at the chain's level because the high poly's body follows
    # its voltage to the substrate.
    lines = ["passives of the core", f".include {header}", *expand(bias), "",
             "Vh     vddh 0 {vddh}", "Vss    vss  0 0", "Xbias  vddh vss vbias vwell spanstep_bias",
             "Vbx    vbx  0 {1.2 + 0}", ""]
    for index, device in enumerate(devices):
        body = device.nodes[2:]
        if any(node != "vss" for node in body):
            raise ValueError(f"{device.path}: third terminal on {body}, vss expected")
        sizes = [f"{key}={value:.12g}" for key, value in device.params.items()]
        words = [f"X{index}", f"p{index}", f"q{index}", *body, f"sky130_fd_pr__{device.model}", *sizes]
        lines += [f"Vp{index} p{index} vbx dc 0 ac 1", f"Vq{index} q{index} vbx dc 0 ac 0", " ".join(words)]
    names = " ".join(f"y{index}" for index in range(len(devices)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "let vb = v(vbias)",
              "alter vbx dc = $&vb", f"ac lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}"]
    lines += [f"let y{index} = i(vq{index})" for index in range(len(devices))]
    lines += [f"wrdata passives_ac.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passive_values(path, devices):
    """(device, model, w, l, value) of each passive: ohm for a resistor, farad for a MIM."""
    frequency, columns = model.read_table(path, [f"y{index}" for index in range(len(devices))])
    if frequency.size != 1:
        raise ValueError(f"{path}: {frequency.size} frequencies, one expected")
    omega = 2.0 * np.pi * frequency[0]
    rows = []
    for index, device in enumerate(devices):
        admittance = columns[f"y{index}"][0]
        if admittance == 0.0:
            raise ValueError(f"{path}: {device.path} carries no current")
        if device.model == model.MIM_MODEL:
            value, stray = admittance.imag / omega, admittance.real / abs(admittance)
        else:
            value, stray = (1.0 / admittance).real, (1.0 / admittance).imag / abs(1.0 / admittance)
        if value <= 0.0 or abs(stray) > 1e-3:
            raise ValueError(f"{path}: {device.path} reads {admittance:g} S, not a plain {device.model}")
        rows.append((device.path, device.model, device.params.get("w", 0.0), device.params.get("l", 0.0), value))
    return rows


# ------------------------------------------------------------------------------
# Heads and wiring of the extraction
# ------------------------------------------------------------------------------
def header_files(header):
    """The r+c parameter file and the resistor models that a sign-off header includes."""
    header = Path(header)
    if not header.is_file():
        raise ValueError(f"missing file {header}")
    rescap, resistors = set(), set()
    for line in header.read_text().splitlines():
        match = RESCAP.match(line)
        if match:
            rescap.add(Path(match.group(1) + ".spice"))
        match = RESISTOR_MODELS.match(line)
        if match:
            resistors.add(Path(match.group(1)))
    if len(rescap) != 1 or len(resistors) != 1:
        raise ValueError(f"{header}: {len(rescap)} r+c files and {len(resistors)} resistor model files, one each expected")
    return rescap.pop(), resistors.pop()


def header_rescap(header):
    """Name of the r+c file that a sign-off header includes, as the .rnet table gives it."""
    name = header_files(header)[0].stem
    if name not in wiring.RESCAP_NAMES:
        raise ValueError(f"{header}: r+c file {name} is none of {', '.join(wiring.RESCAP_NAMES)}")
    return name


def drawn_wiring(table, cells, rescap, temperature):
    """Heads and wiring of an extracted core at an r+c file and temperature, from its resistance table."""
    resistors = wiring.read_table(table)
    wiring.check_netlist(resistors, cells)
    return wiring.mesh_at(resistors, rescap, temperature)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing log {path}")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if SIMULATOR_ERROR.search(line):
            raise ValueError(f"{path}:{number}: {line.strip()}")


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ValueError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    check_log(log)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
class ModelCondition(NamedTuple):
    corner: str
    lbond: float
    netlist: Path
    table: Path
    rescap: str
    temperature: float


class ModelRun(NamedTuple):
    corner: str
    lbond: float
    core: model.Core


def write_condition(folder, corner, lbond, cells, table, rescap, temperature):
    lines = [f"corner = {corner}", f"lbond = {lbond:.6g}", f"netlist = {Path(cells).resolve()}",
             f"table = {Path(table).resolve()}", f"rescap = {rescap}", f"temperature = {temperature:.6g}"]
    (Path(folder) / "condition.txt").write_text("\n".join(lines) + "\n")


def read_condition(path):
    """Corner, bond wire, netlist, r+c file and temperature of a model run."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = CONDITION_LINE.match(line.strip())
        if not match or match.group(1) not in CONDITION_NAMES or match.group(1) in values:
            raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}")
        values[match.group(1)] = match.group(2)
    missing = [name for name in CONDITION_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    lbond = post.parse_number(values["lbond"], f"{path}: lbond")
    if not 0.0 < lbond < 1e-6:
        raise ValueError(f"{path}: lbond {lbond:g} H is out of range")
    if values["rescap"] not in wiring.RESCAP_NAMES:
        raise ValueError(f"{path}: r+c file {values['rescap']} is none of the kit's")
    temperature = post.parse_number(values["temperature"], f"{path}: temperature")
    if not -60.0 <= temperature <= 150.0:
        raise ValueError(f"{path}: temperature {temperature:g} C is out of range")
    return ModelCondition(values["corner"], lbond, Path(values["netlist"]), Path(values["table"]), values["rescap"],
                          temperature)


def extracted(cells):
    """Fail on a schematic core, whose switches carry none of the wells that the switch bench draws."""
    if not parasitics.has_capacitors(cells):
        raise ValueError(f"{cells} holds no extracted capacitance; the model stands for the extracted core")
    return cells


def capacitance_of(cells):
    return model.place_capacitance(parasitics.chain_capacitance(extracted(cells), model.CHAIN_BITS))


def run_model(folder):
    """Model core and bond wire of a model run, from the files it left, with the heads and wiring of its corner."""
    folder = Path(folder)
    condition = read_condition(folder / "condition.txt")
    heads, mesh = drawn_wiring(condition.table, condition.netlist, condition.rescap, condition.temperature)
    switches = model.load_switches(folder)
    passives = model.read_passives(folder / "passives.txt")
    core = model.core_from_passives(switches, passives, capacitance_of(condition.netlist), added_ohm=heads, mesh=mesh)
    return ModelRun(condition.corner, condition.lbond, core)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def transistor_error(folder, hz=CENTRE_HZ):
    frequency, s = post.read_sparam(folder)
    where = np.nonzero(np.isclose(frequency, hz, rtol=1e-9, atol=0.0))[0]
    if where.size != 1:
        raise ValueError(f"{folder}: the sparam bench holds no point at {hz:g} Hz")
    return measure.attenuation_error_db(s[:, where])[:, 0]


def model_error(core, lbond, hz=CENTRE_HZ):
    point = core.switches.index(hz)
    return measure.attenuation_error_db(model.state_s(core, lbond, points=[point]))[:, 0]


def bench(folder, header, cells, table, corner, lbond, temperature):
    folder = Path(folder)
    rescap = header_rescap(header)
    # the table is read ahead of the benches, so that a bad one costs no simulation
    drawn_wiring(table, cells, rescap, temperature)
    devices = passive_devices()
    capacitors = parasitics.switch_wiring(extracted(cells), model.CHAIN_BITS)
    simulate(folder, "switch", with_wiring(prepare(SWITCH_DECK, header, cells), capacitors))
    simulate(folder, "passives", passives_deck(devices, header))
    model.write_passives(folder / "passives.txt", passive_values(folder / "passives_ac.txt", devices),
                         f"passives of {CORE_NETLIST} from passives.sp at {corner}, 2.45 GHz")
    simulate(folder, "macro", prepare(MACRO_DECK, header, cells))
    write_condition(folder, corner, lbond, cells, table, rescap, temperature)

    run = run_model(folder)
    figures = measure.agreement_figures(model_error(run.core, lbond), transistor_error(folder))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spanstep.model_bench",
        description="Simulate the switch, passive and whole-macro benches at the corner of the sign-off "
                    "environment, and print how far the cascade model's worst-state error lies from the transistors'.",
    )
    parser.add_argument("--table", required=True, help="resistance table of the extracted core (.rnet)")
    arguments = parser.parse_args(argv)

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_LBOND", "SIGNOFF_TEMP")
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set")
        folder, header, cells, corner, lbond, temperature = (os.environ[name] for name in names)
        lbond = post.parse_number(lbond, "SIGNOFF_LBOND")
        temperature = post.parse_number(temperature, "SIGNOFF_TEMP")
        figures = bench(folder, header, cells, arguments.table, corner, lbond, temperature)
    except (ValueError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
