import heapq
from dataclasses import dataclass, field

from .graph import joined, neighbours, piece_area

ITERATIONS = 300
# base cost of a step by layer and direction: Metal1 runs up and down to the
# contacts, Metal2 along the rows, and a step against that pays more
COSTS = {(1, "up"): 1.0, (1, "along"): 2.0, (2, "up"): 2.0, (2, "along"): 1.0}
VIA_COST = 1.5
HISTORY = 1.0
PRESENT = 0.5
GROWTH = 1.1
REFUSED = 4.0
# the maze gives up on a placement when its fewest overused nodes have not fallen for this many rounds
PATIENCE = 100
KEEPOUT = "#pin"


@dataclass
class MazeRoute:
    """A first route: the nodes and edges of every net and the pin site each pin
    takes, legal when overused is empty."""
    nodes: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    overused: set = field(default_factory=set)
    iterations: int = 0

    @property
    def legal(self):
        return not self.overused


def neighbourhoods(graph):
    """Nodes whose use by one net forbids another net at a node, and vias near a node."""
    near = {v: set() for v in graph.nodes}
    via_near = {v: set() for v in graph.nodes}
    for (first, v), (second, w) in graph.conflicts:
        via_first = first in ("via", "via2")
        via_second = second in ("via", "via2")
        if not via_first and not via_second:
            near[v].add(w)
            near[w].add(v)
        elif via_first and not via_second:
            via_near[_lower(v)].add(w)
        elif via_second and not via_first:
            via_near[_lower(w)].add(v)
        else:
            via_near[_lower(v)].add(w)
            via_near[_lower(w)].add(v)
    vias = {v: set() for v in graph.nodes}
    for first, second in graph.via_pairs:
        vias[first].add(second)
        vias[second].add(first)
    return near, via_near, vias


def _lower(v):
    return (1, v[1], v[2])


class Maze:
    """Negotiated congestion: every net is routed alone over costs that rise where
    nets meet, round after round, until no node is shared or too near another
    net's. The state is kept, so that z3's objections can be added as history."""

    def __init__(self, graph, iterations=ITERATIONS, template=None):
        self.graph = graph
        self.template = template
        self.near, self.via_near, self.via_pairs = neighbourhoods(graph)
        self.links = {}
        for net in graph.nets:
            usable = graph.allowed[net]
            links = {v: [] for v in usable}
            for number, (a, b) in enumerate(graph.edges):
                if a in usable and b in usable and graph.fixed.get(number) in (None, net):
                    links[a].append((number, b))
                    links[b].append((number, a))
            self.links[net] = links
        self.history = {v: 0.0 for v in graph.nodes}
        self.result = MazeRoute()
        self.present = PRESENT
        self.iterations_per_run = iterations
        self.order = self._order()

    def _order(self):
        """Nets with the fewest ways first, then the widest."""
        graph = self.graph

        def span(net):
            columns = [v[1] for members in graph.strips.get(net, []) for v in members]
            columns += [v[1] for places in graph.gates.get(net, []) for v in places]
            return max(columns) - min(columns) if columns else 0
        return sorted(graph.nets, key=lambda net: (-span(net), net))

    def blame(self, nodes):
        for v in nodes:
            self.history[v] += HISTORY

    def refuse(self, nodes):
        # z3 refuses for rules the maze does not see (areas and dead ends), so its
        # core weighs far more than one round of overuse, and the nets there move
        for v in nodes:
            self.history[v] += REFUSED
        self.result.overused = set(nodes)

    def holders(self, skip=None):
        graph, result = self.graph, self.result
        held = {}
        for v, net in graph.owner.items():
            held.setdefault(v, set()).add(net)
        for net, nodes in result.nodes.items():
            if net == skip:
                continue
            for v in nodes:
                held.setdefault(v, set()).add(net)
        for net, site in result.pins.items():
            if net == skip or site is None:
                continue
            for v in site.keepout:
                held.setdefault(v, set()).add(KEEPOUT)
        return held

    def run(self, iterations=None):
        """Rounds until the route is legal, the count is spent, or the fewest overused
        nodes seen has not fallen for PATIENCE rounds."""
        graph, result = self.graph, self.result
        best, since = None, 0
        for _ in range(iterations or self.iterations_per_run):
            for net in self.order:
                held = self.holders(skip=net)
                nodes, taken, site, contacts = _route_net(graph, net, self.links[net], held, self.near, self.via_near,
                                                          self.via_pairs, self.history, self.present, self.template)
                result.nodes[net] = nodes
                result.edges[net] = taken
                result.pins[net] = site
                result.contacts[net] = contacts
            result.overused = _overused(graph, result, self.near, self.via_near, self.via_pairs)
            result.iterations += 1
            if not result.overused:
                break
            if best is None or len(result.overused) < best:
                best, since = len(result.overused), 0
            else:
                since += 1
                if since >= PATIENCE:
                    break
            self.blame(result.overused)
            self.present = min(self.present * GROWTH, 1000.0)
        return result


def _route_net(graph, net, links, held, near, via_near, via_pairs, history, present, template=None):
    edges = graph.edges
    busy = {v for v, owners in held.items() if owners - {net}}
    known = {}
    via_known = {}

    def cost(w, v=None):
        if w not in known:
            crowd = (w in busy) + sum(u in busy for u in near[w])
            known[w] = (1 + present * crowd, history[w])
        factor, past = known[w]
        return (_base(v, w) + past) * factor

    def via_cost(v):
        if v not in via_known:
            crowd = sum(w in busy for w in via_near[v]) + sum(w in busy for w in via_pairs[v])
            via_known[v] = (VIA_COST + history[v]) * (1 + present * crowd)
        return via_known[v]

    # terminal groups: each strip, and each gate group through any of its places
    groups = [set(members) for members in graph.strips.get(net, [])]
    gates = [set(places) for places in graph.gates.get(net, [])]
    taken = set()
    for members in graph.strips.get(net, []):
        for a, b in zip(members, members[1:]):
            for number, w in graph.incident[a]:
                if w == b:
                    taken.add(number)
    # the node that reaches a gate group first is its contact
    contacts = set()
    if groups:
        tree = set(groups[0])
        waiting = groups[1:] + gates
    elif gates:
        first = min(gates[0], key=lambda v: (cost(v), v))
        tree = {first}
        contacts.add(first)
        waiting = gates[1:]
    else:
        tree = set()
        waiting = []

    while waiting:
        targets = {v for group in waiting for v in group}
        found = _search(tree, targets, links, cost, via_cost)
        if found is None:
            break
        path, path_edges = found
        tree.update(path)
        taken.update(path_edges)
        # a strip joins whole
        for group in groups:
            if group & tree:
                tree |= group
        if any(path[0] in group for group in gates):
            contacts.add(path[0])
        waiting = [group for group in waiting if not (group & contacts if group in gates else group & tree)]

    # a pin takes the cheapest site from the tree, whose Metal2 clear of the pad
    # holds none of the net's own wire
    site_taken = None
    sites = graph.pins.get(net, [])
    if sites:
        if not tree:
            site = min(sites, key=lambda s: (sum(cost(v) for v in s.nodes), s.nodes))
            tree.update(site.nodes)
            taken.update(site.edges)
            return tree, taken, site, contacts
        distance, back = _spread(tree, links, cost, via_cost)
        best = None
        for site in sites:
            if any(v in tree for v in site.keepout):
                continue
            reach = min((distance[v], v) for v in site.nodes if v in distance) if any(v in distance for v in site.nodes) else None
            if reach is None:
                continue
            extra = sum(0.0 if v in tree else cost(v) for v in site.nodes)
            clear = sum(present * 4 * (v in busy) + history[v] for v in site.keepout)
            total = reach[0] + extra + clear
            if best is None or (total, site.nodes) < (best[0], best[1].nodes):
                best = (total, site, reach[1])
        if best is not None:
            _, site, entry = best
            node = entry
            while back[node][0] is not None:
                tree.add(node)
                taken.add(back[node][1])
                node = back[node][0]
            tree.update(site.nodes)
            taken.update(site.edges)
            site_taken = site
    taken = {number for number in taken if edges[number][0] in tree and edges[number][1] in tree}
    if template is not None:
        _widen(graph, net, tree, taken, site_taken, contacts, links, cost, template)
    return tree, taken, site_taken, contacts


def _widen(graph, net, tree, taken, site, contacts, links, cost, template, steps=4):
    """Grow each Metal1 or Metal2 piece under its least area by the cheapest node of
    its row beside it, so that the negotiation sees the metal the area rules add."""
    least = {1: template.rule["M1.d"] * 1000, 2: template.rule["M2.d"] * 1000}
    bars = set(site.nodes) if site is not None else set()
    for _ in range(steps):
        vias = {v for number in taken for v in graph.edges[number]
                if graph.edges[number][0][0] != graph.edges[number][1][0]}
        pairs = [graph.edges[number] for number in taken if graph.edges[number][0][0] == graph.edges[number][1][0]]
        small = [piece for piece in joined(tree, pairs + neighbours(graph, tree))
                 if piece_area(graph, template, net, piece, taken, vias, bars, contacts) < least[next(iter(piece))[0]]]
        if not small:
            return
        for piece in small:
            options = []
            for v in sorted(piece):
                for number, w in links.get(v, ()):
                    if w[0] == v[0] and w[2] == v[2] and w not in tree:
                        options.append((cost(w, v), w, v, number))
            if not options:
                continue
            _, w, v, number = min(options)
            tree.add(w)
            taken.add(number)


def _base(v, w):
    if v is None or v[0] != w[0]:
        return COSTS[w[0], "up"]
    return COSTS[w[0], "along" if v[2] == w[2] else "up"]


def _search(tree, targets, links, cost, via_cost):
    """Least-cost path from the tree to any target, by Dijkstra with ties broken on the node."""
    for v in sorted(tree):
        if v in targets:
            return [v], []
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
            return path, path_edges
        for edge_number, w in links[v]:
            if w in back:
                continue
            step = cost(w, v) + (via_cost(_lower(v)) if w[0] != v[0] else 0.0)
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
            step = cost(w, v) + (via_cost(_lower(v)) if w[0] != v[0] else 0.0)
            heapq.heappush(heap, (total + step, w, v, edge_number))
    return distance, back


def vias_of(graph, route):
    """Lower node of every via of every net."""
    found = {}
    for net, taken in route.edges.items():
        for number in taken:
            a, b = graph.edges[number]
            if a[0] != b[0]:
                found.setdefault(_lower(a), set()).add(net)
    return found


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
    vias = vias_of(graph, route)
    for v, owners in vias.items():
        for w in via_near[v]:
            if w in holders and holders[w] - owners:
                bad.update((v, w))
        for w in via_pairs[v]:
            if w in vias:
                bad.update((v, w))
    for net, site in route.pins.items():
        if site is None:
            continue
        for v in site.keepout:
            if v in holders:
                bad.add(v)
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
    for places in graph.gates.get(net, []):
        if not set(places) & route.contacts.get(net, set()):
            return False
    if graph.pins.get(net) and route.pins.get(net) is None:
        return False
    return True
