import argparse
import json
import math
import os
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .char.bench import gather
from .char.measure import sample
from .char.spice import CharError, Counter, Deck, bench_environment, load_toml, run
from .strike import StrikeError, latch_lines, read_latch

NS = 1e-9
PS = 1e-12

# GATE is high from the start with D at the old value, falls at CLOSE, D turns at MOVE,
# and the write pulse rises at OPEN; the storage is judged JUDGE after the pulse falls
CLOSE = 3.0 * NS
MOVE = 4.0 * NS
OPEN = 5.0 * NS
EDGE = 20 * PS
JUDGE = 2.0 * NS
STEP = 5 * PS

# a node is settled when it lies within this share of the supply of its level
TOLERANCE = 0.1

# the pulse is this share of the cell's range width W
MARGIN = 0.8

# least write width: geometric bisection between these widths
LOW = 20 * PS
HIGH = 2000 * PS
STEPS = 8


class WriteError(Exception):
    pass


def levels(latch, value):
    """Storage and Q levels while the latch stores the value."""
    found = {node: level if value else 1 - level for node, level in latch.storage.items()}
    found["Q"] = value
    return found


def probe_name(node):
    return "v(q)" if node == "Q" else f"v(xdut.{node.lower()})"


def settle_time(time, waves, targets, vdd, start, tolerance=TOLERANCE):
    """Time after start at which the last node enters the band around its level and stays there.

    A node that is outside its band at the end of the run never settled, and that fails.
    """
    last = start
    for node, level in targets.items():
        error = np.abs(waves[node] - level * vdd)
        outside = np.nonzero(error > tolerance * vdd)[0]
        if outside.size and outside[-1] == len(time) - 1:
            raise WriteError(f"{node} does not settle at {level * vdd:g} V")
        if outside.size:
            index = outside[-1]
            # the band's edge between the last point outside and the first inside
            before, after = error[index] - tolerance * vdd, error[index + 1] - tolerance * vdd
            moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
            last = max(last, moment)
    return last - start


def swing(ends, targets, vdd):
    """Least share of the swing from the old level to the new one that any node has covered."""
    return min((ends[node] / vdd - (1 - level)) / (2 * level - 1) for node, level in targets.items()) + 0.0


def least_width(writes, low=LOW, high=HIGH, steps=STEPS):
    """Least pulse that writes, from a probe of the width; None when the widest does not write."""
    if not writes(high):
        return None
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if writes(middle):
            high = middle
        else:
            low = middle
    return high


@dataclass
class Write:
    written: bool
    settle: float | None
    swing: float


class Bench:
    def __init__(self, header, vdd, folder, counter, slots):
        self.header = Path(header)
        self.vdd = vdd
        self.folder = Path(folder)
        self.counter = counter
        self.slots = slots

    def deck(self, latch, value, width):
        vdd = self.vdd
        old = vdd * (1 - value)
        new = vdd * value
        fall = OPEN + width
        stop = fall + JUDGE
        gate = [(0, vdd), (CLOSE - EDGE / 2, vdd), (CLOSE + EDGE / 2, 0),
                (OPEN - EDGE / 2, 0), (OPEN + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
        data = [(0, old), (MOVE - EDGE / 2, old), (MOVE + EDGE / 2, new)]
        title = f"{latch.name} write of {value} over {1 - value}, GATE high {width / PS:.1f} ps"
        lines = latch_lines(title, self.header, latch, vdd) + [
            "vgate gate 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in gate) + ")",
            "vd d 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in data) + ")"]
        return Deck("\n".join(lines) + "\n", f"tran {STEP / 10:.4g} {stop:.6g} 0 {STEP:.4g}", stop)

    def write(self, latch, value, width, tag=None):
        """One write of the value with a GATE pulse of the given width."""
        deck = self.deck(latch, value, width)
        nodes = levels(latch, value)
        signals = [probe_name(node) for node in nodes]
        with self.slots:
            try:
                waves = run(deck, self.folder / (tag or f"write{value}"), signals, self.counter, deck.stop)
            except CharError as error:
                raise WriteError(str(error)) from None
        time = waves["time"]
        end = {node: sample(time, waves[probe_name(node)], time[-1], node) for node in nodes}
        reached = swing(end, nodes, self.vdd)

        # the long first pulse must have stored the old value
        for node, level in levels(latch, 1 - value).items():
            if abs(sample(time, waves[probe_name(node)], OPEN - EDGE, node) - level * self.vdd) > TOLERANCE * self.vdd:
                print(f"write {value}: {node} did not hold {1 - value} before the pulse", file=sys.stderr)
                return Write(False, None, 0.0)

        if any(abs(end[node] - level * self.vdd) > TOLERANCE * self.vdd for node, level in nodes.items()):
            return Write(False, None, reached)
        settle = settle_time(time, {node: waves[probe_name(node)] for node in nodes}, nodes, self.vdd, OPEN)
        return Write(True, settle, reached)

    def least(self, latch, value):
        """Least GATE pulse that writes the value, or None."""
        steps = iter(range(STEPS + 1))
        return least_width(lambda width: self.write(latch, value, width,
                                                    f"least{value}_{next(steps):02d}").written)


def range_width(path):
    """W from the cell file's [write] table, in seconds."""
    try:
        table = load_toml(path, "cell file")
    except CharError as error:
        raise WriteError(str(error)) from None
    width = table.get("write", {}).get("range_width_ps")
    if not isinstance(width, (int, float)) or isinstance(width, bool) or width <= 0:
        raise WriteError(f"{path}: no positive range_width_ps in [write]")
    storage = table.get("strike", {}).get("storage")
    if not isinstance(storage, dict) or any(level not in (0, 1) for level in storage.values()):
        raise WriteError(f"{path}: no [strike] storage levels")
    return width * PS, storage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hullguard.write")
    parser.add_argument("cell")
    parser.add_argument("--cells-dir", default="cells")
    arguments = parser.parse_args(argv)

    try:
        try:
            header, netlist, folder, vdd = bench_environment()
        except CharError as error:
            raise WriteError(str(error)) from None
        width, storage = range_width(Path(arguments.cells_dir) / arguments.cell / f"{arguments.cell}.toml")
        try:
            latch = read_latch(arguments.cell, netlist, storage)
        except StrikeError as error:
            raise WriteError(str(error)) from None
        pulse = MARGIN * width
        counter = Counter()
        bench = Bench(header, vdd, folder / "runs", counter, threading.BoundedSemaphore(2))
        writes = gather([(lambda value=value: bench.write(latch, value, pulse)) for value in (1, 0)])

        # the least width is searched on the nominal corner only, not in every mismatch sample
        least = {}
        if not os.environ.get("SIGNOFF_SEED"):
            least = dict(zip((1, 0), gather([(lambda value=value: bench.least(latch, value)) for value in (1, 0)])))
    except WriteError as error:
        print(f"hullguard.write: {error}", file=sys.stderr)
        return 1

    figures = {"pulse_ps": pulse / PS}
    for value, found in zip((1, 0), writes):
        figures[f"written_{value}"] = int(found.written)
        figures[f"swing_{value}"] = found.swing
        if found.written:
            figures[f"settle_{value}_ps"] = found.settle / PS
        if least.get(value) is not None:
            figures[f"least_{value}_ps"] = least[value] / PS
    if least and all(found is not None for found in least.values()):
        figures["least_ps"] = max(least.values()) / PS
        figures["margin"] = pulse / max(least.values())
    figures["written"] = int(all(found.written for found in writes))
    record = {"cell": latch.name, "corner": os.environ.get("SIGNOFF_CORNER", ""),
              "temp": os.environ.get("SIGNOFF_TEMP", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
              "figures": figures, "runs": counter.runs, "cpu_s": round(counter.cpu, 1)}
    (folder / "write.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
