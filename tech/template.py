# ----------------------------------------------------------------------------
# template.py  slice template loaded and checked against the rules
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

from tech import rules as rule_table
from tech.rules import RuleError, kit_root

TABLE = Path(__file__).with_name("template.toml")
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class TemplateError(Exception):
    pass


class Template(dict):
    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None

    def track_y(self, index):
        return round(self.track_pitch * (index + 0.5), 6)


def lef_pitches(pdk_root=None):
    """Routing pitch of each layer in the PDK technology LEF."""
    path = kit_root(pdk_root) / TECH_LEF
    if not path.is_file():
        raise RuleError(f"technology LEF {path} not found")
    pitches = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.S | re.M):
        match = re.search(r"^\s*PITCH\s+([\d.]+)", body, re.M)
        if match:
            pitches[name] = float(match.group(1))
    return pitches


# --- checks ------------------------------------------------------------------

def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def at_least(problems, what, value, bound, rule):
    if value < bound - 1e-9:
        problems.append(f"{what} {value:g} is below {bound:g} ({rule})")


def check(values, rules, pitches):
    problems = []
    grid = rules["grid"]

    for key, value in values.items():
        if isinstance(value, float) and not on_grid(value, grid):
            problems.append(f"{key} {value:g} is off the {grid:g} um grid")

    # site and tracks
    if abs(values["site_width"] - pitches["Metal2"]) > 1e-9:
        problems.append(f"site_width {values['site_width']:g} is not the Metal2 pitch {pitches['Metal2']:g}")
    if abs(values["track_pitch"] - pitches["Metal1"]) > 1e-9:
        problems.append(f"track_pitch {values['track_pitch']:g} is not the Metal1 pitch {pitches['Metal1']:g}")
    at_least(problems, "track_pitch", values["track_pitch"], rules["M1.a"] + rules["M1.b"], "M1.a + M1.b")
    at_least(problems, "track_pitch", values["track_pitch"], rules["Mn.a"] + rules["Mn.b"], "Mn.a + Mn.b")
    if abs(values["bit_pitch"] - values["tracks_per_row"] * values["track_pitch"]) > 1e-9:
        problems.append("bit_pitch is not tracks_per_row times track_pitch")
    if abs(values["slice_height"] - values["rows_per_slice"] * values["bit_pitch"]) > 1e-9:
        problems.append("slice_height is not rows_per_slice times bit_pitch")

    # rails
    at_least(problems, "rail_width", values["rail_width"], rules["M1.a"], "M1.a")
    if not on_grid(values["rail_width"] / 2, grid):
        problems.append("rail_width / 2 is off the grid")

    # activ margins
    at_least(problems, "activ_side_margin", values["activ_side_margin"], rules["Act.b"] / 2, "Act.b / 2")
    at_least(problems, "activ_edge_margin", values["activ_edge_margin"], rules["Act.b"] / 2, "Act.b / 2")

    # implants at the sides
    at_least(problems, "psd_side_overhang", values["activ_side_margin"] + values["psd_side_overhang"],
             rules["pSD.c"], "pSD.c, with activ_side_margin")
    at_least(problems, "psd_tie_inset", values["psd_tie_inset"], rules["pSD.b"] / 2, "pSD.b / 2")
    at_least(problems, "psd_tie_inset", values["psd_tie_inset"] + values["activ_side_margin"],
             rules["pSD.d"], "pSD.d, to the NMOS of the next cell")
    at_least(problems, "nwell_side_overhang", values["site_width"] + 2 * values["nwell_side_overhang"],
             rules["NW.a"], "NW.a, for a one-site cell")
    at_least(problems, "nwell_side_overhang", values["activ_side_margin"] + values["nwell_side_overhang"],
             rules["NW.c"], "NW.c, with activ_side_margin")

    # rails against the device bands
    rail_clear = values["rail_width"] / 2 + rules["M1.b"]
    strap_end = rules["Cnt.c"] - rules["M1.c1"]
    at_least(problems, "nmos_bottom", values["nmos_bottom"] + strap_end, rail_clear, "M1.b to the VSS rail")
    at_least(problems, "pmos_top", values["bit_pitch"] - values["pmos_top"] + strap_end, rail_clear,
             "M1.b to the VDD rail")
    at_least(problems, "nmos_bottom", values["nmos_bottom"], values["activ_edge_margin"], "activ_edge_margin")

    # substrate ties of the next row against the NMOS band
    at_least(problems, "nmos_bottom", values["nmos_bottom"] + values["psd_tie_inset"],
             max(rules["pSD.j"], rules["pSD.d"]), "pSD.j and pSD.d to a tie island across the VSS edge")
    at_least(problems, "psd_tie_inset", values["psd_tie_inset"] + values["activ_side_margin"] + rules["Act.c"],
             rules["pSD.j"], "pSD.j, to the first NMOS gate of the next cell")

    # pSD inside the VDD edge
    at_least(problems, "psd_top_inset", values["psd_top_inset"], rules["pSD.b"] / 2, "pSD.b / 2")
    at_least(problems, "pmos_top", values["bit_pitch"] - values["psd_top_inset"] - values["pmos_top"],
             max(rules["pSD.i"], rules["pSD.c"]), "pSD.i and pSD.c below the inset pSD edge")

    # NWell and pSD edge against the bands
    if abs(values["psd_bottom"] - values["nwell_bottom"]) > 1e-9:
        problems.append("psd_bottom is not on the NWell edge")
    limits = band_limits(values, rules)
    nmos_clear = max(rules["NW.d"], rules["pSD.j"], rules["pSD.d"])
    at_least(problems, "nwell_bottom", values["nwell_bottom"] - limits["nmos_top"], nmos_clear,
             "NW.d, pSD.j and pSD.d to the NMOS band")
    pmos_clear = max(rules["NW.c"], rules["pSD.i"], rules["pSD.c"])
    at_least(problems, "nwell_bottom", limits["pmos_bottom"] - values["nwell_bottom"], pmos_clear,
             "NW.c, pSD.i and pSD.c to the PMOS band")
    at_least(problems, "nmos band", limits["nmos_top"] - values["nmos_bottom"], rules["Act.a"], "Act.a")
    at_least(problems, "pmos band", values["pmos_top"] - limits["pmos_bottom"], rules["Act.a"], "Act.a")

    # gate tracks
    tracks = values["gate_tracks"]
    if any(not 0 < index < values["tracks_per_row"] - 1 for index in tracks):
        problems.append("a gate track is a rail track")

    # gate pitches and pads
    contacted = rules["Gat.a"] + 2 * rules["Cnt.f"] + rules["Cnt.a"]
    at_least(problems, "contacted_pitch", values["contacted_pitch"], contacted, "Gat.a + 2 Cnt.f + Cnt.a")
    at_least(problems, "uncontacted_pitch", values["uncontacted_pitch"], rules["Gat.a"] + rules["Gat.b"],
             "Gat.a + Gat.b")
    landing = pad_height(rules)
    at_least(problems, "pad_width", values["pad_width"], rules["V1.a"] + 2 * rules["V1.c"], "a Via1 landing")
    at_least(problems, "pad_width", values["pad_width"] * landing, rules["M1.d"], "M1.d at a Via1 landing's height")

    # configuration and routing tracks
    word = list(values["word_line_tracks"].values())
    routing = list(values["routing_tracks"])
    if len(set(word + routing)) != len(word) + len(routing):
        problems.append("a word-line track is also a routing track")
    for index in word + routing:
        if not 0 < index < values["tracks_per_row"] - 1:
            problems.append(f"Metal3 track {index} lies at a rail, where a rail via lands")

    # an MX row turns track k into track (tracks - 1 - k)
    last = values["tracks_per_row"] - 1
    for name, tracks in (("word-line", word), ("routing", routing)):
        if sorted(last - index for index in tracks) != sorted(tracks):
            problems.append(f"the {name} tracks {sorted(tracks)} are not the same set in an MX row")

    at_least(problems, "config_pin_inset", values["config_pin_inset"], rules["Mn.b"] / 2, "Mn.b / 2")
    site = values["site_width"]
    for name, offset in values["bit_line_offsets"].items():
        if not on_grid(offset - site / 2, site):
            problems.append(f"bit line {name} at {offset:g} is off the Metal2 pitch")

    # taps
    reach = min(rules["LU.a"], rules["LU.b"])
    if values["tap_spacing"] / 2 > reach:
        problems.append(f"tap_spacing / 2 {values['tap_spacing'] / 2:g} exceeds {reach:g} (LU.a, LU.b)")

    return problems


def pad_height(rules):
    """Metal1 height of a gate pad: a Via1 landing with its endcaps."""
    return rules["V1.a"] + 2 * rules["V1.c1"]


def band_limits(values, rules):
    """Highest NMOS top and lowest PMOS bottom that keep gate contacts clear, and the
    furthest that a contact strap may reach towards a gate pad."""
    pitch = values["track_pitch"]
    lowest = pitch * (min(values["gate_tracks"]) + 0.5)
    highest = pitch * (max(values["gate_tracks"]) + 0.5)
    reach = rules["Cnt.a"] / 2 + rules["Cnt.e"]
    pad = pad_height(rules) / 2 + rules["M1.b"]
    return {
        "nmos_top": round(lowest - reach, 6),
        "pmos_bottom": round(highest + reach, 6),
        "nmos_strap_top": round(lowest - pad, 6),
        "pmos_strap_bottom": round(highest + pad, 6),
    }


def load(path=TABLE, rules=None, pitches=None, pdk_root=None):
    rules = rules or rule_table.load(pdk_root)
    pitches = pitches or lef_pitches(pdk_root)
    with open(path, "rb") as handle:
        values = tomllib.load(handle)
    problems = check(values, rules, pitches)
    if problems:
        raise TemplateError("template breaks the rules:\n  " + "\n  ".join(problems))
    template = Template(values)
    template.update(band_limits(values, rules))
    template["rules"] = rules
    return template
