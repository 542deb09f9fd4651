from dataclasses import dataclass, field

from .place import device_boxes, row_top


class GridError(Exception):
    pass


@dataclass
class Strip:
    """Diffusion contacts of one column and row under one Metal1 strip.

    The strip runs from its last contact towards its rail: onto the rail for a
    supply, and to one Metal1 space short of it for a signal."""
    net: str
    kind: str
    column: int
    tracks: list
    to_rail: bool
    outer: int = 0


@dataclass
class Grid:
    """Routing grid of one placed cell, every coordinate in nm.

    Columns lie on the placement lattice, gates on odd steps and diffusion
    contacts on even ones, so neighbouring columns are closer than one Metal1
    pitch and the router keeps different nets off neighbouring nodes."""
    width: int
    columns: list
    gates: dict
    tracks: list
    rows: dict
    strips: list = field(default_factory=list)
    activ: list = field(default_factory=list)
    polys: dict = field(default_factory=dict)
    candidates: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)

    @property
    def xs(self):
        return [x for x, _ in self.columns]


def track_sets(devices, template, step=10):
    """Sets of tracks one pitch or more apart: the lowest NMOS and highest PMOS
    contact tracks, and between them either tracks counted from both rows or an
    evenly spaced block at any offset on a step of 10 nm."""
    pitch = template.track_pitch
    reach = template.contact_reach
    n_top = max((row_top(d, template)[1] for d in devices if d.kind == "n"), default=template.nmos_bottom)
    p_bottom = min((row_top(d, template)[0] for d in devices if d.kind == "p"), default=template.pmos_top)
    low_track = template.nmos_bottom + reach
    high_track = template.pmos_top - reach
    upward = list(range(low_track, high_track + 1, pitch))
    downward = list(range(high_track, low_track - 1, -pitch))
    need_n = sum(1 for y in upward if y + reach <= n_top)
    need_p = sum(1 for y in downward if y - reach >= p_bottom)
    found = set()
    for count_n in range(need_n, len(upward) + 1):
        for count_p in range(need_p, len(downward) + 1):
            if count_n and count_p and downward[count_p - 1] - upward[count_n - 1] < pitch:
                continue
            found.add(tuple(sorted(upward[:count_n] + downward[:count_p])))
    first, last = low_track + pitch, high_track - pitch
    most = (last - first) // pitch + 1
    for count in range(max(1, most - 1), most + 1):
        for start in range(first, last - (count - 1) * pitch + 1, step):
            found.add(tuple([low_track] + [start + i * pitch for i in range(count)] + [high_track]))
    if not found:
        raise GridError("the two rows leave no room for routing tracks")
    sets = []
    for tracks in sorted(found):
        rows = {"n": [y for y in tracks if y + reach <= n_top], "p": [y for y in tracks if y - reach >= p_bottom]}
        sets.append((list(tracks), rows))
    return sets


def build_grid(placement, template, supplies=()):
    rule = template.rule
    reach = template.contact_reach
    devices = placement.devices
    width = placement.sites * template.site
    name = placement.cell
    try:
        options = track_sets(devices.values(), template)
    except GridError as error:
        raise GridError(f"{name}: {error}") from None
    n_top = max((row_top(d, template)[1] for d in devices.values() if d.kind == "n"), default=template.nmos_bottom)
    p_bottom = min((row_top(d, template)[0] for d in devices.values() if d.kind == "p"), default=template.pmos_top)

    # columns: every lattice step whose widest Metal1 keeps half a space from the cell sides
    room = rule["M1.b"] // 2 + template.via_pad_metal1[0] // 2
    steps = []
    step = 0
    while template.column_x(step) + room <= width:
        steps.append(step)
        step += 1
    if not steps or steps[-1] < placement.steps:
        raise GridError(f"{name}: the last contact column lies outside the cell")
    columns = [(template.column_x(k), "gate" if k % 2 else "contact") for k in steps]

    # devices: diffusions, gate lines and contact pieces
    boxes = device_boxes(placement, template)
    activ = []
    pieces = {}
    slots = {}
    for device in devices.values():
        start = placement.starts[device.name]
        left, gate, right = 2 * start, 2 * start + device.span, 2 * start + 2 * device.span
        y0, y1 = row_top(device, template)
        activ.append(boxes[device.name])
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
        slots.setdefault(gate, []).append(device)

    gates = {}
    polys = {}
    for column, members in sorted(slots.items()):
        nets = {d.gate for d in members}
        if len(nets) != 1 or len({d.l for d in members}) != 1:
            raise GridError(f"{name}: gate column at x={template.column_x(column)} nm holds two gate nets")
        if column in {key[0] for key in pieces}:
            raise GridError(f"{name}: gate and contact column coincide at x={template.column_x(column)} nm")
        x = template.column_x(column)
        length = members[0].l
        kinds = {d.kind: d for d in members}
        low = n_top + rule["Gat.d"]
        high = p_bottom - rule["Gat.d"]
        if "n" in kinds:
            low = row_top(kinds["n"], template)[0] - rule["Gat.c"]
        if "p" in kinds:
            high = row_top(kinds["p"], template)[1] + rule["Gat.c"]
            if "n" not in kinds:
                low = min(low, row_top(kinds["p"], template)[0] - rule["Gat.c"])
        if "n" in kinds and "p" not in kinds:
            high = max(high, row_top(kinds["n"], template)[1] + rule["Gat.c"])
        gates[column] = nets.pop()
        polys[column] = (x - length // 2, low, x + length // 2, high)

    # the track set with the most gate contact places, the least of any gate first
    best = None
    for tracks, rows in options:
        try:
            grid = _with_tracks(name, template, width, columns, gates, polys, activ, pieces, tracks, rows, supplies)
        except GridError as error:
            failure = error
            continue
        places = [len(found) for found in grid.candidates.values()]
        key = (min(places, default=0), sum(places), len(tracks))
        if best is None or key > best[0]:
            best = (key, grid)
    if best is None:
        raise failure
    grid = best[1]

    # a gate line of one row must stay clear of the other row's diffusions
    row_activ = {kind: [box for box, device in zip(activ, devices.values()) if device.kind == kind] for kind in ("p", "n")}
    for column, box in polys.items():
        kinds = {d.kind for d in slots[column]}
        for kind in {"p", "n"} - kinds:
            if any(_distance(box, other) < rule["Gat.d"] for other in row_activ[kind]):
                raise GridError(f"{name}: the gate line at x={template.column_x(column)} nm comes within "
                                f"Gat.d of a diffusion of the other row; the rows are too close")

    return grid


def _with_tracks(name, template, width, columns, gates, polys, activ, pieces, tracks, rows, supplies):
    rule = template.rule
    reach = template.contact_reach
    grid = Grid(width, columns, gates, tracks, rows, activ=activ, polys=polys)

    # contact strips
    half_contact = rule["Cnt.a"] // 2
    for (column, kind), (net, y0, y1) in sorted(pieces.items()):
        on = sorted(t for t in rows[kind] if y0 + reach <= t <= y1 - reach)
        if not on:
            raise GridError(f"{name}: the diffusion of {net} at x={template.column_x(column)} nm has no room for a contact")
        # a strip leaves its innermost track free for wires that pass between the rows
        if len(on) > 1:
            on = on[:-1] if kind == "n" else on[1:]
        if net in supplies:
            outer = template.vss_y if kind == "n" else template.vdd_y
        elif kind == "n":
            outer = template.vss_y + template.rail_width // 2 + rule["M1.b"]
        else:
            outer = template.vdd_y - template.rail_width // 2 - rule["M1.b"]
        grid.strips.append(Strip(net, kind, column, on, net in supplies, outer))
        x = template.column_x(column)
        grid.contacts.extend((x - half_contact, y - half_contact, x + half_contact, y + half_contact) for y in on)

    # gate contact places: the contact keeps Cnt.e and its poly pad Gat.d from every
    # diffusion, and the pad keeps Cnt.f from every diffusion contact and Gat.b from other lines
    for column, line in polys.items():
        x = template.column_x(column)
        pad = max((line[2] - line[0]) // 2, template.poly_pad // 2)
        places = []
        for t, y in enumerate(tracks):
            contact = (x - half_contact, y - half_contact, x + half_contact, y + half_contact)
            poly = (x - pad, y - template.poly_pad // 2, x + pad, y + template.poly_pad // 2)
            reach_line = None
            if y < line[1]:
                reach_line = (line[0], y, line[2], line[1])
            elif y > line[3]:
                reach_line = (line[0], line[3], line[2], y)
            if any(_distance(contact, box) < rule["Cnt.e"] for box in activ):
                continue
            if any(_distance(poly, box) < rule["Gat.d"] for box in activ):
                continue
            if reach_line and any(_distance(reach_line, box) < rule["Gat.d"] for box in activ):
                continue
            if any(_distance(poly, box) < rule["Cnt.f"] for box in grid.contacts):
                continue
            if any(_distance(poly, other) < rule["Gat.b"] for key, other in polys.items() if key != column):
                continue
            places.append(t)
        if not places:
            raise GridError(f"{name}: gate at x={x} nm has no place for a contact")
        grid.candidates[column] = places


    return grid


def _distance(first, second):
    gap_x = max(0, second[0] - first[2], first[0] - second[2])
    gap_y = max(0, second[1] - first[3], first[1] - second[3])
    if gap_x == 0 and gap_y == 0:
        return -1
    return (gap_x ** 2 + gap_y ** 2) ** 0.5
