#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import os
import re
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike_report
from strike_report import ReportError, read_record

PREFIX = {"hg_dice_1": "dice", "hg_lihl_1": "lihl"}
MARGIN = Fraction(95, 100)
SPEC = re.compile(r"^\[\[spec\]\][ \t]*(#.*)?$", re.MULTILINE)


def guaranteed(value):
    # exact arithmetic, so the row never rounds up past 0.95 times the charge
    hundredths = math.floor(Fraction(value) * MARGIN * 100)
    return f"{hundredths // 100}.{hundredths % 100:02d}"


def read(cell, corner, path):
    try:
        record = read_record(path, corner)
    except (OSError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: not a strike record ({error})")
    if not isinstance(record["figures"], dict) or not isinstance(record["top"], dict):
        raise ReportError(f"{path}: figures and top must be tables")
    if record["cell"] != cell:
        raise ReportError(f"{path}: record of cell {record['cell']!r}, expected {cell}")
    return record


def lowest(cell, records):
    """[(nodes, stored, corners, charge, top)] of every pair, at its least charge and the corners that gave it."""
    try:
        singles = strike_report.rows(records, "qcrit")
        pairs = strike_report.rows(records, "pair")
    except ReportError as error:
        raise ReportError(f"{cell}: {error}")
    if not pairs:
        raise ReportError(f"{cell}: the records hold no pair figures")

    # every pair of the struck storage nodes, with both stored values
    storage = sorted({nodes for nodes, _ in singles})
    if not storage:
        raise ReportError(f"{cell}: the records hold no single-node figures to check the pairs against")
    for first, second in itertools.combinations(storage, 2):
        for stored in (0, 1):
            if (f"{first}_{second}", stored) not in pairs and (f"{second}_{first}", stored) not in pairs:
                raise ReportError(f"{cell}: no pair figure for {first} and {second} storing {stored}")

    found = []
    for (nodes, stored), by_corner in sorted(pairs.items()):
        for corner, (charge, _) in by_corner.items():
            if isinstance(charge, bool) or not isinstance(charge, (int, float)) or not 0 < charge < math.inf:
                raise ReportError(f"{cell} at {corner}: pair_{nodes}_s{stored}_fC is {charge!r}, not a charge")
        charge, top = min(by_corner.values())
        at = [corner for corner in records if by_corner[corner][0] == charge]
        found.append((nodes, stored, at, charge, top))
    return found


def generate(cell, corners, found):
    rows = {}
    for nodes, stored, at, charge, top in found:
        name = f"{PREFIX[cell]}_guarantee_{nodes}_s{stored}"
        pair = nodes.upper().replace("_", "-")
        about = f"pair {pair} storing {stored}, lowest of {', '.join(corners)} less 5 %"
        value = guaranteed(charge)
        text = "\n".join(["[[spec]]",
                          f"name = {json.dumps(name)}",
                          f"figure = {json.dumps(f'strike_{cell}.pair_{nodes}_s{stored}_fC')}",
                          f"min = {value}",
                          'unit = "fC"',
                          f"about = {json.dumps(about)}"]) + "\n"
        rows[name] = (value, text, (cell, nodes, stored, at, charge, top))
    return rows


def read_existing(path):
    """{name: (min, text)} in file order, empty for a file not yet written."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        return {}
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}")
    if set(table) - {"spec"}:
        raise ReportError(f"{path}: holds {', '.join(sorted(set(table) - {'spec'}))} besides [[spec]] rows")

    # blocks are kept as text, so rows that are not regenerated keep their comments and layout
    starts = [match.start() for match in SPEC.finditer(text)]
    blocks = [text[start:end] for start, end in zip(starts, starts[1:] + [len(text)])]
    if len(blocks) != len(table.get("spec", [])):
        raise ReportError(f"{path}: {len(table.get('spec', []))} rows, but {len(blocks)} lines reading [[spec]]")
    rows = {}
    for block, row in zip(blocks, table.get("spec", [])):
        name = row.get("name")
        if not isinstance(name, str):
            raise ReportError(f"{path}: a row without a name")
        if name in rows:
            raise ReportError(f"{path}: row {name} appears twice")
        rows[name] = (row.get("min"), block.rstrip() + "\n")
    return rows


def merge(path, existing, generated):
    lowered = []
    for name, (new, _, _) in generated.items():
        if name not in existing:
            continue
        old = existing[name][0]
        if isinstance(old, bool) or not isinstance(old, (int, float)):
            raise ReportError(f"{path}: row {name} has min {old!r}, not a number")
        if float(new) < old:
            lowered.append(f"{name}: {path} holds min = {old:g}, the records give {new}, and a row is never lowered")
    if lowered:
        raise ReportError("\n".join(lowered))

    blocks = [generated[name][1] if name in generated else text for name, (_, text) in existing.items()]
    blocks += [text for name, (_, text, _) in generated.items() if name not in existing]
    return blocks


def table(generated):
    lines = ["<!-- generated by tools/guarantee.py -->", "## Guarantee rows", "",
             "Each row of signoff/hullguard.guarantee.toml asks that a pair's critical charge stays at least its "
             "min at every corner. The min is the lowest charge over the corners less 5 %, rounded down to "
             "0.01 fC. A pair that recovers at 200 fC everywhere is guaranteed 190 fC, a bound from the search's "
             "top charge rather than a measured critical charge.", "",
             "| cell | pair | stored | lowest (fC) | at | min (fC) |", "|---|---|---|---|---|---|"]
    for new, _, (cell, nodes, stored, at, charge, top) in generated.values():
        lines.append(f"| {cell} | {nodes.replace('_', '-')} | {stored} | {strike_report.charge_text(charge, top)} | "
                     f"{', '.join(at)} | {new} |")
    return "\n".join(lines) + "\n"


def parse(items, corners):
    paths, _ = strike_report.parse(items)
    for cell, by_corner in paths.items():
        if cell not in PREFIX:
            raise ReportError(f"{cell}: no row prefix for this cell (known: {', '.join(PREFIX)})")
        other = [corner for corner in by_corner if corner not in corners]
        if other:
            raise ReportError(f"{cell}: {', '.join(other)} is not one of the corners ({', '.join(corners)})")
        missing = [corner for corner in corners if corner not in by_corner]
        if missing:
            raise ReportError(f"{cell}: no record given for {', '.join(missing)}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/guarantee.py")
    parser.add_argument("--run", required=True, help="the run that made the records")
    parser.add_argument("--out", required=True, type=Path, help="guarantee file, read first and then rewritten")
    parser.add_argument("--corner", action="append", required=True, help="a corner that every cell must give")
    parser.add_argument("--dry-run", action="store_true", help="check and print the table, write nothing")
    parser.add_argument("records", nargs="+", help="CELL:CORNER=PATH of strike.json")
    arguments = parser.parse_args(argv)

    try:
        corners = arguments.corner
        if len(set(corners)) != len(corners):
            raise ReportError("a corner is given twice")
        if "\n" in arguments.run:
            raise ReportError("the run text must be one line")
        cells = parse(arguments.records, corners)
        generated = {}
        for cell, paths in cells.items():
            records = {corner: read(cell, corner, paths[corner]) for corner in corners}
            generated.update(generate(cell, corners, lowest(cell, records)))
        blocks = merge(arguments.out, read_existing(arguments.out), generated)

        header = (f"# generated by tools/guarantee.py from the strike records of {', '.join(cells)}, "
                  f"run {arguments.run}\n"
                  f"# min is the least pair charge over {', '.join(corners)} times 0.95, rounded down to 0.01 fC.\n"
                  f"# A rerun may raise a row but refuses to lower it.\n")
        text = header + "\n" + "\n".join(blocks)
        try:
            tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{arguments.out}: the new text does not read back as TOML ({error})")
    except ReportError as error:
        print(f"guarantee: {error}", file=sys.stderr)
        return 1

    if not arguments.dry_run:
        # written beside the target and renamed, so a failed write leaves the old rows in place
        temporary = arguments.out.with_name(arguments.out.name + ".tmp")
        try:
            temporary.write_text(text)
            os.replace(temporary, arguments.out)
        except OSError as error:
            print(f"guarantee: {error}", file=sys.stderr)
            return 1
    sys.stdout.write(table(generated))
    return 0


if __name__ == "__main__":
    sys.exit(main())
