# ==============================================================================
# rnet.py   resistance of the RF path from the drawn core
# ==============================================================================
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "urpm": (79, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------
# Conductors and cuts of the extractor, each with its parameter in the kit's
# r+c file, its temperature coefficients in models_resistors.spice and their
# reference temperature. Poly takes res_generic_po's body coefficients, about
# the simulator's 27 C, so that a head follows the body it ends.
CONDUCTORS = {
    "poly": ("rp1",    "tc1rsgpu", "tc2rsgpu", 27.0),
    "sd":   ("rdn_hv", "tc1rsn_h", "tc2rsn_h", 30.0),
    "li":   ("rl1",    "tc1rl1",   "tc2rl1",   30.0),
    "met1": ("rm1",    "tc1sky130_fd_pr__res_generic_m1", "tc2sky130_fd_pr__res_generic_m1", 30.0),
    "met2": ("rm2",    "tc1sky130_fd_pr__res_generic_m2", "tc2sky130_fd_pr__res_generic_m2", 30.0),
    "met3": ("rm3",    "tc1sky130_fd_pr__res_generic_m3", "tc2sky130_fd_pr__res_generic_m3", 30.0),
    "met4": ("rm4",    "tc1sky130_fd_pr__res_generic_m4", "tc2sky130_fd_pr__res_generic_m4", 30.0),
}
# cut layer, lower and upper conductor, drawn cut side in um
CUTS = {
    "licon_poly": ("licon", "poly", "li",   0.17, ("rcp1",   "tc1rcgp",  "tc2rcgp",  30.0)),
    "licon_sd":   ("licon", "sd",   "li",   0.17, ("rcn",    "tc1rcn",   "tc2rcn",   30.0)),
    "mcon":       ("mcon",  "li",   "met1", 0.17, ("rcl1",   "tc1rcl1",  "tc2rcl1",  30.0)),
    "via":        ("via",   "met1", "met2", 0.15, ("rcvia",  "tc1rvia",  "tc2rvia",  30.0)),
    "via2":       ("via2",  "met2", "met3", 0.20, ("rcvia2", "tc1rvia2", "tc2rvia2", 30.0)),
    "via3":       ("via3",  "met3", "met4", 0.20, ("rcvia3", "tc1rvia3", "tc2rvia3", 30.0)),
}
CONDUCTOR_IDS = {name: index for index, name in enumerate(CONDUCTORS)}
CUT_IDS = {name: 100 + index for index, name in enumerate(CUTS)}
# the simulator's nominal temperature, about which the netlist's coefficients are given
TNOM_C = 27.0
PARAMETER = re.compile(r"(?:^|[\s+])(\w+)\s*=\s*([-+0-9.eE]+)\s*(?=$|[\s;])", re.MULTILINE)


def kit_parameters(*paths):
    """Every plain number that a .param line of the kit files sets."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"missing file {path}")
        for line in path.read_text(errors="replace").splitlines():
            if line.lstrip().startswith("*"):
                continue
            for name, text in PARAMETER.findall(line):
                found.setdefault(name, float(text))
    return found


def kit_values(parameters, temperature):
    """Sheet resistance of each conductor (ohm/sq) and cut resistance (ohm) at a temperature."""

    def heated(name, tc1, tc2, tref):
        missing = [key for key in (name, tc1, tc2) if key not in parameters]
        if missing:
            raise ValueError(f"the kit files set no {', '.join(missing)}")
        delta = temperature - tref
        return parameters[name] * (1.0 + parameters[tc1] * delta + parameters[tc2] * delta**2)

    sheets = {layer: heated(*entry) for layer, entry in CONDUCTORS.items()}
    cuts = {cut: heated(*entry[4]) for cut, entry in CUTS.items()}
    return sheets, cuts


# ------------------------------------------------------------------------------
# Network of one conductor group
# ------------------------------------------------------------------------------
@dataclass
class Network:
    """Resistive network of one net at unit sheet and cut resistance.

    Each element is (node, node, kind, factor): its resistance is factor
    times the sheet resistance of conductor kind, or times the resistance of
    one cut of kind. terminals maps each terminal's name to its port nodes.
    """

    elements: list
    terminals: dict
    nodes: int

    def conductance(self, sheets, cuts):
        """Nodal conductance matrix (sparse) at the given values."""
        first, second, value = [], [], []
        for a, b, kind, factor in self.elements:
            ohm = factor * (sheets[kind] if kind in sheets else cuts[kind])
            if ohm == 0.0:
                raise ValueError(f"element of zero resistance on {kind}")
            first.append(a)
            second.append(b)
            value.append(1.0 / ohm)
        first, second, value = np.array(first), np.array(second), np.array(value)
        rows = np.concatenate([first, second, first, second])
        columns = np.concatenate([first, second, second, first])
        values = np.concatenate([value, value, -value, -value])
        return sparse.csr_matrix((values, (rows, columns)), shape=(self.nodes, self.nodes))


def reduce(matrix, groups):
    """Conductance matrix seen at each group of nodes, each group joined into one terminal.

    Every other node is eliminated by nodal analysis. A node that no
    terminal reaches makes the matrix singular, and fails.
    """
    matrix = sparse.csr_matrix(matrix)
    size = matrix.shape[0]
    count = len(groups)
    # join each group's nodes: map node -> terminal index or inner index
    owner = np.full(size, -1)
    for index, nodes in enumerate(groups):
        if not nodes:
            raise ValueError(f"terminal {index} has no port node")
        if np.any(owner[list(nodes)] >= 0):
            raise ValueError("two terminals share a port node")
        owner[list(nodes)] = index
    inner = np.nonzero(owner < 0)[0]
    joined = np.where(owner >= 0, owner, 0)
    joined[inner] = count + np.arange(inner.size)
    map_matrix = sparse.csr_matrix((np.ones(size), (np.arange(size), joined)), shape=(size, count + inner.size))
    folded = (map_matrix.T @ matrix @ map_matrix).tocsc()
    outer = np.arange(count)
    inside = count + np.arange(inner.size)
    g_oo = folded[outer][:, outer].toarray()
    if inner.size == 0:
        return g_oo
    g_oi = folded[outer][:, inside].toarray()
    g_ii = folded[inside][:, inside].tocsc()
    try:
        solved = sparse_linalg.splu(g_ii).solve(np.ascontiguousarray(g_oi.T))
    except RuntimeError as error:
        raise ValueError(f"a part of the network reaches no terminal ({error})") from None
    reduced = g_oo - g_oi @ solved
    if not np.all(np.isfinite(reduced)):
        raise ValueError("a part of the network reaches no terminal")
    return reduced


def effective_resistance(reduced):
    """Two-point resistance between every pair of terminals of a reduced conductance matrix."""
    count = reduced.shape[0]
    if count < 2:
        raise ValueError("fewer than two terminals")
    grounded = reduced[1:, 1:]
    inverse = np.zeros((count, count))
    inverse[1:, 1:] = np.linalg.inv(grounded)
    diagonal = np.diag(inverse)
    return diagonal[:, None] + diagonal[None, :] - 2.0 * inverse


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# Each contact is a cut's drawn outline, equipotential on both conductors,
# with the kit's resistance of one cut between them. The via3 arrays of the
# met3-met4 trunks and plates are gathered on a grid of CELL_UM: each cell's
# cuts between the same two conductor pieces make one contact of their summed
# count, whose outline (kept CELL_MARGIN_UM inside its cell) shorts at most a
# fraction of a square of 0.05 ohm/sq metal. On the vag net, with ten
# thousand via3, this changes no two-point resistance by more than 2%, and
# cuts the run threefold. Every other cut stays its own contact: gathering
# them moved the chain nodes' figures by up to 13%.
CELL_UM = {"licon_poly": 0.0, "licon_sd": 0.0, "mcon": 0.0, "via": 0.0, "via2": 0.0, "via3": 1.0}
# contacts of neighbouring cells stay this far (um) inside their cell, so that
# metal of about a cut's spacing lies between them
CELL_MARGIN_UM = 0.1
# A contact on poly or diffusion is a point of the mesh at its centre on the
# silicon side, as the extractor takes its own vias, and its outline on li
# above. On the x0 net this gives 7.27 ohm against 7.29 ohm from a 10 nm
# finite-difference grid with each cut's conductance spread over its area;
# an outline equipotential on the silicon too gave 6.64 ohm, and heads 20%
# below a ladder of their columns. Two by two points a cut moved the heads'
# sum by 0.6% at a hundred times the run time.
SPREAD = ("licon_poly", "licon_sd")
# shortest edge over circumradius of every triangle of the mesh
MIN_B = 1.0


def tech(conductors):
    """Extractor technology at unit sheet resistance for the conductors named.

    The cuts are not given to the extractor: it would tie each via to its
    centre point, whose spreading resistance grows as the mesh is refined.
    Each contact is a polygon port on its conductors instead (a point on
    poly and diffusion, SPREAD), and its cut resistance an element between
    the two port nodes.
    """
    result = pex.RExtractorTech()
    result.skip_simplify = True
    for name in conductors:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = CONDUCTOR_IDS[name]
        conductor.resistance = 1.0
        conductor.algorithm = pex.RExtractorTechConductor.Tesselation
        # refined to a Delaunay mesh of no angle below 30 degrees; the
        # extractor's unrefined mesh gives a small fraction of the true
        # resistance between close ports
        conductor.triangulation_min_b = MIN_B
        result.add_conductor(conductor)
    return result


@dataclass
class Contact:
    """Cuts of one kind between one lower and one upper conductor piece in one cell."""

    kind: str
    box: db.Box         # the drawn area that is equipotential on both conductors
    cuts: float         # equivalent count of drawn-size cuts


def _pieces(region):
    return [db.Polygon(piece) for piece in region.each()]


def _owner(cuts, pieces, what):
    """Index of the piece that holds each cut, keyed by the cut's box."""
    owner = {}
    for index, piece in enumerate(pieces):
        for cut in cuts.interacting(db.Region(piece)).each():
            box = cut.bbox()
            if not db.Region(cut).inside(db.Region(piece)).is_empty():
                owner[box] = index
    missing = [cut.bbox() for cut in cuts.each() if cut.bbox() not in owner]
    if missing:
        raise ValueError(f"{len(missing)} {what} cut(s) off their conductor, first at {missing[0]}")
    return owner


def contacts(geometry, dbu, cell_um=CELL_UM):
    """Contacts of every cut layer of the geometry; a cell of 0 keeps each cut its own."""
    found = []
    margin = round(CELL_MARGIN_UM / dbu)
    for kind in (name for name in geometry if name in CUTS):
        cell = round(cell_um[kind] / dbu)
        _, lower, upper, side, _ = CUTS[kind]
        region = geometry[kind].merged()
        unit = (side / dbu) ** 2
        lower_of = _owner(region, _pieces(geometry[lower]), f"{kind} on {lower}")
        upper_of = _owner(region, _pieces(geometry[upper]), f"{kind} under {upper}")
        groups = {}
        for cut in region.each():
            box = cut.bbox()
            centre = box.center()
            key = (lower_of[box], upper_of[box], centre.x // cell, centre.y // cell) if cell else (box,)
            groups.setdefault(key, []).append(cut)
        for key, cuts in groups.items():
            outline = db.Box()
            for cut in cuts:
                outline += cut.bbox()
            if cell:
                x, y = key[2] * cell, key[3] * cell
                outline = outline & db.Box(x + margin, y + margin, x + cell - margin, y + cell - margin)
            inside = not outline.empty() and all((db.Region(outline) - geometry[layer]).is_empty()
                                                  for layer in (lower, upper))
            if inside:
                found.append(Contact(kind, outline, sum(cut.area() for cut in cuts) / unit))
            else:
                found.extend(Contact(kind, cut.bbox(), cut.area() / unit) for cut in cuts)
    return found


class _Boxes:
    """Polygons found by the boxes they overlap, through a coarse grid."""

    GRID = 2000

    def __init__(self, polygons):
        self.polygons = polygons
        self.buckets = {}
        for index, polygon in enumerate(polygons):
            for key in self._keys(polygon.bbox()):
                self.buckets.setdefault(key, []).append(index)

    def _keys(self, box):
        grid = self.GRID
        return [(x, y) for x in range(box.left // grid, box.right // grid + 1)
                for y in range(box.bottom // grid, box.top // grid + 1)]

    def touching(self, polygon):
        """Indices of the polygons that share area with polygon."""
        box = polygon.bbox()
        candidates = sorted({index for key in self._keys(box) for index in self.buckets.get(key, ())})
        return [index for index in candidates if self.polygons[index].bbox().overlaps(box)
                and not (db.Region(self.polygons[index]) & db.Region(polygon)).is_empty()]


class _Joined:
    """Union-find over node numbers."""

    def __init__(self):
        self.parent = {}

    def root(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def extract(geometry, ports, dbu, cell_um=CELL_UM):
    """Network of conductors and cuts, each a Region by name, with polygon ports.

    ports maps a terminal name to a list of (conductor, Polygon). A conductor
    or cut that is named but empty, a cut off its conductors, or a port on a
    conductor that the geometry lacks or outside it, fails. Terminals whose
    ports overlap share their nodes.
    """
    conductors = [name for name in geometry if name in CONDUCTORS]
    cuts = [name for name in geometry if name in CUTS]
    unknown = sorted(set(geometry) - set(conductors) - set(cuts))
    if unknown:
        raise ValueError(f"no conductor or cut named {', '.join(unknown)}")
    for name, region in geometry.items():
        if region.is_empty():
            raise ValueError(f"no {name} in the geometry")
    for name in cuts:
        _, lower, upper, _, _ = CUTS[name]
        missing = [layer for layer in (lower, upper) if layer not in geometry]
        if missing:
            raise ValueError(f"{name} joins {', '.join(missing)}, which the geometry lacks")
    merged = {name: geometry[name].merged() for name in conductors}

    # every port piece on each conductor: a terminal's port or a contact's side
    pieces = {name: [] for name in conductors}      # (Polygon, owner)
    for terminal, places in ports.items():
        if not places:
            raise ValueError(f"terminal {terminal} has no port")
        for number, (layer, polygon) in enumerate(places):
            if layer not in conductors:
                raise ValueError(f"port of {terminal} on {layer}, which the geometry lacks")
            if not (db.Region(polygon) - merged[layer]).is_empty():
                raise ValueError(f"port of {terminal} on {layer} leaves its conductor")
            pieces[layer].append((db.Polygon(polygon), ("terminal", terminal, number)))
    found = contacts(geometry, dbu, cell_um)
    points = {CONDUCTOR_IDS[name]: [] for name in conductors}    # vertex ports: (Point, contact index)
    for index, contact in enumerate(found):
        _, lower, upper, _, _ = CUTS[contact.kind]
        if contact.kind in SPREAD:
            points[CONDUCTOR_IDS[lower]].append((contact.box.center(), index))
        else:
            pieces[lower].append((db.Polygon(contact.box), ("contact", index, 0)))
        pieces[upper].append((db.Polygon(contact.box), ("contact", index, 1)))

    # overlapping pieces of a conductor are one port node
    joined = _Joined()
    owner_node = {}
    polygon_ports = {}
    port_node = {}
    count = 0
    for layer, items in pieces.items():
        region = db.Region()
        for polygon, _ in items:
            region.insert(polygon)
        outlines = _pieces(region.merged())
        lookup = _Boxes(outlines)
        for polygon, owner in items:
            owner_node[owner] = (layer, lookup.touching(polygon)[0])
        key = CONDUCTOR_IDS[layer]
        polygon_ports[key] = outlines
        for index in range(len(outlines)):
            port_node[key, index] = count
            count += 1
    nodes = count

    elements = []
    for index, contact in enumerate(found):
        _, lower, upper, _, _ = CUTS[contact.kind]
        if contact.kind in SPREAD:
            continue
        first = port_node[CONDUCTOR_IDS[lower], owner_node["contact", index, 0][1]]
        second = port_node[CONDUCTOR_IDS[upper], owner_node["contact", index, 1][1]]
        elements.append((first, second, contact.kind, 1.0 / contact.cuts))
    point_node = {}
    for key, items in points.items():
        for number, (_, index) in enumerate(items):
            contact = found[index]
            upper = CUTS[contact.kind][2]
            point_node[key, number] = nodes
            second = port_node[CONDUCTOR_IDS[upper], owner_node["contact", index, 1][1]]
            elements.append((nodes, second, contact.kind, 1.0 / contact.cuts))
            nodes += 1

    # conductor pieces that a port covers whole are that port's node
    geometry_ids, port_ids = {}, {}
    for layer in conductors:
        key = CONDUCTOR_IDS[layer]
        outlines = polygon_ports[key]
        lookup = _Boxes(outlines)
        covered = db.Region()
        for outline in outlines:
            covered.insert(outline)
        rest = db.Region()
        indices = []
        for piece in _pieces(merged[layer]):
            holders = lookup.touching(piece)
            if (db.Region(piece) - covered).is_empty():
                for holder in holders[1:]:
                    joined.join(port_node[key, holders[0]], port_node[key, holder])
            else:
                rest.insert(piece)
                indices.extend(holders)
        if rest.is_empty():
            continue
        geometry_ids[key] = rest
        port_ids[key] = sorted(set(indices))

    names = {value: key for key, value in CONDUCTOR_IDS.items()}
    if geometry_ids:
        network = pex.RNetExtractor(dbu).extract(
            tech([names[key] for key in geometry_ids]), geometry_ids,
            {key: [point for point, _ in points[key]] for key in geometry_ids if points[key]},
            {key: [polygon_ports[key][index] for index in port_ids[key]] for key in geometry_ids})
        internal = {}
        reached = set()

        def node(item):
            if item.type() == pex.RNode.PolygonPort:
                return port_node[item.layer(), port_ids[item.layer()][item.port_index()]]
            if item.type() == pex.RNode.VertexPort:
                reached.add((item.layer(), item.port_index()))
                return point_node[item.layer(), item.port_index()]
            if item.type() != pex.RNode.Internal:
                raise ValueError(f"node {item.to_s()} is neither a port nor internal")
            return internal.setdefault(item.object_id(), nodes + len(internal))

        for element in network.each_element():
            a, b = element.a(), element.b()
            if a.layer() != b.layer():
                raise ValueError(f"element between layers {a.layer()} and {b.layer()}")
            factor = element.resistance()
            first, second = node(a), node(b)
            if factor == 0.0:
                joined.join(first, second)
            elif np.isfinite(factor):
                elements.append((first, second, names[a.layer()], factor))
        nodes += len(internal)
        lost = sorted(set(point_node) - reached)
        if lost:
            raise ValueError(f"{len(lost)} contact point(s) left out of the mesh, first on layer {lost[0][0]}")

    # renumber the joined nodes
    number = {}
    for item in range(nodes):
        number.setdefault(joined.root(item), len(number))
    elements = [(number[joined.root(a)], number[joined.root(b)], kind, factor) for a, b, kind, factor in elements
                if joined.root(a) != joined.root(b)]
    terminals = {}
    for terminal in ports:
        held = {number[joined.root(port_node[CONDUCTOR_IDS[layer], owner_node["terminal", terminal, index][1]])]
                for index, (layer, _) in enumerate(ports[terminal])}
        terminals[terminal] = sorted(held)
    return Network(elements, terminals, len(number))
