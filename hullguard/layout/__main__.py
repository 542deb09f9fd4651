import argparse
import json
import sys
import time
from pathlib import Path

from .draw import draw
from .graph import pin_offsets
from .grid import GridError, build_grid
from .lef import LefError, write_lef
from .netlist import NetlistError, read_cell
from .place import PlaceError, check_capacity, no_good, peak, place, slots, to_json
from .route import RouteError, Unroutable, route
from .template import Template, TemplateError

# placements tried in turn, as (nets allowed across any cut, maze rounds): the
# maze converged on hg_dice_1 with 5 nets across its fullest cut and not with 6 or 7
# within 1500 rounds, so the router asks for half the slots that a cut has
SCHEDULE = ((5, 300), (5, 300), (4, 300))
PLACE_TIMES = (4.0, 1.0, 1.0)
DIRECTIONS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
              "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def schedule(cell):
    """Placements tried in turn: the cell file may ask for other capacities, each with the same rounds."""
    if cell.capacities is None:
        return SCHEDULE
    return tuple((capacity, SCHEDULE[0][1]) for capacity in cell.capacities)


def place_times(cell):
    if cell.place_seconds is None:
        return PLACE_TIMES
    return (cell.place_seconds,) + PLACE_TIMES[1:]


def build(name, cells="cells", out="build", lef=None, template_path=None):
    template = Template(template_path) if template_path else Template()
    cell = read_cell(Path(cells) / name, name)
    started = time.process_time()
    cuts = []
    tried = []
    attempts = []
    first = None
    try:
        for attempt, (capacity, iterations) in enumerate(schedule(cell), 1):
            placement = place(cell, template, cuts=cuts, capacity=min(capacity, slots(template)),
                              times=place_times(cell))
            placement.attempt = attempt
            first = first or placement
            check_capacity(placement, template, {cell.power, cell.ground})
            grid = build_grid(placement, template, {"p": cell.power, "n": cell.ground})
            attempts.append({"sites": placement.sites, "capacity": placement.capacity,
                             "peak_crossing": peak(placement.crossing)[1], "place_cpu_s": round(placement.seconds, 2),
                             "routed": False, "route_cpu_s": 0.0})
            print(f"{name}: attempt {attempt}, {placement.sites} sites, at most {placement.capacity} nets across a cut, "
                  f"placed in {placement.seconds:.1f} s", file=sys.stderr, flush=True)
            routing = time.process_time()
            try:
                wiring = route(grid, cell, template, iterations=iterations)
                attempts[-1].update(routed=True, route_cpu_s=round(time.process_time() - routing, 2))
                break
            except Unroutable as reason:
                attempts[-1].update(routed=False, route_cpu_s=round(time.process_time() - routing, 2))
                tried.append(str(reason))
                print(reason, file=sys.stderr, flush=True)
                cuts.extend(no_good(placement))
        else:
            raise RouteError(f"{name}: no route for {len(schedule(cell))} placements: " + "; ".join(tried))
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
    record["rows_nm"] = grid.ys
    record.update(metal2_use(grid, wiring, template))
    write_record(out, record)
    return record


def record_of(cell, placement, template, wiring, attempts, tried, searched):
    record = to_json(placement, template)
    record["transistors"] = len(cell.transistors)
    record["fingers"] = len(placement.devices)
    record["columns"] = len(placement.slots)
    record["routed"] = wiring is not None
    record["route_cpu_s"] = round(wiring.seconds, 2) if wiring else None
    record["route_rounds"] = wiring.rounds if wiring else None
    record["maze_rounds"] = wiring.iterations if wiring else None
    record["negotiations"] = wiring.negotiations if wiring else None
    record["route_rlimit"] = wiring.rlimit if wiring else None
    record["vias"] = len(wiring.vias) if wiring else None
    record["place_route_cpu_s"] = round(searched, 2)
    record["route_attempts"] = len(attempts)
    record["rejected"] = tried
    record["attempts"] = attempts
    return record


def metal2_use(grid, wiring, template):
    """Metal2 rows that the cell's own wiring takes, and the platform's vertical Metal2
    tracks over the cell that it obstructs, the most at any site offset."""
    half = template.rule["M2.a"] // 2
    pad = template.via_pad_metal2[0] // 2
    spans = [(grid.xs[c] - half, grid.xs[c] + half) for c, _ in wiring.metal2_nodes]
    spans += [(grid.xs[c] - pad, grid.xs[c] + pad) for c, _ in wiring.vias]
    reach = half + template.rule["M2.b"]
    tracks = blocked = 0
    for offset in pin_offsets(template):
        xs = range(offset, grid.width, template.pitch)
        tracks = max(tracks, len(xs))
        blocked = max(blocked, sum(1 for x in xs if any(x - reach < high and x + reach > low for low, high in spans)))
    return {"metal2_rows": len({t for _, t in wiring.metal2_nodes}), "metal2_tracks": tracks,
            "metal2_tracks_blocked": blocked}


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
