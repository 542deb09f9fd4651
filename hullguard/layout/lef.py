import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_text": (10, 25),
    "prboundary": (189, 4),
}

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


class LefError(Exception):
    pass


def _um(value, dbu, source):
    microns = round(value * dbu, 3)
    if abs(microns - value * dbu) > 1e-9:
        raise LefError(f"{source}: coordinate {value * dbu} um is off the 0.001 um grid")
    text = f"{microns:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _layer_index(layout, layers, key, source):
    if key not in layers:
        raise LefError(f"{source}: layer map has no entry for {key}")
    layer, datatype = layers[key]
    return layout.find_layer(layer, datatype)


def _flat_polygons(cell, index):
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return list(region.merged().each())


def _overlaps(first, second):
    if not first.bbox().overlaps(second.bbox()):
        return False
    return not (db.Region(first) & db.Region(second)).is_empty()


def _boxes(polygon, layer_name, source):
    if not polygon.is_rectilinear():
        raise LefError(f"{source}: {layer_name} polygon at {polygon.bbox()} is not rectilinear")
    boxes = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not piece.is_box():
            raise LefError(f"{source}: {layer_name} polygon at {polygon.bbox()} does not split into rectangles")
        boxes.append(piece.bbox())
    return boxes


def _check_pins(pins, source):
    names = []
    for pin in pins:
        name = pin.get("name")
        if not name or any(char.isspace() for char in name):
            raise LefError(f"{source}: bad pin name {name!r}")
        if name in names:
            raise LefError(f"{source}: pin {name} is listed twice")
        if pin.get("direction") not in DIRECTIONS:
            raise LefError(f"{source}: pin {name} has direction {pin.get('direction')!r}, expected one of {', '.join(DIRECTIONS)}")
        if pin.get("use") not in USES:
            raise LefError(f"{source}: pin {name} has use {pin.get('use')!r}, expected one of {', '.join(USES)}")
        names.append(name)


class _Nets:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def build_lef(gds_path, cell_name, pins, layers, site="CoreSite", height=3.78):
    gds_path = Path(gds_path)
    source = gds_path.as_posix()

    # read layout
    if not gds_path.is_file():
        raise LefError(f"{source}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{source}: cannot read GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{source}: cell {cell_name} not found")
    dbu = layout.dbu
    _check_pins(pins, source)

    # outline
    boundary_index = _layer_index(layout, layers, "prboundary", source)
    boundary = db.Region()
    if boundary_index is not None:
        boundary = db.Region(cell.shapes(boundary_index))
    if boundary.is_empty():
        raise LefError(f"{source}: cell {cell_name} has no prBoundary")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{source}: prBoundary of {cell_name} starts at "
                       f"({outline.left * dbu:g}, {outline.bottom * dbu:g}) um, not at the origin")
    if abs(outline.height() * dbu - height) > 0.5 * dbu:
        raise LefError(f"{source}: prBoundary of {cell_name} is {outline.height() * dbu:g} um high, "
                       f"the row is {height:g} um")

    # metal and vias
    metal1 = _flat_polygons(cell, _layer_index(layout, layers, "metal1", source))
    metal2 = _flat_polygons(cell, _layer_index(layout, layers, "metal2", source) if "metal2" in layers else None)
    vias = _flat_polygons(cell, _layer_index(layout, layers, "via1", source) if "via1" in layers else None)

    # connectivity through via1
    # nodes 0..len(metal1)-1 are Metal1 polygons, the rest are Metal2 polygons
    nets = _Nets(len(metal1) + len(metal2))
    for via in vias:
        touched = [i for i, polygon in enumerate(metal1) if _overlaps(via, polygon)]
        touched += [len(metal1) + j for j, polygon in enumerate(metal2) if _overlaps(via, polygon)]
        for node in touched[1:]:
            nets.join(touched[0], node)

    # labels
    text_index = _layer_index(layout, layers, "metal1_text", source)
    labels = {}
    if text_index is not None:
        for shape in cell.shapes(text_index).each():
            if shape.is_text():
                text = shape.text
                labels.setdefault(text.string, []).append(text.trans.disp)

    # pin nets
    owner = {}
    pin_nodes = {}
    for pin in pins:
        name = pin["name"]
        if name not in labels:
            raise LefError(f"{source}: pin {name} has no label on Metal1 text in {cell_name}")
        nodes = set()
        for point in labels[name]:
            hits = [i for i, polygon in enumerate(metal1) if polygon.inside(point)]
            where = f"({point.x * dbu:g}, {point.y * dbu:g})"
            if not hits:
                raise LefError(f"{source}: label of pin {name} at {where} lies on no Metal1")
            if len(hits) > 1:
                raise LefError(f"{source}: label of pin {name} at {where} touches {len(hits)} Metal1 polygons")
            root = nets.find(hits[0])
            if root in owner and owner[root] != name:
                raise LefError(f"{source}: pins {owner[root]} and {name} are shorted on one Metal1 net")
            owner[root] = name
            nodes.add(root)
        pin_nodes[name] = nodes

    # shapes per net
    def collect(selected):
        found = {"Metal1": [], "Metal2": []}
        for i, polygon in enumerate(metal1):
            if selected(nets.find(i)):
                found["Metal1"] += _boxes(polygon, "Metal1", source)
        for j, polygon in enumerate(metal2):
            if selected(nets.find(len(metal1) + j)):
                found["Metal2"] += _boxes(polygon, "Metal2", source)
        return found

    def rects(boxes, indent):
        ordered = sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))
        return [f"{indent}RECT {_um(box.left, dbu, source)} {_um(box.bottom, dbu, source)} "
                f"{_um(box.right, dbu, source)} {_um(box.top, dbu, source)} ;" for box in ordered]

    # macro text
    lines = [
        f"# generated by hullguard.layout.lef from {source}",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(outline.width(), dbu, source)} BY {_um(outline.height(), dbu, source)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    # a pin is its net's Metal1; Metal2 inside the cell is an obstruction whatever its net
    for pin in pins:
        name = pin["name"]
        shapes = collect(lambda root: root in pin_nodes[name])
        shapes["Metal2"] = []
        lines += [f"  PIN {name}", f"    DIRECTION {pin['direction']} ;", f"    USE {pin['use']} ;"]
        if pin["use"] != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name, boxes in shapes.items():
            if boxes:
                lines.append(f"      LAYER {layer_name} ;")
                lines += rects(boxes, "        ")
        lines += ["    END", f"  END {name}"]

    obstruction = collect(lambda root: root not in owner)
    obstruction["Metal2"] = collect(lambda root: True)["Metal2"]
    if any(obstruction.values()):
        lines.append("  OBS")
        for layer_name, boxes in obstruction.items():
            if boxes:
                lines.append(f"    LAYER {layer_name} ;")
                lines += rects(boxes, "      ")
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, pins, out_path, layers, site="CoreSite", height=3.78):
    text = build_lef(gds_path, cell_name, pins, layers, site=site, height=height)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_bytes(text.encode("ascii"))
    return out_path


def parse_pins(spec):
    pins = []
    for item in spec.split(","):
        fields = item.strip().split(":")
        if len(fields) != 3 or not all(fields):
            raise LefError(f"--pins: cannot parse {item!r}, expected NAME:DIRECTION:USE")
        pins.append({"name": fields[0], "direction": fields[1].upper(), "use": fields[2].upper()})
    return pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullguard.layout.lef",
                                     description="Write a LEF abstract from a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--pins", required=True, help="NAME:DIRECTION:USE,...")
    parser.add_argument("--site", default="CoreSite")
    parser.add_argument("--height", type=float, default=3.78)
    args = parser.parse_args(argv)
    try:
        write_lef(args.gds, args.cell, parse_pins(args.pins), args.out, LAYERS,
                  site=args.site, height=args.height)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
