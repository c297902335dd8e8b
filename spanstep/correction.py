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

from spanstep import measure, model, netlist, parasitics, sizing, wiring
from spanstep.model import (BITS, CHAIN_BITS, CODES, DUMMY_NAMES, PAD_F, STATES, SWITCH_NAMES, SwitchSet,
                            load_switches)

DATA = Path(__file__).resolve().parent / "data"
CORE = Path(__file__).resolve().parent.parent / "design" / "core.sp"
CENTRE_HZ = 2.45e9
STEP_DB = measure.STEP_DB

# res_generic_po as the kit computes it
DESIGN_SHEET_OHM = 48.2
POLY_DW_UM = 0.056
POLY_TC1 = 8.916e-4
POLY_TC2 = 8.443e-7
TNOM_C = 27.0
# res_high_po w=0.35 l=19 across the MIM of a capped cell (19.9 kohm at tt)
SHUNT_FEED_OHM = 20e3


class Widths(NamedTuple):
    """Drawn widths of a cell's res_generic_po, um."""

    arm: float
    bridge: float
    shunt: float


DEFAULT_WIDTHS = (Widths(10.0, 10.0, 2.0),) * 2 + (Widths(4.0, 10.0, 2.0),) * 3

# fitting weights, per dB of step error and per unit of reflection
# A weaker match weight lets the fit raise R1 far above its ideal value, which
# trims the multi-bit errors but costs reference-state loss.
BIT_WEIGHT = 10.0
MATCH_WEIGHT = 1.0

# minimax fit: error over its window raised to this power approaches the worst
# case; return loss below the target and loss above it are penalised. The
# targets sit where the drawn core can reach them at ss_hot with 0.5 nH,
# because an unreachable one outweighs every error term and leaves the error
# off centre (design notes 1.25).
MINIMAX_POWER = 8
TARGET_RL_DB = 9.5
TARGET_IL_DB = 3.3
# shortest bridge body drawn, 2 ohm at 10 um of width
BRIDGE_MIN_LENGTH_UM = 0.415


def bridge_min_ohm(widths):
    """Least R1 of each cell at its drawn width, netlist ohm."""
    return np.array([DESIGN_SHEET_OHM * BRIDGE_MIN_LENGTH_UM / width.bridge for width in widths])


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
    # r+c file of the kit, whose heads and wiring the .rnet table gives
    rescap: str = wiring.RESCAP_NAMES[0]


# The kit's combined models: sw_rp1 with the width bias poly_dw + 4 polycd of
# parameters_res_*, and sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_*.
POLY = {"nom": (48.2, POLY_DW_UM, 1.00), "high": (55.6, POLY_DW_UM + 0.022, 1.15),
        "low": (42.1, POLY_DW_UM - 0.022, 0.85)}
MIM = {"nom": (2.00e-15, 0.150), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
RESCAP = {("nom", "nom"):   "res_typical__cap_typical",
          ("high", "high"): "res_high__cap_high",
          ("high", "low"):  "res_high__cap_low",
          ("low", "high"):  "res_low__cap_high",
          ("low", "low"):   "res_low__cap_low"}


def passive_corner(name, vddh, temperature, res="nom", cap="nom"):
    """Corner of the passives at one temperature, from the kit's res and cap corner."""
    sheet, bias, xhigh = POLY[res]
    mim_ca, mim_dw = MIM[cap]
    return Corner(name, vddh, temperature, sheet, bias, mim_ca, mim_dw, xhigh, rescap=RESCAP[res, cap])


# locked corners, then crossings of process and passives, each as (process
# corner of the switch data, res, cap)
CORNER_CONDITIONS = {
    "tt":                   ("tt",      "nom",  "nom"),
    "ss_cold":              ("ss_cold", "high", "high"),
    "ss_hot":               ("ss_hot",  "high", "high"),
    "ff_cold":              ("ff_cold", "low",  "low"),
    "ff_hot":               ("ff_hot",  "low",  "low"),
    "ss_cold_rc_low":       ("ss_cold", "low",  "low"),
    "ss_hot_rc_low":        ("ss_hot",  "low",  "low"),
    "ff_cold_rc_high":      ("ff_cold", "high", "high"),
    "ff_hot_rc_high":       ("ff_hot",  "high", "high"),
    "ff_cold_r_high_c_low": ("ff_cold", "high", "low"),
    "ff_hot_r_high_c_low":  ("ff_hot",  "high", "low"),
    "ss_cold_r_low_c_high": ("ss_cold", "low",  "high"),
    "ss_hot_r_low_c_high":  ("ss_hot",  "low",  "high"),
}
PROCESS = {"tt": (3.3, 27.0), "ss_cold": (3.0, -40.0), "ss_hot": (3.0, 85.0), "ff_cold": (3.6, -40.0),
           "ff_hot": (3.6, 85.0)}
CORNERS = {name: passive_corner(name, *PROCESS[process], res, cap)
           for name, (process, res, cap) in CORNER_CONDITIONS.items()}


def poly_ohm(value, width_um, corner):
    """Resistance of a res_generic_po drawn as l = value * w / 48.2."""
    length = value * width_um / DESIGN_SHEET_OHM
    delta = corner.temperature - TNOM_C
    heat = 1.0 + POLY_TC1 * delta + POLY_TC2 * delta**2
    return corner.sheet_ohm * length / (width_um - corner.width_bias_um) * heat


def mim_farad(width_um, length_um, corner):
    return corner.mim_f_per_um2 * (width_um + corner.mim_dw_um) * (length_um + corner.mim_dw_um)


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
    pad_f: float = PAD_F
    plate_f: float = 120e-15
    block_um: float | None = 100.0
    middle_f: float = 15e-15
    vag_blocks: int | None = 2
    feed_ohm: float | None = 3.3e3
    dummies: bool = True
    # side in um of the square MIM in series with R4, by bit; None for none
    shunt_cap_um: tuple = (None,) * BITS
    # extracted (node, node or None for ground, farad) among the named nodes
    # of spanstep/parasitics.py
    extra_f: tuple = ()
    # drawn heads at the chain's corner, each as (instance path, ohm) in
    # series with a passive, and the drawn wiring among the device terminals
    heads_ohm: tuple = ()
    mesh: model.Mesh | None = None
    # drawn widths by bit
    widths: tuple = DEFAULT_WIDTHS


def shunt_series(side, omega, corner):
    """MIM of a capped cell with its feed across it, per frequency; None for no MIM."""
    if side is None:
        return None
    feed = 1.0 / (SHUNT_FEED_OHM * corner.xhigh_ratio)
    return 1.0 / (1j * omega * mim_farad(side, side, corner) + feed)


def core(chain, r1, r4):
    """Model core of a chain, with the poly and MIM values of its corner."""
    corner = chain.corner
    omega = 2.0 * np.pi * chain.switches.frequency

    def ohm(value):
        return np.full(omega.shape, value, dtype=complex)

    added = {}
    for path, value in chain.heads_ohm:
        added[path] = added.get(path, 0.0) + value

    def drawn(value, width, path):
        return ohm(poly_ohm(value, width, corner) + added.get(path, 0.0))

    cells = []
    for bit in range(BITS):
        cells.append(model.Cell(
            drawn(chain.arm, chain.widths[bit].arm, f"X{bit}.Xra"), drawn(chain.arm, chain.widths[bit].arm, f"X{bit}.Xrb"),
            drawn(r1[bit], chain.widths[bit].bridge, f"X{bit}.Xr1"), drawn(r4[bit], chain.widths[bit].shunt, f"X{bit}.Xr4"),
            shunt_series(chain.shunt_cap_um[bit], omega, corner),
        ))

    block = None
    if chain.block_um is not None:
        block = 1.0 / (1j * omega * mim_farad(chain.block_um, chain.block_um, corner))
    feed = None if chain.feed_ohm is None else ohm(chain.feed_ohm * corner.xhigh_ratio)

    # half the bank at each end of the vag line, the feed at the input end
    vag = vag_input = None
    if chain.vag_blocks is not None:
        vag = 1.0 / (1j * omega * chain.vag_blocks / 2 * mim_farad(100.0, 100.0, corner))
        vag_input = vag if feed is None else model.parallel(vag, feed)

    estimates = [("rf_in", None, chain.plate_f), ("rf_out", None, chain.plate_f)]
    estimates += [(f"m{bit}", None, chain.middle_f) for bit in range(BITS)]
    capacitance = model.place_capacitance(estimates + list(chain.extra_f))
    return model.Core(chain.switches, tuple(cells), (block, block), feed, vag, chain.dummies, capacitance,
                      vag_input=vag_input, mesh=chain.mesh)


def chain_s(chain, r1, r4, codes=range(CODES), points=None):
    """S-parameters of the codes with the ports, shape (codes, points, 2, 2)."""
    return model.state_s(core(chain, r1, r4), chain.lbond, codes, points, chain.pad_f)


def cell_match(chain, bit, r1, r4, point):
    """|S11| and |S22| of one inserted cell alone between 50 ohm ports."""
    alone = core(replace(chain, dummies=False), np.full(BITS, r1), np.full(BITS, r4))
    s = model.cell_alone_s(alone, bit, [point])[0]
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


def condition_chains(folder=DATA, conditions=None, shunt_cap_um=(None,) * BITS, extra_f=(), table=None,
                     widths=DEFAULT_WIDTHS):
    """Chains of the conditions; table holds the Resistors of an extraction's .rnet, if any.

    Each chain takes the heads and wiring at its own corner's r+c file and temperature.
    """
    conditions = MINIMAX_CONDITIONS if conditions is None else conditions
    switches, meshes = {}, {}
    chains = []
    for condition in conditions:
        if condition.switches not in switches:
            switches[condition.switches] = load_switches(Path(folder) / condition.switches)
        corner = CORNERS[condition.passives]
        drawn = {}
        if table is not None:
            key = corner.rescap, corner.temperature
            if key not in meshes:
                meshes[key] = wiring.mesh_at(table, *key)
            heads, mesh = meshes[key]
            drawn = {"heads_ohm": tuple(heads.items()), "mesh": mesh}
        chains.append(Chain(
            switches[condition.switches], corner, lbond=condition.lbond,
            shunt_cap_um=tuple(shunt_cap_um), extra_f=tuple(extra_f), widths=tuple(widths), **drawn,
        ))
    return chains


def drawn_table(extracted):
    """Resistors of the .rnet table beside an extracted core, checked against its netlist."""
    resistors = wiring.read_table(wiring.table_beside(extracted))
    wiring.check_netlist(resistors, extracted)
    return resistors


def reflection_change(chain, r1, r4, codes=range(CODES)):
    """Change of each code's reflection from code 0's at the core's own ports, worst of both ports over the band.

    The bond wires and pads are left out, so the figure is the chain's own.
    """
    s = chain_s(replace(chain, lbond=0.0, pad_f=0.0), r1, r4, codes=[0, *codes])
    change = np.maximum(np.abs(s[1:, :, 0, 0] - s[0, :, 0, 0]), np.abs(s[1:, :, 1, 1] - s[0, :, 1, 1]))
    return np.max(change, axis=-1)


def margins(chains, r1, r4):
    """Error margin, worst return loss, reference loss at 2.5 GHz and largest reflection change of each chain."""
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
            float(np.max(reflection_change(chain, r1, r4))),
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
    lower = np.log(np.concatenate((bridge_min_ohm(chains[0].widths), np.full(BITS, 1.0), np.full(len(capped), 2.0))))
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


# every locked corner and crossing at both ends of the bond wire range and 1 nH
MINIMAX_CONDITIONS = tuple(
    Condition(f"{corner}_lbond_{label}", process, corner, lbond)
    for corner, (process, _, _) in CORNER_CONDITIONS.items()
    for label, lbond in (("0n5", 0.5e-9), ("1n", 1e-9), ("2n", 2e-9))
)
CENTRE_CONDITION = "tt_lbond_1n"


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


def read_widths(path):
    """Drawn widths of the arms, bridge and shunt resistor of each cell, by bit."""
    devices = netlist.core_devices(path, instances=[f"X{bit}" for bit in range(BITS)])
    widths = []
    for bit in range(BITS):
        arm, other = (devices[f"X{bit}.{name}"].params["w"] for name in ("Xra", "Xrb"))
        if arm != other:
            raise ValueError(f"cell X{bit}: its arms are {arm} and {other} um wide")
        widths.append(Widths(arm, devices[f"X{bit}.Xr1"].params["w"], devices[f"X{bit}.Xr4"].params["w"]))
    return tuple(widths)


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


def step_change_heads_db(chain, r1, r4, scale=1.5, hz=CENTRE_HZ):
    """Change of each cell's step at hz when every poly head grows by the scale."""
    point = chain.switches.index(hz)
    codes = [0] + [2**bit for bit in range(BITS)]
    moved = replace(chain, heads_ohm=tuple((path, ohm * scale) for path, ohm in chain.heads_ohm))
    steps = []
    for each in (chain, moved):
        loss = measure.attenuation_db(chain_s(each, r1, r4, codes=codes, points=[point]))[:, 0]
        steps.append(loss[1:] - loss[0])
    return steps[1] - steps[0]


def node_capacitance_f(chain, r1, r4, code=0, hz=CENTRE_HZ):
    """Capacitance to ground of each chain node in one code, every other node moving with it.

    With every node at one level, only what reaches ground is left: a through
    switch's row of its n-port at each end, and the placed capacitance.
    """
    point = chain.switches.index(hz)
    omega = 2.0 * np.pi * chain.switches.frequency[point]
    capacitance = core(chain, r1, r4).capacitance
    nodes = [capacitance.ports[0]] + [0.0] * (BITS + 1) + [capacitance.ports[1]]
    for position, bit in enumerate(CHAIN_BITS):
        for first, second, farad in capacitance.cells[position]:
            if second is None and first in ("a", "b"):
                nodes[position + 1 + (first == "b")] += farad
        state = "off" if (code >> bit) & 1 else "on"
        rows = np.sum(chain.switches.two_ports[f"t{bit}", state][point], axis=-1)
        nodes[position + 1] += float(np.imag(rows[0])) / omega
        nodes[position + 2] += float(np.imag(rows[1])) / omega
    names = ["rf_in"] + [f"n{number}" for number in range(BITS + 1)] + ["rf_out"]
    return dict(zip(names, nodes))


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
    print(f"{'condition':<48}{'margin_db':>11}{'rl_db':>8}{'il_db':>8}{'reflection_change':>19}")
    for condition, (margin, return_loss, loss, change) in zip(conditions, rows):
        print(f"{condition.name:<48}{margin:>11.3f}{return_loss:>8.2f}{loss:>8.2f}{change:>19.3f}")


def print_states(chain, r1, r4, hz=CENTRE_HZ):
    """Error of every state at hz beside its reflection change at the core's ports."""
    point = chain.switches.index(hz)
    error = code_errors(chain, r1, r4, [point])[:, 0]
    change = reflection_change(chain, r1, r4)
    print()
    print(f"error at {hz / 1e9:g} GHz and reflection change from code 0 (core ports, band), tt, 1 nH")
    print(f"{'code':<6}{'error_db':>10}{'reflection_change':>19}")
    for code in range(1, CODES):
        print(f"{code:<6}{error[code]:>10.3f}{change[code - 1]:>19.3f}")


def print_sensitivity(chain, r1, r4):
    held = step_change_db(chain, r1, r4, tracking=False)
    tracked = step_change_db(chain, r1, r4, tracking=True)
    heads = step_change_heads_db(chain, r1, r4)
    print()
    print("step change for 10% more Ron and for 50% more poly head resistance, tt, 1 nH, 2.45 GHz")
    print(f"{'cell':<6}{'step_db':>9}{'tracking_held_db':>18}{'tracking_moves_db':>19}{'heads_db':>10}")
    for bit, loss in enumerate(sizing.CELL_LOSSES_DB):
        print(f"X{bit:<5}{loss:>9.2f}{held[bit]:>18.4f}{tracked[bit]:>19.4f}{heads[bit]:>10.4f}")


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
                        help="extracted core whose wiring capacitance joins the cascade in place of the estimates, "
                             "and whose .rnet table gives the heads and wiring")
    arguments = parser.parse_args(argv)

    try:
        sides = read_shunt_caps(arguments.core)
        extra = ()
        table = None
        if arguments.extracted:
            table = drawn_table(arguments.extracted)
            extra = tuple(parasitics.chain_capacitance(arguments.extracted, CHAIN_BITS))
        chains = condition_chains(arguments.data, shunt_cap_um=sides, extra_f=extra, table=table,
                                  widths=read_widths(arguments.core))
        if extra:
            chains = [replace(chain, plate_f=0.0, middle_f=0.0) for chain in chains]
        start = read_core_values(arguments.core)
        start_r1 = np.array([start[bit][0] for bit in range(BITS)])
        start_r4 = np.array([start[bit][1] for bit in range(BITS)])
        cells = correct_minimax(chains, np.maximum(start_r1, bridge_min_ohm(chains[0].widths)), start_r4)
        r1 = np.array([cell.r1 for cell in cells])
        r4 = np.array([cell.r4 for cell in cells])
        sides = tuple(cell.cap_um for cell in cells)
        rows = margins([replace(chain, shunt_cap_um=sides) for chain in chains], r1, r4)
        centre = next(replace(chain, shunt_cap_um=sides) for chain, condition in zip(chains, MINIMAX_CONDITIONS)
                      if condition.name == CENTRE_CONDITION)
        if arguments.write:
            write_core_values(arguments.core, cells)
    except (ValueError, OSError) as error:
        print(f"correction: error: {error}", file=sys.stderr)
        return 1

    print("fit: minimax over the locked corners and the crossings with lbond 0.5, 1 and 2 nH, 2.4 to 2.5 GHz")
    if table is not None:
        print("with the drawn heads and wiring at each condition's r+c file and temperature")
    print_table(cells)
    print_margins(MINIMAX_CONDITIONS, rows)
    print_states(centre, r1, r4)
    print_sensitivity(centre, r1, r4)
    print_capacitance(centre, r1, r4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
