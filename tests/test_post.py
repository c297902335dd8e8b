# ==============================================================================
# test_post.py   bench post-processing from files to printed figures
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spanstep import post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
COMPRESSION_OPTIONS = ["--periods-per-step", "3", "--settle-periods", "1"]

# figures of the cases written by make_cases.py, with the tolerance of each bench
EXPECTED = {
    "sparam": ([], 1e-5, {
        "il_ref_db": 2.3,
        "error_margin_db": 0.1625,
        "error_worst_db": 0.3,
        "rl_in_db": 14.0,
        "rl_out_db": 11.5,
        "phase_spread_deg": 5.0,
        # -0.30 dB on code 31 at 2.45 GHz, 40 deg on code 9 at 2.4 GHz, over 31 states
        "rms_error_db": (0.09 / 31) ** 0.5,
        "rms_phase_deg": (1600.0 / 31) ** 0.5,
    }),
    "compression": (COMPRESSION_OPTIONS, 0.01, {
        "p1db_ref_dbm": 13.0,
        "p1db_max_dbm": 20.0,
        "p1db_ref_lower_bound": 0,
        "p1db_max_lower_bound": 1,
    }),
    "powerdown": ([], 0.01, {
        "pd_atten_high_db": 7.5,
        "pd_atten_ramp_db": 7.0,
        "pd_atten_min_db": 7.0,
    }),
    "pd_static": ([], 1e-6, {
        "pd_atten_db": 7.5,
        "pd_atten_high_db": 7.5,
        "pd_atten_off_db": 8.2,
    }),
    "sequence": ([], 0.01, {
        "function_margin_db": 0.1625,
        "chain_shift_up_mv": 12.0,
        "chain_shift_down_mv": -15.0,
        "chain_shift_mv": 15.0,
    }),
    "transition": ([], 0.01, {
        "glitch_dip_db": 0.07,
        "glitch_time_ns": 3.5e9 / 2.45e9,
        "step_db": 0.25,
    }),
    "idle": ([], 1e-5, {
        "idd_code0_na": 100.0,
        "idd_pd_na": 250.0,
        "idd_code31_na": 305.0,
        "idd_worst_na": 305.0,
    }),
}


def run_post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "spanstep.post", *arguments],
        capture_output=True, text=True, cwd=ROOT, env=environment,
    )


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def run_main(monkeypatch, capsys, *arguments, folder=None):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if folder is not None:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def copy_case(bench, tmp_path):
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    return folder


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Cases end to end
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_case_through_command(bench):
    options, tolerance, expected = EXPECTED[bench]
    result = run_post(bench, *options, folder=CASES / bench)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = parse_figures(result.stdout)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def test_folder_option_overrides_environment(tmp_path):
    result = run_post("idle", "--folder", str(CASES / "idle"), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["idd_worst_na"] == pytest.approx(305.0)


def test_settle_periods_are_skipped(monkeypatch, capsys):
    options = ["--periods-per-step", "3", "--settle-periods", "0"]
    code, out, err = run_main(monkeypatch, capsys, "compression", *options, folder=CASES / "compression")
    assert code == 0, err
    assert abs(parse_figures(out)["p1db_ref_dbm"] - 13.0) > 0.05


def test_swapped_ports_change_return_loss(tmp_path, monkeypatch, capsys):
    folder = copy_case("sparam", tmp_path)
    for path in folder.glob("sparam_*.txt"):
        lines = path.read_text().splitlines()
        lines[0] = lines[0].replace("s11", "tmp").replace("s22", "s11").replace("tmp", "s22")
        path.write_text("\n".join(lines) + "\n")
    code, out, err = run_main(monkeypatch, capsys, "sparam", folder=folder)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["rl_in_db"] == pytest.approx(11.5, abs=1e-5)
    assert figures["rl_out_db"] == pytest.approx(14.0, abs=1e-5)


def test_transition_lines_in_either_order(tmp_path, monkeypatch, capsys):
    # the lesser settled state and the worst window are picked, not the first or last line
    folder = copy_case("transition", tmp_path)
    lines = (folder / "segments.txt").read_text().splitlines()
    (folder / "segments.txt").write_text("\n".join([lines[1], lines[0], lines[3], lines[2]]) + "\n")
    code, out, err = run_main(monkeypatch, capsys, "transition", folder=folder)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["glitch_dip_db"] == pytest.approx(0.07, abs=0.01)
    assert figures["glitch_time_ns"] == pytest.approx(3.5e9 / 2.45e9, abs=1e-6)


def test_sequence_refuses_a_dip_line(tmp_path, monkeypatch, capsys):
    folder = copy_case("sequence", tmp_path)
    with open(folder / "segments.txt", "a") as file:
        file.write("dip 15 16 0 8.163265306e-10\n")
    code, out, err = run_main(monkeypatch, capsys, "sequence", folder=folder)
    assert code != 0
    assert out == ""
    assert "expected a settled or shift line" in err


def test_pd_static_lesser_case_in_either_order(tmp_path, monkeypatch, capsys):
    folder = copy_case("pd_static", tmp_path)
    high = (folder / "pd_high.txt").read_text()
    (folder / "pd_high.txt").write_text((folder / "pd_off.txt").read_text())
    (folder / "pd_off.txt").write_text(high)
    code, out, err = run_main(monkeypatch, capsys, "pd_static", folder=folder)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["pd_atten_db"] == pytest.approx(7.5, abs=1e-6)
    assert figures["pd_atten_high_db"] == pytest.approx(8.2, abs=1e-6)
    assert figures["pd_atten_off_db"] == pytest.approx(7.5, abs=1e-6)

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def change_field(folder, name, change):
    lines = (folder / name).read_text().splitlines()
    fields = lines[2].split()
    lines[2] = " ".join(change(fields))
    (folder / name).write_text("\n".join(lines) + "\n")


def garble_data(folder, name):
    change_field(folder, name, lambda fields: fields[:1] + ["abc"] + fields[2:])


def garble_number(folder, name):
    change_field(folder, name, lambda fields: fields[:1] + ["1.0x"] + fields[2:])


def short_line(folder, name):
    change_field(folder, name, lambda fields: fields[:-1])


def nan_value(folder, name):
    change_field(folder, name, lambda fields: fields[:1] + ["nan"] + fields[2:])


def missing_column(folder, name):
    replace_line(folder / name, 0, (folder / name).read_text().splitlines()[0].replace("vout", "vx"))


def repeated_scale(folder, name):
    header = (folder / name).read_text().splitlines()[0].split()
    header[-1] = "time"
    replace_line(folder / name, 0, " ".join(header))


def remove_file(folder, name):
    (folder / name).unlink()


def empty_file(folder, name):
    (folder / name).write_text("")


@pytest.mark.parametrize(
    "bench, name, damage",
    [
        ("compression", "compression_ref.txt", garble_data),
        ("compression", "compression_max.txt", remove_file),
        ("compression", "compression_max.txt", missing_column),
        ("powerdown", "powerdown.txt", garble_number),
        ("powerdown", "powerdown.txt", nan_value),
        ("powerdown", "powerdown.txt", repeated_scale),
        ("powerdown", "segments.txt", remove_file),
        ("sequence", "sequence.txt", short_line),
        ("sequence", "sequence.txt", remove_file),
        ("sequence", "segments.txt", empty_file),
        ("transition", "transition.txt", remove_file),
        ("transition", "transition.txt", garble_data),
        ("transition", "transition.txt", short_line),
        ("transition", "transition.txt", missing_column),
        ("transition", "segments.txt", remove_file),
        ("transition", "segments.txt", empty_file),
        ("idle", "idle.txt", empty_file),
        ("idle", "idle.txt", remove_file),
        ("sparam", "sparam_17.txt", remove_file),
        ("sparam", "sparam_00.txt", nan_value),
        ("sparam", "sparam_31.txt", garble_data),
    ],
)
def test_damaged_file_fails(tmp_path, monkeypatch, capsys, bench, name, damage):
    folder = copy_case(bench, tmp_path)
    damage(folder, name)
    code, out, err = run_main(monkeypatch, capsys, bench, *EXPECTED[bench][0], folder=folder)
    assert code != 0
    assert out == ""
    assert err.startswith(f"post {bench}: error: ")


@pytest.mark.parametrize(
    "bench, line",
    [
        ("powerdown", "ramp 1.0e-9"),
        ("powerdown", "ramp 2.5e-9 9.0e-9"),
        ("powerdown", "ramp 2.5e-9 3.0e-9"),
        ("powerdown", "ramp 2.5e-9 3.7e-9s"),
        ("sequence", "settled 1.5 0 8.163265306e-10"),
        ("sequence", "dip 15 3 3.265306122e-09 4.489795918e-09"),
        ("sequence", "hold 15 3.2e-09 4.4e-09"),
        ("transition", "dip 15 17 3.673469388e-09 5.306122449e-09"),
        ("transition", "dip 15 16 3.673469388e-09"),
        ("transition", "dip 15 16 3.673469388e-09 9.0e-09"),
        ("transition", "shift up 0 8.163265306e-10"),
        ("transition", "settled 17 3.673469388e-09 5.306122449e-09"),
        ("idle", "code31 2.1e-06 nan"),
    ],
)
def test_bad_segment_fails(tmp_path, monkeypatch, capsys, bench, line):
    folder = copy_case(bench, tmp_path)
    replace_line(folder / "segments.txt", -1, line)
    code, out, err = run_main(monkeypatch, capsys, bench, *EXPECTED[bench][0], folder=folder)
    assert code != 0
    assert out == ""
    assert err.startswith(f"post {bench}: error: ")


def change_value(path, column, text):
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[lines[0].split().index(column)] = text
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "name, column, text, message",
    [
        ("levels_off.txt", "gt0", "0.34", "gt0 at 0.340 V, above 0.330 V"),
        ("levels_high.txt", "gs2", "2.96", "gs2 at 2.960 V, below 2.970 V"),
        ("levels_high.txt", "hold", "0.0", "hold at 0.000 V"),
        ("levels_high.txt", "gt3", "abc", "garbled line"),
        ("pd_off.txt", "s21", "1.0x", "garbled line"),
        ("pd_ref.txt", "frequency", "2.4e9", "not the carrier"),
    ],
)
def test_pd_static_bad_value_fails(tmp_path, monkeypatch, capsys, name, column, text, message):
    folder = copy_case("pd_static", tmp_path)
    change_value(folder / name, column, text)
    code, out, err = run_main(monkeypatch, capsys, "pd_static", folder=folder)
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("name", ["pd_ref.txt", "pd_high.txt", "levels_off.txt"])
def test_pd_static_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = copy_case("pd_static", tmp_path)
    (folder / name).unlink()
    code, out, err = run_main(monkeypatch, capsys, "pd_static", folder=folder)
    assert code != 0
    assert out == ""
    assert f"missing file {folder / name}" in err

def test_missing_folder_fails(tmp_path):
    result = run_post("idle")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    result = run_post("idle", folder=tmp_path / "absent")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_compression_needs_step_options(monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, "compression", folder=CASES / "compression")
    assert code != 0
    assert out == ""
    assert "--periods-per-step" in err


# ------------------------------------------------------------------------------
# Readers and formatting
# ------------------------------------------------------------------------------
def test_read_columns_pairs_complex(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency  s21  s21  s11  s11\n 1e9  0.5  -0.25  0.1  0.2\n 2e9  0.4  0.3  0.0  -0.1\n")
    columns = post.read_columns(path, real_names=["frequency"], complex_names=["s21", "s11"])
    assert list(columns["frequency"]) == [1e9, 2e9]
    assert list(columns["s21"]) == [0.5 - 0.25j, 0.4 + 0.3j]
    assert list(columns["s11"]) == [0.1 + 0.2j, -0.1j]
    with pytest.raises(ValueError, match="appears 1 times"):
        post.read_columns(path, complex_names=["frequency"])
    with pytest.raises(ValueError, match="appears 2 times"):
        post.read_columns(path, real_names=["s21"])


@pytest.mark.parametrize(
    "text, value",
    [("1u", 1e-6), ("2.5n", 2.5e-9), ("1meg", 1e6), ("3M", 3e-3), ("-4e-9", -4e-9), (".5p", 0.5e-12)],
)
def test_parse_number_scale_factors(text, value):
    assert post.parse_number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["nan", "inf", "1.0x", "1us", "", "e5", "1e"])
def test_parse_number_rejects(text):
    with pytest.raises(ValueError, match="not a number"):
        post.parse_number(text, "here")


def test_format_value():
    assert post.format_value(-1e-9) == "0.000000"
    assert post.format_value(12.3456789) == "12.345679"
    assert post.format_value(True) == "1"
    assert post.format_value(0) == "0"
