"""Light-shield gate on small sky130A GDS files written here with klayout.db.

The test cell holds two transistors: SH (its right diffusion is the storage node `sn`) and SF
(its poly gate is `sn`), joined by licon / li / mcon / met1 / via / met2. The shield (met3) is
drawn flush with the bounding box of the sn shapes, so one grid step (1 nm) out on any side
is past the limit.
"""
import json
import shutil

import klayout.db as db
import pytest

from conftest import CASES
from flow.tools import run
from kits.load import load_kit
from signoff import shield
from signoff.gds_layers import LAYERS
from signoff.magic_run import magicrc

L = LAYERS["sky130A"]["drawing"]
LI_TEXT = (67, 5)
SHIELD = LAYERS["sky130A"]["shield"]

# name -> (layer, x1, y1, x2, y2) in um. Shapes of the sn net end in _sn.
BASE = {
    "diff_sh": ("diff", 0.0, 0.0, 3.0, 1.0),       # right side (x > 1.75) is sn, left side pd
    "poly_sh": ("poly", 1.25, -0.3, 1.75, 1.3),    # SH gate: net sh, outside the shield below
    "licon_sd_sn": ("licon", 2.2, 0.35, 2.37, 0.52),
    "diff_sf": ("diff", -2.0, 3.0, 2.0, 4.0),      # SF diffusion: vdd / sfo, not sn
    "poly_sf_sn": ("poly", 1.25, 2.0, 1.5, 4.3),   # SF gate, sn (left edge sets the shield's)
    "polypad_sn": ("poly", 1.25, 2.0, 2.5, 2.6),
    "licon_poly_sn": ("licon", 2.2, 2.2, 2.37, 2.37),
    "li_sn": ("li", 2.1, 0.25, 2.5, 2.5),
    "mcon_sn": ("mcon", 2.2, 1.2, 2.37, 1.37),
    "met1_sn": ("met1", 2.05, 1.1, 2.6, 1.5),
    "via_sn": ("via", 2.2, 1.2, 2.35, 1.35),
    "met2_sn": ("met2", 2.0, 1.05, 3.5, 1.6),      # right edge sets the shield's
    "licon_pd": ("licon", 0.4, 0.35, 0.57, 0.52),  # pd side of SH: outside the shield
    "li_pd": ("li", 0.3, 0.25, 0.7, 0.9),
    "met1_island": ("met1", 5.0, 0.0, 6.0, 1.0),   # not connected to sn: outside is fine
}
SHIELD_BOX = (1.25, 0.0, 3.5, 4.3)                  # flush with the sn shapes' bounding box
SN_LABEL = ("sn", LI_TEXT, 2.3, 1.9)


def write_gds(path, shapes=None, shield_box=SHIELD_BOX, labels=(SN_LABEL,)):
    """Write a two-level test GDS (shapes in cell `devs`, labels and shield in `pixel`)."""
    shapes = dict(BASE if shapes is None else shapes)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    devs = layout.create_cell("devs")
    for layer, x1, y1, x2, y2 in shapes.values():
        devs.shapes(layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(devs.cell_index(), db.DTrans()))
    if shield_box:
        top.shapes(layout.layer(*SHIELD)).insert(db.DBox(*shield_box))
    for text, ld, x, y in labels:
        top.shapes(layout.layer(*ld)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def check(path, margin=0.0, cell="pixel", kit="sky130A"):
    """The gate with an overhang margin (0: the shield must reach the shapes' edges)."""
    return shield.check(kit, cell, path, margin_um=margin)


def check_rcdemo(path):
    return shield.check("sky130A", "rcdemo", path, margin_um=0.0)


def moved(name, index, delta):
    shapes = dict(BASE)
    rect = list(shapes[name])
    rect[index] = round(rect[index] + delta, 4)
    shapes[name] = tuple(rect)
    return shapes


def test_fully_covered_passes(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds"))
    assert report["pass"], report["summary"]
    assert report["uncovered"] == []
    assert report["net_bbox_um"] == list(SHIELD_BOX)
    # sd, poly, li, met1, met2 and the cuts: the pd side, the SH gate and the island are not sn.
    assert report["layers"] == ["li", "licon", "mcon", "met1", "met2", "poly", "sd", "via"]
    assert report["shapes"] >= 9


@pytest.mark.parametrize("name,index,delta,side", [
    ("poly_sf_sn", 1, -0.001, "left"),
    ("met2_sn", 3, +0.001, "right"),
    ("diff_sh", 2, -0.001, "bottom"),
    ("poly_sf_sn", 4, +0.001, "top"),
])
def test_one_grid_step_outside_fails_on_each_side(tmp_path, name, index, delta, side):
    report = check(write_gds(tmp_path / "pixel.gds", moved(name, index, delta)))
    assert not report["pass"], side
    assert len(report["uncovered"]) == 1
    layer = BASE[name][0] if BASE[name][0] != "diff" else "sd"
    assert report["uncovered"][0]["layer"] == layer


@pytest.mark.parametrize("edge,delta", [(0, +0.001), (1, +0.001), (2, -0.001), (3, -0.001)])
def test_shield_one_grid_step_short_fails(tmp_path, edge, delta):
    box = list(SHIELD_BOX)
    box[edge] = round(box[edge] + delta, 4)
    report = check(write_gds(tmp_path / "pixel.gds", shield_box=tuple(box)))
    assert not report["pass"]


def test_shapes_of_other_nets_outside_the_shield_pass(tmp_path):
    shapes = moved("met1_island", 1, -2.0)             # met1 from under the shield to outside,
    assert shapes["met1_island"][1] == 3.0              # beside met1_sn but not touching it
    report = check(write_gds(tmp_path / "pixel.gds", shapes))
    assert report["pass"], report["summary"]


def test_island_joined_to_sn_by_a_via_fails(tmp_path):
    shapes = dict(BASE)
    shapes["met2_bridge_sn"] = ("met2", 3.4, 0.5, 5.5, 0.6)    # met2 from sn out to the island
    shapes["met2_drop"] = ("met2", 3.4, 0.5, 3.5, 1.6)
    shapes["via_island"] = ("via", 5.2, 0.45, 5.35, 0.6)
    report = check(write_gds(tmp_path / "pixel.gds", shapes))
    assert not report["pass"]
    assert {u["layer"] for u in report["uncovered"]} == {"met1", "met2", "via"}


def test_shield_removed_fails_with_every_sn_shape_uncovered(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds", shield_box=None))
    assert not report["pass"]
    assert len(report["uncovered"]) >= len({k for k in BASE if "sn" in k})
    assert "not under the shield" in report["summary"]


def test_label_missing_fails(tmp_path):
    with pytest.raises(shield.ShieldError, match="no 'sn' label"):
        check(write_gds(tmp_path / "pixel.gds", labels=()))


def test_label_on_no_shape_fails(tmp_path):
    path = write_gds(tmp_path / "pixel.gds", labels=(("sn", LI_TEXT, 9.0, 9.0),))
    with pytest.raises(shield.ShieldError, match="on no traced shape"):
        check(path)


def test_labels_on_two_unconnected_nets_fail(tmp_path):
    labels = (SN_LABEL, ("sn", (68, 5), 5.5, 0.5))      # second one on the met1 island
    with pytest.raises(shield.ShieldError, match="unconnected"):
        check(write_gds(tmp_path / "pixel.gds", labels=labels))


def test_pin_label_on_met1_finds_the_same_net(tmp_path):
    labels = (("sn", (68, 16), 2.3, 1.3),)
    report = check(write_gds(tmp_path / "pixel.gds", labels=labels))
    assert report["pass"] and report["layers"][0] == "li"


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "pixel.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage, not a stream file" * 4)
    with pytest.raises(shield.ShieldError, match="unreadable"):
        check(path)


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "pixel.gds")
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(shield.ShieldError):
        check(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(shield.ShieldError, match="not found"):
        check(tmp_path / "pixel.gds")


def test_wrong_cell_and_unknown_kit_fail(tmp_path):
    path = write_gds(tmp_path / "pixel.gds")
    with pytest.raises(shield.ShieldError, match="not in"):
        check(path, cell="nocell")
    with pytest.raises(shield.ShieldError, match="nokit"):
        check(path, kit="nokit")


KIT_MARGIN = load_kit("sky130A")["layout"]["shield"]["margin_um"]


def grown(box, by):
    return tuple(round(v + d, 4) for v, d in zip(box, (-by, -by, by, by)))


def test_margin_one_grid_step_short_on_each_side_fails(tmp_path):
    margin = 0.5
    box = grown(SHIELD_BOX, margin)
    assert check(write_gds(tmp_path / "ok.gds", shield_box=box), margin)["pass"]
    for edge, delta in [(0, +0.001), (1, +0.001), (2, -0.001), (3, -0.001)]:
        short = list(box)
        short[edge] = round(short[edge] + delta, 4)
        report = check(write_gds(tmp_path / f"s{edge}.gds", shield_box=tuple(short)), margin)
        assert not report["pass"], edge
    # the flush shield meets margin 0 but not 0.5; the margin grows the shapes, not the shield
    assert not check(write_gds(tmp_path / "flush.gds"), margin)["pass"]
    assert not check(write_gds(tmp_path / "big.gds", shield_box=box), margin + 0.001)["pass"]


def test_margin_default_comes_from_kit_file(tmp_path):
    assert KIT_MARGIN > 0
    path = write_gds(tmp_path / "a.gds", shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    report = shield.check("sky130A", "pixel", path)
    assert report["pass"] and report["margin_um"] == KIT_MARGIN
    path = write_gds(tmp_path / "b.gds", shield_box=grown(SHIELD_BOX, KIT_MARGIN - 0.001))
    assert not shield.check("sky130A", "pixel", path)["pass"]


def test_kit_file_naming_another_shield_layer_fails():
    layers, margin = shield.shield_spec("sky130A", {"layout": {"shield": {"gds": [70, 20]}}})
    assert layers["shield"] == (70, 20) and margin == 0.0
    with pytest.raises(shield.ShieldError, match="does not name"):
        shield.shield_spec("sky130A", {"layout": {"shield": {"gds": [71, 20]}}})
    with pytest.raises(shield.ShieldError, match="margin_um"):
        shield.shield_spec("sky130A", {"layout": {"shield": {"gds": [70, 20], "margin_um": -1}}})


def test_cli_writes_report_and_exit_code(tmp_path):
    lay, out = tmp_path / "layout", tmp_path / "signoff"
    lay.mkdir()
    write_gds(lay / "pixel.gds", shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    assert shield.main(["sky130A", "pixel", "--layout", str(lay), "--out", str(out)]) == 0
    report = json.loads((out / "pixel-shield.json").read_text())
    assert report["pass"] is True and report["check"] == "shield" and report["net"] == "sn"
    for key in ("kit", "cell", "shapes", "uncovered", "summary", "command", "commit"):
        assert key in report
    write_gds(lay / "pixel.gds", moved("met2_sn", 3, +0.001),
              shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    assert shield.main(["sky130A", "pixel", "--layout", str(lay), "--out", str(out)]) == 1
    assert json.loads((out / "pixel-shield.json").read_text())["pass"] is False
    (lay / "pixel.gds").unlink()
    assert shield.main(["sky130A", "pixel", "--layout", str(lay), "--out", str(out)]) == 2
    report = json.loads((out / "pixel-shield.json").read_text())
    assert report["pass"] is False and "not found" in report["summary"]


# --- a GDS written by Magic (its label layers), from the RC test cell ----------------------

def magic_gds(tmp_path):
    """rcdemo.mag with an `sn` label on its s net (met1), written to GDS by Magic."""
    shutil.copy(CASES / "signoff_rc" / "rcdemo.mag", tmp_path / "rcdemo.mag")
    (tmp_path / "gds.tcl").write_text(
        "load rcdemo\nbox 7.2um 1.5um 7.2um 1.5um\nlabel sn c metal1\n"
        "gds write rcdemo.gds\nquit -noprompt\n")
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(load_kit("sky130A"))), "gds.tcl"],
        cwd=tmp_path, log=tmp_path / "gds.log", timeout=120)
    return tmp_path / "rcdemo.gds"


def add_shield(src, dst, box):
    layout = db.Layout()
    layout.read(str(src))
    layout.cell("rcdemo").shapes(layout.layer(*SHIELD)).insert(db.DBox(*box))
    layout.write(str(dst))
    return dst


def test_magic_written_gds_traces_net_and_judges_cover(tmp_path):
    gds = magic_gds(tmp_path)
    # The s net: the nfet's right diffusion (from x = 1.75), li, met1 and the 5 um diode (5..10).
    report = check_rcdemo(add_shield(gds, tmp_path / "a.gds", (1.75, 0, 10, 5)))
    assert report["pass"], report["summary"]
    assert report["net_bbox_um"] == [1.75, 0.0, 10.0, 5.0]
    assert {"sd", "licon", "li", "mcon", "met1"} <= set(report["layers"])
    short = check_rcdemo(add_shield(gds, tmp_path / "b.gds", (1.75, 0, 9.999, 5)))
    assert not short["pass"] and short["uncovered"][0]["box"] == [9.999, 0.0, 10.0, 5.0]
