import subprocess
import sys
from pathlib import Path

import pytest

from hullguard.layout.graph import REACH, Unroutable, build_graph, feature_boxes, pin_offsets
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
    return cell, build_grid(placement, template, {"p": cell.power, "n": cell.ground})


@pytest.fixture(scope="module")
def graph(delay, template):
    cell, grid = delay
    return build_graph(grid, cell, template)


def terminal_columns(graph, net):
    strips = [v[1] for members in graph.strips.get(net, []) for v in members]
    return strips + [v[1] for places in graph.gates.get(net, []) for v in places]


def test_graph_and_maze_load_without_z3():
    code = "import sys, hullguard.layout.graph, hullguard.layout.maze; print('z3' in sys.modules)"
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"


def test_nets_keep_to_their_columns(graph):
    for net in graph.nets:
        columns = terminal_columns(graph, net)
        if not columns:
            continue
        low, high = min(columns) - REACH, max(columns) + REACH
        expected = {v for v in graph.nodes if low <= v[1] <= high and graph.owner.get(v) in (None, net)
                    and graph.barred.get(v, set()) <= {net}}
        assert graph.allowed[net] == expected, net


def test_column_past_the_reach_is_not_allowed(graph):
    columns = range(len(graph.xs))
    checked = 0
    for net in graph.nets:
        spots = terminal_columns(graph, net)
        if not spots:
            continue
        allowed = {v[1] for v in graph.allowed[net]}
        for edge, outside in ((min(spots) - REACH, -1), (max(spots) + REACH, 1)):
            if edge + outside not in columns or edge not in columns:
                continue
            assert edge in allowed, net
            assert edge + outside not in allowed, net
            checked += 1
    assert checked >= 2


def test_rows_of_both_layers(graph, template):
    rows = {y: t for t, y in enumerate(graph.ys)}
    metal1 = {rows[y] for y in template.metal1_ys}

    assert graph.ys == [k * 420 for k in range(1, 9)]
    assert {v for v in graph.nodes if v[0] == 2} == {(2, c, t) for c in range(len(graph.xs)) for t in rows.values()}
    assert {v for v in graph.nodes if v[0] == 1} == {(1, c, t) for c in range(len(graph.xs)) for t in metal1}


def test_upright_metal2_only_at_contact_columns(graph):
    upright = [(a, b) for a, b in graph.edges if a[0] == b[0] == 2 and a[1] == b[1]]

    assert upright
    assert all(graph.kinds[a[1]] == "contact" for a, b in upright)
    assert all(b[2] == a[2] + 1 for a, b in upright)


def test_vias_on_metal1_rows_only(graph, template):
    vias = [(a, b) for a, b in graph.edges if a[0] != b[0]]

    assert {graph.ys[a[2]] for a, _ in vias} == set(template.metal1_ys)


def test_conflicts_are_listed_once(graph):
    conflicts = graph.conflicts

    assert conflicts
    assert len(set(conflicts)) == len(conflicts)
    for (_, first), (_, second) in conflicts:
        assert first < second
        assert first[0] == second[0]


def test_conflicts_only_between_neighbouring_columns_of_one_row(graph):
    # rows one platform pitch apart keep every pad M1.b and M2.b clear, so only
    # nodes of one row in neighbouring columns, closer than a pitch, meet
    for (_, first), (_, second) in graph.conflicts:
        assert first[2] == second[2]
        assert second[1] - first[1] == 1


def test_feature_boxes_by_hand(template):
    boxes = feature_boxes(template)

    assert boxes["via"] == (-145, -105, 145, 105)
    assert boxes["via2"] == (-145, -100, 145, 100)
    assert boxes["pad"] == (-130, -80, 130, 80)
    assert boxes["pin"] == (-80, -105, 80, 105)


def test_pin_bar_takes_the_platform_via_at_every_offset(graph, template):
    offsets = pin_offsets(template)
    half_pad = template.via_pad_metal1[0] // 2

    assert offsets == [0, 60, 120, 180, 240, 300, 360]
    for site in graph.pins["A"]:
        first, last = site.nodes[0], site.nodes[-1]
        low = graph.xs[first[1]] - template.wire // 2 + half_pad
        high = graph.xs[last[1]] + template.wire // 2 - half_pad
        for offset in offsets:
            # a track at x = offset + k * pitch must fall where the pad fits in the bar
            assert any(low <= x <= high for x in range(offset, high + template.pitch, template.pitch)), (site, offset)


def test_pin_keeps_its_via_and_stub_clear(graph, template):
    # the platform's Via1 on the bar, and its Metal2 stub two rows up or two rows down the track
    sites = graph.pins["A"]
    for site in sites:
        row, start = site.nodes[0][2], site.nodes[0][1]
        rows = {v[2] for v in site.keepout}
        assert rows in ({t for t in (row, row + 1, row + 2) if t < len(graph.ys)},
                        {t for t in (row - 2, row - 1, row) if t >= 0}), site
        assert all(v[0] == 2 for v in site.keepout)
        for t in rows:
            columns = sorted(v[1] for v in site.keepout if v[2] == t)
            assert columns == [c for c in range(start - 1, start + 4) if 0 <= c < len(graph.xs)]
    both = {}
    for site in sites:
        both.setdefault(site.nodes, set()).add(frozenset(v[2] for v in site.keepout))
    assert all(len(ways) == 2 for ways in both.values())


def test_pin_with_no_room_fails(delay, template):
    cell, grid = delay

    # a short reach keeps the output to too few columns for a bar that lands everywhere
    with pytest.raises(Unroutable, match="pin X has no room"):
        build_graph(grid, cell, template, reach=3)
    assert build_graph(grid, cell, template, reach=4).pins["X"]


def test_vias_closer_than_v1b(graph, template):
    pairs = set(graph.via_pairs)

    assert pairs
    for first, second in pairs:
        assert first[2] == second[2] and second[1] - first[1] == 1


def test_contacts_closer_than_cntb(template):
    from hullguard.layout.place import fingers, make_placement

    cell = read_cell(ROOT / "tests" / "cases" / "hg_case_strap", "hg_case_strap")
    starts = {"XP0": 0, "XN0": 0, "XP1": 1, "XN1": 1}
    flips = {"XP0": False, "XN0": False, "XP1": True, "XN1": True}
    placement = make_placement(cell.name, fingers(cell, template), template, starts, flips)
    grid = build_grid(placement, template, {"p": cell.power, "n": cell.ground})
    graph = build_graph(grid, cell, template)

    # the strap's contact beside a contact on either line would break Cnt.b
    middle = graph.ys.index(1680)
    assert grid.straps
    assert sorted(graph.contact_pairs) == [((1, 1, middle), (1, 2, middle)), ((1, 2, middle), (1, 3, middle))]
