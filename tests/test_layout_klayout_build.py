"""ihp-sg13g2: `python3 -m layout.build ihp-sg13g2 <outdir>` draws the pixel with KLayout and the
kit's PCells and writes pixel.gds (one top cell `pixel`, every port labelled on the text layer the
kit's LVS deck reads, carrying its place on the .subckt line) and pixel-layout.json; a kit whose
layout.tool is neither magic nor klayout, or whose port-index attribute is bad or disagrees with
the LVS section's, is refused."""
import copy
import json
import subprocess
import sys

import pytest

from conftest import ROOT
from kits.load import load_kit
from layout import build as layout_build
from layout import klayout_gds
from layout.floorplan import PORTS, SN
from layout.geometry import LayoutError
from layout.kit_layers import kit_layer_map


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ihp-layout")
    proc = subprocess.run([sys.executable, "-m", "layout.build", "ihp-sg13g2", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, check=False)
    assert proc.returncode == 0, proc.stderr
    return out, proc.stdout


def read_gds(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_gds_has_one_top_cell_pixel(built):
    out, _ = built
    layout = read_gds(out / "pixel.gds")
    assert [c.name for c in layout.top_cells()] == ["pixel"]
    subcells = sorted(c.name for c in layout.each_cell() if c.name != "pixel")
    assert subcells == ["pixel_cmim_l7u_w7u", "pixel_nmosHV_l0p45u_w1u",
                        "pixel_pmosHV_l0p4u_w1u"]
    assert b"$$$CONTEXT_INFO$$$" not in (out / "pixel.gds").read_bytes()


def test_every_port_labelled_on_a_text_layer_the_lvs_deck_reads(built):
    out, _ = built
    kit = load_kit("ihp-sg13g2")
    lmap = kit_layer_map(kit)
    text_layers = {lmap["Metal1.text"]: "Metal1", lmap["Metal2.text"]: "Metal2"}
    layout = read_gds(out / "pixel.gds")
    top = layout.cell("pixel")
    prop = kit["layout"]["klayout"]["port_index_property"]
    found, places = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((info.layer, info.datatype))
                places[shape.text_string] = shape.property(prop)
    assert set(found) == set(PORTS) | {SN}
    assert places == {**{p: str(i) for i, p in enumerate(PORTS, start=1)}, SN: None}
    for net, layers in found.items():
        assert len(layers) == 1 and layers[0] in text_layers, net
    assert text_layers[found["col"][0]] == "Metal2"


def test_layout_json_figures(built):
    out, stdout = built
    fig = json.loads((out / "pixel-layout.json").read_text())
    assert fig["kit"] == "ihp-sg13g2" and fig["cell"] == "pixel" and fig["tool"] == "klayout"
    assert fig["ports"] == list(PORTS)
    assert fig["pd_area_um2"] == 25.0
    assert fig["area_um2"] == pytest.approx(fig["width_um"] * fig["height_um"], abs=1e-3)
    assert fig["fill_factor"] == round(25.0 / fig["area_um2"], 4)
    assert [d["name"] for d in fig["devices"]] == ["XRST", "XSH", "XSF", "XSEL", "XCSN"]
    assert f"photodiode {fig['pd_area_um2']:.2f} um^2" in stdout


def test_unknown_layout_tool_is_refused(monkeypatch, tmp_path):
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["layout"]["tool"] = "nokit"
    monkeypatch.setattr(layout_build, "load_kit", lambda _name: kit)
    with pytest.raises(LayoutError, match="layout.tool is 'nokit', not magic or klayout"):
        layout_build.build("ihp-sg13g2", tmp_path)
    assert not list(tmp_path.iterdir())


def test_build_without_the_klayout_section_fails(monkeypatch, tmp_path):
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    del kit["layout"]["klayout"]
    monkeypatch.setattr(layout_build, "load_kit", lambda _name: kit)
    with pytest.raises(LayoutError, match="no layout.klayout section in the kit file"):
        layout_build.build("ihp-sg13g2", tmp_path)
    assert not (tmp_path / "pixel.gds").exists()


@pytest.mark.parametrize("change,reason", [
    (lambda k: k["layout"]["klayout"].update(port_index_property="one"),
     "port_index_property must be a GDS attribute number, not 'one'"),
    (lambda k: k.update(lvs={"port_index_property": 2}),
     "layout.klayout.port_index_property 1 differs from lvs.port_index_property 2"),
])
def test_bad_port_index_attribute_is_refused(change, reason):
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    change(kit)
    with pytest.raises(LayoutError, match=reason):
        klayout_gds.port_property(kit)


def test_port_index_attribute_agreeing_with_lvs_is_taken():
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["lvs"] = {"port_index_property": kit["layout"]["klayout"]["port_index_property"]}
    assert klayout_gds.port_property(kit) == 1


def test_the_same_drawing_gives_the_same_bytes(built, tmp_path):
    out, _ = built
    klayout_gds.build(load_kit("ihp-sg13g2"), tmp_path)
    assert (tmp_path / "pixel.gds").read_bytes() == (out / "pixel.gds").read_bytes()


PCELL_PROBE = """
import copy, sys
from kits.load import load_kit
from layout.geometry import LayoutError
from layout.klayout_devices import load_pcell_library
kit = load_kit("ihp-sg13g2")
for key, value in (("pcell_paths", ["libs.tech/klayout/nokit"]), ("pcell_library", "nokit")):
    bad = copy.deepcopy(kit)
    bad["layout"]["klayout"][key] = value
    try:
        load_pcell_library(bad)
        print("loaded")
    except LayoutError as err:
        print(err)
print(load_pcell_library(kit).name())
"""


def test_pcell_library_loads_in_process_or_fails_with_its_reason():
    """In a fresh process (the library registers once per process)."""
    proc = subprocess.run([sys.executable, "-c", PCELL_PROBE], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, check=False)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.strip().splitlines()
    assert lines[0] == "kit ihp-sg13g2: PCell folder libs.tech/klayout/nokit not found"
    assert lines[1] == "kit ihp-sg13g2: PCell library nokit not registered"
    assert lines[-1] == "SG13_dev"
