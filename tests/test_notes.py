# ==============================================================================
# test_notes.py   generated tables of the design notes
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from spanstep import notes, series, wiring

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


def write_condition_runs(tmp_path, corners, trips):
    """clamp_block runs at vddh 3.0 and 3.6 V, each with its own falling trip."""
    runs = tmp_path / "crossings"
    for corner in corners:
        for vddh, trip in trips.items():
            folder = runs / f"clamp_block.{corner}" / "spec" / "clamp_block" / f"{corner}_vddh_{vddh}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"trip_fall_v         =  {trip}\nhysteresis_mv = 50.0\n")
    return runs


def test_crossing_table_has_rows_per_parameter_value(tmp_path):
    runs = write_condition_runs(tmp_path, ["tt", "ss_cold_rc_low"], {"3.0": 1.102, "3.6": 1.164})
    table = notes.crossing_table(runs, ["tt", "ss_cold_rc_low"], FIGURES[:2])
    assert "     - trip, vdd18 falling (V), vddh=3.0\n     - 0.9 to 1.4\n     - 1.102\n     - 1.102\n" in table
    assert "     - trip, vdd18 falling (V), vddh=3.6\n     - 0.9 to 1.4\n     - 1.164\n     - 1.164\n" in table
    assert table.index("vddh=3.0") < table.index("vddh=3.6") < table.index("hysteresis (mV), vddh=3.0")


def test_crossing_table_with_other_values_at_one_corner_fails(tmp_path):
    runs = write_condition_runs(tmp_path, ["tt"], {"3.0": 1.1, "3.6": 1.2})
    write_condition_runs(tmp_path, ["ff_hot"], {"3.0": 1.0})
    with pytest.raises(ValueError, match="not at vddh=3.0, vddh=3.6"):
        notes.crossing_table(runs, ["tt", "ff_hot"], FIGURES[:1])


def test_crossing_table_refuses_a_sample_folder(tmp_path):
    runs = write_condition_runs(tmp_path, ["tt"], {"3.0": 1.1})
    (runs / "clamp_block.tt" / "spec" / "clamp_block" / "tt_vddh_3.0_sample_1").mkdir()
    with pytest.raises(ValueError, match="not a run of tt at one parameter value"):
        notes.crossing_table(runs, ["tt"], FIGURES[:1])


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
RNET_CASE = Path(__file__).resolve().parent / "cases" / "notes" / "core.rnet"
CONDITIONS = ((series.TYPICAL, 27.0), ("res_high__cap_high", 85.0))


def table():
    return {resistor.name: resistor for resistor in wiring.read_table(RNET_CASE)}


def table_rows(text):
    """Rows of a list-table as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_head_table_takes_each_cell_in_chain_order():
    rows = table_rows(notes.head_table(table(), CONDITIONS))
    assert rows[0] == ["Head", "X0", "X2", "X4", "X3", "X1"]
    bridge = {row[0]: row[1:] for row in rows}
    heat = 1.0 + 0.001 * 58.0
    assert bridge["Xr1, a"] == ["2.00 / " + f"{3.0 * heat:.2f}", "none / none", "none / none", "none / none",
                                "4.00 / " + f"{6.0 * heat:.2f}"]
    # a tracked cell's far head is on k
    assert bridge["Xr1, b or k"][1] == f"1.50 / {2.0 * heat:.2f}"


def test_path_table_sums_the_reference_path():
    rows = {tuple(row[:2]): row[2:] for row in table_rows(notes.path_table(table(), CONDITIONS))}
    heat = 1.0 + 0.001 * 58.0
    # n0: 1 + 2 ohm in series, the feed's branch left aside
    assert rows["wiring on n0", "Xblk_in:n0 to X0.Xr1:a"] == ["3.00", f"{6.0 * heat:.2f}"]
    # n1: two 4 ohm paths in parallel
    assert rows["wiring on n1", "X0.Xr1:b to X2.Xthru.Xm:a"][0] == f"{1.0 / (1 / 4.0 + 1 / 4.01):.2f}"
    # n5: the block shares the bridge head's node
    assert rows["wiring on n5", "X1.Xr1:b to Xblk_out:n5"] == ["0.00", "0.00"]
    assert rows["head of X1.Xr1", "b"] == ["4.00", f"{6.0 * heat:.2f}"]
    typical = 3.0 + 2.0 * 2.0 + 3.0 * 1.0 + 2.0 * 4.0 + float(rows["wiring on n1", "X0.Xr1:b to X2.Xthru.Xm:a"][0])
    assert float(rows["heads and wiring", "in all"][0]) == pytest.approx(typical, abs=0.02)


def test_series_tables_need_their_table(tmp_path):
    with pytest.raises(ValueError, match="missing file"):
        wiring.read_table(tmp_path / "absent.rnet")
    garbled = tmp_path / "garbled.rnet"
    garbled.write_text("\n".join(RNET_CASE.read_text().splitlines()[:2])
                       + "\nRhead_X0_Xr1_a head n0 X0.Xr1:a@body X0.Xr1:a res_typical__cap_typical two 0 0\n")
    with pytest.raises(ValueError, match="garbled line"):
        wiring.read_table(garbled)
    incomplete = tmp_path / "incomplete.rnet"
    incomplete.write_text("\n".join(RNET_CASE.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(ValueError, match="has no line at"):
        wiring.read_table(incomplete)
