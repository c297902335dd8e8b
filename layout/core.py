# ==============================================================================
# core.py   drawn RF core spanstep_core, klayout.db
# ==============================================================================
import math
import sys
from types import SimpleNamespace
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spanstep import netlist, wells  # noqa: E402

CHAIN   = ["X0", "X2", "X4", "X3", "X1"]
DUMMIES = ["Xdum0", "Xdum1", "Xdum2", "Xdum3", "Xdum4"]
GRID    = 0.005

# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "substrate": (64, 59),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "urpm": (79, 20),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut, size, space and enclosure between each metal and the next
CUTS = {"li": ("mcon", 0.17, 0.19, 0.06), "met1": ("via", 0.15, 0.17, 0.085),
        "met2": ("via2", 0.2, 0.2, 0.085), "met3": ("via3", 0.2, 0.2, 0.09)}

# ------------------------------------------------------------------------------
# Placement, um
# ------------------------------------------------------------------------------
RF_WIDE        = 4.0    # chain wires on met3
RF_LINE        = 3.0    # vertical chain wires beside the switches
LINE           = 0.6    # feed and gate lines on met2
BANK           = 2.5    # feed resistor pitch, also the pitch of a switch's top pins
LANE           = 7.0    # vertical chain wires beside a switch
WELL_SPACE     = 4.5    # between two hvi edges, keeps deep n-wells 6.4 um apart
ROW_GAP        = 2.0
GENERIC_HEAD   = 1.7
PRECISION_HEAD = 2.2    # the extraction wants 2.16 um of head
MIM_MARGIN     = 0.2
MIM_VIA_PITCH  = 2.0
MIM_SPACE      = 1.34   # capm to met3 of another net, Magic's capm.11
FEED_GAP       = 1.5    # R4 to the MIM's feed resistor below it
FEED_SHIFT     = 1.0    # feed resistor left of R4's near head
RETURN_SHIFT   = 1.0    # feed's return line left of the feed
R1_LIFT        = 1.5    # tracked cell's R1 above the through switch's hvi edge
R1_GAP         = 1.0    # capped cell's R1 right of the through switch's hvi edge
DROP           = 1.6    # met2 from R1's heads down to the drain buses


# cuts between metals, and every one placed so far by layout, layer and 1 um bucket
METAL_CUTS  = ("mcon", "via", "via2", "via3")
CUT_BUCKETS = {}


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Canvas with a transformation
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell = layout, cell
        self.trans = trans or db.DCplxTrans()

    def moved(self, dx, dy, rotation=0, mirror=False):
        local = db.DCplxTrans(1.0, rotation, mirror, snap(dx), snap(dy))
        return Canvas(self.layout, self.cell, self.trans * local)

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def box(self, x1, y1, x2, y2):
        box = self.trans * db.DBox(x1, y1, x2, y2)
        return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    def rect(self, layer, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, layer, text, x, y):
        at = self.point(x, y)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DText(text, db.DTrans(snap(at.x), snap(at.y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Cuts filling a box, centred; at least one must fit."""
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise ValueError(f"no {layer} fits in {x2 - x1:.3f} x {y2 - y1:.3f}")
        left = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
        placed = 0
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                if layer in METAL_CUTS and self.crowded(layer, self.box(x, y, x + size, y + size), space):
                    continue
                self.remember(layer, self.rect(layer, x, y, x + size, y + size))
                placed += 1
        if not placed and layer in METAL_CUTS:
            # the earlier array serves this joint with its cuts inside the box
            placed = self.serving(layer, self.box(x1, y1, x2, y2))
        if not placed:
            raise ValueError(f"no {layer} serves {x2 - x1:.3f} x {y2 - y1:.3f}")

    def serving(self, layer, box):
        found = {(other.left, other.bottom) for key in self.buckets(box)
                 for other in CUT_BUCKETS.get((id(self.layout), layer, key), ()) if box.contains(other.center())}
        return len(found)

    # A metal cut array that lands on an earlier one, on another grid, leaves
    # out its cuts that would overlap or crowd the earlier cuts, so that both
    # decks see one array of legal spacing.
    def crowded(self, layer, box, space):
        grown = box.enlarged(space - 1e-4, space - 1e-4)
        for key in self.buckets(grown):
            for other in CUT_BUCKETS.get((id(self.layout), layer, key), ()):
                if grown.overlaps(other):
                    return True
        return False

    def remember(self, layer, box):
        for key in self.buckets(box):
            CUT_BUCKETS.setdefault((id(self.layout), layer, key), []).append(box)

    @staticmethod
    def buckets(box):
        return [(column, row) for column in range(math.floor(box.left), math.floor(box.right) + 1)
                for row in range(math.floor(box.bottom), math.floor(box.top) + 1)]

    def stack(self, box, lower, upper):
        """Metal from lower to upper over a global box, with every cut between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.cell.shapes(self.layout.layer(*LAYERS[metal])).insert(box)
        plain = Canvas(self.layout, self.cell)
        for metal in METALS[first:last]:
            cut, size, space, enclosure = CUTS[metal]
            plain.cuts(cut, box.left + enclosure, box.bottom + enclosure,
                       box.right - enclosure, box.top - enclosure, size, space)


def wire(canvas, layer, start, end, width):
    """Straight wire between two global points on one axis."""
    half = width / 2
    if abs(start.x - end.x) < 1e-6:
        box = db.DBox(start.x - half, min(start.y, end.y), start.x + half, max(start.y, end.y))
    elif abs(start.y - end.y) < 1e-6:
        box = db.DBox(min(start.x, end.x), start.y - half, max(start.x, end.x), start.y + half)
    else:
        raise ValueError(f"wire from {start} to {end} is not straight")
    plain = Canvas(canvas.layout, canvas.cell)
    return plain.rect(layer, box.left, box.bottom, box.right, box.top)


def joint(canvas, at, width, lower, upper):
    half = width / 2
    canvas.stack(db.DBox(snap(at.x - half), snap(at.y - half), snap(at.x + half), snap(at.y + half)), lower, upper)


def ring(canvas, layer, outer, inner):
    canvas.rect(layer, outer.x1, outer.y1, outer.x2, inner.y1)
    canvas.rect(layer, outer.x1, inner.y2, outer.x2, outer.y2)
    canvas.rect(layer, outer.x1, inner.y1, inner.x1, inner.y2)
    canvas.rect(layer, inner.x2, inner.y1, outer.x2, inner.y2)


# ------------------------------------------------------------------------------
# Tap ring with contacts, li and one metal pin
# ------------------------------------------------------------------------------
def tap_ring(canvas, inner, width, implant, pin_x):
    outer = inner.grown(width)
    ring(canvas, "tap", outer, inner)
    ring(canvas, implant, outer.grown(0.125), inner.grown(-0.125))
    middle = inner.grown(width / 2)
    half = 0.165
    ring(canvas, "li", middle.grown(half), middle.grown(-half))
    for y in (middle.y1, middle.y2):
        canvas.cuts("licon", inner.x1, y - 0.085, inner.x2, y + 0.085, 0.17, 0.33)
    for x in (middle.x1, middle.x2):
        canvas.cuts("licon", x - 0.085, inner.y1, x + 0.085, inner.y2, 0.17, 0.33)
    canvas.rect("mcon", pin_x - 0.085, middle.y2 - 0.085, pin_x + 0.085, middle.y2 + 0.085)
    return middle.y2


# ------------------------------------------------------------------------------
# Switch: finger array in its isolated p-well and deep n-well
# ------------------------------------------------------------------------------
def switch(canvas, groups, finger, gate_right=False):
    """Fingers of each (count, drain net) group side by side, sources shared.

    Drains go to the near bus over the gate bar, on the side of the pins, and
    sources across the tap ring to the far bus. Returns global pins and bus boxes.
    """
    gates = sum(count for count, _ in groups)
    width = wells.diffusion_width(gates)
    rings = wells.outline(gates, finger)
    near_y = finger + wells.NEAR_BUS
    far_y = rings.pwell.y1

    # diffusion and implant
    canvas.rect("diff", 0, 0, width, finger)
    canvas.rect("nsdm", -0.125, -0.125, width + 0.125, finger + 0.125)

    # stripes: net of each, then contacts, li, met1 and vias
    stripes = []
    for index, (count, net) in enumerate(groups):
        for step in range(0 if index == 0 else 1, count + 1):
            far = (count - step) % 2 == 0 if index == 0 else step % 2 == 0
            stripes.append(("far" if far else net, index))
    contacts = math.floor((finger - 0.4 - 0.17) / 0.34) + 1
    span = (contacts - 1) * 0.34 + 0.17
    bottom = snap((finger - span) / 2)
    for number, (net, _) in enumerate(stripes):
        x = number * wells.PITCH
        canvas.cuts("licon", x + 0.265, bottom, x + 0.435, bottom + span, 0.17, 0.17)
        canvas.rect("li", x + 0.185, bottom - 0.08, x + 0.515, bottom + span + 0.08)
        canvas.cuts("mcon", x + 0.265, bottom, x + 0.435, bottom + span, 0.17, 0.19)
        if net == "far":
            canvas.rect("met1", x + 0.175, far_y - wells.BUS, x + 0.525, bottom + span + 0.1)
            canvas.cuts("via", x + 0.275, far_y - wells.BUS + 0.1, x + 0.425, far_y - 0.1, 0.15, 0.17)
        else:
            canvas.rect("met1", x + 0.175, bottom - 0.1, x + 0.525, near_y + wells.BUS)
            canvas.cuts("via", x + 0.275, near_y + 0.1, x + 0.425, near_y + wells.BUS - 0.1, 0.15, 0.17)

    # buses
    pins = {"near": [], "gate": []}
    far_numbers = [n for n, (net, _) in enumerate(stripes) if net == "far"]
    pins["far"] = canvas.rect("met2", far_numbers[0] * wells.PITCH + 0.075, far_y - wells.BUS,
                              far_numbers[-1] * wells.PITCH + 0.625, far_y)
    for index in range(len(groups)):
        numbers = [n for n, (net, group) in enumerate(stripes) if net != "far" and group == index]
        pins["near"].append(canvas.rect("met2", numbers[0] * wells.PITCH + 0.075, near_y,
                                        numbers[-1] * wells.PITCH + 0.625, near_y + wells.BUS))
    # met3 over every bus, which carries the whole switch current to its exit
    for bus in [pins["far"], *pins["near"]]:
        canvas.stack(bus, "met2", "met3")

    # gates, gate bars and contact pads
    bar = (finger + 0.35, finger + 0.95)
    first = 0
    for index, (count, _) in enumerate(groups):
        for gate in range(first, first + count):
            x = gate * wells.PITCH + wells.STRIPE
            canvas.rect("poly", x, -0.13, x + 0.5, bar[0])
        left = first * wells.PITCH + wells.STRIPE
        right = (first + count) * wells.PITCH
        on_right = index == 1 or gate_right
        pad = (width + 0.15, width + wells.PAD) if on_right else (-wells.PAD, -0.15)
        canvas.rect("poly", min(pad[0], left), bar[0], max(pad[1], right), bar[1])
        middle = (pad[0] + pad[1]) / 2
        canvas.cuts("licon", pad[0] + 0.1, bar[0] + 0.215, pad[1] - 0.1, bar[1] - 0.215, 0.17, 0.17)
        canvas.rect("npc", pad[0] - 0.05, bar[0] + 0.065, pad[1] + 0.05, bar[1] - 0.065)
        canvas.rect("li", pad[0] + 0.02, bar[0] + 0.135, pad[1] - 0.02, bar[1] - 0.135)
        canvas.rect("mcon", middle - 0.085, bar[0] + 0.215, middle + 0.085, bar[1] - 0.215)
        canvas.rect("met1", middle - 0.2, bar[0] + 0.155, middle + 0.2, rings.hvi.y2)
        pins["gate"].append(canvas.point(middle, rings.hvi.y2))
        first += count

    # p-well tap ring and nwell ring, pins beside the gate pin
    gate_x = width + (wells.PAD + 0.15) / 2 if gate_right else -(wells.PAD + 0.15) / 2
    toward = -1 if gate_right else 1
    pwell_x, nwell_x = gate_x + toward * BANK, gate_x + 2 * toward * BANK
    if len(groups) > 1 and width + (wells.PAD + 0.15) / 2 - nwell_x < BANK:
        raise ValueError(f"{gates} fingers leave no room for the tracking gate's feed")
    tap_y = tap_ring(canvas, rings.inner, wells.TAP, "psdm", pwell_x)
    ntap_margin = (wells.HOLE + wells.OUTSIDE - wells.NTAP) / 2
    ntap_y = tap_ring(canvas, rings.pwell.grown(ntap_margin), wells.NTAP, "nsdm", nwell_x)
    canvas.rect("met1", pwell_x - 0.2, tap_y - 0.2, pwell_x + 0.2, rings.hvi.y2)
    canvas.rect("met1", nwell_x - 0.2, ntap_y - 0.2, nwell_x + 0.2, rings.hvi.y2)
    ring(canvas, "nwell", rings.nwell, rings.pwell)
    canvas.rect("dnwell", rings.dnwell.x1, rings.dnwell.y1, rings.dnwell.x2, rings.dnwell.y2)
    canvas.rect("hvi", rings.hvi.x1, rings.hvi.y1, rings.hvi.x2, rings.hvi.y2)
    pins["pwell"] = canvas.point(pwell_x, rings.hvi.y2)
    pins["nwell"] = canvas.point(nwell_x, rings.hvi.y2)
    pins["box"] = canvas.box(rings.hvi.x1, rings.hvi.y1, rings.hvi.x2, rings.hvi.y2)
    return pins


# ------------------------------------------------------------------------------
# Poly resistors and MIM capacitor
# ------------------------------------------------------------------------------
def resistor(canvas, kind, width, length):
    """Poly resistor along x, head a below x = 0 and head b beyond length.

    Returns the met1 boxes of both heads.
    """
    head = GENERIC_HEAD if kind == "generic" else PRECISION_HEAD
    canvas.rect("poly", -head, 0, length + head, width)
    canvas.rect("polyres", 0, 0, length, width)
    middle = width / 2
    heads = []
    for x1, x2 in ((-head, 0), (length, length + head)):
        if kind == "generic":
            canvas.cuts("licon", x1 + 0.2, 0.1, x2 - 0.2, width - 0.1, 0.17, 0.17)
            canvas.rect("npc", x1 + 0.1, 0.0, x2 - 0.1, width)
            canvas.rect("li", x1 + 0.12, 0.02, x2 - 0.12, width - 0.02)
            canvas.cuts("mcon", x1 + 0.2, 0.1, x2 - 0.2, width - 0.1, 0.17, 0.19)
            heads.append(canvas.rect("met1", x1 + 0.12, 0.02, x2 - 0.12, width - 0.02))
        else:
            canvas.rect("licon", x1 + 0.1, middle - 0.095, x2 - 0.1, middle + 0.095)
            canvas.rect("li", x1 + 0.02, middle - 0.175, x2 - 0.02, middle + 0.175)
            canvas.cuts("mcon", x1 + 0.1, middle - 0.085, x2 - 0.1, middle + 0.085, 0.17, 0.19)
            heads.append(canvas.rect("met1", x1 + 0.02, middle - 0.3, x2 - 0.02, middle + 0.3))
    if kind != "generic":
        half = max(middle + 0.2, 0.64)
        canvas.rect("psdm", -head - 0.11, -0.11, length + head + 0.11, width + 0.11)
        canvas.rect("npc", -head - 0.095, -0.095, length + head + 0.095, width + 0.095)
        canvas.rect("rpm" if kind == "high" else "urpm",
                    -head - 0.2, middle - half, length + head + 0.2, middle + half)
    return heads


def upright(canvas, kind, width, length, x, y, down=False):
    """Resistor along y centred on x, head a at y, going up or down."""
    head = GENERIC_HEAD if kind == "generic" else PRECISION_HEAD
    if down:
        return resistor(canvas.moved(x - width / 2, y - head, 270), kind, width, length)
    return resistor(canvas.moved(x + width / 2, y + head, 90), kind, width, length)


def upright_length(sizes):
    kind, _, length = sizes
    return length + 2 * (GENERIC_HEAD if kind == "generic" else PRECISION_HEAD)


def mim(canvas, x, y, width, length):
    """Returns the bottom plate (met3) and top plate (met4)."""
    canvas.rect("capm", x, y, x + width, y + length)
    bottom = canvas.rect("met3", x - MIM_MARGIN, y - MIM_MARGIN,
                         x + width + MIM_MARGIN, y + length + MIM_MARGIN)
    top = canvas.rect("met4", x, y, x + width, y + length)
    canvas.cuts("via3", x + 1, y + 1, x + width - 1, y + length - 1, 0.2, MIM_VIA_PITCH - 0.2)
    return bottom, top


# ------------------------------------------------------------------------------
# Device sizes from the netlist
# ------------------------------------------------------------------------------
KINDS = {"res_generic_po": "generic", "res_high_po": "high", "res_xhigh_po": "xhigh"}


class Devices:
    """Every kit device of the netlist, each taken once by the drawing."""

    def __init__(self, path):
        self.left = netlist.core_devices(path, instances=CHAIN + DUMMIES + [
            "Xblk_in", "Xblk_out", "Xfeed_c", "Xfeed_v", "Xvag1", "Xvag2"])

    def take(self, path, model):
        device = self.left.pop(path)
        if device.model != model:
            raise ValueError(f"{path} is {device.model}, drawn as {model}")
        return device

    def has(self, path):
        return path in self.left

    def net(self, path, terminal):
        return self.left[path].nodes[terminal]

    def fingers(self, path):
        device = self.take(path, "nfet_g5v0d10v5")
        count = round(device.params["nf"])
        if abs(count - device.params["nf"]) > 1e-9 or device.params["l"] != 0.5:
            raise ValueError(f"{path}: nf {device.params['nf']} and l {device.params['l']}")
        return count, snap(device.params["w"] / count)

    def resistor(self, path):
        device = self.left.pop(path)
        if device.model not in KINDS:
            raise ValueError(f"{path} is {device.model}, not a poly resistor")
        return KINDS[device.model], device.params["w"], snap(device.params["l"])

    def check_all_taken(self):
        if self.left:
            raise ValueError(f"devices not drawn: {', '.join(sorted(self.left))}")


# ------------------------------------------------------------------------------
# One bridged-T cell with its charge dummy
# ------------------------------------------------------------------------------
def far_centre(groups):
    count = groups[0][0]
    return ((count % 2 + count) * wells.PITCH + wells.STRIPE) / 2


class Cell:
    def __init__(self, devices, name):
        self.name, self.index = name, name[1:]
        dummy = f"Xdum{self.index}.Xd"
        self.tracked = devices.has(f"{name}.Xthru.Xk")
        through, self.finger_t = devices.fingers(f"{name}.Xthru.Xm")
        self.feeds_t = {"gate": devices.resistor(f"{name}.Xthru.Xrg"),
                        "pwell": devices.resistor(f"{name}.Xthru.Xwell.Xrw"),
                        "nwell": devices.resistor(f"{name}.Xthru.Xwell.Xrd")}
        if self.tracked:
            tracking, finger = devices.fingers(f"{name}.Xthru.Xk")
            if finger != self.finger_t:
                raise ValueError(f"{name}: tracking fingers of {finger} um, switch of {self.finger_t} um")
            self.through = [(through, "a"), (tracking, "k")]
            self.feeds_t["gatek"] = devices.resistor(f"{name}.Xthru.Xrk")
        else:
            self.through = [(through, "a")]
        shunt, self.finger_s = devices.fingers(f"{name}.Xshunt.Xm")
        self.shunt = [(shunt, "vag")]
        self.feeds_s = {"gate": devices.resistor(f"{name}.Xshunt.Xrg"),
                        "pwell": devices.resistor(f"{name}.Xshunt.Xwell.Xrw"),
                        "nwell": devices.resistor(f"{name}.Xshunt.Xwell.Xrd")}
        count, self.finger_d = devices.fingers(f"{dummy}.Xm")
        self.dummy = [(count, "vag")]
        self.dummy_gate = devices.net(f"{dummy}.Xrg", 0)
        if self.dummy_gate not in (f"gt{self.index}", f"gs{self.index}"):
            raise ValueError(f"{dummy}: gate on {self.dummy_gate}, not on its cell's gt or gs line")
        self.feeds_d = {"gate": devices.resistor(f"{dummy}.Xrg"),
                        "pwell": devices.resistor(f"{dummy}.Xwell.Xrw"),
                        "nwell": devices.resistor(f"{dummy}.Xwell.Xrd")}
        self.arm = devices.resistor(f"{name}.Xra")
        if devices.resistor(f"{name}.Xrb") != self.arm:
            raise ValueError(f"{name}: the two arms differ")
        self.r1 = devices.resistor(f"{name}.Xr1")
        self.r4 = devices.resistor(f"{name}.Xr4")
        self.capped = devices.has(f"{name}.Xcs")
        if self.capped:
            mim = devices.take(f"{name}.Xcs", "cap_mim_m3_1").params
            self.mim = snap(mim["w"]), snap(mim["l"])
            self.rf = devices.resistor(f"{name}.Xrf")
        self.plan()

    def plan(self):
        """Positions across the cell, from its left edge."""
        self.rings_t = wells.outline(sum(n for n, _ in self.through), self.finger_t)
        self.rings_s = wells.outline(self.shunt[0][0], self.finger_s)
        self.rings_d = wells.outline(self.dummy[0][0], self.finger_d)
        self.arm_length = self.arm[2] + 2 * GENERIC_HEAD
        r4_reach = self.r4[2] + GENERIC_HEAD

        # arms, R4 and the shunt switch under R4's far head
        shunt_left = self.arm_length + 0.5 + r4_reach - far_centre(self.shunt) + self.rings_s.hvi.x1
        self.arms_x = max(LANE, LANE - shunt_left)
        self.m_x = self.arms_x + self.arm_length + 0.5
        self.r4b_x = self.m_x + r4_reach
        self.shunt_x = self.r4b_x - far_centre(self.shunt)
        self.dummy_x = (self.shunt_x + self.rings_s.hvi.x2 + WELL_SPACE - self.rings_d.hvi.x1)
        self.vag_s_x = self.shunt_x + self.rings_s.hvi.x1 - LANE / 2
        self.vag_d_x = self.dummy_x + self.rings_d.hvi.x2 + LANE / 2
        self.gt_return_x = self.dummy_x + self.rings_d.hvi.x1 - WELL_SPACE / 2
        arms_right = self.arms_x + 2 * self.arm_length + 1.0

        # through switch and its chain wires; a capped cell's R1 stands between
        # the switch and the b line, which runs down its far head
        if self.tracked:
            self.b_offset = 3.5
        else:
            self.b_offset = R1_GAP + GENERIC_HEAD + self.r1[2] + GENERIC_HEAD / 2
        self.through_x = max(LANE - self.rings_t.hvi.x1,
                             arms_right + 3.0 - self.b_offset - self.rings_t.hvi.x2)
        right = self.through_x + self.rings_t.hvi.x2
        self.a_x = LANE / 2
        self.b_x = right + self.b_offset
        self.r1_x = right + R1_GAP + GENERIC_HEAD

        # dummy gate on gt: a line up between shunt and dummy, clear of the through switch
        if self.dummy_gate == f"gt{self.index}":
            if self.gt_return_x - LINE / 2 < self.b_x + RF_LINE / 2 + 1.0:
                raise ValueError(f"{self.name}: no room for the dummy's gate line beside the through switch")

        # MIM over the arms, its feed resistor below R4's near head
        if self.capped:
            if self.arm_length - GENERIC_HEAD < self.mim[0] / 2 + MIM_SPACE:
                raise ValueError(f"{self.name}: no room for the MIM between the arms' outer heads")
            self.rf_x = self.m_x - FEED_SHIFT
            if self.rf_x + self.rf[1] / 2 + 0.5 > self.vag_s_x - RF_LINE / 2:
                raise ValueError(f"{self.name}: no room for the MIM's feed left of the vag line")
        self.width = snap(max(right + LANE, self.vag_d_x + LANE / 2, arms_right + 3.0))

    @property
    def reach_up(self):
        """Height of the arms, or of the MIM with its stack on the middle node, above the chain row."""
        return max(self.arm[1] / 2, self.mim[1] / 2 + 1.1 if self.capped else 0.0)

    @property
    def through_height(self):
        return self.rings_t.hvi.y2 - self.rings_t.hvi.y1

    @property
    def bottom_height(self):
        return max(self.rings_s.hvi.y2 - self.rings_s.hvi.y1, self.rings_d.hvi.y2 - self.rings_d.hvi.y1)


# ------------------------------------------------------------------------------
# Drawing a cell
# ------------------------------------------------------------------------------
def point(x, y):
    return db.DPoint(snap(x), snap(y))


def exit_to(canvas, bus, x):
    """Bus carried sideways on met2 to a vertical met3 line at x; returns the line's top."""
    middle = bus.center().y
    canvas.rect("met2", min(bus.left, x - RF_LINE / 2), bus.bottom, max(bus.right, x + RF_LINE / 2), bus.top)
    joint(canvas, point(x, middle), RF_LINE, "met2", "met3")
    return point(x, middle)


def feed_bank(canvas, feeds, pins, down):
    """Feed resistors on the pins of a switch; returns the far heads' centres."""
    step = -1.0 if down else 1.0
    ends = {}
    for name, pin in pins.items():
        kind, width, length = feeds[name]
        _, far = upright(canvas, kind, width, length, pin.x, pin.y + step, down)
        wire(canvas, "met1", pin, point(pin.x, pin.y + 1.5 * step), 0.4)
        canvas.stack(far, "met1", "met2")
        ends[name] = point(far.center().x, far.center().y)
    return ends


def drop(canvas, head, bus, jog_y):
    """R1's head carried down on met2 and met3 into a drain bus, with a jog above the bus to reach it."""
    x = head.center().x
    land = snap(min(max(x, bus.left + DROP), bus.right - DROP))
    pieces = [wire(canvas, "met2", point(x, head.center().y), point(x, jog_y - DROP / 2), DROP)]
    if abs(land - x) > 1e-6:
        pieces.append(wire(canvas, "met2", point(x, jog_y), point(land, jog_y), DROP))
    pieces.append(wire(canvas, "met2", point(land, jog_y + DROP / 2), point(land, bus.center().y), DROP))
    for piece in pieces:
        canvas.stack(piece, "met2", "met3")


def to_bus(canvas, start, y):
    end = point(start.x, y)
    wire(canvas, "met2", start, end, LINE)
    joint(canvas, end, 1.0, "met2", "met3")


def draw_mim(canvas, cell, x0, rows, middle, r4_head):
    """MIM across m and p over the arms, with its high-poly feed below R4."""
    side, length = cell.mim
    m_x = x0 + cell.m_x
    left, bottom = snap(m_x - side / 2), snap(rows.chain - length / 2)
    _, top = mim(canvas, left, bottom, side, length)

    # bottom plate grown up to a stack on the middle node, clear of capm
    tab = canvas.rect("met1", middle.left, middle.top - 0.5, middle.right, top.top + 1.1)
    return_x = x0 + cell.rf_x - RETURN_SHIFT
    canvas.stack(db.DBox(min(tab.left, return_x - 0.5), top.top + 0.1, tab.right, top.top + 1.1), "met1", "met3")

    # feed resistor, near head on p and far head back to m on met2
    rf_x = x0 + cell.rf_x
    feed_top = r4_head.bottom - FEED_GAP
    near, far = upright(canvas, *cell.rf, rf_x, feed_top, down=True)
    canvas.rect("met1", near.left, near.top - 1.0, r4_head.right, r4_head.bottom + 0.5)
    pad_x = (rf_x + m_x) / 2
    pad_y = (r4_head.bottom + feed_top) / 2
    joint(canvas, point(pad_x, pad_y), 1.0, "met1", "met4")
    canvas.rect("met4", pad_x - 0.5, pad_y - 0.5, pad_x + 0.5, top.bottom + 1.0)
    canvas.stack(far, "met1", "met2")
    wire(canvas, "met2", point(rf_x, far.center().y), point(return_x, far.center().y), LINE)
    wire(canvas, "met2", point(return_x, far.center().y - LINE / 2), point(return_x, top.top + 0.6), LINE)


def draw_cell(canvas, cell, x0, rows):
    index, name = cell.index, cell.name

    # through switch and its feeds
    through = switch(canvas.moved(x0 + cell.through_x, rows.through - cell.rings_t.hvi.y1), cell.through, cell.finger_t)
    top = rows.through + cell.through_height
    pins = {"gate": through["gate"][0], "pwell": through["pwell"], "nwell": through["nwell"]}
    if cell.tracked:
        pins["gatek"] = through["gate"][1]
    ends = feed_bank(canvas, cell.feeds_t, pins, down=False)
    gate_line = wire(canvas, "met2", ends["gate"], point(ends["gate"].x, rows.top), LINE)
    canvas.label("met2.label", f"gt{index}", gate_line.center().x, rows.top - 0.3)
    to_bus(canvas, ends["pwell"], rows.vwell_top)
    to_bus(canvas, ends["nwell"], rows.vddh_top)
    if cell.tracked:
        to_bus(canvas, ends["gatek"], rows.vddh_top)

    # through switch to the chain
    a_x, b_x = x0 + cell.a_x, x0 + cell.b_x
    bus_a = through["near"][0]
    a_top = exit_to(canvas, bus_a, a_x)
    b_top = exit_to(canvas, through["far"], b_x)
    wire(canvas, "met3", a_top, point(a_x, rows.chain), RF_LINE)

    # bridge resistor R1: in a tracked cell above the gap between the a and k
    # buses, in a capped cell beside the switch from the a bus to the b line,
    # so that no node needs a line across the cell
    kind, width, length = cell.r1
    if cell.tracked:
        bus_k = through["near"][1]
        r1_x, r1_y = (bus_a.right + bus_k.left) / 2 - length / 2, top + R1_LIFT
    else:
        r1_x, r1_y = x0 + cell.r1_x, bus_a.top - width
    head_a, head_b = resistor(canvas.moved(r1_x, r1_y), kind, width, length)
    if cell.tracked:
        for head in (head_a, head_b):
            canvas.stack(head, "met1", "met2")
        jog_y = snap((bus_a.top + top) / 2)
        drop(canvas, head_a, bus_a, jog_y)
        drop(canvas, head_b, bus_k, jog_y)
    else:
        # the stacks cover part of each head, whose met1 collects the rest
        canvas.stack(db.DBox(head_a.left, bus_a.bottom, head_a.right, bus_a.top), "met1", "met2")
        canvas.stack(canvas.box(bus_a.right - 0.5, bus_a.bottom, head_a.right, bus_a.top), "met2", "met3")
        canvas.stack(db.DBox(head_b.left, head_b.bottom, head_b.right, head_b.bottom + 1.5), "met1", "met2")
        wire(canvas, "met2", point(b_x, head_b.bottom + 1.5), b_top, DROP)
    wire(canvas, "met3", b_top, point(b_x, rows.chain), RF_LINE)

    # arms, drawn alike side by side
    kind, width, length = cell.arm
    arm_x = x0 + cell.arms_x + GENERIC_HEAD
    arm_a = resistor(canvas.moved(arm_x, rows.chain - width / 2), kind, width, length)
    arm_b = resistor(canvas.moved(arm_x + cell.arm_length + 1.0, rows.chain - width / 2), kind, width, length)
    middle = canvas.rect("met1", arm_a[1].left, arm_a[1].bottom, arm_b[0].right, arm_a[1].top)
    canvas.stack(arm_a[0], "met1", "met3")
    canvas.stack(arm_b[1], "met1", "met3")
    wire(canvas, "met3", point(arm_a[0].center().x, rows.chain), point(x0, rows.chain), RF_WIDE)
    m_x = x0 + cell.m_x
    if cell.tracked:
        # arm b straight up to the source bus, and only b's own line on to the next cell
        up = point(arm_b[1].center().x, through["far"].center().y)
        wire(canvas, "met3", point(up.x, rows.chain), up, RF_LINE)
        joint(canvas, up, RF_LINE, "met2", "met3")
        wire(canvas, "met3", point(b_x, rows.chain), point(x0 + cell.width, rows.chain), RF_WIDE)
    else:
        wire(canvas, "met3", point(arm_b[1].center().x, rows.chain), point(x0 + cell.width, rows.chain), RF_WIDE)

    # shunt resistor R4 from the middle node, or from the MIM's top plate
    kind, width, length = cell.r4
    r4_a, r4_b = resistor(canvas.moved(m_x + GENERIC_HEAD / 2, rows.r4 - width / 2), kind, width, length)
    if cell.capped:
        draw_mim(canvas, cell, x0, rows, middle, r4_a)
    else:
        canvas.rect("met1", m_x - 0.3, r4_a.top - 0.5, m_x + 0.3, middle.bottom + 0.5)
    canvas.stack(r4_b, "met1", "met3")

    # shunt switch, under R4's far head
    shunt = switch(canvas.moved(x0 + cell.shunt_x, rows.switches + cell.rings_s.hvi.y1, mirror=True),
                   cell.shunt, cell.finger_s, gate_right=True)
    far = shunt["far"]
    wire(canvas, "met3", point(r4_b.center().x, r4_b.center().y), point(r4_b.center().x, far.center().y), RF_LINE)
    joint(canvas, point(r4_b.center().x, far.center().y), 1.6, "met2", "met3")
    vag_top = exit_to(canvas, shunt["near"][0], x0 + cell.vag_s_x)
    wire(canvas, "met3", vag_top, point(vag_top.x, rows.vag), RF_LINE)

    # charge dummy beside it, both buses on vag
    dummy = switch(canvas.moved(x0 + cell.dummy_x, rows.switches + cell.rings_d.hvi.y1, mirror=True),
                   cell.dummy, cell.finger_d)
    vag_d_x = x0 + cell.vag_d_x
    near_top = exit_to(canvas, dummy["near"][0], vag_d_x)
    vag_top = exit_to(canvas, dummy["far"], vag_d_x)
    wire(canvas, "met3", vag_top, point(vag_top.x, rows.vag), RF_LINE)

    # one vag line takes both buses, so the drain bus's joint must lie on it
    if not rows.vag < near_top.y < vag_top.y:
        raise ValueError(f"{name}: the dummy's drain bus is not between its source bus and vag")

    # shunt and dummy feeds, one gate line for both
    for feeds, box in ((cell.feeds_s, shunt), (cell.feeds_d, dummy)):
        ends = feed_bank(canvas, feeds, {"gate": box["gate"][0], "pwell": box["pwell"], "nwell": box["nwell"]},
                         down=True)
        to_bus(canvas, ends["pwell"], rows.vwell_bottom)
        to_bus(canvas, ends["nwell"], rows.vddh_bottom)
        if box is shunt:
            shunt_gate = ends["gate"]
            line = wire(canvas, "met2", shunt_gate, point(shunt_gate.x, rows.bottom), LINE)
            canvas.label("met2.label", f"gs{index}", line.center().x, rows.bottom + 0.3)
        elif cell.dummy_gate == f"gt{index}":
            # up the gap between shunt and dummy to the top of the gt line
            return_x = x0 + cell.gt_return_x
            return_y = rows.top - 0.5
            wire(canvas, "met2", ends["gate"], point(return_x - LINE / 2, ends["gate"].y), LINE)
            wire(canvas, "met2", point(return_x, ends["gate"].y), point(return_x, return_y + LINE / 2), LINE)
            wire(canvas, "met2", point(gate_line.center().x, return_y), point(return_x, return_y), LINE)
        else:
            join = point(ends["gate"].x, rows.join)
            wire(canvas, "met2", ends["gate"], join, LINE)
            wire(canvas, "met1", join, point(shunt_gate.x, rows.join), LINE)
            joint(canvas, join, LINE, "met1", "met2")
            joint(canvas, point(shunt_gate.x, rows.join), LINE, "met1", "met2")


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def draw(path):
    devices = Devices(path)
    cells = [Cell(devices, name) for name in CHAIN]
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell("spanstep_core"))

    # rows, from the top edge of the tallest through switch at y = 0
    rows = SimpleNamespace()
    arm_width = max(cell.arm[1] for cell in cells)
    r4_width = max(cell.r4[1] for cell in cells)
    top_bank = max(upright_length(feed) for cell in cells for feed in cell.feeds_t.values())
    bottom_bank = max(upright_length(feed) for cell in cells
                      for feed in list(cell.feeds_s.values()) + list(cell.feeds_d.values()))
    rows.vwell_top = snap(1.0 + top_bank + 2.5)
    rows.vddh_top = rows.vwell_top + 3.0
    rows.top = rows.vddh_top + 2.0
    # through switches bottom-aligned, the tallest with its top at y = 0
    rows.through = -max(cell.through_height for cell in cells)
    rows.chain = snap(rows.through - ROW_GAP - max(cell.reach_up for cell in cells))
    rows.r4 = snap(rows.chain - arm_width / 2 - ROW_GAP - r4_width / 2)
    rows.switches = snap(rows.r4 - r4_width / 2 - 3.0)
    rows.join = snap(rows.switches - max(cell.bottom_height for cell in cells) - 1.0 - bottom_bank - 1.0)
    rows.vag = rows.join - 3.0
    rows.vwell_bottom = rows.vag - 4.0
    rows.vddh_bottom = rows.vwell_bottom - 3.0

    # input DC block, vbias feeds and the vag capacitor under the block
    block_in = devices.take("Xblk_in", "cap_mim_m3_1").params
    vag_in = devices.take("Xvag1", "cap_mim_m3_1").params
    plate_in, top_in = mim(canvas, MIM_MARGIN, rows.chain - block_in["l"] / 2, block_in["w"], block_in["l"])
    vag_y = plate_in.bottom - 3.0 - MIM_MARGIN - vag_in["l"]
    vag_plate_in, vag_top_in = mim(canvas, MIM_MARGIN, vag_y, vag_in["w"], vag_in["l"])
    rows.bottom = snap(min(rows.vddh_bottom - 4.0, vag_plate_in.bottom - 3.0))
    landing = plate_in.right + 1.5
    for plate, y in ((top_in, rows.chain), (vag_top_in, rows.vag)):
        canvas.rect("met4", plate.right - 1.0, y - RF_WIDE / 2, landing + 2.5, y + RF_WIDE / 2)
        canvas.stack(db.DBox(landing, y - RF_WIDE / 2, landing + 2.5, y + RF_WIDE / 2), "met3", "met4")
    canvas.label("met3.label", "rf_in", plate_in.left + 0.5, rows.chain)

    feed_x = landing + 8.0
    cells_x = feed_x + 8.0
    chain_feed = devices.resistor("Xfeed_c")
    vag_feed = devices.resistor("Xfeed_v")
    feed_top = rows.chain - RF_WIDE / 2 - 1.0
    head, vbias_head = upright(canvas, *chain_feed, feed_x, feed_top, down=True)
    canvas.stack(head, "met1", "met3")
    wire(canvas, "met3", point(feed_x, rows.chain), point(feed_x, head.center().y), RF_LINE)
    vag_head, vag_end = upright(canvas, *vag_feed, feed_x + 3.0, vbias_head.top + 0.02, down=True)
    canvas.rect("met1", vbias_head.left, vbias_head.bottom, vag_head.right, vbias_head.top)
    canvas.stack(vbias_head, "met1", "met2")
    line = wire(canvas, "met2", point(feed_x, vbias_head.center().y), point(feed_x, rows.bottom), LINE)
    canvas.label("met2.label", "vbias", line.center().x, rows.bottom + 0.3)
    canvas.stack(vag_end, "met1", "met2")
    to_bus(canvas, point(vag_end.center().x, vag_end.center().y), rows.vag)

    # cells in chain order
    x = cells_x
    # the chain node n2 is labelled, because the sequence and transition
    # benches probe its DC level
    for position, cell in enumerate(cells):
        if position == 2:
            canvas.label("met3.label", "n2", x, rows.chain)
        draw_cell(canvas, cell, x, rows)
        x += cell.width
    wire(canvas, "met3", point(landing, rows.chain), point(cells_x, rows.chain), RF_WIDE)

    # well supplies joined at the right end, then the output block
    joins = {"vwell": (x + 2.0, rows.vwell_top, rows.vwell_bottom),
             "vddh": (x + 5.0, rows.vddh_top, rows.vddh_bottom)}
    for name, (join_x, top, bottom) in joins.items():
        wire(canvas, "met2", point(join_x, top), point(join_x, bottom), LINE)
        joint(canvas, point(join_x, top), 1.0, "met2", "met3")
        joint(canvas, point(join_x, bottom), 1.0, "met2", "met3")
        wire(canvas, "met3", point(0, top), point(join_x + 0.5, top), 1.5)
        wire(canvas, "met3", point(cells_x - 2.0, bottom), point(join_x + 0.5, bottom), 1.5)
        canvas.label("met3.label", name, 0.5, top)
    block_out = devices.take("Xblk_out", "cap_mim_m3_1").params
    vag_out = devices.take("Xvag2", "cap_mim_m3_1").params
    landing_out = x + 10.0
    block_x = landing_out + 2.5 + 1.5 + MIM_MARGIN
    plate_out, top_out = mim(canvas, block_x, rows.chain - block_out["l"] / 2, block_out["w"], block_out["l"])
    vag_plate_out, vag_top_out = mim(canvas, block_x, plate_out.bottom - 3.0 - MIM_MARGIN - vag_out["l"],
                                     vag_out["w"], vag_out["l"])
    for plate, y in ((top_out, rows.chain), (vag_top_out, rows.vag)):
        canvas.rect("met4", landing_out, y - RF_WIDE / 2, plate.left + 1.0, y + RF_WIDE / 2)
        canvas.stack(db.DBox(landing_out, y - RF_WIDE / 2, landing_out + 2.5, y + RF_WIDE / 2), "met3", "met4")
    wire(canvas, "met3", point(x, rows.chain), point(landing_out + 2.5, rows.chain), RF_WIDE)
    # the vag row carries every shunt current to the banks, so met4 doubles it
    vag_row = wire(canvas, "met3", point(landing, rows.vag), point(landing_out + 2.5, rows.vag), RF_WIDE)
    canvas.stack(vag_row, "met3", "met4")
    canvas.label("met3.label", "rf_out", plate_out.right - 0.5, rows.chain)
    right = plate_out.right

    # substrate tap along the bottom edge, tied to the vag capacitors' plates
    bottom = rows.bottom
    canvas.rect("tap", 0.5, bottom + 0.3, right - 0.5, bottom + 0.9)
    canvas.rect("psdm", 0.375, bottom + 0.175, right - 0.375, bottom + 1.025)
    canvas.cuts("licon", 0.6, bottom + 0.515, right - 0.6, bottom + 0.685, 0.17, 0.33)
    canvas.rect("li", 0.5, bottom + 0.2, right - 0.5, bottom + 1.0)
    canvas.cuts("mcon", 0.6, bottom + 0.515, right - 0.6, bottom + 0.685, 0.17, 0.83)
    strip = canvas.rect("met1", 0.5, bottom + 0.1, right - 0.5, bottom + 1.1)
    for plate in (vag_plate_in, vag_plate_out):
        tab = canvas.rect("met3", plate.left + 10.0, bottom + 0.1, plate.left + 30.0, plate.bottom + 0.5)
        canvas.stack(db.DBox(tab.left, strip.bottom, tab.right, strip.top), "met1", "met3")
    canvas.label("met1.label", "vss", right / 2, bottom + 0.6)
    canvas.label("substrate", "vss", right / 2, bottom + 0.6)

    devices.check_all_taken()
    return layout


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: core.py NETLIST GDS")
    layout = draw(sys.argv[1])
    gds = Path(sys.argv[2])
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))


if __name__ == "__main__":
    main()
