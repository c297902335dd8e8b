# ==============================================================================
# sizing.py   ideal bridged-T resistor values
# ==============================================================================
import argparse
import sys
from typing import NamedTuple

from .arguments import positive_number

Z0_OHM = 50.0
CELL_LOSSES_DB = (0.25, 0.5, 1.0, 2.0, 4.0)


class BridgedT(NamedTuple):
    r1: float
    r4: float


# ------------------------------------------------------------------------------
# Cell values
# ------------------------------------------------------------------------------
def bridged_t(loss_db, z0=Z0_OHM):
    """Bridge R1 and shunt R4 of a matched bridged-T cell of loss_db."""
    loss_db = positive_number(loss_db, "loss_db")
    z0 = positive_number(z0, "z0")
    k = 10.0 ** (loss_db / 20.0)
    return BridgedT(r1=z0 * (k - 1.0), r4=z0 / (k - 1.0))


def cell_table(z0=Z0_OHM, losses_db=CELL_LOSSES_DB):
    """Rows of (loss_db, r1, r4) for the five cells."""
    return [(loss, *bridged_t(loss, z0)) for loss in losses_db]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spanstep.sizing",
        description="Print the ideal bridged-T resistor values of the five cells.",
    )
    parser.add_argument("--z0", type=float, default=Z0_OHM, help="reference impedance in ohm")
    arguments = parser.parse_args(argv)

    try:
        rows = cell_table(arguments.z0)
    except ValueError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<6}{'loss_db':>9}{'r1_ohm':>12}{'r4_ohm':>12}")
    for index, (loss, r1, r4) in enumerate(rows):
        print(f"{index:<6}{loss:>9.2f}{r1:>12.4f}{r4:>12.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
