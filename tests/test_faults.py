# ==============================================================================
# test_faults.py   planted circuit fault against the model
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spanstep import measure, model, model_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"
DATA = ROOT / "spanstep" / "data"
SLIP_PATCH = ROOT / "tests" / "faults" / "bridge_decade_slip.patch"


def patched_core(tmp_path, patch):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "core.sp", tmp_path / "design" / "core.sp")
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "design" / "core.sp"


def figures(passives):
    """Reference loss at 2.5 GHz with 0.5 nH, and the signed worst error at 2.45 GHz with 1 nH."""
    core = model.core_from_passives(model.load_switches(DATA / "tt"), passives)
    centre = core.switches.index(2.45e9)
    loss = -20.0 * np.log10(np.abs(model.state_s(core, 0.5e-9, codes=[0])[0, -1, 1, 0]))
    error = measure.attenuation_error_db(model.state_s(core, 1e-9, points=[centre]))[:, 0]
    return loss, error[np.argmax(np.abs(error))]


# ------------------------------------------------------------------------------
# Bridge typed a decade high
# ------------------------------------------------------------------------------
def test_bridge_slip_moves_the_model(tmp_path):
    original = {device.path: device for device in model_bench.passive_devices()}
    slipped = {device.path: device for device in model_bench.passive_devices(patched_core(tmp_path, SLIP_PATCH))}
    changed = [path for path in original if original[path].params != slipped[path].params]
    assert changed == ["X0.Xr1"]
    ratio = slipped["X0.Xr1"].params["l"] / original["X0.Xr1"].params["l"]
    assert ratio == pytest.approx(10.0)

    # res_generic_po scales with its length at a fixed width
    passives = model.read_passives(CASES / "passives.txt")
    kind, value = passives["X0.Xr1"]
    good_loss, good_error = figures(passives)
    slip_loss, slip_error = figures(dict(passives, **{"X0.Xr1": (kind, value * ratio)}))
    assert slip_loss - good_loss > 0.8
    assert abs(slip_error - good_error) > 0.03
