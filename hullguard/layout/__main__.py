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

# placements tried in turn, as (sites added, spread, maze proposals): two compact
# ones with a short maze budget, then spread ones, where every device has its own diffusion
SCHEDULE = ((0, False, 3), (2, False, 3), (0, True, 20), (2, True, 20), (4, True, 20))
DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def build(name, cells="cells", out="build", lef=None, template_path=None):
    template = Template(template_path) if template_path else Template()
    cell = read_cell(Path(cells) / name, name)
    started = time.process_time()
    cuts = []
    tried = []
    attempts = []
    first = None
    try:
        for attempt, (wider, spread, negotiations) in enumerate(SCHEDULE, 1):
            placement = place(cell, template, cuts=cuts, wider=wider, spread=spread)
            placement.attempt = attempt
            placement.spread = spread
            first = first or placement
            grid = build_grid(placement, template, {cell.power, cell.ground})
            attempts.append({"sites": placement.sites, "spread": spread, "place_cpu_s": round(placement.seconds, 2)})
            print(f"{name}: attempt {attempt}, {placement.sites} sites, placed in {placement.seconds:.1f} s",
                  file=sys.stderr, flush=True)
            # z3 checks maze proposals rather than searching alone, which on a latch
            # runs past the resource limit before it decides
            try:
                wiring = route(grid, cell, template, negotiations=negotiations)
                break
            except Unroutable as reason:
                tried.append(str(reason))
                print(reason, file=sys.stderr, flush=True)
            # Metal2 only where Metal1 cannot cross
            try:
                wiring = route(grid, cell, template, metal2="grid", negotiations=negotiations)
                break
            except Unroutable as reason:
                tried.append(str(reason))
                print(reason, file=sys.stderr, flush=True)
                cuts.extend(no_good(placement))
        else:
            raise RouteError(f"{name}: no route for {len(SCHEDULE)} placements: " + "; ".join(tried))
    except RouteError as error:
        # the first placement is recorded, so the report can show how far the cell got
        if first is not None:
            tried.append(str(error))
            write_record(out, record_of(cell, first, template, None, attempts, tried, time.process_time() - started))
        raise

    searched = time.process_time() - started

    gds = Path(out) / "gds" / f"{name}.gds"
    draw(cell, placement, grid, wiring, template, gds)
    pins = [{"name": pin, "direction": DIRECTIONS[role][0], "use": DIRECTIONS[role][1]}
            for pin, role in cell.pins.items()]
    lef = Path(lef) if lef else Path(out) / "lef"
    write_lef(str(Path(out) / "gds" / f"{name}.gds"), name, pins, lef / f"{name}.lef",
              template.layers, site=template.site_name, height=template.height / 1000)

    record = record_of(cell, placement, template, wiring, attempts, tried, searched)
    record["tracks_nm"] = grid.tracks
    write_record(out, record)
    return record


def record_of(cell, placement, template, wiring, attempts, tried, searched):
    record = to_json(placement, template)
    record["transistors"] = len(cell.transistors)
    record["fingers"] = len(placement.devices)
    record["columns"] = len(placement.slots)
    record["spread"] = placement.spread
    record["routed"] = wiring is not None
    record["route_cpu_s"] = round(wiring.seconds, 2) if wiring else None
    record["route_rounds"] = wiring.rounds if wiring else None
    record["negotiations"] = wiring.negotiations if wiring else None
    record["route_rlimit"] = wiring.rlimit if wiring else None
    record["vias"] = len(wiring.vias) if wiring else None
    record["place_route_cpu_s"] = round(searched, 2)
    record["route_attempts"] = len(attempts)
    record["rejected"] = tried
    record["attempts"] = attempts
    return record


def write_record(out, record):
    path = Path(out) / "place" / f"{record['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullguard.layout")
    parser.add_argument("cell")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lef", help="folder of the LEF abstract (default BUILD/lef)")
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
