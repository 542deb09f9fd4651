from pathlib import Path

import klayout.db as db


def _box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


def draw(cell, placement, grid, route, template, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    layer = {name: layout.layer(number, datatype) for name, (number, datatype) in template.layers.items()}
    shapes = {name: top.shapes(index) for name, index in layer.items()}
    width = grid.width
    height = template.height
    half_wire = template.wire // 2
    endcap = template.endcap
    half_contact = template.rule["Cnt.a"] // 2
    half_pad = template.poly_pad // 2
    xs = [x for x, _ in grid.columns]
    ys = grid.tracks
    supplies = {cell.power: "vdd", cell.ground: "vss"}
    metal1 = {}

    def wire(net, box):
        metal1.setdefault(net, db.Region()).insert(box)

    # outline, wells and implants
    shapes["prboundary"].insert(_box(0, 0, width, height))
    well = template.nwell_overhang
    shapes["nwell"].insert(_box(-well, template.nwell[0], width + well, template.nwell[1]))
    implant = template.psd_overhang
    shapes["psd"].insert(_box(-implant, template.psd_tie[0], width + implant, template.psd_tie[1]))
    shapes["psd"].insert(_box(-implant, template.psd_pmos[0], width + implant, template.psd_pmos[1]))

    # rails and ties, one tie contact per site
    half_rail = template.rail_width // 2
    for y in (template.vss_y, template.vdd_y):
        shapes["metal1"].insert(_box(0, y - half_rail, width, y + half_rail))
    for tie in (template.vss_tie, template.vdd_tie):
        shapes["activ"].insert(_box(0, tie[0], width, tie[1]))
    size = template.tie_contact
    for site in range(width // template.site):
        x = site * template.site + template.tie_contact_x
        for y in template.tie_contact_y.values():
            shapes["cont"].insert(_box(x, y, x + size, y + size))

    # devices
    for box in grid.activ:
        shapes["activ"].insert(_box(*box))
    for box in grid.polys.values():
        shapes["gatpoly"].insert(_box(*box))

    # diffusion strips
    wide = set(route.wide)
    reach_wide = half_contact + endcap
    for strip in grid.strips:
        x = xs[strip.column]
        for y in strip.tracks:
            shapes["cont"].insert(_box(x - half_contact, y - half_contact, x + half_contact, y + half_contact))
        first, last = ys.index(min(strip.tracks)), ys.index(max(strip.tracks))
        low = ys[first] - half_wire - (0 if (strip.column, first) in wide else endcap)
        high = ys[last] + half_wire + (0 if (strip.column, last) in wide else endcap)
        if strip.kind == "n":
            low = strip.outer
        else:
            high = strip.outer
        wire(strip.net, _box(x - half_wire, low, x + half_wire, high))
        for t in (first, last):
            if (strip.column, t) in wide:
                wire(strip.net, _box(x - reach_wide, ys[t] - half_wire, x + reach_wide, ys[t] + half_wire))

    # wires
    for (column, t), net in route.nodes.items():
        if net in supplies:
            continue
        x, y = xs[column], ys[t]
        wire(net, _box(x - half_wire, y - half_wire, x + half_wire, y + half_wire))
    for ((c0, t0), (c1, t1)), net in route.edges.items():
        wire(net, _box(xs[c0] - half_wire, ys[t0] - half_wire, xs[c1] + half_wire, ys[t1] + half_wire))

    # neighbouring nodes of one net are joined even where the route has no edge,
    # because a pad or endcap between them would leave a notch under M1.b
    for (column, t), net in route.nodes.items():
        if net in supplies:
            continue
        for other in ((column + 1, t), (column, t + 1)):
            if route.nodes.get(other) != net:
                continue
            (c1, t1) = other
            wire(net, _box(xs[column] - half_wire, ys[t] - half_wire, xs[c1] + half_wire, ys[t1] + half_wire))

    # metal2 and vias
    rule = template.rule
    half_metal2 = rule["M2.a"] // 2
    metal2 = {}

    def upper(net, box):
        metal2.setdefault(net, db.Region()).insert(box)

    for (column, t), net in route.metal2_nodes.items():
        x, y = xs[column], ys[t]
        upper(net, _box(x - half_metal2, y - half_metal2, x + half_metal2, y + half_metal2))
        for other in ((column + 1, t), (column, t + 1)):
            if route.metal2_nodes.get(other) == net:
                c1, t1 = other
                upper(net, _box(x - half_metal2, y - half_metal2, xs[c1] + half_metal2, ys[t1] + half_metal2))
    half_via = rule["V1.a"] // 2
    for column, t in route.vias:
        x, y = xs[column], ys[t]
        net = route.nodes[(column, t)]
        shapes["via1"].insert(_box(x - half_via, y - half_via, x + half_via, y + half_via))
        reach = half_via + rule["M2.c1"]
        upper(net, _box(x - half_metal2, y - reach, x + half_metal2, y + reach))
        reach = half_via + rule["V1.c1"]
        wire(net, _box(x - reach, y - half_via - rule["V1.c"], x + reach, y + half_via + rule["V1.c"]))
    for net, region in sorted(metal2.items()):
        shapes["metal2"].insert(close_notches(region, rule["M2.b"]))

    # gate contacts
    for column, t in route.contacts:
        x, y = xs[column], ys[t]
        net = grid.gates[column]
        shapes["cont"].insert(_box(x - half_contact, y - half_contact, x + half_contact, y + half_contact))
        if (column, t) in wide:
            wire(net, _box(x - reach_wide, y - half_wire, x + reach_wide, y + half_wire))
        else:
            wire(net, _box(x - half_wire, y - half_wire - endcap, x + half_wire, y + half_wire + endcap))
        line = grid.polys[column]
        poly_half = max((line[2] - line[0]) // 2, half_pad)
        shapes["gatpoly"].insert(_box(x - poly_half, y - half_pad, x + poly_half, y + half_pad))
        shapes["gatpoly"].insert(_box(line[0], min(y, line[1]), line[2], max(y, line[3])))

    # pads of one gate on neighbouring tracks are merged, as their gap is under Gat.b
    for (c0, t0), (c1, t1) in zip(route.contacts, route.contacts[1:]):
        if c0 == c1 and ys[t1] - ys[t0] - 2 * half_pad < template.rule["Gat.b"]:
            line = grid.polys[c0]
            poly_half = max((line[2] - line[0]) // 2, half_pad)
            shapes["gatpoly"].insert(_box(xs[c0] - poly_half, ys[t0], xs[c0] + poly_half, ys[t1]))

    # each net's Metal1, with gaps and notches under M1.b inside the net filled
    for net, region in sorted(metal1.items()):
        shapes["metal1"].insert(close_notches(region, template.rule["M1.b"]))

    # pins and node labels
    text_size = 200
    for net, ((c0, t0), (c1, t1)) in sorted(route.pins.items()):
        box = _box(xs[c0] - half_wire, ys[t0] - half_wire, xs[c1] + half_wire, ys[t1] + half_wire)
        shapes["metal1_pin"].insert(box)
        _label(shapes["metal1_text"], net, box.center(), text_size)
    for net, side in supplies.items():
        y = template.vdd_y if side == "vdd" else template.vss_y
        shapes["metal1_pin"].insert(_box(0, y - half_rail, width, y + half_rail))
        _label(shapes["metal1_text"], net, db.Point(width // 2, y), text_size)
    for net in cell.labels:
        spots = sorted(v for v, owner in route.nodes.items() if owner == net)
        if not spots:
            raise ValueError(f"{cell.name}: node {net} has no Metal1 to label")
        column, t = spots[0]
        _label(shapes["metal1_text"], net, db.Point(xs[column], ys[t]), text_size)

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return layout


def close_notches(region, space):
    """Fill every gap narrower than the space rule between parts of one net."""
    merged = region.merged()
    for _ in range(3):
        pairs = merged.space_check(space, False, db.Metrics.Projection)
        if pairs.is_empty():
            break
        for pair in pairs.each():
            box = pair.bbox()
            merged.insert(db.Box(box.left // 5 * 5, box.bottom // 5 * 5, -(-box.right // 5) * 5, -(-box.top // 5) * 5))
        merged = merged.merged()
    return merged


def _label(shapes, text, point, size):
    label = db.Text(text, db.Trans(point))
    label.size = size
    label.halign = db.HAlign.HAlignCenter
    label.valign = db.VAlign.VAlignCenter
    shapes.insert(label)
