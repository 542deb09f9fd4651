import math
import re
from dataclasses import dataclass
from pathlib import Path

FF = 1e-15

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnua]?)f?$", re.IGNORECASE)


class WiringError(Exception):
    pass


@dataclass
class Wiring:
    """Wiring capacitance of each net of an extracted cell, in F."""
    totals: dict
    ignored: int
    capacitors: int


@dataclass
class Reach:
    """Contacts of a net in a placement and the width they spread over."""
    terminals: int
    span_nm: int

    @property
    def span_um(self):
        return self.span_nm / 1000


@dataclass
class Coefficients:
    per_terminal: float
    per_um: float
    nets: int

    def estimate(self, reach):
        return self.per_terminal * reach.terminals + self.per_um * reach.span_um


def value_of(text, where):
    found = VALUE.match(text)
    if not found:
        raise WiringError(f"{where}: '{text}' is not a capacitance")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def read_wiring(path, nets, listed):
    """Sum every capacitor of an extracted netlist onto both of its nets.

    nets are the cell's nets, matched without case as Magic writes them in lower case.
    A capacitor with a terminal outside them is left out and counted. Every listed
    net must carry some capacitance.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: extracted netlist not found")
    names = {net.lower(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    ignored = capacitors = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: capacitor line without two nets and a value")
        value = value_of(words[3], f"{path}:{number}")
        capacitors += 1
        ends = [names.get(word.lower()) for word in words[1:3]]
        if None in ends:
            ignored += 1
            continue
        for net in ends:
            totals[net] += value
    if not capacitors:
        raise WiringError(f"{path}: no capacitor")
    bare = [net for net in listed if totals.get(net, 0.0) <= 0.0]
    if bare:
        raise WiringError(f"{path}: no capacitance on {', '.join(bare)}")
    return Wiring(totals, ignored, capacitors)


def reaches(placement, template, supplies=()):
    """Contacts and spread of every signal net of a placement.

    A gate column counts once for its net, and so does a diffusion column of one row,
    since neighbouring fingers share it.
    """
    spots = {}
    for device in placement.devices.values():
        start = placement.starts[device.name]
        flipped = placement.flips[device.name]
        for net, place in ((device.gate, ("gate", 2 * start + device.span)),
                           (device.net_at("left", flipped), (device.kind, 2 * start)),
                           (device.net_at("right", flipped), (device.kind, 2 * start + 2 * device.span))):
            if net not in supplies:
                spots.setdefault(net, set()).add(place)
    found = {}
    for net, places in spots.items():
        columns = [column for _, column in places]
        found[net] = Reach(len(places), (max(columns) - min(columns)) * template.lattice)
    return found


def fit(rows):
    """Least-squares coefficients of C = a * terminals + b * span, neither below zero.

    rows are (Reach, capacitance in F). When the free fit makes one coefficient
    negative, that one is zero and the other is fitted alone.
    """
    rows = list(rows)
    if len(rows) < 2:
        raise WiringError(f"{len(rows)} nets are too few to fit two coefficients")
    tt = sum(reach.terminals ** 2 for reach, _ in rows)
    ss = sum(reach.span_um ** 2 for reach, _ in rows)
    ts = sum(reach.terminals * reach.span_um for reach, _ in rows)
    tc = sum(reach.terminals * value for reach, value in rows)
    sc = sum(reach.span_um * value for reach, value in rows)
    determinant = tt * ss - ts * ts
    if tt <= 0:
        raise WiringError("no net has a terminal")
    if abs(determinant) > 1e-12 * tt * max(ss, 1e-12):
        per_terminal = (tc * ss - sc * ts) / determinant
        per_um = (sc * tt - tc * ts) / determinant
        if per_terminal >= 0 and per_um >= 0:
            return Coefficients(per_terminal, per_um, len(rows))
    one = [Coefficients(tc / tt, 0.0, len(rows))]
    if ss > 0:
        one.append(Coefficients(0.0, sc / ss, len(rows)))
    return min(one, key=lambda coefficients: residual(coefficients, rows))


def residual(coefficients, rows):
    return math.fsum((coefficients.estimate(reach) - value) ** 2 for reach, value in rows)
