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
def template():
    return Template()


@pytest.fixture(scope="module")
def graph(template):
    cell = read_cell(ROOT / "cells" / "hg_dly2_1", "hg_dly2_1")
    grid = build_grid(place(cell, template), template, {"p": cell.power, "n": cell.ground})
    return build_graph(grid, cell, template)


@pytest.fixture(scope="module")
def proposal(graph, template):
    return Maze(graph, template=template).run()


def terminals(graph, net, proposal=None):
    found = {v for members in graph.strips.get(net, []) for v in members}
    found |= {v for places in graph.gates.get(net, []) for v in places}
    if proposal is not None and proposal.pins.get(net):
        found |= set(proposal.pins[net].nodes)
    return found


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


def test_second_run_proposes_the_same(graph, proposal, template):
    again = Maze(graph, template=template).run()

    assert again.nodes == proposal.nodes
    assert again.edges == proposal.edges


def test_every_net_joins_its_terminals(graph, proposal):
    for net in graph.nets:
        nodes = proposal.nodes[net]
        taken = proposal.edges[net]
        assert all(graph.edges[number][0] in nodes and graph.edges[number][1] in nodes for number in taken), net

        seen = reached(graph, min(nodes & terminals(graph, net, proposal)), taken)
        assert seen >= nodes, net
        for members in graph.strips.get(net, []):
            assert set(members) <= seen, net
        for places in graph.gates.get(net, []):
            assert set(places) & proposal.contacts[net] & seen, net
        if graph.pins.get(net):
            assert set(proposal.pins[net].nodes) <= seen, net


def test_one_contact_a_gate_group(graph, proposal):
    for net, groups in graph.gates.items():
        for places in groups:
            assert len(set(places) & proposal.contacts[net]) == 1, net


def test_pin_keepout_stays_clear(graph, proposal):
    used = {v for nodes in proposal.nodes.values() for v in nodes}
    for net, site in proposal.pins.items():
        if site is not None:
            assert not set(site.keepout) & used, net


def test_every_piece_meets_its_least_area(graph, proposal, template):
    from hullguard.layout.graph import joined, neighbours, piece_area

    least = {1: template.rule["M1.d"] * 1000, 2: template.rule["M2.d"] * 1000}
    for net in graph.nets:
        nodes, taken = proposal.nodes[net], proposal.edges[net]
        vias = {v for e in taken for v in graph.edges[e] if graph.edges[e][0][0] != graph.edges[e][1][0]}
        site = proposal.pins.get(net)
        bars = set(site.nodes) if site else set()
        pairs = [graph.edges[e] for e in taken if graph.edges[e][0][0] == graph.edges[e][1][0]]
        for piece in joined(nodes, pairs + neighbours(graph, nodes)):
            area = piece_area(graph, template, net, piece, taken, vias, bars, proposal.contacts[net])
            assert area >= least[next(iter(piece))[0]], (net, sorted(piece))


def test_blame_adds_history(graph):
    maze = Maze(graph)
    spot = graph.nodes[0]

    maze.blame([spot])
    maze.blame([spot])

    assert maze.history[spot] == pytest.approx(2 * HISTORY)
    assert sum(maze.history.values()) == pytest.approx(2 * HISTORY)


def test_blamed_wire_is_moved(graph, template):
    maze = Maze(graph, template=template)
    first = maze.run()
    wire = set(first.nodes["n1"]) - terminals(graph, "n1")
    kept = {net: set(nodes) for net, nodes in first.nodes.items()}

    assert {net: set(nodes) for net, nodes in maze.run(1).nodes.items()} == kept
    for _ in range(5):
        maze.blame(wire)
    moved = maze.run(1)

    assert len(set(moved.nodes["n1"]) & wire) < len(wire)


def test_refused_node_weighs_more_and_its_net_leaves_it(graph, template):
    from hullguard.layout.maze import REFUSED

    maze = Maze(graph, template=template)
    first = maze.run()
    assert first.legal
    net = "n1"
    spot = sorted(v for v in first.nodes[net] if v not in terminals(graph, net))[0]

    before = maze.history[spot]
    maze.refuse([spot])
    assert maze.history[spot] - before == pytest.approx(REFUSED)
    again = maze.run(1)

    assert spot not in again.nodes[net]
