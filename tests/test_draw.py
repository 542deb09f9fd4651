from pathlib import Path

import klayout.db as db
import pytest

from hullguard.layout.draw import close_notches, draw
from hullguard.layout.grid import build_grid
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import place
from hullguard.layout.route import route
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]
SPACE = 180


@pytest.fixture(scope="module")
def template():
    return Template()


def two_bars(gap):
    region = db.Region()
    region.insert(db.Box(0, 0, 1000, 160))
    region.insert(db.Box(0, 160 + gap, 1000, 320 + gap))
    return region


@pytest.mark.parametrize("gap", [150, SPACE - 5])
def test_narrow_gap_is_filled(gap):
    closed = close_notches(two_bars(gap), SPACE)

    assert closed.count() == 1
    assert closed.area() == 1000 * (320 + gap)


@pytest.mark.parametrize("gap", [SPACE, SPACE + 20])
def test_gap_at_the_space_stays_open(gap):
    bars = two_bars(gap)

    assert (close_notches(bars, SPACE) ^ bars).is_empty()


def test_notch_inside_one_shape_is_filled():
    comb = db.Region()
    comb.insert(db.Box(0, 0, 1000, 160))
    comb.insert(db.Box(0, 0, 160, 700))
    comb.insert(db.Box(330, 0, 490, 700))

    closed = close_notches(comb, SPACE)

    assert (closed ^ (comb + db.Region(db.Box(160, 160, 330, 700)))).is_empty()


def test_fill_snaps_to_5nm():
    region = db.Region()
    region.insert(db.Box(0, 0, 1003, 503))
    region.insert(db.Box(1177, 0, 2000, 1000))

    closed = close_notches(region, SPACE)

    assert (closed ^ (region + db.Region(db.Box(1000, 0, 1180, 505)))).is_empty()


def test_delay_cell_gds_has_pin_labels(template, tmp_path):
    cell = read_cell(ROOT / "cells" / "hg_dly2_1", "hg_dly2_1")
    placement = place(cell, template)
    grid = build_grid(placement, template, {cell.power, cell.ground})
    wiring = route(grid, cell, template)
    path = tmp_path / "hg_dly2_1.gds"

    draw(cell, placement, grid, wiring, template, path)

    layout = db.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == ["hg_dly2_1"]
    top = layout.top_cell()
    text = layout.find_layer(*template.layers["metal1_text"])
    pins = db.Region(top.shapes(layout.find_layer(*template.layers["metal1_pin"])))
    labels = {shape.text_string: shape.text_pos for shape in top.shapes(text).each() if shape.is_text()}
    assert set(labels) == {"A", "X", "VDD", "VSS"}
    for name, point in labels.items():
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() >= 1, name
