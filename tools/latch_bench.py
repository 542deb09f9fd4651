#!/usr/bin/env python3
"""Write width, write energy, D-to-Q delay and GATE capacitance of a latch schematic, from ngspice."""

import argparse
import math
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schematic_delay
from schematic_delay import DelayError

ROOT = schematic_delay.ROOT
RUN_ROOT = ROOT / "build" / "sim" / "latch_bench"
KIT_LATCH = "sg13g2_dlhq_1"
KIT_LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# storage nodes and their level while the latch holds a 1
STORAGE = {
    "hg_dice_1": {"x0": 1, "x1": 0, "x2": 1, "x3": 0},
    "hg_lihl_1": {"x0": 1, "x1": 0, "x2": 1, "x3": 0},
    KIT_LATCH: {"qint": 1},
}

# write search, widths in ps between the 50 % points of GATE
LOW_PS = 20.0
HIGH_PS = 2000.0
STEPS = 10
EDGE_PS = 20.0

# the write is judged on settled levels, and 1 ps steps cost three times the CPU for the same widths
STEP_PS = 5.0
WRITE_AT_NS = 5.0
SETTLE_NS = 2.0
MARGIN = 0.1

# write energy
ENERGY_WIDTH_PS = 1000.0
ENERGY_STEP_PS = 1.0
ENERGY_FROM_NS = 3.9
ENERGY_SETTLE_NS = 2.0
QUIET_BEFORE_NS = 0.3
QUIET_AFTER_NS = 0.2
ENERGY_MEASURES = ["charge", "quiet_before", "quiet_after"]

# the leakage taken off can be wrong by half the difference of the two quiet currents over the
# window, and that may be at most this share of the write energy. a share of the leakage itself
# would refuse sg13g2_dlhq_1, which still draws about 9 nA (30 times its leakage) 2 ns after the pulse at typ
LEAKAGE_SHARE = 0.01

LOAD_FF = 23.4

HEADER = f""".lib cornerMOSlv.lib mos_tt
.include cell.spice
.param supply=1.2
.temp 25
vdd vdd 0 {{supply}}
vss vss 0 0
xdut q d gate vdd vss cell
cload q 0 {LOAD_FF}f
"""

# a 161 ps full ramp has the 96.6 ps 20-80 % slew of the kit's liberty index
DELAY_DECK = f"""latch D to Q delay with GATE held high
{HEADER}
.param ramp=161p
vgate gate 0 {{supply}}
vd d 0 pwl(0 0 1n 0 {{1n+ramp}} {{supply}} 4n {{supply}} {{4n+ramp}} 0)

.tran 1p 7n

.meas tran tplh trig v(d) val={{supply/2}} rise=1 targ v(q) val={{supply/2}} rise=1
.meas tran tphl trig v(d) val={{supply/2}} fall=1 targ v(q) val={{supply/2}} fall=1

.end
"""

# the first pulse settles the storage, so the measured edges move no stored value
GATE_DECK = f"""latch GATE input charge over one rising and one falling edge, D low
{HEADER}
.param ramp=161p
vd d 0 0
vgate gate 0 pwl(0 0 0.5n 0 {{0.5n+ramp}} {{supply}} 1.5n {{supply}} {{1.5n+ramp}} 0
+ 3n 0 {{3n+ramp}} {{supply}} 6n {{supply}} {{6n+ramp}} 0)

.tran 1p 9n

.meas tran charge_rise integ i(vgate) from=2.8n to=5.8n
.meas tran charge_fall integ i(vgate) from=5.8n to=8.8n

.end
"""


class BenchError(DelayError):
    pass


class NotHeld(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float
    seed: int | None = None

    def describe(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


@dataclass
class Search:
    """Least width that wrote, and the greatest that did not (None if no probe failed)."""
    written: float | None
    failed: float | None
    untested: str = ""

    def text(self):
        if self.untested:
            return f"not tested ({self.untested})"
        if self.written is None:
            return "no write"
        if self.failed is None:
            return f"<= {self.written:.1f} ps"
        return f"{self.written:.1f} ps"


def point_from_text(text):
    try:
        process, vdd, temp = text.split(",")
        vdd, temp = float(vdd), float(temp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not PROCESS,VDD,TEMP (for example sf,1.08,-40)")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise argparse.ArgumentTypeError(f"'{process}' is not a corner of cornerMOSlv.lib")
    return Point(f"{process}_{vdd:g}V_{temp:g}C", process, vdd, temp)


def corner_points(names):
    corners = schematic_delay.load_corners()
    points = []
    for name in names:
        if name not in corners:
            raise BenchError(f"corner {name} is not in the corner table")
        points.append(Point(name, *corners[name]))
    return points


# search and picks

def least_width(writes, low=LOW_PS, high=HIGH_PS, steps=STEPS):
    if not writes(high):
        return Search(None, None)
    failed = None
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if writes(middle):
            high = middle
        else:
            low = failed = middle
    return Search(high, failed)


def worst(searches):
    """Slowest of several write searches, where an untested search or one without a write loses."""
    for search in searches:
        if search.untested:
            return search
    if any(search.written is None for search in searches):
        return Search(None, None)
    return max(searches, key=lambda search: search.written)


def levels(storage, value):
    expected = {f"xdut.{node}": level if value else 1 - level for node, level in storage.items()}
    expected["q"] = value
    return expected


def settled(values, expected, supply, stage):
    for node, level in expected.items():
        voltage = values[f"{stage}_{measure_name(node)}"]
        if abs(voltage - level * supply) > MARGIN * supply:
            return False
    return True


def measure_name(node):
    return node.replace("xdut.", "")


# decks

def sources(storage, old, new, width_ps):
    edge = EDGE_PS * 1e-3
    rise = WRITE_AT_NS
    fall = rise + width_ps * 1e-3
    high, low = "{supply}", "0"

    # setup pulse, then D turns to the new value while GATE is low, then the write pulse
    gate = [(0, low), (0.2, low), (0.2 + edge, high), (3.2, high), (3.2 + edge, low),
            (rise - edge / 2, low), (rise + edge / 2, high),
            (fall - edge / 2, high), (fall + edge / 2, low)]
    data = [(0, high if old else low), (4.0, high if old else low), (4.0 + edge, high if new else low)]

    # storage starts at the old value, so the result does not depend on the operating point ngspice finds
    start = " ".join(f"v({node})={high if level else low}"
                     for node, level in levels(storage, old).items() if node != "q")

    return [f"vd d 0 pwl({pwl(data)})", f"vgate gate 0 pwl({pwl(gate)})", f".ic {start}"]


def write_deck(storage, old, new, width_ps):
    rise = WRITE_AT_NS
    check = rise + width_ps * 1e-3 + SETTLE_NS
    lines = [f"latch write of {new} over {old}, GATE high {width_ps:.3f} ps", HEADER,
             *sources(storage, old, new, width_ps), "",
             f".tran {STEP_PS:g}p {check + 0.1:.4f}n", ""]
    for node in levels(storage, new):
        name = measure_name(node)
        lines.append(f".meas tran held_{name} find v({node}) at={rise - 0.1:.4f}n")
        lines.append(f".meas tran end_{name} find v({node}) at={check:.4f}n")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def energy_window():
    """Start and stop of the energy window in ns."""
    return ENERGY_FROM_NS, WRITE_AT_NS + ENERGY_WIDTH_PS * 1e-3 + ENERGY_SETTLE_NS


def energy_deck(storage, new, step_ps=ENERGY_STEP_PS):
    old = 1 - new
    start, stop = energy_window()
    lines = [f"latch write energy of {new} over {old}, GATE high {ENERGY_WIDTH_PS:.0f} ps", HEADER,
             *sources(storage, old, new, ENERGY_WIDTH_PS), "",
             f".tran {step_ps:g}p {stop + 0.1:.4f}n", "",
             f".meas tran charge integ i(vdd) from={start:.4f}n to={stop:.4f}n",
             f".meas tran quiet_before avg i(vdd) from={start - QUIET_BEFORE_NS:.4f}n to={start:.4f}n",
             f".meas tran quiet_after avg i(vdd) from={stop - QUIET_AFTER_NS:.4f}n to={stop:.4f}n"]
    for node in levels(storage, new):
        lines.append(f".meas tran end_{measure_name(node)} find v({node}) at={stop:.4f}n")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def write_energy(values, vdd, start_s, stop_s, new):
    """Supply energy of one write over the window less leakage, in fJ.

    Writing a 1 leaves out the charge that the supply gives to cload as q rises,
    as the characteriser leaves it out of internal power.
    """
    missing = [name for name in ENERGY_MEASURES if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")

    # i(vdd) is negative while the source delivers
    length = stop_s - start_s
    before, after = -values["quiet_before"], -values["quiet_after"]
    leaked = vdd * (before + after) / 2 * length
    energy = -vdd * values["charge"] - leaked - new * LOAD_FF * 1e-15 * vdd * vdd

    if abs(after - before) / 2 * vdd * length > LEAKAGE_SHARE * abs(energy):
        raise BenchError(f"supply current {after * 1e9:.4g} nA at the window end against {before * 1e9:.4g} nA "
                         "before it: the window does not hold exactly one write")
    if energy < 0:
        raise BenchError(f"write energy {energy * 1e15:.4g} fJ is negative")
    return energy * 1e15


def pwl(points):
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def prepare(deck_text, netlist, cell, point):
    text = schematic_delay.prepare_deck(deck_text, netlist, cell, point.process, point.vdd, point.temp, cell)
    if point.seed is not None:
        # a mismatch section draws each device's deviation from this seed
        text = text.replace(f".lib cornerMOSlv.lib mos_{point.process}\n",
                            f".lib cornerMOSlv.lib mos_{point.process}\n.option seed={point.seed}\n", 1)
    return text


def liberty_gate_ff():
    path = schematic_delay.kit_dir() / KIT_LIBERTY
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: Liberty not found")
    found = re.search(rf"cell \(\"?{KIT_LATCH}\"?\).*?pin \(\"?GATE\"?\)\s*\{{[^}}]*?\bcapacitance : ([0-9.eE+-]+);",
                      text, re.DOTALL)
    if not found:
        raise BenchError(f"{path}: no GATE capacitance for {KIT_LATCH}")
    return float(found.group(1)) * 1e3


# runs

@dataclass(frozen=True)
class Target:
    cell: str
    netlist: Path
    folder: str


class Bench:
    def __init__(self, run_root=RUN_ROOT):
        self.run_root = Path(run_root)
        self.runs = 0
        self.lock = threading.Lock()

    def run(self, deck_text, run_dir, names, positive):
        with self.lock:
            self.runs += 1
        deck_file = Path(run_dir).name + ".sp"
        output, log = schematic_delay.run_ngspice(deck_text, run_dir, deck_file)
        return schematic_delay.parse_measures(output, names, str(log), positive=positive)

    def probe(self, target, point, new, width_ps, run_dir):
        """True if a GATE-high pulse of width_ps writes new over the old value."""
        storage = STORAGE[target.cell]
        old = 1 - new
        names = [f"{stage}_{measure_name(node)}" for node in levels(storage, new) for stage in ("held", "end")]
        deck = prepare(write_deck(storage, old, new, width_ps), target.netlist, target.cell, point)
        values = self.run(deck, run_dir, names, positive=False)
        if not settled(values, levels(storage, old), point.vdd, "held"):
            raise NotHeld(f"{old} not held after the setup pulse")
        return settled(values, levels(storage, new), point.vdd, "end")

    def write(self, target, point, new):
        folder = self.run_root / target.folder / point.name
        probes = iter(range(STEPS + 1))

        def writes(width_ps):
            return self.probe(target, point, new, width_ps, folder / f"write{new}_{next(probes):02d}")

        try:
            return least_width(writes)
        except NotHeld as reason:
            return Search(None, None, str(reason))

    def energy(self, target, point, new):
        """Energy in fJ of writing new over the old value with a GATE pulse of ENERGY_WIDTH_PS."""
        storage = STORAGE[target.cell]
        expected = levels(storage, new)
        names = ENERGY_MEASURES + [f"end_{measure_name(node)}" for node in expected]
        deck = prepare(energy_deck(storage, new), target.netlist, target.cell, point)
        run_dir = self.run_root / target.folder / point.name / f"energy{new}"
        values = self.run(deck, run_dir, names, positive=False)
        if not settled(values, expected, point.vdd, "end"):
            raise BenchError(f"{run_dir}: {new} not written by the end of the energy window")
        start, stop = energy_window()
        try:
            return write_energy(values, point.vdd, start * 1e-9, stop * 1e-9, new)
        except BenchError as error:
            raise BenchError(f"{run_dir}: {error}") from None

    def delay(self, target, point):
        deck = prepare(DELAY_DECK, target.netlist, target.cell, point)
        run_dir = self.run_root / target.folder / point.name / "delay"
        return self.run(deck, run_dir, ["tplh", "tphl"], positive=True)

    def gate(self, target, point):
        deck = prepare(GATE_DECK, target.netlist, target.cell, point)
        run_dir = self.run_root / target.folder / point.name / "gate"
        values = self.run(deck, run_dir, ["charge_rise", "charge_fall"], positive=False)
        # the source delivers charge on the rising edge, so i(vgate) integrates negative there
        rise = -values["charge_rise"] / point.vdd
        fall = values["charge_fall"] / point.vdd
        if rise <= 0 or fall <= 0:
            raise BenchError(f"{run_dir}: GATE charge has the wrong sign")
        return rise, fall


def targets_for(cells, netlist=None):
    targets = []
    for cell in cells:
        if cell not in STORAGE:
            raise BenchError(f"{cell}: no storage nodes known, only {', '.join(STORAGE)}")
        path = Path(netlist) if netlist else schematic_delay.default_netlist(cell)
        path = path.resolve()
        schematic_delay.check_netlist(path, cell)
        # a trial netlist keeps its runs apart from those of the cell's own schematic
        folder = f"{cell}.{path.stem}" if netlist else cell
        targets.append(Target(cell, path, folder))
    return targets


def in_parallel(job, tasks, jobs):
    def guarded(task):
        try:
            return job(*task)
        except DelayError as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(guarded, tasks))


# commands

def run_values(job, kind, targets, points, jobs):
    """Both written values at every target and point; yields the label and the pair, or prints the failure."""
    tasks = [(target, point, new) for target in targets for point in points for new in (0, 1)]
    results = dict(zip(tasks, in_parallel(job, tasks, jobs)))
    for target in targets:
        for point in points:
            pair = [results[target, point, 0], results[target, point, 1]]
            label = f"{kind} {target.folder} {point.describe()}"
            errors = [result for result in pair if isinstance(result, DelayError)]
            if errors:
                print(f"{label}: failed, {errors[0]}")
                yield label, None
                continue
            yield label, pair


def run_write(bench, targets, points, jobs):
    good = True
    for label, pair in run_values(bench.write, "write", targets, points, jobs):
        if pair is None:
            good = False
            continue
        good = good and not any(result.untested for result in pair)
        print(f"{label}: 0 {pair[0].text()}, 1 {pair[1].text()}, worst {worst(pair).text()}")
    return good


def run_energy(bench, targets, points, jobs):
    good = True
    for label, pair in run_values(bench.energy, "energy", targets, points, jobs):
        if pair is None:
            good = False
            continue
        print(f"{label}: 0 {pair[0]:.2f} fJ, 1 {pair[1]:.2f} fJ, mean {(pair[0] + pair[1]) / 2:.2f} fJ")
    return good


def run_delay(bench, targets, points, jobs):
    tasks = [(target, point) for point in points for target in targets]
    good = True
    for (target, point), values in zip(tasks, in_parallel(bench.delay, tasks, jobs)):
        label = f"delay {target.folder} {point.describe()}"
        if isinstance(values, DelayError):
            print(f"{label}: failed, {values}")
            good = False
            continue
        print(f"{label}: tplh {values['tplh'] * 1e12:.1f} ps, tphl {values['tphl'] * 1e12:.1f} ps")
    return good


def run_gate(bench, targets, points, jobs):
    tasks = [(target, point) for point in points for target in targets]
    good = True
    print(f"gate {KIT_LATCH} typical Liberty: {liberty_gate_ff():.2f} fF")
    for (target, point), values in zip(tasks, in_parallel(bench.gate, tasks, jobs)):
        label = f"gate {target.folder} {point.describe()}"
        if isinstance(values, DelayError):
            print(f"{label}: failed, {values}")
            good = False
            continue
        rise, fall = values
        print(f"{label}: rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF, mean {(rise + fall) / 2 * 1e15:.3f} fF")
    return good


COMMANDS = {"write": (run_write, ["slow"]), "energy": (run_energy, ["typ"]), "delay": (run_delay, ["typ", "slow"]),
            "gate": (run_gate, ["typ"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch schematic benches (ngspice, one thread per run).")
    parser.add_argument("command", choices=list(COMMANDS))
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--corner", action="append", choices=["typ", "slow"],
                        help="corner of the limits file (default: slow for write, typ for energy, typ and slow for delay, "
                             "typ for gate)")
    parser.add_argument("--point", action="append", type=point_from_text, default=[],
                        help="further point PROCESS,VDD,TEMP, for example sf,1.08,-40")
    parser.add_argument("--netlist", help="trial schematic in place of the cell's own (one cell only)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.netlist and len(arguments.cells) != 1:
        parser.error("--netlist takes one cell")

    handler, default_corners = COMMANDS[arguments.command]
    if arguments.corner is None and arguments.point:
        corners = []
    else:
        corners = arguments.corner or default_corners

    bench = Bench()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        targets = targets_for(arguments.cells, arguments.netlist)
        points = corner_points(corners) + arguments.point
        good = handler(bench, targets, points, arguments.jobs)
    except DelayError as error:
        print(f"latch_bench: {error}", file=sys.stderr)
        good = False
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    print(f"ngspice runs {bench.runs}, cpu {cpu:.1f} s")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
