#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import os
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from strike_report import PAPER

from hullguard.char.bench import gather
from hullguard.char.spice import CharError, Counter, Deck, load_corners, ramp, run
from hullguard.strike import (CLOSE, JUDGE, KIT_LATCH, KIT_STORAGE, STRIKE, TOLERANCE, Bench, StrikeError, level,
                              read_cell_file, read_latch, recovered)

LIMITS = ROOT / "signoff" / "hullguard.limits.toml"
RUN_ROOT = ROOT / "build" / "injection"
CORNER = "typ"

# pulse of "LIHL: Design of a Novel Loop Interlocked Hardened Latch" (section 3.3), whose 0.9 V peak is the
# whole of its supply, so the peak here is VDD
RISE = 20e-12
FALL = 100e-12

# switch between each pulse source and its node
RON = 10.0
ROFF = 1e12

# a diode after the switch lets the source pull its node towards the opposite rail and never back, because a
# source that returns the node to its stored level during the fall decides the answer itself; its emission
# coefficient keeps the drop to a few millivolts at the current of a fight with a storage device
DIODE = "is=1e-12 n=0.005"

# the switch control ramps over this time centred on each switching instant, so the switch turns exactly
# at the start of the rise and the end of the fall without a step in the control
CONTROL_EDGE = 1e-12

# rows of Table 1 of the paper that our cells follow
PAPER_ROWS = {"hg_dice_1": "DICE", "hg_lihl_1": "LIHL (proposed)"}


class InjectionError(Exception):
    pass


@dataclass(frozen=True)
class Coupling:
    ron: float = RON
    roff: float = ROFF
    series: float = 0.0
    one_way: bool = True
    rise: float = RISE
    fall: float = FALL

    @property
    def length(self):
        return self.rise + self.fall


@dataclass
class Outcome:
    upset: bool
    extremes: dict


# deck lines

def switch_model(coupling):
    lines = [f".model injection sw vt=0.5 vh=0 ron={coupling.ron:g} roff={coupling.roff:g}"]
    if coupling.one_way:
        lines.append(f".model oneway d({DIODE})")
    return "\n".join(lines)


def injection_lines(index, node, high, vdd, start, coupling):
    """Pulse source, switch control, switch and series resistor that force one node to the opposite rail."""
    rest, peak = (vdd, 0.0) if high else (0.0, vdd)
    end = start + coupling.length
    half = CONTROL_EDGE / 2
    tap = f"tap{index}" if coupling.series else node
    switched = f"switched{index}" if coupling.one_way else tap
    lines = [f"vinject{index} inject{index} 0 " + ramp([(0, rest), (start, rest), (start + coupling.rise, peak),
                                                        (end, rest)]),
             f"vcontrol{index} control{index} 0 " + ramp([(0, 0), (start - half, 0), (start + half, 1),
                                                           (end - half, 1), (end + half, 0)]),
             f"sinject{index} inject{index} {switched} control{index} 0 injection"]

    # current flows only from the node towards the opposite rail
    if coupling.one_way:
        anode, cathode = (tap, switched) if high else (switched, tap)
        lines.append(f"dinject{index} {anode} {cathode} oneway")
    if coupling.series:
        lines.append(f"rinject{index} {tap} {node} {coupling.series:g}")
    return lines


# judging

def judge(time, voltages, levels, forced, start, length, moment, vdd, tolerance=TOLERANCE, what="run"):
    """Upset at the judging moment, and the farthest each forced node went towards its opposite rail."""
    if not recovered(time, voltages, levels, start, vdd, tolerance):
        raise InjectionError(f"{what}: the latch does not hold its value when the injection starts")
    inside = (time >= start) & (time <= start + length)
    if not inside.any():
        raise InjectionError(f"{what}: no time point between {start:.4g} and {start + length:.4g} s")
    extremes = {}
    for node in forced:
        wave = voltages[node][inside]
        extremes[node] = float(wave.min() if levels[node] else wave.max())
    return Outcome(not recovered(time, voltages, levels, moment, vdd, tolerance), extremes)


class Injector:
    def __init__(self, bench, coupling):
        self.bench = bench
        self.coupling = coupling
        self.start = CLOSE + STRIKE

    def deck(self, latch, stored, nodes, title):
        base = self.bench.deck(latch, stored, [], title)
        lines = [switch_model(self.coupling)]
        for index, node in enumerate(nodes):
            lines += injection_lines(index, f"xdut.{node.lower()}", bool(level(latch, node, stored)), self.bench.vdd,
                                     self.start, self.coupling)
        return Deck(base.text + "\n".join(lines) + "\n", base.tran, base.stop)

    def inject(self, latch, stored, nodes, tag):
        deck = self.deck(latch, stored, nodes, f"{latch.name} injection {tag}")
        signals = {node: f"v(xdut.{node.lower()})" for node in latch.storage}
        with self.bench.slots:
            try:
                waves = run(deck, self.bench.folder / tag, list(signals.values()), self.bench.counter, deck.stop)
            except CharError as error:
                raise InjectionError(str(error)) from None
        voltages = {node: waves[signal] for node, signal in signals.items()}
        levels = {node: level(latch, node, stored) for node in latch.storage}
        return judge(waves["time"], voltages, levels, nodes, self.start, self.coupling.length, deck.stop,
                     self.bench.vdd, self.bench.tolerance, str(self.bench.folder / tag))


def cases(nodes):
    """Every storage node alone and every pair, each with both stored values."""
    nodes = list(nodes)
    struck = [(node,) for node in nodes] + list(itertools.combinations(nodes, 2))
    return [(group, stored) for group in struck for stored in (1, 0)]


def study(injector, latches):
    jobs = [(latch, group, stored) for latch in latches for group, stored in cases(latch.storage)]
    outcomes = gather([(lambda latch=latch, group=group, stored=stored: injector.inject(
        latch, stored, list(group), f"{latch.name}/{'_'.join(node.lower() for node in group)}_s{stored}"))
        for latch, group, stored in jobs])
    found = {latch.name: [] for latch in latches}
    for (latch, group, stored), outcome in zip(jobs, outcomes):
        found[latch.name].append({"nodes": list(group), "stored": stored, "upset": outcome.upset,
                                  "extreme_v": {node: round(value, 4) for node, value in outcome.extremes.items()}})
    return found


# record

def kit_upsets(record):
    """True when a single node of the kit latch upsets for some stored value."""
    results = record["latches"].get(record["kit"], {}).get("results", [])
    return any(result["upset"] for result in results if len(result["nodes"]) == 1)


def check_kit(record):
    if record["kit"] not in record["latches"]:
        raise InjectionError(f"no results of the kit latch {record['kit']}")
    if not kit_upsets(record):
        raise InjectionError(f"no single node of {record['kit']} upsets under the injection, so the injection "
                             f"measures nothing")


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InjectionError(f"{path}: record not found")
    except json.JSONDecodeError as error:
        raise InjectionError(f"{path}: {error}")
    try:
        for key in ("corner", "coupling", "kit", "latches", "runs", "cpu_s"):
            if key not in record:
                raise InjectionError(f"{path}: no {key}")
        for key in ("ron_ohm", "roff_ohm", "series_ohm", "rise_ps", "fall_ps", "peak_v"):
            float(record["coupling"][key])
        for name, latch in record["latches"].items():
            expected = {(tuple(group), stored) for group, stored in cases(latch["storage"])}
            found = [(tuple(result["nodes"]), result["stored"]) for result in latch["results"]]
            if set(found) != expected or len(found) != len(expected):
                raise InjectionError(f"{path}: {name} lacks a node, pair or stored value, or has one twice")
            for result in latch["results"]:
                if not isinstance(result["upset"], bool):
                    raise InjectionError(f"{path}: {name} has an upset that is not true or false")
                if sorted(result["extreme_v"]) != sorted(result["nodes"]):
                    raise InjectionError(f"{path}: {name} {'-'.join(result['nodes'])} lacks the extreme of a "
                                         f"forced node")
                if any(not math.isfinite(float(value)) for value in result["extreme_v"].values()):
                    raise InjectionError(f"{path}: {name} {'-'.join(result['nodes'])} has an extreme that is "
                                         f"not a number")
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise InjectionError(f"{path}: garbled record ({type(error).__name__}: {error})")
    return record


# report section

def answer(results, size):
    return "YES" if all(not result["upset"] for result in results if len(result["nodes"]) == size) else "NO"


def report(record):
    check_kit(record)
    coupling = record["coupling"]
    corner = record["corner"]
    series = coupling["series_ohm"]
    shortfall = max(farthest(latch, corner["vdd"]) for latch in record["latches"].values())
    coupled = (f"through an ngspice switch (ron {coupling['ron_ohm']:g} ohm, roff {coupling['roff_ohm']:g} ohm) "
               f"that is closed only from the start of the rise to the end of the fall")
    if coupling.get("one_way", False):
        coupled += (f", and a diode ({DIODE}) in series that lets the source pull the node towards the opposite "
                    f"rail and never back")
    coupled += f", in series with {series:g} ohm." if series else ", with no series resistance."
    lines = ["<!-- generated by tools/injection.py -->", "## Voltage injection", "",
             f"Each run forces one storage node, or both nodes of a pair at once, with the voltage pulse of section "
             f"3.3 of the LIHL paper scaled to the supply. The pulse source leaves the node's stored level "
             f"{STRIKE * 1e9:g} ns after GATE falls with D at the other value, the instant of the charge strikes, "
             f"reaches the opposite rail {coupling['rise_ps']:g} ps later (a peak of {coupling['peak_v']:g} V) and "
             f"is back at the stored level {coupling['fall_ps']:g} ps after that. It drives the node {coupled} "
             f"The latch has recovered when every storage node lies within {TOLERANCE * 100:g} % of the supply "
             f"of its stored level {JUDGE * 1e9:g} ns after the pulse starts. The runs are at {corner['name']} "
             f"({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C), one per node or pair and stored "
             f"value, made by tools/injection.py in {record['runs']} ngspice runs and "
             f"{record['cpu_s'] / 60:.2f} core-min.", "",
             f"Every forced node came within {shortfall * 1e3:.0f} mV of the opposite rail while its switch was "
             f"closed.", "",
             "SEU is YES when every single node recovers for both stored values, and SEDU is YES when every pair "
             "does. The paper's answers are those of its Table 1, simulated with a 32 nm predictive model at "
             "0.9 V, and are printed beside ours as a comparison. SET is not measured here.", "",
             "| latch | netlist | SEU | SEDU | paper SEU | paper SEDU |", "|---|---|---|---|---|---|"]
    paper = {row[0]: row for row in PAPER}
    for name, latch in record["latches"].items():
        row = paper.get(PAPER_ROWS.get(name))
        theirs = f"{row[1]} | {row[2]}" if row else "not in the paper | not in the paper"
        lines.append(f"| {name} | {latch['netlist']} | {answer(latch['results'], 1)} | "
                     f"{answer(latch['results'], 2)} | {theirs} |")
    lines.append("")
    for name, latch in record["latches"].items():
        upset = [f"{'-'.join(result['nodes'])} storing {result['stored']}" for result in latch["results"]
                 if result["upset"]]
        lines.append(f"- {name}: " + (f"upset by {', '.join(upset)}." if upset else "no node or pair upsets."))
    if coupling.get("one_way", False):
        lines += ["", "Without the diode the source also pulls the node back to its stored level during the fall, "
                  "and no latch upset under that coupling, sg13g2_dlhq_1 included (doc/strikes.rst). The paper does "
                  "not state its own coupling."]
    lines += ["", "### Each node and pair", "",
              "The extreme is the lowest voltage that a node at 1 reached while its switch was closed, or the "
              "highest that a node at 0 reached.", "",
              "| latch | forced | stored | extreme (V) | result |", "|---|---|---|---|---|"]
    for name, latch in record["latches"].items():
        for result in latch["results"]:
            extremes = ", ".join(f"{result['extreme_v'][node]:.3f}" for node in result["nodes"])
            lines.append(f"| {name} | {'-'.join(result['nodes'])} | {result['stored']} | {extremes} | "
                         f"{'upset' if result['upset'] else 'recovers'} |")
    return "\n".join(lines) + "\n"


def farthest(latch, vdd):
    """Largest distance between a forced node's extreme and its opposite rail."""
    distances = []
    for result in latch["results"]:
        for node, value in result["extreme_v"].items():
            high = latch["storage"][node] if result["stored"] else 1 - latch["storage"][node]
            distances.append(value if high else vdd - value)
    return max(distances)


# inputs

def read_target(item, cells_dir):
    name, separator, netlist = item.partition("=")
    if not separator or not name or not netlist:
        raise InjectionError(f"'{item}' is not CELL=NETLIST")
    storage, _ = read_cell_file(Path(cells_dir) / name / f"{name}.toml")
    return read_latch(name, netlist, storage)


def write_header(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"{corner.name}.spice"
    header.write_text(f"* {corner.name}\n.lib cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp:g}\n"
                      f".param vdd={corner.vdd:g}\n")
    return header


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/injection.py")
    parser.add_argument("latches", nargs="*", metavar="CELL=NETLIST",
                        help="latch and its netlist; the storage nodes come from cells/CELL/CELL.toml")
    parser.add_argument("--kit", help=f"netlist of {KIT_LATCH} from signoff extract")
    parser.add_argument("--series", type=float, default=0.0, help="resistance in ohm between each switch and its node")
    parser.add_argument("--two-way", action="store_true",
                        help="no diode, so the source also pulls the node back to its stored level during the fall")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(RUN_ROOT / "record.json"))
    parser.add_argument("--runs", help="folder of the ngspice runs (default: runs/NAME beside the record NAME.json)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--report", metavar="RECORD", help="print the report section of a record, and run nothing")
    arguments = parser.parse_args(argv)

    if arguments.report:
        if arguments.latches or arguments.kit:
            parser.error("--report takes no latches and no --kit")
        try:
            text = report(read_record(arguments.report))
        except InjectionError as error:
            print(f"injection: {error}", file=sys.stderr)
            return 1
        sys.stdout.write(text)
        return 0

    if not arguments.kit:
        parser.error("--kit is required for a run")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not math.isfinite(arguments.series) or arguments.series < 0:
        parser.error("--series must be a resistance of 0 ohm or more")

    out = Path(arguments.out)
    runs = Path(arguments.runs) if arguments.runs else out.parent / "runs" / out.stem
    coupling = Coupling(series=arguments.series, one_way=not arguments.two_way)
    counter = Counter()
    try:
        try:
            corner = load_corners(LIMITS)[CORNER]
        except (CharError, KeyError) as error:
            raise InjectionError(f"{LIMITS}: no corner {CORNER} ({error})") from None
        latches = [read_target(item, arguments.cells_dir) for item in arguments.latches]
        latches.append(read_latch(KIT_LATCH, arguments.kit, KIT_STORAGE))
        names = [latch.name for latch in latches]
        if len(set(names)) != len(names):
            raise InjectionError(f"a latch is given twice ({' '.join(names)})")

        bench = Bench(write_header(runs, corner), corner.vdd, runs, counter,
                      threading.BoundedSemaphore(arguments.jobs))
        found = study(Injector(bench, coupling), latches)
        record = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
                  "coupling": {"ron_ohm": coupling.ron, "roff_ohm": coupling.roff, "series_ohm": coupling.series,
                               "one_way": coupling.one_way, "rise_ps": coupling.rise * 1e12, "fall_ps": coupling.fall * 1e12,
                               "peak_v": corner.vdd},
                  "kit": KIT_LATCH,
                  "latches": {latch.name: {"netlist": str(latch.netlist), "storage": latch.storage,
                                           "results": found[latch.name]} for latch in latches},
                  "runs": counter.runs, "cpu_s": round(counter.cpu, 1)}
        record["kit_upsets"] = kit_upsets(record)

        # the record is written even when the kit latch recovers, so the failed coupling can be read back
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
        check_kit(record)
    except (InjectionError, StrikeError, CharError) as error:
        print(f"injection: {error}", file=sys.stderr)
        return 1

    for name, latch in record["latches"].items():
        print(f"{name}: SEU {answer(latch['results'], 1)}, SEDU {answer(latch['results'], 2)}")
    print(f"injection: {counter.runs} ngspice runs, {counter.cpu / 60:.2f} core-min, series {coupling.series:g} ohm",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
