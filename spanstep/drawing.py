# ==============================================================================
# drawing.py   nets, devices and ports of the drawn core
# ==============================================================================
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from spanstep import parasitics
from spanstep.rnet import LABELS, LAYERS

# the MOS model holds the diffusion within nrd = 0.14/w squares of the
# channel, so the stripes' ports sit that far from the gate edge
CHANNEL_SIDE_UM = 0.14
PORT_UM = 0.05
PIN_UM = 0.5


@dataclass
class Head:
    """One head of a poly resistor: its poly, the cuts on it and its net."""

    poly: db.Region
    edge: db.Polygon
    cuts: db.Region
    net: str


@dataclass
class Resistor:
    body: db.Polygon
    width: float
    length: float
    heads: list
    generic: bool


@dataclass
class Gate:
    net: str
    box: db.Box
    sides: dict = field(default_factory=dict)    # net: [port strips]


@dataclass
class Mim:
    capm: db.Polygon
    top: str
    bottom: str


class Drawing:
    """The core's GDS with its nets traced through every conductor and cut."""

    def __init__(self, gds):
        gds = Path(gds)
        if not gds.is_file():
            raise ValueError(f"missing file {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        flat = {name: db.Region(self.top.begin_shapes_rec(self.layout.layer(*number))).merged()
                for name, number in LAYERS.items()}
        for name in ("diff", "poly", "licon", "li", "met3"):
            if flat[name].is_empty():
                raise ValueError(f"{gds}: no {name}")
        self.flat = flat
        self._trace()
        self.resistors = self._resistors()
        self.gates = self._gates()
        self.mims = self._mims()
        self.pins = self._pins()

    # --------------------------------------------------------------------------
    # Connectivity
    # --------------------------------------------------------------------------
    def _trace(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        drawn = {name: l2n.make_layer(self.layout.layer(*number), f"drawn_{name}") for name, number in LAYERS.items()}
        layer = {
            "poly": drawn["poly"] - drawn["polyres"],
            "sd": drawn["diff"] - drawn["poly"],
            "tap": drawn["tap"],
            "licon": drawn["licon"], "li": drawn["li"], "mcon": drawn["mcon"], "met1": drawn["met1"],
            "via": drawn["via"], "met2": drawn["met2"], "via2": drawn["via2"], "met3": drawn["met3"],
            # via3 on a MIM lands on its top plate, elsewhere on met3
            "via3": drawn["via3"] - drawn["capm"], "plate_via": drawn["via3"] & drawn["capm"],
            "capm": drawn["capm"], "met4": drawn["met4"],
        }
        for name in ("poly", "sd", "via3", "plate_via"):
            l2n.register(layer[name], name)
        for name in layer:
            l2n.connect(layer[name])
        for lower, cut, upper in (("poly", "licon", "li"), ("sd", "licon", "li"), ("tap", "licon", "li"),
                                  ("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                                  ("met3", "via3", "met4"), ("capm", "plate_via", "met4")):
            l2n.connect(layer[lower], layer[cut])
            l2n.connect(layer[cut], layer[upper])
        for name, number in LABELS.items():
            texts = l2n.make_text_layer(self.layout.layer(*number), f"{name}_label")
            l2n.connect(layer[name], texts)
        l2n.extract_netlist()
        self.l2n = l2n
        self.layer = layer
        self.circuit = l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise ValueError(f"no circuit {self.top.name} traced")

    def net_at(self, layer, point):
        """Name of the net under a point of a layer, or None."""
        net = self.l2n.probe_net(self.layer[layer], point)
        if net is None:
            return None
        return net.name or f"${net.cluster_id}"

    def net_object(self, name):
        for net in self.circuit.each_net():
            if (net.name or f"${net.cluster_id}") == name:
                return net
        raise ValueError(f"no net {name} in the drawing")

    def shapes(self, name, layer):
        return self.l2n.shapes_of_net(self.net_object(name), self.layer[layer], True).merged()

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    def _resistors(self):
        """Every poly resistor with its heads: body on 66/13, heads where its poly runs on."""
        poly, body = self.flat["poly"], self.flat["polyres"] & self.flat["poly"]
        implant = self.flat["rpm"] + self.flat["urpm"]
        found = []
        for piece in body.each():
            piece_region = db.Region(piece)
            strip = poly.interacting(piece_region)
            heads = []
            for head in (strip - body).interacting(piece_region).each():
                head_region = db.Region(head)
                cuts = self.flat["licon"] & head_region
                if cuts.is_empty():
                    raise ValueError(f"resistor head at {head.bbox()} has no contact")
                # a port strip of the head's poly along the body's edge
                edge = (head_region & piece_region.sized(round(PORT_UM / self.dbu))).merged()
                if edge.count() != 1:
                    raise ValueError(f"resistor head at {head.bbox()} meets its body {edge.count()} times")
                centre = next(cuts.each()).bbox().center()
                net = self.net_at("li", centre)
                if net is None:
                    raise ValueError(f"no li over the contacts of the head at {head.bbox()}")
                heads.append(Head(head_region, next(edge.each()), cuts, net))
            if len(heads) != 2:
                raise ValueError(f"resistor body at {piece.bbox()} has {len(heads)} heads")
            box = piece.bbox()
            along_x = abs(heads[0].edge.bbox().center().x - heads[1].edge.bbox().center().x) > 0
            width, length = (box.height(), box.width()) if along_x else (box.width(), box.height())
            found.append(Resistor(piece, width * self.dbu, length * self.dbu, heads,
                                  piece_region.interacting(implant).is_empty()))
        return found

    def _gates(self):
        """Every transistor finger, with port strips on both sides of its channel."""
        diff, poly = self.flat["diff"], self.flat["poly"]
        sd = diff - poly
        near = round(CHANNEL_SIDE_UM / self.dbu)
        far = round((CHANNEL_SIDE_UM + PORT_UM) / self.dbu)
        found = []
        for piece in (diff & poly).each():
            box = piece.bbox()
            gate_net = self.net_at("poly", box.center())
            if gate_net is None:
                raise ValueError(f"gate at {box} on no net")
            gate = Gate(gate_net, box)
            ring = db.Region(piece).sized(far) - db.Region(piece).sized(near)
            for stripe in sd.interacting(db.Region(piece).sized(1)).each():
                strip = (ring & db.Region(stripe)).merged()
                if strip.is_empty():
                    raise ValueError(f"gate at {box}: stripe at {stripe.bbox()} narrower than its port")
                net = self.net_at("sd", stripe.bbox().center())
                gate.sides.setdefault(net, []).extend(strip.each())
            found.append(gate)
        return found

    def _mims(self):
        found = []
        for capm in self.flat["capm"].each():
            centre = capm.bbox().center()
            top, bottom = self.net_at("capm", centre), self.net_at("met3", centre)
            if top is None or bottom is None:
                raise ValueError(f"MIM at {capm.bbox()} lacks a plate")
            found.append(Mim(capm, top, bottom))
        return found

    def _pins(self):
        """Port region of each labelled pin on met3: its metal within PIN_UM of the label."""
        found = {}
        texts = db.Texts(self.top.begin_shapes_rec(self.layout.layer(*LABELS["met3"])))
        half = round(PIN_UM / 2 / self.dbu)
        for text in texts.each():
            point = text.bbox().center()
            box = db.Region(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))
            metal = (self.flat["met3"] & box).merged()
            if metal.count() != 1:
                raise ValueError(f"pin {text.string} is on {metal.count()} met3 shapes")
            found[text.string] = next(metal.each())
        return found

    # --------------------------------------------------------------------------
    # Named nodes of the chain
    # --------------------------------------------------------------------------
    def extraction(self):
        """Devices on the drawing's nets in the form that spanstep/parasitics.py reads."""
        resistors, feeds = [], []
        for resistor in self.resistors:
            nets = [head.net for head in resistor.heads]
            if resistor.generic:
                resistors.append((*nets, resistor.width, resistor.length))
            else:
                feeds.append(tuple(nets))
        transistors = []
        for number, gate in enumerate(self.gates):
            sides = sorted(gate.sides)
            drain, source = (sides * 2)[:2]
            transistors.append((drain, gate.net, source, f"body_{gate.net}"))
        mims = [(mim.top, mim.bottom) for mim in self.mims]
        return parasitics.Extraction([], resistors, mims, transistors, feeds, [])
