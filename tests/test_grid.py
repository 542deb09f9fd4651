from pathlib import Path

import pytest

from hullguard.layout.grid import GridError, build_grid, middle_row
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import fingers, make_placement, place, splittable
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RAILS = {"p": "VDD", "n": "VSS"}


@pytest.fixture(scope="module")
def template():
    return Template()


def placed(name, template, starts, flips=None):
    cell = read_cell(CASES / name, name)
    devices = fingers(cell, template)
    flips = flips or {d.name: False for d in devices}
    return build_grid(make_placement(name, devices, template, starts, flips), template, RAILS)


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


# a supply terminal in the other row

def test_supply_terminal_in_the_other_row_stands_over_its_rail(template):
    cell = read_cell(CASES / "hg_case_tie", "hg_case_tie")
    placement = place(cell, template, limit=2.0)
    grid = build_grid(placement, template, RAILS)

    ties = {strip.net: [] for strip in grid.strips if strip.net in grid.ties}
    for strip in grid.strips:
        if strip.net in grid.ties:
            ties[strip.net].append(strip)
    assert sorted(grid.ties.values()) == ["VDD", "VSS"]
    for tie, strips in ties.items():
        rail = grid.ties[tie]
        own = "p" if rail == "VDD" else "n"
        anchor = [strip for strip in strips if strip.kind == own]
        foreign = [strip for strip in strips if strip.kind != own]
        assert len(anchor) == 1 and anchor[0].to_rail
        assert foreign and not any(strip.to_rail for strip in foreign)
        # the placement puts the foreign contact over the anchor, so the tie crosses no cut
        assert all(strip.column == anchor[0].column for strip in foreign)


def test_supply_terminal_is_tied_to_the_nearest_strip_on_its_rail(template):
    # the charging devices two slots to the right of the inverter, whose supply contacts are at column 0
    grid = placed("hg_case_tie", template, {"XP1": 0, "XN1": 0, "XP3": 2, "XN3": 2})

    assert grid.ties == {"VDD#1": "VDD", "VSS#1": "VSS"}
    by_net = {}
    for strip in grid.strips:
        by_net.setdefault(strip.net, []).append((strip.kind, strip.column, strip.to_rail))
    assert sorted(by_net["VSS#1"]) == [("n", 0, True), ("p", 6, False)]
    assert sorted(by_net["VDD#1"]) == [("n", 6, False), ("p", 0, True)]


def test_supply_terminal_with_no_device_on_its_rail_fails(template):
    from hullguard.layout.place import PlaceError

    cell = read_cell(CASES / "hg_case_tie_alone", "hg_case_tie_alone")
    with pytest.raises(PlaceError, match="XP3 has its drain on VSS"):
        place(cell, template, limit=2.0)
