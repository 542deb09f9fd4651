import math
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "tech" / "sg13g2_template.toml"

# Metal2 track pitch of the flow's ihp-sg13g2 platform (make_tracks.tcl), in both directions;
# the row height is nine such pitches, so the tracks meet every row alike in either flip
PLATFORM_PITCH = 420


class TemplateError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


def up5(value):
    return int(math.ceil(value / 5.0) * 5)


class Template:
    """Row template and rule values in nm, from tech/sg13g2_template.toml."""

    def __init__(self, path=DEFAULT):
        path = Path(path)
        if not path.is_file():
            raise TemplateError(f"{path}: rule table not found; run tech/read_kit.py")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{path}: {error}") from None
        self.path = path
        self.table = table
        try:
            self.layers = {name: tuple(value) for name, value in table["layers"].items()}
            rules = table["rules"]
            self.rule = {name: nm(value) for name, value in rules.items()}
            self.height = nm(table["cell"]["height"])
            self.site = nm(table["cell"]["site"])
            self.site_name = table["cell"]["site_name"]
            self.rail_width = nm(table["rail"]["width"])
            self.vss_y = nm(table["rail"]["vss_y"])
            self.vdd_y = nm(table["rail"]["vdd_y"])
            tie = table["tie"]
            self.vss_tie = [nm(v) for v in tie["vss_activ"]]
            self.vdd_tie = [nm(v) for v in tie["vdd_activ"]]
            self.tie_contact = nm(tie["contact"])
            self.tie_contact_x = nm(tie["contact_x"])
            self.tie_contact_y = {"vss": nm(tie["vss_contact_y"]), "vdd": nm(tie["vdd_contact_y"])}
            self.nwell = [nm(table["nwell"]["bottom"]), nm(table["nwell"]["top"])]
            self.nwell_overhang = nm(table["nwell"]["overhang"])
            self.psd_tie = [nm(v) for v in table["psd"]["tie"]]
            self.psd_pmos = [nm(v) for v in table["psd"]["pmos"]]
            self.psd_overhang = nm(table["psd"]["overhang"])
            self.nmos_bottom = nm(table["rows"]["nmos_bottom"])
            self.pmos_top = nm(table["rows"]["pmos_top"])
            tracks = table["tracks"]
            self.metal2_pitch = nm(tracks["metal2_pitch"])
            self.metal2_offset = nm(tracks["metal2_offset"])
            for name in ("Act.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
                         "M1.a", "M1.b", "M1.c1", "pSD.c", "pSD.i", "pSD.j", "NW.d", "V1.a", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c1", "M2.d"):
                self.rule[name]
        except KeyError as error:
            raise TemplateError(f"{path}: missing entry {error}") from None
        except (TypeError, ValueError) as error:
            raise TemplateError(f"{path}: garbled entry ({error})") from None

        rule = self.rule
        self.track_pitch = rule["M1.a"] + rule["M1.b"]
        self.contact_reach = rule["Cnt.a"] // 2 + rule["Cnt.c"]
        self.break_extra = 2 * self.contact_reach + rule["Act.b"]
        # half a diffusion space from the side, and far enough in for the pSD past the side to enclose P+ diffusion
        self.margin = max(up5(rule["Act.b"] / 2), rule["pSD.c"] - self.psd_overhang)
        self.gate_window = rule["Cnt.e"] + rule["Cnt.a"] // 2
        self.poly_pad = rule["Cnt.a"] + 2 * rule["Cnt.d"]
        self.wire = rule["M1.a"]
        self.endcap = rule["M1.c1"]
        # an NMOS diffusion must keep pSD.j from the PMOS pSD and NW.d from the NWell
        self.nmos_max_w = min(self.psd_pmos[0] - rule["pSD.j"], self.nwell[0] - rule["NW.d"]) - self.nmos_bottom
        self.pmos_max_w = self.pmos_top - (self.psd_pmos[0] + rule["pSD.i"])
        self.min_w = 2 * self.contact_reach

        # columns: gates and diffusion contacts alternate on one lattice of half the
        # contacted pitch of a minimum gate, contacts on even steps and gates on odd ones
        self.contact_to_gate = rule["Cnt.f"] + rule["Cnt.a"] // 2
        self.lattice = (rule["Gat.a"] + 2 * self.contact_to_gate) // 2
        self.origin = self.margin + self.contact_reach
        if self.lattice * 2 < self.contact_reach * 2 + rule["Act.b"]:
            raise TemplateError(f"{path}: a lattice of {self.lattice} nm leaves no diffusion space at a break")

        # vias and their pads, every pad with its endcaps along x
        self.via = rule["V1.a"]
        self.via_pad_metal1 = (self.via + 2 * rule["V1.c1"], self.via + 2 * rule["V1.c"])
        self.via_pad_metal2 = (self.via + 2 * rule["M2.c1"], max(rule["M2.a"], self.via + 2 * rule["M2.c"]))
        self.contact_pad = (rule["Cnt.a"] + 2 * rule["M1.c1"], rule["Cnt.a"] + 2 * rule["M1.c"])

        # routing rows: horizontal Metal2 on the platform's tracks inside the cell, and
        # Metal1 on those of them that keep M1.b from both rails
        self.pitch = PLATFORM_PITCH
        if self.pitch < rule["M2.a"] + rule["M2.b"]:
            raise TemplateError(f"{path}: a Metal2 pitch of {self.pitch} nm is under M2.a plus M2.b")
        half_rail = self.rail_width // 2
        self.track_ys = [k * self.pitch for k in range(1, self.height // self.pitch + 1)
                         if k * self.pitch + rule["M2.a"] // 2 + rule["M2.b"] // 2 <= self.height]
        low = self.vss_y + half_rail + rule["M1.b"] + self.wire // 2
        high = self.vdd_y - half_rail - rule["M1.b"] - self.wire // 2
        self.metal1_ys = [y for y in self.track_ys if low <= y <= high]

    def half_span(self, length):
        """Lattice steps from a gate centre to its contacts: the least odd count that keeps Cnt.f."""
        steps = max(1, math.ceil((length / 2 + self.contact_to_gate) / self.lattice))
        return steps if steps % 2 else steps + 1

    def gate_to_contact(self, length):
        """Gate edge to diffusion contact centre (nm) for a gate of this length."""
        return self.half_span(length) * self.lattice - length // 2

    def column_x(self, step):
        return self.origin + step * self.lattice

    def width_of(self, steps):
        """Cell width (nm) whose last contact column is at this lattice step."""
        return 2 * self.origin + steps * self.lattice

    def sites_for(self, steps):
        return -(-self.width_of(steps) // self.site)

    def row_extent(self, kind, width):
        if kind == "n":
            return self.nmos_bottom, self.nmos_bottom + width
        return self.pmos_top - width, self.pmos_top
