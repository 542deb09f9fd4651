from dataclasses import dataclass, field

from .place import row_top


class GridError(Exception):
    pass


@dataclass
class Strip:
    net: str
    kind: str
    column: int
    tracks: list
    to_rail: bool


@dataclass
class Grid:
    """Metal1 routing grid of one placed cell, every coordinate in nm.

    Columns are gate centres and diffusion contact centres, one Metal1 pitch
    or more apart, and tracks are one pitch or more apart, so wires of
    different nets on different nodes always keep the Metal1 space."""
    width: int
    columns: list
    gates: dict
    tracks: list
    rows: dict
    strips: list = field(default_factory=list)
    activ: list = field(default_factory=list)
    polys: list = field(default_factory=list)
    candidates: dict = field(default_factory=dict)


def build_grid(placement, template, supplies=()):
    pitch = template.track_pitch
    reach = template.contact_reach
    devices = placement.devices
    width = placement.sites * template.site

    # tracks: one grid up from the NMOS row, one down from the PMOS row
    n_tops = [row_top(d, template)[1] for d in devices.values() if d.kind == "n"]
    p_bottoms = [row_top(d, template)[0] for d in devices.values() if d.kind == "p"]
    n_top = max(n_tops, default=template.nmos_bottom)
    p_bottom = min(p_bottoms, default=template.pmos_top)
    upward = list(range(template.nmos_bottom + reach, template.pmos_top - reach + 1, pitch))
    downward = list(range(template.pmos_top - reach, template.nmos_bottom + reach - 1, -pitch))
    need_n = sum(1 for y in upward if y + reach <= n_top)
    need_p = sum(1 for y in downward if y - reach >= p_bottom)
    best = None
    for count_n in range(need_n, len(upward) + 1):
        for count_p in range(need_p, len(downward) + 1):
            if count_n and count_p and downward[count_p - 1] - upward[count_n - 1] < pitch:
                continue
            chosen = upward[:count_n] + downward[:count_p]
            gate_room = sum(1 for y in chosen if n_top + template.gate_window <= y <= p_bottom - template.gate_window)
            key = (count_n + count_p, gate_room)
            if best is None or key > best[0]:
                best = (key, (count_n, count_p))
    if best is None:
        raise GridError(f"{placement.cell}: the two rows leave no room for routing tracks")
    n_tracks = upward[:best[1][0]]
    p_tracks = downward[:best[1][1]]
    tracks = sorted(n_tracks + p_tracks)
    rows = {"n": [y for y in n_tracks if y + reach <= n_top], "p": [y for y in p_tracks if y - reach >= p_bottom]}

    # columns
    columns = {}
    gates = {}
    polys = []
    activ = []
    pieces = {}
    for slot in placement.slots:
        x = slot["x"]
        half = slot["l"] // 2
        contact = template.gate_to_contact(slot["l"])
        gate_net = None
        kinds = []
        for kind in ("p", "n"):
            name = slot[kind]
            if name is None:
                continue
            device = devices[name]
            gate_net = device.gate
            kinds.append(kind)
            y0, y1 = row_top(device, template)
            activ.append((x - half - contact - reach, y0, x + half + contact + reach, y1))
            flipped = placement.flips[name]
            left_net = device.drain if flipped else device.source
            right_net = device.source if flipped else device.drain
            for column_x, net in ((x - half - contact, left_net), (x + half + contact, right_net)):
                key = (column_x, kind)
                if key in pieces and pieces[key][0] != net:
                    raise GridError(f"{placement.cell}: two nets on one diffusion at x={column_x} nm")
                low, high = y0, y1
                if key in pieces:
                    low, high = min(low, pieces[key][1]), max(high, pieces[key][2])
                pieces[key] = (net, low, high)
                columns.setdefault(column_x, "diffusion")
        if x in columns:
            raise GridError(f"{placement.cell}: gate and contact column coincide at x={x} nm")
        columns[x] = "gate"
        gates[x] = gate_net
        poly_low = n_top + template.rule["Gat.d"]
        poly_high = p_bottom - template.rule["Gat.d"]
        if "n" in kinds:
            poly_low = row_top(devices[slot["n"]], template)[0] - template.rule["Gat.c"]
        if "p" in kinds:
            poly_high = row_top(devices[slot["p"]], template)[1] + template.rule["Gat.c"]
        polys.append((x - half, poly_low, x + half, poly_high))

    order = sorted(columns)
    for first, second in zip(order, order[1:]):
        if second - first < pitch:
            raise GridError(f"{placement.cell}: columns at {first} and {second} nm are closer than one pitch")
    index = {x: i for i, x in enumerate(order)}
    grid = Grid(width, [(x, columns[x]) for x in order], {index[x]: net for x, net in gates.items()},
                tracks, rows, activ=activ, polys=polys)

    # contact strips
    for (column_x, kind), (net, y0, y1) in sorted(pieces.items()):
        on = [t for t in rows[kind] if y0 + reach <= t <= y1 - reach]
        if not on:
            raise GridError(f"{placement.cell}: the diffusion of {net} at x={column_x} nm has no room for a contact")
        on = sorted(on)
        # a supply strip leaves its last track free for wires that pass between the rows
        if net in supplies and len(on) > 1:
            on = on[:-1] if kind == "n" else on[1:]
        grid.strips.append(Strip(net, kind, index[column_x], on, net in supplies))

    # gate contact places, clear of every diffusion
    space_contact = template.rule["Cnt.e"]
    space_poly = template.rule["Gat.d"]
    half_contact = template.rule["Cnt.a"] // 2
    for slot in placement.slots:
        x = slot["x"]
        pad = max(slot["l"] // 2, template.poly_pad // 2)
        places = []
        for t, y in enumerate(tracks):
            contact = (x - half_contact, y - half_contact, x + half_contact, y + half_contact)
            poly = (x - pad, y - template.poly_pad // 2, x + pad, y + template.poly_pad // 2)
            if all(_distance(contact, box) >= space_contact and _distance(poly, box) >= space_poly for box in activ):
                places.append(t)
        if not places:
            raise GridError(f"{placement.cell}: gate at x={x} nm has no place for a contact")
        grid.candidates[index[x]] = places
    return grid


def _distance(first, second):
    gap_x = max(0, second[0] - first[2], first[0] - second[2])
    gap_y = max(0, second[1] - first[3], first[1] - second[3])
    if gap_x == 0 and gap_y == 0:
        return -1
    return (gap_x ** 2 + gap_y ** 2) ** 0.5
