# ----------------------------------------------------------------------------
# rules.py  layout rule values read from the PDK
# ----------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


# --- rules used by the template and primitives --------------------------------
# name, chapter of SG13G2 Layout Rules

USED = {
    "grid":   "3.1",
    "NW.a":   "5.1",
    "NW.b":   "5.1",
    "NW.c":   "5.1",
    "NW.d":   "5.1",
    "NW.e":   "5.1",
    "NW.f":   "5.1",
    "Act.a":  "5.5",
    "Act.b":  "5.5",
    "Act.c":  "5.5",
    "Act.d":  "5.5",
    "Gat.a":  "5.8",
    "Gat.b":  "5.8",
    "Gat.c":  "5.8",
    "Gat.d":  "5.8",
    "Gat.e":  "5.8",
    "pSD.a":  "5.10",
    "pSD.b":  "5.10",
    "pSD.c":  "5.10",
    "pSD.c1": "5.10",
    "pSD.d":  "5.10",
    "pSD.d1": "5.10",
    "pSD.i":  "5.10",
    "pSD.j":  "5.10",
    "pSD.k":  "5.10",
    "pSD.l":  "5.10",
    "Cnt.a":  "5.14",
    "Cnt.b":  "5.14",
    "Cnt.c":  "5.14",
    "Cnt.d":  "5.14",
    "Cnt.e":  "5.14",
    "Cnt.f":  "5.14",
    "Cnt.g1": "5.14",
    "Cnt.g2": "5.14",
    "M1.a":   "5.16",
    "M1.b":   "5.16",
    "M1.c":   "5.16",
    "M1.c1":  "5.16",
    "M1.d":   "5.16",
    "V1.a":   "5.19",
    "V1.b":   "5.19",
    "V1.c":   "5.19",
    "V1.c1":  "5.19",
    "Vn.a":   "5.20",
    "Vn.b":   "5.20",
    "Vn.c":   "5.20",
    "Vn.c1":  "5.20",
    "Mn.a":   "5.17",
    "Mn.b":   "5.17",
    "Mn.c":   "5.17",
    "Mn.d":   "5.17",
    "LU.a":   "7.2",
    "LU.b":   "7.2",
    "Seal.a": "6.10",
    "Seal.b": "6.10",
}


def document_name(key):
    """NW_c1 -> NW.c1; only the first underscore is a dot."""
    return key.replace("_", ".", 1)


def kit_root(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise RuleError(f"PDK_ROOT {pdk_root} holds no {KIT} kit")
    return root


def parse(text, used=USED):
    try:
        table = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"rule file is not a drc_rules table: {error}") from None
    if not isinstance(table, dict):
        raise RuleError("rule file is not a drc_rules table: drc_rules is not an object")

    by_name = {document_name(key): value for key, value in table.items()}
    rules = {}
    for name in used:
        if name not in by_name:
            raise RuleError(f"rule {name} is missing from the rule file")
        value = by_name[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule {name} is not a number: {value!r}")
        rules[name] = float(value)
    return rules


def load(pdk_root=None):
    path = kit_root(pdk_root) / RULE_FILE
    if not path.is_file():
        raise RuleError(f"rule file {path} not found")
    return parse(path.read_text())


def chapter(name):
    return USED[name]
