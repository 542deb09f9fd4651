import math
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

SEED = 7
STEP_TIME = 20.0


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


@dataclass
class Placement:
    cell: str
    devices: dict
    slots: list
    shared: list
    flips: dict
    width: int
    sites: int
    bound: int
    status: str
    pairs: dict = field(default_factory=dict)
    seconds: float = 0.0
    deterministic: float = 0.0
    attempt: int = 1

    @property
    def gap(self):
        return self.sites - self.bound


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
                                  transistor.source, part, transistor.l_nm, transistor.name))
    return devices


def width_bound(devices, template):
    """Least cell width (nm) that the column count allows."""
    reach = template.contact_reach
    total = {}
    for device in devices:
        total[device.kind] = total.get(device.kind, 0) + device.l + 2 * template.gate_to_contact(device.l)
    return 2 * (template.margin + reach) + max(total.values())


def row_top(device, template):
    if device.kind == "n":
        return template.nmos_bottom, template.nmos_bottom + device.w
    return template.pmos_top - device.w, template.pmos_top


class Model:
    def __init__(self, devices, template, pairs=(), d_min=0, cuts=(), supplies=()):
        self.devices = devices
        self.template = template
        model = self.model = cp_model.CpModel()
        count = len(devices)
        slots = range(count)
        rows = {"p": [i for i, d in enumerate(devices) if d.kind == "p"],
                "n": [i for i, d in enumerate(devices) if d.kind == "n"]}
        nets = sorted({d.drain for d in devices} | {d.source for d in devices})
        net_id = {net: i for i, net in enumerate(nets)}
        none_right, none_left = len(nets), len(nets) + 1
        reach = template.contact_reach
        brk = template.break_extra
        margin = template.margin
        big = 2 * (margin + reach) + sum(d.l + 2 * template.gate_to_contact(d.l) + brk for d in devices)

        # slot assignment
        a = self.a = [[model.NewBoolVar(f"a{t}_{j}") for j in slots] for t in range(count)]
        for t in range(count):
            model.AddExactlyOne(a[t])
        for members in rows.values():
            for j in slots:
                model.AddAtMostOne(a[t][j] for t in members)
        for p in rows["p"]:
            for n in rows["n"]:
                if devices[p].gate != devices[n].gate or devices[p].l != devices[n].l:
                    for j in slots:
                        model.AddBoolOr([a[p][j].Not(), a[n][j].Not()])

        occupied = {r: [model.NewBoolVar(f"o{r}{j}") for j in slots] for r in rows}
        for r, members in rows.items():
            for j in slots:
                model.Add(occupied[r][j] == sum(a[t][j] for t in members))
        used = self.used = [model.NewBoolVar(f"u{j}") for j in slots]
        for j in slots:
            model.AddMaxEquality(used[j], [occupied["p"][j], occupied["n"][j]])
            if j + 1 < count:
                model.Add(used[j] >= used[j + 1])
        flip = self.flip = [model.NewBoolVar(f"f{t}") for t in range(count)]

        # facing nets and shared diffusions
        right = {r: [model.NewIntVar(0, none_left, f"r{r}{j}") for j in slots] for r in rows}
        left = {r: [model.NewIntVar(0, none_left, f"l{r}{j}") for j in slots] for r in rows}
        for r, members in rows.items():
            for j in slots:
                for t in members:
                    device = devices[t]
                    model.Add(right[r][j] == net_id[device.drain]).OnlyEnforceIf([a[t][j], flip[t].Not()])
                    model.Add(right[r][j] == net_id[device.source]).OnlyEnforceIf([a[t][j], flip[t]])
                    model.Add(left[r][j] == net_id[device.source]).OnlyEnforceIf([a[t][j], flip[t].Not()])
                    model.Add(left[r][j] == net_id[device.drain]).OnlyEnforceIf([a[t][j], flip[t]])
                model.Add(right[r][j] == none_right).OnlyEnforceIf(occupied[r][j].Not())
                model.Add(left[r][j] == none_left).OnlyEnforceIf(occupied[r][j].Not())
        share = self.share = []
        for j in range(count - 1):
            fits = []
            for r in rows:
                same = model.NewBoolVar("")
                model.Add(right[r][j] == left[r][j + 1]).OnlyEnforceIf(same)
                model.Add(right[r][j] != left[r][j + 1]).OnlyEnforceIf(same.Not())
                empty = model.NewBoolVar("")
                model.AddBoolAnd([occupied[r][j].Not(), occupied[r][j + 1].Not()]).OnlyEnforceIf(empty)
                model.AddBoolOr([occupied[r][j], occupied[r][j + 1]]).OnlyEnforceIf(empty.Not())
                fit = model.NewBoolVar("")
                model.AddBoolOr([same, empty]).OnlyEnforceIf(fit)
                model.AddBoolAnd([same.Not(), empty.Not()]).OnlyEnforceIf(fit.Not())
                fits.append(fit)
            both = model.NewBoolVar(f"s{j}")
            model.AddBoolAnd(fits).OnlyEnforceIf(both)
            model.AddBoolOr([f.Not() for f in fits]).OnlyEnforceIf(both.Not())
            share.append(both)

        # slot geometry in nm
        half = [model.NewIntVar(0, max(d.l for d in devices), f"h{j}") for j in slots]
        reach_gate = [model.NewIntVar(0, big, f"g{j}") for j in slots]
        for j in slots:
            model.AddMaxEquality(half[j], [sum(a[t][j] * (devices[t].l // 2) for t in members) for members in rows.values()])
            model.AddMaxEquality(reach_gate[j], [sum(a[t][j] * template.gate_to_contact(devices[t].l) for t in members)
                                                 for members in rows.values()])
        x = self.x = [model.NewIntVar(0, big, f"x{j}") for j in slots]
        model.Add(x[0] == margin + reach + reach_gate[0] + half[0])
        for j in range(count - 1):
            step = reach_gate[j] + reach_gate[j + 1] + half[j] + half[j + 1]
            model.Add(x[j + 1] == x[j] + step).OnlyEnforceIf([used[j + 1], share[j]])
            model.Add(x[j + 1] == x[j] + step + brk).OnlyEnforceIf([used[j + 1], share[j].Not()])
            model.Add(x[j + 1] == x[j]).OnlyEnforceIf(used[j + 1].Not())
        width = self.width = model.NewIntVar(0, big, "width")
        for j in slots:
            model.Add(width >= x[j] + half[j] + reach_gate[j] + reach + margin).OnlyEnforceIf(used[j])
        self.bound_sites = math.ceil(width_bound(devices, template) / template.site)
        sites = self.sites = model.NewIntVar(self.bound_sites, big // template.site + 1, "sites")
        model.Add(sites * template.site >= width)

        # device centres
        position = self.position = [model.NewIntVar(0, big, f"p{t}") for t in range(count)]
        for t in range(count):
            for j in slots:
                model.Add(position[t] == x[j]).OnlyEnforceIf(a[t][j])

        # sensitive pairs
        self.spacing = None
        terms = []
        for first, second in pairs:
            for ta, side_a in self._terminals(first):
                for tb, side_b in self._terminals(second):
                    terms.append((ta, side_a, tb, side_b))
        if terms:
            least = self.spacing = model.NewIntVar(-big, big, "least")
            for ta, side_a, tb, side_b in terms:
                lo_a, hi_a = self._region(ta, side_a, big)
                lo_b, hi_b = self._region(tb, side_b, big)
                gap_x = model.NewIntVar(-big, big, "")
                model.AddMaxEquality(gap_x, [lo_b - hi_a, lo_a - hi_b])
                da, db = devices[ta], devices[tb]
                if da.kind == db.kind:
                    model.Add(gap_x >= d_min)
                    model.Add(least <= gap_x)
                else:
                    low_a, top_a = row_top(da, template)
                    low_b, top_b = row_top(db, template)
                    gap_y = max(low_b - top_a, low_a - top_b)
                    if gap_y < d_min:
                        model.Add(gap_x >= math.ceil(math.sqrt(d_min ** 2 - gap_y ** 2)))
                    either = model.NewIntVar(-big, big, "")
                    model.AddMaxEquality(either, [gap_x, gap_y])
                    model.Add(least <= either)

        # spread of every net, for the last solve
        spread = []
        for net in sorted({n for d in devices for n in (d.drain, d.gate, d.source)}):
            members = [t for t, d in enumerate(devices) if net in (d.drain, d.gate, d.source)]
            if len(members) < 2 or net in supplies:
                continue
            low = model.NewIntVar(0, big, "")
            high = model.NewIntVar(0, big, "")
            model.AddMinEquality(low, [position[t] for t in members])
            model.AddMaxEquality(high, [position[t] for t in members])
            spread.append(high - low)
        self.wirelength = sum(spread)

        # placements already rejected by the router
        for cut in cuts:
            literals = []
            for t, device in enumerate(devices):
                literals.append(a[t][cut["slot"][device.name]].Not())
                literals.append(flip[t] if not cut["flip"][device.name] else flip[t].Not())
            model.AddBoolOr(literals)

    def _terminals(self, net):
        found = []
        for t, device in enumerate(self.devices):
            if device.drain == net:
                found.append((t, "drain"))
            if device.source == net:
                found.append((t, "source"))
        return found

    def _region(self, t, side, big):
        """x range of one source or drain piece: gate edge to diffusion end."""
        model = self.model
        device = self.devices[t]
        half = device.l // 2
        extent = self.template.gate_to_contact(device.l) + self.template.contact_reach
        lo = model.NewIntVar(-big, big, "")
        hi = model.NewIntVar(-big, big, "")
        on_right = self.flip[t].Not() if side == "drain" else self.flip[t]
        on_left = self.flip[t] if side == "drain" else self.flip[t].Not()
        centre = self.position[t]
        model.Add(lo == centre + half).OnlyEnforceIf(on_right)
        model.Add(hi == centre + half + extent).OnlyEnforceIf(on_right)
        model.Add(hi == centre - half).OnlyEnforceIf(on_left)
        model.Add(lo == centre - half - extent).OnlyEnforceIf(on_left)
        return lo, hi


def _solver(seed, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    return solver


def place(cell, template, d_min=2000, limit=STEP_TIME, seed=SEED, cuts=(), pairs=None):
    devices = fingers(cell, template)
    pairs = cell.pairs if pairs is None else pairs
    d_min = int(round(d_min))
    started = time.process_time()

    first = Model(devices, template, pairs, d_min, cuts)
    first.model.Minimize(first.sites)
    solver = _solver(seed, limit)
    status = solver.Solve(first.model)
    deterministic = solver.deterministic_time
    if status == cp_model.INFEASIBLE:
        raise PlaceError(f"{cell.name}: the placement model is infeasible")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlaceError(f"{cell.name}: no placement found within {limit} deterministic seconds")
    sites = solver.Value(first.sites)
    bound = max(first.bound_sites, math.ceil(solver.BestObjectiveBound() - 1e-6))
    optimal = status == cp_model.OPTIMAL
    chosen, model = solver, first

    if first.spacing is not None:
        second = Model(devices, template, pairs, d_min, cuts)
        second.model.Add(second.sites == sites)
        for t in range(len(devices)):
            for j in range(len(devices)):
                second.model.AddHint(second.a[t][j], solver.Value(first.a[t][j]))
            second.model.AddHint(second.flip[t], solver.Value(first.flip[t]))
        second.model.Maximize(second.spacing)
        solver_two = _solver(seed, limit)
        status_two = solver_two.Solve(second.model)
        deterministic += solver_two.deterministic_time
        if status_two in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            chosen, model = solver_two, second

    # last solve: shortest wiring at that width and spacing
    supplies = {cell.power, cell.ground}
    third = Model(devices, template, pairs, d_min, cuts, supplies)
    third.model.Add(third.sites == sites)
    if model.spacing is not None:
        third.model.Add(third.spacing >= chosen.Value(model.spacing))
    for t in range(len(devices)):
        for j in range(len(devices)):
            third.model.AddHint(third.a[t][j], chosen.Value(model.a[t][j]))
        third.model.AddHint(third.flip[t], chosen.Value(model.flip[t]))
    third.model.Minimize(third.wirelength)
    solver_three = _solver(seed, limit)
    status_three = solver_three.Solve(third.model)
    deterministic += solver_three.deterministic_time
    if status_three in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        chosen, model = solver_three, third

    result = _extract(cell.name, devices, template, chosen, model)
    result.sites = sites
    result.bound = bound
    result.status = "optimal" if optimal else "feasible"
    result.seconds = time.process_time() - started
    result.deterministic = deterministic
    result.pairs = {f"{a}_{b}": spacing(result, a, b) for a, b in pairs}
    return result


def _extract(name, devices, template, solver, model):
    count = len(devices)
    slots = []
    flips = {}
    for t, device in enumerate(devices):
        flips[device.name] = bool(solver.Value(model.flip[t]))
    for j in range(count):
        if not solver.Value(model.used[j]):
            break
        slot = {"x": solver.Value(model.x[j]), "p": None, "n": None}
        for t, device in enumerate(devices):
            if solver.Value(model.a[t][j]):
                slot[device.kind] = device.name
                slot["l"] = device.l
        slots.append(slot)
    shared = [bool(solver.Value(model.share[j])) for j in range(len(slots) - 1)]
    return Placement(name, {d.name: d for d in devices}, slots, shared, flips,
                     solver.Value(model.width), 0, 0, "")


def diffusions(placement, template):
    """Source and drain pieces as (net, kind, x0, y0, x1, y1), gate edge to diffusion end."""
    pieces = []
    for slot in placement.slots:
        for kind in ("p", "n"):
            name = slot[kind]
            if name is None:
                continue
            device = placement.devices[name]
            half = device.l // 2
            extent = template.gate_to_contact(device.l) + template.contact_reach
            y0, y1 = row_top(device, template)
            flipped = placement.flips[name]
            left_net = device.drain if flipped else device.source
            right_net = device.source if flipped else device.drain
            pieces.append((left_net, kind, slot["x"] - half - extent, y0, slot["x"] - half, y1))
            pieces.append((right_net, kind, slot["x"] + half, y0, slot["x"] + half + extent, y1))
    return pieces


def box_distance(first, second):
    gap_x = max(0, second[0] - first[2], first[0] - second[2])
    gap_y = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(gap_x, gap_y)


def spacing(placement, first, second, template=None):
    """Least edge-to-edge distance (nm) between the diffusions of two nets."""
    from .template import Template
    template = template or Template()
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
    slots = {n: i for i, s in enumerate(placement.slots) for n in (s["p"], s["n"]) if n}
    last = len(placement.slots) - 1
    return [{"slot": slots, "flip": dict(placement.flips)},
            {"slot": {n: last - i for n, i in slots.items()},
             "flip": {n: not f for n, f in placement.flips.items()}}]


def to_json(placement, template):
    return {
        "cell": placement.cell,
        "sites": placement.sites,
        "width_um": round(placement.sites * template.site / 1000, 3),
        "area_um2": round(placement.sites * template.site * template.height / 1e6, 4),
        "bound_sites": placement.bound,
        "gap_sites": placement.gap,
        "status": placement.status,
        "attempt": placement.attempt,
        "solve_cpu_s": round(placement.seconds, 2),
        "deterministic_s": round(placement.deterministic, 3),
        "pairs_um": {key: round(value / 1000, 3) for key, value in sorted(placement.pairs.items())},
        "least_pair": (lambda item: {"pair": item[0], "um": round(item[1] / 1000, 3)})(pick_least(placement.pairs)) if placement.pairs else None,
        "slots": placement.slots,
        "shared": placement.shared,
        "flips": placement.flips,
    }
