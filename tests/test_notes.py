# ==============================================================================
# test_notes.py   generated tables of the design notes
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from spanstep import notes

CASES = Path(__file__).resolve().parent / "cases" / "notes"
FIGURES = (
    ("clamp_block", "trip_fall_v",     "trip, vdd18 falling (V)", "0.9 to 1.4"),
    ("clamp_block", "hysteresis_mv",   "hysteresis (mV)",         ""),
    ("clamp_block", "t_loss",          "loss delay (s)",          ""),
)


def write_runs(tmp_path, corners, benches=("clamp_block",)):
    runs = tmp_path / "crossings"
    for bench in benches:
        for corner in corners:
            folder = runs / f"{bench}.{corner}" / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(CASES / "run.log", folder / "run.log")
    return runs


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
def test_figures_of_meas_print_and_echo_lines():
    figures = notes.read_figures(CASES / "run.log")
    assert figures["trip_fall_v"] == pytest.approx(1.097873, abs=1e-9)
    assert figures["released_ramp"] == pytest.approx(-1.0, abs=1e-12)
    assert figures["hysteresis_mv"] == pytest.approx(66.84, abs=1e-9)
    assert figures["seq_code_errors"] == 0
    assert figures["idd_vdd18_on_na"] == pytest.approx(36.39, abs=1e-9)


def test_last_value_of_a_repeated_figure_counts():
    assert notes.read_figures(CASES / "run.log")["detect_delay_ns"] == pytest.approx(670.0)


def test_failed_measure_and_node_table_give_no_figure():
    figures = notes.read_figures(CASES / "run.log")
    assert "t_loss" not in figures
    assert "hold" not in figures and "hold_b" not in figures


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        notes.read_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(ValueError, match="no figures"):
        notes.read_figures(tmp_path / "run.log")


# ------------------------------------------------------------------------------
# Mismatch values
# ------------------------------------------------------------------------------
def test_worst_margin_of_the_case():
    value, where, count = notes.worst_margin(CASES / "values.csv")
    assert value == pytest.approx(-0.045137)
    assert where == "ss_hot sample 3"
    assert count == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_either_order(tmp_path, order):
    rows = [("attenuation_error_mismatch", "ff_cold sample 1", -0.02),
            ("attenuation_error_mismatch", "ff_cold sample 2", -0.05),
            ("error_quarter_db", "ff_cold", -0.9)]
    write_values(tmp_path / "values.csv", rows[:2][::order] + rows[2:])
    assert notes.worst_margin(tmp_path / "values.csv")[:2] == (pytest.approx(-0.05), "ff_cold sample 2")


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nattenuation_error_mismatch,ss_hot sample 1,abc\n", "garbled"),
    ("row,where,value\nattenuation_error_mismatch,ss_hot sample 1\n", "garbled"),
    ("row,where,value\ninsertion_loss,ss_hot,2.9\n", "no value"),
    ("name,value\nattenuation_error_mismatch,0.1\n", "columns"),
    ("", "columns"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(ValueError, match=message):
        notes.worst_margin(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        notes.worst_margin(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Tables and markers
# ------------------------------------------------------------------------------
def test_crossing_table_has_a_column_per_corner(tmp_path):
    runs = write_runs(tmp_path, ["tt", "ff_hot_supply_low"])
    table = notes.crossing_table(runs, ["tt", "ff_hot_supply_low"], FIGURES)
    assert "     - tt\n     - ff_hot_supply_low\n" in table
    assert "     - trip, vdd18 falling (V)\n     - 0.9 to 1.4\n     - 1.098\n     - 1.098\n" in table
    assert "     - hysteresis (mV)\n     - none\n     - 66.84\n" in table
    assert table.count("not found") == 2


def test_crossing_table_without_a_run_fails(tmp_path):
    runs = write_runs(tmp_path, ["tt"])
    with pytest.raises(ValueError, match="missing run log"):
        notes.crossing_table(runs, ["tt", "ss_cold_rc_low"], FIGURES)


def test_replace_between_keeps_the_rest():
    text = (CASES / "notes.rst").read_text()
    result = notes.replace_between(text, "make crossings", "New table.\n")
    assert "Old table." not in result
    assert result.replace("\nNew table.\n\n", "\nOld table.\n\n") == text
    assert notes.replace_between(result, "make crossings", "New table.\n") == result


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".. end make crossings\n", ""),
    lambda text: text.replace(".. begin make crossings\n", ""),
    lambda text: text + ".. begin make crossings\n",
    lambda text: text.replace(".. begin make crossings", "@").replace(".. end make crossings", ".. begin make crossings")
                     .replace("@", ".. end make crossings"),
])
def test_broken_markers_fail(change):
    text = change((CASES / "notes.rst").read_text())
    with pytest.raises(ValueError, match="marker"):
        notes.replace_between(text, "make crossings", "New table.\n")


def test_command_rewrites_the_document(tmp_path, capsys):
    document = tmp_path / "notes.rst"
    shutil.copy(CASES / "notes.rst", document)
    runs = write_runs(tmp_path, ["tt"], {bench for bench, *_ in notes.CROSSING_FIGURES})
    assert notes.main(["crossings", str(document), str(runs), "tt"]) == 0
    text = document.read_text()
    assert "Old table." not in text and "   * - clamp_block\n" in text
    assert text.startswith((CASES / "notes.rst").read_text().split(".. begin")[0])


def test_command_leaves_the_document_alone_on_a_failure(tmp_path, capsys):
    document = tmp_path / "notes.rst"
    shutil.copy(CASES / "notes.rst", document)
    runs = write_runs(tmp_path, ["tt"])
    assert notes.main(["crossings", str(document), str(runs), "tt", "ff_cold_rc_high"]) == 1
    assert "error" in capsys.readouterr().err
    assert document.read_text() == (CASES / "notes.rst").read_text()


def test_mismatch_command_writes_each_corner(tmp_path):
    document = tmp_path / "notes.rst"
    document.write_text((CASES / "notes.rst").read_text().replace("make crossings", "make mismatch-corners"))
    folder = tmp_path / "ss_hot" / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "values.csv")
    assert notes.main(["mismatch-corners", str(document), str(tmp_path / "ss_hot")]) == 0
    assert "   * - ss_hot\n     - 3\n     - -0.045\n     - ss_hot sample 3\n" in document.read_text()


# ------------------------------------------------------------------------------
# Series resistance tables
# ------------------------------------------------------------------------------
SERIES_CASE = Path(__file__).resolve().parent / "cases" / "series" / "chain.series"


def table_rows(text):
    """Rows of a list-table as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_series_tables_take_each_cell_in_chain_order():
    heads, wiring, trunks = (table_rows(table) for table in notes.series_tables(SERIES_CASE))
    assert heads[0] == ["Element, node", "X0", "X2", "X4", "X3", "X1"]
    assert heads[1] == ["Xra, a", "none", "none", "2.50", "none", "7.00"]
    # R1's far head is on k in a tracked cell and on b in a capped one
    assert heads[6][1:] == ["none", "none", "3.00", "none", "2.60"]
    wires = {row[0]: row[1:] for row in wiring}
    # at or below 0.1 ohm in parentheses, as left out of the netlist
    assert wires["Xthru.Xk, b"] == ["none", "none", "(0.10)", "none", "none"]
    assert wires["Xdum.Xd.Xm, vag"][2] == "5.00" and wires["Xdum.Xd.Xm, vag"][4] == "5.80"
    # through switch of the tracked cell, bridge with its heads in the capped one
    assert wires["reference path"][2] == "4.90"
    assert wires["reference path"][4] == f"{0.05 + 2.6 + 3.8 + 2.4:.2f}"
    assert trunks[3] == ["chain n2", "(0.05)", "vag 2", "1.10"]
    assert trunks[4] == ["chain n3", "none", "vag 3", "none"]


def test_series_tables_need_their_file(tmp_path):
    with pytest.raises(ValueError, match="missing file"):
        notes.series_tables(tmp_path / "absent.series")
    garbled = tmp_path / "garbled.series"
    garbled.write_text("head X4.Xra a two\n")
    with pytest.raises(ValueError, match="not a resistance"):
        notes.series_tables(garbled)
