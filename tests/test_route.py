import json
import subprocess
import sys
from pathlib import Path

import pytest

from hullguard.layout.grid import GridError, build_grid
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import place
from hullguard.layout.route import RESOURCE_LIMIT, RouteError, Unroutable, route
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def delay(template):
    cell = read_cell(ROOT / "cells" / "hg_dly2_1", "hg_dly2_1")
    placement = place(cell, template)
    return cell, placement


@pytest.fixture(scope="module")
def delay_route(delay, template):
    cell, placement = delay
    grid = grid_of(cell, placement, template)
    return grid, route(grid, cell, template)


def grid_of(cell, placement, template):
    return build_grid(placement, template, {"p": cell.power, "n": cell.ground})


def layout(*words):
    return subprocess.run([sys.executable, "-m", "hullguard.layout", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_small_resource_limit_fails(delay, template):
    cell, placement = delay

    with pytest.raises(RouteError, match="resource limit of 1000"):
        route(grid_of(cell, placement, template), cell, template, limit=1000)


def test_delay_cell_routes(delay_route):
    grid, wiring = delay_route

    assert set(wiring.pins) == {"A", "X"}
    places = [set(group.places) for group in grid.groups]
    assert all(len(found & set(wiring.contacts)) == 1 for found in places)


def test_gate_with_no_free_node_fails(delay, template):
    cell, placement = delay
    grid = grid_of(cell, placement, template)
    group = grid.groups[0]
    group.places = [place for place in group.places if False]

    with pytest.raises(Unroutable, match=f"gate contact of {group.net}"):
        route(grid, cell, template)


def test_widest_inverter_routes(template):
    cell = read_cell(CASES / "hg_case_wide", "hg_case_wide")
    placement = place(cell, template, limit=2.0)

    try:
        grid = grid_of(cell, placement, template)
    except GridError as error:
        pytest.fail(str(error))
    wiring = route(grid, cell, template)

    assert set(wiring.pins) == {"A", "Y"}


def test_layout_command_writes_views(tmp_path):
    build = tmp_path / "build"
    lef = tmp_path / "lef"

    run = layout("hg_dly2_1", "--build", str(build), "--lef", str(lef))

    assert run.returncode == 0, run.stderr
    assert (build / "gds" / "hg_dly2_1.gds").stat().st_size > 0
    assert "MACRO hg_dly2_1" in (lef / "hg_dly2_1.lef").read_text()
    record = json.loads((build / "place" / "hg_dly2_1.json").read_text())
    assert {"sites", "bound_sites", "gap_sites"} <= set(record)
    assert record["gap_sites"] == record["sites"] - record["bound_sites"]


def test_layout_command_unknown_cell(tmp_path):
    run = layout("hg_case_nosuch", "--build", str(tmp_path / "build"), "--lef", str(tmp_path / "lef"))

    assert run.returncode == 1
    assert "hg_case_nosuch" in run.stderr
    assert not (tmp_path / "build").exists()


def test_layout_command_infeasible_cell(tmp_path):
    run = layout("hg_case_inv1", "--cells", str(CASES), "--build", str(tmp_path / "build"),
                 "--lef", str(tmp_path / "lef"))

    assert run.returncode == 1
    assert "hg_case_inv1: the placement model is infeasible" in run.stderr


def test_input_net_takes_two_edges(delay_route):
    _, wiring = delay_route

    assert sum(1 for net in wiring.edges.values() if net == "A") >= 2


def test_cross_coupled_pair_routes(template):
    cell = read_cell(CASES / "hg_case_cross", "hg_case_cross")
    grid = grid_of(cell, place(cell, template), template)

    wiring = route(grid, cell, template)
    assert set(wiring.pins) == {"A", "Y"}


def test_repeat_run_gives_same_route(delay, delay_route, template):
    cell, first_placement = delay
    _, first = delay_route

    placement = place(cell, template)
    second = route(grid_of(cell, placement, template), cell, template)

    for name in ("sites", "starts", "flips"):
        assert getattr(placement, name) == getattr(first_placement, name), name
    for name in ("nodes", "edges", "metal2", "vias", "contacts", "pins"):
        assert getattr(second, name) == getattr(first, name), name


def test_negotiated_route_reports_its_resources(delay_route):
    _, wiring = delay_route

    assert wiring.negotiations >= 1
    assert 0 < wiring.rlimit < RESOURCE_LIMIT


def test_lone_contact_must_grow(delay, template):
    from hullguard.layout.graph import build_graph
    from hullguard.layout.route import RouteModel, area_cuts
    import z3

    cell, placement = delay
    graph = build_graph(grid_of(cell, placement, template), cell, template)
    model = RouteModel(graph, cell, 10_000_000, 0)
    net, groups = sorted(graph.gates.items())[0]
    pad = sorted(groups[0])[0]
    chosen = {model.use[net, pad].get_id(), model.contact[pad].get_id()}

    def values(var):
        return var.get_id() in chosen

    # a contact pad alone is 0.0416 um2, under M1.d
    cuts, small = area_cuts(model, values, template, with_pieces=True)
    assert {pad} in small
    solver = z3.Solver()
    solver.add(*cuts)
    others = [z3.Not(var) for key, var in model.use.items() if key != (net, pad)]
    others += [z3.Not(var) for var in model.take.values()]
    assert solver.check(model.use[net, pad], *others) == z3.unsat
    beside = (1, pad[1] + 1, pad[2])
    grown = [z3.Not(var) for key, var in model.use.items() if key not in ((net, pad), (net, beside))]
    assert solver.check(model.use[net, pad], model.use[net, beside], *grown) == z3.sat


def test_unrouted_cell_keeps_its_placement_record(tmp_path, monkeypatch):
    import hullguard.layout.__main__ as command

    def refuse(grid, cell, template, **options):
        raise Unroutable(f"{cell.name}: refused here")

    monkeypatch.setattr(command, "route", refuse)
    with pytest.raises(RouteError, match=f"no route for {len(command.SCHEDULE)} placements"):
        command.build("hg_case_inv3", cells=CASES, out=tmp_path)

    record = json.loads((tmp_path / "place" / "hg_case_inv3.json").read_text())
    assert record["routed"] is False
    assert record["route_rlimit"] is None
    assert len(record["attempts"]) == len(command.SCHEDULE)
    assert record["sites"] == record["attempts"][0]["sites"]
    assert not (tmp_path / "gds").exists()


def test_layout_command_writes_lef_under_build(tmp_path):
    build = tmp_path / "build"

    run = layout("hg_dly2_1", "--build", str(build))

    assert run.returncode == 0, run.stderr
    assert "MACRO hg_dly2_1" in (build / "lef" / "hg_dly2_1.lef").read_text()


def test_compact_dice_routes_again(template):
    from hullguard.layout.maze import ITERATIONS
    from hullguard.layout.place import check_capacity, from_record

    cell = read_cell(ROOT / "cells" / "hg_dice_1", "hg_dice_1")
    path = CASES / "hg_dice_1_compact" / "hg_dice_1.json"
    placement = from_record(json.loads(path.read_text()), cell, template, str(path))
    assert check_capacity(placement, template, {cell.power, cell.ground}, 5)[1] <= 5

    wiring = route(grid_of(cell, placement, template), cell, template)
    assert set(wiring.pins) == {"D", "GATE", "Q"}
    assert wiring.iterations <= ITERATIONS
    assert 0 < wiring.rlimit < RESOURCE_LIMIT


@pytest.mark.xfail(strict=True, reason="four pins in a cell of four or five sites: the pin bars and the Metal2 kept "
                                       "clear for the platform's vias leave the maze no legal proposal")
def test_split_columns_route(template):
    cell = read_cell(CASES / "hg_case_split", "hg_case_split")
    placement = place(cell, template, limit=2.0)

    wiring = route(grid_of(cell, placement, template), cell, template)
    assert set(wiring.pins) == {"A", "B", "Y", "Z"}
