import math
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "tech" / "sg13g2_template.toml"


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
                         "M1.a", "M1.b", "M1.c1", "pSD.c", "pSD.i", "pSD.j", "V1.a", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c1", "M2.d"):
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
        self.nmos_max_w = self.psd_pmos[0] - rule["pSD.j"] - self.nmos_bottom
        self.pmos_max_w = self.pmos_top - (self.psd_pmos[0] + rule["pSD.i"])
        self.min_w = 2 * self.contact_reach

    def gate_to_contact(self, length):
        """Gate edge to diffusion contact centre for a gate of this length (nm).

        The contact column sits at least one Metal1 pitch from the gate centre,
        so a gate contact and a diffusion strip never need a spacing check."""
        rule = self.rule
        return max(rule["Cnt.f"] + rule["Cnt.a"] // 2, up5(self.track_pitch - length / 2))
