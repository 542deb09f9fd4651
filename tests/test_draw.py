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
    grid = build_grid(placement, template, {"p": cell.power, "n": cell.ground})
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


# a supply terminal in the other row, drawn and traced through the metal

def traced(layout, layers, seed):
    """Metal1 and Metal2 of the net that touches the seed box, through Via1."""
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()

    metal1, metal2, via1 = region("metal1"), region("metal2"), region("via1")
    net1 = metal1.interacting(db.Region(seed))
    net2 = db.Region()
    while True:
        vias = via1.interacting(net1)
        grown2 = metal2.interacting(vias)
        grown1 = metal1.interacting(via1.interacting(grown2)) + net1
        if grown1.merged().area() == net1.merged().area() and grown2.merged().area() == net2.merged().area():
            return net1.merged(), net2.merged(), region("cont")
        net1, net2 = grown1.merged(), grown2


def test_supply_terminal_in_the_other_row_reaches_its_own_rail(tmp_path, template):
    cell = read_cell(ROOT / "tests" / "cases" / "hg_case_tie", "hg_case_tie")
    # four sites more than the least, since the five-site placements leave the maze nodes overused
    placement = place(cell, template, capacity=5, limit=2.0, wider=4)
    grid = build_grid(placement, template, {"p": cell.power, "n": cell.ground})
    wiring = route(grid, cell, template, iterations=300)
    path = tmp_path / "hg_case_tie.gds"
    draw(cell, placement, grid, wiring, template, path)
    layout = db.Layout()
    layout.read(str(path))
    width = placement.sites * template.site
    middle = template.height // 2

    vss, _, contacts = traced(layout, template.layers, db.Box(0, template.vss_y - 10, width, template.vss_y + 10))
    vdd, _, _ = traced(layout, template.layers, db.Box(0, template.vdd_y - 10, width, template.vdd_y + 10))
    upper = db.Region(db.Box(0, middle, width, template.vdd_y - template.rail_width))
    lower = db.Region(db.Box(0, template.vss_y + template.rail_width, width, middle))

    # the drain of XP3 in the PMOS row is on VSS, and the drain of XN3 in the NMOS row on VDD
    assert not (contacts & upper & vss).is_empty()
    assert not (contacts & lower & vdd).is_empty()
    assert (vss & vdd).is_empty()
