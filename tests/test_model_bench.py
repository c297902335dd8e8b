# ==============================================================================
# test_model_bench.py   decks, parameter files and tables of the model bench
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from spanstep import model, model_bench, model_tables, wiring
from test_wiring import write_chain_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_deck_takes_the_netlist_cells():
    text = model_bench.prepare(CASES / "deck.sp", "/kit/header.spice", CASES / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "two-cell test deck"
    assert lines[1:3] == [".include /kit/header.spice", f".include {CASES / 'cells.spice'}"]
    # the deck's own second_cell gives way to the netlist's, its first_cell stays
    assert "R1 a b 10" in lines
    assert "R2 a b 20" not in lines and ".subckt second_cell a b vss" not in lines
    assert not any(line.lower().startswith(".include parts.sp") for line in lines)


def test_deck_with_a_missing_include_or_open_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.sp\n.end\n")
    with pytest.raises(ValueError, match="missing file"):
        model_bench.prepare(deck, "header.spice", CASES / "cells.spice")
    with pytest.raises(ValueError, match="no .ends"):
        model_bench.drop_subckts([".subckt second_cell a b", "R2 a b 1"], {"second_cell"})


def test_wiring_goes_ahead_of_the_control_block():
    deck = "title\nX1 a b sw\n.control\nac lin 1 1e9 1e9\n.endc\n.end\n"
    text = model_bench.with_wiring(deck, [("d_t2", "xt2.gate", 18.77e-15), ("xt2.gate", None, 1.2e-15)])
    lines = text.splitlines()
    control = lines.index(".control")
    assert lines[control - 2:control] == ["Cwire0 d_t2 xt2.gate 1.877e-14", "Cwire1 xt2.gate vss 1.2e-15"]
    with pytest.raises(ValueError, match=".control"):
        model_bench.with_wiring("title\nX1 a b sw\n.end\n", [])


def test_passives_of_the_core_leave_the_switches_out():
    devices = {device.path: device for device in model_bench.passive_devices(ROOT / "design" / "core.sp")}
    assert {"Xblk_in", "Xvag2", "Xfeed_c", "X0.Xcs", "X0.Xrf", "X4.Xr4", "X3.Xrb"} <= set(devices)
    assert not any(".Xthru" in path or ".Xshunt" in path or path.startswith("Xdum") for path in devices)
    assert len(devices) == 30
    deck = model_bench.passives_deck(list(devices.values()), "/kit/header.spice", ROOT / "design" / "bias.sp")
    assert "X0 p0 q0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100" in deck
    assert "X2 p2 q2 vss sky130_fd_pr__res_high_po w=1 l=10" in deck
    assert deck.count("let y") == 30 and "wrdata passives_ac.txt y0 y1" in deck


# ------------------------------------------------------------------------------
# Parameter files and logs
# ------------------------------------------------------------------------------
def passive_table(tmp_path, values):
    path = tmp_path / "passives_ac.txt"
    header = " frequency" + "".join(f" y{index} y{index}" for index in range(len(values)))
    row = " 2.45e9" + "".join(f" {value.real:.9e} {value.imag:.9e}" for value in values)
    path.write_text(header + "\n" + row + "\n")
    return path


def test_passive_values_from_the_series_admittance(tmp_path):
    devices = model_bench.passive_devices(ROOT / "design" / "core.sp")[:7]
    assert [device.model for device in devices[:3]] == ["cap_mim_m3_1", "cap_mim_m3_1", "res_high_po"]
    omega = 2.0 * np.pi * 2.45e9
    admittance = [1j * omega * 20e-12, 1j * omega * 21e-12, 1.0 / 3600.0, 1.0 / 3500.0,
                  1j * omega * 20e-12, 1j * omega * 20e-12, 1.0 / 50.3]
    rows = model_bench.passive_values(passive_table(tmp_path, admittance), devices)
    assert [row[4] for row in rows] == pytest.approx([20e-12, 21e-12, 3600.0, 3500.0, 20e-12, 20e-12, 50.3])
    assert rows[6][:4] == ("X0.Xra", "res_generic_po", 10.0, pytest.approx(10.3734, abs=1e-4))

    admittance[2] = 1.0 / (3600.0 + 40.0j)
    with pytest.raises(ValueError, match="Xfeed_c reads"):
        model_bench.passive_values(passive_table(tmp_path, admittance), devices)
    path = passive_table(tmp_path, admittance)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError, match="garbled"):
        model_bench.passive_values(path, devices)


CONDITION = ("corner = ss_hot\nlbond = 2e-09\nnetlist = cells.spice\ntable = core.rnet\nrescap = res_high__cap_high\n"
             "temperature = 85\n")


def test_condition_file_reads_back(tmp_path):
    path = tmp_path / "condition.txt"
    path.write_text(CONDITION)
    condition = model_bench.read_condition(path)
    assert condition == ("ss_hot", pytest.approx(2e-9), Path("cells.spice"), Path("core.rnet"), "res_high__cap_high",
                         85.0)
    model_bench.write_condition(tmp_path, "ff_cold", 0.5e-9, CASES / "cells.spice", tmp_path / "core.rnet",
                                "res_low__cap_low", -40.0)
    back = model_bench.read_condition(tmp_path / "condition.txt")
    assert back == ("ff_cold", pytest.approx(0.5e-9), (CASES / "cells.spice").resolve(), tmp_path / "core.rnet",
                    "res_low__cap_low", -40.0)


@pytest.mark.parametrize("old, new, message", [
    ("temperature = 85\n", "temperature = 85\nlbond = 2n\n", "garbled"),
    ("lbond = 2e-09", "lbond = one", "not a number"),
    ("lbond = 2e-09", "lbond = 1", "out of range"),
    ("lbond = 2e-09\n", "", "no lbond"),
    ("rescap = res_high__cap_high\n", "", "no rescap"),
    ("table = core.rnet\n", "", "no table"),
    ("rescap = res_high__cap_high", "rescap = res_mid__cap_mid", "none of the kit's"),
    ("temperature = 85\n", "", "no temperature"),
    ("temperature = 85", "temperature = 850", "out of range"),
    ("corner = ss_hot", "corner ss_hot", "garbled"),
    ("temperature = 85", "head_scale = 1.47", "garbled"),
])
def test_garbled_condition_fails(tmp_path, old, new, message):
    path = tmp_path / "condition.txt"
    path.write_text(CONDITION.replace(old, new))
    with pytest.raises(ValueError, match=message):
        model_bench.read_condition(path)


# ------------------------------------------------------------------------------
# Heads and wiring
# ------------------------------------------------------------------------------
def header(tmp_path, rescap):
    kit = CASES / "rescap"
    path = tmp_path / "header.spice"
    path.write_text(f".include {kit / 'models_resistors.spice'}\n"
                    f".include {kit / rescap}.spice\n.include {kit / rescap}__lin.spice\n")
    return path


def test_rescap_file_comes_from_the_header(tmp_path):
    assert model_bench.header_rescap(header(tmp_path, "res_high__cap_low")) == "res_high__cap_low"
    assert model_bench.header_rescap(header(tmp_path, "res_typical__cap_typical")) == "res_typical__cap_typical"
    with pytest.raises(ValueError, match="none of res_typical__cap_typical"):
        model_bench.header_rescap(header(tmp_path, "res_mid__cap_mid"))
    with pytest.raises(ValueError, match="missing file"):
        model_bench.header_rescap(tmp_path / "absent.spice")
    bare = tmp_path / "bare.spice"
    bare.write_text(".include /kit/models_fet.spice\n")
    with pytest.raises(ValueError, match="0 r\\+c files"):
        model_bench.header_rescap(bare)


def netlist_of(table, path):
    """A netlist that holds the table's heads and wires at typical and 27 C."""
    lines = [f"{resistor.name} a b {resistor.ohm('res_typical__cap_typical', 27.0):.6g}"
             for resistor in wiring.read_table(table) if resistor.kind != "same"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_heads_and_wiring_come_from_the_table_of_the_netlist(tmp_path):
    table = tmp_path / "core.rnet"
    cells = tmp_path / "cells.spice"
    with pytest.raises(ValueError, match="missing file .*core.rnet"):
        model_bench.drawn_wiring(table, cells, "res_typical__cap_typical", 27.0)
    write_chain_table(table, head_ohm=2.0)
    netlist_of(table, cells)
    typical = model_bench.drawn_wiring(table, cells, "res_typical__cap_typical", 27.0)
    hot = model_bench.drawn_wiring(table, cells, "res_high__cap_low", 85.0)
    # two heads of 2 ohm on each arm, 1.6 times as much at res_high__cap_low, and 85 C
    assert typical[0]["X3.Xra"] == pytest.approx(4.0, rel=1e-9)
    assert hot[0]["X3.Xra"] == pytest.approx(4.0 * 1.6 * (1.0 + 1.1e-3 * 58 + 2.0e-6 * 58**2), rel=1e-9)
    assert typical[1].sites == hot[1].sites and typical[1].wires != hot[1].wires


def test_table_of_another_extraction_fails(tmp_path):
    table = tmp_path / "core.rnet"
    write_chain_table(table, head_ohm=2.0)
    cells = netlist_of(table, tmp_path / "cells.spice")
    text = cells.read_text().splitlines()
    cells.write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(ValueError, match="in the table alone"):
        model_bench.drawn_wiring(table, cells, "res_typical__cap_typical", 27.0)
    name = text[0].split()[0]
    cells.write_text("\n".join([f"{name} a b 2.5", *text[1:]]) + "\n")
    with pytest.raises(ValueError, match="reads 2.5 ohm in cells.spice and 2 in the table"):
        model_bench.drawn_wiring(table, cells, "res_typical__cap_typical", 27.0)


def test_bench_reads_the_table_before_it_simulates(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "spanstep_core.spice"
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header(tmp_path, "res_low__cap_high")),
                   "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_LBOND": "1e-9",
                   "SIGNOFF_TEMP": "85"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert model_bench.main(["--table", str(tmp_path / "spanstep_core.rnet")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "spanstep_core.rnet" in captured.err
    assert not list(tmp_path.glob("*.sp"))


def test_simulator_error_fails_the_run(tmp_path):
    with pytest.raises(ValueError, match="error.log:3: Error: no such vector y3"):
        model_bench.check_log(CASES / "error.log")
    with pytest.raises(ValueError, match="missing log"):
        model_bench.check_log(tmp_path / "absent.log")
    clean = tmp_path / "clean.log"
    clean.write_text("Warning: Model issue on line 116 : unrecognized parameter (tref) - ignored\n")
    model_bench.check_log(clean)


def test_schematic_core_is_refused():
    with pytest.raises(ValueError, match="no extracted capacitance"):
        model_bench.extracted(ROOT / "design" / "core.sp")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_LBOND", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--table", "core.rnet"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


# ------------------------------------------------------------------------------
# Tables over corners
# ------------------------------------------------------------------------------
def run(corner, noise_offset, phase_shift):
    """A model run whose state 1 has the noise figure and phase given, the others a flat 1 dB."""
    frequency = np.array([2.40e9, 2.45e9, 2.50e9])
    s = np.zeros((model.CODES, 3, 2, 2), dtype=complex)
    s[..., 1, 0] = 10.0 ** (-1.0 / 20.0)
    s[1, :, 1, 0] = 10.0 ** (-(1.0 + np.array(noise_offset)) / 20.0) * np.exp(1j * np.radians(phase_shift))
    figures = {"model_error_worst_db": -0.31, "model_worst_code": 31, "transistor_error_worst_db": -0.34,
               "transistor_worst_code": 30, "agreement_db": 0.03, "state_difference_db": 0.035}
    return model_tables.CornerRun(corner, 1e-9, frequency, s, figures)


def test_worst_over_corners_in_both_orders():
    first = run("tt", [0.1, 0.2, 0.3], [-4.0, 1.0, 2.0])
    second = run("ss_hot", [0.5, 0.1, 0.0], [3.0, 2.0, 5.0])
    for runs in ([first, second], [second, first]):
        noise = model_tables.worst_by_state(runs, model.noise_figure_db)
        assert noise[1] == (pytest.approx(1.5), "ss_hot", pytest.approx(2.40e9))
        phase = model_tables.worst_by_state(runs, model.phase_shift_deg, magnitude=True)
        assert phase[1] == (pytest.approx(5.0), "ss_hot", pytest.approx(2.50e9))
        assert noise[0][0] == pytest.approx(1.0)
    third = run("ff_cold", [0.0, 0.0, 0.0], [-6.0, 0.0, 0.0])
    phase = model_tables.worst_by_state([first, second, third], model.phase_shift_deg, magnitude=True)
    assert phase[1] == (pytest.approx(-6.0), "ff_cold", pytest.approx(2.40e9))


def test_table_names_its_source_and_needs_typical():
    runs = [run("tt", [0.1, 0.2, 0.3], [-4.0, 1.0, 2.0]), run("ss_hot", [0.5, 0.1, 0.0], [3.0, 2.0, 5.0])]
    text = model_tables.table(runs, "abc1234")
    assert text.startswith(".. Generated by make model-tables from the cascade model")
    assert "on commit abc1234" in text and "run at tt and ss_hot" in text
    assert "   * - 1\n     - 0.25\n     - 1.20\n     - 1.50\n     - ss_hot, 2.40 GHz" in text
    assert "   * - ss_hot\n     - -0.310 (state 31)\n     - -0.340 (state 30)\n     - 0.030" in text
    with pytest.raises(ValueError, match="runs at tt"):
        model_tables.table(runs[1:], "abc1234")
    with pytest.raises(ValueError, match="no model runs"):
        model_tables.worst_by_state([], model.noise_figure_db)
