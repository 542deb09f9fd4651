import heapq
from dataclasses import dataclass, field

ITERATIONS = 60
METAL2_COST = 2.0
VIA_COST = 3.0
HISTORY = 0.4
PRESENT = 0.5
GROWTH = 1.5
REFUSED = 4.0


@dataclass
class MazeRoute:
    """A first route: the nodes and edges of every net, legal when overused is empty."""
    nodes: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    overused: set = field(default_factory=set)
    iterations: int = 0

    @property
    def legal(self):
        return not self.overused


def neighbourhoods(graph):
    """Nodes whose use by one net forbids another net at a node, and vias at a node."""
    near = {v: set() for v in graph.nodes}
    via_near = {v: set() for v in graph.nodes}
    for (first, v), (second, w) in graph.conflicts:
        if first in ("base", "base2") and second in ("base", "base2"):
            near[v].add(w)
            near[w].add(v)
        elif first in ("via", "via2") and second in ("base", "base2"):
            via_near[v].add(w)
        elif second in ("via", "via2") and first in ("base", "base2"):
            via_near[w].add(v)
    # a via is kept on its Metal1 node and carries the pads of both layers
    for v in graph.nodes:
        if v[0] == 2:
            via_near[(1, v[1], v[2])] |= via_near[v]
    vias = {v: set() for v in graph.nodes}
    for first, second in graph.via_pairs:
        vias[first].add(second)
        vias[second].add(first)
    return near, via_near, vias


class Maze:
    """Negotiated congestion: every net is routed alone over costs that rise where
    nets meet, round after round, until no node is shared or too near another
    net's. The state is kept, so that z3's objections can be added as history."""

    def __init__(self, graph):
        self.graph = graph
        self.near, self.via_near, self.via_pairs = neighbourhoods(graph)
        self.reachable = {}
        for net in graph.nets:
            usable = {v for v in graph.allowed[net] if graph.owner.get(v) in (None, net)}
            links = {v: [] for v in usable}
            for number, (a, b) in enumerate(graph.edges):
                if a in usable and b in usable and graph.fixed.get(number) in (None, net):
                    links[a].append((number, b))
                    links[b].append((number, a))
            self.reachable[net] = links
        self.history = {v: 0.0 for v in graph.nodes}
        # strips and rail straps of every net, supplies included, hold their nodes throughout
        self.holders = {}
        for v, net in graph.owner.items():
            self.holders.setdefault(v, set()).add(net)
        self.result = MazeRoute()
        self.present = PRESENT
        self.iterations_per_run = ITERATIONS

    def blame(self, nodes):
        for v in nodes:
            self.history[v] += HISTORY

    def refuse(self, nodes):
        # z3 refuses for rules the maze does not see (pads, corners, areas), so its
        # core weighs far more than one round of overuse, and the nets there move
        for v in nodes:
            self.history[v] += REFUSED
        self.result.overused = set(nodes)

    def run(self, iterations=ITERATIONS):
        graph, result, holders = self.graph, self.result, self.holders
        for _ in range(iterations):
            # once every net has a route, only nets in a conflict are routed again, so
            # that nets already clear of the others do not move and reopen old conflicts
            order = graph.nets
            if result.overused:
                order = [net for net in graph.nets if result.nodes.get(net, set()) & result.overused]
            for net in order:
                # rip up and route again over the others' present use
                for v in result.nodes.get(net, ()):
                    if graph.owner.get(v) != net:
                        holders[v].discard(net)
                nodes, taken = _route_net(graph, net, self.reachable[net], holders, self.near, self.via_near,
                                          self.via_pairs, self.history, self.present)
                result.nodes[net] = nodes
                result.edges[net] = taken
                for v in nodes:
                    holders.setdefault(v, set()).add(net)

            result.overused = _overused(graph, result, self.near, self.via_near, self.via_pairs)
            result.iterations += 1
            if not result.overused:
                break
            self.blame(result.overused)
            self.present = min(self.present * GROWTH, 1000.0)
        return result


def _node_cost(v, busy, near, history, present, beside_vias=0):
    crowd = (v in busy) + sum(w in busy for w in near[v]) + beside_vias
    return ((METAL2_COST if v[0] == 2 else 1.0) + history[v]) * (1 + present * crowd)


def _via_cost(net, v, busy, via_near, via_pairs, present, vias_of, history):
    crowd = sum(w in busy for w in via_near[v])
    crowd += sum(1 for w in via_pairs[v] if vias_of.get(w, set()) - {net})
    return (VIA_COST + history[v]) * (1 + present * crowd)


def _route_net(graph, net, links, holders, near, via_near, via_pairs, history, present):
    edges = graph.edges
    busy = {v for v, owners in holders.items() if owners - {net}}
    vias_of = {}
    for v, owners in holders.items():
        if v[0] == 1:
            for number, w in graph.incident[v]:
                if w[0] == 2 and w in holders and owners & holders[w]:
                    vias_of[v] = owners & holders[w]

    # terminal groups: each strip, and each gate line through any of its contact places
    groups = [set(members) for members in graph.strips.get(net, [])]
    gates = [set(places) for places in graph.gates.get(net, {}).values()]
    tree = set(groups[0]) if groups else set()
    taken = set()
    for members in graph.strips.get(net, []):
        for a, b in zip(members, members[1:]):
            for number, w in graph.incident[a]:
                if w == b:
                    taken.add(number)
    waiting = groups[1:] + gates
    if not tree:
        waiting = gates[1:]
        tree = {min(gates[0], key=lambda v: (_node_cost(v, busy, near, history, present), v))}

    # the others' use is fixed while this net is routed, so costs are kept
    known = {}
    via_known = {}

    # a node beside another net's via pays for it, as the via pays for the node
    beside = {}
    for v, owners in vias_of.items():
        if owners - {net}:
            for w in via_near[v]:
                beside[w] = beside.get(w, 0) + 1

    def cost(v):
        if v not in known:
            known[v] = _node_cost(v, busy, near, history, present, beside.get(v, 0))
        return known[v]

    def via_cost(v):
        if v not in via_known:
            via_known[v] = _via_cost(net, v, busy, via_near, via_pairs, present, vias_of, history)
        return via_known[v]

    while waiting:
        targets = {v: index for index, group in enumerate(waiting) for v in group}
        found = _search(tree, targets, links, cost, via_cost)
        if found is None:
            break
        end, path, path_edges = found
        tree.update(path)
        taken.update(path_edges)
        waiting = [group for group in waiting if not group & tree]

    # a pin ends on one Metal1 edge that covers a Metal2 track: the cheapest one from the tree
    pins = graph.pin_edges.get(net, [])
    if pins and not any(e in taken for e in pins):
        distance, back = _spread(tree, links, cost, via_cost)
        best = None
        for number in pins:
            a, b = edges[number]
            for near_end, far_end in ((a, b), (b, a)):
                if near_end in distance and far_end in links:
                    total = distance[near_end] + (0.0 if far_end in tree else cost(far_end))
                    if best is None or (total, number) < best[:2]:
                        best = (total, number, near_end, far_end)
        if best is not None:
            _, number, near_end, far_end = best
            node = near_end
            while back[node][0] is not None:
                tree.add(node)
                taken.add(back[node][1])
                node = back[node][0]
            tree.update((near_end, far_end))
            taken.add(number)
    return tree, taken


def _search(tree, targets, links, cost, via_cost):
    """Least-cost path from the tree to any target, by Dijkstra with ties broken on the node."""
    for v in sorted(tree):
        if v in targets:
            return v, [v], []
    best = {}
    heap = []
    for v in sorted(tree):
        if v in links:
            best[v] = 0.0
            heapq.heappush(heap, (0.0, v, None, None))
    back = {}
    while heap:
        distance, v, parent, number = heapq.heappop(heap)
        if v in back:
            continue
        back[v] = (parent, number)
        if v in targets and v not in tree:
            path, path_edges = [], []
            node = v
            while back[node][0] is not None:
                path.append(node)
                path_edges.append(back[node][1])
                node = back[node][0]
            return v, path, path_edges
        for edge_number, w in links[v]:
            if w in back:
                continue
            step = cost(w)
            if w[0] != v[0]:
                step += via_cost(v if v[0] == 1 else w)
            total = distance + step
            if total < best.get(w, float("inf")):
                best[w] = total
                heapq.heappush(heap, (total, w, v, edge_number))
    return None


def _spread(tree, links, cost, via_cost):
    """Least cost from the tree to every node, with the way back."""
    distance = {}
    back = {}
    heap = [(0.0, v, None, None) for v in sorted(tree) if v in links]
    heapq.heapify(heap)
    while heap:
        total, v, parent, number = heapq.heappop(heap)
        if v in back:
            continue
        back[v] = (parent, number)
        distance[v] = total
        for edge_number, w in links[v]:
            if w in back:
                continue
            step = cost(w)
            if w[0] != v[0]:
                step += via_cost(v if v[0] == 1 else w)
            heapq.heappush(heap, (total + step, w, v, edge_number))
    return distance, back


def _overused(graph, route, near, via_near, via_pairs):
    holders = {}
    for v, net in graph.owner.items():
        holders.setdefault(v, set()).add(net)
    for net, nodes in route.nodes.items():
        for v in nodes:
            holders.setdefault(v, set()).add(net)
    bad = {v for v, owners in holders.items() if len(owners) > 1}
    for v, owners in holders.items():
        for w in near[v]:
            if w in holders and holders[w] - owners:
                bad.update((v, w))
    vias = {}
    for net, taken in route.edges.items():
        for number in taken:
            a, b = graph.edges[number]
            if a[0] != b[0]:
                lower = a if a[0] == 1 else b
                vias.setdefault(lower, set()).add(net)
    for v, owners in vias.items():
        for w in via_near[v]:
            if w in holders and holders[w] - owners:
                bad.update((v, w))
        for w in via_pairs[v]:
            if w in vias:
                bad.update((v, w))
    # a net that could not reach all its terminals counts as overuse everywhere it runs
    for net in graph.nets:
        if not _complete(graph, net, route):
            bad.update(route.nodes.get(net, ()))
    return bad


def _complete(graph, net, route):
    nodes = route.nodes.get(net, set())
    for members in graph.strips.get(net, []):
        if not set(members) & nodes:
            return False
    for places in graph.gates.get(net, {}).values():
        if not set(places) & nodes:
            return False
    pins = graph.pin_edges.get(net, [])
    if pins and not any(number in route.edges.get(net, ()) for number in pins):
        return False
    return True
