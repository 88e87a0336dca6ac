"""ihp-sg13g2 layout: the layer map is read from the kit's layer properties file (never retyped),
and every layer the pixel generator draws agrees with a second file of the kit, its LVS deck's
layer table; a missing, garbled or wrong map, or a layer name not in it, is refused."""
import copy
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from conftest import CASES
from kits.load import load_kit, pdk_root
from layout import klayout_pixel
from layout.geometry import LayoutError
from layout.kit_layers import LayerMap, kit_layer_map, kit_path

CASE = CASES / "layout_ihp"
LVS_LAYERS = "libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs"
PURPOSE = {"drawing": "drw", "pin": "pin", "text": "text"}


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def drawn(kit):
    return klayout_pixel.pixel_layout(kit)


def lvs_table(kit):
    """The LVS deck's own layer table: `metal1_drw = get_polygons(8, 0)`, `metal1_text =
    labels(8, 25)`."""
    text = (Path(pdk_root()) / kit["pdk_dir"] / LVS_LAYERS).read_text()
    pat = re.compile(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", re.M)
    return {m.group(1): (int(m.group(2)), int(m.group(3))) for m in pat.finditer(text)}


def lvs_name(layer):
    """'Metal1.drawing' -> 'metal1_drw'; 'Recog.diode' -> 'recog_diode'."""
    base, purpose = layer.split(".")
    return f"{base.lower()}_{PURPOSE.get(purpose, purpose)}"


def drawn_layers(drawn):
    _, d, _ = drawn
    names = {s.layer for s in d.shapes} | {lab.layer for lab in d.labels}
    for placed in d.devices:
        names |= {k for k in placed.shapes if "." in k}
    return names


def test_map_is_the_kits_layer_properties_file(kit):
    lmap = kit_layer_map(kit)
    assert lmap.path.name == "sg13g2.lyp"
    assert lmap["Metal1.drawing"] == (8, 0)
    assert lmap["Metal1.text"] == (8, 25)


def test_every_drawn_layer_agrees_with_the_lvs_deck(kit, drawn):
    lmap, table = kit_layer_map(kit), lvs_table(kit)
    names = drawn_layers(drawn)
    assert {"Metal1.text", "Metal2.text", "TopMetal1.drawing", "Recog.diode",
            "ThickGateOx.drawing", "TopVia1.drawing", "MIM.drawing"} <= names
    for name in sorted(names):
        assert lmap[name] == table[lvs_name(name)], name


def test_shield_layer_in_the_kit_file_agrees_with_the_map(kit):
    shield = kit["layout"]["shield"]
    assert tuple(shield["gds"]) == kit_layer_map(kit)[f"{shield['klayout']}.drawing"]


def test_garbled_map_is_refused():
    with pytest.raises(LayoutError, match="layer properties file unreadable: garbled.lyp"):
        LayerMap(CASE / "garbled.lyp")


def test_entry_without_a_layer_number_is_refused():
    with pytest.raises(LayoutError, match="layer .Metal1.drawing. has no layer/datatype"):
        LayerMap(CASE / "bad_source.lyp")


def test_other_xml_is_refused():
    with pytest.raises(LayoutError, match="not a KLayout layer properties file"):
        LayerMap(CASE / "not_layer_properties.lyp")


def test_missing_map_is_refused(kit):
    gone = copy.deepcopy(kit)
    gone["layout"]["klayout"]["layer_properties"] = "libs.tech/klayout/tech/nokit.lyp"
    with pytest.raises(LayoutError, match="layout.klayout.layer_properties names no file"):
        kit_layer_map(gone)
    del gone["layout"]["klayout"]["layer_properties"]
    with pytest.raises(LayoutError, match="layout.klayout.layer_properties missing"):
        kit_layer_map(gone)


def test_layer_name_not_in_the_map_is_refused(kit):
    with pytest.raises(LayoutError, match="'Metal9.drawing' is not in the kit's layer map"):
        kit_layer_map(kit)["Metal9.drawing"]


def _copy_without(kit, tmp_path, name):
    """The kit's .lyp with the entry `name` taken out (None: a whole copy)."""
    tree = ET.parse(kit_path(kit, "layer_properties"))
    root = tree.getroot()
    for entry in list(root.iter("properties")):
        if entry.findtext("name") == name:
            root.remove(entry)
    out = tmp_path / "planted.lyp"
    tree.write(out)
    return LayerMap(out)


def test_generator_draws_with_a_whole_copy_of_the_map(kit, tmp_path, monkeypatch):
    planted = _copy_without(kit, tmp_path, None)
    monkeypatch.setattr(klayout_pixel, "kit_layer_map", lambda _kit: planted)
    klayout_pixel.pixel_layout(kit)


@pytest.mark.parametrize("name", ["Metal1.drawing", "Recog.diode", "TopVia1.drawing"])
def test_generator_refuses_a_map_missing_one_drawn_layer(kit, tmp_path, monkeypatch, name):
    planted = _copy_without(kit, tmp_path, name)
    assert "Metal2.drawing" in planted
    monkeypatch.setattr(klayout_pixel, "kit_layer_map", lambda _kit: planted)
    with pytest.raises(LayoutError, match=f"'{re.escape(name)}' is not in the kit's layer map"):
        klayout_pixel.pixel_layout(kit)
