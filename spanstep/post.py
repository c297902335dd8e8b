# ==============================================================================
# post.py   bench post-processing, figures from ngspice output
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from spanstep import measure

CODES = 32
PD_STATIC_CASES = ("high", "off")
SCALE_FACTORS = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
INTEGER = re.compile(r"\d+")


# ------------------------------------------------------------------------------
# File reading
# ------------------------------------------------------------------------------
def read_columns(path, real_names=(), complex_names=()):
    """Columns of a wrdata file by header name; a complex one spans two columns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    lines = path.read_text(encoding="ascii", errors="strict").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(numbered) < 2:
        raise ValueError(f"{path}: no data below the header")

    header = [name.lower() for name in numbered[0][1]]
    body = numbered[1:]
    for number, fields in body:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")

    # convert in one go, and look for the bad line only when that fails
    try:
        data = np.array([field for _, fields in body for field in fields], dtype=float)
    except ValueError:
        for number, fields in body:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled line {lines[number - 1].strip()!r}") from None
        raise
    data = data.reshape(len(body), len(header))
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise ValueError(f"{path}:{body[int(np.argmin(finite))][0]}: NaN or infinity")

    columns = {}
    for name, width in [(name, 1) for name in real_names] + [(name, 2) for name in complex_names]:
        where = [index for index, field in enumerate(header) if field == name.lower()]
        if not where:
            raise ValueError(f"{path}: no column {name}")
        if len(where) != width or where[-1] - where[0] != width - 1:
            raise ValueError(f"{path}: column {name} appears {len(where)} times, {width} expected")
        if width == 1:
            columns[name] = data[:, where[0]]
        else:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return columns


def parse_number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    scale = SCALE_FACTORS[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_code(text, where):
    if not INTEGER.fullmatch(text):
        raise ValueError(f"{where}: {text!r} is not a code")
    return int(text)


def read_segment_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    lines = path.read_text(encoding="ascii", errors="strict").splitlines()
    entries = [(f"{path}:{number}", line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not entries:
        raise ValueError(f"{path}: no segments")
    return entries


def parse_times(texts, where):
    return [parse_number(text, where) for text in texts]


def read_windows(path):
    """Lines of NAME START STOP."""
    windows = []
    for where, fields in read_segment_lines(path):
        if len(fields) != 3:
            raise ValueError(f"{where}: expected NAME START STOP")
        windows.append((fields[0], *parse_times(fields[1:], where)))
    return windows


SEGMENT_FIELDS = {"settled": 3, "dip": 4, "shift": 3}


def read_code_segments(path, kinds):
    """settled, dip and shift lines of the kinds given, as a list of each kind."""
    segments = {kind: [] for kind in kinds}
    for where, fields in read_segment_lines(path):
        kind, values = fields[0].lower(), fields[1:]
        if kind not in segments or len(values) != SEGMENT_FIELDS[kind]:
            raise ValueError(f"{where}: expected a {' or '.join(kinds)} line, got {' '.join(fields)!r}")
        if kind == "settled":
            segments[kind].append((parse_code(values[0], where), *parse_times(values[1:], where)))
        elif kind == "dip":
            codes = [parse_code(value, where) for value in values[:2]]
            segments[kind].append((*codes, *parse_times(values[2:], where)))
        else:
            segments[kind].append((values[0], *parse_times(values[1:], where)))
    return [segments[kind] for kind in kinds]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def read_sparam(folder, codes=CODES):
    frequency = None
    s = []
    for code in range(codes):
        name = Path(folder) / f"sparam_{code:02d}.txt"
        columns = read_columns(name, real_names=["frequency"], complex_names=["s11", "s21", "s12", "s22"])
        if frequency is None:
            frequency = columns["frequency"]
        elif columns["frequency"].shape != frequency.shape or not np.allclose(
            columns["frequency"], frequency, rtol=1e-9, atol=0.0
        ):
            raise ValueError(f"{name}: frequency points differ from sparam_00.txt")
        matrix = np.empty((frequency.size, 2, 2), dtype=complex)
        matrix[:, 0, 0] = columns["s11"]
        matrix[:, 0, 1] = columns["s12"]
        matrix[:, 1, 0] = columns["s21"]
        matrix[:, 1, 1] = columns["s22"]
        s.append(matrix)
    return frequency, np.array(s)


def sparam(folder, codes=CODES, reference_hz=measure.REFERENCE_HZ):
    frequency, s = read_sparam(folder, codes)
    return measure.sparam_figures(frequency, s, reference_hz)


def read_compression(folder, state):
    return read_columns(Path(folder) / f"compression_{state}.txt", real_names=["time", "vsrc", "vout"])


def compression(folder, carrier_hz, periods_per_step, settle_periods):
    figures = {}
    flags = {}
    for state in ("ref", "max"):
        columns = read_compression(folder, state)
        point = measure.compression_point(
            columns["time"], columns["vsrc"], columns["vout"], carrier_hz, periods_per_step, settle_periods
        )
        figures[f"p1db_{state}_dbm"] = point.pin_dbm
        flags[f"p1db_{state}_lower_bound"] = int(point.lower_bound)
    figures.update(flags)
    return figures


def powerdown(folder, carrier_hz):
    columns = read_columns(Path(folder) / "powerdown.txt", real_names=["time", "vsrc", "vout"])
    windows = read_windows(Path(folder) / "segments.txt")
    return measure.powerdown_figures(columns["time"], columns["vsrc"], columns["vout"], windows, carrier_hz)


def read_pd_point(folder, case, carrier_hz):
    """S21 of one pd_static case, which the deck runs at the carrier alone."""
    name = Path(folder) / f"pd_{case}.txt"
    columns = read_columns(name, real_names=["frequency"], complex_names=["s11", "s21", "s12", "s22"])
    if not np.allclose(columns["frequency"], carrier_hz, rtol=1e-9, atol=0.0):
        raise ValueError(f"{name}: frequency is not the carrier, {carrier_hz:g} Hz")
    return columns["s21"]


def read_levels(folder, case):
    name = Path(folder) / f"levels_{case}.txt"
    columns = read_columns(name, real_names=measure.HOLD_LINES)
    if columns["supply"].size != 1:
        raise ValueError(f"{name}: {columns['supply'].size} operating points, 1 expected")
    return {line: float(values[0]) for line, values in columns.items()}


def pd_static(folder, carrier_hz):
    reference = read_pd_point(folder, "ref", carrier_hz)
    cases = {
        case: (read_pd_point(folder, case, carrier_hz), read_levels(folder, case)) for case in PD_STATIC_CASES
    }
    return measure.pd_static_figures(reference, cases)


def sequence(folder, carrier_hz):
    columns = read_columns(Path(folder) / "sequence.txt", real_names=["time", "vsrc", "vout", "vchain"])
    settled, shifts = read_code_segments(Path(folder) / "segments.txt", ["settled", "shift"])
    return measure.sequence_figures(
        columns["time"], columns["vsrc"], columns["vout"], columns["vchain"], settled, shifts, carrier_hz,
    )


def read_transition(folder, chain=False):
    names = ["time", "vsrc", "vout"] + (["vchain"] if chain else [])
    columns = read_columns(Path(folder) / "transition.txt", real_names=names)
    settled, dips = read_code_segments(Path(folder) / "segments.txt", ["settled", "dip"])
    return columns, settled, dips


def transition(folder, carrier_hz):
    columns, settled, dips = read_transition(folder)
    return measure.transition_figures(
        columns["time"], columns["vsrc"], columns["vout"], settled, dips, carrier_hz,
    )


def idle(folder):
    columns = read_columns(Path(folder) / "idle.txt", real_names=["time", "idd"])
    windows = read_windows(Path(folder) / "segments.txt")
    return measure.idle_figures(columns["time"], columns["idd"], windows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def format_value(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    text = f"{value:.6f}"
    return "0.000000" if text == "-0.000000" else text


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python -m spanstep.post",
        description="Print the figures of one bench from the files its deck wrote.",
    )
    parser.add_argument(
        "bench",
        choices=["sparam", "compression", "powerdown", "pd_static", "sequence", "transition", "idle"],
    )
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--carrier", type=float, default=measure.CARRIER_HZ, help="carrier in Hz")
    parser.add_argument("--periods-per-step", type=int, help="carrier periods per power step")
    parser.add_argument("--settle-periods", type=int, help="periods skipped at the start of each step")
    parser.add_argument("--codes", type=int, default=CODES, help="number of codes in the sparam bench")
    parser.add_argument(
        "--reference", type=float, default=measure.REFERENCE_HZ, help="frequency of il_ref_db in Hz"
    )
    return parser.parse_args(argv)


def figures_for(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("no run folder: give --folder or set SIGNOFF_DIR")
    if not Path(folder).is_dir():
        raise ValueError(f"run folder {folder} does not exist")

    if arguments.bench == "sparam":
        return sparam(folder, arguments.codes, arguments.reference)
    if arguments.bench == "compression":
        if arguments.periods_per_step is None or arguments.settle_periods is None:
            raise ValueError("compression needs --periods-per-step and --settle-periods")
        return compression(folder, arguments.carrier, arguments.periods_per_step, arguments.settle_periods)
    if arguments.bench == "powerdown":
        return powerdown(folder, arguments.carrier)
    if arguments.bench == "pd_static":
        return pd_static(folder, arguments.carrier)
    if arguments.bench == "sequence":
        return sequence(folder, arguments.carrier)
    if arguments.bench == "transition":
        return transition(folder, arguments.carrier)
    return idle(folder)


def print_figures(figures):
    """Each figure as "name = value", the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")


def main(argv=None):
    arguments = parse_arguments(argv)

    # every figure is computed before the first is printed, so a failure prints none
    try:
        figures = figures_for(arguments)
    except (ValueError, OSError) as error:
        print(f"post {arguments.bench}: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
