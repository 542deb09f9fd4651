import json
import subprocess
import sys
from pathlib import Path

import pytest

from hullguard.layout.grid import GridError, build_grid
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import place
from hullguard.layout.route import RouteError, Unroutable, route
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


def grid_of(cell, placement, template):
    return build_grid(placement, template, {cell.power, cell.ground})


def layout(*words):
    return subprocess.run([sys.executable, "-m", "hullguard.layout", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_small_resource_limit_fails(delay, template):
    cell, placement = delay

    with pytest.raises(RouteError, match="resource limit of 1000"):
        route(grid_of(cell, placement, template), cell, template, limit=1000)


def test_delay_cell_routes_with_metal2(delay, template):
    cell, placement = delay
    grid = grid_of(cell, placement, template)

    wiring = route(grid, cell, template, metal2=True)

    assert set(wiring.pins) == {"A", "X"}
    assert sorted(column for column, _ in wiring.contacts) == sorted(grid.gates)


def test_gate_with_no_free_node_fails(delay, template):
    cell, placement = delay
    grid = grid_of(cell, placement, template)
    gate = min(grid.gates)
    grid.candidates[gate] = []

    with pytest.raises(Unroutable, match=f"gate contact of {grid.gates[gate]}"):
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


def test_input_net_takes_two_edges(delay, template):
    cell, placement = delay
    wiring = route(grid_of(cell, placement, template), cell, template)

    assert sum(1 for net in wiring.edges.values() if net == "A") >= 2
