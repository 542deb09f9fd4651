import math
import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LIMITS = Path("signoff") / "hullguard.limits.toml"

# a hang guard only: every result comes from a run that finished on its own
HANG_SECONDS = 900

COMPLAINT = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)

OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=4e-10"


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"hullguard_{self.name}_{volts}V_{temp}C"


def load_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharError(f"{path}: {what} not found")
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}")


def load_corners(path=LIMITS):
    table = load_toml(path, "corner table")
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{path}: corner entry {entry!r} lacks name, process, vdd or temp")
    if not corners:
        raise CharError(f"{path}: no [[corner]] entries")
    return corners


def bench_environment():
    """Header, netlist, run folder and supply that signoff run gives a command bench."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        values[name] = os.environ.get(name)
        if not values[name]:
            raise CharError(f"{name} is not set (the bench runs under signoff run)")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise CharError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']}, not a number") from None
    return Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]), vdd


def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    if not kit.is_dir():
        raise CharError(f"{kit}: kit not found")
    return kit


def header(corner, netlist):
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        OPTIONS,
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ])


def ramp(points):
    """PWL source text from (time, volts) pairs, times in seconds."""
    text = " ".join(f"{time:.10g} {volts:.6g}" for time, volts in points)
    return f"pwl({text})"


class Counter:
    """Runs and child CPU seconds, shared by the worker threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = 0
        self.cpu = 0.0
        self.kinds = {}

    def add(self, seconds, kind="run"):
        with self.lock:
            self.runs += 1
            self.cpu += seconds
            runs, cpu = self.kinds.get(kind, (0, 0.0))
            self.kinds[kind] = (runs + 1, cpu + seconds)


def run(deck, folder, signals, counter=None, stop=None, kind="run"):
    """Run one deck in its own folder and return its waveforms, keyed by signal."""
    kit = kit_dir()
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharError(f"{spiceinit}: kit .spiceinit not found")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharError("ngspice not found on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    control = [".control", "set wr_singlescale", "set wr_vecnames", deck.tran,
               "wrdata wave.txt " + " ".join(signals), "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text(deck.text.rstrip("\n") + "\n" + "\n".join(control) + "\n")

    # the kit's .spiceinit loads its models from $PDK_ROOT/$PDK, and the machine's default PDK is another kit
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent))
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        timer = threading.Timer(HANG_SECONDS, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "cpu_s").write_text(f"{seconds:.3f}\n")
    if counter is not None:
        counter.add(seconds, kind)
    if process.returncode != 0:
        raise CharError(f"{folder / 'deck.log'}: ngspice exited with status {process.returncode}")
    # ngspice only warns about an element line it cannot read, and leaves the element out
    for number, line in enumerate((folder / "deck.log").read_text().splitlines(), 1):
        if COMPLAINT.match(line):
            raise CharError(f"{folder / 'deck.log'}:{number}: ngspice says '{line.strip()}'")
    if not wave.is_file():
        raise CharError(f"{folder / 'deck.log'}: ngspice wrote no waveforms")
    return read_waves(wave.read_text(), signals, str(wave), stop)


def read_waves(text, signals, source="waveforms", stop=None):
    lines = text.splitlines()
    if not lines:
        raise CharError(f"{source}: empty")
    names = lines[0].split()
    expected = ["time"] + [signal.lower() for signal in signals]
    if [name.lower() for name in names] != expected:
        raise CharError(f"{source}: columns {' '.join(names)}, expected {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise CharError(f"{source}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharError(f"{source}:{number}: unreadable number in '{line.strip()}'")
    if len(rows) < 2:
        raise CharError(f"{source}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharError(f"{source}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise CharError(f"{source}: time does not increase")
    if stop is not None and not math.isclose(time[-1], stop, rel_tol=1e-6):
        raise CharError(f"{source}: ends at {time[-1]:.4g} s, not at {stop:.4g} s (run cut short?)")
    waves = {"time": time}
    for column, signal in enumerate(signals, 1):
        waves[signal] = data[:, column]
    return waves


@dataclass
class Deck:
    text: str
    tran: str
    stop: float


def transient(stop, step=20e-12):
    return f"tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}"
