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
    for box in grid.polys:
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
        if strip.to_rail and strip.kind == "n":
            low = template.vss_y
        if strip.to_rail and strip.kind == "p":
            high = template.vdd_y
        shapes["metal1"].insert(_box(x - half_wire, low, x + half_wire, high))
        for t in (first, last):
            if (strip.column, t) in wide:
                shapes["metal1"].insert(_box(x - reach_wide, ys[t] - half_wire, x + reach_wide, ys[t] + half_wire))
        # same-net node just past the end: close the gap
        for t in (first - 1, last + 1):
            if 0 <= t < len(ys) and route.nodes.get((strip.column, t)) == strip.net:
                y = ys[t]
                shapes["metal1"].insert(_box(x - half_wire, min(y, low) - half_wire, x + half_wire, max(y, high) + half_wire))

    # wires
    for (column, t), net in route.nodes.items():
        if net in supplies:
            continue
        x, y = xs[column], ys[t]
        shapes["metal1"].insert(_box(x - half_wire, y - half_wire, x + half_wire, y + half_wire))
    for ((c0, t0), (c1, t1)), net in route.edges.items():
        shapes["metal1"].insert(_box(xs[c0] - half_wire, ys[t0] - half_wire, xs[c1] + half_wire, ys[t1] + half_wire))

    # neighbouring nodes of one net are joined even where the route has no edge,
    # because a pad or endcap between them would leave a notch under M1.b
    for (column, t), net in route.nodes.items():
        if net in supplies:
            continue
        for other in ((column + 1, t), (column, t + 1)):
            if route.nodes.get(other) != net:
                continue
            (c1, t1) = other
            shapes["metal1"].insert(_box(xs[column] - half_wire, ys[t] - half_wire, xs[c1] + half_wire, ys[t1] + half_wire))

    # metal2 crossings
    rule = template.rule
    half_metal2 = rule["M2.a"] // 2
    reach_metal2 = rule["V1.a"] // 2 + rule["M2.c1"]
    for column, low, high in _runs(route.metal2):
        # a short hop is lengthened at both ends to reach M2.d
        length = ys[high] - ys[low] + 2 * reach_metal2
        short = max(0, -(-rule["M2.d"] * 1000 // rule["M2.a"]) - length)
        grow = (short + 9) // 10 * 5
        shapes["metal2"].insert(_box(xs[column] - half_metal2, ys[low] - reach_metal2 - grow,
                                     xs[column] + half_metal2, ys[high] + reach_metal2 + grow))
    half_via = rule["V1.a"] // 2
    for column, t in route.vias:
        x, y = xs[column], ys[t]
        shapes["via1"].insert(_box(x - half_via, y - half_via, x + half_via, y + half_via))
        reach = half_via + rule["M2.c1"]
        shapes["metal2"].insert(_box(x - half_metal2, y - reach, x + half_metal2, y + reach))
        reach = half_via + rule["V1.c1"]
        shapes["metal1"].insert(_box(x - reach, y - half_via - rule["V1.c"], x + reach, y + half_via + rule["V1.c"]))

    # gate contacts
    lengths = {slot["x"]: slot["l"] for slot in placement.slots}
    for column, t in route.contacts:
        x, y = xs[column], ys[t]
        shapes["cont"].insert(_box(x - half_contact, y - half_contact, x + half_contact, y + half_contact))
        if (column, t) in wide:
            shapes["metal1"].insert(_box(x - reach_wide, y - half_wire, x + reach_wide, y + half_wire))
        else:
            shapes["metal1"].insert(_box(x - half_wire, y - half_wire - endcap, x + half_wire, y + half_wire + endcap))
        poly_half = max(lengths[x] // 2, half_pad)
        shapes["gatpoly"].insert(_box(x - poly_half, y - half_pad, x + poly_half, y + half_pad))
        line = next(box for box in grid.polys if box[0] + box[2] == 2 * x)
        shapes["gatpoly"].insert(_box(line[0], min(y, line[1]), line[2], max(y, line[3])))
    for (c0, t0), (c1, t1) in zip(route.contacts, route.contacts[1:]):
        if c0 == c1 and t1 == t0 + 1:
            x = xs[c0]
            shapes["metal1"].insert(_box(x - half_wire, ys[t0], x + half_wire, ys[t1]))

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


def _runs(metal2):
    """Vertical Metal2 runs as (column, lowest track, highest track)."""
    spans = sorted((c0, min(t0, t1), max(t0, t1)) for ((c0, t0), (c1, t1)) in metal2)
    runs = []
    for column, low, high in spans:
        if runs and runs[-1][0] == column and runs[-1][2] == low:
            runs[-1][2] = high
        else:
            runs.append([column, low, high])
    return runs


def _label(shapes, text, point, size):
    label = db.Text(text, db.Trans(point))
    label.size = size
    label.halign = db.HAlign.HAlignCenter
    label.valign = db.VAlign.VAlignCenter
    shapes.insert(label)
