import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import resistor_layers  # noqa: E402


def resistor_cell(layout, name, length_um=20.0):
    # Made-up resistor as Magic writes it: a 0.5 um wide POLYRES body between two 0.4 um Poly heads
    cell = layout.create_cell(name)
    um = lambda value: int(round(value / layout.dbu))  # noqa: E731
    half = length_um / 2
    cell.shapes(layout.layer(5, 0)).insert(db.Box(um(-0.25), um(half), um(0.25), um(half + 0.4)))
    cell.shapes(layout.layer(5, 0)).insert(db.Box(um(-0.25), um(-half - 0.4), um(0.25), um(-half)))
    cell.shapes(layout.layer(128, 0)).insert(db.Box(um(-0.25), um(-half), um(0.25), um(half)))
    return cell


def area_um2(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer))).area() * layout.dbu ** 2


def test_rhigh_gets_both_layers_over_the_grown_body():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = resistor_cell(layout, "rhigh_test")
    assert resistor_layers.add_layers(layout) == ["rhigh_test"]
    expected = (0.5 + 0.36) * (20.8 + 0.36)
    assert area_um2(layout, cell, (111, 0)) == pytest.approx(expected, rel=1e-3)
    assert area_um2(layout, cell, (7, 0)) == pytest.approx(expected, rel=1e-3)


def test_rppd_gets_no_nsd():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = resistor_cell(layout, "rppd_test")
    resistor_layers.add_layers(layout)
    assert area_um2(layout, cell, (111, 0)) > 0
    assert area_um2(layout, cell, (7, 0)) == 0


def test_poly_of_other_devices_is_not_covered():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = resistor_cell(layout, "rhigh_test")
    cell.shapes(layout.layer(5, 0)).insert(db.Box(5000, 0, 5500, 5000))
    resistor_layers.add_layers(layout)
    cover = db.Region(cell.shapes(layout.layer(111, 0)))
    assert cover.bbox().right < 1000


def test_poly_without_marker_is_left_alone():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sg13_hv_nmos_test")
    cell.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 500, 5000))
    assert resistor_layers.add_layers(layout) == []
    assert area_um2(layout, cell, (111, 0)) == 0


def test_missing_resistor_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    source = tmp_path / "in.gds"
    layout.write(str(source))
    assert resistor_layers.main([str(source), str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "in.gds"
    source.write_text("not a layout")
    assert resistor_layers.main([str(source), str(tmp_path / "out.gds")]) == 1
