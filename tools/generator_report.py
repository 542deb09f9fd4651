#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROWS = [
    ("transistors", "transistors (fingers)", lambda r: f"{r['transistors']} ({r['fingers']})"),
    ("columns", "gate columns", lambda r: str(r["columns"])),
    ("sites", "sites", lambda r: str(r["sites"])),
    ("area", "area (um2)", lambda r: f"{r['area_um2']:.2f}"),
    ("bound", "bound over both rows (sites)", lambda r: str(r["column_bound_sites"])),
    ("solver", "solver's bound (sites)", lambda r: str(r["bound_sites"])),
    ("gap", "gap (sites)", lambda r: str(r["gap_sites"])),
    ("crossing", "peak crossing count (nets) at x (um)",
     lambda r: f"{r['peak_crossing']['nets']} at {r['peak_crossing']['x_um']:g}"),
    ("capacity", "capacity asked of the placer, slots at a cut", lambda r: f"{r['capacity']}, {r['cut_slots']}"),
    ("least", "least pair spacing (um)",
     lambda r: f"{r['least_pair']['um']:.3f} ({r['least_pair']['pair']})" if r["least_pair"] else "no pairs"),
    ("place", "placement CPU, this placement (s)", lambda r: f"{r['solve_cpu_s']:.1f}"),
    ("routed", "routed", lambda r: "yes" if r["routed"] else "no"),
    ("route", "routing CPU, this placement (s)", lambda r: routed(r, "route_cpu_s", "{:.1f}")),
    ("total", "placement and routing CPU, all attempts (s)", lambda r: f"{r['place_route_cpu_s']:.1f}"),
    ("rounds", "maze rounds", lambda r: routed(r, "maze_rounds", "{}")),
    ("rlimit", "z3 resource count", lambda r: routed(r, "route_rlimit", "{:.3g}")),
    ("attempts", "attempts", lambda r: str(r["route_attempts"])),
    ("vias", "vias", lambda r: routed(r, "vias", "{}")),
    ("metal2", "Metal2 rows used, platform tracks obstructed (of)",
     lambda r: f"{r['metal2_rows']}, {r['metal2_tracks_blocked']} ({r['metal2_tracks']})" if r["routed"] else "no route"),
]

def routed(record, key, form):
    return form.format(record[key]) if record["routed"] else "no route"


class ReportError(Exception):
    pass


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: placement record not found")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    for key in ("cell", "transistors", "fingers", "columns", "sites", "area_um2", "bound_sites", "gap_sites",
                "column_bound_sites", "peak_crossing", "capacity", "cut_slots", "least_pair", "solve_cpu_s", "routed",
                "route_cpu_s", "place_route_cpu_s", "route_rlimit", "maze_rounds", "route_attempts", "vias",
                "attempts", "rejected"):
        if key not in record:
            raise ReportError(f"{path}: no entry {key}")
    if record["routed"]:
        for key in ("route_cpu_s", "route_rlimit", "maze_rounds", "vias", "metal2_rows", "metal2_tracks",
                    "metal2_tracks_blocked"):
            if record.get(key) is None:
                raise ReportError(f"{path}: a routed cell without its route figure {key}")
    crossing = record["peak_crossing"]
    if not isinstance(crossing, dict) or not {"nets", "x_um"} <= set(crossing):
        raise ReportError(f"{path}: peak_crossing is not a count at a place")
    if crossing["nets"] > record["cut_slots"]:
        raise ReportError(f"{path}: {crossing['nets']} nets cross one cut, over its {record['cut_slots']} slots")
    if record["gap_sites"] != record["sites"] - record["bound_sites"]:
        raise ReportError(f"{path}: gap {record['gap_sites']} is not sites less bound")
    return record


def table(records):
    lines = ["| | " + " | ".join(r["cell"] for r in records) + " |",
             "|---|" + "---|" * len(records)]
    for _, label, show in ROWS:
        lines.append(f"| {label} | " + " | ".join(show(r) for r in records) + " |")
    return lines


def attempts(records):
    lines = ["| cell | attempt | sites | capacity | peak crossing | placement CPU (s) | routing CPU (s) |",
             "|---|---|---|---|---|---|---|"]
    for record in records:
        for number, attempt in enumerate(record["attempts"], 1):
            route = f"{attempt['route_cpu_s']:.1f}" + ("" if attempt["routed"] else ", refused")
            lines.append(f"| {record['cell']} | {number} | {attempt['sites']} | {attempt['capacity']} | "
                         f"{attempt['peak_crossing']} | {attempt['place_cpu_s']:.1f} | {route} |")
    return lines


def refusals(records):
    lines = []
    for record in records:
        for number, reason in enumerate(record["rejected"], 1):
            lines.append(f"- {record['cell']}, {number}: {reason}")
    return lines or ["None."]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/generator_report.py")
    parser.add_argument("records", nargs="+", help="build/place/CELL.json of each cell")
    parser.add_argument("--run", required=True, help="name of the run that wrote the records")
    args = parser.parse_args(argv)
    try:
        records = [read_record(path) for path in args.records]
    except ReportError as error:
        print(f"generator_report: {error}", file=sys.stderr)
        return 1
    lines = [f"<!-- generated by tools/generator_report.py from {', '.join(args.records)} -->",
             "", "# Generator figures", "", f"Run: {args.run}", ""]
    lines += table(records)
    lines += ["", "## Attempts", ""]
    lines += attempts(records)
    lines += ["", "## Routes refused", ""]
    lines += refusals(records)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
