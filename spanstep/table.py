# ==============================================================================
# table.py   typical S-parameter table of every code
# ==============================================================================
"""Print attenuation, error and return loss of each code from a sparam run."""

import argparse
import sys

import numpy as np

from . import measure
from .post import read_sparam

BAND_HZ = (2.4e9, 2.45e9, 2.5e9)


def rows(frequency, s, step_db=measure.STEP_DB):
    """One row per code: setting, relative attenuation and error at each band
    point, and the worse return loss of the two ports over the band."""
    columns = [int(np.argmin(np.abs(frequency - point))) for point in BAND_HZ]
    attenuation = measure.attenuation_db(s)
    relative = attenuation - attenuation[0]
    table = []
    for code in range(s.shape[0]):
        setting = step_db * code
        errors = relative[code, columns] - setting
        return_loss = min(float(np.min(-20 * np.log10(np.abs(s[code, :, 0, 0])))),
                          float(np.min(-20 * np.log10(np.abs(s[code, :, 1, 1])))))
        table.append((code, setting, *relative[code, columns], *errors, return_loss))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding sparam_00.txt to sparam_31.txt")
    arguments = parser.parse_args(argv)
    try:
        frequency, s = read_sparam(arguments.folder)
    except (OSError, ValueError) as error:
        print(f"table: error: {error}", file=sys.stderr)
        return 1

    insertion_loss = measure.il_ref_db(frequency, s)
    print(f"Reference-state insertion loss at 2.5 GHz: {insertion_loss:.2f} dB")
    print()
    print("code  setting   A 2.40   A 2.45   A 2.50   err 2.40 err 2.45 err 2.50   RL min")
    print("        dB       dB       dB       dB       dB       dB       dB       dB")
    for code, setting, *values in rows(frequency, s):
        print(f"{code:4d}  {setting:6.2f}" + "".join(f"  {value:7.3f}" for value in values[:6]) + f"  {values[6]:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
