from dataclasses import dataclass, field

import klayout.db as db

from .place import box_distance

REACH = 6


class RouteError(Exception):
    """The router could not decide: the build fails."""


class Unroutable(Exception):
    """This placement has no route: ask the placer for another."""


@dataclass
class PinSite:
    """Metal1 of a pin: three nodes of one row, wide enough for the platform's Via1
    at every site offset, and the Metal2 nodes that its Metal2 pad keeps clear."""
    net: str
    nodes: tuple
    edges: tuple
    keepout: tuple


@dataclass
class RoutingGraph:
    """Nodes (layer, column, row), edges between them and the rules that the model enforces."""
    xs: list
    ys: list
    kinds: list
    nodes: list
    edges: list
    incident: dict
    owner: dict
    fixed: dict
    nets: list
    allowed: dict
    strips: dict
    gates: dict
    pins: dict
    pads: dict
    conflicts: list
    supplies: set
    via_pairs: list = field(default_factory=list)
    barred: dict = field(default_factory=dict)
    pin_nodes: set = field(default_factory=set)
    strip_boxes: dict = field(default_factory=dict)
    contact_pairs: list = field(default_factory=list)

    def features(self, v):
        if v[0] == 2:
            return ["base2", "via2"] if (1, v[1], v[2]) in self.incident else ["base2"]
        found = ["base", "via"]
        if v in self.pads:
            found.append("pad")
        if v in self.pin_nodes:
            found.append("pin")
        return found

    def via_edge(self, v):
        for number, other in self.incident[v]:
            if other[0] != v[0]:
                return number
        return None


def feature_boxes(template):
    """Feature boxes around a node centre, nm: Metal1 wire, contact pad, via pad and
    pin bar, and Metal2 wire and via pad, every pad with its endcaps along x."""
    half = template.wire // 2
    via_x, via_y = (size // 2 for size in template.via_pad_metal1)
    pad_x, pad_y = (size // 2 for size in template.contact_pad)
    metal2 = template.rule["M2.a"] // 2
    via2_x, via2_y = (size // 2 for size in template.via_pad_metal2)
    return {
        "base": (-half, -half, half, half),
        "pad": (-pad_x, -pad_y, pad_x, pad_y),
        "via": (-via_x, -via_y, via_x, via_y),
        "pin": (-half, -via_y, half, via_y),
        "base2": (-metal2, -metal2, metal2, metal2),
        "via2": (-via2_x, -via2_y, via2_x, via2_y),
    }


def build_graph(grid, cell, template, reach=REACH):
    supplies = {cell.power, cell.ground}
    xs = grid.xs
    kinds = [kind for _, kind in grid.columns]
    ys = grid.ys
    columns = range(len(xs))
    rows1 = list(grid.metal1)
    rows2 = range(len(ys))

    nodes = [(1, c, t) for c in columns for t in rows1] + [(2, c, t) for c in columns for t in rows2]
    edges = []
    for t in rows1:
        for c in columns[:-1]:
            edges.append(((1, c, t), (1, c + 1, t)))
    for c in columns:
        for lower, upper in zip(rows1, rows1[1:]):
            edges.append(((1, c, lower), (1, c, upper)))
    for t in rows2:
        for c in columns[:-1]:
            edges.append(((2, c, t), (2, c + 1, t)))
    for c in columns:
        if kinds[c] == "contact":
            for t in rows2[:-1]:
                edges.append(((2, c, t), (2, c, t + 1)))
        for t in rows1:
            edges.append(((1, c, t), (2, c, t)))
    edge_index = {edge: number for number, edge in enumerate(edges)}
    incident = {v: [] for v in nodes}
    for number, (a, b) in enumerate(edges):
        incident[a].append((number, b))
        incident[b].append((number, a))

    # strips: fixed terminals that own the nodes they cover
    owner = {}
    fixed = {}
    strips = {}
    for strip in grid.strips:
        members = [(1, strip.column, t) for t in strip.rows]
        for v in members:
            if owner.get(v, strip.net) != strip.net:
                raise RouteError(f"{cell.name}: two strips share the node {v}")
            owner[v] = strip.net
        for a, b in zip(members, members[1:]):
            fixed[edge_index[a, b]] = strip.net
        if members:
            strips.setdefault(strip.net, []).append(members)
        elif strip.net not in supplies:
            raise Unroutable(f"{cell.name}: the strip of {strip.net} at column {strip.column} covers no routing node")

    # gate groups: one contact among the places of each
    gates = {}
    pads = {}
    for group in grid.groups:
        if group.net in supplies:
            raise RouteError(f"{cell.name}: a gate is tied to {group.net}, which the router does not do")
        places = [(1, c, t) for c, t in group.places if owner.get((1, c, t)) in (None, group.net)]
        if not places:
            raise Unroutable(f"{cell.name}: no free node for the gate contact of {group.net}")
        gates.setdefault(group.net, []).append(places)
        for v in places:
            pads[v] = group.net

    nets = sorted(({s.net for s in grid.strips} | {g.net for g in grid.groups} |
                   {p for p, role in cell.pins.items() if role in ("input", "output")}) - supplies)

    # nodes that a strip of another net comes too near
    boxes = feature_boxes(template)
    space = template.rule["M1.b"]
    barred = {}
    for strip in grid.strips:
        half = template.wire // 2
        box = (xs[strip.column] - half, strip.low, xs[strip.column] + half, strip.high)
        for c in columns:
            if abs(xs[c] - xs[strip.column]) > 2 * template.lattice:
                continue
            for t in rows1:
                v = (1, c, t)
                if owner.get(v) == strip.net:
                    continue
                near = [kind for kind in ("base", "via", "pad", "pin")
                        if box_distance(box, _at(boxes[kind], xs[c], ys[t])) < space]
                if near:
                    barred.setdefault(v, set()).add(strip.net)

    # each net keeps to the columns of its terminals and a few more
    allowed = {}
    spans = {}
    for net in nets:
        spots = [v[1] for members in strips.get(net, []) for v in members]
        spots += [v[1] for places in gates.get(net, []) for v in places]
        if spots:
            spans[net] = (min(spots) - reach, max(spots) + reach)
        elif cell.pins.get(net) not in ("input", "output"):
            raise Unroutable(f"{cell.name}: net {net} has no terminal")
        else:
            spans[net] = (0, len(xs) - 1)
        low, high = spans[net]
        allowed[net] = {v for v in nodes if low <= v[1] <= high and owner.get(v) in (None, net)
                        and barred.get(v, set()) <= {net}}

    # pins: three Metal1 nodes of one row, with the Metal2 pad of the platform's
    # via kept clear at every offset of the cell against the platform's tracks
    pins = {}
    for net in nets:
        if cell.pins.get(net) not in ("input", "output"):
            continue
        found = []
        for t in rows1:
            for c in columns[:-2]:
                members = tuple((1, c + k, t) for k in range(3))
                if not all(v in allowed[net] for v in members) or not _lands(xs, c, template):
                    continue
                for way in (1, -1):
                    keepout = tuple(_keepout(xs, ys, c, t, template, way))
                    found.append(PinSite(net, members, (edge_index[members[0], members[1]],
                                                        edge_index[members[1], members[2]]), keepout))
        if not found:
            raise Unroutable(f"{cell.name}: pin {net} has no room for its Metal1")
        pins[net] = found

    graph = RoutingGraph(xs, ys, kinds, nodes, edges, incident, owner, fixed, nets, allowed, strips,
                         gates, pins, pads, [], supplies, barred=barred)
    graph.pin_nodes = {v for sites in pins.values() for site in sites for v in site.nodes}
    # gate contacts closer than Cnt.b, whatever their groups
    places = sorted(pads)
    for i, v in enumerate(places):
        for w in places[i + 1:]:
            if _apart(xs, ys, (v[1], v[2]), (w[1], w[2]), template.rule["Cnt.a"]) < template.rule["Cnt.b"]:
                graph.contact_pairs.append((v, w))
    half = template.wire // 2
    for strip in grid.strips:
        for t in strip.rows:
            graph.strip_boxes[(1, strip.column, t)] = (xs[strip.column] - half, strip.low, xs[strip.column] + half, strip.high)
    graph.conflicts = conflicts(graph, template)

    # vias closer than V1.b, whatever their nets
    spots = sorted({(v[1], v[2]) for v in nodes if v[0] == 1})
    spot_set = set(spots)
    for column, row in spots:
        for other in ((column + 1, row - 1), (column + 1, row), (column + 1, row + 1), (column, row + 1)):
            if other in spot_set and _apart(xs, ys, (column, row), other, template.via) < template.rule["V1.b"]:
                graph.via_pairs.append(((1, column, row), (1,) + other))
    return graph


def _lands(xs, column, template):
    """The pad of the platform's Via1 fits in a pin bar from this column on a vertical
    Metal2 track of the platform, whichever site of a row the cell stands on."""
    half = template.wire // 2
    pad = template.via_pad_metal1[0] // 2
    first = xs[column] - half + pad
    last = xs[column + 2] + half - pad
    return all(any(first <= x <= last for x in range(offset, last + template.pitch, template.pitch))
               for offset in pin_offsets(template))


# the detailed router's pin access leaves a via with a Metal2 stub along the track of
# three wire widths plus the wire extension, and the stub must keep M2.b from the cell
STUB = 3 * 200 + 100


def _keepout(xs, ys, column, row, template, way):
    """Metal2 nodes that would come within M2.b of the platform's Via1 anywhere along a
    pin bar from this column, or of its stub up (way 1) or down (way -1) the track."""
    half = template.wire // 2
    pad = template.via_pad_metal1[0] // 2
    first = xs[column] - half + pad
    last = xs[column + 2] + half - pad
    long, short = template.via_pad_metal2
    wire = template.rule["M2.a"] // 2
    y = ys[row]
    swept = [(first - long // 2, y - short // 2, last + long // 2, y + short // 2),
             (first - wire, min(y, y + way * STUB), last + wire, max(y, y + way * STUB))]
    boxes = feature_boxes(template)
    found = []
    for t, y_node in enumerate(ys):
        for k, x in enumerate(xs):
            near = [_at(boxes[kind], x, y_node) for kind in ("base2", "via2")]
            if any(box_distance(box, other) < template.rule["M2.b"] for box in near for other in swept):
                found.append((2, k, t))
    return found


def pin_offsets(template):
    """Offsets of the platform's vertical Metal2 tracks against a cell placed on any site."""
    return sorted({(-k * template.site) % template.pitch for k in range(template.pitch)})


def conflicts(graph, template):
    """Feature pairs on two nodes of one layer that would break the metal space
    between different nets, each listed once with the lower node first."""
    boxes = feature_boxes(template)
    space = {1: template.rule["M1.b"], 2: template.rule["M2.b"]}
    xs, ys = graph.xs, graph.ys
    reach = 2 * max(max(abs(value) for value in box) for box in boxes.values()) + max(space.values())
    found = []
    by_layer = {1: sorted(v for v in graph.nodes if v[0] == 1), 2: sorted(v for v in graph.nodes if v[0] == 2)}

    for layer, members in by_layer.items():
        for i, v in enumerate(members):
            for w in members[i + 1:]:
                dx = xs[w[1]] - xs[v[1]]
                if dx > reach:
                    break
                dy = ys[w[2]] - ys[v[2]]
                if abs(dy) > reach:
                    continue
                if graph.owner.get(v) is not None and graph.owner.get(v) == graph.owner.get(w):
                    continue
                for first in graph.features(v):
                    for second in graph.features(w):
                        if box_distance(_at(boxes[first], 0, 0), _at(boxes[second], dx, dy)) < space[layer]:
                            found.append(((first, v), (second, w)))
    return found


def _at(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def _apart(xs, ys, first, second, size):
    """Edge distance (nm) of two square vias of this size on these nodes."""
    dx = max(0, abs(xs[first[0]] - xs[second[0]]) - size)
    dy = max(0, abs(ys[first[1]] - ys[second[1]]) - size)
    return (dx ** 2 + dy ** 2) ** 0.5


def joined(nodes, pairs):
    """Groups of nodes that the pairs join, by union-find in the order given."""
    parent = {v: v for v in nodes}

    def find(v):
        while parent[v] != v:
            parent[v] = parent[parent[v]]
            v = parent[v]
        return v

    for a, b in pairs:
        parent[find(a)] = find(b)
    found = {}
    for v in nodes:
        found.setdefault(find(v), set()).add(v)
    return list(found.values())


def neighbours(graph, nodes):
    """Pairs of nodes of one layer and row in neighbouring columns, which the
    drawing joins because the gap between them is under the space rule."""
    return [(v, w) for v in nodes for w in ((v[0], v[1] + 1, v[2]),) if w in nodes]


def piece_area(graph, template, net, piece, taken, vias, bars, contacts):
    """Drawn area (nm2) of one piece of one layer of a net."""
    layer = next(iter(piece))[0]
    half = (template.wire if layer == 1 else template.rule["M2.a"]) // 2
    kinds = ("base", "via") if layer == 1 else ("base2", "via2")
    boxes = feature_boxes(template)
    region = db.Region()
    for v in piece:
        x, y = graph.xs[v[1]], graph.ys[v[2]]
        shapes = [kinds[0]]
        if layer == 1 and v in contacts:
            shapes.append("pad")
        if v in bars:
            shapes.append("pin")
        if (1, v[1], v[2]) in vias:
            shapes.append(kinds[1])
        for kind in shapes:
            box = boxes[kind]
            region.insert(db.Box(x + box[0], y + box[1], x + box[2], y + box[3]))
        if v in graph.strip_boxes:
            region.insert(db.Box(*graph.strip_boxes[v]))
        for number, w in graph.incident[v]:
            if w in piece and w > v and (number in taken or w[2] == v[2]):
                wx, wy = graph.xs[w[1]], graph.ys[w[2]]
                region.insert(db.Box(min(x, wx) - half, min(y, wy) - half, max(x, wx) + half, max(y, wy) + half))
    return region.merged().area()
