import time
from dataclasses import dataclass, field

import z3

from .graph import REACH, RouteError, Unroutable, build_graph, joined, neighbours, piece_area
from .maze import ITERATIONS, Maze

# the first router's figure; hg_dice_1's route spends about 4e6 of it (report/generator.md)
RESOURCE_LIMIT = 50_000_000
ROUNDS = 300
NEGOTIATIONS = 3


# clauses are built through the C interface: z3's Python layer spends most of
# a latch's model time checking the sorts of arguments that are all Boolean
def _array(items):
    array = (z3.Ast * len(items))()
    for index, item in enumerate(items):
        array[index] = item.as_ast()
    return array


def _flat(items):
    if len(items) == 1 and isinstance(items[0], (list, tuple)):
        return list(items[0])
    return list(items)


def _or(*items):
    items = _flat(items)
    if not items:
        return z3.BoolVal(False)
    if len(items) == 1:
        return items[0]
    context = items[0].ctx
    return z3.BoolRef(z3.Z3_mk_or(context.ref(), len(items), _array(items)), context)


def _and(*items):
    items = _flat(items)
    if len(items) == 1:
        return items[0]
    context = items[0].ctx
    return z3.BoolRef(z3.Z3_mk_and(context.ref(), len(items), _array(items)), context)


def _not(item):
    return z3.BoolRef(z3.Z3_mk_not(item.ctx.ref(), item.as_ast()), item.ctx)


def _implies(condition, result):
    return _or([_not(condition), result])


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
    rounds: int = 0
    metal2_nodes: dict = field(default_factory=dict)
    negotiations: int = 0
    iterations: int = 0


class RouteModel:
    """The z3 encoding of one routing graph."""

    def __init__(self, graph, cell, limit, seed):
        self.graph = graph
        self.cell = cell
        solver = self.solver = z3.SolverFor("QF_FD")
        solver.set("random_seed", seed)
        self.limit = int(limit)
        edges = graph.edges
        use = self.use = {}
        for net in graph.nets:
            for v in sorted(graph.allowed[net]):
                use[net, v] = z3.Bool(f"u_{net}_{v[0]}_{v[1]}_{v[2]}")
        take = self.take = {}
        for net in graph.nets:
            for number, (a, b) in enumerate(edges):
                if (net, a) in use and (net, b) in use and graph.fixed.get(number) in (None, net):
                    take[net, number] = z3.Bool(f"e_{net}_{number}")
                    solver.add(_implies(take[net, number], _and(use[net, a], use[net, b])))

        # one net a node
        users = {}
        for (net, v), var in use.items():
            users.setdefault(v, []).append(var)
        for v, found in users.items():
            if len(found) > 1:
                solver.add(z3.AtMost(*found, 1))

        # strips are terminals, each gate group needs a contact, each pin a site
        self.terminal = {net: set() for net in graph.nets}
        for net, groups in graph.strips.items():
            if net in graph.supplies:
                continue
            for members in groups:
                for v in members:
                    solver.add(use[net, v])
                    self.terminal[net].add(v)
        for number, net in graph.fixed.items():
            if net not in graph.supplies:
                solver.add(take[net, number])
        contact = self.contact = {}
        for net, groups in graph.gates.items():
            for places in groups:
                for v in places:
                    if (net, v) in use and v not in contact:
                        contact[v] = z3.Bool(f"c_{v[1]}_{v[2]}")
                        solver.add(_implies(contact[v], use[net, v]))
                solver.add(_or([contact[v] for v in places if v in contact]))
                self.terminal[net].update(places)
        for first, second in graph.contact_pairs:
            if first in contact and second in contact:
                solver.add(_not(_and(contact[first], contact[second])))
        self.site = {}
        pin_ends = {}
        for net, sites in graph.pins.items():
            chosen = []
            for number, site in enumerate(sites):
                var = self.site[net, number] = z3.Bool(f"p_{net}_{number}")
                chosen.append(var)
                solver.add(_implies(var, _and([use[net, v] for v in site.nodes] +
                                              [take[net, e] for e in site.edges])))
                clear = [_not(other) for v in site.keepout for other in users.get(v, [])]
                if clear:
                    solver.add(_implies(var, _and(clear)))
                for v in site.nodes:
                    pin_ends.setdefault((net, v), []).append(var)
            solver.add(_or(chosen))

        # no dead ends: a wire node joins two edges unless it ends a pin or lengthens
        # a piece along its row, as the area rules may need
        for (net, v), var in use.items():
            if v in self.terminal[net]:
                continue
            degree = [take[net, number] for number, _ in graph.incident[v] if (net, number) in take]
            allowed = [z3.AtLeast(*degree, 2)] if len(degree) >= 2 else []
            allowed += pin_ends.get((net, v), [])
            allowed += [take[net, number] for number, w in graph.incident[v]
                        if (net, number) in take and w[0] == v[0] and w[2] == v[2]]
            solver.add(_implies(var, _or(allowed) if allowed else z3.BoolVal(False)))

        # metal spaces between nets: a feature at v excludes the features of other nets at w
        for (first, v), (second, w) in graph.conflicts:
            here = self.feature(first, v)
            there = self.feature(second, w)
            if not here or not there:
                continue
            if len({net for net, _ in here} | {net for net, _ in there}) < 2:
                continue
            present = _or([literal for _, literal in there]) if len(there) > 1 else there[0][1]
            mine = dict(there)
            for net, literal in here:
                if net in mine:
                    solver.add(_or(_not(literal), _not(present), mine[net]))
                else:
                    solver.add(_or(_not(literal), _not(present)))

        # vias closer than V1.b, whatever their nets
        vias = {}
        for (net, number), var in take.items():
            a, b = edges[number]
            if a[0] != b[0]:
                vias.setdefault(a if a[0] == 1 else b, []).append(var)
        for first, second in graph.via_pairs:
            if first in vias and second in vias:
                solver.add(_not(_and(_or(vias[first]), _or(vias[second]))))

    def assume(self, first, free=()):
        """Assumptions that fix a first route: its nodes, edges and pin sites used, every
        other one unused but for the free nodes. Each assumption is named by (used, node)."""
        assumptions = []
        named = {}
        for (net, v), var in self.use.items():
            wanted = v in first.nodes.get(net, ())
            if not wanted and v in free:
                continue
            literal = var if wanted else _not(var)
            assumptions.append(literal)
            named[literal.get_id()] = (wanted, v)
        for (net, number), var in self.take.items():
            wanted = number in first.edges.get(net, ())
            a, b = self.graph.edges[number]
            if not wanted and (a in free or b in free):
                continue
            literal = var if wanted else _not(var)
            assumptions.append(literal)
            named[literal.get_id()] = (wanted, a)
        for (net, number), var in self.site.items():
            site = self.graph.pins[net][number]
            if first.pins.get(net) is site:
                assumptions.append(var)
                named[var.get_id()] = (True, site.nodes[1])
        chosen = {v for found in first.contacts.values() for v in found}
        for v, var in self.contact.items():
            literal = var if v in chosen else _not(var)
            assumptions.append(literal)
            named[literal.get_id()] = (v in chosen, v)
        return assumptions, named

    def hint(self, first):
        """Start z3's search from a first route."""
        for (net, v), var in self.use.items():
            self.solver.set_initial_value(var, z3.BoolVal(v in first.nodes.get(net, ())))
        for (net, number), var in self.take.items():
            self.solver.set_initial_value(var, z3.BoolVal(number in first.edges.get(net, ())))

    def feature(self, kind, v):
        """(net, literal) for every net that can draw this feature at v."""
        graph = self.graph
        if kind in ("base", "base2"):
            holder = graph.owner.get(v)
            if holder is not None:
                return [(holder, z3.BoolVal(True))]
            return [(net, self.use[net, v]) for net in graph.nets if (net, v) in self.use]
        if kind == "pad":
            return [(graph.pads[v], self.contact[v])] if v in self.contact else []
        if kind == "pin":
            found = []
            for (net, number), var in self.site.items():
                if v in graph.pins[net][number].nodes:
                    found.append((net, var))
            merged = {}
            for net, var in found:
                merged.setdefault(net, []).append(var)
            return [(net, _or(found_vars)) for net, found_vars in merged.items()]
        if kind in ("via", "via2"):
            number = graph.via_edge(v)
            if number is None:
                return []
            return [(net, self.take[net, number]) for net in graph.nets if (net, number) in self.take]
        raise ValueError(kind)

    def check(self, assumptions=()):
        # z3 counts resources over the solver's life and applies rlimit to each check
        remaining = self.limit - self.spent()
        if remaining <= 0:
            return z3.unknown
        self.solver.set("rlimit", remaining)
        return self.solver.check(*assumptions)

    def spent(self):
        statistics = self.solver.statistics()
        for key in statistics.keys():
            if key == "rlimit count":
                return int(statistics.get_key_value(key))
        return 0


def components(graph, net, used, taken, contacts):
    """Pieces of one net: nodes joined by taken edges, by neighbouring nodes of one
    row (which the drawing joins), by strips and by the poly of a gate group."""
    pairs = [graph.edges[number] for number in taken]
    pairs += neighbours(graph, used)
    for places in graph.gates.get(net, []):
        on = [v for v in places if v in used and v in contacts]
        pairs += [(v, on[0]) for v in on[1:]]
    return joined(used, pairs)


def chosen_contacts(model, values):
    return {v for v, var in model.contact.items() if values(var)}


def chosen_sites(model, values, net):
    return [model.graph.pins[net][number] for (owner, number), var in model.site.items()
            if owner == net and values(var)]


def terminal_pieces(graph, net, pieces, sites, contacts):
    """The pieces that hold a strip, a gate contact or a pin of the net."""
    strip_nodes = {v for members in graph.strips.get(net, []) for v in members}
    gate_nodes = {v for places in graph.gates.get(net, []) for v in places if v in contacts}
    pin_nodes = {v for site in sites for v in site.nodes}
    return [piece for piece in pieces if piece & (strip_nodes | gate_nodes | pin_nodes)]


def net_state(model, values, net):
    used = {v for (owner_net, v), var in model.use.items() if owner_net == net and values(var)}
    taken = {number for (owner_net, number), var in model.take.items() if owner_net == net and values(var)}
    return used, taken


def connectivity_cuts(model, values):
    """Clauses that every connected route satisfies and the present answer breaks.

    Pieces with no terminal are left out here: the answer is read back without them."""
    graph = model.graph
    cuts = []
    for net in graph.nets:
        used, taken = net_state(model, values, net)
        sites = chosen_sites(model, values, net)
        contacts = chosen_contacts(model, values)
        pieces = terminal_pieces(graph, net, components(graph, net, used, taken, contacts), sites, contacts)
        if len(pieces) <= 1:
            continue
        strips = graph.strips.get(net, [])
        groups = graph.gates.get(net, [])
        for piece in pieces:
            boundary = []
            for v in piece:
                for number, w in graph.incident[v]:
                    if w in piece:
                        continue
                    if (net, number) in model.take:
                        boundary.append(model.take[net, number])
                for w in ((v[0], v[1] + 1, v[2]), (v[0], v[1] - 1, v[2])):
                    if w not in piece and (net, w) in model.use:
                        boundary.append(model.use[net, w])
            for places in groups:
                if any(v in piece and v in contacts for v in places):
                    boundary += [model.contact[w] for w in places if w not in piece and w in model.contact]

            # a terminal that this piece must reach
            inside = []
            outside = [members for members in strips if not any(v in piece for v in members)]
            if not outside:
                missing = [places for places in groups if not any(v in piece and v in contacts for v in places)]
                pin_sites = [number for (owner, number) in model.site if owner == net]
                reached = any(values(model.site[net, number]) and set(graph.pins[net][number].nodes) <= piece
                              for number in pin_sites)
                if missing:
                    inside = [model.contact[v] for v in missing[0] if v in piece and v in model.contact]
                elif pin_sites and not reached:
                    inside = [model.site[net, number] for number in pin_sites
                              if set(graph.pins[net][number].nodes) <= piece]
                else:
                    continue
            anchored = any(v in members for members in strips for v in piece)
            if anchored:
                cuts.append(_or(boundary + inside) if boundary + inside else z3.BoolVal(False))
            else:
                for v in piece:
                    cuts.append(_or([_not(model.use[net, v])] + boundary + inside))
    return cuts


def kept(model, values):
    """values() that drops every piece with no terminal, which no net needs."""
    graph = model.graph
    dropped = set()
    for net in graph.nets:
        used, taken = net_state(model, values, net)
        contacts = chosen_contacts(model, values)
        pieces = components(graph, net, used, taken, contacts)
        wanted = terminal_pieces(graph, net, pieces, chosen_sites(model, values, net), contacts)
        for piece in pieces:
            if piece not in wanted:
                dropped.update(model.use[net, v] for v in piece)
                for number in taken:
                    if graph.edges[number][0] in piece:
                        dropped.add(model.take[net, number])
    dropped_ids = {var.get_id() for var in dropped}

    def filtered(var):
        if var.get_id() in dropped_ids:
            return False
        return values(var)
    return filtered


def area_cuts(model, values, template, with_pieces=False):
    """Clauses against Metal1 and Metal2 pieces under the least area, M1.d and M2.d."""
    graph = model.graph
    least = {1: template.rule["M1.d"] * 1000, 2: template.rule["M2.d"] * 1000}
    cuts = []
    small = []
    holders = {}
    for (net, v), var in model.use.items():
        if values(var):
            holders[v] = net
    for v, net in graph.owner.items():
        if net not in graph.supplies:
            holders[v] = net
    contacts = chosen_contacts(model, values)
    for net in graph.nets:
        mine = {v for v, holder in holders.items() if holder == net}
        bars = {v for site in chosen_sites(model, values, net) for v in site.nodes}
        taken = {number for number, _ in _taken(model, values, net)}
        vias = {v for number in taken for v in graph.edges[number] if graph.edges[number][0][0] != graph.edges[number][1][0]}
        # pieces of one layer: neighbouring nodes of one row are drawn joined
        for piece in joined(mine, neighbours(graph, mine) +
                            [graph.edges[number] for number in taken if graph.edges[number][0][0] == graph.edges[number][1][0]]):
            layer = next(iter(piece))[0]
            if piece_area(graph, template, net, piece, taken, vias, bars, contacts) >= least[layer]:
                continue
            escape = []
            for v in piece:
                for number, w in graph.incident[v]:
                    if w in piece:
                        continue
                    if (net, number) in model.take and not values(model.take[net, number]):
                        escape.append(model.take[net, number])
                    if w[0] == layer and (net, w) in model.use:
                        escape.append(model.use[net, w])
            condition = [_not(model.use[net, v]) for v in piece if (net, v) in model.use]
            cuts.append(_or(condition + escape) if condition + escape else z3.BoolVal(False))
            small.append(piece)
    return (cuts, small) if with_pieces else cuts


def grow(maze, template):
    """Give every Metal1 and Metal2 piece of the maze's proposal its least area, M1.d
    or M2.d, by adding free nodes of its row beside it. Returns the nodes of pieces
    that found no room, for the maze to route elsewhere."""
    graph, proposal = maze.graph, maze.result
    least = {1: template.rule["M1.d"] * 1000, 2: template.rule["M2.d"] * 1000}
    stuck = set()
    for net in graph.nets:
        for _ in range(8):
            held = maze.holders()
            nodes = proposal.nodes.get(net, set())
            taken = proposal.edges.get(net, set())
            vias = {v for number in taken for v in graph.edges[number]
                    if graph.edges[number][0][0] != graph.edges[number][1][0]}
            site = proposal.pins.get(net)
            bars = set(site.nodes) if site is not None else set()
            pairs = [graph.edges[number] for number in taken if graph.edges[number][0][0] == graph.edges[number][1][0]]
            pieces = joined(nodes, pairs + neighbours(graph, nodes))
            contacts = proposal.contacts.get(net, set())
            small = [piece for piece in pieces
                     if piece_area(graph, template, net, piece, taken, vias, bars, contacts) < least[next(iter(piece))[0]]]
            if not small:
                break
            piece = small[0]
            options = []
            for v in sorted(piece):
                for w in ((v[0], v[1] - 1, v[2]), (v[0], v[1] + 1, v[2])):
                    if w in piece or w not in graph.allowed[net] or held.get(w, set()) - {net}:
                        continue
                    if any(held.get(u, set()) - {net} for u in maze.near[w]):
                        continue
                    options.append((v, w))
            if not options:
                stuck |= piece
                break
            v, w = options[0]
            nodes.add(w)
            taken.add(next(number for number, other in graph.incident[v] if other == w))
    return stuck


def _taken(model, values, net):
    return [(number, var) for (owner, number), var in model.take.items() if owner == net and values(var)]


def route(grid, cell, template, limit=RESOURCE_LIMIT, seed=0, rounds=ROUNDS, reach=REACH,
          negotiations=NEGOTIATIONS, iterations=None):
    """A route in which z3 finds every rule of the cell satisfied.

    The maze proposes a route for every net and z3 checks it under assumptions:
    the proposal's nodes, edges and pin sites are used and all others are not,
    except near a piece that an area rule wants larger, where z3 may add metal. A
    core that names the proposal goes back to the maze as history. When no
    proposal holds within the fixed count, the placement is refused."""
    started = time.process_time()
    graph = build_graph(grid, cell, template, reach)
    model = RouteModel(graph, cell, limit, seed)
    maze = Maze(graph, iterations or ITERATIONS, template)
    rounds_used = 0
    # area cuts stay in the solver, so the nodes freed for them stay free for later proposals
    free = set()
    for negotiation in range(negotiations):
        proposal = maze.run()
        if not proposal.legal:
            # only z3's objections start another negotiation
            raise Unroutable(f"{cell.name}: the maze left {len(proposal.overused)} nodes overused after "
                             f"{proposal.iterations} rounds")
        stuck = grow(maze, template)
        if stuck:
            maze.refuse(stuck)
            continue
        model.hint(proposal)
        while True:
            rounds_used += 1
            if rounds_used > rounds:
                raise RouteError(f"{cell.name}: the route was still open after {rounds} rounds")
            assumptions, named = model.assume(proposal, free)
            answer = model.check(assumptions)
            if answer == z3.unknown:
                raise RouteError(f"{cell.name}: z3 gave up ({model.solver.reason_unknown()}) "
                                 f"within a resource limit of {limit}")
            if answer == z3.unsat:
                core = [named[literal.get_id()] for literal in model.solver.unsat_core()]
                if not core:
                    raise Unroutable(f"{cell.name}: this placement has no route")
                barred = {v for used, v in core if not used}
                if barred - free and all(not used for used, _ in core):
                    free |= barred
                    continue
                maze.refuse({v for _, v in core})
                break
            found = model.solver.model()

            def values(var, found=found):
                return z3.is_true(found.eval(var, model_completion=True))

            cuts = connectivity_cuts(model, values)
            if not cuts:
                values = kept(model, values)
                cuts, small = area_cuts(model, values, template, with_pieces=True)
                for piece in small:
                    free |= {w for v in piece for _, w in graph.incident[v]} | piece
                    free |= {w for v in piece for w in ((v[0], v[1] - 1, v[2]), (v[0], v[1] + 1, v[2]))
                             if w in graph.incident}
            if not cuts:
                result = read_route(model, values)
                result.seconds = time.process_time() - started
                result.rlimit = model.spent()
                result.rounds = rounds_used
                result.negotiations = negotiation + 1
                result.iterations = proposal.iterations
                return result
            model.solver.add(*cuts)
    raise Unroutable(f"{cell.name}: no proposal held within {negotiations} rounds of "
                     f"{maze.iterations_per_run} maze iterations")


def read_route(model, values):
    graph = model.graph
    edges = graph.edges
    used = {v: net for (net, v), var in model.use.items() if values(var)}
    taken = {edges[number]: net for (net, number), var in model.take.items() if values(var)}
    nodes = {(c, t): net for (layer, c, t), net in used.items() if layer == 1}
    for (layer, c, t), net in graph.owner.items():
        nodes[(c, t)] = net
    route_edges = {((a[1], a[2]), (b[1], b[2])): net for (a, b), net in taken.items() if a[0] == b[0] == 1}
    metal2 = {((a[1], a[2]), (b[1], b[2])): net for (a, b), net in taken.items() if a[0] == b[0] == 2}
    vias = sorted((a[1], a[2]) for (a, b), net in taken.items() if a[0] != b[0])
    contacts = sorted((v[1], v[2]) for v in chosen_contacts(model, values))
    pins = {}
    for net in graph.pins:
        for site in chosen_sites(model, values, net):
            pins[net] = ((site.nodes[0][1], site.nodes[0][2]), (site.nodes[-1][1], site.nodes[-1][2]))
            break
    upper = {(c, t): net for (layer, c, t), net in used.items() if layer == 2}
    return Route(nodes, route_edges, contacts, pins, metal2, vias, 0.0, 0, [], metal2_nodes=upper)
