# ==============================================================================
# notes.py   generated tables of the design notes
# ==============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from spanstep import parasitics, series, wiring
from spanstep.model import CHAIN_BITS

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


def run_logs(runs, bench, corner):
    """Run log of each condition of one bench at one corner, {condition: path}.

    A bench run at the corner alone leaves CORNER/run.log, condition "". A bench
    whose rows set a parameter with 'at' leaves CORNER_NAME_VALUE/run.log for
    each value, condition "NAME=VALUE". Any other folder is refused.
    """
    spec = Path(runs) / f"{bench}.{corner}" / "spec" / bench
    plain = spec / corner / "run.log"
    if plain.is_file():
        return {"": plain}
    pattern = re.compile(re.escape(corner) + r"_([A-Za-z][A-Za-z0-9]*)_([-+0-9.eE]+)")
    logs = {}
    for folder in sorted(spec.iterdir()) if spec.is_dir() else ():
        match = pattern.fullmatch(folder.name)
        if not match:
            raise ValueError(f"{folder}: not a run of {corner} at one parameter value")
        logs[f"{match.group(1)}={match.group(2)}"] = folder / "run.log"
    if not logs:
        raise ValueError(f"missing run log {plain}")
    return logs


def crossing_table(runs, corners, figures=CROSSING_FIGURES):
    """runs: folder holding BENCH.CORNER/spec/BENCH/CORNER/run.log of each run,
    or CORNER_NAME_VALUE/run.log for each value of a parameter that the bench's
    rows sweep; each such value gets its own rows."""
    values, conditions = {}, {}
    for bench in dict.fromkeys(bench for bench, *_ in figures):
        for corner in corners:
            logs = run_logs(runs, bench, corner)
            if conditions.setdefault(bench, list(logs)) != list(logs):
                raise ValueError(f"{bench} at {corner} ran at {', '.join(logs)}, "
                                 f"not at {', '.join(conditions[bench])} as at {corners[0]}")
            for condition, log in logs.items():
                values[bench, corner, condition] = read_figures(log)

    rows = []
    for bench, name, label, target in figures:
        for condition in conditions[bench]:
            cells = []
            for corner in corners:
                value = values[bench, corner, condition].get(name)
                cells.append("not found" if value is None else f"{value:.4g}")
            rows.append([bench, f"{label}, {condition}" if condition else label, target or "none", *cells])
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
SERIES_HEADS = (("Xra", "a"), ("Xra", "m"), ("Xrb", "m"), ("Xrb", "b"), ("Xr1", "a"), ("Xr1", "b or k"),
                ("Xr4", "m or p"), ("Xr4", "x"))
# the r+c file and temperature of ss_hot
SS_HOT = ("res_high__cap_high", 85.0)


def reference_terminals(table):
    """Terminals of the reference path on each chain node, and the cells whose bridge carries it."""
    capped = [name for name in SERIES_CELLS if not any(resistor.first == f"{name}.Xthru.Xk:k"
                                                       or resistor.second == f"{name}.Xthru.Xk:k"
                                                       for resistor in table.values())]
    ends = []
    for name in SERIES_CELLS:
        device = f"{name}.Xr1" if name in capped else f"{name}.Xthru.Xm"
        ends.append((f"{device}:a", f"{device}:b"))
    keys = ["Xblk_in:n0"] + [key for pair in ends for key in pair] + [f"Xblk_out:n{len(SERIES_CELLS)}"]
    return [(f"n{number}", keys[2 * number], keys[2 * number + 1]) for number in range(len(SERIES_CELLS) + 1)], capped


def head_table(table, conditions):
    """Each generic head at two conditions, one column per cell in chain order."""

    def head(cell, device, choice, condition):
        for node in choice.split(" or "):
            resistor = table.get(f"Rhead_{cell}_{device}_{node}")
            if resistor is not None:
                return f"{resistor.ohm(*condition):.2f}"
        return "none"

    rows = [[f"{device}, {choice}", *(" / ".join(head(cell, device, choice, condition) for condition in conditions)
                                      for cell in SERIES_CELLS)]
            for device, choice in SERIES_HEADS]
    return list_table(["Head", *SERIES_CELLS], rows)


def path_table(table, conditions):
    """Wiring of the reference path on each chain node and the capped cells' bridge heads."""
    segments, capped = reference_terminals(table)
    rows = []
    totals = np.zeros(len(conditions))

    def add(element, between, values):
        nonlocal totals
        rows.append([element, between, *(f"{value:.2f}" for value in values)])
        totals = totals + values

    def two_point(net, first, second, condition):
        resistors = [resistor for resistor in table.values() if resistor.net == net and resistor.kind != "head"]
        sites, resistance = wiring.two_point_ohm(net, resistors, wiring.values_at(resistors, *condition))
        place = {key: index for index, site in enumerate(sites) for key in site}
        for key in (first, second):
            if key not in place:
                raise ValueError(f"no terminal {key} on net {net}")
        return resistance[place[first], place[second]]

    for number, (net, first, second) in enumerate(segments):
        add(f"wiring on {net}", f"{first} to {second}",
            np.array([two_point(net, first, second, condition) for condition in conditions]))
        if number < len(SERIES_CELLS) and SERIES_CELLS[number] in capped:
            cell = SERIES_CELLS[number]
            for node in ("a", "b"):
                resistor = table[f"Rhead_{cell}_Xr1_{node}"]
                add(f"head of {cell}.Xr1", node, np.array([resistor.ohm(*condition) for condition in conditions]))
    rows.append(["heads and wiring", "in all", *(f"{value:.2f}" for value in totals)])
    return list_table(["Element", "Between", *(f"{rescap}, {temperature:g} C (ohm)"
                                                for rescap, temperature in conditions)], rows)


def capacitance_table(extracted):
    """Capacitance of each chain node to AC ground and to the other chain nodes."""
    capacitance = {}
    for first, second, farad in parasitics.chain_capacitance(extracted, CHAIN_BITS):
        for node in (first, second):
            if node is not None:
                capacitance.setdefault(node, [0.0, 0.0])[0 if second is None else 1] += farad
    nodes = [f"n{number}" for number in range(len(SERIES_CELLS) + 1)]
    nodes += sorted(node for node in capacitance if node not in nodes)
    rows = [[node, f"{capacitance[node][0] * 1e15:.1f}", f"{capacitance[node][1] * 1e15:.1f}"]
            for node in nodes if node in capacitance]
    return list_table(["Node", "To AC ground (fF)", "To other chain nodes (fF)"], rows)


def series_tables(table_path, extracted_path):
    """Heads, reference path and chain node capacitance of the extraction, as three tables."""
    table = {resistor.name: resistor for resistor in wiring.read_table(table_path)}
    conditions = ((series.TYPICAL, 27.0), SS_HOT)
    return head_table(table, conditions), path_table(table, conditions), capacitance_table(extracted_path)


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
                        help="crossings: runs folder then corners; mismatch: run folders; "
                             "series: the .rnet table, then the extracted netlist")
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
            if len(arguments.sources) != 2:
                raise ValueError("series needs the resistance table and the extracted netlist")
            for name, body in zip(("heads", "path", "capacitance"), series_tables(*arguments.sources)):
                text = replace_between(text, f"make series-notes {name}", body)
    except (OSError, ValueError) as error:
        print(f"notes: error: {error}", file=sys.stderr)
        return 1

    document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
