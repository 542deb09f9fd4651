from pathlib import Path

import pytest

from hullguard.layout.grid import GridError, build_grid, middle_row
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import fingers, make_placement, place, splittable
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLIES = {"VDD", "VSS"}


@pytest.fixture(scope="module")
def template():
    return Template()


def placed(name, template, starts, flips=None):
    cell = read_cell(CASES / name, name)
    devices = fingers(cell, template)
    flips = flips or {d.name: False for d in devices}
    return build_grid(make_placement(name, devices, template, starts, flips), template, SUPPLIES)


def test_neighbouring_lines_of_one_net_are_strapped(template):
    # XP0 over XN0 at gate column 1, XP1 over XN1 at gate column 3, sharing the output contact
    grid = placed("hg_case_strap", template, {"XP0": 0, "XN0": 0, "XP1": 1, "XN1": 1},
                  {"XP0": False, "XN0": False, "XP1": True, "XN1": True})

    assert len(grid.straps) == 1
    assert len(grid.groups) == 1
    strap = grid.straps[0]
    middle = middle_row(template)
    assert strap[1] == middle - template.poly_pad // 2 and strap[3] == middle + template.poly_pad // 2
    assert strap[0] == template.column_x(1) - 65 and strap[2] == template.column_x(3) + 65
    # one contact serves both lines, on either line or on the strap between them
    assert sorted(grid.groups[0].places) == [(1, 3), (2, 3), (3, 3)]


def test_lines_of_two_nets_get_no_strap(template):
    # the first two inverters share their supply contact, so their lines of A and n1 are neighbours
    grid = placed("hg_case_inv3", template, {"XP0": 0, "XN0": 0, "XP1": 1, "XN1": 1, "XP2": 3, "XN2": 3},
                  {"XP0": True, "XN0": True, "XP1": False, "XN1": False, "XP2": False, "XN2": False})

    assert [line.column for line in grid.lines if line.kinds == "np"][:2] == [1, 3]
    assert grid.straps == []
    assert len(grid.groups) == 3


def test_lines_two_columns_apart_get_no_strap(template):
    grid = placed("hg_case_strap", template, {"XP0": 0, "XN0": 0, "XP1": 2, "XN1": 2})

    assert grid.straps == []
    assert len(grid.groups) == 2


def test_split_column_contacts_keep_either_side_of_the_middle(template):
    # XP0 over XN1: a PMOS of A and an NMOS of B on one gate line each
    grid = placed("hg_case_split", template, {"XP0": 0, "XN1": 0, "XP1": 2, "XN0": 2})
    middle = middle_row(template)

    split = [line for line in grid.lines if line.split]
    assert len(split) == 4
    for group in grid.groups:
        line = group.lines[0]
        rows = {grid.ys[t] for _, t in group.places}
        assert rows, group.net
        assert all(y > middle for y in rows) if line.kinds == "p" else all(y < middle for y in rows)


def test_wide_devices_are_not_splittable(template):
    wide = read_cell(CASES / "hg_case_wide", "hg_case_wide")
    narrow = read_cell(CASES / "hg_case_split", "hg_case_split")

    assert not any(splittable(d, template) for d in fingers(wide, template) if d.kind == "p")
    assert all(splittable(d, template) for d in fingers(narrow, template))


def test_split_case_places_in_one_column(template):
    cell = read_cell(CASES / "hg_case_split", "hg_case_split")
    placement = place(cell, template, limit=2.0)

    # two split columns need two gate columns where same-net sharing needs them too
    assert placement.sites == placement.bound
    assert len(placement.slots) == 2
