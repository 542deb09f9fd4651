from pathlib import Path

import pytest

from hullguard.layout.graph import build_graph
from hullguard.layout.grid import build_grid
from hullguard.layout.maze import HISTORY, Maze
from hullguard.layout.netlist import read_cell
from hullguard.layout.place import place
from hullguard.layout.template import Template

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def graph():
    template = Template()
    cell = read_cell(ROOT / "cells" / "hg_dly2_1", "hg_dly2_1")
    grid = build_grid(place(cell, template), template, {cell.power, cell.ground})
    return build_graph(grid, cell, template, "grid")


@pytest.fixture(scope="module")
def proposal(graph):
    return Maze(graph).run()


def terminals(graph, net):
    found = {v for members in graph.strips.get(net, []) for v in members}
    found |= {v for places in graph.gates.get(net, {}).values() for v in places}
    return found | {v for number in graph.pin_edges.get(net, []) for v in graph.edges[number]}


def reached(graph, start, taken):
    links = {}
    for number in taken:
        a, b = graph.edges[number]
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    seen = {start}
    frontier = [start]
    while frontier:
        v = frontier.pop()
        for w in links.get(v, ()):
            if w not in seen:
                seen.add(w)
                frontier.append(w)
    return seen


def test_first_proposal_is_legal(proposal):
    assert proposal.legal
    assert proposal.overused == set()


def test_second_run_proposes_the_same(graph, proposal):
    again = Maze(graph).run()

    assert again.nodes == proposal.nodes
    assert again.edges == proposal.edges


def test_every_net_joins_its_terminals(graph, proposal):
    for net in graph.nets:
        nodes = proposal.nodes[net]
        taken = proposal.edges[net]
        assert all(graph.edges[number][0] in nodes and graph.edges[number][1] in nodes for number in taken), net

        seen = reached(graph, min(nodes & terminals(graph, net)), taken)
        assert seen >= nodes, net
        for members in graph.strips.get(net, []):
            assert set(members) <= seen, net
        for places in graph.gates.get(net, {}).values():
            assert set(places) & seen, net
        if net in graph.pin_edges:
            assert set(graph.pin_edges[net]) & taken, net


def test_blame_adds_history(graph):
    maze = Maze(graph)
    spot = graph.nodes[0]

    maze.blame([spot])
    maze.blame([spot])

    assert maze.history[spot] == pytest.approx(2 * HISTORY)
    assert sum(maze.history.values()) == pytest.approx(2 * HISTORY)


def test_blamed_wire_is_moved(graph):
    maze = Maze(graph)
    first = maze.run()
    wire = set(first.nodes["n1"]) - terminals(graph, "n1")
    kept = {net: set(nodes) for net, nodes in first.nodes.items()}

    assert {net: set(nodes) for net, nodes in maze.run(1).nodes.items()} == kept
    for _ in range(5):
        maze.blame(wire)
    moved = maze.run(1)

    assert len(set(moved.nodes["n1"]) & wire) < len(wire)


def test_refused_nodes_weigh_more_and_only_their_nets_move(graph):
    from hullguard.layout.maze import REFUSED

    maze = Maze(graph)
    first = maze.run()
    assert first.legal
    net = sorted(first.nodes)[0]
    spot = sorted(v for v in first.nodes[net] if v not in graph.owner)[0]
    others = {name: set(nodes) for name, nodes in first.nodes.items() if spot not in nodes}

    maze.refuse([spot])
    assert maze.history[spot] == pytest.approx(REFUSED)
    again = maze.run(1)

    assert all(again.nodes[name] == nodes for name, nodes in others.items())
