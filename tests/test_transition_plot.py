# ==============================================================================
# test_transition_plot.py   period-by-period data of the transition plot
# ==============================================================================
from pathlib import Path

import pytest

from spanstep import transition_plot

CASE = Path(__file__).resolve().parent / "cases" / "transition"
PERIOD = 1.0 / 2.45e9


def test_periods_against_the_lesser_settled_state():
    # code 15 at -5.75 dB of gain is the lesser state; period 3 reads 0.07 dB above it
    centres, attenuation, chain = transition_plot.run_periods(CASE, 2 * PERIOD, 6 * PERIOD)
    assert list(centres / PERIOD) == pytest.approx([2.5, 3.5, 4.5, 5.5])
    assert attenuation[1] == pytest.approx(-0.07, abs=0.01)
    assert attenuation[3] == pytest.approx(0.0, abs=0.01)
    assert chain == pytest.approx([0.0] * 4, abs=0.01)


def test_plot_writes_a_small_png(tmp_path):
    output = tmp_path / "plot.png"
    code = transition_plot.main([
        "--output", str(output), "--start", "0", "--stop", f"{13 * PERIOD:.9e}", f"case={CASE}",
    ])
    assert code == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_missing_run_fails(tmp_path, capsys):
    code = transition_plot.main(["--output", str(tmp_path / "plot.png"), f"absent={tmp_path / 'absent'}"])
    assert code != 0
    assert "missing file" in capsys.readouterr().err
