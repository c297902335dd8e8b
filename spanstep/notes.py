# ==============================================================================
# notes.py   generated tables of the design notes
# ==============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

from spanstep import series

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
MISMATCH_ROW = "attenuation_error_mismatch"

# bench, figure, label, target
CROSSING_FIGURES = (
    ("switch",       "t4_ron_w_kohm_um",    "Ron·W, 600 um through switch (kohm·um)", ""),
    ("driver_block", "gs_ins",              "gs, bit inserted (V)",                   "vddh"),
    ("driver_block", "gt_ins",              "gt, bit inserted (V)",                   "0"),
    ("driver_block", "settle_gt_fall_ns",   "gt far end within 10% (ns)",             ""),
    ("driver_block", "idd_ramp_max_na",     "current, vdd18 ramp (nA)",               ""),
    ("clamp_block",  "trip_fall_v",         "trip, vdd18 falling (V)",                "0.9 to 1.4"),
    ("clamp_block",  "trip_rise_v",         "trip, vdd18 rising (V)",                 "0.9 to 1.4"),
    ("clamp_block",  "release_ramp_v",      "release on the 10 us ramp (V)",          "under 1.62"),
    ("clamp_block",  "detect_delay_ns",     "assertion after vdd18 loss (ns)",        ""),
    ("clamp_block",  "hold_asserted_least", "hold asserted level",                    "at least 0.9"),
    ("clamp_block",  "hold_released_least", "hold released level",                    "at least 0.9"),
    ("clamp_block",  "idd_vdd18_on_na",     "current, vdd18 on (nA)",                 "60 at tt"),
    ("bias_block",   "vbias_v",             "vbias (V)",                              "1.0 to 1.4"),
    ("bias_block",   "vwell_v",             "vwell (V)",                              "0.45 to 0.75"),
    ("bias_block",   "idd_na",              "ladder current (nA)",                    "150 at tt"),
    ("seq_logic",    "seq_code_errors",     "wrong settled codes",                    "0"),
    ("seq_logic",    "seq_lead_ns",         "rise ahead of fall, 15 to 16 (ns)",      "above 0"),
)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_figures(path):
    """Every name = number line of an ngspice log, the last value of each."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing run log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def worst_margin(path, row=MISMATCH_ROW):
    """Least value of a row in a values.csv, where it was seen, and how many values."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        values = []
        for line, record in enumerate(reader, 2):
            if record["row"] != row:
                continue
            try:
                values.append((float(record["value"]), record["where"]))
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{line}: garbled value {record['value']!r}") from None
    if not values:
        raise ValueError(f"{path}: no value of {row}")
    value, where = min(values)
    return value, where, len(values)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def crossing_table(runs, corners, figures=CROSSING_FIGURES):
    """runs: folder holding BENCH.CORNER/spec/BENCH/CORNER/run.log of each run."""
    values = {}
    for bench in dict.fromkeys(bench for bench, *_ in figures):
        for corner in corners:
            log = Path(runs) / f"{bench}.{corner}" / "spec" / bench / corner / "run.log"
            values[bench, corner] = read_figures(log)

    rows = []
    for bench, name, label, target in figures:
        cells = []
        for corner in corners:
            value = values[bench, corner].get(name)
            cells.append("not found" if value is None else f"{value:.4g}")
        rows.append([bench, label, target or "none", *cells])
    return list_table(["Bench", "Figure", "Target", *corners], rows)


def mismatch_table(folders):
    """folders: one signoff sim output folder per corner, named as the corner."""
    rows = []
    for folder in folders:
        value, where, count = worst_margin(Path(folder) / "spec" / "values.csv")
        rows.append([Path(folder).name, str(count), f"{value:.3f}", where])
    return list_table(["Corner", "Samples", "Worst error margin (dB)", "Where"], rows)


# series resistance of the drawn core, by cell in chain order
SERIES_CELLS = ("X0", "X2", "X4", "X3", "X1")
SERIES_TERMINALS = (
    ("Xra", "a"), ("Xra", "m"), ("Xrb", "m"), ("Xrb", "b"), ("Xr1", "a"), ("Xr1", "b or k"),
    ("Xr4", "m or p"), ("Xr4", "x"), ("Xthru.Xm", "a"), ("Xthru.Xm", "b"), ("Xthru.Xk", "k"),
    ("Xthru.Xk", "b"), ("Xshunt.Xm", "x"), ("Xshunt.Xm", "vag"),
)


def series_value(branches, kind, device, node):
    """Resistance of a branch, trying each node of an "a or b" choice; None where absent."""
    for choice in node.split(" or "):
        branch = branches.get((kind, device, choice))
        if branch is not None:
            return branch.ohm
    return None


def series_tables(path):
    """Heads, terminal wiring, trunks and the reference path of a series file, as three tables."""
    branches = series.read_series(path)

    def cell(value, threshold=0.0):
        if value is None:
            return "none"
        return f"{value:.2f}" if value > threshold else f"({value:.2f})"

    heads = [[f"{device}, {node}", *(cell(series_value(branches, "head", f"{name}.{device}", node))
                                      for name in SERIES_CELLS)]
             for device, node in SERIES_TERMINALS[:8]]
    wires = [[f"{device}, {node}", *(cell(series_value(branches, "wire", f"{name}.{device}", node),
                                          series.THRESHOLD) for name in SERIES_CELLS)]
             for device, node in SERIES_TERMINALS]
    wires.append(["Xdum.Xd.Xm, vag", *(cell(series_value(branches, "wire", f"Xdum{name[1]}.Xd.Xm", "vag"),
                                             series.THRESHOLD) for name in SERIES_CELLS)])

    # reference path: the through switch's wiring in a tracked cell, the
    # bridge with its heads and wiring in a capped one
    path_row = []
    for name in SERIES_CELLS:
        if ("wire", f"{name}.Xthru.Xk", "k") in branches:
            parts = [series_value(branches, "wire", f"{name}.Xthru.Xm", node) for node in ("a", "b")]
        else:
            parts = [series_value(branches, kind, f"{name}.Xr1", node) for kind in ("head", "wire")
                     for node in ("a", "b")]
        path_row.append("none" if None in parts else f"{sum(parts):.2f}")
    wires.append(["reference path", *path_row])

    trunks = [[f"chain n{number}", cell(series_value(branches, "wire", "chain", f"n{number}"), series.THRESHOLD),
               f"vag {number}", cell(series_value(branches, "wire", "vag", str(number)), series.THRESHOLD)]
              for number in range(len(SERIES_CELLS) + 1)]
    header = ["Element, node", *SERIES_CELLS]
    return (list_table(header, heads), list_table(header, wires),
            list_table(["Chain trunk", "Ohm", "vag segment", "Ohm"], trunks))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def replace_between(text, name, body):
    """Text with the lines between the two markers of name replaced by body."""
    begin = f".. begin {name}\n"
    end = f".. end {name}\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"the markers of {name} must appear exactly once each")
    start = text.index(begin) + len(begin)
    stop = text.index(end)
    if stop < start:
        raise ValueError(f"the end marker of {name} comes before its begin marker")
    return text[:start] + "\n" + body + "\n" + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite a generated table of the design notes.")
    parser.add_argument("table", choices=["crossings", "mismatch-corners", "series"])
    parser.add_argument("document", help="design notes holding the markers")
    parser.add_argument("sources", nargs="+",
                        help="crossings: runs folder then corners; mismatch: run folders; series: the series file")
    arguments = parser.parse_args(argv)

    try:
        document = Path(arguments.document)
        text = document.read_text()
        if arguments.table == "crossings":
            if len(arguments.sources) < 2:
                raise ValueError("crossings needs a runs folder and at least one corner")
            text = replace_between(text, "make crossings", crossing_table(arguments.sources[0], arguments.sources[1:]))
        elif arguments.table == "mismatch-corners":
            text = replace_between(text, "make mismatch-corners", mismatch_table(arguments.sources))
        else:
            if len(arguments.sources) != 1:
                raise ValueError("series needs the one series file")
            for name, body in zip(("heads", "wiring", "trunks"), series_tables(arguments.sources[0])):
                text = replace_between(text, f"make series-notes {name}", body)
    except (OSError, ValueError) as error:
        print(f"notes: error: {error}", file=sys.stderr)
        return 1

    document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
