import time
from dataclasses import dataclass, field

import z3

# measured on hg_dly2_1's first placement: Metal1 alone needs 6.2e6 and
# Metal1 with Metal2 9.3e5; the limit leaves room for larger cells
RESOURCE_LIMIT = 50_000_000


class RouteError(Exception):
    """The router could not decide: the build fails."""


class Unroutable(Exception):
    """This placement has no route: ask the placer for another."""


@dataclass
class Route:
    nodes: dict
    edges: dict
    contacts: list
    pins: dict
    metal2: dict = field(default_factory=dict)
    vias: list = field(default_factory=list)
    seconds: float = 0.0
    rlimit: int = 0
    wide: list = field(default_factory=list)


def pin_tracks(grid, template):
    """Metal2 track positions strictly inside the cell."""
    found = []
    x = template.metal2_offset
    while x < grid.width:
        if x > 0:
            found.append(x)
        x += template.metal2_pitch
    return found


def route(grid, cell, template, limit=RESOURCE_LIMIT, seed=0, metal2=False):
    started = time.process_time()
    rule = template.rule
    supplies = {cell.power, cell.ground}
    xs = [x for x, _ in grid.columns]
    kinds = [kind for _, kind in grid.columns]
    ys = grid.tracks
    track_index = {y: i for i, y in enumerate(ys)}
    columns = range(len(xs))
    tracks = range(len(ys))
    # Metal2 runs up the contact columns only, so a drain can hop over the
    # wires that cross between the rows
    upper = [c for c in columns if kinds[c] == "diffusion"] if metal2 else []

    # graph: Metal1 nodes (1, c, t), Metal2 nodes (2, c, t)
    nodes = [(1, c, t) for c in columns for t in tracks] + [(2, c, t) for c in upper for t in tracks]
    edges = []
    for t in tracks:
        for c in columns[:-1]:
            edges.append(((1, c, t), (1, c + 1, t)))
    for c in columns:
        if kinds[c] == "diffusion":
            for t in tracks[:-1]:
                edges.append(((1, c, t), (1, c, t + 1)))
    for c in upper:
        for t in tracks[:-1]:
            edges.append(((2, c, t), (2, c, t + 1)))
        for t in tracks:
            edges.append(((1, c, t), (2, c, t)))
    incident = {v: [] for v in nodes}
    for number, (a, b) in enumerate(edges):
        incident[a].append((number, b))
        incident[b].append((number, a))
    edge_index = {edge: number for number, edge in enumerate(edges)}

    # strips, rail straps and the nodes just past a strip's endcap
    owner = {}
    fixed_edges = {}
    strip_ends = []
    for strip in grid.strips:
        ts = [track_index[y] for y in strip.tracks]
        for t in ts:
            owner[(1, strip.column, t)] = strip.net
        for t0, t1 in zip(ts, ts[1:]):
            fixed_edges[edge_index[((1, strip.column, t0), (1, strip.column, t1))]] = strip.net
        ends = [(ts[-1], ts[-1] + 1)] if strip.kind == "n" else [(ts[0], ts[0] - 1)]
        if not strip.to_rail:
            ends.append((ts[0], ts[0] - 1) if strip.kind == "n" else (ts[-1], ts[-1] + 1))
        for end, beyond in ends:
            if 0 <= beyond < len(ys):
                strip_ends.append((strip.net, (1, strip.column, end), (1, strip.column, beyond)))
        if strip.to_rail:
            span = range(0, ts[0]) if strip.kind == "n" else range(ts[-1] + 1, len(ys))
            for t in span:
                owner[(1, strip.column, t)] = strip.net

    for gate_column, net in grid.gates.items():
        if net in supplies:
            raise RouteError(f"{cell.name}: gate at column {gate_column} is tied to {net}, which the router does not do")
    nets = sorted(({s.net for s in grid.strips} | set(grid.gates.values()) |
                   {p for p, role in cell.pins.items() if role in ("input", "output")}) - supplies)

    pin_x = pin_tracks(grid, template)
    half = template.wire // 2
    pin_edges = [number for number, ((l0, c0, t0), (l1, c1, t1)) in enumerate(edges)
                 if l0 == l1 == 1 and any(xs[c0] - half <= x <= xs[c1] + half for x in pin_x)]

    solver = z3.Solver()
    solver.set("rlimit", int(limit))
    solver.set("random_seed", seed)
    use = {}
    for net in nets:
        for v in nodes:
            holder = owner.get(v)
            if holder is not None and holder != net:
                continue
            use[net, v] = z3.Bool(f"u_{net}_{v[0]}_{v[1]}_{v[2]}")
    take = {}
    for net in nets:
        for number, (a, b) in enumerate(edges):
            if (net, a) in use and (net, b) in use:
                holder = fixed_edges.get(number)
                if holder is not None and holder != net:
                    continue
                take[net, number] = z3.Bool(f"e_{net}_{number}")
                solver.add(z3.Implies(take[net, number], z3.And(use[net, a], use[net, b])))

    def never_both(first, second):
        for net in nets:
            for other in nets:
                if other != net and (net, first) in use and (other, second) in use:
                    solver.add(z3.Not(z3.And(use[net, first], use[other, second])))

    # one net a node
    for v in nodes:
        users = [use[net, v] for net in nets if (net, v) in use]
        if len(users) > 1:
            solver.add(z3.AtMost(*users, 1))

    # strips are terminals
    strip_nodes = {}
    for strip in grid.strips:
        if strip.net in supplies:
            continue
        for y in strip.tracks:
            v = (1, strip.column, track_index[y])
            solver.add(use[strip.net, v])
            strip_nodes.setdefault(strip.net, set()).add(v)
    for number, net in fixed_edges.items():
        if net not in supplies:
            solver.add(take[net, number])

    # gate contacts
    candidates = {}
    pad_reach = template.wire + template.endcap + rule["M1.b"]
    for gate_column, net in grid.gates.items():
        places = grid.candidates[gate_column]
        options = [use[net, (1, gate_column, t)] for t in places if (net, (1, gate_column, t)) in use]
        if not options:
            raise Unroutable(f"{cell.name}: no free node for the gate contact of {net} at column {gate_column}")
        solver.add(z3.Or(options))
        for t in places:
            candidates.setdefault(net, set()).add((1, gate_column, t))
    # a contact at a wire end needs Metal1 past it on two opposite sides: up
    # and down when the nodes above and below are free, else left and right
    pad_reach = template.wire + template.endcap + rule["M1.b"]

    def others(v, mine):
        found = [use[other, v] for other in nets if other != mine and (other, v) in use]
        return z3.Or(found) if found else z3.BoolVal(False)

    def around(v, vertical):
        _, c, t = v
        found = []
        for dc, dt in (((0, -1), (0, 1)) if vertical else ((-1, 0), (1, 0))):
            cc, tt = c + dc, t + dt
            if 0 <= cc < len(xs) and 0 <= tt < len(ys):
                if abs(xs[cc] - xs[c]) + abs(ys[tt] - ys[t]) < pad_reach:
                    found.append((1, cc, tt))
        return found

    pad_choice = {}
    for gate_column, net in grid.gates.items():
        for t in grid.candidates[gate_column]:
            v = (1, gate_column, t)
            if (net, v) not in use:
                continue
            crowded_y = z3.Or([others(w, net) for w in around(v, True)] or [z3.BoolVal(False)])
            crowded_x = z3.Or([others(w, net) for w in around(v, False)] or [z3.BoolVal(False)])
            solver.add(z3.Implies(use[net, v], z3.Not(z3.And(crowded_y, crowded_x))))
            pad_choice[v] = crowded_y
    for net, end, beyond in strip_ends:
        crowded_x = z3.Or([others(w, net) for w in around(end, False)] or [z3.BoolVal(False)])
        blocked = others(beyond, net)
        if net in supplies:
            blocked = z3.Or([use[other, beyond] for other in nets if (other, beyond) in use] or [z3.BoolVal(False)])
            crowded_x = z3.Or([use[other, w] for w in around(end, False) for other in nets if (other, w) in use] or [z3.BoolVal(False)])
        solver.add(z3.Not(z3.And(blocked, crowded_x)))
        pad_choice[end] = blocked

    # vias: their Metal1 pad is wider than a wire
    via_edges = {}
    for number, (a, b) in enumerate(edges):
        if a[0] != b[0]:
            via_edges[number] = a
    via_x = rule["V1.a"] // 2 + rule["V1.c1"]
    via_y = rule["V1.a"] // 2 + rule["V1.c"]
    for number, (_, c, t) in via_edges.items():
        near = []
        for dc, dt in ((-1, 0), (1, 0), (0, -1), (0, 1), (-1, -1), (-1, 1), (1, -1), (1, 1)):
            cc, tt = c + dc, t + dt
            if not (0 <= cc < len(xs) and 0 <= tt < len(ys)):
                continue
            gap_x = max(0, abs(xs[cc] - xs[c]) - via_x - template.wire // 2 - (template.endcap if kinds[cc] == "gate" and dt == 0 else 0))
            reach_y = template.wire // 2 + (template.endcap if kinds[cc] == "gate" else 0)
            gap_y = max(0, abs(ys[tt] - ys[t]) - via_y - reach_y)
            if (gap_x ** 2 + gap_y ** 2) ** 0.5 < rule["M1.b"]:
                near.append((1, cc, tt))
        for net in nets:
            if (net, number) not in take:
                continue
            for v in near:
                for other in nets:
                    if other != net and (other, v) in use:
                        solver.add(z3.Not(z3.And(take[net, number], use[other, v])))
    metal2_reach = rule["V1.a"] // 2 + rule["M2.c1"]
    for c in upper:
        for t in tracks[:-1]:
            if ys[t + 1] - ys[t] < 2 * metal2_reach + rule["M2.b"]:
                never_both((2, c, t), (2, c, t + 1))
                never_both((2, c, t + 1), (2, c, t))

    # pins reach a Metal2 track
    pins = {}
    for net in nets:
        if cell.pins.get(net) in ("input", "output"):
            options = [take[net, number] for number in pin_edges if (net, number) in take]
            if not options:
                raise Unroutable(f"{cell.name}: pin {net} can reach no Metal2 track")
            solver.add(z3.Or(options))
            pins[net] = True

    # a net with no strip is a gate contact and its wires: two edges at least, to reach M1.d
    for net in nets:
        if net not in strip_nodes:
            edges_of_net = [z3.If(var, 1, 0) for (owner_net, number), var in take.items()
                            if owner_net == net and edges[number][0][0] == edges[number][1][0] == 1]
            solver.add(z3.Sum(edges_of_net or [z3.IntVal(0)]) >= 2)

    # connectivity: every used node but one has a neighbour of lower rank on its net
    count = len(nodes)
    for net in nets:
        mine = [v for v in nodes if (net, v) in use]
        rank = {v: z3.Int(f"r_{net}_{v[0]}_{v[1]}_{v[2]}") for v in mine}
        root = {v: z3.Bool(f"root_{net}_{v[0]}_{v[1]}_{v[2]}") for v in mine}
        solver.add(z3.PbEq([(root[v], 1) for v in mine], 1))
        pin_ends = {}
        if net in pins:
            for number in pin_edges:
                if (net, number) in take:
                    for v in edges[number]:
                        pin_ends.setdefault(v, []).append(take[net, number])
        for v in mine:
            solver.add(rank[v] >= 0, rank[v] <= count)
            solver.add(z3.Implies(root[v], z3.And(use[net, v], rank[v] == 0)))
            steps = [z3.And(take[net, number], rank[w] < rank[v])
                     for number, w in incident[v] if (net, number) in take]
            solver.add(z3.Implies(z3.And(use[net, v], z3.Not(root[v])), z3.Or(steps) if steps else z3.BoolVal(False)))

            # no dangling wire
            if v in strip_nodes.get(net, ()) or v in candidates.get(net, ()):
                continue
            degree = z3.Sum([z3.If(take[net, number], 1, 0) for number, w in incident[v] if (net, number) in take] or [z3.IntVal(0)])
            allowed = [degree >= 2]
            if v in pin_ends:
                allowed.append(z3.Or(pin_ends[v]))
            solver.add(z3.Implies(use[net, v], z3.Or(allowed)))

    answer = solver.check()
    seconds = time.process_time() - started
    if answer == z3.unknown:
        raise RouteError(f"{cell.name}: z3 gave up ({solver.reason_unknown()}) within a resource limit of {limit}")
    if answer == z3.unsat:
        raise Unroutable(f"{cell.name}: this placement has no route" + (" with Metal2" if metal2 else " in Metal1"))

    found = solver.model()

    def chosen(var):
        return z3.is_true(found.eval(var, model_completion=True))

    used = {v: net for (net, v), var in use.items() if chosen(var)}
    taken = {edges[number]: net for (net, number), var in take.items() if chosen(var)}
    route_nodes = {(c, t): net for (layer, c, t), net in used.items() if layer == 1}
    for (layer, c, t), net in owner.items():
        if net in supplies:
            route_nodes[(c, t)] = net
    route_edges = {((a[1], a[2]), (b[1], b[2])): net for (a, b), net in taken.items() if a[0] == b[0] == 1}
    metal2_edges = {((a[1], a[2]), (b[1], b[2])): net for (a, b), net in taken.items() if a[0] == b[0] == 2}
    vias = sorted((a[1], a[2]) for (a, b), net in taken.items() if a[0] != b[0])
    contacts = sorted((c, t) for (layer, c, t), net in used.items()
                      if layer == 1 and (layer, c, t) in candidates.get(net, ()) and grid.gates.get(c) == net)
    pin_at = {}
    for net in pins:
        for number in pin_edges:
            if (net, number) in take and chosen(take[net, number]):
                a, b = edges[number]
                pin_at[net] = ((a[1], a[2]), (b[1], b[2]))
                break
    statistics = solver.statistics()
    spent = 0
    for key in statistics.keys():
        if key == "rlimit count":
            spent = int(statistics.get_key_value(key))
    wide = sorted((v[1], v[2]) for v, crowded in pad_choice.items() if chosen(crowded))
    return Route(route_nodes, route_edges, contacts, pin_at, metal2_edges, vias, seconds, spent, wide)
