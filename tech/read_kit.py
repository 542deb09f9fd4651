#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from collections import Counter
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

KIT_NAME = "ihp-sg13g2"
GRID = Decimal("0.005")
AREA_STEP = Decimal("0.001")

CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
MAIN_RULES = "libs.tech/klayout/tech/drc/docs/main_rules.md"
EXTRA_RULES = "libs.tech/klayout/tech/drc/docs/extra_rules.md"
LAYERS_DEF = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
DECK_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
INPUTS = sorted([CELL_LEF, TECH_LEF, CELL_GDS, MAIN_RULES, EXTRA_RULES, LAYERS_DEF, DECK_VALUES])

RULES = (
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j", "NW.a", "NW.d",
)

# the DRC documentation tables have no row for these, but the deck checks them
DECK_ONLY_RULES = ("NW.d",)

LAYERS = (
    ("activ", "activ_drw"),
    ("gatpoly", "gatpoly_drw"),
    ("cont", "cont_drw"),
    ("metal1", "metal1_drw"),
    ("metal1_pin", "metal1_pin"),
    ("metal1_text", "metal1_text"),
    ("via1", "via1_drw"),
    ("metal2", "metal2_drw"),
    ("metal2_pin", "metal2_pin"),
    ("metal2_text", "metal2_text"),
    ("psd", "psd_drw"),
    ("nwell", "nwell_drw"),
    ("prboundary", "prboundary_drw"),
)

LEF_BLOCKS = {
    "SITE", "MACRO", "PIN", "PORT", "OBS", "PROPERTYDEFINITIONS", "UNITS",
    "LAYER", "VIA", "VIARULE", "SPACING", "NONDEFAULTRULE",
}


class KitError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise KitError(f"{path}: file not found")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot be read ({error.__class__.__name__})")


def decimal(path, line, text):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise KitError(f"{path}:{line}: '{text}' is not a number")
    if not value.is_finite():
        raise KitError(f"{path}:{line}: '{text}' is not a number")
    return value


# lef

class Block:
    def __init__(self, kind, name, line):
        self.kind = kind
        self.name = name
        self.line = line
        self.statements = []
        self.blocks = []

    def find(self, keyword):
        for line, words in self.statements:
            if words[0].upper() == keyword:
                return line, words
        return None, None


def parse_lef(path, text):
    root = Block("LIBRARY", None, 0)
    stack = [root]
    for line, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == "END":
            if len(stack) == 1:
                if words[1:2] == ["LIBRARY"]:
                    return root
                raise KitError(f"{path}:{line}: END with no open block")
            block = stack.pop()
            if block.name is not None and words[1:2] != [block.name]:
                raise KitError(f"{path}:{line}: '{raw.strip()}' does not close {block.kind} {block.name}")
            continue
        if keyword in LEF_BLOCKS and ";" not in words:
            name = words[1] if len(words) > 1 and keyword not in ("PORT", "OBS") else None
            block = Block(keyword, name, line)
            stack[-1].blocks.append(block)
            stack.append(block)
            continue
        stack[-1].statements.append((line, words))
    where = " inside " + " ".join(f"{b.kind} {b.name or ''}".strip() for b in stack[1:]) if len(stack) > 1 else ""
    raise KitError(f"{path}: ends without END LIBRARY{where}")


def lef_size(path, block):
    line, words = block.find("SIZE")
    if words is None or len(words) < 5 or words[2].upper() != "BY":
        raise KitError(f"{path}:{block.line}: {block.kind} {block.name} has no SIZE w BY h")
    return decimal(path, line, words[1]), decimal(path, line, words[3])


def read_cell_lef(path):
    root = parse_lef(path, read_text(path))

    macros = {}
    for block in root.blocks:
        if block.kind != "MACRO":
            continue
        _, words = block.find("CLASS")
        _, site = block.find("SITE")
        width, height = lef_size(path, block)
        rails = {"GROUND": [], "POWER": []}
        for pin in block.blocks:
            if pin.kind != "PIN":
                continue
            _, use = pin.find("USE")
            if use is None or len(use) < 2 or use[1].upper() not in rails:
                continue
            for port in pin.blocks:
                layer = None
                for line, statement in port.statements:
                    if statement[0].upper() == "LAYER":
                        layer = statement[1]
                    elif statement[0].upper() == "RECT" and layer == "Metal1":
                        if len(statement) < 6:
                            raise KitError(f"{path}:{line}: RECT needs four numbers")
                        rect = [decimal(path, line, word) for word in statement[1:5]]
                        rails[use[1].upper()].append(rect)
        macros[block.name] = {
            "class": words[1].upper() if words and len(words) > 1 else None,
            "site": site[1] if site and len(site) > 1 else None,
            "width": width,
            "height": height,
            "vss": rails["GROUND"],
            "vdd": rails["POWER"],
        }

    sites = {}
    for block in root.blocks:
        if block.kind == "SITE":
            sites[block.name] = lef_size(path, block)
    if not sites:
        raise KitError(f"{path}: no SITE")
    if not macros:
        raise KitError(f"{path}: no MACRO")

    used = Counter(macro["site"] for macro in macros.values() if macro["site"] in sites)
    if not used:
        raise KitError(f"{path}: no MACRO names a SITE defined in the file")
    site_name = min(used, key=lambda name: (-used[name], name))
    return site_name, sites[site_name], macros


def read_tech_lef(path):
    root = parse_lef(path, read_text(path))
    tracks = {}
    for name in ("Metal1", "Metal2"):
        block = next((b for b in root.blocks if b.kind == "LAYER" and b.name == name), None)
        if block is None:
            raise KitError(f"{path}: no LAYER {name}")
        entry = {}
        for key in ("DIRECTION", "PITCH", "OFFSET"):
            line, words = block.find(key)
            if words is None or len(words) != 3:
                raise KitError(f"{path}:{block.line}: LAYER {name} has no {key}")
            entry[key] = words[1].upper() if key == "DIRECTION" else decimal(path, line, words[1])
        tracks[name] = entry
    return tracks


# rule tables

def read_rule_table(path):
    rules = {}
    columns = None
    for line, raw in enumerate(read_text(path).splitlines(), 1):
        text = raw.strip()
        if not text.startswith("|"):
            continue
        cells = [cell.strip() for cell in text.split("|")]
        if cells and cells[-1] == "":
            cells.pop()
        if "Rule" in cells:
            values = [i for i, cell in enumerate(cells) if cell.startswith("Value")]
            if not values:
                raise KitError(f"{path}:{line}: rule table has no Value column")
            columns = (cells.index("Rule"), values[0])
            descriptions = [i for i, cell in enumerate(cells) if cell == "Description"]
            columns += (descriptions[0] if descriptions else None,)
            continue
        if set(text) <= set("|-: "):
            continue
        if columns is None:
            raise KitError(f"{path}:{line}: table row before the |Rule|...|Value| header")
        rule_column, value_column, description_column = columns
        if len(cells) <= value_column:
            raise KitError(f"{path}:{line}: row has no Value cell")
        try:
            value = Decimal(cells[value_column])
        except InvalidOperation:
            continue
        if not value.is_finite():
            continue
        description = cells[description_column] if description_column is not None else ""
        rules.setdefault(cells[rule_column], (value, description))
    if columns is None:
        raise KitError(f"{path}: no |Rule|...|Value| table")
    return rules


def deck_key(name):
    return name.replace(".", "_")


def read_deck_values(path):
    text = read_text(path)
    try:
        data = json.loads(text, parse_float=Decimal, parse_int=Decimal)
    except json.JSONDecodeError as error:
        raise KitError(f"{path}:{error.lineno}: not valid JSON ({error.msg})")
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise KitError(f"{path}: no \"drc_rules\" object")
    return values


def deck_value(path, values, name):
    value = values[deck_key(name)]
    if not isinstance(value, Decimal) or not value.is_finite():
        raise KitError(f"{path}: {deck_key(name)} is not a number ({value!r})")
    return value


def read_rules(main_path, extra_path, deck_path):
    tables = {name: (value, extra_path) for name, value in read_rule_table(extra_path).items()}
    tables.update({name: (value, main_path) for name, value in read_rule_table(main_path).items()})
    deck = read_deck_values(deck_path)

    for name in DECK_ONLY_RULES:
        if deck_key(name) not in deck:
            raise KitError(f"{deck_path}: no {deck_key(name)} (rule {name})")

    chosen = {}
    for name in RULES:
        if name in tables:
            (value, description), source = tables[name]
            if deck_key(name) in deck:
                other = deck_value(deck_path, deck, name)
                if other != value:
                    raise KitError(f"rule {name} is {value} in {source} but {other} in {deck_path}")
            chosen[name] = (value, description)
        elif name in DECK_ONLY_RULES:
            chosen[name] = (deck_value(deck_path, deck, name), "")
        else:
            raise KitError(f"rule {name} is in neither {main_path} nor {extra_path}")
    return chosen


def read_layer_numbers(path):
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|polygons|labels|input)\(\s*(\d+)\s*,\s*(\d+)\s*\)")
    numbers = {}
    for raw in read_text(path).splitlines():
        match = pattern.match(raw)
        if match:
            numbers.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    if not numbers:
        raise KitError(f"{path}: no layer definitions like 'activ_drw = get_polygons(1, 0)'")
    return numbers


# gds

def read_gds(path):
    if not path.is_file():
        raise KitError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        message = " ".join(str(error).split())
        raise KitError(f"{path}: klayout cannot read it ({message})")
    if layout.cells() == 0:
        raise KitError(f"{path}: holds no cells")
    return layout


def layer_region(layout, cell, layer, shift):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged().moved(shift)


def boundary_layer(layout, path, deck_layer):
    # the kit cells may draw prBoundary on another datatype than the deck's drawing one
    drawn = sorted(
        (info.layer, info.datatype)
        for info in (layout.get_info(index) for index in layout.layer_indexes())
        if info.layer == deck_layer[0]
    )
    if deck_layer in drawn:
        return deck_layer
    if len(drawn) == 1:
        return drawn[0]
    raise KitError(f"{path}: cannot tell the cell boundary layer among {drawn or 'none'} on layer {deck_layer[0]}")


def text_layer(layout, path, cells, metal_layer):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != metal_layer:
            continue
        for cell in cells:
            shapes = cell.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            if not shapes.at_end():
                found.add((info.layer, info.datatype))
                break
    if len(found) != 1:
        raise KitError(f"{path}: expected the cells' labels on one datatype of layer {metal_layer}, found {sorted(found) or 'none'}")
    return found.pop()


def full_width_bands(region, width, height):
    window = db.Box(0, -height, width, 2 * height)
    gaps = sorted((p.bbox().bottom, p.bbox().top) for p in (db.Region(window) - region).each())
    bands = []
    y = window.bottom
    for bottom, top in gaps:
        if bottom > y:
            bands.append((y, bottom))
        y = max(y, top)
    if y < window.top:
        bands.append((y, window.top))
    return bands


def band_at(bands, y):
    for bottom, top in bands:
        if bottom <= y <= top:
            return bottom, top
    return None


def single(values):
    values = set(values)
    return values.pop() if len(values) == 1 else None


def side_distance(region, width):
    distances = [min(p.bbox().left, width - p.bbox().right) for p in region.each()]
    return min(distances) if distances else None


def measure_cell(layout, cell, layers, box, site):
    shift = db.Vector(-box.left, -box.bottom)
    width, height = box.width(), box.height()
    region = {name: layer_region(layout, cell, layers[name], shift) for name in
              ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")}
    value = {}

    # tie strips
    activ_bands = full_width_bands(region["activ"], width, height)
    ties = {"vss": band_at(activ_bands, 0), "vdd": band_at(activ_bands, height)}
    value["tie.vss_activ"] = ties["vss"]
    value["tie.vdd_activ"] = ties["vdd"]
    tie_boxes = db.Region()
    for band in ties.values():
        if band is not None:
            tie_boxes.insert(db.Box(0, band[0], width, band[1]))

    # tie contacts
    contacts = {}
    for side, band in ties.items():
        inside = db.Region(db.Box(0, band[0], width, band[1])) if band else db.Region()
        contacts[side] = [p.bbox() for p in region["cont"].inside(inside).each()]
    every = contacts["vss"] + contacts["vdd"]
    sizes = single((b.width(), b.height()) for b in every)
    value["tie.contact"] = sizes[0] if sizes and sizes[0] == sizes[1] else None
    value["tie.contact_x"] = single(b.left % site for b in every)
    value["tie.vss_contact_y"] = single(b.bottom for b in contacts["vss"])
    value["tie.vdd_contact_y"] = single(b.bottom for b in contacts["vdd"])

    # nwell
    nwell = region["nwell"].bbox() if not region["nwell"].is_empty() else None
    value["nwell.bottom"] = nwell.bottom if nwell else None
    value["nwell.top"] = nwell.top if nwell else None
    value["nwell.overhang"] = single([-nwell.left, nwell.right - width]) if nwell else None

    # psd
    tie_psd = []
    if ties["vss"]:
        vss_box = db.Region(db.Box(0, ties["vss"][0], width, ties["vss"][1]))
        tie_psd = list(region["psd"].interacting(vss_box).each())
    pmos_psd = [p for p in region["psd"].overlapping(region["nwell"]).each() if p not in tie_psd]
    value["psd.tie"] = (tie_psd[0].bbox().bottom, tie_psd[0].bbox().top) if len(tie_psd) == 1 else None
    value["psd.pmos"] = (pmos_psd[0].bbox().bottom, pmos_psd[0].bbox().top) if len(pmos_psd) == 1 else None
    overhangs = [(-p.bbox().left, p.bbox().right - width) for p in tie_psd + pmos_psd]
    value["psd.overhang"] = single(x for pair in overhangs for x in pair)

    # diffusions
    pieces = (region["activ"] - tie_boxes).merged()
    transistors = pieces.overlapping(region["gatpoly"])
    straps = pieces.not_overlapping(region["gatpoly"]).interacting(tie_boxes)
    nmos = transistors.not_overlapping(region["nwell"])
    pmos = transistors.overlapping(region["nwell"])
    value["rows.nmos_bottom"] = min((p.bbox().bottom for p in nmos.each()), default=None)
    value["rows.pmos_top"] = max((p.bbox().top for p in pmos.each()), default=None)

    # side clearance, leaving out ties, rails and their straps
    metal_bands = full_width_bands(region["metal1"], width, height)
    rails = db.Region()
    for y in (0, height):
        band = band_at(metal_bands, y)
        if band:
            rails.insert(db.Box(0, band[0], width, band[1]))
    metal = (region["metal1"] - rails).merged()
    value["edge.activ"] = side_distance(pieces - straps, width)
    value["edge.gatpoly"] = side_distance(region["gatpoly"], width)
    value["edge.metal1"] = side_distance(metal.not_interacting(rails), width)
    return value


def rail_values(macro):
    rails = {}
    for side in ("vss", "vdd"):
        spans = [rect for rect in macro[side] if rect[0] <= 0 and rect[2] >= macro["width"]]
        rails[side] = single((rect[1], rect[3]) for rect in spans)
    value = {"rail.width": None, "rail.vss_y": None, "rail.vdd_y": None}
    if rails["vss"] and rails["vdd"]:
        value["rail.width"] = single(top - bottom for bottom, top in rails.values())
    if rails["vss"]:
        value["rail.vss_y"] = sum(rails["vss"]) / 2
    if rails["vdd"]:
        value["rail.vdd_y"] = sum(rails["vdd"]) / 2
    return value


def in_um(value, dbu):
    if value is None:
        return None
    if isinstance(value, tuple):
        return tuple(Decimal(v) * dbu for v in value)
    return Decimal(value) * dbu


def mode(values):
    counts = Counter(v for v in values if v is not None)
    if not counts:
        return None, 0
    best = min(counts, key=lambda v: (-counts[v], v))
    return best, counts[best]


# output

def on_grid(value):
    value = (value / GRID).to_integral_value(rounding=ROUND_HALF_UP) * GRID
    return value + 0


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        raise TypeError(value)
    if isinstance(value, int):
        return str(value)
    if isinstance(value, Decimal):
        text = f"{value:.3f}".rstrip("0")
        text = text + "0" if text.endswith(".") else text
        return "0.0" if text in ("-0.0", "0.0") else text
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    raise TypeError(value)


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else toml_value(key)


def write_toml(sections):
    lines = ["# generated by tech/read_kit.py from the IHP SG13G2 kit; do not edit"]
    for name, entries in sections:
        lines.append("")
        lines.append(f"[{name}]")
        for key, value in entries:
            if key.startswith("#"):
                lines.append(key)
            else:
                lines.append(f"{toml_key(key)} = {toml_value(value)}")
    return "\n".join(lines) + "\n"


def build(kit):
    site_name, (site_width, site_height), macros = read_cell_lef(kit / CELL_LEF)
    tracks = read_tech_lef(kit / TECH_LEF)
    rules = read_rules(kit / MAIN_RULES, kit / EXTRA_RULES, kit / DECK_VALUES)
    numbers = read_layer_numbers(kit / LAYERS_DEF)

    gds_path = kit / CELL_GDS
    layout = read_gds(gds_path)
    dbu = Decimal(str(layout.dbu))

    def to_dbu(value):
        return int((value / dbu).to_integral_value(rounding=ROUND_HALF_UP))

    layers = {}
    notes = []
    for name, deck_name in LAYERS:
        if deck_name in numbers:
            layers[name] = numbers[deck_name]
        elif not name.endswith("_text"):
            raise KitError(f"{kit / LAYERS_DEF}: no layer {deck_name}")
    deck_boundary = layers["prboundary"]
    layers["prboundary"] = boundary_layer(layout, gds_path, deck_boundary)
    if layers["prboundary"] != deck_boundary:
        notes.append(f"# prboundary as drawn in the kit cells; layers_def.drc gives {deck_boundary[0]}/{deck_boundary[1]}")

    # one-row core cells present in both views
    row_height = to_dbu(site_height)
    boundary_index = layout.find_layer(*layers["prboundary"])
    cells = []
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        macro = macros.get(cell.name)
        if boundary_index is None or macro is None or macro["class"] != "CORE":
            continue
        box = db.Region(cell.begin_shapes_rec(boundary_index)).bbox()
        if box.empty() or box.height() != row_height or to_dbu(macro["height"]) != row_height:
            continue
        cells.append((cell, box))
    if not cells:
        raise KitError(f"{gds_path}: no cell with a one-row prBoundary matches a CORE macro in {kit / CELL_LEF}")

    for name in ("metal1_text", "metal2_text"):
        if name not in layers:
            metal = layers[name.replace("_text", "")][0]
            layers[name] = text_layer(layout, gds_path, [cell for cell, _ in cells], metal)

    site = to_dbu(site_width)
    measured = {}
    for cell, box in cells:
        value = rail_values(macros[cell.name])
        for key, number in measure_cell(layout, cell, layers, box, site).items():
            value[key] = in_um(number, dbu)
        measured[cell.name] = value

    total = len(measured)
    chosen = {}
    agree = []
    keys = list(next(iter(measured.values())))
    for key in keys:
        values = [measured[name][key] for name in measured]
        if key.startswith("edge."):
            present = [v for v in values if v is not None]
            best = min(present) if present else None
            count = sum(v == best for v in values) if present else 0
        else:
            best, count = mode(values)
        if best is None:
            raise KitError(f"{gds_path}: no kit cell gives a value for {key}")
        chosen[key] = best
        agree.append((key, f"{count} of {total}"))

    def grid(value):
        return [on_grid(v) for v in value] if isinstance(value, tuple) else on_grid(value)

    def section(name):
        prefix = name + "."
        return [(key[len(prefix):], grid(chosen[key])) for key in keys if key.startswith(prefix)]

    rule_entries = []
    areas = [name for name in RULES if "area" in rules[name][1].lower()]
    if areas:
        rule_entries.append((f"# areas in um2, kept to {AREA_STEP}: {', '.join(areas)}", None))
    for name in RULES:
        value = rules[name][0]
        if name in areas:
            value = value.quantize(AREA_STEP, rounding=ROUND_HALF_UP)
        else:
            value = on_grid(value)
        rule_entries.append((name, value))

    sections = [
        ("kit", [("name", KIT_NAME), ("files", INPUTS), ("cells", total)]),
        ("layers", [(n, list(layers[n])) for n, _ in LAYERS] + [(note, None) for note in notes]),
        ("rules", rule_entries),
        ("cell", [("height", on_grid(site_height)), ("site", on_grid(site_width)), ("site_name", site_name)]),
        ("rail", section("rail")),
        ("tie", section("tie")),
        ("nwell", section("nwell")),
        ("psd", section("psd")),
        ("rows", section("rows")),
        ("tracks", [
            ("metal1_direction", tracks["Metal1"]["DIRECTION"]),
            ("metal1_pitch", on_grid(tracks["Metal1"]["PITCH"])),
            ("metal1_offset", on_grid(tracks["Metal1"]["OFFSET"])),
            ("metal2_direction", tracks["Metal2"]["DIRECTION"]),
            ("metal2_pitch", on_grid(tracks["Metal2"]["PITCH"])),
            ("metal2_offset", on_grid(tracks["Metal2"]["OFFSET"])),
        ]),
        ("edge", section("edge")),
        ("agree", agree),
    ]
    return write_toml(sections), measured, chosen


def show(value):
    if isinstance(value, tuple):
        return "..".join(format(v.normalize(), "f") for v in value)
    return format(value.normalize(), "f") if isinstance(value, Decimal) else str(value)


def report(measured, chosen):
    for key, best in chosen.items():
        odd = [f"{name}={show(measured[name][key])}" for name in measured if measured[name][key] != best]
        print(f"{key} = {show(best)}, {len(odd)} cells differ" + (": " + " ".join(odd) if odd else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the SG13G2 template rule table from the kit.")
    parser.add_argument("--name", default=KIT_NAME)
    parser.add_argument("--kit", type=Path)
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent / "sg13g2_template.toml")
    parser.add_argument("--verbose", action="store_true", help="list the kit cells that differ from each chosen value")
    args = parser.parse_args(argv)

    try:
        if args.name != KIT_NAME:
            raise KitError(f"no template is defined for kit '{args.name}'; only {KIT_NAME} is known")
        kit = args.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise KitError("PDK_ROOT is not set and no --kit was given")
            kit = Path(os.environ["PDK_ROOT"]) / KIT_NAME
        if not kit.is_dir():
            raise KitError(f"{kit}: kit folder not found")
        text, measured, chosen = build(kit)
        try:
            args.out.write_text(text, encoding="utf-8", newline="\n")
        except OSError as error:
            raise KitError(f"{args.out}: cannot be written ({error.strerror})")
    except KitError as error:
        print(f"read_kit: {error}", file=sys.stderr)
        return 1
    if args.verbose:
        report(measured, chosen)
    return 0


if __name__ == "__main__":
    sys.exit(main())
