# ==============================================================================
# test_wells.py   drawn well outline and its capacitance
# ==============================================================================
import pytest

from spanstep import wells


def test_outline_of_a_four_finger_switch():
    # tap ring inside 7.6 x 15.5 um, p-well 0.75 um beyond, nwell ring 2.3 um beyond
    rings = wells.outline(4, 12.5)
    assert rings.pwell.area == pytest.approx(9.1 * 17.0, rel=1e-12)
    assert rings.nwell.area == pytest.approx(12.2 * 20.1, rel=1e-12)
    assert rings.dnwell.x2 - rings.dnwell.x1 == pytest.approx(11.3, rel=1e-12)


def test_extracted_well_capacitance():
    pwell, dnwell = wells.extracted(4, 12.5)
    assert pwell == pytest.approx(0.12 * 154.7, rel=1e-12)
    assert dnwell == pytest.approx(0.12 * 245.22, rel=1e-12)


def test_kit_junction_capacitance():
    pwell, dnwell = wells.kit(4, 12.5)
    assert pwell == pytest.approx(0.214 * 154.7 + 0.247 * 52.2, rel=1e-12)
    assert dnwell == pytest.approx(0.0295 * 245.22 + 0.55 * 64.6, rel=1e-12)


def test_capacitance_grows_with_fingers_and_width():
    assert wells.extracted(80, 10)[0] > wells.extracted(40, 10)[0] > wells.extracted(40, 5)[0]


@pytest.mark.parametrize("gates, finger", [(0, 10), (4, 0), (4, -1)])
def test_no_switch_fails(gates, finger):
    with pytest.raises(ValueError):
        wells.outline(gates, finger)
