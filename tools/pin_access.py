#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PLATFORM = "ihp-sg13g2"
SITE = "CoreSite"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_buf_1")
DBU = 1000
TIMEOUT_S = 3600

NO_ACCESS = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$", re.M)
NO_PATTERN_LINE = "[ERROR DRT-0085] Valid access pattern combination not found for"
STOPPED = re.compile(r"^Error: pin_access\.tcl, \d+ DRT-00(73|85)$", re.M)
TOOL_ERROR = re.compile(r"^\[ERROR (\S+)\]", re.M)
DONE = "access points written"
SUPPLY = ("POWER", "GROUND")

NO_POINT = "no access point (DRT-0073)"
NO_PATTERN = "no access pattern (DRT-0085)"
NO_PREFERRED = "no preferred access point"


class CheckError(Exception):
    pass


# lef

def read_lef(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read ({error})") from None
    text = re.sub(r'"[^"\n]*"', '""', re.sub(r"#[^\n]*", "", text))
    text = re.sub(r"\bPROPERTYDEFINITIONS\b.*?\bEND\s+PROPERTYDEFINITIONS\b", "", text, flags=re.S)
    tokens = text.split()
    macros, sites = {}, {}
    macro = pin = site = None
    try:
        for index, token in enumerate(tokens):
            following = tokens[index + 1] if index + 1 < len(tokens) else None
            if token == "MACRO" and macro is None:
                macro = following
                macros[macro] = {"size": None, "pins": {}}
            elif token == "SITE" and macro is None and site is None:
                site = following
            elif token == "SIZE":
                size = (float(tokens[index + 1]), float(tokens[index + 3]))
                if tokens[index + 2] != "BY":
                    raise ValueError(f"SIZE {' '.join(tokens[index:index + 4])}")
                if macro is not None and pin is None:
                    macros[macro]["size"] = size
                elif site is not None:
                    sites[site] = size
            elif token == "PIN" and macro is not None and pin is None:
                pin = following
                macros[macro]["pins"][pin] = "SIGNAL"
            elif token == "USE" and pin is not None:
                macros[macro]["pins"][pin] = following
            elif token == "END" and following is not None:
                if following == pin:
                    pin = None
                elif following == macro and pin is None:
                    macro = None
                elif following == site and macro is None:
                    site = None
    except (ValueError, IndexError) as error:
        raise CheckError(f"{path}: cannot parse ({error})") from None
    if macro is not None or pin is not None:
        raise CheckError(f"{path}: MACRO {macro} is not closed")
    return macros, sites


def signal_pins(macro):
    return [name for name, use in macro["pins"].items() if use not in SUPPLY]


def track_pitch(make_tracks, layer):
    match = re.search(rf"make_tracks\s+{layer}\s.*?-x_pitch\s+([\d.]+)", make_tracks.read_text())
    if not match:
        raise CheckError(f"{make_tracks}: no x pitch for {layer}")
    return round(float(match.group(1)) * DBU)


# design

def placements(cells, macros, kit, site_width, offsets):
    # rows come in R0 and MX pairs, and pair j puts the origin of every cell j sites past a
    # multiple of the offset count. The 14 rows of the platform also take all 8 row positions
    # against the 0.48 um Metal1 tracks.
    rows = []
    width = 0
    for row in range(2 * offsets):
        offset_class = row // 2
        cursor = 0
        instances = []
        for number, cell in enumerate(cells):
            left = KIT_CELLS[(row + number) % len(KIT_CELLS)]
            right = KIT_CELLS[(row + number + 1) % len(KIT_CELLS)]
            left_sites = round(kit[left]["size"][0] * DBU) // site_width
            cursor += (offset_class - cursor - left_sites) % offsets
            for name, master in ((f"r{row}_left{number}", left), (f"r{row}_{cell}", cell), (f"r{row}_right{number}", right)):
                instances.append((name, master, cursor))
                library = macros if master == cell else kit
                cursor += round(library[master]["size"][0] * DBU) // site_width
            cursor += 1
        rows.append(instances)
        width = max(width, cursor)
    return rows, width


def write_def(path, rows, width, connected, site_width, row_height):
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN pin_access ;",
        f"UNITS DISTANCE MICRONS {DBU} ;",
        f"DIEAREA ( 0 0 ) ( {width * site_width} {len(rows) * row_height} ) ;",
    ]
    for row in range(len(rows)):
        orient = "N" if row % 2 == 0 else "FS"
        lines.append(f"ROW row{row} {SITE} 0 {row * row_height} {orient} DO {width} BY 1 STEP {site_width} 0 ;")

    components = [(name, master, x, row) for row, instances in enumerate(rows) for name, master, x in instances]
    lines.append(f"COMPONENTS {len(components)} ;")
    for name, master, x, row in components:
        orient = "N" if row % 2 == 0 else "FS"
        lines.append(f"- {name} {master} + PLACED ( {x * site_width} {row * row_height} ) {orient} ;")
    lines.append("END COMPONENTS")

    # pin access skips every pin without a net, so each checked pin gets a net of its own
    lines.append(f"NETS {len(connected)} ;")
    for instance, pin in connected:
        lines.append(f"- {instance}_{pin} ( {instance} {pin} ) ;")
    lines.append("END NETS")
    lines.append("END DESIGN")
    path.write_text("\n".join(lines) + "\n")


def write_script(path, lefs, make_tracks):
    reads = "\n".join(f"read_lef {{{lef}}}" for lef in lefs)
    path.write_text(f"""{reads}
read_def design.def
source {{{make_tracks}}}
set_routing_layers -signal Metal2-Metal5

pin_access

set out [open access_points.txt w]
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getNet] eq "NULL"}} continue
    set line "[$inst getName] [[$iterm getMTerm] getName]"
    set points [$iterm getPrefAccessPoints]
    append line " [llength $points]"
    foreach point $points {{
      append line " [join [$point getPoint] " "] [[$point getLayer] getName]"
    }}
    puts $out $line
  }}
}}
close $out
puts "access points written"
""")


# run

def run_round(folder, lefs, make_tracks, rows, width, connected, site_width, row_height):
    folder.mkdir(parents=True, exist_ok=True)
    write_def(folder / "design.def", rows, width, connected, site_width, row_height)
    write_script(folder / "pin_access.tcl", lefs, make_tracks)
    command = ["openroad", "-exit", "-no_init", "-threads", "1", "pin_access.tcl"]
    try:
        with open(folder / "openroad.log", "w") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad ran past {TIMEOUT_S} s in {folder}") from None
    return result.returncode, (folder / "openroad.log").read_text()


def read_access_points(path, connected):
    if not path.is_file():
        raise CheckError(f"{path} was not written")
    counts = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 3 or not fields[2].isdigit() or len(fields) != 3 + 3 * int(fields[2]):
            raise CheckError(f"{path}: cannot parse line: {line}")
        counts[fields[0], fields[1]] = int(fields[2])
    if set(counts) != set(connected):
        raise CheckError(f"{path}: pins differ from the nets of the design")
    return counts


def read_failures(log, connected):
    pins_of = {}
    for instance, pin in connected:
        pins_of.setdefault(instance, []).append(pin)
    failures = {}
    for instance, pin, _ in NO_ACCESS.findall(log):
        failures[instance, pin] = NO_POINT

    # DRT-0085 names the instances of an abutting group, one a line, and not the pin
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if not line.startswith(NO_PATTERN_LINE):
            continue
        names = []
        for name in lines[index + 1:]:
            if not name or " " in name or name.startswith("["):
                break
            names.append(name)
        if not names:
            raise CheckError(f"DRT-0085 names no instance: {line}")
        for name in names:
            if name not in pins_of:
                raise CheckError(f"DRT-0085 names {name}, which has no checked pin")
            for pin in pins_of[name]:
                failures[name, pin] = NO_PATTERN

    if not failures or not set(failures) <= set(connected):
        raise CheckError("the pins that stopped pin access are not understood")
    return failures


def check(lef_paths, platform, out):
    if shutil.which("openroad") is None:
        raise CheckError("openroad is not on PATH")
    tech_lef = platform / "lef" / "sg13g2_tech.lef"
    kit_lef = platform / "lef" / "sg13g2_stdcell.lef"
    make_tracks = platform / "make_tracks.tcl"
    for path in (tech_lef, kit_lef, make_tracks):
        if not path.is_file():
            raise CheckError(f"{path} is missing")

    kit, kit_sites = read_lef(kit_lef)
    if SITE not in kit_sites:
        raise CheckError(f"{kit_lef}: no SITE {SITE}")
    site_width, row_height = (round(value * DBU) for value in kit_sites[SITE])
    metal2_pitch = track_pitch(make_tracks, "Metal2")
    offsets = metal2_pitch // math.gcd(site_width, metal2_pitch)

    macros = {}
    for path in lef_paths:
        found, _ = read_lef(path)
        if not found:
            raise CheckError(f"{path}: no MACRO")
        for name, macro in found.items():
            if name in macros or name in kit:
                raise CheckError(f"{path}: MACRO {name} is defined twice")
            if macro["size"] is None or round(macro["size"][1] * DBU) != row_height:
                raise CheckError(f"{path}: MACRO {name} is not {row_height / DBU} um tall")
            if round(macro["size"][0] * DBU) % site_width:
                raise CheckError(f"{path}: MACRO {name} is not a whole number of sites wide")
            if not signal_pins(macro):
                raise CheckError(f"{path}: MACRO {name} has no signal pin")
        macros.update(found)

    cells = list(macros)
    rows, width = placements(cells, macros, kit, site_width, offsets)
    instances = {cell: [f"r{row}_{cell}" for row in range(len(rows))] for cell in cells}
    pins = [(instance, pin) for cell in cells for instance in instances[cell] for pin in signal_pins(macros[cell])]
    lefs = [tech_lef, kit_lef] + [Path(path).resolve() for path in lef_paths]

    # pin access stops with DRT-0073 or DRT-0085 after every unique instance has been tried,
    # but it never reaches the later pins of a failing instance. The failing pins therefore
    # lose their nets, and the next round checks the rest.
    failures = {}
    runs = 0
    most_rounds = max(len(signal_pins(macros[cell])) for cell in cells) + 1
    for round_number in range(1, most_rounds + 1):
        connected = [key for key in pins if key not in failures]
        if not connected:
            counts = {}
            break
        runs += 1
        folder = out / f"round{round_number}"
        returncode, log = run_round(folder, lefs, make_tracks, rows, width, connected, site_width, row_height)
        errors = set(TOOL_ERROR.findall(log))
        if returncode == 0 and not errors and "[INFO DRT-0166] Complete pin access." in log and DONE in log:
            counts = read_access_points(folder / "access_points.txt", connected)
            break
        stopped = STOPPED.search(log)
        if returncode == 0 or not errors or not errors <= {"DRT-0073", "DRT-0085"} or not stopped:
            last = [line for line in log.splitlines() if line.startswith(("[ERROR", "Error"))][-3:]
            raise CheckError(f"openroad exit {returncode} ({folder / 'openroad.log'}): " + (" | ".join(last) or "log not understood"))
        failures.update(read_failures(log, connected))
    else:
        raise CheckError(f"pin access still stops after {most_rounds} rounds")

    for key, count in counts.items():
        if count == 0:
            failures[key] = NO_PREFERRED
    results = []
    for cell in cells:
        for pin in signal_pins(macros[cell]):
            missing = {}
            for instance in instances[cell]:
                if (instance, pin) in failures:
                    missing.setdefault(failures[instance, pin], []).append(instance)
            placed = len(instances[cell])
            results.append((cell, pin, placed - sum(map(len, missing.values())), placed, missing))
    step = math.gcd(site_width, metal2_pitch) / DBU
    legend = f"row r2j is R0 and r2j+1 is MX, with the cell origin {step:g}*j um past a Metal2 track, j = 0..{offsets - 1}"
    return results, runs, legend


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin access of library cells in rows beside kit cells")
    parser.add_argument("--lef", action="append", required=True, help="library LEF, repeat for every file")
    parser.add_argument("--out", type=Path, help="work folder (default a new temporary folder)")
    parser.add_argument("--platform", type=Path, help="ORFS platform folder (default $FLOW_HOME/platforms/ihp-sg13g2)")
    args = parser.parse_args(argv)

    platform = args.platform
    if platform is None:
        if not os.environ.get("FLOW_HOME"):
            print("PIN ACCESS FAIL: FLOW_HOME is not set")
            return 2
        platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    out = args.out or Path(tempfile.mkdtemp(prefix="pin_access_"))
    out.mkdir(parents=True, exist_ok=True)

    try:
        results, runs, legend = check(args.lef, platform, out)
    except CheckError as error:
        print(f"PIN ACCESS FAIL: {error}")
        return 2

    for cell, pin, good, placed, missing in results:
        reasons = [f"{reason} at {' '.join(names)}" for reason, names in missing.items()]
        print(" ".join([cell, pin, f"{good}/{placed}"] + reasons))
    print(legend)
    print(f"work folder {out}, {runs} openroad run(s)")
    bad = [f"{cell}/{pin}" for cell, pin, good, placed, *_ in results if good < placed]
    if bad:
        print(f"PIN ACCESS FAIL: {' '.join(bad)}")
        return 1
    print("PIN ACCESS PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
