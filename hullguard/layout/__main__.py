import argparse
import json
import sys
import time
from pathlib import Path

from .draw import draw
from .grid import GridError, build_grid
from .lef import LefError, write_lef
from .netlist import NetlistError, read_cell
from .place import PlaceError, no_good, place, to_json
from .route import RouteError, Unroutable, route
from .template import Template, TemplateError

ATTEMPTS = 5
DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def build(name, cells="cells", out="build", lef="lef", template_path=None):
    template = Template(template_path) if template_path else Template()
    cell = read_cell(Path(cells) / name, name)
    cuts = []
    tried = []
    for attempt in range(1, ATTEMPTS + 1):
        placement = place(cell, template, cuts=cuts)
        placement.attempt = attempt
        grid = build_grid(placement, template, {cell.power, cell.ground})
        try:
            wiring = route(grid, cell, template)
            break
        except Unroutable as reason:
            tried.append(str(reason))
        # Metal2 only where Metal1 cannot cross
        try:
            wiring = route(grid, cell, template, metal2=True)
            break
        except Unroutable as reason:
            tried.append(str(reason))
            cuts.extend(no_good(placement))
    else:
        raise RouteError(f"{name}: no route for {ATTEMPTS} placements: " + "; ".join(tried))

    gds = Path(out) / "gds" / f"{name}.gds"
    draw(cell, placement, grid, wiring, template, gds)
    pins = [{"name": pin, "direction": DIRECTIONS[role][0], "use": DIRECTIONS[role][1]}
            for pin, role in cell.pins.items()]
    write_lef(str(Path(out) / "gds" / f"{name}.gds"), name, pins, Path(lef) / f"{name}.lef",
              template.layers, site=template.site_name, height=template.height / 1000)

    record = to_json(placement, template)
    record["route_cpu_s"] = round(wiring.seconds, 2)
    record["route_attempts"] = attempt
    record["vias"] = len(wiring.vias)
    record["route_rlimit"] = wiring.rlimit
    record["tracks_nm"] = grid.tracks
    record["rejected"] = tried
    place_path = Path(out) / "place" / f"{name}.json"
    place_path.parent.mkdir(parents=True, exist_ok=True)
    place_path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullguard.layout")
    parser.add_argument("cell")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--template")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        record = build(args.cell, args.cells, args.build, args.lef, args.template)
    except (NetlistError, TemplateError, PlaceError, GridError, RouteError, LefError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {record['sites']} sites ({record['area_um2']} um2), bound {record['bound_sites']}, "
          f"gap {record['gap_sites']}, place {record['solve_cpu_s']} s, route {record['route_cpu_s']} s, "
          f"attempt {record['route_attempts']}, wall {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
