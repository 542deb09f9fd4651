#!/usr/bin/env python3
"""Sizing sweep of the hardened latches on their schematics."""

import argparse
import itertools
import json
import os
import re
import shutil
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch_bench
from latch_bench import Point, Target

from hullguard.char.bench import gather
from hullguard.char.spice import Counter, load_corners
from hullguard.layout.netlist import NetlistError, read_cell
from hullguard.layout.place import D_MIN, Geometry, PlaceError, column_bound, fingers, pair_terms
from hullguard.layout.template import Template
from hullguard.strike import Bench as StrikeBench
from hullguard.strike import StrikeError, critical, read_latch

ROOT = Path(__file__).resolve().parent.parent
RUN_ROOT = ROOT / "build" / "sim" / "sizing"

# devices that each factor scales
GROUPS = {
    "hg_dice_1": {
        "storage": [f"X{kind}{index}" for kind in "PN" for index in range(4)],
        "gate": ["XT1N", "XT1P", "XT2N", "XT2P"],
        "driver": ["XDP2", "XDN2"],
    },
    "hg_lihl_1": {
        "storage": [f"XC{element}{device}" for element in range(1, 5)
                    for device in ("P1", "P2", "P3", "N1", "N2", "N3")],
        "gate": ["XT1N", "XT1P", "XT2N", "XT2P"],
        "driver": ["XDP2", "XDN2"],
    },
}

# the sweep: every combination of these factors on the committed widths; the first sweep (ad98490) also ran
# gate 1.0 and driver 1.0, where 19 of 24 points did not write, and found no DICE point that wrote in mismatch
FACTORS = {"storage": (0.7, 1.0, 1.4), "gate": (1.5, 2.0, 3.0), "driver": (1.5, 2.0)}

# the write check: three processes at 1.08 V, cold and hot, both values
WRITE_POINTS = [Point(f"{process}_1.08V_{temp:g}C", process, 1.08, temp)
                for process in ("ss", "sf", "fs") for temp in (-40.0, 125.0)]
MARGIN = 0.8
SAMPLES = 100

# the project's bound on the range width: a point that needs a longer GATE pulse is listed and never picked
W_MAX_PS = 1000.0
FIRST_SEED = 1

# points within this share of the best least pair charge count as equal, and the smallest W wins
NEAR_BEST = 0.95

# accepted points tried in mismatch, best first, before the sweep gives up
CANDIDATES = 4

LEAST_WIDTH_UM = 0.30
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")


class SizingError(Exception):
    pass


@dataclass
class Result:
    factors: dict
    writes: dict = field(default_factory=dict)
    pair_fc: float | None = None
    pairs: dict = field(default_factory=dict)
    delay_ps: tuple | None = None
    sites: int | None = None

    @property
    def refused(self):
        """Write points that wrote nothing, or None when every point wrote."""
        missing = [f"{point} {value}" for (point, value), width in self.writes.items() if width is None]
        return missing or None

    @property
    def width_ps(self):
        """Range width W: the slowest write over the twelve points, over the margin."""
        if self.refused:
            return None
        return max(self.writes.values()) / MARGIN

    @property
    def over_bound(self):
        return self.width_ps is not None and self.width_ps > W_MAX_PS


def scaled(text, cell, factors):
    """The schematic with each group's widths multiplied by its factor, on a 0.01 um grid."""
    groups = GROUPS[cell]
    devices = {name: group for group, names in groups.items() for name in names}
    seen = set()
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        group = devices.get(name)
        if group:
            match = WIDTH.search(line)
            if not match:
                raise SizingError(f"{cell}: {name} has no width")
            width = max(LEAST_WIDTH_UM, round(float(match.group(1)) * factors[group], 2))
            line = line[:match.start(1)] + f"{width:.2f}" + line[match.end(1):]
            seen.add(name)
        lines.append(line)
    missing = sorted(set(devices) - seen)
    if missing:
        raise SizingError(f"{cell}: the schematic has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def accepted(results):
    """Points that write at every write point within the bound on W."""
    return [result for result in results if not result.refused and not result.over_bound]


def pick(results):
    """Best accepted point: the highest least pair charge, then the smallest W among those near it."""
    candidates = accepted(results)
    if not candidates:
        raise SizingError(f"no sweep point writes at every write point with W at most {W_MAX_PS:.0f} ps")
    best = max(result.pair_fc for result in candidates)
    near = [result for result in candidates if result.pair_fc >= NEAR_BEST * best]
    return min(near, key=lambda result: (result.width_ps, -result.pair_fc))


def ranked(results):
    """Accepted points in the order that pick prefers them."""
    remaining = accepted(results)
    order = []
    while remaining:
        best = pick(remaining)
        order.append(best)
        remaining = [result for result in remaining if result is not best]
    return order


def choose(results, mismatch, candidates=CANDIDATES):
    """First of the best accepted points whose mismatch samples all write; None when none of them does."""
    tried = []
    for result in ranked(results)[:candidates]:
        samples = mismatch(result)
        tried.append((result, samples))
        if samples["written"] == samples["samples"]:
            return result, tried
    return None, tried


def worst_skewed(writes):
    """The skewed corner, temperature and value with the slowest write."""
    skewed = {key: width for key, width in writes.items() if key[0].startswith(("sf", "fs"))}
    if not skewed or any(width is None for width in skewed.values()):
        raise SizingError("no skewed write point, or one that did not write")
    return max(skewed, key=lambda key: skewed[key])


def bound_sites(cell_dir, cell):
    """The placer's own bound over both rows, with same-net and split columns and the pairs."""
    template = Template()
    try:
        layout = read_cell(cell_dir, cell)
        devices = fingers(layout, template)
        terms = pair_terms(devices, layout.pairs, D_MIN, Geometry(template))
        return template.sites_for(2 * column_bound(devices, template, terms))
    except (NetlistError, PlaceError) as error:
        raise SizingError(str(error))


class Sweep:
    def __init__(self, cell, jobs, run_root=RUN_ROOT):
        self.cell = cell
        self.run_root = Path(run_root).resolve() / cell
        self.slots = threading.BoundedSemaphore(max(jobs, 1))
        self.counter = Counter()
        self.writes = latch_bench.Bench(self.run_root)
        corner = load_corners(ROOT / "signoff" / "hullguard.limits.toml")["typ"]
        self.typ = Point("typ", corner.process, corner.vdd, corner.temp)
        header = self.run_root / "typ.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(f"* typ\n.lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp:g}\n"
                          f".param vdd={corner.vdd:g}\n")
        self.strikes = StrikeBench(header, corner.vdd, self.run_root / "strikes", self.counter, self.slots)
        self.source = ROOT / "cells" / cell

    def folder(self, factors):
        return "_".join(f"{group}{factor:g}" for group, factor in factors.items())

    def netlist(self, factors):
        """Trial schematic and cell file in a folder of their own."""
        folder = self.run_root / "schematics" / self.folder(factors)
        folder.mkdir(parents=True, exist_ok=True)
        text = scaled((self.source / f"{self.cell}.spice").read_text(), self.cell, factors)
        (folder / f"{self.cell}.spice").write_text(text)
        shutil.copy(self.source / f"{self.cell}.toml", folder / f"{self.cell}.toml")
        return folder

    def write(self, target, point, value):
        with self.slots:
            search = self.writes.write(target, point, value)
        # a latch that does not take the old value from the long pulse is refused like one that never writes
        return None if search.untested else search.written

    def evaluate(self, factors):
        folder = self.netlist(factors)
        netlist = folder / f"{self.cell}.spice"
        target = Target(self.cell, netlist.resolve(), f"{self.cell}.{self.folder(factors)}")
        result = Result(dict(factors))
        keys = [(point, value) for point in WRITE_POINTS for value in (1, 0)]
        found = gather([(lambda point=point, value=value: self.write(target, point, value)) for point, value in keys])
        result.writes = {(point.name, value): width for (point, value), width in zip(keys, found)}
        result.sites = bound_sites(folder, self.cell)
        if result.refused:
            return result

        with self.slots:
            delays = self.writes.delay(target, self.typ)
        result.delay_ps = (delays["tplh"] * 1e12, delays["tphl"] * 1e12)

        latch = read_latch(self.cell, netlist, {"X0": 1, "X1": 0, "X2": 1, "X3": 0})
        pairs = [(pair, stored) for pair in itertools.combinations(latch.storage, 2) for stored in (1, 0)]
        tag = self.folder(factors)
        charges = gather([(lambda pair=pair, stored=stored: critical(
            lambda charge: self.strikes.upset(latch, stored, list(pair), charge,
                                              f"{tag}/{'_'.join(pair)}_s{stored}/{charge:.4g}")).charge)
            for pair, stored in pairs])
        result.pairs = {f"{'-'.join(pair)} {stored}": charge for (pair, stored), charge in zip(pairs, charges)}
        result.pair_fc = min(charges)
        return result

    def mismatch(self, result):
        """Pass or fail writes at 0.8 W in the mismatch samples of the worst skewed point."""
        name, value = worst_skewed(result.writes)
        base = next(point for point in WRITE_POINTS if point.name == name)
        width = MARGIN * result.width_ps
        target = Target(self.cell, (self.run_root / "schematics" / self.folder(result.factors) /
                                    f"{self.cell}.spice").resolve(), f"{self.cell}.{self.folder(result.factors)}")

        def sample(seed):
            point = Point(f"{name}_mismatch_{seed}", f"{base.process}_mismatch", base.vdd, base.temp, seed)
            run_dir = self.run_root / target.folder / "mismatch" / f"seed{seed}"
            with self.slots:
                return self.writes.probe(target, point, value, width, run_dir)

        written = gather([(lambda seed=seed: sample(seed)) for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)])
        return {"point": name, "value": value, "width_ps": width, "written": sum(written), "samples": SAMPLES}


def sweep_points():
    groups = list(FACTORS)
    return [dict(zip(groups, values)) for values in itertools.product(*(FACTORS[group] for group in groups))]


def point_from_text(text):
    """Factors of one point from STORAGE,GATE,DRIVER."""
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        values = []
    if len(values) != len(FACTORS) or any(value <= 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not three positive factors STORAGE,GATE,DRIVER")
    return dict(zip(FACTORS, values))


def try_each(results, mismatch):
    """Every accepted point in mismatch, in the order that pick prefers them; nothing is chosen."""
    return None, [(result, mismatch(result)) for result in ranked(results)]


def table(results, chosen, kit_delay):
    lines = ["| storage | gate | driver | W (ps) | slowest write | least pair (fC) | D-Q rise/fall (ps) | "
             "beside the kit | sites (bound) |", "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        factors = " | ".join(f"{result.factors[group]:g}" for group in FACTORS)
        mark = " (chosen)" if result is chosen else f" (over {W_MAX_PS:.0f})" if result.over_bound else ""
        if result.refused:
            lines.append(f"| {factors} | refused | no write at {', '.join(result.refused)} | | | | "
                         f"{result.sites} |")
            continue
        slowest = max(result.writes, key=lambda key: result.writes[key])
        rise, fall = result.delay_ps
        lines.append(f"| {factors} | {result.width_ps:.0f}{mark} | {slowest[0]}, writing {slowest[1]}, "
                     f"{result.writes[slowest]:.0f} ps | {result.pair_fc:.2f} | {rise:.0f}/{fall:.0f} | "
                     f"{rise / kit_delay[0]:.2f}/{fall / kit_delay[1]:.2f} | {result.sites} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/sizing.py")
    parser.add_argument("cells", nargs="+", choices=sorted(GROUPS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--run", required=True, help="the run, named in the report")
    parser.add_argument("--record", default=str(RUN_ROOT / "sizing.json"))
    parser.add_argument("--runs", default=str(RUN_ROOT), help="folder of the ngspice runs")
    parser.add_argument("--point", action="append", type=point_from_text,
                        help="STORAGE,GATE,DRIVER: only these points, each accepted one tried in mismatch")
    arguments = parser.parse_args(argv)

    lines = [f"<!-- generated by tools/sizing.py, run {arguments.run} -->", "", "# Sizing sweep", "",
             f"Run: {arguments.run}.", "",
             f"A point is refused when a write point wrote nothing within {latch_bench.HIGH_PS:.0f} ps, and listed "
             f"but never picked when W is over {W_MAX_PS:.0f} ps. Factors multiply the widths of "
             f"cells/CELL/CELL.spice at the run.", ""]
    record = {}
    try:
        kit = latch_bench.targets_for([latch_bench.KIT_LATCH])[0]
        for cell in arguments.cells:
            sweep = Sweep(cell, arguments.jobs, arguments.runs)
            kit_delay = sweep.writes.delay(kit, sweep.typ)
            kit_delay = (kit_delay["tplh"] * 1e12, kit_delay["tphl"] * 1e12)
            points = arguments.point or sweep_points()
            results = gather([(lambda factors=factors: sweep.evaluate(factors)) for factors in points])
            chosen, tried = (try_each if arguments.point else choose)(results, sweep.mismatch)
            lines += [f"## {cell}", ""] + table(results, chosen, kit_delay) + [""]
            lines += ["| storage | gate | driver | mismatch point | value | 0.8 W (ps) | samples written |",
                      "|---|---|---|---|---|---|---|"]
            for result, samples in tried:
                factors = " | ".join(f"{result.factors[group]:g}" for group in FACTORS)
                lines.append(f"| {factors} | {samples['point']} | {samples['value']} | {samples['width_ps']:.0f} | "
                             f"{samples['written']} of {samples['samples']} |")
            lines.append("")
            if arguments.point:
                lines.append("Points given on the command line: each accepted one is tried in mismatch, and none "
                             "is chosen.")
            elif chosen is None:
                lines.append(f"No point is chosen: none of the {len(tried)} best accepted points wrote in every "
                             f"mismatch sample.")
            else:
                lines.append(f"Chosen: storage {chosen.factors['storage']:g}, gate {chosen.factors['gate']:g}, "
                             f"driver {chosen.factors['driver']:g} times the committed widths, W = "
                             f"{chosen.width_ps:.0f} ps.")
            lines.append(f"{sweep.counter.runs + sweep.writes.runs} ngspice runs.")
            lines.append("")
            record[cell] = {"results": [{"factors": r.factors, "writes": {f"{k[0]} {k[1]}": v for k, v in r.writes.items()},
                                         "pairs": r.pairs, "delay_ps": r.delay_ps, "sites": r.sites} for r in results],
                            "chosen": chosen.factors if chosen else None,
                            "width_ps": chosen.width_ps if chosen else None,
                            "mismatch": [{"factors": r.factors, **samples} for r, samples in tried],
                            "kit_delay_ps": kit_delay}
    except (SizingError, StrikeError, latch_bench.DelayError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    Path(arguments.record).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.record).write_text(json.dumps(record, indent=1) + "\n")
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
