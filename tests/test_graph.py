import subprocess
import sys
from pathlib import Path

import pytest

from hullguard.layout.graph import REACH, build_graph, pin_tracks
from hullguard.layout.grid import build_grid
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import place
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def delay(template):
    cell = read_cell(ROOT / "cells" / "hg_dly2_1", "hg_dly2_1")
    placement = place(cell, template)
    return cell, build_grid(placement, template, {cell.power, cell.ground})


@pytest.fixture(scope="module")
def graphs(delay, template):
    cell, grid = delay
    return {mode: build_graph(grid, cell, template, mode) for mode in (False, "columns", "grid")}


def terminal_columns(graph, net):
    strips = [v[1] for members in graph.strips.get(net, []) for v in members]
    return strips + list(graph.gates.get(net, {}))


def test_graph_and_maze_load_without_z3():
    code = "import sys, hullguard.layout.graph, hullguard.layout.maze; print('z3' in sys.modules)"
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"


def test_nets_keep_to_their_columns(graphs):
    graph = graphs[False]

    for net in graph.nets:
        columns = terminal_columns(graph, net)
        low, high = min(columns) - REACH, max(columns) + REACH
        expected = {v for v in graph.nodes if low <= v[1] <= high and graph.owner.get(v) in (None, net)}
        assert graph.allowed[net] == expected, net


def test_column_past_the_reach_is_not_allowed(graphs):
    graph = graphs[False]
    columns = range(len(graph.xs))
    checked = 0

    for net in graph.nets:
        spots = terminal_columns(graph, net)
        allowed = {v[1] for v in graph.allowed[net]}
        for edge, outside in ((min(spots) - REACH, -1), (max(spots) + REACH, 1)):
            if edge + outside not in columns:
                continue
            assert edge in allowed, net
            assert edge + outside not in allowed, net
            checked += 1
    assert checked >= 4


@pytest.mark.parametrize("mode", [False, "columns", "grid"])
def test_metal2_nodes(graphs, mode):
    graph = graphs[mode]
    tracks = range(len(graph.ys))
    columns = {False: [], "columns": [c for c, kind in enumerate(graph.kinds) if kind == "contact"],
               "grid": range(len(graph.xs))}[mode]

    assert {v for v in graph.nodes if v[0] == 2} == {(2, c, t) for c in columns for t in tracks}
    assert {v for v in graph.nodes if v[0] == 1} == {(1, c, t) for c in range(len(graph.xs)) for t in tracks}


@pytest.mark.parametrize("mode", [False, "grid"])
def test_conflicts_are_listed_once(graphs, mode):
    conflicts = graphs[mode].conflicts

    assert conflicts
    assert len(set(conflicts)) == len(conflicts)
    for (_, first), (_, second) in conflicts:
        assert first < second
        assert first[0] == second[0]


def test_pin_tracks_lie_inside_the_cell(template):
    track = template.metal2_offset + 3 * template.metal2_pitch

    past = pin_tracks(track + 5, template)
    at = pin_tracks(track, template)
    short = pin_tracks(track - 5, template)

    assert past[-1] == track
    assert at[-1] == short[-1] == track - template.metal2_pitch
    for width, found in ((track + 5, past), (track, at), (track - 5, short)):
        assert all(0 < x < width for x in found)
