#!/usr/bin/env python3
"""Sizing sweep of the hardened latches on their schematics, loaded with the wiring of their layouts."""

import argparse
import itertools
import json
import math
import os
import re
import resource
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import latch_bench
from latch_bench import Point, Target

from hullguard.char.bench import gather
from hullguard.char.spice import Counter, load_corners
from hullguard.layout.__main__ import place_times, schedule
from hullguard.layout.__main__ import build as build_cell
from hullguard.layout.grid import GridError
from hullguard.layout.lef import LefError
from hullguard.layout.netlist import NetlistError, read_cell
from hullguard.layout.place import (D_MIN, Geometry, PlaceError, column_bound, fingers, from_record, pair_terms,
                                    place, slots)
from hullguard.layout.route import RouteError
from hullguard.layout.template import Template
from hullguard.strike import Bench as StrikeBench
from hullguard.strike import StrikeError, critical, read_latch
from hullguard.wiring import Reach, WiringError, fit, reaches, read_wiring

ROOT = Path(__file__).resolve().parent.parent
RUN_ROOT = ROOT / "build" / "sim" / "sizing"
LIMITS = ROOT / "signoff" / "hullguard.limits.toml"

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

# nets loaded with estimated wiring: storage, the transmission gates' input and the GATE buffer outputs
WIRED = {cell: ["X0", "X1", "X2", "X3", "d_int", "gate_b1", "gate1", "gate_b2", "gate2"] for cell in GROUPS}

# first widths of the study in nm, by group and device kind, which every factor multiplies
FIRST = {
    "hg_dice_1": {"storage": {"p": 650, "n": 340}, "gate": {"p": 1120, "n": 850}, "driver": {"p": 2240, "n": 850}},
    "hg_lihl_1": {"storage": {"p": 840, "n": 420}, "gate": {"p": 3000, "n": 1500}, "driver": {"p": 2240, "n": 1480}},
}

# the sweep; that of 604380c, without wiring, also ran gate 1.5 and found gate 3 best
FACTORS = {"storage": (0.5, 0.7, 1.0, 1.4), "gate": (2.0, 2.5, 3.0), "driver": (1.5, 2.0, 2.5)}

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

LEAST_WIDTH_NM = 300
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE)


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
    placed: int | None = None
    routed: bool | None = None
    energy_fj: float | None = None
    loads: dict = field(default_factory=dict)
    driver_um: tuple | None = None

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


@dataclass
class Calibration:
    """Wiring coefficients fitted on the last extraction of the drawn cell, and the fit net by net."""
    coefficients: object
    rows: list
    ignored: int
    capacitors: int
    drawn: dict


def drawn_factors(cell_dir, cell):
    """Factors over the first widths at which the cell file's schematic is drawn."""
    path = Path(cell_dir) / f"{cell}.toml"
    try:
        table = tomllib.loads(path.read_text()).get("sizing")
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}")
    if not isinstance(table, dict) or sorted(table) != sorted(FACTORS):
        raise SizingError(f"{path}: [sizing] must give {', '.join(FACTORS)}")
    if any(not isinstance(value, (int, float)) or value <= 0 for value in table.values()):
        raise SizingError(f"{path}: a factor of [sizing] is not a positive number")
    return {group: float(table[group]) for group in FACTORS}


def finger_width(width_nm, kind, template):
    """Width on the 5 nm grid of each of the fewest fingers that the row allows."""
    limit = template.pmos_max_w if kind == "p" else template.nmos_max_w
    count = max(1, math.ceil(width_nm / limit))
    step = 5 * count
    return max(LEAST_WIDTH_NM, round(width_nm / step) * step)


def scaled(text, cell, factors, template=None):
    """The schematic with each group's devices at the first widths times the group's factor."""
    template = template or Template()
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
            kind = "p" if "pmos" in line else "n"
            width = finger_width(FIRST[cell][group][kind] * factors[group], kind, template)
            text_width = f"{width / 1000:.3f}"
            line = line[:match.start(1)] + (text_width[:-1] if text_width.endswith("0") else text_width) + \
                line[match.end(1):]
            seen.add(name)
        lines.append(line)
    missing = sorted(set(devices) - seen)
    if missing:
        raise SizingError(f"{cell}: the schematic has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def check_drawn(text, cell, drawn):
    """The committed schematic must hold the widths of the factors that its cell file gives."""
    expected = WIDTH.findall(scaled(text, cell, drawn))
    found = WIDTH.findall(text)
    changed = [f"{old}u" for old, new in zip(found, expected) if round(float(old) * 1000) != round(float(new) * 1000)]
    if changed:
        raise SizingError(f"{cell}: the schematic is not drawn at its [sizing] factors ({', '.join(changed)})")


def wired(text, cell, loads, ground):
    """The schematic with each loaded net's wiring as one capacitor to ground."""
    match = ENDS.search(text)
    if not match:
        raise SizingError(f"{cell}: the schematic has no .ends")
    lines = "".join(f"cwire_{net} {net} {ground} {value * 1e15:.4f}f\n" for net, value in loads.items())
    return text[:match.start()] + lines + text[match.start():]


def area_sites(cell, template, limits=LIMITS):
    """Sites of the area goal of the locked specification."""
    goals = tomllib.loads(Path(limits).read_text()).get("goal", [])
    found = [goal["max"] for goal in goals if goal.get("figure") == f"{cell}.area_um2"]
    if len(found) != 1:
        raise SizingError(f"{limits}: no single area goal for {cell}")
    return math.floor(found[0] * 1e6 / (template.site * template.height) + 1e-9)


def accepted(results):
    """Points that write at every write point within the bound on W."""
    return [result for result in results if not result.refused and not result.over_bound]


def pick(results, sites=None):
    """Best accepted point: the highest least pair charge, then the smallest W among those near it.

    A point whose bound is over the area goal's sites is picked only when no point fits, and one that
    the generator does not route only when every point that fits is unrouted too."""
    candidates = accepted(results)
    if not candidates:
        raise SizingError(f"no sweep point writes at every write point with W at most {W_MAX_PS:.0f} ps")
    if sites is not None:
        candidates = [result for result in candidates if result.sites <= sites] or candidates
    candidates = [result for result in candidates if result.routed is not False] or candidates
    best = max(result.pair_fc for result in candidates)
    near = [result for result in candidates if result.pair_fc >= NEAR_BEST * best]
    return min(near, key=lambda result: (result.width_ps, -result.pair_fc))


def ranked(results, sites=None):
    """Accepted points in the order that pick prefers them."""
    remaining = accepted(results)
    order = []
    while remaining:
        best = pick(remaining, sites)
        order.append(best)
        remaining = [result for result in remaining if result is not best]
    return order


def choose(results, mismatch, candidates=CANDIDATES, sites=None):
    """First of the best accepted points whose mismatch samples all write; None when none of them does."""
    tried = []
    for result in ranked(results, sites)[:candidates]:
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


def layout_of(cell_dir, cell):
    """Bound, sites and net reaches of a trial schematic as the generator draws it, or as the generator's
    first placement lies when the generator gives up. Runs in a worker process, since the generator holds
    the interpreter."""
    template = Template()
    cell_dir = Path(cell_dir)
    out = cell_dir / "build"
    try:
        layout = read_cell(cell_dir, cell)
        try:
            record = build_cell(cell, cells=cell_dir.parent, out=out, lef=out / "lef")
            placement = from_record(record, layout, template, str(out / "place" / f"{cell}.json"))
            routed = True
        except (RouteError, PlaceError):
            # a later attempt's placement can fail as well as its route
            capacity = min(schedule(layout)[0][0], slots(template))
            placement = place(layout, template, capacity=capacity, times=place_times(layout))
            routed = False
    except (NetlistError, PlaceError, GridError, LefError, RouteError) as error:
        raise SizingError(f"{cell_dir}: {error}")
    found = reaches(placement, template, {layout.power, layout.ground})
    return {"bound": bound_sites(cell_dir, cell), "sites": placement.sites, "routed": routed,
            "reaches": {net: (reach.terminals, reach.span_nm) for net, reach in found.items()}}


def drawn_width(netlist):
    """Total transistor width of a netlist, in nm."""
    return sum(round(float(match.group(1)) * 1000) for match in WIDTH.finditer(Path(netlist).read_text()))


def calibrate(cell, cell_dir, record, extracted, template, listed=None):
    """Fit the wiring estimate on the drawn cell's placement record and its extraction."""
    listed = listed or WIRED[cell]
    try:
        layout = read_cell(cell_dir, cell)
        found = json.loads(Path(record).read_text())
        if found.get("routed") is not True:
            raise SizingError(f"{record}: the drawn cell's record is of a placement that did not route")
        placement = from_record(found, layout, template, str(record))
        wiring = read_wiring(extracted, layout.nets, listed)
    except FileNotFoundError as error:
        raise SizingError(f"{error.filename}: not found; the sweep calibrates on the drawn cell's build")
    except (json.JSONDecodeError, NetlistError, PlaceError, WiringError) as error:
        raise SizingError(str(error))
    schematic = sum(device.w_nm for device in layout.transistors)
    if drawn_width(extracted) != schematic:
        raise SizingError(f"{extracted}: {drawn_width(extracted)} nm of transistors, not the {schematic} nm of "
                          f"{cell_dir}/{cell}.spice; the extraction is not of the committed cell")
    found = reaches(placement, template, {layout.power, layout.ground})
    rows = [(net, found[net], wiring.totals[net]) for net in listed]
    coefficients = fit([(reach, value) for _, reach, value in rows])
    drawn = drawn_factors(cell_dir, cell)
    if cell in FIRST:
        check_drawn((Path(cell_dir) / f"{cell}.spice").read_text(), cell, drawn)
    return Calibration(coefficients, rows, wiring.ignored, wiring.capacitors, drawn)


def loads_for(cell, found, coefficients):
    missing = [net for net in WIRED[cell] if net not in found]
    if missing:
        raise SizingError(f"{cell}: the placement has no terminal of {', '.join(missing)}")
    loads = {net: coefficients.estimate(Reach(*found[net])) for net in WIRED[cell]}
    bare = [net for net, value in loads.items() if value <= 0]
    if bare:
        raise SizingError(f"{cell}: the wiring estimate of {', '.join(bare)} is not above zero")
    return loads


class Sweep:
    def __init__(self, cell, jobs, calibration, run_root=RUN_ROOT):
        self.cell = cell
        self.jobs = max(jobs, 1)
        self.calibration = calibration
        self.run_root = Path(run_root).resolve() / cell
        self.slots = threading.BoundedSemaphore(self.jobs)
        self.counter = Counter()
        self.writes = latch_bench.Bench(self.run_root)
        corner = load_corners(LIMITS)["typ"]
        self.typ = Point("typ", corner.process, corner.vdd, corner.temp)
        header = self.run_root / "typ.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(f"* typ\n.lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp:g}\n"
                          f".param vdd={corner.vdd:g}\n")
        self.strikes = StrikeBench(header, corner.vdd, self.run_root / "strikes", self.counter, self.slots)
        self.source = ROOT / "cells" / cell
        self.layouts = {}

    def folder(self, factors):
        return "_".join(f"{group}{factor:g}" for group, factor in factors.items())

    def netlist(self, factors):
        """Trial schematic and cell file in a folder of their own."""
        folder = self.run_root / "schematics" / self.folder(factors) / self.cell
        folder.mkdir(parents=True, exist_ok=True)
        text = scaled((self.source / f"{self.cell}.spice").read_text(), self.cell, factors)
        (folder / f"{self.cell}.spice").write_text(text)
        shutil.copy(self.source / f"{self.cell}.toml", folder / f"{self.cell}.toml")
        return folder

    def place_all(self, points):
        """Place every trial schematic, then write its schematic with the estimated wiring."""
        folders = [self.netlist(factors) for factors in points]
        with ProcessPoolExecutor(max_workers=self.jobs) as pool:
            layouts = list(pool.map(layout_of, folders, [self.cell] * len(folders)))
        for factors, folder, layout in zip(points, folders, layouts):
            loads = loads_for(self.cell, layout["reaches"], self.calibration.coefficients)
            text = (folder / f"{self.cell}.spice").read_text()
            (folder / "wired.spice").write_text(wired(text, self.cell, loads, "VSS"))
            self.layouts[self.folder(factors)] = dict(layout, loads=loads)

    def target(self, factors):
        netlist = self.run_root / "schematics" / self.folder(factors) / self.cell / "wired.spice"
        return Target(self.cell, netlist.resolve(), f"{self.cell}.{self.folder(factors)}")

    def write(self, target, point, value):
        with self.slots:
            search = self.writes.write(target, point, value)
        # a latch that does not take the old value from the long pulse is refused like one that never writes
        return None if search.untested else search.written

    def energy(self, target):
        """Mean write energy of both values at the typical corner, in fJ."""
        def one(value):
            with self.slots:
                return self.writes.energy(target, self.typ, value)
        return sum(gather([lambda: one(1), lambda: one(0)])) / 2

    def evaluate(self, factors):
        target = self.target(factors)
        layout = self.layouts[self.folder(factors)]
        result = Result(dict(factors), sites=layout["bound"], placed=layout["sites"], routed=layout["routed"],
                        loads=layout["loads"])
        widths = read_cell(target.netlist.parent, self.cell)
        driver = {device.name: device.w for device in widths.transistors if device.name in ("XDP2", "XDN2")}
        result.driver_um = (driver["XDP2"], driver["XDN2"])
        keys = [(point, value) for point in WRITE_POINTS for value in (1, 0)]
        found = gather([(lambda point=point, value=value: self.write(target, point, value)) for point, value in keys])
        result.writes = {(point.name, value): width for (point, value), width in zip(keys, found)}
        if result.refused:
            return result

        with self.slots:
            delays = self.writes.delay(target, self.typ)
        result.delay_ps = (delays["tplh"] * 1e12, delays["tphl"] * 1e12)
        result.energy_fj = self.energy(target)

        latch = read_latch(self.cell, target.netlist, {"X0": 1, "X1": 0, "X2": 1, "X3": 0})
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
        target = self.target(result.factors)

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


def try_each(results, mismatch, sites=None):
    """Every accepted point in mismatch, in the order that pick prefers them; nothing is chosen."""
    return None, [(result, mismatch(result)) for result in ranked(results, sites)]


def calibration_table(calibration):
    coefficients = calibration.coefficients
    lines = [f"The estimate is {coefficients.per_terminal * 1e15:.3f} fF per terminal and "
             f"{coefficients.per_um * 1e15:.3f} fF per um of span, fitted by least squares on the "
             f"{coefficients.nets} nets below. The extraction holds {calibration.capacitors} capacitors, of "
             f"which {calibration.ignored} touch a net outside the cell and are left out.", "",
             "| net | terminals | span (um) | extracted (fF) | estimate (fF) | estimate / extracted |",
             "|---|---|---|---|---|---|"]
    for net, reach, value in calibration.rows:
        estimate = coefficients.estimate(reach)
        lines.append(f"| {net} | {reach.terminals} | {reach.span_um:.3f} | {value * 1e15:.2f} | "
                     f"{estimate * 1e15:.2f} | {estimate / value:.2f} |")
    total = sum(value for _, _, value in calibration.rows)
    estimated = sum(coefficients.estimate(reach) for _, reach, _ in calibration.rows)
    lines.append(f"| all | | | {total * 1e15:.2f} | {estimated * 1e15:.2f} | {estimated / total:.2f} |")
    return lines


def table(results, chosen, kit):
    lines = ["| storage | gate | driver | D driver P/N (um) | wiring (fF) | W (ps) | slowest write | least pair (fC) | "
             "D-Q rise/fall (ps) | beside the kit | write energy (fJ) | beside the kit | sites (bound) | "
             "sites (drawn) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        factors = " | ".join(f"{result.factors[group]:g}" for group in FACTORS)
        driver = f"{result.driver_um[0]:g}/{result.driver_um[1]:g}"
        wiring = f"{sum(result.loads.values()) * 1e15:.1f}"
        sites = f"{result.sites} | {result.placed}" + ("" if result.routed else ", no route")
        mark = " (chosen)" if result is chosen else f" (over {W_MAX_PS:.0f})" if result.over_bound else ""
        if result.refused:
            lines.append(f"| {factors} | {driver} | {wiring} | refused | no write at {', '.join(result.refused)} | "
                         f"| | | | | {sites} |")
            continue
        slowest = max(result.writes, key=lambda key: result.writes[key])
        rise, fall = result.delay_ps
        lines.append(f"| {factors} | {driver} | {wiring} | {result.width_ps:.0f}{mark} | {slowest[0]}, writing "
                     f"{slowest[1]}, {result.writes[slowest]:.0f} ps | {result.pair_fc:.2f} | {rise:.0f}/{fall:.0f} | "
                     f"{rise / kit['delay_ps'][0]:.2f}/{fall / kit['delay_ps'][1]:.2f} | {result.energy_fj:.1f} | "
                     f"{result.energy_fj / kit['energy_fj']:.2f} | {sites} |")
    return lines


def kit_figures(bench, netlist, point):
    target = latch_bench.targets_for([latch_bench.KIT_LATCH], netlist)[0]
    delay = bench.delay(target, point)
    energy = gather([lambda: bench.energy(target, point, 1), lambda: bench.energy(target, point, 0)])
    return {"delay_ps": (delay["tplh"] * 1e12, delay["tphl"] * 1e12), "energy_fj": sum(energy) / 2}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/sizing.py")
    parser.add_argument("cells", nargs="+", choices=sorted(GROUPS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--run", required=True, help="the run, named in the report")
    parser.add_argument("--record", default=str(RUN_ROOT / "sizing.json"))
    parser.add_argument("--runs", default=str(RUN_ROOT), help="folder of the ngspice runs")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder of the drawn cells")
    parser.add_argument("--point", action="append", type=point_from_text,
                        help="STORAGE,GATE,DRIVER: only these points, each accepted one tried in mismatch")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = Path(arguments.build)
    template = Template()
    lines = [f"<!-- generated by tools/sizing.py, run {arguments.run} -->", "", "# Sizing sweep", "",
             f"Run: {arguments.run}.", "",
             "Factors multiply the first widths of the study (tools/sizing.py, FIRST), and the [sizing] table of "
             "each cell file gives the factors of its schematic. Every storage node, d_int and GATE buffer output of a point carries "
             "a capacitor to VSS, estimated from the terminals and span of that net in the point's own layout as "
             "the generator draws it (its first placement when the generator gives up), with coefficients fitted on "
             "the last extraction of the drawn cell. "
             f"A point is refused when a write point wrote nothing within {latch_bench.HIGH_PS:.0f} ps, and listed "
             f"but never picked when W is over {W_MAX_PS:.0f} ps. A point whose bound is over the sites of its area "
             "goal is picked only when no point fits. Delay and write energy are at the typical corner, beside "
             f"{latch_bench.KIT_LATCH} extracted.", ""]
    record = {}
    try:
        kit = kit_figures(latch_bench.Bench(Path(arguments.runs) / "kit"),
                          build / "extracted" / f"{latch_bench.KIT_LATCH}.spice", corner_point())
        lines += [f"{latch_bench.KIT_LATCH} extracted: D-Q {kit['delay_ps'][0]:.0f}/{kit['delay_ps'][1]:.0f} ps, "
                  f"write energy {kit['energy_fj']:.1f} fJ.", ""]
        for cell in arguments.cells:
            calibration = calibrate(cell, ROOT / "cells" / cell, build / "place" / f"{cell}.json",
                                    build / "extracted" / f"{cell}.spice", template)
            sweep = Sweep(cell, arguments.jobs, calibration, arguments.runs)
            sites = area_sites(cell, template)
            points = arguments.point or sweep_points()
            sweep.place_all(points)
            results = gather([(lambda factors=factors: sweep.evaluate(factors)) for factors in points])
            if arguments.point:
                chosen, tried = try_each(results, sweep.mismatch, sites)
            else:
                chosen, tried = choose(results, sweep.mismatch, sites=sites)
            drawn = ", ".join(f"{group} {factor:g}" for group, factor in calibration.drawn.items())
            lines += [f"## {cell}", "", "### Wiring estimate", "",
                      f"Fitted on build/extracted/{cell}.spice and build/place/{cell}.json of the drawn cell "
                      f"({drawn}).", ""] + calibration_table(calibration) + [""]
            lines += ["### Points", "", f"The area goal allows {sites} sites.", ""]
            lines += table(results, chosen, kit) + [""]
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
                slowest = max(chosen.writes, key=lambda key: chosen.writes[key])
                lines.append(f"Chosen: storage {chosen.factors['storage']:g}, gate {chosen.factors['gate']:g}, "
                             f"driver {chosen.factors['driver']:g} times the first widths, W = "
                             f"{chosen.width_ps:.0f} ps, predicted slowest write {chosen.writes[slowest]:.0f} ps "
                             f"({slowest[0]}, writing {slowest[1]}).")
            lines.append(f"{sweep.counter.runs + sweep.writes.runs} ngspice runs and {len(points)} placements.")
            lines.append("")
            record[cell] = {"results": [{"factors": r.factors, "writes": {f"{k[0]} {k[1]}": v for k, v in r.writes.items()},
                                         "pairs": r.pairs, "delay_ps": r.delay_ps, "energy_fj": r.energy_fj,
                                         "sites": r.sites, "placed": r.placed, "routed": r.routed, "driver_um": r.driver_um,
                                         "loads_fF": {net: value * 1e15 for net, value in r.loads.items()}}
                                        for r in results],
                            "chosen": chosen.factors if chosen else None,
                            "width_ps": chosen.width_ps if chosen else None,
                            "mismatch": [{"factors": r.factors, **samples} for r, samples in tried],
                            "kit": kit}
    except (SizingError, StrikeError, latch_bench.DelayError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    lines += [f"The run took {(time.monotonic() - started) / 60:.1f} min on {arguments.jobs} jobs and "
              f"{cpu / 60:.0f} core-minutes of ngspice and placement.", ""]
    Path(arguments.record).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.record).write_text(json.dumps(record, indent=1) + "\n")
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


def corner_point():
    corner = load_corners(LIMITS)["typ"]
    return Point("typ", corner.process, corner.vdd, corner.temp)


if __name__ == "__main__":
    sys.exit(main())
