"""Light-shield gate: small sky130A GDS files written here with klayout.db, a GDS written by Magic,
and the pixel itself built in copies of the repository with the planted cases of
tests/cases/signoff_shield/.

The test cell holds two transistors: SH (its right diffusion is the storage node `sn`) and SF
(its poly gate is `sn`), joined by licon / li / mcon / met1 / via / met2, and a via2 up to a met3
plate, the bottom plate of a MIM capacitor whose top plate (capm) joins the shield through two
via3 cuts over it. The shield (met4) is drawn flush with the bounding box of the sn shapes, so
one grid step (1 nm) out on any side is past the limit; a via3 outside capm onto a met3 pad, a
via2, a met2 strap and a via tie it to the vss rail (met1, labelled vss).
A 5 um x 5 um photodiode (diffusion inside the diode marker, net pd) sits on the left; its li
wire covers 0.125 um^2 of it (0.5 %).
"""
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from fault_harness import apply_patch, copy_repo
from flow import provenance
from flow.tools import run
from kits.load import load_kit
from signoff import shield
from signoff.gds_layers import LAYERS
from signoff.magic_run import magicrc

L = LAYERS["sky130A"]["drawing"]
LI_TEXT = (67, 5)
M1_TEXT = (68, 5)
M4_TEXT = (71, 5)
SHIELD = LAYERS["sky130A"]["shield"]
MARKER = LAYERS["sky130A"]["diode_marker"]
KIT = load_kit("sky130A")
BOUND = KIT["layout"]["photodiode"]["max_covered_fraction"]
KIT_MARGIN = KIT["layout"]["shield"]["margin_um"]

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
    "via2_sn": ("via2", 2.6, 1.2, 2.8, 1.4),
    "met3_sn": ("met3", 1.3, 1.1, 3.4, 4.2),       # the MIM's bottom plate
    # the MIM's top plate (vss through the shield), two via3 cuts up to the shield
    "capm": ("capm", 1.6, 1.9, 3.1, 3.9),
    "via3_capm_a": ("via3", 1.9, 2.4, 2.1, 2.6),
    "via3_capm_b": ("via3", 2.5, 3.1, 2.7, 3.3),
    "licon_pd": ("licon", 0.4, 0.35, 0.57, 0.52),  # pd side of SH: outside the shield
    "li_pd": ("li", 0.3, 0.25, 0.7, 0.9),
    "met1_island": ("met1", 5.0, 0.0, 6.0, 1.0),   # not connected to sn: outside is fine
    # vss rail and the shield's tie: via3 from the shield onto a met3 pad (clear of the plate),
    # via2, met2 strap down, via onto the rail
    "rail_vss": ("met1", -8.5, -2.0, 7.0, -1.5),
    "via3_tie": ("via3", 3.0, 0.1, 3.2, 0.3),
    "met3_tie": ("met3", 2.95, 0.05, 3.25, 0.35),
    "via2_tie": ("via2", 3.0, 0.1, 3.2, 0.3),
    "met2_tie": ("met2", 2.95, -1.95, 3.25, 0.35),
    "via_tie": ("via", 3.025, -1.85, 3.175, -1.7),
    # photodiode (net pd): 25 um^2 inside the diode marker, its contact and li wire to li_pd
    "diff_pd": ("diff", -8.0, 0.0, -3.0, 5.0),
    "licon_diode": ("licon", -3.4, 0.34, -3.23, 0.51),
    "li_diode": ("li", -3.5, 0.3, 0.4, 0.55),      # over the diode: 0.5 x 0.25 = 0.125 um^2
}
DIODE = (-8.0, 0.0, -3.0, 5.0)
LI_OVER_DIODE_UM2 = 0.5 * 0.25
SHIELD_BOX = (1.25, 0.0, 3.5, 4.3)                  # flush with the sn shapes' bounding box
SN_LABEL = ("sn", LI_TEXT, 2.3, 1.9)
PD_LABEL = ("pd", LI_TEXT, -1.5, 0.4)
VSS_LABEL = ("vss", M1_TEXT, 0.0, -1.75)
LABELS = (SN_LABEL, PD_LABEL, VSS_LABEL)


def write_gds(path, shapes=None, shield_box=SHIELD_BOX, labels=LABELS, marker=DIODE,
              extra_shield=()):
    """Write a two-level test GDS (shapes in cell `devs`; labels, shield, marker in `pixel`)."""
    shapes = dict(BASE if shapes is None else shapes)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    devs = layout.create_cell("devs")
    for layer, x1, y1, x2, y2 in shapes.values():
        devs.shapes(layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(devs.cell_index(), db.DTrans()))
    for box in ((shield_box,) if shield_box else ()) + tuple(extra_shield):
        top.shapes(layout.layer(*SHIELD)).insert(db.DBox(*box))
    if marker:
        top.shapes(layout.layer(*MARKER)).insert(db.DBox(*marker))
    for text, ld, x, y in labels:
        top.shapes(layout.layer(*ld)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def check(path, margin=0.0, cell="pixel", kit="sky130A"):
    """The gate with an overhang margin (0: the shield must reach the shapes' edges)."""
    return shield.check(kit, cell, path, margin_um=margin)


def moved(name, index, delta):
    shapes = dict(BASE)
    rect = list(shapes[name])
    rect[index] = round(rect[index] + delta, 4)
    shapes[name] = tuple(rect)
    return shapes


def without(*names):
    return {k: v for k, v in BASE.items() if k not in names}


def with_shapes(**more):
    return {**BASE, **more}


# --- term 1: the storage node under the shield -------------------------------------------

def test_fully_covered_passes(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds"))
    assert report["pass"], report["summary"]
    assert report["uncovered"] == [] and report["reaches_shield_level"] == []
    assert report["net_bbox_um"] == list(SHIELD_BOX)
    # sd, poly, li, met1 to met3 and the cuts: the pd side, the SH gate, the island, the tie and
    # the MIM's top plate (capm, over the sn plate) are not sn.
    assert report["layers"] == ["li", "licon", "mcon", "met1", "met2", "met3", "poly", "sd",
                                "via", "via2"]
    assert report["shapes"] >= 11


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
    assert report["shield_net"]["pass"] and report["photodiode"]["pass"]


@pytest.mark.parametrize("edge,delta", [(0, +0.001), (1, +0.001), (2, -0.001), (3, -0.001)])
def test_shield_one_grid_step_short_fails(tmp_path, edge, delta):
    box = list(SHIELD_BOX)
    box[edge] = round(box[edge] + delta, 4)
    report = check(write_gds(tmp_path / "pixel.gds", shield_box=tuple(box)))
    assert not report["pass"]
    assert "not under the shield" in report["summary"]


def test_shapes_of_other_nets_outside_the_shield_pass(tmp_path):
    shapes = moved("met1_island", 1, -2.0)             # met1 from under the shield to outside,
    assert shapes["met1_island"][1] == 3.0              # beside met1_sn but not touching it
    report = check(write_gds(tmp_path / "pixel.gds", shapes))
    assert report["pass"], report["summary"]


def test_island_joined_to_sn_by_a_via_fails(tmp_path):
    shapes = with_shapes(met2_bridge_sn=("met2", 3.4, 0.5, 5.5, 0.6),   # sn out to the island
                         met2_drop=("met2", 3.4, 0.5, 3.5, 1.6),
                         via_island=("via", 5.2, 0.45, 5.35, 0.6))
    report = check(write_gds(tmp_path / "pixel.gds", shapes))
    assert not report["pass"]
    assert {u["layer"] for u in report["uncovered"]} == {"met1", "met2", "via"}


def test_shield_removed_fails_with_every_sn_shape_uncovered(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds", shield_box=None))
    assert not report["pass"]
    assert len(report["uncovered"]) >= len({k for k in BASE if k.endswith("_sn")})
    assert "not under the shield" in report["summary"]
    assert report["shield_net"]["summary"] == "shield: no shapes on met4"


def test_sn_joined_to_the_shield_fails_both_terms(tmp_path):
    """The sn trace stops below the shield: a via3 from sn's met3 plate (outside capm) up into
    the shield puts sn and vss on one net."""
    report = check(write_gds(tmp_path / "pixel.gds",
                             with_shapes(via3_sn=("via3", 1.35, 1.15, 1.55, 1.35))))
    assert not report["pass"]
    assert report["reaches_shield_level"] == ["met4"]
    assert "it reaches met4" in report["summary"]
    assert report["shield_net"]["nets"] == [{"labels": ["sn", "vss"], "shapes": 1}]
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, carries sn"


def test_via3_over_capm_joins_the_top_plate_to_the_shield_not_the_bottom_plate(tmp_path):
    """The cuts over capm join capm to met4 only: sn (the met3 under them) stays apart from the
    shield, and the top plate is on the shield's net."""
    path = write_gds(tmp_path / "pixel.gds")
    spec = shield.shield_spec("sky130A")
    traced = shield.Traced(*shield.read_top(path, "pixel"), spec["layers"])
    sn, vss = traced.net_named("sn"), traced.net_named("vss")
    assert traced.labels(sn) == ["sn"] and traced.labels(vss) == ["vss"]
    assert "capm" not in traced.shapes(sn, ["capm"])
    assert traced.shapes(vss, ["capm"])["capm"].area() > 0


def test_via3_over_capm_traced_as_joining_met3_would_short_sn_to_the_shield(tmp_path):
    """Why the table keeps the cuts over capm off met3: traced as a plain met3-met4 via, they
    put the bottom plate (sn) on the shield's net."""
    import copy
    layers = copy.deepcopy(shield.shield_spec("sky130A")["layers"])
    layers["cuts"]["via3_capm"] = ("capm", "met3", "met4")
    traced = shield.Traced(*shield.read_top(write_gds(tmp_path / "pixel.gds"), "pixel"), layers)
    assert traced.labels(traced.net_named("sn")) == ["sn", "vss"]


def test_via3_over_capm_removed_leaves_the_top_plate_off_the_shield(tmp_path):
    path = write_gds(tmp_path / "pixel.gds", without("via3_capm_a", "via3_capm_b"))
    traced = shield.Traced(*shield.read_top(path, "pixel"), shield.shield_spec("sky130A")["layers"])
    assert "capm" not in traced.shapes(traced.net_named("vss"), ["capm"])
    assert check(path)["pass"]          # the shield itself is still there and tied


# --- term 2: the shield one net, tied to vss ---------------------------------------------

def test_design_shield_is_one_net_tied_to_vss(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds"))
    net = report["shield_net"]
    assert net["pass"] and net["summary"] == "shield: 1 net, tied to vss"
    assert net["shapes"] == 1 and net["nets"] == [{"labels": ["vss"], "shapes": 1}]
    assert "shield: 1 net, tied to vss" in report["summary"]


def test_tie_via_deleted_fails_not_tied(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds", without("via2_tie")))
    assert not report["pass"]
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, not tied to vss"
    assert report["shield_net"]["nets"] == [{"labels": [], "shapes": 1}]
    assert report["uncovered"] == [] and report["photodiode"]["pass"]


def test_tie_via3_outside_capm_deleted_fails_not_tied(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds", without("via3_tie")))
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, not tied to vss"


def test_tie_via_on_the_rail_deleted_fails_not_tied(tmp_path):
    report = check(write_gds(tmp_path / "pixel.gds", without("via_tie")))
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, not tied to vss"


@pytest.mark.parametrize("island", [(5.0, 0.0, 6.0, 1.0), (-2.5, 3.0, -2.1, 4.0)],
                         ids=["right", "left"])
def test_second_met4_shape_not_joined_fails(tmp_path, island):
    """One of two shield shapes floats while the other is tied: on either side of the shield."""
    report = check(write_gds(tmp_path / "pixel.gds", extra_shield=(island,)))
    net = report["shield_net"]
    assert not report["pass"] and not net["pass"]
    assert net["summary"] == ("shield: 2 nets in 2 shapes, not one net: 1 tied to vss, "
                              "1 not tied to vss")
    assert net["nets"] == [{"labels": ["vss"], "shapes": 1}, {"labels": [], "shapes": 1}]
    assert report["uncovered"] == [] and report["photodiode"]["pass"]


def test_second_met4_shape_with_its_own_tie_to_vss_is_one_net(tmp_path):
    shapes = with_shapes(via3_tie2=("via3", 5.4, 0.4, 5.6, 0.6),
                         met3_tie2=("met3", 5.35, 0.35, 5.65, 0.65),
                         via2_tie2=("via2", 5.4, 0.4, 5.6, 0.6),
                         met2_tie2=("met2", 5.35, -1.95, 5.65, 0.65),
                         via_tie2=("via", 5.425, -1.85, 5.575, -1.7))
    report = check(write_gds(tmp_path / "pixel.gds", shapes, extra_shield=((5.0, 0.0, 6.0, 1.0),)))
    assert report["pass"], report["summary"]
    assert report["shield_net"]["shapes"] == 2
    assert report["shield_net"]["nets"] == [{"labels": ["vss"], "shapes": 2}]


def test_shield_tied_to_another_net_fails(tmp_path):
    """A vdd label on the shield with its vss tie gone: tied to vdd, not vss."""
    labels = LABELS + (("vdd", M4_TEXT, 3.0, 3.0),)
    report = check(write_gds(tmp_path / "pixel.gds", without("via2_tie"), labels=labels))
    assert report["shield_net"]["summary"] == ("shield: 1 net in 1 shape, not tied to vss; "
                                               "carries vdd")


def test_shield_carrying_vss_and_another_label_fails(tmp_path):
    labels = LABELS + (("vdd", M4_TEXT, 3.0, 3.0),)
    report = check(write_gds(tmp_path / "pixel.gds", labels=labels))
    assert not report["pass"]
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, carries vdd"


def test_gds_without_vss_label_cannot_run(tmp_path):
    path = write_gds(tmp_path / "pixel.gds", labels=(SN_LABEL, PD_LABEL))
    with pytest.raises(shield.ShieldError, match="no 'vss' label"):
        check(path)


# --- term 3: the photodiode open to light ------------------------------------------------

def plate(layer, height):
    """A 0.5 um wide plate over the photodiode, clear of its li wire."""
    return {"plate": (layer, -7.0, 3.0, -6.5, round(3.0 + height, 4))}


# The plate that brings the covered area to the bound: bound * 25 um^2 less the li wire's part.
AT_BOUND_H = round((BOUND * 25.0 - LI_OVER_DIODE_UM2) / 0.5, 3)


def test_design_photodiode_figures(tmp_path):
    pd = check(write_gds(tmp_path / "pixel.gds"))["photodiode"]
    assert pd["pass"] and pd["area_um2"] == 25.0
    assert pd["covered_um2"] == pytest.approx(LI_OVER_DIODE_UM2)
    assert pd["covered_fraction"] == pytest.approx(LI_OVER_DIODE_UM2 / 25.0)
    assert pd["covered_by_layer_um2"] == {"li": pytest.approx(LI_OVER_DIODE_UM2)}
    assert pd["max_covered_fraction"] == BOUND


@pytest.mark.parametrize("layer", LAYERS["sky130A"]["opaque"])
@pytest.mark.parametrize("delta,ok", [(-0.001, True), (+0.001, False)], ids=["under", "past"])
def test_plate_on_one_layer_just_under_and_just_past_the_bound(tmp_path, layer, delta, ok):
    assert 0 < AT_BOUND_H < 4
    report = check(write_gds(tmp_path / "pixel.gds", with_shapes(**plate(layer, AT_BOUND_H + delta))))
    pd = report["photodiode"]
    assert pd["pass"] is ok, pd["summary"]
    assert pd["covered_um2"] == pytest.approx(LI_OVER_DIODE_UM2 + 0.5 * (AT_BOUND_H + delta))
    assert layer in pd["covered_by_layer_um2"]
    assert ("above the bound" in pd["summary"]) is not ok
    assert report["uncovered"] == []
    # a met4 plate is also a second, floating shield shape
    assert report["shield_net"]["pass"] is (layer != "met4")
    assert report["pass"] is (ok and layer != "met4")


def test_plates_stacked_on_two_layers_count_once(tmp_path):
    shapes = {**BASE, "plate1": plate("met1", AT_BOUND_H - 0.001)["plate"],
              "plate2": plate("met2", AT_BOUND_H - 0.001)["plate"]}
    pd = check(write_gds(tmp_path / "pixel.gds", shapes))["photodiode"]
    assert pd["pass"], pd["summary"]
    assert set(pd["covered_by_layer_um2"]) == {"li", "met1", "met2"}


def test_metal_outside_the_marker_does_not_count(tmp_path):
    shapes = with_shapes(far=("met1", -12.0, 0.0, -8.0, 5.0))   # beside the diode, touching it
    pd = check(write_gds(tmp_path / "pixel.gds", shapes))["photodiode"]
    assert pd["covered_um2"] == pytest.approx(LI_OVER_DIODE_UM2)


def test_no_diode_marker_cannot_run(tmp_path):
    with pytest.raises(shield.ShieldError, match="no photodiode"):
        check(write_gds(tmp_path / "pixel.gds", marker=None))


def test_marker_over_another_net_only_cannot_run(tmp_path):
    with pytest.raises(shield.ShieldError, match="no diffusion of net 'pd'"):
        check(write_gds(tmp_path / "pixel.gds", marker=(-2.0, 3.0, 0.0, 4.0)))   # over diff_sf


def test_no_pd_label_cannot_run(tmp_path):
    with pytest.raises(shield.ShieldError, match="no 'pd' label"):
        check(write_gds(tmp_path / "pixel.gds", labels=(SN_LABEL, VSS_LABEL)))


# --- labels, input and the kit file ------------------------------------------------------

def test_label_missing_fails(tmp_path):
    with pytest.raises(shield.ShieldError, match="no 'sn' label"):
        check(write_gds(tmp_path / "pixel.gds", labels=(PD_LABEL, VSS_LABEL)))


def test_label_on_no_shape_fails(tmp_path):
    labels = (("sn", LI_TEXT, 9.0, 9.0), PD_LABEL, VSS_LABEL)
    with pytest.raises(shield.ShieldError, match="on no traced shape"):
        check(write_gds(tmp_path / "pixel.gds", labels=labels))


def test_labels_on_two_unconnected_nets_fail(tmp_path):
    labels = LABELS + (("sn", M1_TEXT, 5.5, 0.5),)      # second one on the met1 island
    with pytest.raises(shield.ShieldError, match="unconnected"):
        check(write_gds(tmp_path / "pixel.gds", labels=labels))


def test_pin_label_on_met1_finds_the_same_net(tmp_path):
    labels = (("sn", (68, 16), 2.3, 1.3), PD_LABEL, VSS_LABEL)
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


def kit_with(shield_part=None, photodiode=None):
    lay = {"shield": {"gds": [71, 20], "margin_um": 0.5, "tie_net": "vss", **(shield_part or {})},
           "photodiode": {"net": "pd", "max_covered_fraction": 0.01, **(photodiode or {})}}
    return {"layout": {k: {kk: vv for kk, vv in v.items() if vv is not None}
                       for k, v in lay.items()}}


def test_kit_file_sections_are_read():
    spec = shield.shield_spec("sky130A", kit_with())
    assert spec["layers"]["shield"] == (71, 20) and spec["margin"] == 0.5
    assert spec["tie"] == "vss" and spec["pd_net"] == "pd" and spec["pd_bound"] == 0.01


@pytest.mark.parametrize("shield_part,photodiode,match", [
    ({"gds": [70, 20]}, None, "does not name"),
    ({"margin_um": -1}, None, "margin_um"),
    ({"margin_um": None}, None, "margin_um"),
    ({"tie_net": None}, None, "tie_net"),
    ({"tie_net": " "}, None, "tie_net"),
    (None, {"net": None}, "names no net"),
    (None, {"max_covered_fraction": None}, "max_covered_fraction"),
    (None, {"max_covered_fraction": 1.0}, "max_covered_fraction"),
    (None, {"max_covered_fraction": -0.001}, "max_covered_fraction"),
    (None, {"max_covered_fraction": "1 %"}, "max_covered_fraction"),
])
def test_kit_file_section_missing_or_wrong_fails(shield_part, photodiode, match):
    with pytest.raises(shield.ShieldError, match=match):
        shield.shield_spec("sky130A", kit_with(shield_part, photodiode))


def test_kit_file_without_photodiode_section_fails():
    kit = kit_with()
    del kit["layout"]["photodiode"]
    with pytest.raises(shield.ShieldError, match="layout.photodiode"):
        shield.shield_spec("sky130A", kit)


# --- the command line and its report -----------------------------------------------------

def cli(lay, out):
    return shield.main(["sky130A", "pixel", "--layout", str(lay), "--out", str(out)])


def test_cli_writes_report_and_exit_code(tmp_path):
    lay, out = tmp_path / "layout", tmp_path / "signoff"
    lay.mkdir()
    write_gds(lay / "pixel.gds", shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    assert cli(lay, out) == 0
    report = json.loads((out / "pixel-shield.json").read_text())
    assert report["pass"] is True and report["check"] == "shield" and report["net"] == "sn"
    for key in ("kit", "cell", "shapes", "uncovered", "summary", "shield_net", "photodiode"):
        assert key in report
    assert report["command"].startswith("python") and report["commit"]
    assert report["kit_version"] == provenance.kit_version(KIT)
    write_gds(lay / "pixel.gds", moved("met2_sn", 3, +0.001),
              shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    assert cli(lay, out) == 1
    assert json.loads((out / "pixel-shield.json").read_text())["pass"] is False
    write_gds(lay / "pixel.gds", without("via2_tie"), shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    assert cli(lay, out) == 1
    assert "not tied to vss" in json.loads((out / "pixel-shield.json").read_text())["summary"]


@pytest.mark.parametrize("case,words", [
    ("missing", "not found"),
    ("garbled", "unreadable"),
    ("no_vss_label", "no 'vss' label"),
])
def test_cli_input_cases_could_not_run(tmp_path, case, words):
    lay, out = tmp_path / "layout", tmp_path / "signoff"
    lay.mkdir()
    if case == "garbled":
        (lay / "pixel.gds").write_bytes(b"\x00\x06\x00\x02garbage, not a stream file" * 4)
    elif case == "no_vss_label":
        write_gds(lay / "pixel.gds", labels=(SN_LABEL, PD_LABEL))
    assert cli(lay, out) == 2
    report = json.loads((out / "pixel-shield.json").read_text())
    assert report["pass"] is False and words in report["error"]
    assert report["summary"].startswith("shield check could not run")
    assert report["kit_version"] == provenance.kit_version(KIT)


def test_cli_unreadable_kit_version_could_not_run(tmp_path, monkeypatch):
    lay, out = tmp_path / "layout", tmp_path / "signoff"
    lay.mkdir()
    write_gds(lay / "pixel.gds", shield_box=grown(SHIELD_BOX, KIT_MARGIN))

    def no_version(kit):
        raise provenance.VersionError("kit version file unreadable: (test)")
    monkeypatch.setattr(provenance, "kit_version", no_version)
    assert cli(lay, out) == 2
    report = json.loads((out / "pixel-shield.json").read_text())
    assert report["pass"] is False and "kit version" in report["error"]


HIDE_KLAYOUT = """
import sys
class NoKlayout:
    def find_spec(self, name, path=None, target=None):
        if name == "klayout" or name.startswith("klayout."):
            raise ImportError("klayout hidden by the test")
sys.meta_path.insert(0, NoKlayout())
for name in [m for m in sys.modules if m == "klayout" or m.startswith("klayout.")]:
    del sys.modules[name]
from signoff import shield
sys.exit(shield.main(sys.argv[1:]))
"""


def test_klayout_missing_could_not_run(tmp_path):
    lay, out = tmp_path / "layout", tmp_path / "signoff"
    lay.mkdir()
    write_gds(lay / "pixel.gds", shield_box=grown(SHIELD_BOX, KIT_MARGIN))
    proc = subprocess.run([sys.executable, "-c", HIDE_KLAYOUT, "sky130A", "pixel",
                           "--layout", str(lay), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "could not run: klayout.db is not importable" in proc.stdout
    report = json.loads((out / "pixel-shield.json").read_text())
    assert report["pass"] is False and "klayout.db is not importable" in report["error"]


# --- a GDS written by Magic (its label layers), from the RC test cell ----------------------

def magic_gds(tmp_path):
    """rcdemo.mag with an `sn` label on its s net (met1), written to GDS by Magic."""
    shutil.copy(CASES / "signoff_rc" / "rcdemo.mag", tmp_path / "rcdemo.mag")
    (tmp_path / "gds.tcl").write_text(
        "load rcdemo\nbox 7.2um 1.5um 7.2um 1.5um\nlabel sn c metal1\n"
        "gds write rcdemo.gds\nquit -noprompt\n")
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(KIT)), "gds.tcl"],
        cwd=tmp_path, log=tmp_path / "gds.log", timeout=120)
    return tmp_path / "rcdemo.gds"


def add_shield(src, dst, box):
    layout = db.Layout()
    layout.read(str(src))
    layout.cell("rcdemo").shapes(layout.layer(*SHIELD)).insert(db.DBox(*box))
    layout.write(str(dst))
    return dst


def traced_rcdemo(path):
    spec = shield.shield_spec("sky130A")
    layout, top = shield.read_top(path, "rcdemo")
    return shield.Traced(layout, top, spec["layers"])


def sn_term(path):
    traced = traced_rcdemo(path)
    return shield.storage_node_term(traced, traced.regions["met4"].merged(), 0.0)


@pytest.fixture(scope="module")
def rcdemo_gds(tmp_path_factory):
    return magic_gds(tmp_path_factory.mktemp("rcdemo"))


def test_magic_written_gds_traces_net_and_judges_cover(tmp_path, rcdemo_gds):
    # The s net: the nfet's right diffusion (from x = 1.75), li, met1 and the 5 um diode (5..10).
    term = sn_term(add_shield(rcdemo_gds, tmp_path / "a.gds", (1.75, 0, 10, 5)))
    assert term["pass"], term["summary"]
    assert term["net_bbox_um"] == [1.75, 0.0, 10.0, 5.0]
    assert {"sd", "licon", "li", "mcon", "met1"} <= set(term["layers"])
    short = sn_term(add_shield(rcdemo_gds, tmp_path / "b.gds", (1.75, 0, 9.999, 5)))
    assert not short["pass"] and short["uncovered"][0]["box"] == [9.999, 0.0, 10.0, 5.0]


def test_magic_written_gds_marks_the_diode_and_its_cover(rcdemo_gds):
    """Magic writes the diode's diffusion (65/20) under its marker (81/23). In rcdemo.mag the
    diode (x 5..10 um, y 0..5 um) lies under met1 at x 6.9..7.5, y 0.25..2.4 and x 5..6.9,
    y 0.25..0.65, and under li at x 6.9..7.4, y 1.9..2.4 (inside that met1): a hand formula
    gives 0.6 * 2.15 + 1.9 * 0.4 = 2.05 um^2 covered, li 0.25 um^2."""
    term = shield.photodiode_term(traced_rcdemo(rcdemo_gds), "sn", BOUND)
    assert term["area_um2"] == pytest.approx(25.0)
    assert term["covered_um2"] == pytest.approx(2.05)
    assert term["covered_by_layer_um2"] == {"li": pytest.approx(0.25), "met1": pytest.approx(2.05)}
    assert not term["pass"]


# --- the pixel, built in copies of the repository, with the planted cases ------------------

PLANTED = CASES / "signoff_shield"


def make_shield(tmp_path_factory, patch=None):
    """Build the pixel in a copy (with the patch) and run its shield check: (exit, report)."""
    copy = copy_repo(tmp_path_factory.mktemp(patch.split(".")[0] if patch else "design"))
    if patch:
        apply_patch(copy, str(PLANTED / patch))
    proc = subprocess.run(["make", "-C", str(copy), "KIT=sky130A", "shield"],
                          capture_output=True, text=True)
    path = copy / "build" / "sky130A" / "signoff" / "pixel-shield.json"
    assert path.is_file(), proc.stdout[-2000:] + proc.stderr[-2000:]
    report = json.loads(path.read_text())
    print(f"{patch or 'design'}: make exit {proc.returncode}: {report['summary']}")
    return proc.returncode, report


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    return make_shield(tmp_path_factory)


def test_patches_say_they_are_deliberate_test_bugs():
    patches = sorted(PLANTED.glob("*.patch"))
    assert len(patches) == 3
    for patch in patches:
        assert patch.read_text().splitlines()[0].startswith("Deliberate test bug:"), patch.name


def test_design_passes_with_its_figures(design):
    code, report = design
    assert code == 0 and report["pass"], report["summary"]
    assert "error" not in report
    assert report["shield_net"]["summary"] == "shield: 1 net, tied to vss"
    assert report["shield_net"]["nets"] == [{"labels": ["vss"], "shapes": 1}]
    assert report["shield_layer"] == [71, 20]
    # sn reaches the MIM's bottom plate (met3) and stays below the shield
    assert "met3" in report["layers"] and report["reaches_shield_level"] == []
    pd = report["photodiode"]
    assert pd["area_um2"] == pytest.approx(25.0)
    assert 0 < pd["covered_fraction"] < BOUND / 2      # the li pad of the diode's contact
    assert report["kit_version"] == provenance.kit_version(KIT)


def test_planted_shield_not_tied_fails_not_tied_to_vss(tmp_path_factory):
    code, report = make_shield(tmp_path_factory, "shield_not_tied.patch")
    assert code != 0 and report["pass"] is False and "error" not in report
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, not tied to vss"
    assert report["uncovered"] == [] and report["photodiode"]["pass"]


def test_planted_second_met4_plate_fails_not_one_net(tmp_path_factory):
    code, report = make_shield(tmp_path_factory, "second_met4_plate.patch")
    assert code != 0 and report["pass"] is False and "error" not in report
    assert report["shield_net"]["summary"] == ("shield: 2 nets in 2 shapes, not one net: "
                                               "1 tied to vss, 1 not tied to vss")
    assert report["uncovered"] == [] and report["photodiode"]["pass"]


def test_planted_met1_plate_over_photodiode_fails_the_open_fraction(tmp_path_factory, design):
    code, report = make_shield(tmp_path_factory, "met1_plate_over_photodiode.patch")
    assert code != 0 and report["pass"] is False and "error" not in report
    pd = report["photodiode"]
    assert not pd["pass"] and "above the bound" in pd["summary"]
    # the plate adds its 2 um x 2 um to what the design already has under li
    assert pd["covered_um2"] == pytest.approx(design[1]["photodiode"]["covered_um2"] + 4.0)
    assert pd["covered_by_layer_um2"]["met1"] == pytest.approx(4.0)
    assert report["uncovered"] == [] and report["shield_net"]["pass"]
