# ==============================================================================
# test_table.py   typical S-parameter table
# ==============================================================================
import numpy as np
import pytest

from spanstep import table

FREQUENCY = np.array([2.4e9, 2.45e9, 2.5e9])


def s_set(errors_db, loss_db=2.0, reflection=0.1):
    s = np.zeros((len(errors_db), FREQUENCY.size, 2, 2), dtype=complex)
    for code, error in enumerate(errors_db):
        s[code, :, 1, 0] = s[code, :, 0, 1] = 10 ** (-(loss_db + 0.25 * code + error) / 20)
        s[code, :, 0, 0] = s[code, :, 1, 1] = reflection
    return s


def test_rows_give_setting_attenuation_and_error():
    errors = [0.0, 0.05, -0.1, 0.0]
    rows = table.rows(FREQUENCY, s_set(errors))
    code, setting, *values = rows[2]
    assert (code, setting) == (2, 0.5)
    assert values[:3] == pytest.approx([0.4] * 3, abs=1e-9)
    assert values[3:6] == pytest.approx([-0.1] * 3, abs=1e-9)
    assert values[6] == pytest.approx(20.0, abs=1e-9)


def test_return_loss_takes_the_worse_port_in_either_order():
    s = s_set([0.0, 0.0])
    s[1, :, 0, 0] = 0.5
    assert table.rows(FREQUENCY, s)[1][-1] == pytest.approx(6.0206, abs=1e-3)
    s = s_set([0.0, 0.0])
    s[1, :, 1, 1] = 0.5
    assert table.rows(FREQUENCY, s)[1][-1] == pytest.approx(6.0206, abs=1e-3)


def test_missing_folder_fails(tmp_path, capsys):
    assert table.main([str(tmp_path / "absent")]) == 1
    assert "error" in capsys.readouterr().err
