# ==============================================================================
# wells.py   drawn wells of a switch and their capacitance
# ==============================================================================
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Finger array and rings, um
# ------------------------------------------------------------------------------
PITCH      = 1.2    # gate length 0.5 plus one source or drain stripe
STRIPE     = 0.7
PAD        = 0.75   # gate contact pad beyond the diffusion
BUS        = 2.0    # drain and source buses on met2
NEAR_BUS   = 0.3    # from the diffusion to the drain bus, over the gate bar
DIFF_TAP   = 0.4    # diffusion to the tap ring on the source side
TAP_GAP    = 0.3    # pad and drain bus to the tap ring
TAP        = 0.45
NWELL_GAP  = 0.3    # p-well tap ring to the nwell ring
HOLE       = 1.1    # nwell ring inside the deep n-well edge
OUTSIDE    = 0.45   # nwell ring beyond the deep n-well edge
NTAP       = 0.45
HVI_MARGIN = 0.5

# ------------------------------------------------------------------------------
# Capacitance per area and perimeter, fF/um2 and fF/um
# ------------------------------------------------------------------------------
EXTRACTED_AREA = 0.12
KIT_PW_AREA    = 0.214
KIT_PW_PERIM   = 0.247
KIT_DN_AREA    = 0.0295
KIT_DN_PERIM   = 0.55


@dataclass
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def grown(self, margin):
        return Rect(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    @property
    def area(self):
        return (self.x2 - self.x1) * (self.y2 - self.y1)

    @property
    def perimeter(self):
        return 2.0 * (self.x2 - self.x1 + self.y2 - self.y1)


@dataclass
class Outline:
    inner: Rect     # inner edge of the p-well tap ring
    tap: Rect       # outer edge of the p-well tap ring
    pwell: Rect     # isolated p-well, inside the nwell ring
    dnwell: Rect
    nwell: Rect     # outer edge of the nwell ring
    hvi: Rect


def diffusion_width(gates):
    return gates * PITCH + STRIPE


def outline(gates, finger):
    """Rings of a switch of gates fingers, each finger um wide, diffusion at the origin."""
    if gates < 1 or finger <= 0:
        raise ValueError(f"no switch of {gates} fingers of {finger} um")
    inner = Rect(-PAD - TAP_GAP, -DIFF_TAP, diffusion_width(gates) + PAD + TAP_GAP,
                 finger + NEAR_BUS + BUS + TAP_GAP)
    tap = inner.grown(TAP)
    pwell = tap.grown(NWELL_GAP)
    dnwell = pwell.grown(HOLE)
    nwell = dnwell.grown(OUTSIDE)
    return Outline(inner, tap, pwell, dnwell, nwell, nwell.grown(HVI_MARGIN))


# ------------------------------------------------------------------------------
# Well capacitance, fF
# ------------------------------------------------------------------------------
def extracted(gates, finger):
    """P-well to deep n-well and deep n-well to substrate at the extraction's area rule."""
    rings = outline(gates, finger)
    return EXTRACTED_AREA * rings.pwell.area, EXTRACTED_AREA * rings.nwell.area


def kit(gates, finger):
    """The same two junctions at the kit's zero-bias area and perimeter values."""
    rings = outline(gates, finger)
    return (KIT_PW_AREA * rings.pwell.area + KIT_PW_PERIM * rings.pwell.perimeter,
            KIT_DN_AREA * rings.nwell.area + KIT_DN_PERIM * rings.nwell.perimeter)
