from dataclasses import dataclass, field

from .place import box_distance, device_boxes, row_top


class GridError(Exception):
    pass


@dataclass
class Strip:
    """The diffusion contact of one column and row under one Metal1 strip.

    The strip covers the contact and owns the routing nodes that it touches. It
    runs on towards its rail: onto the rail for a supply, and to one Metal1
    space short of it for a signal."""
    net: str
    kind: str
    column: int
    contacts: list
    low: int
    high: int
    rows: list
    to_rail: bool


@dataclass
class Line:
    """A gate line: one poly line through one or both rows at a gate column.

    In a split column a PMOS and an NMOS line of different nets stand at one x,
    each ending in the band between the rows."""
    net: str
    column: int
    kinds: str
    box: tuple
    length: int
    split: bool = False
    own: list = field(default_factory=list)
    reach: int = None


@dataclass
class Group:
    """Gate lines of one net joined by poly straps, which need one contact."""
    net: str
    lines: list
    places: list = field(default_factory=list)
    straps: list = field(default_factory=list)


@dataclass
class Grid:
    """Routing grid of one placed cell, every coordinate in nm.

    Columns lie on the placement lattice, gates on odd steps and diffusion
    contacts on even ones, and the rows are the platform's Metal2 tracks. Rows a
    pitch apart keep the space rules whatever their pads, so only nodes of one row
    in neighbouring columns may not hold different nets."""
    width: int
    columns: list
    ys: list
    metal1: list
    strips: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    activ: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    ties: dict = field(default_factory=dict)

    @property
    def xs(self):
        return [x for x, _ in self.columns]



def contact_rows(template, kind, low, high):
    """Diffusion contact height inside [low, high]: the routing row nearest the rail
    where it fits, or the height nearest to that row. One contact per strip leaves
    the inner routing rows free for wires across the diffusion."""
    reach = template.contact_reach
    first, last = low + reach, high - reach
    if first > last:
        return []
    row = template.metal1_ys[0] if kind == "n" else template.metal1_ys[-1]
    return [min(max(row, first), last)]


def build_grid(placement, template, rails):
    """rails: the supply net of each row's rail, {"p": power, "n": ground}."""
    rule = template.rule
    devices = placement.devices
    width = placement.sites * template.site
    name = placement.cell
    half_contact = rule["Cnt.a"] // 2
    endcap = rule["M1.c1"]

    # columns: every lattice step whose widest pad keeps half a space from the cell sides
    room = max(rule["M1.b"] // 2 + template.via_pad_metal1[0] // 2, rule["M2.b"] // 2 + template.via_pad_metal2[0] // 2)
    steps = []
    step = 0
    while template.column_x(step) + room <= width:
        steps.append(step)
        step += 1
    if not steps or steps[-1] < placement.steps:
        raise GridError(f"{name}: the last contact column lies outside the cell")
    columns = [(template.column_x(k), "gate" if k % 2 else "contact") for k in steps]
    ys = list(template.track_ys)
    metal1 = [ys.index(y) for y in template.metal1_ys]
    grid = Grid(width, columns, ys, metal1)

    # devices: diffusions, contact pieces and gate columns
    boxes = device_boxes(placement, template)
    pieces = {}
    slots = {}
    for device in devices.values():
        start = placement.starts[device.name]
        left, gate, right = 2 * start, 2 * start + device.span, 2 * start + 2 * device.span
        y0, y1 = row_top(device, template)
        grid.activ.append(boxes[device.name])
        flipped = placement.flips[device.name]
        for column, side in ((left, "left"), (right, "right")):
            net = device.net_at(side, flipped)
            key = (column, device.kind)
            if key in pieces and pieces[key][0] != net:
                raise GridError(f"{name}: two nets on one diffusion at x={template.column_x(column)} nm")
            low, high = y0, y1
            # a shared contact sits where both diffusions reach it
            if key in pieces:
                low, high = max(low, pieces[key][1]), min(high, pieces[key][2])
            pieces[key] = (net, low, high)
        slots.setdefault(gate, {})
        if device.kind in slots[gate]:
            raise GridError(f"{name}: two devices of one row at x={template.column_x(gate)} nm")
        slots[gate][device.kind] = device
    if set(slots) & {key[0] for key in pieces}:
        raise GridError(f"{name}: a gate and a contact column coincide")

    # strips
    for (column, kind), (net, low, high) in sorted(pieces.items()):
        found = contact_rows(template, kind, low, high)
        if not found:
            raise GridError(f"{name}: the diffusion of {net} at x={template.column_x(column)} nm has no room for a contact")
        x = template.column_x(column)
        grid.contacts.extend((x - half_contact, y - half_contact, x + half_contact, y + half_contact) for y in found)
        bottom = min(found) - half_contact - endcap
        top = max(found) + half_contact + endcap
        owned = [t for t in metal1 if ys[t] + template.wire // 2 > bottom and ys[t] - template.wire // 2 < top]
        if owned:
            bottom = min(bottom, ys[owned[0]] - template.wire // 2)
            top = max(top, ys[owned[-1]] + template.wire // 2)
        to_rail = net == rails[kind]
        if kind == "n":
            bottom = template.vss_y if to_rail else template.vss_y + template.rail_width // 2 + rule["M1.b"]
        else:
            top = template.vdd_y if to_rail else template.vdd_y - template.rail_width // 2 - rule["M1.b"]
        owned = [t for t in metal1 if ys[t] + template.wire // 2 > bottom and ys[t] - template.wire // 2 < top]
        grid.strips.append(Strip(net, kind, column, found, bottom, top, owned, to_rail))

    _tie_across(grid, rails, name)

    # gate lines
    for column, members in sorted(slots.items()):
        x = template.column_x(column)
        if len({d.l for d in members.values()}) != 1:
            raise GridError(f"{name}: gate lines of two lengths at x={x} nm")
        length = next(iter(members.values())).l
        half = length // 2
        nets = {d.gate for d in members.values()}
        groups = [members] if len(nets) == 1 else [{kind: device} for kind, device in sorted(members.items())]
        for part in groups:
            low = min(row_top(d, template)[0] for d in part.values()) - rule["Gat.c"]
            high = max(row_top(d, template)[1] for d in part.values()) + rule["Gat.c"]
            own = [boxes[d.name] for d in part.values()]
            grid.lines.append(Line(next(iter(part.values())).gate, column, "".join(sorted(part)),
                                   (x - half, low, x + half, high), length, len(nets) > 1, own))

    # a gate line must stay clear of the other row's diffusions
    rows = {kind: [boxes[d.name] for d in devices.values() if d.kind == kind] for kind in ("p", "n")}
    for line in grid.lines:
        for box in (rows["p"] if "p" not in line.kinds else []) + (rows["n"] if "n" not in line.kinds else []):
            if box_distance(line.box, box) < rule["Gat.d"]:
                raise GridError(f"{name}: the gate line at x={template.column_x(line.column)} nm comes within "
                                f"Gat.d of a diffusion beside it")

    _join(grid, template)
    _places(grid, template, name)
    return grid


def _tie_across(grid, rails, name):
    """A supply terminal in the other row (a PMOS source or drain on the ground net, say) becomes a
    routed net together with the nearest strip that runs onto that supply's rail. Terminals that share
    their nearest strip share the net."""
    for kind, rail in rails.items():
        foreign = [strip for strip in grid.strips if strip.kind != kind and strip.net == rail]
        if not foreign:
            continue
        anchors = [strip for strip in grid.strips if strip.kind == kind and strip.net == rail and strip.rows]
        if not anchors:
            raise GridError(f"{name}: {rail} has terminals in both rows and no strip on its rail to tie them to")
        groups = {}
        for strip in foreign:
            anchor = min(anchors, key=lambda other: (abs(other.column - strip.column), other.column))
            groups.setdefault(anchor.column, (anchor, []))[1].append(strip)
        for number, column in enumerate(sorted(groups), 1):
            anchor, members = groups[column]
            tie = f"{rail}#{number}"
            for strip in [anchor] + members:
                strip.net = tie
            grid.ties[tie] = rail


def middle_row(template):
    """The routing row in the band between the NMOS and the PMOS row."""
    return template.metal1_ys[(len(template.metal1_ys) - 1) // 2]


def _join(grid, template):
    """Strap neighbouring gate lines of one net in the band, where the strap
    keeps Gat.d from every diffusion and Cnt.f from every diffusion contact."""
    rule = template.rule
    band = middle_row(template)
    # as tall as a contact pad, so that a pad on it leaves no notch under Gat.b
    half = template.poly_pad // 2
    lines = sorted(grid.lines, key=lambda line: (line.column, line.kinds))
    root = list(range(len(lines)))

    def find(index):
        while root[index] != index:
            index = root[index]
        return index

    straps = []
    for i, first in enumerate(lines):
        for j, second in enumerate(lines):
            if second.column - first.column != 2 or first.net != second.net or first.split or second.split:
                continue
            if first.length != second.length:
                continue
            strap = (first.box[0], band - half, second.box[2], band + half)
            if any(box_distance(strap, box) < rule["Gat.d"] for box in grid.activ):
                continue
            if any(box_distance(strap, box) < rule["Cnt.f"] for box in grid.contacts):
                continue
            if not all(_reach_legal(line, band, grid, template) for line in (first, second)):
                continue
            straps.append((i, j, strap))
            root[find(i)] = find(j)
    members = {}
    for index, line in enumerate(lines):
        members.setdefault(find(index), []).append(index)
    for key in sorted(members, key=lambda k: members[k][0]):
        found = members[key]
        group = Group(lines[found[0]].net, [lines[i] for i in found])
        group.straps = [strap for i, j, strap in straps if i in found]
        for line in group.lines:
            if group.straps and not line.box[1] <= band <= line.box[3]:
                line.reach = band
        grid.groups.append(group)
        grid.straps += group.straps


def _reach_legal(line, y, grid, template):
    """The line can run on from its rows to a contact pad at y."""
    box = line.box
    pad = template.poly_pad // 2
    if box[1] <= y <= box[3]:
        return True
    if y < box[1]:
        reach = (box[0], y - pad, box[2], box[1])
    else:
        reach = (box[0], box[3], box[2], y + pad)
    return not any(box_distance(reach, other) < template.rule["Gat.d"] for other in grid.activ
                   if not any(other is mine for mine in line.own))


def _places(grid, template, name):
    """Gate contact places: the contact keeps Cnt.e and its poly pad Gat.d from every
    diffusion, the pad keeps Cnt.f from every diffusion contact and Gat.b from the
    lines of other nets, and the line runs on to it clear of other diffusions. A
    split column keeps its NMOS contact below the middle row and its PMOS contact
    above it, so their pads keep Gat.b whichever places the router takes."""
    rule = template.rule
    half_contact = rule["Cnt.a"] // 2
    pad_half = template.poly_pad // 2
    middle = middle_row(template)
    for group in grid.groups:
        spots = [(line.column, line) for line in group.lines]
        for strap in group.straps:
            centre = (strap[0] + strap[2]) // 2
            spots.append((min(range(len(grid.columns)), key=lambda k: abs(grid.columns[k][0] - centre)), None))
        places = set()
        for column, line in spots:
            x = grid.columns[column][0]
            for t in grid.metal1:
                y = grid.ys[t]
                # a pad a row off a strap would leave a notch under Gat.b beside it
                if (line is None or group.straps) and y != middle:
                    continue
                if line is not None and line.split and (y >= middle if line.kinds == "n" else y <= middle):
                    continue
                half = max(line.length // 2 if line else 0, pad_half)
                contact = (x - half_contact, y - half_contact, x + half_contact, y + half_contact)
                poly = (x - half, y - pad_half, x + half, y + pad_half)
                if any(box_distance(contact, box) < rule["Cnt.e"] for box in grid.activ):
                    continue
                if any(box_distance(poly, box) < rule["Gat.d"] for box in grid.activ):
                    continue
                if any(box_distance(poly, box) < rule["Cnt.f"] for box in grid.contacts):
                    continue
                if any(box_distance(poly, other.box) < rule["Gat.b"] for other in grid.lines
                       if not any(other is mine for mine in group.lines)):
                    continue
                if line is not None and not _reach_legal(line, y, grid, template):
                    continue
                places.add((column, t))
        if not places:
            where = ", ".join(str(template.column_x(line.column)) for line in group.lines)
            raise GridError(f"{name}: the gate of {group.net} at x={where} nm has no place for a contact")
        group.places = sorted(places)


def _overlaps_x(first, second):
    return first[0] < second[2] and second[0] < first[2]
