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
    rule = template.rule
    width = grid.width
    height = template.height
    half_wire = template.wire // 2
    half_contact = rule["Cnt.a"] // 2
    half_pad = template.poly_pad // 2
    xs = grid.xs
    ys = grid.ys
    supplies = {cell.power: "vdd", cell.ground: "vss"}
    metal1 = {}
    metal2 = {}

    def wire(net, box):
        metal1.setdefault(net, db.Region()).insert(box)

    def upper(net, box):
        metal2.setdefault(net, db.Region()).insert(box)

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

    # devices and diffusion strips
    for box in grid.activ:
        shapes["activ"].insert(_box(*box))
    for strip in grid.strips:
        x = xs[strip.column]
        for y in strip.contacts:
            shapes["cont"].insert(_box(x - half_contact, y - half_contact, x + half_contact, y + half_contact))
        wire(strip.net, _box(x - half_wire, strip.low, x + half_wire, strip.high))

    # gate lines, straps and gate contacts, each line running on to its contacts
    chosen = {}
    for column, t in route.contacts:
        chosen.setdefault(column, []).append(t)
    for group in grid.groups:
        for line in group.lines:
            low, high = line.box[1], line.box[3]
            if line.reach is not None:
                low, high = min(low, line.reach - half_pad), max(high, line.reach + half_pad)
            for t in chosen.get(line.column, []):
                if (line.column, t) in group.places:
                    low, high = min(low, ys[t] - half_pad), max(high, ys[t] + half_pad)
            shapes["gatpoly"].insert(_box(line.box[0], low, line.box[2], high))
        for strap in group.straps:
            shapes["gatpoly"].insert(_box(*strap))
        for column, t in group.places:
            if t not in chosen.get(column, []):
                continue
            x, y = xs[column], ys[t]
            line = next((line for line in group.lines if line.column == column), None)
            poly_half = max(line.length // 2 if line else 0, half_pad)
            shapes["gatpoly"].insert(_box(x - poly_half, y - half_pad, x + poly_half, y + half_pad))
            shapes["cont"].insert(_box(x - half_contact, y - half_contact, x + half_contact, y + half_contact))
            pad_x, pad_y = (size // 2 for size in template.contact_pad)
            wire(group.net, _box(x - pad_x, y - pad_y, x + pad_x, y + pad_y))

    # wires of both layers; neighbouring nodes of one row and net are joined, as the
    # gap between them is under the space rule
    for (column, t), net in route.nodes.items():
        if net in supplies:
            continue
        wire(net, _box(xs[column] - half_wire, ys[t] - half_wire, xs[column] + half_wire, ys[t] + half_wire))
        if route.nodes.get((column + 1, t)) == net:
            wire(net, _box(xs[column] - half_wire, ys[t] - half_wire, xs[column + 1] + half_wire, ys[t] + half_wire))
    for ((c0, t0), (c1, t1)), net in route.edges.items():
        wire(net, _box(xs[c0] - half_wire, ys[t0] - half_wire, xs[c1] + half_wire, ys[t1] + half_wire))
    half_metal2 = rule["M2.a"] // 2
    for (column, t), net in route.metal2_nodes.items():
        x, y = xs[column], ys[t]
        upper(net, _box(x - half_metal2, y - half_metal2, x + half_metal2, y + half_metal2))
        if route.metal2_nodes.get((column + 1, t)) == net:
            upper(net, _box(x - half_metal2, y - half_metal2, xs[column + 1] + half_metal2, y + half_metal2))
    for ((c0, t0), (c1, t1)), net in route.metal2.items():
        upper(net, _box(xs[c0] - half_metal2, ys[t0] - half_metal2, xs[c1] + half_metal2, ys[t1] + half_metal2))

    # vias with their pads, endcaps along x
    half_via = rule["V1.a"] // 2
    pad1 = [size // 2 for size in template.via_pad_metal1]
    pad2 = [size // 2 for size in template.via_pad_metal2]
    for column, t in route.vias:
        x, y = xs[column], ys[t]
        net = route.nodes[(column, t)]
        shapes["via1"].insert(_box(x - half_via, y - half_via, x + half_via, y + half_via))
        wire(net, _box(x - pad1[0], y - pad1[1], x + pad1[0], y + pad1[1]))
        upper(net, _box(x - pad2[0], y - pad2[1], x + pad2[0], y + pad2[1]))

    # pins: a bar tall enough for the platform's Via1 pad
    pin_half = template.via_pad_metal1[1] // 2
    text_size = 200
    for net, ((c0, t0), (c1, t1)) in sorted(route.pins.items()):
        box = _box(xs[c0] - half_wire, ys[t0] - pin_half, xs[c1] + half_wire, ys[t1] + pin_half)
        wire(net, box)
        shapes["metal1_pin"].insert(box)
        _label(shapes["metal1_text"], net, box.center(), text_size)

    for net, region in sorted(metal1.items()):
        shapes["metal1"].insert(close_notches(region, rule["M1.b"]))
    for net, region in sorted(metal2.items()):
        shapes["metal2"].insert(close_notches(region, rule["M2.b"]))

    # supply pins and node labels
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
