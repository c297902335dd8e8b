# ==============================================================================
# test_model_bench.py   decks, parameter files and tables of the model bench
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from spanstep import model, model_bench, model_tables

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


def test_condition_file_reads_back(tmp_path):
    corner, lbond, cells, scale = model_bench.read_condition(CASES / "condition.txt")
    assert (corner, lbond, cells, scale) == ("ss_hot", pytest.approx(2e-9), Path("cells.spice"), pytest.approx(1.47))
    model_bench.write_condition(tmp_path, "ff_cold", 0.5e-9, CASES / "cells.spice", 0.42)
    back = model_bench.read_condition(tmp_path / "condition.txt")
    assert (back[0], back[1], back[3]) == ("ff_cold", pytest.approx(0.5e-9), pytest.approx(0.42))


@pytest.mark.parametrize("text, message", [
    ("corner = tt\nlbond = 1n\nnetlist = a.spice\nhead_scale = 1\nlbond = 2n\n", "garbled"),
    ("corner = tt\nlbond = one\nnetlist = a.spice\nhead_scale = 1\n", "not a number"),
    ("corner = tt\nlbond = 1\nnetlist = a.spice\nhead_scale = 1\n", "out of range"),
    ("corner = tt\nnetlist = a.spice\nhead_scale = 1\n", "no lbond"),
    ("corner = tt\nlbond = 1n\nnetlist = a.spice\n", "no head_scale"),
    ("corner = tt\nlbond = 1n\nnetlist = a.spice\nhead_scale = 300\n", "out of range"),
    ("corner tt\nlbond = 1n\nnetlist = a.spice\nhead_scale = 1\n", "garbled"),
])
def test_garbled_condition_fails(tmp_path, text, message):
    path = tmp_path / "condition.txt"
    path.write_text(text)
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


def test_head_scale_follows_the_corner_and_temperature(tmp_path):
    # 243.28 / 145.28 at 30 C, and 1 - 1.249e-3 * 70 - 6.647e-6 * 70^2 at -40 C
    assert model_bench.head_scale(header(tmp_path, "res_high__cap_low"), 30.0) == pytest.approx(1.674559, abs=1e-6)
    assert model_bench.head_scale(header(tmp_path, "res_high__cap_low"), -40.0) == pytest.approx(
        1.674559 * 0.880000, abs=1e-5)
    assert model_bench.head_scale(header(tmp_path, "res_typical__cap_typical"), 85.0) == pytest.approx(
        1.0 + 1.249e-3 * 55 - 6.647e-6 * 55**2, abs=1e-9)


def test_head_scale_needs_its_files(tmp_path):
    with pytest.raises(ValueError, match="missing file"):
        model_bench.head_scale(tmp_path / "absent.spice", 27.0)
    bare = tmp_path / "bare.spice"
    bare.write_text(".include /kit/models_fet.spice\n")
    with pytest.raises(ValueError, match="0 r\\+c files"):
        model_bench.head_scale(bare, 27.0)
    garbled = tmp_path / "rescap" / "res_typical__cap_typical.spice"
    garbled.parent.mkdir()
    garbled.write_text(".param\n+ rcp1=145.28\n+ rcp1=150\n")
    path = tmp_path / "twice.spice"
    path.write_text(f".include {CASES / 'rescap' / 'models_resistors.spice'}\n.include {garbled}\n")
    with pytest.raises(ValueError, match="rcp1 is set 2 times"):
        model_bench.head_scale(path, 27.0)


def test_drawn_wiring_goes_to_its_elements():
    entries = [("head", "X4.Xr4", "m", 2.0), ("head", "X4.Xr4", "x", 2.5), ("wire", "X4.Xr4", "x", 0.5),
               ("wire", "X4.Xthru.Xm", "a", 0.7), ("wire", "X4.Xthru.Xk", "b", 0.2), ("wire", "X1.Xshunt.Xm", "vag", 0.3),
               ("wire", "Xdum2.Xd.Xm", "vag", 0.4), ("wire", "chain", "n3", 0.25), ("wire", "vag", "5", 1.5)]
    added, wiring = model_bench.drawn_wiring(entries, scale=2.0)
    # heads scale, wiring stays
    assert added == {"X4.Xr4": pytest.approx(9.5)}
    assert wiring.port("t4", "a") == pytest.approx(0.7) and wiring.port("k4", "b") == pytest.approx(0.2)
    assert wiring.port("s1", "vag") == pytest.approx(0.3) and wiring.port("d2", "vag") == pytest.approx(0.4)
    assert wiring.trunk("n3") == pytest.approx(0.25) and wiring.segment(5) == pytest.approx(1.5)
    assert wiring.port("t4", "b") == 0.0


@pytest.mark.parametrize("entry, message", [
    (("wire", "X7.Xrc", "a", 1.0), "no place"),
    (("head", "X4.Xthru.Xm", "a", 1.0), "no generic resistor"),
    (("lump", "X4.Xra", "a", 1.0), "unknown kind"),
    (("wire", "vag", "left", 1.0), "not a number"),
])
def test_drawn_wiring_refuses_what_it_cannot_place(entry, message):
    with pytest.raises(ValueError, match=message):
        model_bench.drawn_wiring([entry])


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
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_LBOND"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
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
