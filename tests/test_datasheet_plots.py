# ==============================================================================
# test_datasheet_plots.py   datasheet figures from a sign-off run
# ==============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from spanstep import datasheet_plots, post

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.0 / 2.45e9
TRANSDUCER_DB = 20.0 * np.log10(2.0)
COMPRESSION_OPTIONS = ["--periods-per-step", "3", "--settle-periods", "1"]


def s_from_loss(loss_db, reflection=0.1):
    loss_db = np.asarray(loss_db, dtype=float)
    s = np.zeros(loss_db.shape + (2, 2), dtype=complex)
    s[..., 1, 0] = s[..., 0, 1] = 10.0 ** (-loss_db / 20.0)
    s[..., 0, 0] = s[..., 1, 1] = reflection
    return s


def make_runs(root):
    """A spec folder of every corner from the small bench cases."""
    extracted = CASES / "datasheet" / "extracted" / "cells.spice"
    folders = []
    for corner in datasheet_plots.CORNERS:
        for suffix in datasheet_plots.BOND_WIRES:
            folders.append(("sparam", "sparam", corner + suffix))
        folders.append(("compression", "compression", corner + datasheet_plots.COMPRESSION))
        folders.append(("transition", "transition", corner))
    for case, bench, name in folders:
        folder = root / bench / name
        shutil.copytree(CASES / case, folder)
        shutil.copy(extracted, folder / "cells.spice")
    return root


def run_main(runs, output, capsys):
    output.mkdir(exist_ok=True)
    code = datasheet_plots.main(["--runs", str(runs), *COMPRESSION_OPTIONS, str(output)])
    return code, capsys.readouterr().err


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def test_band_error_of_the_case():
    _, s = post.read_sparam(CASES / "sparam")
    error = datasheet_plots.band_error_db(s)
    expected = np.zeros(32)
    expected[5] = 0.10
    expected[31] = -0.30
    assert error == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("errors, expected", [
    ([0.1, -0.2, 0.0], -0.2),
    ([0.0, -0.2, 0.1], -0.2),
    ([0.2, -0.1, 0.0], 0.2),
    ([0.0, -0.1, 0.2], 0.2),
])
def test_band_error_keeps_the_sign_of_the_largest(errors, expected):
    loss = np.array([[2.0, 2.1, 2.2], [2.25, 2.35, 2.45]])
    loss[1] += errors
    assert datasheet_plots.band_error_db(s_from_loss(loss))[1] == pytest.approx(expected, abs=1e-9)


def test_error_window():
    assert datasheet_plots.error_window_db([0, 4, 31]) == pytest.approx([0.2, 0.25, 0.5875], abs=1e-12)


def test_worst_return_loss_of_the_case():
    _, s = post.read_sparam(CASES / "sparam")
    return_in, return_out = datasheet_plots.worst_return_loss_db(s)
    assert return_in == pytest.approx([20.0, 14.0, 20.0], abs=1e-6)
    assert return_out == pytest.approx([18.0, 18.0, 11.5], abs=1e-6)


def test_worst_return_loss_takes_each_port_alone():
    s = s_from_loss(np.zeros((2, 1)))
    s[1, 0, 0, 0] = 0.5
    return_in, return_out = datasheet_plots.worst_return_loss_db(s)
    assert return_in == pytest.approx([6.0206], abs=1e-4)
    assert return_out == pytest.approx([20.0], abs=1e-9)
    return_in, return_out = datasheet_plots.worst_return_loss_db(s[..., ::-1, ::-1])
    assert return_in == pytest.approx([20.0], abs=1e-9)
    assert return_out == pytest.approx([6.0206], abs=1e-4)


@pytest.mark.parametrize("values", [
    {"ss_hot": -0.2, "tt": 0.1, "ff_cold": 0.05},
    {"ff_cold": 0.05, "tt": 0.1, "ss_hot": -0.2},
])
def test_worst_in_either_order(values):
    assert datasheet_plots.worst(values, 2) == ["ss_hot", "ff_cold"]
    assert datasheet_plots.worst(values, 1, lowest=False) == ["tt"]


def test_core_netlist():
    extracted = CASES / "datasheet" / "extracted"
    schematic = CASES / "datasheet" / "schematic"
    assert datasheet_plots.core_netlist([extracted, extracted]) == "extracted core"
    assert datasheet_plots.core_netlist([schematic]) == "schematic core"
    with pytest.raises(ValueError, match="mix"):
        datasheet_plots.core_netlist([extracted, schematic])
    with pytest.raises(ValueError, match="no spanstep_core"):
        datasheet_plots.core_netlist([CASES / "datasheet" / "no_core"])
    with pytest.raises(ValueError, match="missing file"):
        datasheet_plots.core_netlist([CASES / "sparam"])


def test_compression_sweeps_of_the_case():
    sweeps = datasheet_plots.compression_sweeps(CASES / "compression", 3, 1)
    assert sweeps["ref"].pin_dbm == pytest.approx([0.0, 5.0, 10.0, 15.0, 20.0], abs=0.01)
    assert sweeps["ref"].gain_db == pytest.approx([-2.0, -2.0, -2.4, -3.4, -4.4], abs=0.01)
    assert sweeps["ref"].point.pin_dbm == pytest.approx(13.0, abs=0.01)
    assert not sweeps["ref"].point.lower_bound
    assert sweeps["max"].point.pin_dbm == pytest.approx(20.0, abs=0.01)
    assert sweeps["max"].point.lower_bound


def test_transition_periods_of_the_case():
    # code 15 at -5.75 dB of gain, 16 at -6.00 dB; period 3 reads 0.07 dB above 15
    data = datasheet_plots.transition_periods(CASES / "transition")
    assert data.levels_db[15] == pytest.approx(5.75 - TRANSDUCER_DB, abs=0.005)
    assert data.levels_db[16] == pytest.approx(6.00 - TRANSDUCER_DB, abs=0.005)
    assert data.dip_db == pytest.approx(0.07, abs=0.01)
    assert data.dip_time / PERIOD == pytest.approx(3.5, abs=1e-6)
    centres, loss = data.windows[0]
    assert list(centres / PERIOD) == pytest.approx([2.5, 3.5, 4.5, 5.5])
    assert loss[1] == pytest.approx(5.68 - TRANSDUCER_DB, abs=0.01)
    assert len(data.settled) == 2


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------
def test_every_plot_is_a_small_png(tmp_path, capsys):
    runs = make_runs(tmp_path / "spec")
    code, err = run_main(runs, tmp_path / "doc", capsys)
    assert code == 0, err
    for name in datasheet_plots.PLOTS:
        path = tmp_path / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
        assert Image.open(path).size == (900, 550)


def test_missing_folder_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "spec")
    shutil.rmtree(runs / "sparam" / "ss_hot_lbond_5e-10")
    output = tmp_path / "doc"
    output.mkdir()
    (output / "error.png").write_bytes(b"old plot")
    code, err = run_main(runs, output, capsys)
    assert code == 1
    assert f"error.png: error: missing run folder {runs / 'sparam' / 'ss_hot_lbond_5e-10'}" in err
    assert "return_loss.png: error: missing run folder" in err
    assert not (output / "error.png").exists()
    assert (output / "attenuation.png").exists()


@pytest.mark.parametrize("bench, folder, name, plot", [
    ("transition", "ff_cold", "transition.txt", "transition.png"),
    ("compression", "ss_hot_vddh_3.0", "compression_max.txt", "compression.png"),
    ("sparam", "tt", "sparam_17.txt", "attenuation.png"),
])
def test_garbled_file_fails(tmp_path, capsys, bench, folder, name, plot):
    runs = make_runs(tmp_path / "spec")
    path = runs / bench / folder / name
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, err = run_main(runs, tmp_path / "doc", capsys)
    assert code == 1
    assert f"{plot}: error: {path}:3: garbled line" in err


def test_missing_spec_folder_fails(tmp_path, capsys):
    code, err = run_main(tmp_path / "absent", tmp_path / "doc", capsys)
    assert code == 1
    assert "missing run folder" in err
