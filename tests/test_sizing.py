# ==============================================================================
# test_sizing.py   ideal bridged-T sizing
# ==============================================================================
import math
import subprocess
import sys

import pytest

from spanstep import sizing


def test_equal_resistors_at_k_of_two():
    cell = sizing.bridged_t(20.0 * math.log10(2.0))
    assert cell.r1 == pytest.approx(50.0, rel=1e-12)
    assert cell.r4 == pytest.approx(50.0, rel=1e-12)


def test_quarter_db_cell():
    # K = 10^(0.25/20) = 1.0292005
    r1, r4 = sizing.bridged_t(0.25)
    assert r1 == pytest.approx(1.460026, abs=1e-6)
    assert r4 == pytest.approx(1712.298, abs=1e-3)


def test_four_db_cell_and_other_z0():
    r1, r4 = sizing.bridged_t(4.0)
    assert r1 == pytest.approx(29.2447, abs=1e-4)
    assert r4 == pytest.approx(85.4857, abs=1e-4)
    assert sizing.bridged_t(20.0 * math.log10(2.0), z0=75.0) == pytest.approx((75.0, 75.0), rel=1e-12)


def test_table_holds_five_matched_cells():
    rows = sizing.cell_table()
    assert [row[0] for row in rows] == [0.25, 0.5, 1.0, 2.0, 4.0]
    for _, r1, r4 in rows:
        assert r1 * r4 == pytest.approx(50.0**2, rel=1e-12)
    assert [row[1] for row in rows] == sorted(row[1] for row in rows)


@pytest.mark.parametrize("loss", [None, 0, 0.0, -1.0, float("nan"), float("inf"), "1.0", True, [1.0]])
def test_rejects_bad_loss(loss):
    with pytest.raises(ValueError, match="loss_db"):
        sizing.bridged_t(loss)


@pytest.mark.parametrize("z0", [None, 0.0, -50.0, float("nan"), "50"])
def test_rejects_bad_z0(z0):
    with pytest.raises(ValueError, match="z0"):
        sizing.bridged_t(1.0, z0)


def test_command_prints_table():
    result = subprocess.run(
        [sys.executable, "-m", "spanstep.sizing"], capture_output=True, text=True, check=True
    )
    lines = result.stdout.splitlines()
    assert len(lines) == 6
    assert lines[1].split() == ["0", "0.25", "1.4600", "1712.2979"]


def test_command_rejects_bad_z0(capsys):
    assert sizing.main(["--z0", "-50"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "z0" in captured.err
