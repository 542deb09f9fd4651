import math
from pathlib import Path

import pytest

from hullguard.layout.netlist import read_cell
from ortools.sat.python import cp_model

from hullguard.layout.place import (SEED, Geometry, Model, PlaceError, box_distance, construct, fingers, no_good,
                                    pair_terms, pick_least, place, rank, spacing, to_json)
from hullguard.layout.template import DEFAULT, Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
LIMIT = 2.0


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def chain():
    return read_cell(CASES / "hg_case_inv3", "hg_case_inv3")


@pytest.fixture(scope="module")
def loose(chain, template):
    return place(chain, template, d_min=0, limit=LIMIT)


def order(placement):
    return [(slot.x, slot.p, slot.n) for slot in placement.slots], placement.flips


def hand_spacing(placement, template, first, second):
    """Pieces from the gate edge to the far side of the contact, all devices one width here."""
    reach = template.rule["Cnt.a"] // 2 + template.rule["Cnt.c"]
    pieces = {first: [], second: []}
    for slot in placement.slots:
        for kind in ("p", "n"):
            name = getattr(slot, kind)
            if name is None:
                continue
            device = placement.devices[name]
            if kind == "n":
                low, high = template.nmos_bottom, template.nmos_bottom + device.w
            else:
                low, high = template.pmos_top - device.w, template.pmos_top
            if placement.flips[name]:
                left_net, right_net = device.drain, device.source
            else:
                left_net, right_net = device.source, device.drain

            # contacts lie one lattice step (255 nm) either side of an L = 130 nm gate
            left_contact, right_contact = slot.x - template.lattice, slot.x + template.lattice
            for net, x0, x1 in ((left_net, left_contact - reach, slot.x - device.l // 2),
                                (right_net, slot.x + device.l // 2, right_contact + reach)):
                if net in pieces:
                    pieces[net].append((x0, low, x1, high))

    distances = []
    for a in pieces[first]:
        for b in pieces[second]:
            across = max(0, b[0] - a[2], a[0] - b[2])
            up = max(0, b[1] - a[3], a[1] - b[3])
            distances.append(math.sqrt(across ** 2 + up ** 2))
    return min(distances)


def test_spacing_matches_hand_computation(loose, template):
    assert loose.pairs["n1_X"] == pytest.approx(hand_spacing(loose, template, "n1", "X"), abs=1e-6)


def test_project_spacing_holds(chain, template):
    placement = place(chain, template, limit=LIMIT)

    assert placement.pairs["n1_X"] >= 2000


def test_spacing_at_its_limit_keeps_width(chain, template, loose):
    best = int(loose.pairs["n1_X"])
    assert best == loose.pairs["n1_X"]

    placement = place(chain, template, d_min=best, limit=LIMIT)

    assert placement.sites == loose.sites
    assert placement.pairs["n1_X"] >= best


def test_spacing_past_its_limit_changes_placement(chain, template, loose):
    d_min = int(loose.pairs["n1_X"]) + 5

    try:
        placement = place(chain, template, d_min=d_min, limit=LIMIT)
    except PlaceError as error:
        assert "infeasible" in str(error)
        return

    assert placement.pairs["n1_X"] >= d_min
    assert placement.sites > loose.sites or order(placement) != order(loose)


def test_pick_least_either_order():
    assert pick_least({"n1_X": 2510.0, "n1_n2": 2000.0}) == ("n1_n2", 2000.0)
    assert pick_least({"n1_X": 2000.0, "n1_n2": 2510.0}) == ("n1_X", 2000.0)
    assert pick_least({"n1_n2": 2000.0, "n1_X": 2510.0}) == ("n1_n2", 2000.0)


def test_pick_least_tie_and_empty():
    assert pick_least({"b_c": 900.0, "a_b": 900.0}) == ("a_b", 900.0)

    with pytest.raises(PlaceError):
        pick_least({})


@pytest.mark.parametrize("pairs", [[("n1", "X"), ("n1", "n2")], [("n1", "n2"), ("n1", "X")]])
def test_least_pair_written(chain, template, pairs):
    placement = place(chain, template, d_min=0, limit=LIMIT, pairs=pairs)
    record = to_json(placement, template)

    least = min(record["pairs_um"].values())
    assert record["least_pair"]["um"] == least
    assert record["pairs_um"][record["least_pair"]["pair"]] == least
    assert len(set(record["pairs_um"].values())) == 2


def test_box_distance_either_order():
    near = (0, 0, 100, 100)
    far = (400, 500, 600, 700)

    assert box_distance(near, far) == 500.0
    assert box_distance(far, near) == 500.0
    assert box_distance(near, (50, 50, 200, 200)) == 0


def test_same_slots_every_run(chain, template):
    first = place(chain, template, limit=LIMIT)
    second = place(chain, template, limit=LIMIT)

    assert first.slots == second.slots
    assert first.flips == second.flips
    assert first.pairs == second.pairs


def test_bound_never_past_sites(dice, template):
    # a very short limit stops the width solve before it proves the least width
    placement = place(dice, template, limit=0.01)
    record = to_json(placement, template)

    assert record["bound_sites"] <= record["sites"]
    assert record["gap_sites"] > 0
    assert record["gap_sites"] == record["sites"] - record["bound_sites"]
    assert placement.gap == placement.sites - placement.bound


def test_no_placement_within_limit_fails(chain, template):
    with pytest.raises(PlaceError, match="hg_case_inv3: no placement found"):
        place(chain, template, limit=0.0001)


def test_pair_across_one_gate(template):
    cell = read_cell(CASES / "hg_case_inv1", "hg_case_inv1")
    placement = place(cell, template, d_min=130, limit=LIMIT)

    assert placement.pairs["Y_VSS"] == 130


def test_pair_across_one_gate_past_its_limit_fails(template):
    cell = read_cell(CASES / "hg_case_inv1", "hg_case_inv1")

    with pytest.raises(PlaceError, match="hg_case_inv1: the placement model is infeasible"):
        place(cell, template, d_min=131, limit=LIMIT)
    with pytest.raises(PlaceError, match="infeasible"):
        place(cell, template, limit=LIMIT)


def test_pair_on_gate_only_net_fails(chain, template):
    with pytest.raises(PlaceError, match="A-X"):
        place(chain, template, d_min=0, limit=LIMIT, pairs=[("A", "X")])


def test_rejected_placement_and_its_mirror_stay_out(chain, template, loose):
    again = place(chain, template, d_min=0, limit=LIMIT, cuts=no_good(loose))

    flipped = {name: not value for name, value in loose.flips.items()}
    end = loose.steps // 2
    mirror = {name: end - loose.devices[name].span - start for name, start in loose.starts.items()}
    assert (again.starts, again.flips) != (loose.starts, loose.flips)
    assert (again.starts, again.flips) != (mirror, flipped)


def test_spacing_uses_the_given_rule_table(chain, template, tmp_path):
    text = DEFAULT.read_text()
    assert text.count('"Cnt.f" = 0.11\n') == 1
    path = tmp_path / "sg13g2_template.toml"
    path.write_text(text.replace('"Cnt.f" = 0.11\n', '"Cnt.f" = 0.13\n'))
    other = Template(path)

    placement = place(chain, other, d_min=0, limit=LIMIT)

    assert placement.pairs["n1_X"] == spacing(placement, "n1", "X", other)
    assert placement.pairs["n1_X"] != spacing(placement, "n1", "X", template)


def test_width_before_spacing_either_order():
    narrow, wide = rank(20, 2000.0), rank(21, 2600.0)

    assert min(narrow, wide) == narrow
    assert min(wide, narrow) == narrow
    assert min(rank(20, 2000.0), rank(20, 2600.0)) == rank(20, 2600.0)
    assert min(rank(20, 2600.0), rank(20, 2000.0)) == rank(20, 2600.0)


@pytest.fixture(scope="module")
def dice():
    return read_cell(FIXTURES / "dice22", "dice22")


@pytest.fixture(scope="module")
def dice_placed(dice, template):
    return place(dice, template, limit=LIMIT)


def test_dice_claims_hold_d_min(dice, dice_placed, template):
    assert len(dice_placed.pairs) == len(dice.pairs) == 6
    for (first, second) in dice.pairs:
        claimed = dice_placed.pairs[f"{first}_{second}"]
        assert claimed >= 2000
        assert claimed == spacing(dice_placed, first, second, template)


def test_dice_spacing_past_best_is_wider_or_infeasible(dice, dice_placed, template):
    best = min(dice_placed.pairs.values())
    d_min = math.floor(best) + 5

    try:
        placement = place(dice, template, d_min=d_min, limit=LIMIT)
    except PlaceError as error:
        assert "infeasible" in str(error)
        return

    assert placement.sites > dice_placed.sites
    assert min(placement.pairs.values()) >= d_min


def test_dice_hint_is_legal_alone(dice, template):
    devices = fingers(dice, template)
    terms = pair_terms(devices, dice.pairs, 2000, Geometry(template))
    starts, flips, steps = construct(devices, template, terms, SEED)

    model = Model(devices, template, dice.pairs, 2000, limit_steps=steps, supplies={dice.power, dice.ground})
    for index, device in enumerate(devices):
        model.model.Add(model.start[index] == starts[device.name])
        model.model.Add(model.flip[index] == flips[device.name])
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = LIMIT

    assert solver.Solve(model.model) in (cp_model.OPTIMAL, cp_model.FEASIBLE)


def test_dice_repeat_run_places_alike(dice, dice_placed, template):
    again = place(dice, template, limit=LIMIT)

    assert (again.starts, again.flips) == (dice_placed.starts, dice_placed.flips)
    assert again.pairs == dice_placed.pairs
