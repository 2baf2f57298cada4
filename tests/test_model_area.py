import pytest

from model import area_mm2
from model.area import LAYOUT_FACTORS
from model_cases import CASES, ROOT


def test_known_netlist():
    total, table = area_mm2([CASES / "model_area.spice"], 0.01)
    # two leaves of 8 + 5 um2 of transistor and 100 um2 of MIM, and 3.5 um2 of resistor in the top cell
    assert table["mos"]["drawn_mm2"] == pytest.approx(26e-6, rel=1e-6, abs=0)
    assert table["mim"]["drawn_mm2"] == pytest.approx(200e-6, rel=1e-6, abs=0)
    assert table["resistor"]["drawn_mm2"] == pytest.approx(3.5e-6, rel=1e-6, abs=0)
    expected = (26e-6 * LAYOUT_FACTORS["mos"] + 200e-6 * LAYOUT_FACTORS["mim"]
                + 3.5e-6 * LAYOUT_FACTORS["resistor"] + 0.01)
    assert total == pytest.approx(expected, rel=1e-6, abs=0)
    assert table["roots"] == ["model_area_top"]


def test_undefined_cell_raises():
    with pytest.raises(ValueError, match="model_area_nowhere"):
        area_mm2([CASES / "model_area_unknown.spice"], 0.01)


def test_garbled_width_raises():
    with pytest.raises(ValueError, match="plain number"):
        area_mm2([CASES / "model_area_garbled.spice"], 0.01)


def test_no_netlist_raises():
    with pytest.raises(ValueError):
        area_mm2([], 0.01)


def test_project_filter_capacitor():
    # twelve 44.57 um plates of C1 alone give 23,838 um2 of MIM
    total, table = area_mm2(sorted((ROOT / "circuits").glob("*.spice")), 0.0)
    assert table["roots"] == ["lulsa_top"]
    assert table["mim"]["drawn_mm2"] > 12 * 44.57**2 * 1e-6
    assert 0.02 < total < 1.0
