from dataclasses import dataclass, field

REACH = 4


class RouteError(Exception):
    """The router could not decide: the build fails."""


class Unroutable(Exception):
    """This placement has no route: ask the placer for another."""


@dataclass
class RoutingGraph:
    """Nodes (layer, column, track), edges between them and the rules that the model enforces."""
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
    pin_edges: dict
    pads: dict
    conflicts: list
    supplies: set
    corners: list = field(default_factory=list)
    outer: dict = field(default_factory=dict)
    via_pairs: list = field(default_factory=list)


# feature boxes around a node centre, nm
def feature_boxes(template):
    rule = template.rule
    half = template.wire // 2
    cap = half + template.endcap
    via_x, via_y = (size // 2 for size in template.via_pad_metal1)
    metal2 = rule["M2.a"] // 2
    metal2_via = template.via_pad_metal2[1] // 2
    return {
        "base": (-half, -half, half, half),
        "padv": (-half, -cap, half, cap),
        "padh": (-cap, -half, cap, half),
        "via": (-via_x, -via_y, via_x, via_y),
        "base2": (-metal2, -metal2, metal2, metal2),
        "via2": (-metal2, -metal2_via, metal2, metal2_via),
    }


def pin_tracks(width, template):
    """Metal2 track positions strictly inside the cell."""
    found = []
    x = template.metal2_offset
    while x < width:
        if x > 0:
            found.append(x)
        x += template.metal2_pitch
    return found


def build_graph(grid, cell, template, metal2=False, reach=REACH):
    supplies = {cell.power, cell.ground}
    xs = grid.xs
    kinds = [kind for _, kind in grid.columns]
    ys = grid.tracks
    track_index = {y: i for i, y in enumerate(ys)}
    columns = range(len(xs))
    tracks = range(len(ys))
    upper = []
    if metal2 == "grid":
        upper = list(columns)
    elif metal2:
        upper = [c for c in columns if kinds[c] == "contact"]

    nodes = [(1, c, t) for c in columns for t in tracks] + [(2, c, t) for c in upper for t in tracks]
    edges = []
    for t in tracks:
        for c in columns[:-1]:
            edges.append(((1, c, t), (1, c + 1, t)))
            if metal2 == "grid":
                edges.append(((2, c, t), (2, c + 1, t)))
    for c in columns:
        for t in tracks[:-1]:
            edges.append(((1, c, t), (1, c, t + 1)))
    for c in upper:
        for t in tracks[:-1]:
            edges.append(((2, c, t), (2, c, t + 1)))
        for t in tracks:
            edges.append(((1, c, t), (2, c, t)))
    edge_index = {edge: number for number, edge in enumerate(edges)}
    incident = {v: [] for v in nodes}
    for number, (a, b) in enumerate(edges):
        incident[a].append((number, b))
        incident[b].append((number, a))

    # strips: fixed terminals, and supply strips run to their rail
    owner = {}
    fixed = {}
    strips = {}
    pads = {}
    outer = {}
    for strip in grid.strips:
        ts = [track_index[y] for y in strip.tracks]
        members = [(1, strip.column, t) for t in ts]
        for v in members:
            owner[v] = strip.net
        for a, b in zip(members, members[1:]):
            fixed[edge_index[a, b]] = strip.net
        strips.setdefault(strip.net, []).append(members)
        # the strip runs on towards its rail, so only its inner end needs a pad
        inner = members[-1] if strip.kind == "n" else members[0]
        pads[inner] = strip.net
        outer[members[0] if strip.kind == "n" else members[-1]] = strip.outer
        if strip.to_rail:
            span = range(0, ts[0]) if strip.kind == "n" else range(ts[-1] + 1, len(ys))
            for t in span:
                owner[(1, strip.column, t)] = strip.net

    gates = {}
    for column, net in grid.gates.items():
        if net in supplies:
            raise RouteError(f"{cell.name}: gate at column {column} is tied to {net}, which the router does not do")
        places = [(1, column, t) for t in grid.candidates[column]]
        places = [v for v in places if owner.get(v) in (None, net)]
        if not places:
            raise Unroutable(f"{cell.name}: no free node for the gate contact of {net} at column {column}")
        gates.setdefault(net, {})[column] = places
        for v in places:
            pads[v] = net

    nets = sorted(({s.net for s in grid.strips} | set(grid.gates.values()) |
                   {p for p, role in cell.pins.items() if role in ("input", "output")}) - supplies)

    # pins: Metal1 edges that cover a Metal2 track
    half = template.wire // 2
    tracks_x = pin_tracks(grid.width, template)
    pin_columns = set()
    pin_edge_list = []
    for number, (a, b) in enumerate(edges):
        if a[0] == b[0] == 1 and any(xs[a[1]] - half <= x <= xs[b[1]] + half for x in tracks_x):
            pin_edge_list.append(number)
            pin_columns.update((a[1], b[1]))

    # each net keeps to the columns of its terminals and a few more
    allowed = {}
    for net in nets:
        spots = [v[1] for members in strips.get(net, []) for v in members] + list(gates.get(net, {}))
        if not spots:
            raise Unroutable(f"{cell.name}: net {net} has no terminal")
        low, high = min(spots) - reach, max(spots) + reach
        if cell.pins.get(net) in ("input", "output") and not any(low <= c < high for c in pin_columns):
            nearest = min(pin_columns, key=lambda c: min(abs(c - low), abs(c - high)))
            low, high = min(low, nearest - 1), max(high, nearest + 1)
        allowed[net] = {v for v in nodes if low <= v[1] <= high and owner.get(v) in (None, net)}
    pin_edges = {}
    for net in nets:
        if cell.pins.get(net) in ("input", "output"):
            found = [e for e in pin_edge_list if edges[e][0] in allowed[net] and edges[e][1] in allowed[net]]
            if not found:
                raise Unroutable(f"{cell.name}: pin {net} can reach no Metal2 track")
            pin_edges[net] = found

    graph = RoutingGraph(xs, ys, kinds, nodes, edges, incident, owner, fixed, nets, allowed, strips,
                         gates, pin_edges, pads, [], supplies, outer=outer)
    graph.conflicts, graph.corners = conflicts(graph, template, metal2)

    # vias closer than V1.b, whatever their nets
    spots = sorted({(v[1], v[2]) for v in nodes if v[0] == 2})
    for column, track in spots:
        for other in ((column + 1, track - 1), (column + 1, track), (column + 1, track + 1), (column, track + 1)):
            if other in spots and _apart(xs, ys, (column, track), other, template.via) < template.rule["V1.b"]:
                graph.via_pairs.append(((1, column, track), (1,) + other))
    return graph


def features(graph, v, metal2):
    if v[0] == 2:
        return ["base2", "via2"]
    found = ["base"]
    if v in graph.pads:
        found += ["padv", "padh"]
    if metal2 == "grid" or (metal2 and graph.kinds[v[1]] == "contact"):
        found.append("via")
    return found


def conflicts(graph, template, metal2):
    """Feature pairs on two nodes that would break the metal space.

    The first list holds pairs that break it between different nets. The second
    holds diagonal pairs of one net whose gap the drawing cannot fill with metal
    of full width, unless one of the two nodes between them joins the net, as
    (feature, node, feature, node, between, between)."""
    boxes = feature_boxes(template)
    space = {1: template.rule["M1.b"], 2: template.rule["M2.b"]}
    width = {1: template.wire, 2: template.rule["M2.a"]}
    xs, ys = graph.xs, graph.ys
    reach = 2 * max(max(abs(value) for value in box) for box in boxes.values()) + max(space.values())
    found = []
    corners = []
    nodes = sorted(graph.nodes)
    by_layer = {1: [v for v in nodes if v[0] == 1], 2: [v for v in nodes if v[0] == 2]}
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
                for first in features(graph, v, metal2):
                    for second in features(graph, w, metal2):
                        a = boxes[first]
                        b = boxes[second]
                        gap_x = max(0, dx + b[0] - a[2], -dx + a[0] - b[2])
                        gap_y = max(0, dy + b[1] - a[3], -dy + a[1] - b[3])
                        if (gap_x ** 2 + gap_y ** 2) ** 0.5 >= space[layer] and (gap_x or gap_y):
                            continue
                        found.append(((first, v), (second, w)))
                        if dx == 0 or dy == 0 or (gap_x == 0 and gap_y == 0):
                            continue
                        overlap_x = min(a[2], dx + b[2]) - max(a[0], dx + b[0])
                        overlap_y = min(a[3], dy + b[3]) - max(a[1], dy + b[1])
                        if (gap_x and gap_y) or max(overlap_x, overlap_y) < width[layer]:
                            between = ((layer, w[1], v[2]), (layer, v[1], w[2]))
                            corners.append((first, v, second, w) + between)
    return found, corners


def _apart(xs, ys, first, second, size):
    """Edge distance (nm) of two square vias of this size on these nodes."""
    dx = max(0, abs(xs[first[0]] - xs[second[0]]) - size)
    dy = max(0, abs(ys[first[1]] - ys[second[1]]) - size)
    return (dx ** 2 + dy ** 2) ** 0.5
