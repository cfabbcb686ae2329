# ----------------------------------------------------------------------------
# layers.py  GDS layer numbers under the PDK's names
# ----------------------------------------------------------------------------

import re

from tech.rules import RuleError, kit_root

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
STREAM_MAP = "libs.tech/klayout/tech/sg13g2.map"

# --- layers drawn by the project ---------------------------------------------

USED = [
    "Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing",
    "Cont.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "Via2.drawing",
    "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "Via3.drawing",
    "Metal4.drawing", "Metal4.pin", "Metal4.text",
    "Via4.drawing",
    "Metal5.drawing", "Metal5.pin", "Metal5.text",
    "prBoundary.boundary",
]


def parse_properties(text):
    """Name to (layer, datatype) from a KLayout layer properties file."""
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            layers.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    return layers


def parse_map(text):
    """Metal and via drawing layers from the stream map (NET purpose)."""
    layers = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0].startswith("#"):
            continue
        name, purposes, number, datatype = fields
        if "NET" in purposes.split(","):
            layers[name + ".drawing"] = (int(number), int(datatype))
    return layers


def load(pdk_root=None):
    root = kit_root(pdk_root)
    properties_path = root / LAYER_PROPERTIES
    map_path = root / STREAM_MAP
    for path in (properties_path, map_path):
        if not path.is_file():
            raise RuleError(f"layer file {path} not found")

    layers = parse_properties(properties_path.read_text())
    stream = parse_map(map_path.read_text())

    # stream map holds only the back end, so the front end comes from the properties
    for name, pair in stream.items():
        if name in layers and layers[name] != pair:
            raise RuleError(f"layer {name} is {layers[name]} in the properties but {pair} in the map")
        layers.setdefault(name, pair)

    missing = [name for name in USED if name not in layers]
    if missing:
        raise RuleError("layers missing from the PDK: " + ", ".join(missing))
    return {name: layers[name] for name in USED}
