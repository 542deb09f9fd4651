import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class NetlistError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def w_nm(self):
        return round(self.w * 1000)

    @property
    def l_nm(self):
        return round(self.l * 1000)


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list
    pins: dict
    power: str
    ground: str
    pairs: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    info: dict = field(default_factory=dict)
    capacities: tuple = None
    place_seconds: float = None

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def read_schematic(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: schematic not found")

    # join continuation lines
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    ports = None
    devices = []
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}:{number}: nested .subckt")
            if len(words) < 2 or words[1] != name:
                continue
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        if head.startswith("x"):
            device = _device(words, path, number)
            if any(other.name == device.name for other in devices):
                raise NetlistError(f"{path}:{number}: device {device.name} is named twice")
            devices.append(device)
            continue
        raise NetlistError(f"{path}:{number}: cannot read '{text.strip()}'")
    else:
        if ports is not None:
            raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    if not devices:
        raise NetlistError(f"{path}: .subckt {name} holds no transistor")
    return ports, devices


def _device(words, path, number):
    values = {}
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
        else:
            plain.append(word)
    if len(plain) != 5 or plain[4] not in DEVICES:
        raise NetlistError(f"{path}:{number}: expected 'X... d g s b sg13_lv_nmos|sg13_lv_pmos w= l='")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{path}:{number}: {words[0]} has no {key}=")
    for key in ("ng", "m"):
        if values.get(key, "1") not in ("1", "1.0"):
            raise NetlistError(f"{path}:{number}: {words[0]} has {key}={values[key]}; draw it as separate devices")
    drain, gate, source, bulk = plain[:4]
    return Transistor(words[0], DEVICES[plain[4]], drain, gate, source, bulk,
                      _size(values["w"], path, number), _size(values["l"], path, number))


def _size(text, path, number):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([unp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{path}:{number}: cannot read the size '{text}'")
    value = float(match.group(1))
    if match.group(2) == "":
        value *= 1e6
    else:
        value *= SCALE[match.group(2)]
    return round(value, 4)


def read_cell(folder, name=None):
    folder = Path(folder)
    name = name or folder.name
    config_path = folder / f"{name}.toml"
    if not config_path.is_file():
        raise NetlistError(f"{config_path}: cell file not found")
    try:
        config = tomllib.loads(config_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{config_path}: {error}") from None

    ports, devices = read_schematic(folder / f"{name}.spice", name)
    pins = config.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise NetlistError(f"{config_path}: no [pins] table")
    if sorted(pins) != sorted(ports):
        raise NetlistError(f"{config_path}: pins {sorted(pins)} differ from the schematic's ports {sorted(ports)}")
    roles = {"input", "output", "power", "ground"}
    for pin, role in pins.items():
        if role not in roles:
            raise NetlistError(f"{config_path}: pin {pin} has the unknown role '{role}'")
    power = [pin for pin, role in pins.items() if role == "power"]
    ground = [pin for pin, role in pins.items() if role == "ground"]
    if len(power) != 1 or len(ground) != 1:
        raise NetlistError(f"{config_path}: exactly one power and one ground pin are needed")

    cell = Cell(name, ports, devices, pins, power[0], ground[0], info=config)
    nets = cell.nets
    layout = config.get("layout", {})
    for pair in layout.get("pairs", []):
        if len(pair) != 2 or pair[0] == pair[1]:
            raise NetlistError(f"{config_path}: a sensitive pair must name two different nets, not {pair}")
        for net in pair:
            if net not in nets:
                raise NetlistError(f"{config_path}: pair {pair} names {net}, which is not a net of the schematic")
        cell.pairs.append(tuple(pair))
    for net in layout.get("labels", []):
        if net not in nets:
            raise NetlistError(f"{config_path}: label {net} is not a net of the schematic")
        cell.labels.append(net)

    # a cell's own routing schedule and placement time
    capacities = layout.get("capacity")
    if capacities is not None:
        if (not isinstance(capacities, list) or not 1 <= len(capacities) <= 5
                or any(isinstance(value, bool) or not isinstance(value, int) or value < 1 for value in capacities)):
            raise NetlistError(f"{config_path}: capacity must list one to five positive whole numbers of nets, "
                               f"not {capacities!r}")
        cell.capacities = tuple(capacities)
    seconds = layout.get("place_seconds")
    if seconds is not None:
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not 0 < seconds <= 600:
            raise NetlistError(f"{config_path}: place_seconds must be a deterministic time over 0 and at most "
                               f"600 s, not {seconds!r}")
        cell.place_seconds = float(seconds)

    for device in devices:
        wanted = power[0] if device.kind == "p" else ground[0]
        if device.bulk != wanted:
            raise NetlistError(f"{config_path}: {device.name} has its bulk on {device.bulk}, not {wanted}")
    return cell
