import math
import random
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

SEED = 7
# the project's least distance between the diffusions of a sensitive pair, nm
D_MIN = 2000
WIDTH_TIME = 30.0
SPACING_TIME = 10.0
WIRING_TIME = 10.0
HINT_ORDERS = 400
ALIGN_WEIGHT = 3
CROWD_WEIGHT = 2


class PlaceError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: int
    l: int
    parent: str
    span: int = 1

    def net_at(self, side, flipped):
        """Net on the left or right diffusion of the device."""
        if side == "left":
            return self.drain if flipped else self.source
        return self.source if flipped else self.drain


@dataclass
class Slot:
    """One gate column: a PMOS, an NMOS or both on one poly line."""
    x: int
    l: int
    p: str = None
    n: str = None

    def device(self, kind):
        return self.p if kind == "p" else self.n


@dataclass
class Placement:
    cell: str
    devices: dict
    starts: dict
    flips: dict
    steps: int
    sites: int
    bound: int
    status: str
    slots: list = field(default_factory=list)
    pairs: dict = field(default_factory=dict)
    seconds: float = 0.0
    deterministic: float = 0.0
    attempt: int = 1
    hint_sites: int = 0
    column_bound: int = 0
    capacity: int = None
    crossing: list = field(default_factory=list)

    @property
    def gap(self):
        return self.sites - self.bound

    def shared(self, kind):
        """Neighbouring devices of one row that share a diffusion contact."""
        row = sorted((self.starts[d.name], d) for d in self.devices.values() if d.kind == kind)
        return [first[0] + first[1].span == second[0] for first, second in zip(row, row[1:])]


def fingers(cell, template):
    """Split devices wider than their row into equal parallel fingers."""
    devices = []
    for transistor in cell.transistors:
        limit = template.pmos_max_w if transistor.kind == "p" else template.nmos_max_w
        width = transistor.w_nm
        if width < template.min_w:
            raise PlaceError(f"{cell.name}: {transistor.name} is {width} nm wide, "
                             f"under the {template.min_w} nm that one contact needs")
        count = math.ceil(width / limit)
        part = width // count
        if part * count != width or part % 5:
            count_ok = [n for n in range(count, count + 8) if width % n == 0 and (width // n) % 5 == 0]
            if not count_ok:
                raise PlaceError(f"{cell.name}: {transistor.name} ({width} nm) cannot be split into fingers on the 5 nm grid")
            count = count_ok[0]
            part = width // count
        for index in range(count):
            name = transistor.name if count == 1 else f"{transistor.name}_f{index}"
            devices.append(Device(name, transistor.kind, transistor.drain, transistor.gate,
                                  transistor.source, part, transistor.l_nm, transistor.name,
                                  template.half_span(transistor.l_nm)))
    return devices


def row_bound(devices):
    """Least last contact step (in slots) that the devices of the fuller row allow."""
    return max(sum(d.span for d in devices if d.kind == kind) for kind in ("p", "n"))


def row_top(device, template):
    return template.row_extent(device.kind, device.w)


def poly_space(first, second, template):
    """Least slot distance between gate lines of different rows that cannot share one line."""
    return math.ceil((first.l / 2 + second.l / 2 + template.rule["Gat.b"]) / (2 * template.lattice))


def share_poly(first, second):
    return first.gate == second.gate and first.l == second.l


class Geometry:
    """Diffusion pieces of a device as linear functions of its start slot and flip."""

    def __init__(self, template):
        self.template = template
        self.u = template.lattice

    def length(self, device):
        return device.span * self.u - device.l // 2 + self.template.contact_reach

    def piece_low(self, device, start, side):
        template = self.template
        if side == "left":
            return template.origin + 2 * self.u * start - template.contact_reach
        return template.origin + (2 * start + device.span) * self.u + device.l // 2

    def terms(self, device, terminal):
        """(constant, slope on start, slope on flip) of a piece's low edge."""
        left = self.piece_low(device, 0, "left")
        right = self.piece_low(device, 0, "right")
        if terminal == "drain":
            return right, 2 * self.u, left - right
        return left, 2 * self.u, right - left

    def vertical_gap(self, first, second):
        low_a, top_a = row_top(first, self.template)
        low_b, top_b = row_top(second, self.template)
        return max(0, low_b - top_a, low_a - top_b)


def terminals(devices, net):
    found = []
    for index, device in enumerate(devices):
        if device.drain == net:
            found.append((index, "drain"))
        if device.source == net:
            found.append((index, "source"))
    return found


def pair_terms(devices, pairs, d_min, geometry):
    """Every piece pair of every sensitive pair, with the x distance it needs."""
    terms = []
    for first, second in pairs:
        found_a, found_b = terminals(devices, first), terminals(devices, second)
        if not found_a or not found_b:
            raise PlaceError(f"pair {first}-{second} has a node with no diffusion")
        for a, side_a in found_a:
            for b, side_b in found_b:
                gap_y = geometry.vertical_gap(devices[a], devices[b])
                if a == b:
                    terms.append((a, side_a, b, side_b, gap_y, None))
                    continue
                if gap_y >= d_min:
                    continue
                need = d_min if gap_y == 0 else math.ceil(math.sqrt(d_min ** 2 - gap_y ** 2))
                terms.append((a, side_a, b, side_b, gap_y, need))
    return terms


class Model:
    def __init__(self, devices, template, pairs=(), d_min=0, cuts=(), limit_steps=None, supplies=(), capacity=None,
                 bound_steps=0, rails=None):
        self.devices = devices
        self.template = template
        geometry = self.geometry = Geometry(template)
        model = self.model = cp_model.CpModel()
        count = len(devices)
        rows = self.rows = {kind: [i for i, d in enumerate(devices) if d.kind == kind] for kind in ("p", "n")}
        span = limit_steps or sum(d.span + 1 for d in devices)
        self.bound_steps = max(row_bound(devices), bound_steps)
        if span < self.bound_steps:
            raise PlaceError("the slot limit is under the row bound")

        # start slot and flip of each device
        start = self.start = [model.NewIntVar(0, span - d.span, f"a_{d.name}") for d in devices]
        flip = self.flip = [model.NewBoolVar(f"f_{d.name}") for d in devices]
        end = self.end = model.NewIntVar(self.bound_steps, span, "end")
        for i, d in enumerate(devices):
            model.Add(end >= start[i] + d.span)
        for kind, members in rows.items():
            model.AddNoOverlap([model.NewFixedSizeIntervalVar(start[i], devices[i].span, f"i_{devices[i].name}")
                                for i in members])

        self.sites_low = template.sites_for(2 * self.bound_steps)
        sites = self.sites = model.NewIntVar(self.sites_low, template.sites_for(2 * span), "sites")
        model.Add(sites * template.site >= template.width_of(0) + 2 * template.lattice * end)

        # touching devices of a row share their contact, so the facing nets must agree
        self.touch = {}
        for kind, members in rows.items():
            for i in members:
                for j in members:
                    if i == j:
                        continue
                    d, e = devices[i], devices[j]
                    allowed = [(fd, fe) for fd in (False, True) for fe in (False, True)
                               if d.net_at("right", fd) == e.net_at("left", fe)]
                    if not allowed:
                        model.Add(start[j] != start[i] + d.span)
                        continue
                    touch = self.touch[i, j] = model.NewBoolVar(f"t_{d.name}_{e.name}")
                    model.Add(start[j] == start[i] + d.span).OnlyEnforceIf(touch)
                    model.Add(start[j] != start[i] + d.span).OnlyEnforceIf(touch.Not())
                    for fd in (False, True):
                        for fe in (False, True):
                            if (fd, fe) not in allowed:
                                model.AddBoolOr([touch.Not(), flip[i] if not fd else flip[i].Not(),
                                                 flip[j] if not fe else flip[j].Not()])

        # gate lines of the two rows: one line for one gate net, or a split column of
        # two narrow devices whose lines end in the band, each at its own contact
        self.cross = {}
        self.same = {}
        self.split = {}
        narrow = self.narrow = {i: splittable(d, template) for i, d in enumerate(devices)}
        for i in rows["p"]:
            for j in rows["n"]:
                p, n = devices[i], devices[j]
                gate_p = start[i] + (p.span - 1) // 2
                gate_n = start[j] + (n.span - 1) // 2
                space = poly_space(p, n, template)
                if space == 1:
                    if share_poly(p, n):
                        continue
                    if narrow[i] and narrow[j] and p.l == n.l:
                        split = self.split[i, j] = model.NewBoolVar(f"x_{p.name}_{n.name}")
                        model.Add(gate_p == gate_n).OnlyEnforceIf(split)
                        model.Add(gate_p != gate_n).OnlyEnforceIf(split.Not())
                    else:
                        model.Add(gate_p != gate_n)
                    continue
                order = self.cross[i, j] = model.NewBoolVar(f"c_{p.name}_{n.name}")
                apart = [order]
                if share_poly(p, n):
                    same = self.same[i, j] = model.NewBoolVar(f"s_{p.name}_{n.name}")
                    model.Add(gate_p == gate_n).OnlyEnforceIf(same)
                    apart = [order, same.Not()]
                    model.Add(gate_p - gate_n >= space).OnlyEnforceIf([order.Not(), same.Not()])
                else:
                    model.Add(gate_p - gate_n >= space).OnlyEnforceIf(order.Not())
                model.Add(gate_n - gate_p >= space).OnlyEnforceIf(apart)

        # a device beside a split column shares its contact only when narrow itself, since
        # its diffusion reaches the split contacts there
        for (i, j), split in self.split.items():
            for member in (i, j):
                for (a, b), touch in self.touch.items():
                    other = b if a == member else a if b == member else None
                    if other is not None and not narrow[other]:
                        model.AddBoolOr([touch.Not(), split.Not()])

        # sensitive pairs: every diffusion piece of one node d_min from every piece of the other
        self.spacing = None
        self.order = {}
        terms = self.terms = pair_terms(devices, pairs, d_min, geometry)
        if terms:
            least = self.spacing = model.NewIntVar(0, template.width_of(2 * span), "least")
            for number, (a, side_a, b, side_b, gap_y, need) in enumerate(terms):
                if need is None:
                    # both nodes on one device: the gate length apart
                    if devices[a].l < d_min:
                        model.AddBoolOr([])
                    model.Add(least <= devices[a].l)
                    continue
                low_a = self.low(a, side_a)
                low_b = self.low(b, side_b)
                high_a = low_a + geometry.length(devices[a])
                high_b = low_b + geometry.length(devices[b])
                order = self.order[number] = model.NewBoolVar(f"o{number}")
                model.Add(low_b - high_a >= need).OnlyEnforceIf(order)
                model.Add(low_a - high_b >= need).OnlyEnforceIf(order.Not())
                if gap_y == 0:
                    model.Add(least <= low_b - high_a).OnlyEnforceIf(order)
                    model.Add(least <= low_a - high_b).OnlyEnforceIf(order.Not())
                else:
                    # a tangent of the distance, exact where the x gap is at its least
                    model.Add(least * d_min <= need * (low_b - high_a) + gap_y * gap_y).OnlyEnforceIf(order)
                    model.Add(least * d_min <= need * (low_a - high_b) + gap_y * gap_y).OnlyEnforceIf(order.Not())

        # devices of both rows on one gate line need one gate contact between them
        self.aligned = []
        for i in rows["p"]:
            for j in rows["n"]:
                if share_poly(devices[i], devices[j]) and (i, j) not in self.cross:
                    together = model.NewBoolVar(f"g_{devices[i].name}_{devices[j].name}")
                    model.Add(start[i] == start[j]).OnlyEnforceIf(together)
                    self.aligned.append(together)
        for (i, j), same in self.same.items():
            self.aligned.append(same)

        # a supply terminal in the other row stands over a terminal on that supply's rail, so that
        # the wire that ties it there crosses no cut
        for kind, rail in (rails or {}).items():
            anchors = [(i, terminal) for i in rows[kind] for terminal in ("drain", "source")
                       if getattr(devices[i], terminal) == rail]
            for i in rows["n" if kind == "p" else "p"]:
                for terminal in ("drain", "source"):
                    if getattr(devices[i], terminal) != rail:
                        continue
                    if not anchors:
                        raise PlaceError(f"{devices[i].name} has its {terminal} on {rail}, and no device on the "
                                         f"{rail} rail can take it")
                    below = []
                    for j, other in anchors:
                        over = model.NewBoolVar(f"v_{devices[i].name}_{terminal}_{devices[j].name}_{other}")
                        model.Add(self.contact(i, terminal) == self.contact(j, other)).OnlyEnforceIf(over)
                        below.append(over)
                    model.AddBoolOr(below)

        # lattice columns spanned by every signal net, from its terminals: the gate line
        # and the contact on each side of a device, as its flip puts them
        spread = []
        self.net_ends = {}
        for net in sorted({n for d in devices for n in (d.drain, d.gate, d.source)} - set(supplies)):
            columns = []
            for i, d in enumerate(devices):
                if d.gate == net:
                    columns.append(2 * start[i] + d.span)
                for terminal in ("drain", "source"):
                    if getattr(d, terminal) != net:
                        continue
                    if d.drain == d.source:
                        columns.append(2 * start[i])
                        continue
                    columns.append(self.contact(i, terminal))
            if len(columns) < 2:
                continue
            low = model.NewIntVar(0, 2 * span, f"l_{net}")
            high = model.NewIntVar(0, 2 * span, f"r_{net}")
            model.AddMinEquality(low, columns)
            model.AddMaxEquality(high, columns)
            spread.append(high - low)
            self.net_ends[net] = (low, high)
        self.wirelength = sum(spread) if spread else 0
        self.span = span

        # routing capacity: the nets across any cut between two lattice columns fit the rows there
        self.capacity = capacity
        if capacity is not None and self.net_ends:
            intervals = []
            for net, (low, high) in self.net_ends.items():
                size = model.NewIntVar(0, 2 * span, f"s_{net}")
                intervals.append(model.NewIntervalVar(low, size, high, f"w_{net}"))
            model.AddCumulative(intervals, [1] * len(intervals), capacity)

        # placements already rejected by the router
        for cut in cuts:
            literals = []
            for i, d in enumerate(devices):
                same = model.NewBoolVar("")
                model.Add(start[i] == cut["start"][d.name]).OnlyEnforceIf(same)
                model.Add(start[i] != cut["start"][d.name]).OnlyEnforceIf(same.Not())
                literals.append(same.Not())
                literals.append(flip[i] if not cut["flip"][d.name] else flip[i].Not())
            model.AddBoolOr(literals)

    def contact(self, index, terminal):
        """Lattice column of a device's drain or source contact, the drain on the right unless flipped."""
        device = self.devices[index]
        right = 2 * device.span if terminal == "drain" else 0
        left = 2 * device.span - right
        return 2 * self.start[index] + right + (left - right) * self.flip[index]

    def crowding(self):
        """Gate lines of different nets in neighbouring slots, which crowd the gate contacts."""
        model, devices = self.model, self.devices
        found = []
        for i in range(len(devices)):
            for j in range(i + 1, len(devices)):
                if devices[i].gate == devices[j].gate:
                    continue
                gate_i = self.start[i] + (devices[i].span - 1) // 2
                gate_j = self.start[j] + (devices[j].span - 1) // 2
                apart = model.NewIntVar(0, 2 * len(devices) + 8, "")
                model.AddAbsEquality(apart, gate_i - gate_j)
                near = model.NewBoolVar("")
                model.Add(apart == 1).OnlyEnforceIf(near)
                model.Add(apart != 1).OnlyEnforceIf(near.Not())
                found.append(near)
        return sum(found)

    def low(self, index, terminal):
        constant, per_start, per_flip = self.geometry.terms(self.devices[index], terminal)
        return constant + per_start * self.start[index] + per_flip * self.flip[index]

    def hint(self, starts, flips):
        """Give CP-SAT a whole assignment, derived literals included."""
        model, devices = self.model, self.devices
        model.ClearHints()
        for i, d in enumerate(devices):
            model.AddHint(self.start[i], starts[d.name])
            model.AddHint(self.flip[i], flips[d.name])
        for (i, j), touch in self.touch.items():
            model.AddHint(touch, starts[devices[j].name] == starts[devices[i].name] + devices[i].span)
        for (i, j), order in self.cross.items():
            gate_p = starts[devices[i].name] + (devices[i].span - 1) // 2
            gate_n = starts[devices[j].name] + (devices[j].span - 1) // 2
            model.AddHint(order, gate_n > gate_p)
            if (i, j) in self.same:
                model.AddHint(self.same[i, j], gate_n == gate_p)
        for number, order in self.order.items():
            a, side_a, b, side_b, _, _ = self.terms[number]
            low_a = self.geometry.piece_low(devices[a], starts[devices[a].name], _side(side_a, flips[devices[a].name]))
            low_b = self.geometry.piece_low(devices[b], starts[devices[b].name], _side(side_b, flips[devices[b].name]))
            model.AddHint(order, low_b > low_a)

    def values(self, solver):
        starts = {d.name: solver.Value(self.start[i]) for i, d in enumerate(self.devices)}
        flips = {d.name: bool(solver.Value(self.flip[i])) for i, d in enumerate(self.devices)}
        return starts, flips


def _side(terminal, flipped):
    if terminal == "drain":
        return "left" if flipped else "right"
    return "right" if flipped else "left"


def _solver(seed, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    return solver


def place(cell, template, d_min=D_MIN, limit=None, seed=SEED, cuts=(), pairs=None, times=None, wider=0, capacity=None):
    devices = fingers(cell, template)
    pairs = cell.pairs if pairs is None else pairs
    d_min = int(round(d_min))
    supplies = {cell.power, cell.ground}
    width_time, spacing_time, wiring_time = times or (WIDTH_TIME, SPACING_TIME, WIRING_TIME)
    if limit is not None:
        width_time = spacing_time = wiring_time = limit
    started = time.process_time()
    try:
        terms = pair_terms(devices, pairs, d_min, Geometry(template))
    except PlaceError as error:
        raise PlaceError(f"{cell.name}: {error}") from None
    columns = column_bound(devices, template, terms)

    # constructed first placement, handed to CP-SAT as a hint
    hint = construct(devices, template, terms, seed, cuts, capacity=capacity, supplies=supplies)
    limit_steps = hint[2] if hint else None

    def model():
        return Model(devices, template, pairs, d_min, cuts, limit_steps, supplies, capacity, columns,
                     rails={"p": cell.power, "n": cell.ground})

    first = model()
    if hint:
        first.hint(hint[0], hint[1])
    first.model.Minimize(first.sites)
    solver = _solver(seed, width_time)
    status = solver.Solve(first.model)
    deterministic = solver.deterministic_time
    if status == cp_model.INFEASIBLE:
        raise PlaceError(f"{cell.name}: the placement model is infeasible")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlaceError(f"{cell.name}: no placement found within {width_time} deterministic seconds")
    sites = solver.Value(first.sites)
    bound = max(first.sites_low, math.ceil(solver.BestObjectiveBound() - 1e-6))
    optimal = status == cp_model.OPTIMAL
    chosen = first.values(solver)
    least = solver.Value(first.spacing) if first.spacing is not None else None

    # a wider cell, after a route was refused, gives the later solves room
    if wider:
        sites += wider
        limit_steps = max(limit_steps or 0, (sites * template.site - template.width_of(0)) // (2 * template.lattice))

    # widest least pair spacing at that width
    if first.spacing is not None:
        second = model()
        second.model.Add(second.sites <= sites)
        second.hint(*chosen)
        second.model.Maximize(second.spacing)
        solver_two = _solver(seed, spacing_time)
        status_two = solver_two.Solve(second.model)
        deterministic += solver_two.deterministic_time
        if status_two in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            chosen = second.values(solver_two)
            least = solver_two.Value(second.spacing)

    # shortest wiring at that width and spacing
    third = model()
    third.model.Add(third.sites <= sites)
    if least is not None:
        third.model.Add(third.spacing >= least)
    third.hint(*chosen)
    third.model.Minimize(third.wirelength - ALIGN_WEIGHT * sum(third.aligned) + CROWD_WEIGHT * third.crowding())
    solver_three = _solver(seed, wiring_time)
    status_three = solver_three.Solve(third.model)
    deterministic += solver_three.deterministic_time
    if status_three in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        chosen = third.values(solver_three)

    result = make_placement(cell.name, devices, template, *chosen)
    result.sites = sites
    result.bound = bound
    result.column_bound = template.sites_for(2 * columns)
    result.status = "optimal" if optimal else "feasible"
    result.seconds = time.process_time() - started
    result.deterministic = deterministic
    result.hint_sites = template.sites_for(2 * hint[2]) if hint else 0
    result.pairs = {f"{a}_{b}": spacing(result, a, b, template) for a, b in pairs}
    result.capacity = capacity
    result.crossing = crossing(result, supplies)
    return result


def splittable(device, template):
    """A device narrow enough to share its gate column with a line of another net:
    its contact fits on the routing row next to the middle one, on its own side."""
    rule = template.rule
    rows = template.metal1_ys
    middle = (len(rows) - 1) // 2
    clear = max(rule["Cnt.e"] + rule["Cnt.a"] // 2, rule["Gat.d"] + template.poly_pad // 2)
    low, high = row_top(device, template)
    if device.kind == "n":
        return middle >= 1 and high + clear <= rows[middle - 1]
    return middle + 1 < len(rows) and low - clear >= rows[middle + 1]


def column_bound(devices, template, terms, split=True):
    """Least slots that the gate columns need: a PMOS and an NMOS share a column when
    their gates are one net, or both are narrow enough to split it, and no sensitive
    pair runs between their diffusions. The most slots that sharing saves is a
    weighted matching, which a small CP-SAT model finds exactly."""
    apart = {(a, b) for a, _, b, _, gap_y, need in terms if need is not None}
    apart |= {(b, a) for a, b in apart}
    model = cp_model.CpModel()
    chosen = {}
    for i, p in enumerate(devices):
        if p.kind != "p":
            continue
        for j, n in enumerate(devices):
            if n.kind != "n" or p.span != n.span or (i, j) in apart:
                continue
            if share_poly(p, n) or (split and p.l == n.l and splittable(p, template) and splittable(n, template)):
                chosen[i, j] = model.NewBoolVar(f"m_{i}_{j}")
    for index in range(len(devices)):
        model.AddAtMostOne([var for key, var in chosen.items() if index in key])
    model.Maximize(sum(devices[i].span * var for (i, _), var in chosen.items()))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    if solver.Solve(model) != cp_model.OPTIMAL:
        raise PlaceError("the column bound was not proven")
    return sum(d.span for d in devices) - round(solver.ObjectiveValue())


def crossing(placement, supplies=()):
    """Signal nets across every cut between lattice columns, from their terminal columns."""
    ends = {}
    for device in placement.devices.values():
        start = placement.starts[device.name]
        flipped = placement.flips[device.name]
        spots = ((device.gate, 2 * start + device.span), (device.net_at("left", flipped), 2 * start),
                 (device.net_at("right", flipped), 2 * start + 2 * device.span))
        for net, column in spots:
            if net in supplies:
                continue
            ends.setdefault(net, []).append(column)
    spans = [(min(found), max(found)) for found in ends.values() if len(found) > 1 and min(found) < max(found)]
    return [sum(1 for low, high in spans if low <= cut < high) for cut in range(placement.steps)]


def peak(counts):
    """Cut with the most crossing nets, the first of equals."""
    if not counts:
        raise PlaceError("no cut to count")
    most = max(counts)
    return counts.index(most), most


def make_placement(name, devices, template, starts, flips):
    steps = max(starts[d.name] + d.span for d in devices)
    columns = {}
    for d in devices:
        gate = 2 * starts[d.name] + d.span
        slot = columns.setdefault(gate, Slot(template.column_x(gate), d.l))
        if slot.device(d.kind) is not None:
            raise PlaceError(f"{name}: two devices at one gate column")
        setattr(slot, d.kind, d.name)
    slots = [columns[gate] for gate in sorted(columns)]
    return Placement(name, {d.name: d for d in devices}, dict(starts), dict(flips), 2 * steps,
                     template.sites_for(2 * steps), 0, "", slots)


def construct(devices, template, terms, seed, cuts=(), orders=HINT_ORDERS, capacity=None, supplies=()):
    """A legal placement by greedy packing of gate columns, best of a fixed number of
    orders, in which the fingers of one transistor stay side by side."""
    geometry = Geometry(template)
    units = _units(devices, _columns(devices, terms))
    random_order = random.Random(seed)
    rejected = {_key(cut["start"], cut["flip"]) for cut in cuts}
    names = {d.name: d for d in devices}
    pairs = sorted({(devices[a].drain if side_a == "drain" else devices[a].source,
                     devices[b].drain if side_b == "drain" else devices[b].source)
                    for a, side_a, b, side_b, _, _ in terms})
    best = best_rank = None
    for attempt in range(orders):
        order = list(range(len(units)))
        if attempt:
            random_order.shuffle(order)
        packed = _pack(devices, template, geometry, terms, [column for i in order for column in units[i]])
        if packed is None or _key(*packed[:2]) in rejected:
            continue
        placement = make_placement("hint", names.values(), template, *packed[:2])
        over = max(0, max(crossing(placement, supplies), default=0) - capacity) if capacity is not None else 0
        if best is not None and (over, packed[2]) > best_rank[:2]:
            continue
        least = least_spacing(placement, pairs, template)
        candidate = (over,) + rank(packed[2], least)
        if best is None or candidate < best_rank:
            best, best_rank = packed, candidate
    return best


def _units(devices, columns):
    """Columns joined into units wherever they hold fingers of one transistor."""
    root = list(range(len(columns)))

    def find(index):
        while root[index] != index:
            index = root[index]
        return index

    first = {}
    for number, column in enumerate(columns):
        for index in column:
            parent = devices[index].parent
            if parent in first:
                root[find(number)] = find(first[parent])
            else:
                first[parent] = number
    units = {}
    for number in range(len(columns)):
        units.setdefault(find(number), []).append(columns[number])
    return [units[key] for key in sorted(units)]


def rank(width, least):
    """Order of preference between placements: narrower first, then wider least pair spacing."""
    return (width, -least if least is not None else 0)


def least_spacing(placement, pairs, template):
    if not pairs:
        return None
    pieces = diffusions(placement, template)
    by_net = {}
    for net, _, *box in pieces:
        by_net.setdefault(net, []).append(box)
    return min(box_distance(p, q) for a, b in pairs for p in by_net[a] for q in by_net[b])


def _key(starts, flips):
    return tuple(sorted(starts.items())), tuple(sorted(flips.items()))


def _columns(devices, terms):
    """Devices grouped into gate columns: a PMOS and an NMOS on one gate net share one
    unless they carry the two nodes of a sensitive pair."""
    apart = {(a, b) for a, _, b, _, _, _ in terms} | {(b, a) for a, _, b, _, _, _ in terms}
    columns = []
    waiting = {}
    for index, d in enumerate(devices):
        if d.kind == "n":
            continue
        waiting.setdefault((d.gate, d.l), []).append(index)
    for index, d in enumerate(devices):
        if d.kind != "n":
            continue
        partners = [p for p in waiting.get((d.gate, d.l), []) if (p, index) not in apart]
        if partners:
            waiting[d.gate, d.l].remove(partners[0])
            columns.append([partners[0], index])
        else:
            columns.append([index])
    for rest in waiting.values():
        columns.extend([index] for index in rest)
    return columns


def _pack(devices, template, geometry, terms, columns):
    starts, flips = {}, {}
    last = {"p": None, "n": None}
    checks = {}
    for number, (a, side_a, b, side_b, gap_y, need) in enumerate(terms):
        if need is None:
            continue
        checks.setdefault(a, []).append(number)
        checks.setdefault(b, []).append(number)

    for column in columns:
        members = [devices[i] for i in column]
        span = max(d.span for d in members)
        # earliest slot: touching or one slot past each row's last device
        options = []
        for d in members:
            previous = last[d.kind]
            if previous is None:
                options.append((0, None))
                continue
            edge = starts[previous.name] + previous.span
            facing = previous.net_at("right", flips[previous.name])
            if facing in (d.source, d.drain):
                options.append((edge, d.drain == facing))
            else:
                options.append((edge + 1, None))
        position = max(option[0] for option in options)
        for d, (edge, flipped) in zip(members, options):
            flips[d.name] = bool(flipped) if (flipped is not None and edge == position) else False
        while True:
            gate = position + (span - 1) // 2
            for d in members:
                starts[d.name] = gate - (d.span - 1) // 2
            if _legal(devices, template, geometry, terms, checks, starts, flips, members, last):
                break
            position += 1
            for d in members:
                flips[d.name] = False
        for d in members:
            last[d.kind] = d
    steps = max(starts[d.name] + d.span for d in devices)
    return starts, flips, steps


def _legal(devices, template, geometry, terms, checks, starts, flips, members, last):
    index = {d.name: i for i, d in enumerate(devices)}
    for d in members:
        previous = last[d.kind]
        if previous is not None:
            edge = starts[previous.name] + previous.span
            if starts[d.name] < edge:
                return False
            if starts[d.name] == edge and previous.net_at("right", flips[previous.name]) != d.net_at("left", flips[d.name]):
                return False
        if starts[d.name] < 0:
            return False
        # gate lines of the other row
        gate = starts[d.name] + (d.span - 1) // 2
        for other in devices:
            if other.kind == d.kind or other.name not in starts or other in members:
                continue
            other_gate = starts[other.name] + (other.span - 1) // 2
            if share_poly(d, other):
                continue
            if abs(gate - other_gate) < poly_space(d, other, template):
                return False
        for number in checks.get(index[d.name], ()):
            a, side_a, b, side_b, gap_y, need = terms[number]
            if devices[a].name not in starts or devices[b].name not in starts:
                continue
            low_a = geometry.piece_low(devices[a], starts[devices[a].name], _side(side_a, flips[devices[a].name]))
            low_b = geometry.piece_low(devices[b], starts[devices[b].name], _side(side_b, flips[devices[b].name]))
            high_a = low_a + geometry.length(devices[a])
            high_b = low_b + geometry.length(devices[b])
            if max(low_b - high_a, low_a - high_b) < need:
                return False
    return True


def device_boxes(placement, template):
    """Diffusion box of every device as drawn.

    Where a device shares its contact with a neighbour of another width, its
    diffusion above the neighbour's stops Gat.d short of the neighbour's gate,
    and only the neighbour's diffusion reaches the full contact reach there."""
    reach = template.contact_reach
    rows = {}
    for device in placement.devices.values():
        start = placement.starts[device.name]
        rows.setdefault(device.kind, {}).setdefault(2 * start, []).append(device)
        rows[device.kind].setdefault(2 * start + 2 * device.span, []).append(device)
    boxes = {}
    for device in placement.devices.values():
        start = placement.starts[device.name]
        y0, y1 = row_top(device, template)
        edges = []
        for column, sign in ((2 * start, -1), (2 * start + 2 * device.span, 1)):
            distance = reach
            for other in rows[device.kind][column]:
                if other is device:
                    continue
                low, high = row_top(other, template)
                if low > y0 or high < y1:
                    distance = min(reach, template.gate_to_contact(other.l) - template.rule["Gat.d"])
            edges.append(template.column_x(column) + sign * distance)
        boxes[device.name] = (edges[0], y0, edges[1], y1)
    return boxes


def diffusions(placement, template):
    """Source and drain pieces as (net, kind, x0, y0, x1, y1), gate edge to diffusion end."""
    pieces = []
    boxes = device_boxes(placement, template)
    for device in placement.devices.values():
        x0, y0, x1, y1 = boxes[device.name]
        gate = template.column_x(2 * placement.starts[device.name] + device.span)
        flipped = placement.flips[device.name]
        pieces.append((device.net_at("left", flipped), device.kind, x0, y0, gate - device.l // 2, y1))
        pieces.append((device.net_at("right", flipped), device.kind, gate + device.l // 2, y0, x1, y1))
    return pieces


def box_distance(first, second):
    gap_x = max(0, second[0] - first[2], first[0] - second[2])
    gap_y = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(gap_x, gap_y)


def spacing(placement, first, second, template):
    """Least edge-to-edge distance (nm) between the diffusions of two nets."""
    pieces = diffusions(placement, template)
    a = [p[2:] for p in pieces if p[0] == first]
    b = [p[2:] for p in pieces if p[0] == second]
    if not a or not b:
        raise PlaceError(f"{placement.cell}: pair {first}-{second} has a node with no diffusion")
    return min(box_distance(p, q) for p in a for q in b)


def pick_least(spacings):
    """Name and value of the least spacing; ties go to the first name in sorted order."""
    if not spacings:
        raise PlaceError("no pair spacing to pick from")
    name = min(sorted(spacings), key=lambda key: spacings[key])
    return name, spacings[name]


def no_good(placement):
    """Cuts that forbid a placement and its mirror image, which poses the same routing problem."""
    end = placement.steps // 2
    devices = placement.devices
    return [{"start": dict(placement.starts), "flip": dict(placement.flips)},
            {"start": {n: end - devices[n].span - s for n, s in placement.starts.items()},
             "flip": {n: not f for n, f in placement.flips.items()}}]


def to_json(placement, template):
    return {
        "cell": placement.cell,
        "sites": placement.sites,
        "width_um": round(placement.sites * template.site / 1000, 3),
        "area_um2": round(placement.sites * template.site * template.height / 1e6, 4),
        "bound_sites": placement.bound,
        "column_bound_sites": placement.column_bound,
        "capacity": placement.capacity,
        "cut_slots": slots(template),
        "peak_crossing": (lambda cut: {"cut": cut[0], "x_um": round((template.column_x(cut[0]) + template.lattice // 2) / 1000, 4),
                                       "nets": cut[1]})(peak(placement.crossing)) if placement.crossing else None,
        "gap_sites": placement.gap,
        "hint_sites": placement.hint_sites,
        "status": placement.status,
        "attempt": placement.attempt,
        "solve_cpu_s": round(placement.seconds, 2),
        "deterministic_s": round(placement.deterministic, 3),
        "pairs_um": {key: round(value / 1000, 3) for key, value in sorted(placement.pairs.items())},
        "least_pair": (lambda item: {"pair": item[0], "um": round(item[1] / 1000, 3)})(pick_least(placement.pairs)) if placement.pairs else None,
        "slots": [{"x": s.x, "l": s.l, "p": s.p, "n": s.n} for s in placement.slots],
        "shared": {kind: placement.shared(kind) for kind in ("p", "n")},
        "starts": placement.starts,
        "flips": placement.flips,
    }


def slots(template):
    """Horizontal routing slots across a cut beside a device: every Metal2 row, and every
    Metal1 row that no contact strip and no gate contact can take, by the router's own
    spacing. The strips take the rows nearest the rails, and a gate contact may stand on
    any row between them, so no Metal1 row is sure to be free."""
    half = template.wire // 2
    space = template.rule["M1.b"]
    reach = template.rule["Cnt.a"] // 2 + template.rule["M1.c1"]
    pad_x, pad_y = (size // 2 for size in template.contact_pad)
    rows = template.metal1_ys
    blocks = [(-half, y - reach, half, y + reach) for y in (rows[0], rows[-1])]
    blocks += [(-pad_x, y - pad_y, pad_x, y + pad_y) for y in rows[1:-1]]
    free = [y for y in rows if all(box_distance(block, (-half, y - half, half, y + half)) >= space for block in blocks)]
    return len(template.track_ys) + len(free)


def check_capacity(placement, template, supplies=(), capacity=None):
    """Refuse a placement whose fullest cut carries more nets than the slots there.

    Returns the cut and its count; the count is necessary for a route, not sufficient."""
    capacity = slots(template) if capacity is None else capacity
    cut, most = peak(crossing(placement, supplies))
    if most > capacity:
        x = (template.column_x(cut) + template.lattice // 2) / 1000
        raise PlaceError(f"{placement.cell}: {most} nets cross the cut at x = {x:g} um, "
                         f"over the {capacity} routing slots there")
    return cut, most


def from_record(record, cell, template, source="record"):
    """The placement that a record of build/place/CELL.json describes."""
    for key in ("cell", "sites", "starts", "flips"):
        if key not in record:
            raise PlaceError(f"{source}: the placement record has no '{key}'")
    if record["cell"] != cell.name:
        raise PlaceError(f"{source}: the record is of {record['cell']}, not {cell.name}")
    devices = fingers(cell, template)
    starts, flips = record["starts"], record["flips"]
    names = sorted(d.name for d in devices)
    for key, table, kind in (("starts", starts, int), ("flips", flips, bool)):
        if not isinstance(table, dict) or sorted(table) != names:
            raise PlaceError(f"{source}: '{key}' does not name the {len(names)} devices of {cell.name}")
        if any(type(value) is not kind for value in table.values()):
            raise PlaceError(f"{source}: '{key}' holds a value that is not {kind.__name__}")
    if type(record["sites"]) is not int or record["sites"] <= 0:
        raise PlaceError(f"{source}: 'sites' is not a positive whole number")
    placement = make_placement(cell.name, devices, template, starts, flips)
    if placement.sites > record["sites"]:
        raise PlaceError(f"{source}: the devices need {placement.sites} sites, over the {record['sites']} recorded")
    placement.sites = record["sites"]
    return placement
