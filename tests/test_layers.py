# ----------------------------------------------------------------------------
# test_layers.py  layer table tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tech import layers
from tech.rules import RuleError

CASES = Path(__file__).with_name("cases")
PROPERTIES = (CASES / "layers.lyp").read_text()
STREAM_MAP = (CASES / "layers.map").read_text()


def write_kit(fake_pdk, properties=PROPERTIES, stream_map=STREAM_MAP):
    return fake_pdk("ihp-sg13g2", {
        layers.LAYER_PROPERTIES: properties,
        layers.STREAM_MAP:       stream_map,
    })


# --- parsers -----------------------------------------------------------------

def test_parse_properties():
    table = layers.parse_properties(PROPERTIES)
    assert table["Activ.drawing"] == (1, 0)
    assert table["Metal1.text"] == (8, 25)
    assert table["prBoundary.boundary"] == (189, 4)
    assert len(table) == 23


def test_parse_properties_drops_view_suffix():
    assert layers.parse_properties(PROPERTIES)["pSD.drawing"] == (14, 0)


def test_parse_properties_keeps_first_entry():
    assert layers.parse_properties(PROPERTIES)["NWell.drawing"] == (31, 0)


def test_parse_properties_skips_entry_without_source():
    assert "Substrate.drawing" not in layers.parse_properties(PROPERTIES)


def test_parse_map_reads_net_purpose_only():
    assert layers.parse_map(STREAM_MAP) == {
        "Metal1.drawing": (8, 0),
        "Metal2.drawing": (10, 0),
        "Via2.drawing":   (29, 0),
        "Metal3.drawing": (30, 0),
    }


# --- load ----------------------------------------------------------------------

def test_load_merges_both_files(fake_pdk, tmp_path):
    write_kit(fake_pdk)
    table = layers.load(str(tmp_path))
    assert list(table) == layers.USED
    assert table["Via2.drawing"] == (29, 0)
    assert table["Metal3.drawing"] == (30, 0)
    assert table["Metal1.drawing"] == (8, 0)


def test_disagreement_fails(fake_pdk, tmp_path):
    write_kit(fake_pdk, stream_map=STREAM_MAP + "Metal2           NET                          10                 7\n")
    with pytest.raises(RuleError, match=r"layer Metal2\.drawing is \(10, 0\) in the properties but \(10, 7\) in the map"):
        layers.load(str(tmp_path))


def test_layer_missing_from_kit_fails(fake_pdk, tmp_path):
    properties = "".join(line for line in PROPERTIES.splitlines(keepends=True)
                         if "prBoundary.boundary" not in line)
    write_kit(fake_pdk, properties=properties)
    with pytest.raises(RuleError, match=r"layers missing from the PDK: prBoundary\.boundary$"):
        layers.load(str(tmp_path))


def test_layer_missing_from_both_files_fails(fake_pdk, tmp_path):
    stream_map = "".join(line for line in STREAM_MAP.splitlines(keepends=True)
                         if not line.startswith("Via2"))
    write_kit(fake_pdk, stream_map=stream_map)
    with pytest.raises(RuleError, match=r"Via2\.drawing"):
        layers.load(str(tmp_path))


@pytest.mark.parametrize("missing", ["properties", "map"])
def test_missing_layer_file_fails(fake_pdk, tmp_path, missing):
    files = {layers.LAYER_PROPERTIES: PROPERTIES, layers.STREAM_MAP: STREAM_MAP}
    del files[layers.LAYER_PROPERTIES if missing == "properties" else layers.STREAM_MAP]
    fake_pdk("ihp-sg13g2", files)
    with pytest.raises(RuleError, match="layer file .* not found"):
        layers.load(str(tmp_path))


def test_pdk_root_without_kit_fails(fake_pdk, tmp_path, monkeypatch):
    fake_pdk("nokit", {layers.LAYER_PROPERTIES: PROPERTIES, layers.STREAM_MAP: STREAM_MAP})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match=r"PDK_ROOT .* holds no ihp-sg13g2 kit"):
        layers.load()


# --- the PDK's own files -----------------------------------------------------

def test_kit_layers_load(kit_layers):
    assert list(kit_layers) == layers.USED
    assert kit_layers["Activ.drawing"] == (1, 0)
    assert kit_layers["Metal1.drawing"] == (8, 0)
    assert kit_layers["Metal1.pin"] == (8, 2)
    assert kit_layers["prBoundary.boundary"] == (189, 4)
