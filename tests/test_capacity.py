import json
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from hullguard.layout.grid import build_grid
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import (Model, PlaceError, check_capacity, column_bound, crossing, fingers, from_record,
                                    make_placement, pair_terms, Geometry, peak, slots)
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPREAD = ROOT / "tests" / "fixtures" / "hg_dice_1_spread" / "hg_dice_1.json"
RAILS = {"p": "VDD", "n": "VSS"}
SUPPLIES = set(RAILS.values())


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def bus_cell(template):
    return read_cell(CASES / "hg_case_bus", "hg_case_bus")


def bus_placement(cell, template, order):
    """Inverters in the given order, two by two on one supply contact, a slot between pairs."""
    devices = fingers(cell, template)
    starts, flips = {}, {}
    for index, name in enumerate(order):
        slot = index // 2 * 3 + index % 2
        for kind in "PN":
            starts[f"X{kind}{name}"] = slot
            flips[f"X{kind}{name}"] = index % 2 == 0
    return make_placement(cell.name, devices, template, starts, flips)


def bus(crossing_nets):
    """The first inverters of that many nets, then their second ones, then the rest in pairs."""
    first = [f"L{i}" for i in range(crossing_nets)]
    second = [f"R{i}" for i in range(crossing_nets)]
    rest = [name for i in range(crossing_nets, 12) for name in (f"L{i}", f"R{i}")]
    return first + second + rest


def test_slots_by_hand(template):
    # eight Metal2 rows; the strips take the Metal1 rows nearest the rails and a gate
    # contact may take any row between them, so no Metal1 row is sure to be free
    assert len(template.track_ys) == 8
    assert len(template.metal1_ys) == 6
    assert slots(template) == 8


def test_crossing_by_hand(template):
    cell = read_cell(CASES / "hg_case_inv3", "hg_case_inv3")
    devices = fingers(cell, template)
    starts = {"XP0": 0, "XN0": 0, "XP1": 2, "XN1": 2, "XP2": 4, "XN2": 4}
    flips = {name: False for name in starts}
    placement = make_placement(cell.name, devices, template, starts, flips)

    # n1 runs from XP0's drain (column 2) to XP1's gate (column 5), n2 from column 6 to 9
    expected = [0] * placement.steps
    for low, high in ((2, 5), (6, 9)):
        for cut in range(low, high):
            expected[cut] += 1
    assert crossing(placement, SUPPLIES) == expected


@pytest.mark.parametrize("counts, expected", [([1, 4, 2, 3], (1, 4)), ([3, 2, 4, 1], (2, 4)), ([2, 5, 5, 1], (1, 5))])
def test_peak_picks_the_fullest_cut(counts, expected):
    assert peak(counts) == expected


def test_peak_of_nothing_fails():
    with pytest.raises(PlaceError, match="no cut"):
        peak([])


def test_nets_one_past_the_slots_are_refused(bus_cell, template):
    placement = bus_placement(bus_cell, template, bus(slots(template) + 1))
    build_grid(placement, template, RAILS)

    assert peak(crossing(placement, SUPPLIES))[1] == 9
    with pytest.raises(PlaceError, match="9 nets cross the cut at x = .* over the 8 routing slots"):
        check_capacity(placement, template, SUPPLIES)


def test_nets_at_the_slots_fit(bus_cell, template):
    placement = bus_placement(bus_cell, template, bus(slots(template)))
    build_grid(placement, template, RAILS)

    assert check_capacity(placement, template, SUPPLIES)[1] == 8


@pytest.mark.parametrize("capacity, refused", [(6, False), (5, True)])
def test_cut_just_inside_and_just_past(capacity, refused, template):
    cell = read_cell(ROOT / "cells" / "hg_dice_1", "hg_dice_1")
    placement = from_record(json.loads(SPREAD.read_text()), cell, template, str(SPREAD))

    if refused:
        with pytest.raises(PlaceError, match="6 nets cross"):
            check_capacity(placement, template, SUPPLIES, capacity)
    else:
        assert check_capacity(placement, template, SUPPLIES, capacity)[1] == 6


def test_routed_spread_placement_is_accepted(template):
    cell = read_cell(ROOT / "cells" / "hg_dice_1", "hg_dice_1")
    placement = from_record(json.loads(SPREAD.read_text()), cell, template, str(SPREAD))

    assert placement.sites == 58
    assert check_capacity(placement, template, SUPPLIES)[1] <= slots(template)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("starts"), "has no 'starts'"),
    (lambda record: record.pop("sites"), "has no 'sites'"),
    (lambda record: record["flips"].popitem(), "'flips' does not name"),
    (lambda record: record["starts"].update(XP0="3"), "'starts' holds a value that is not int"),
    (lambda record: record.update(sites="58"), "'sites' is not a positive whole number"),
    (lambda record: record.update(sites=20), "need .* sites, over the 20 recorded"),
    (lambda record: record.update(cell="hg_dly2_1"), "the record is of hg_dly2_1"),
])
def test_garbled_record_fails(change, message, template):
    cell = read_cell(ROOT / "cells" / "hg_dice_1", "hg_dice_1")
    record = json.loads(SPREAD.read_text())
    change(record)

    with pytest.raises(PlaceError, match=message):
        from_record(record, cell, template, "spread.json")


@pytest.mark.parametrize("capacity, status", [(2, cp_model.OPTIMAL), (1, cp_model.INFEASIBLE)])
def test_model_capacity_matches_the_count(capacity, status, template):
    cell = read_cell(CASES / "hg_case_inv3", "hg_case_inv3")
    devices = fingers(cell, template)
    starts = {"XP0": 0, "XN0": 0, "XP1": 4, "XN1": 4, "XP2": 2, "XN2": 2}
    flips = {name: False for name in starts}
    model = Model(devices, template, limit_steps=8, supplies=SUPPLIES, capacity=capacity)
    for index, device in enumerate(devices):
        model.model.Add(model.start[index] == starts[device.name])
        model.model.Add(model.flip[index] == int(flips[device.name]))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1

    # with the last inverter in the middle, n1 and n2 both cross the cuts between columns 5 and 9
    assert max(crossing(make_placement(cell.name, devices, template, starts, flips), SUPPLIES)) == 2
    assert solver.Solve(model.model) == status


def test_column_bound_of_the_chain(template):
    cell = read_cell(CASES / "hg_case_inv3", "hg_case_inv3")
    devices = fingers(cell, template)

    # three inverters, each PMOS over its NMOS on one gate line
    assert column_bound(devices, template, []) == 3


def test_column_bound_with_pairs_over_both_rows(template):
    cell = read_cell(ROOT / "cells" / "hg_dice_1", "hg_dice_1")
    devices = fingers(cell, template)
    terms = pair_terms(devices, cell.pairs, 2000, Geometry(template))

    # 18 PMOS and 16 NMOS fingers; without split columns at most 9 columns hold both,
    # because sharing on X0, X2 or X3 would put X1 over X3 or X0 over X2 under d_min
    assert sum(1 for d in devices if d.kind == "p") == 18
    assert sum(1 for d in devices if d.kind == "n") == 16
    shared = column_bound(devices, template, terms, split=False)
    assert shared == 18 + 16 - 9
    assert template.sites_for(2 * shared) == 28

    # split columns of narrow devices take the bound to the area goal of 25 sites
    assert template.sites_for(2 * column_bound(devices, template, terms)) == 25


def test_column_bound_never_shares_a_pair(template):
    cell = read_cell(ROOT / "cells" / "hg_dice_1", "hg_dice_1")
    devices = fingers(cell, template)

    loose = column_bound(devices, template, [], split=False)
    tight = column_bound(devices, template, pair_terms(devices, cell.pairs, 2000, Geometry(template)), split=False)
    assert loose < tight
