import argparse
import fcntl
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from .char.bench import gather
from .char.measure import integral, sample
from .char.spice import OPTIONS, CharError, Counter, Deck, bench_environment, kit_dir, load_toml, run

NS = 1e-9
FC = 1e-15

# double exponential of the collected charge
RISE = 20e-12
FALL = 100e-12

# GATE falls at CLOSE, D turns to the other value at MOVE, the strike starts STRIKE after CLOSE,
# and the storage is judged JUDGE after the strike starts
CLOSE = 0.2 * NS
MOVE = 0.4 * NS
EDGE = 0.031 * NS
STRIKE = 1 * NS
JUDGE = 2 * NS
STEP = 10e-12

# a storage node has recovered when it lies within this share of the supply of its level
TOLERANCE = 0.1

TOP_FC = 200.0
LOW_FC = 0.1
STEPS = 10

# delivered charge against the asked charge
CHARGE_TOLERANCE = 0.01

KIT_LATCH = "sg13g2_dlhq_1"
# levels while the latch stores a 1
KIT_STORAGE = {"qint": 1, "qint_b": 0}

PORTS = {"q", "d", "gate", "vdd", "vss"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class StrikeError(Exception):
    pass


@dataclass
class Latch:
    name: str
    netlist: Path
    ports: list
    storage: dict
    gates: dict


def read_latch(name, netlist, storage, gates=None):
    """The latch's ports from its netlist, which must hold every node that is struck."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise StrikeError(f"{netlist}: netlist not found")
    body = None
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() == name.lower():
            ports = match.group(2).split()
            end = text.lower().find(".ends", match.end())
            body = text[match.end():end if end >= 0 else len(text)]
            break
    if body is None:
        raise StrikeError(f"{netlist}: no .subckt {name}")
    if {port.lower() for port in ports} != PORTS:
        raise StrikeError(f"{netlist}: {name} has ports {' '.join(ports)}, not Q D GATE VDD VSS")
    nets = {word.lower() for line in body.splitlines() if line and line[0] not in "*+."
            for word in line.split()[1:]}
    gates = gates or {}
    missing = [node for node in list(storage) + list(gates) if node.lower() not in nets]
    if missing:
        raise StrikeError(f"{netlist}: {name} has no net {', '.join(missing)}")
    return Latch(name, Path(netlist), ports, storage, gates)


# charge and its sense

def amplitude(charge_fc):
    """Peak of the double exponential whose integral is the charge."""
    return charge_fc * FC / (FALL - RISE)


def strike_lines(index, node, high, charge_fc, start):
    """A node at 1 loses the charge to VSS, and a node at 0 gains it from VDD.

    The current runs through a zero-volt source, so every run can check the charge it delivered.
    """
    node = f"xdut.{node.lower()}"
    sense = f"vstrike{index}"
    if high:
        wires = f"{sense} {node} strike{index} 0\nistrike{index} strike{index} vss"
    else:
        wires = f"{sense} vdd strike{index} 0\nistrike{index} strike{index} {node}"
    return f"{wires} exp(0 {amplitude(charge_fc):.6g} {start:.6g} {RISE:.6g} {start:.6g} {FALL:.6g})"


def level(latch, node, stored):
    """Level of a storage node while the latch stores the given value."""
    if node in latch.storage:
        return latch.storage[node] if stored else 1 - latch.storage[node]
    return latch.gates[node]


# one run

def latch_lines(title, header, latch, vdd):
    """Title, models, netlist and supplies of a bench deck, and the latch as xdut with Q loaded by 1 fF."""
    return [title, f".include {Path(header).resolve()}", f".include {latch.netlist.resolve()}", OPTIONS,
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
            "xdut " + " ".join(port.lower() for port in latch.ports) + f" {latch.name}", "cload q 0 1f"]


class Bench:
    def __init__(self, header, vdd, folder, counter, slots, judge=JUDGE, tolerance=TOLERANCE):
        self.header = Path(header)
        self.vdd = vdd
        self.folder = Path(folder)
        self.counter = counter
        self.slots = slots
        self.judge = judge
        self.tolerance = tolerance

    def deck(self, latch, stored, strikes, title):
        """strikes: [(node, high, charge in fC)]. D turns to the other value after GATE falls."""
        vdd = self.vdd
        start = CLOSE + STRIKE
        lines = latch_lines(title, self.header, latch, vdd) + [
            f"vgate gate 0 pwl(0 {vdd:g} {CLOSE - EDGE / 2:.6g} {vdd:g} {CLOSE + EDGE / 2:.6g} 0)",
            f"vd d 0 pwl(0 {vdd * stored:g} {MOVE - EDGE / 2:.6g} {vdd * stored:g} "
            f"{MOVE + EDGE / 2:.6g} {vdd * (1 - stored):g})"]
        for index, (node, high, charge) in enumerate(strikes):
            lines.append(strike_lines(index, node, high, charge, start))
        stop = start + self.judge
        return Deck("\n".join(lines) + "\n", f"tran {STEP / 10:.4g} {stop:.6g} 0 {STEP:.4g}", stop)

    def upset(self, latch, stored, nodes, charge_fc, tag):
        """Strike the nodes with equal charge at once; True when the storage has not recovered."""
        strikes = [(node, bool(level(latch, node, stored)), charge_fc) for node in nodes]
        return self.struck(latch, stored, strikes, tag)

    def struck(self, latch, stored, strikes, tag):
        """strikes: [(node, True to take the charge to VSS, charge in fC)]."""
        deck = self.deck(latch, stored, strikes, f"{latch.name} strike {tag}")
        storage = [f"v(xdut.{node.lower()})" for node in latch.storage]
        senses = [f"i(vstrike{index})" for index in range(len(strikes))]
        with self.slots:
            try:
                waves = run(deck, self.folder / tag, storage + senses, self.counter, deck.stop)
            except CharError as error:
                raise StrikeError(str(error)) from None
        for sense, (_, _, charge_fc) in zip(senses, strikes):
            check_charge(integral(waves["time"], waves[sense], waves["time"][0], waves["time"][-1]) / FC,
                         charge_fc, f"{self.folder / tag}: {sense}")
        levels = {node: level(latch, node, stored) for node in latch.storage}
        return not recovered(waves["time"], {node: waves[f"v(xdut.{node.lower()})"] for node in latch.storage},
                             levels, deck.stop, self.vdd, self.tolerance)


def check_charge(delivered_fc, charge_fc, where):
    if abs(delivered_fc - charge_fc) > CHARGE_TOLERANCE * charge_fc + 1e-6:
        raise StrikeError(f"{where}: delivered {delivered_fc:.4g} fC, asked {charge_fc:.4g} fC")


def recovered(time, voltages, levels, moment, vdd, tolerance=TOLERANCE):
    """True when every storage node is back on its level at the judging time."""
    for node, wave in voltages.items():
        if abs(sample(time, wave, moment, node) - levels[node] * vdd) > tolerance * vdd:
            return False
    return True


# searches

@dataclass
class Critical:
    charge: float
    top: bool
    runs: int


def critical(upsets, what="strike", held=True):
    """Least charge that upsets, from a probe of the charge in fC.

    A strike that recovers at the top charge is reported there and not searched. Otherwise the
    charge is bisected on a log scale between LOW_FC and TOP_FC. A latch that loses its value with
    no charge has a critical charge of 0 fC, unless it must hold (held), as the reference latch must.
    """
    if upsets(0.0):
        if held:
            raise StrikeError(f"{what}: upset with no charge")
        return Critical(0.0, False, 1)
    if not upsets(TOP_FC):
        return Critical(TOP_FC, True, 2)
    low, high = LOW_FC, TOP_FC
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if upsets(middle):
            high = middle
        else:
            low = middle
    return Critical(high, False, STEPS + 2)


def least(figures):
    """Name and value of the least figure."""
    if not figures:
        raise StrikeError("no figure to pick the least from")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def reference(bench, kit):
    """Least critical charge of the kit latch over its storage nodes and both stored values,
    confirmed by runs at 0.9 and 1.1 times its value."""
    jobs = {(node, stored): (lambda node=node, stored=stored: critical(
        lambda charge: bench.upset(kit, stored, [node], charge, f"qref/{node}_s{stored}/{charge:.4g}"),
        f"{kit.name} {node} storing {stored}"))
        for node in kit.storage for stored in (1, 0)}
    found = dict(zip(jobs, gather(list(jobs.values()))))
    if all(result.top for result in found.values()):
        raise StrikeError(f"{kit.name}: no storage node upsets at {TOP_FC:g} fC, so there is no reference")
    (node, stored), qref = least({key: result.charge for key, result in found.items() if not result.top})
    below = bench.upset(kit, stored, [node], 0.9 * qref, "qref/confirm_below")
    above = bench.upset(kit, stored, [node], 1.1 * qref, "qref/confirm_above")
    if below or not above:
        raise StrikeError(f"{kit.name}: qref {qref:.4g} fC on {node} storing {stored} is not confirmed "
                          f"(0.9 times {'upsets' if below else 'recovers'}, 1.1 times "
                          f"{'upsets' if above else 'recovers'})")
    return qref, found


INCLUDED = re.compile(r"^\s*\.(?:lib|include)\s+\"?([^\s\"]+)", re.IGNORECASE | re.MULTILINE)


def included_files(path, seen=None):
    """The file and every model file that it names through .lib or .include, however deep."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return seen
    seen.add(path)
    for name in INCLUDED.findall(path.read_text(errors="replace")):
        included_files(path.parent / name, seen)
    return seen


def reference_key(bench, kit):
    """Digest of everything that the reference searches depend on: the corner's header and the
    model files it names, the kit latch's netlist, the kit's .spiceinit, the simulator's version,
    the deck options and this bench's own code."""
    digest = hashlib.sha256()
    header = Path(bench.header).resolve()
    models = sorted(included_files(header) - {header})
    try:
        spiceinit = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    except CharError as error:
        raise StrikeError(str(error)) from None

    # contents only, since each bench has its header in a folder of its own
    for path in [header] + models + [Path(kit.netlist), Path(__file__), spiceinit]:
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    try:
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StrikeError(f"ngspice --version: {error}") from None
    digest.update(version.encode())
    digest.update(repr((OPTIONS, bench.vdd, bench.judge, bench.tolerance, sorted(kit.storage.items()))).encode())
    return digest.hexdigest()[:20]


def shared_reference(bench, kit, store):
    """The reference of the corner, searched once for every latch bench that asks for it.

    The benches of both latches run at the same corner at once, so the first one searches
    while it holds a lock, and the other waits for its record.
    """
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = reference_key(bench, kit)
    record = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            try:
                kept = json.loads(record.read_text())
                found = {(node, int(stored)): Critical(charge, bool(top), 0)
                         for node, stored, charge, top in kept["found"]}
                return kept["qref"], found, True
            except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
                raise StrikeError(f"{record}: garbled reference record ({error})") from None
        qref, found = reference(bench, kit)
        rows = [[node, stored, result.charge, result.top] for (node, stored), result in found.items()]
        partial = record.with_suffix(".part")
        partial.write_text(json.dumps({"qref": qref, "found": rows}) + "\n")
        partial.rename(record)
        return qref, found, False


def strike_figures(bench, latch, kit, store=None):
    if store is None:
        qref, kit_found = reference(bench, kit)
        shared = False
    else:
        qref, kit_found, shared = shared_reference(bench, kit, store)
    nodes = list(latch.storage)
    jobs = {}
    for node in nodes:
        for stored in (1, 0):
            jobs[("qcrit", (node,), stored)] = [node]
    for pair in itertools.combinations(nodes, 2):
        for stored in (1, 0):
            jobs[("pair", pair, stored)] = list(pair)
    for node in latch.gates:
        for stored in (1, 0):
            jobs[("gate_qcrit", (node,), stored)] = [node]

    def search(kind, names, stored, struck):
        tag = f"{kind}/{'_'.join(name.lower() for name in names)}_s{stored}"
        return critical(lambda charge: bench.upset(latch, stored, struck, charge, f"{tag}/{charge:.4g}"),
                        f"{latch.name} {kind} {' '.join(names)} storing {stored}", held=False)

    results = dict(zip(jobs, gather([(lambda key=key, struck=struck: search(*key, struck))
                                     for key, struck in jobs.items()])))

    figures = {}
    flags = {}
    for (kind, names, stored), result in results.items():
        name = f"{kind}_{'_'.join(node.lower() for node in names)}_s{stored}"
        figures[f"{name}_fC"] = result.charge
        flags[f"{name}_top"] = int(result.top)
        if kind == "pair":
            figures[f"{name}_recovers"] = int(result.charge > qref)
    singles = {key: value for key, value in figures.items() if key.startswith("qcrit_")}
    pairs = {key: value for key, value in figures.items() if key.startswith("pair_") and key.endswith("_fC")}
    gates = {key: value for key, value in figures.items() if key.startswith("gate_qcrit_")}
    figures["qcrit_min_fC"] = least(singles)[1]
    figures["qref_fC"] = qref
    figures["pair_min_ratio"] = least(pairs)[1] / qref
    if gates:
        figures["gate_qcrit_min_fC"] = least(gates)[1]
    kit_figures = {f"{node}_s{stored}_fC": result.charge for (node, stored), result in kit_found.items()}
    return figures, flags, kit_figures, shared


def read_cell_file(path):
    try:
        table = load_toml(path, "cell file")
    except CharError as error:
        raise StrikeError(str(error)) from None
    strike = table.get("strike")
    if not isinstance(strike, dict) or not isinstance(strike.get("storage"), dict):
        raise StrikeError(f"{path}: no [strike] table with storage levels")
    levels = {**strike["storage"], **strike.get("gates", {})}
    if any(value not in (0, 1) for value in levels.values()):
        raise StrikeError(f"{path}: strike levels must be 0 or 1")
    return strike["storage"], strike.get("gates", {})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullguard.strike")
    parser.add_argument("cell")
    parser.add_argument("--kit", required=True, help=f"netlist of {KIT_LATCH} from signoff extract")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--reference-store", default="build/strike_reference",
                        help="folder of the kit reference records shared by the latch benches")
    arguments = parser.parse_args(argv)

    try:
        try:
            header, netlist, folder, vdd = bench_environment()
        except CharError as error:
            raise StrikeError(str(error)) from None
        storage, gates = read_cell_file(Path(arguments.cells_dir) / arguments.cell / f"{arguments.cell}.toml")
        latch = read_latch(arguments.cell, netlist, storage, gates)
        kit = read_latch(KIT_LATCH, arguments.kit, KIT_STORAGE)

        counter = Counter()
        bench = Bench(header, vdd, folder / "runs", counter, threading.BoundedSemaphore(max(arguments.jobs, 1)))
        figures, flags, kit_figures, shared = strike_figures(bench, latch, kit, arguments.reference_store)
    except StrikeError as error:
        print(f"hullguard.strike: {error}", file=sys.stderr)
        return 1

    record = {"cell": latch.name, "corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures,
              "top": flags, "kit": kit_figures, "reference_shared": shared, "runs": counter.runs, "cpu_s": round(counter.cpu, 1)}
    (folder / "strike.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"strike: {counter.runs} ngspice runs, {counter.cpu / 60:.2f} core-min", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
