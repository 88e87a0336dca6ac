"""Light-shield gate on ihp-sg13g2: the layer table read from the kit's own files, and the three
terms on small GDS files written with klayout.db on the kit's layers
(tests/cases/signoff_shield_ihp/shield_cell.py: a Metal5 plate labelled sn under a MIM whose top
plate joins the TopMetal1 shield through Vmim, the shield tied by a via stack to a Metal1 rail
labelled vss, a 5 um x 5 um photodiode labelled pd; pcell_cell.py: the kit's own cmim and
dantenna PCells).
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from flow import provenance
from kits.load import load_kit
from signoff import shield
from signoff.gds_layers import LAYERS, LayerError, kit_layers, read_layer_properties, resolve

sys.path.insert(0, str(CASES / "signoff_shield_ihp"))
import shield_cell as cell  # noqa: E402

KIT_NAME = "ihp-sg13g2"
KIT = load_kit(KIT_NAME)
TABLE = LAYERS[KIT_NAME]
BOUND = KIT["layout"]["photodiode"]["max_covered_fraction"]
MARGIN = KIT["layout"]["shield"]["margin_um"]
TECH = Path(os.environ["PDK_ROOT"]) / KIT["pdk_dir"] / "libs.tech" / "klayout" / "tech"
LVS_DECK = TECH / "lvs" / "rule_decks"
GRID = cell.GRID
SHIELD = cell.grown(cell.SN_BOX, MARGIN)


def write(tmp_path, name="pixel.gds", **kw):
    return cell.write_gds(tmp_path / name, margin=MARGIN, **kw)


def check(path, margin=None):
    return shield.check(KIT_NAME, "pixel", path, margin_um=margin)


def moved(name, index, delta):
    shapes = dict(cell.BASE)
    rect = list(shapes[name])
    rect[index] = round(rect[index] + delta, 4)
    shapes[name] = tuple(rect)
    return shapes


def without(*names):
    return {k: v for k, v in cell.BASE.items() if k not in names}


def with_shapes(**more):
    return {**cell.BASE, **more}


def cli(lay, out):
    return shield.main([KIT_NAME, "pixel", "--layout", str(lay), "--out", str(out)])


def cli_report(tmp_path, code, **kw):
    """Write the cell (unless gds=False) into a layout folder, run the command line, check its
    exit code and return its JSON report."""
    lay, out = tmp_path / "layout", tmp_path / "signoff"
    lay.mkdir(exist_ok=True)
    if kw.pop("gds", True):
        cell.write_gds(lay / "pixel.gds", margin=MARGIN, **kw)
    assert cli(lay, out) == code
    return json.loads((out / "pixel-shield.json").read_text())


# --- the layer table, read from the kit's files ---------------------------------------------

def _names(table):
    """Every layer name the raw table gives (drawing, texts, shield, marker)."""
    return (list(table["drawing"].values()) + list(table["texts"])
            + [table["shield"], table["diode_marker"]])


def _deck_numbers(path):
    """{variable: (layer, datatype)} of `var = get_polygons(L, D)` / `labels(L, D)` lines."""
    found = re.findall(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)",
                       path.read_text(), re.MULTILINE)
    return {var: (int(l), int(d)) for var, l, d in found}


def _deck_var(name):
    """The decks' variable of a layer name: Metal1.drawing -> metal1_drw, Metal1.text ->
    metal1_text, Recog.diode -> recog_diode."""
    layer, purpose = name.split(".")
    return f"{layer.lower()}_{'drw' if purpose == 'drawing' else purpose.lower()}"


def test_table_names_are_all_in_the_kits_layer_properties():
    resolved = kit_layers(KIT_NAME)
    assert all(isinstance(n, str) for n in _names(TABLE))      # no number typed in the table
    assert resolved["source"] == "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert resolved["shield"] == tuple(KIT["layout"]["shield"]["gds"])
    assert shield.shield_spec(KIT_NAME)["layers"]["shield"] == resolved["shield"]


@pytest.mark.parametrize("deck", [LVS_DECK / "layers_definitions.lvs",
                                  TECH / "drc" / "rule_decks" / "layers_def.drc"],
                         ids=["lvs", "drc"])
def test_numbers_read_agree_with_the_kits_decks(deck):
    """Every number read from the .lyp equals the one the kit's LVS and DRC decks define."""
    numbers = read_layer_properties(TECH / "sg13g2.lyp")
    defined = _deck_numbers(deck)
    for name in _names(TABLE):
        assert _deck_var(name) in defined, (name, deck.name)
        assert numbers[name] == defined[_deck_var(name)], name


def test_numbers_read_agree_with_the_stream_map():
    """sg13g2.map: `Metal1 NET,... 8 0` is Metal1.drawing, `FILL` Metal1.filler, `NAME
    Metal1/PIN 8 25` Metal1.text, `Via1 VIA 19 0` Via1.drawing."""
    numbers = read_layer_properties(TECH / "sg13g2.lyp")
    rows = [line.split() for line in (TECH / "sg13g2.map").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    checked = 0
    for words in rows:
        name, kind, pair = words[0], words[1], (int(words[-2]), int(words[-1]))
        if name == "NAME" and kind.endswith("/PIN"):
            key = kind.split("/")[0] + ".text"
        elif kind.startswith("NET"):
            key = f"{name}.drawing"
        elif kind == "FILL":
            key = f"{name}.filler"
        elif kind == "VIA":
            key = f"{name}.drawing"
        else:
            continue
        if key in _names(TABLE):
            assert numbers[key] == pair, key
            checked += 1
    assert checked >= 7 * 3 + 6        # seven metals (drawing, filler, text) and six vias


def test_label_layers_are_the_ones_the_lvs_deck_joins_to_its_metals():
    """general_connections.lvs: connect(metal1_con, metal1_text) ...; the table names each
    metal's .text layer for the same conductor, and no other text layer."""
    text = (LVS_DECK / "general_connections.lvs").read_text()
    pairs = re.findall(r"^connect\((\w+)_con,\s*(\w+)_text\)", text, re.MULTILINE)
    deck = {f"{t}_text": c for c, t in pairs if c == t}
    table = {_deck_var(name): conductor.lower() for name, conductor in TABLE["texts"].items()}
    assert table == deck


@pytest.mark.parametrize("file,line", [
    ("general_connections.lvs", "connect(metal5_con, topvia1_n_cap)"),
    ("general_connections.lvs", "connect(topvia1_n_cap, topmetal1_con)"),
    ("general_connections.lvs", "connect(cont_drw, metal1_con)"),
    ("general_connections.lvs", "connect(topmetal1_con, topvia2_drw)"),
    ("cap_connections.lvs", "connect(cmim_btm, metal5_con)"),
    ("cap_connections.lvs", "connect(cmim_top, mim_via)"),
    ("cap_connections.lvs", "connect(mim_via, topmetal1_con)"),
    ("cap_derivations.lvs", "mim_via = vmim_drw.join(topvia1_drw).and(mim_drw)"),
    ("cap_derivations.lvs", "topvia1_n_cap = topvia1_drw.not(mim_via)"),
    ("cap_derivations.lvs", "mim_btm = mim_drw.and(metal5_con)"),
    ("general_derivations.lvs", "metal1_con    = metal1.not(metal1_res)"),
    ("general_derivations.lvs", "topmetal1_con = topmetal1.not(topmetal1_res).not(ind_drw)"),
    ("general_derivations.lvs", "poly_con      = gatpoly.not(res_mk)"),
    ("layers_definitions.lvs", "metal1 = metal1_drw.join(metal1_filler).not(metal1_slit)"),
    ("diode_derivations.lvs", "dantenna_n = antenna_d_mk.and(activ).not(psd_drw).not(nwell_drw)"),
    ("diode_connections.lvs", "connect(dantenna_n, cont_drw)"),
])
def test_the_lvs_deck_still_holds_the_lines_the_table_follows(file, line):
    assert line in (LVS_DECK / file).read_text()


def test_no_lvs_connection_joins_a_mim_cut_to_metal5():
    text = "".join(p.read_text() for p in LVS_DECK.glob("*connections.lvs"))
    joins = re.findall(r"^connect\((\w+),\s*(\w+)\)", text, re.MULTILINE)
    assert ("mim_via", "topmetal1_con") in joins
    assert not [j for j in joins if "mim_via" in j and any("metal5" in n for n in j)]
    assert not [j for j in joins if "vmim_drw" in j]        # Vmim joins only as mim_via


def test_table_follows_the_deck_in_its_cuts():
    assert TABLE["cuts"]["mim_via"] == ("MIM", "TopMetal1")
    assert TABLE["cuts"]["TopVia1_n_cap"] == ("Metal5", "TopMetal1")
    assert TABLE["derived"]["mim_via"] == ("vmim_topvia1", "&", "MIM")
    assert TABLE["derived"]["vmim_topvia1"] == ("Vmim.drawing", "+", "TopVia1.drawing")
    assert "Vmim.drawing" not in TABLE["cuts"] and "TopVia1.drawing" not in TABLE["cuts"]


def _numbers_without(name):
    numbers = dict(read_layer_properties(TECH / "sg13g2.lyp"))
    del numbers[name]
    return numbers


@pytest.mark.parametrize("name", ["Metal5.drawing", "Vmim.drawing", "Metal1.text",
                                  "TopMetal1.drawing", "Recog.diode"])
def test_a_name_missing_from_the_layer_file_is_an_error(name):
    with pytest.raises(LayerError, match=re.escape(f"no layer named '{name}'")):
        resolve(KIT_NAME, TABLE, _numbers_without(name), "sg13g2.lyp copy")


def _lyp_copy(tmp_path, edit):
    text = (TECH / "sg13g2.lyp").read_text()
    path = tmp_path / "sg13g2.lyp"
    path.write_text(edit(text))
    return path


def test_an_entry_removed_from_a_copy_of_the_layer_file_is_an_error(tmp_path):
    path = _lyp_copy(tmp_path, lambda t: t.replace("<name>Metal5.drawing</name>", "<name></name>"))
    with pytest.raises(LayerError, match="no layer named 'Metal5.drawing'"):
        resolve(KIT_NAME, TABLE, read_layer_properties(path), "copy")


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("<source>67/0</source>", "<source>67/x</source>"),
     "layer 'Metal5.drawing' has no layer/datatype"),
    (lambda t: t[: len(t) // 2], "unreadable"),
    (lambda t: "<layer-properties></layer-properties>", "no named layer"),
    (lambda t: t.replace("layer-properties>", "technology>"), "not a KLayout layer properties"),
    (lambda t: t.replace("<name>Metal5.pin</name>", "<name>Metal5.drawing</name>"),
     "given twice"),
], ids=["source", "cut", "empty", "other_file", "twice"])
def test_a_garbled_layer_file_is_an_error(tmp_path, edit, match):
    with pytest.raises(LayerError, match=match):
        read_layer_properties(_lyp_copy(tmp_path, edit))


@pytest.mark.parametrize("part,value,match", [
    ("drawing", {**TABLE["drawing"], "Metal5.drawing": "Metal5.drawnig"},
     "no layer named 'Metal5.drawnig'"),
    ("drawing", {**TABLE["drawing"], "Metal5.drawing": (67,)}, "neither a layer name"),
    ("drawing", {**TABLE["drawing"], "Metal5.drawing": (67, -1)}, "neither a layer name"),
    ("texts", {**TABLE["texts"], "Metal5.text": "Metal6"}, "unknown layer"),
    ("derived", {**TABLE["derived"], "mim_via": ("vmim_topvia1", "*", "MIM")}, "is not"),
    ("derived", {**TABLE["derived"], "mim_via": ("vmim_topvia1", "&", "MIMM")}, "unknown layer"),
    ("cuts", {**TABLE["cuts"], "mim_via": ("MIM",)}, "fewer than two"),
    ("cuts", {**TABLE["cuts"], "mim_via": ("MIM", "TopMetal3")}, "unknown layer"),
    ("shield", "TopMetal1.drawnig", "no layer named"),
    ("shield_conductor", "TopMetal3", "unknown layer"),
    ("diode_marker", None, "neither a layer name"),
    ("opaque", (), "no opaque layer"),
    ("opaque_words", "", "opaque_words"),
])
def test_a_garbled_table_entry_is_an_error(part, value, match):
    with pytest.raises(LayerError, match=match):
        resolve(KIT_NAME, {**TABLE, part: value}, read_layer_properties(TECH / "sg13g2.lyp"),
                "sg13g2.lyp")


def test_a_table_without_a_key_is_an_error():
    table = {k: v for k, v in TABLE.items() if k != "diode_not"}
    with pytest.raises(LayerError, match="lacks diode_not"):
        resolve(KIT_NAME, table, {})


def test_cli_garbled_table_entry_could_not_run(tmp_path, monkeypatch):
    monkeypatch.setitem(TABLE, "drawing", {**TABLE["drawing"], "Metal5.drawing": "Metal5.drawnig"})
    report = cli_report(tmp_path, 2)
    assert report["pass"] is False
    assert "no layer named 'Metal5.drawnig'" in report["error"]
    assert report["summary"].startswith("shield check could not run")


def _mirror(src, dst, replace):
    """dst: links to src's entries, but the file at relative path `replace` (and the folders on
    its way) made anew; returns the path to write."""
    first, *rest = Path(replace).parts
    dst.mkdir(parents=True, exist_ok=True)
    for entry in src.iterdir():
        if entry.name != first:
            (dst / entry.name).symlink_to(entry)
    if rest:
        return _mirror(src / first, dst / first, Path(*rest))
    return dst / first


def test_cli_garbled_layer_file_under_pdk_root_could_not_run(tmp_path, monkeypatch):
    """A PDK_ROOT whose ihp-sg13g2 tree is the kit's own but for a cut sg13g2.lyp."""
    root = tmp_path / "pdk"
    real = Path(os.environ["PDK_ROOT"])
    lyp = _mirror(real / "ihp-sg13g2", root / "ihp-sg13g2",
                  "libs.tech/klayout/tech/sg13g2.lyp")
    lyp.write_text((TECH / "sg13g2.lyp").read_text()[:5000])
    (tmp_path / "layout").mkdir()
    write(tmp_path / "layout")                  # drawn on the kit's own numbers first
    monkeypatch.setenv("PDK_ROOT", str(root))
    report = cli_report(tmp_path, 2, gds=False)
    assert ("layer properties file unreadable: "
            "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp") in report["error"]
    assert str(root) not in report["error"]


def test_unknown_kit_has_no_table():
    with pytest.raises(LayerError, match="nokit"):
        kit_layers("nokit")


# --- term 1: the storage node under the shield, and the MIM's cuts ------------------------------

def test_shield_covering_sn_with_the_kit_margin_passes(tmp_path):
    report = check(write(tmp_path))
    assert report["pass"], report["summary"]
    assert report["margin_um"] == MARGIN and report["uncovered"] == []
    assert report["net_bbox_um"] == list(cell.SN_BOX)
    assert report["layers"] == ["Cont", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
                                "Metal5", "Via1", "Via2", "Via3", "Via4", "sd"]
    assert report["reaches_shield_level"] == []
    assert report["shield_layer"] == [126, 0]
    assert report["layer_numbers"] == "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert report["shield_net"]["summary"] == "shield: 1 net, tied to vss"


def test_the_mims_cuts_do_not_join_sn_to_the_shield(tmp_path):
    """sn stops at the MIM's bottom plate (Metal5): the Vmim and TopVia1 cuts over the MIM join
    its top plate to the shield only. Traced with Vmim and TopVia1 as plain Metal5-TopMetal1
    cuts (what the LVS deck does not do), the same GDS puts sn and vss on one net."""
    path = write(tmp_path)
    report = check(path)
    assert not {"MIM", "mim_via", "TopVia1_n_cap", "TopMetal1"} & set(report["layers"])
    assert report["shield_net"]["nets"] == [{"labels": ["vss"], "shapes": 1}]
    traced = shield.trace_gds(KIT_NAME, "pixel", path)[1]
    assert traced.labels(traced.net_named("vss")) == ["vss"]
    shield_net = traced.net_named("vss")
    assert not traced.l2n.shapes_of_net(shield_net, traced.regions["MIM"], True).is_empty()
    # of Metal5 the shield holds its tie's pad only
    assert traced.l2n.shapes_of_net(shield_net, traced.regions["Metal5"], True).count() == 1

    naive = {**TABLE, "derived": {k: v for k, v in TABLE["derived"].items()
                                  if k not in ("mim_via", "TopVia1_n_cap")},
             "cuts": {**{k: v for k, v in TABLE["cuts"].items()
                         if k not in ("mim_via", "TopVia1_n_cap")},
                      "Vmim.drawing": ("Metal5", "TopMetal1"),
                      "TopVia1.drawing": ("Metal5", "TopMetal1")}}
    layers = resolve(KIT_NAME, naive, read_layer_properties(TECH / "sg13g2.lyp"))
    layout, top = shield.read_top(path, "pixel")
    joined = shield.Traced(layout, top, layers)
    assert joined.labels(joined.net_named("sn")) == ["sn", "vss"]


def test_vmim_outside_the_mim_joins_nothing(tmp_path):
    """The deck's mim_via is Vmim and MIM: a Vmim cut off the MIM, between the sn plate and the
    shield, is no connection."""
    report = check(write(tmp_path, shapes=with_shapes(
        vmim_off=("Vmim.drawing", 0.5, 5.4, 0.92, 5.82))))
    assert report["pass"], report["summary"]
    assert report["shield_net"]["nets"] == [{"labels": ["vss"], "shapes": 1}]


def test_topvia1_off_the_mim_joins_sn_to_the_shield_and_fails_both_terms(tmp_path):
    report = check(write(tmp_path, shapes=with_shapes(
        topvia1_sn=("TopVia1.drawing", 0.5, 5.4, 0.92, 5.82))))
    assert not report["pass"]
    assert report["reaches_shield_level"] == ["TopMetal1"]
    assert "it reaches TopMetal1, the shield's level and above" in report["summary"]
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, carries sn"


def test_sn_on_topmetal2_reaches_above_the_shield(tmp_path):
    report = check(write(tmp_path, shapes=with_shapes(
        topvia1_sn=("TopVia1.drawing", 0.5, 5.4, 0.92, 5.82),
        topvia2_sn=("TopVia2.drawing", 0.5, 5.4, 1.4, 5.9),
        tm2_sn=("TopMetal2.drawing", 0.4, 5.3, 1.5, 6.0))))
    assert report["reaches_shield_level"] == ["TopMetal1", "TopMetal2", "TopVia2"]


@pytest.mark.parametrize("name,index,delta,layer", [
    ("poly_sf_sn", 1, -GRID, "GatPoly"),
    ("activ_sh", 2, -GRID, "sd"),
    ("m2_sn", 3, +GRID, "Metal2"),
    ("m5_sn", 4, +GRID, "Metal5"),
], ids=["left", "bottom", "right", "top"])
def test_one_sn_shape_one_grid_step_past_the_margin_fails_naming_sn(tmp_path, name, index, delta,
                                                                    layer):
    report = check(write(tmp_path, shapes=moved(name, index, delta)))
    assert not report["pass"]
    assert len(report["uncovered"]) == 1 and report["uncovered"][0]["layer"] == layer
    assert report["summary"].startswith("net 'sn': ")
    assert f"1 area(s) not under the shield with {MARGIN:g} um overhang on {layer}" \
        in report["summary"]
    assert report["shield_net"]["pass"] and report["photodiode"]["pass"]


@pytest.mark.parametrize("edge", range(4), ids=["left", "bottom", "right", "top"])
def test_shield_one_grid_step_short_of_the_margin_fails(tmp_path, edge):
    box = list(SHIELD)
    box[edge] = round(box[edge] + (GRID if edge < 2 else -GRID), 4)
    report = check(write(tmp_path, shield_boxes=(tuple(box),)))
    assert not report["pass"] and len(report["uncovered"]) == 1
    assert "not under the shield" in report["summary"]


def test_margin_exactly_met_passes_and_is_the_kit_files(tmp_path):
    assert MARGIN > 0
    path = write(tmp_path)
    assert check(path)["pass"]
    assert check(path, MARGIN)["pass"]
    assert not check(path, MARGIN + GRID)["pass"]
    short = write(tmp_path, "short.gds", shield_boxes=(cell.grown(cell.SN_BOX, MARGIN - GRID),))
    assert not check(short)["pass"]


def test_sn_shapes_on_other_nets_outside_the_shield_pass(tmp_path):
    report = check(write(tmp_path, shapes=with_shapes(
        m3_island=("Metal3.drawing", 8.0, 0.0, 9.0, 1.0))))
    assert report["pass"], report["summary"]


# --- term 2: the shield one net, tied to vss and nothing else ---------------------------------

def test_second_shield_plate_not_joined_fails(tmp_path):
    report = check(write(tmp_path, shield_boxes=(SHIELD, (8.0, 0.0, 9.0, 1.0))))
    net = report["shield_net"]
    assert not report["pass"] and not net["pass"]
    assert net["summary"] == ("shield: 2 nets in 2 shapes, not one net: 1 tied to vss, "
                              "1 not tied to vss")
    assert report["uncovered"] == [] and report["photodiode"]["pass"]


def test_shield_split_in_two_fails(tmp_path):
    """The shield cut at x = 1.5 um: the left part holds no cut, so floats."""
    left = (SHIELD[0], SHIELD[1], 1.5, SHIELD[3])
    right = (1.5 + GRID, SHIELD[1], SHIELD[2], SHIELD[3])
    report = check(write(tmp_path, shield_boxes=(left, right)))
    assert not report["pass"]
    assert report["shield_net"]["summary"] == ("shield: 2 nets in 2 shapes, not one net: "
                                               "1 tied to vss, 1 not tied to vss")
    assert report["uncovered"]          # the gap over the sn plate


def test_shield_not_tied_to_vss_fails(tmp_path):
    report = check(write(tmp_path, shapes=without("via1_tie")))
    assert not report["pass"]
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, not tied to vss"
    assert report["uncovered"] == [] and report["photodiode"]["pass"]


VDD_RAIL = {"rail_vdd": ("Metal1.drawing", -10.0, 7.0, 8.0, 7.5),
            "m2_vdd": ("Metal2.drawing", 6.55, 5.9, 6.95, 7.4),
            "via1_vdd": ("Via1.drawing", 6.65, 7.1, 6.85, 7.3)}
VDD_LABEL = ("vdd", "Metal1.text", 0.0, 7.25)


def test_shield_tied_to_vss_and_vdd_fails(tmp_path):
    report = check(write(tmp_path, shapes=with_shapes(**VDD_RAIL),
                         labels=cell.LABELS + (VDD_LABEL,)))
    assert not report["pass"]
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, carries vdd"


def test_shield_tied_to_vdd_instead_fails(tmp_path):
    shapes = {k: v for k, v in with_shapes(**VDD_RAIL).items() if k != "via1_tie"}
    report = check(write(tmp_path, shapes=shapes, labels=cell.LABELS + (VDD_LABEL,)))
    assert report["shield_net"]["summary"] == ("shield: 1 net in 1 shape, not tied to vss; "
                                               "carries vdd")


def test_vdd_label_on_the_shield_fails(tmp_path):
    labels = cell.LABELS + (("vdd", "TopMetal1.text", 3.0, 6.2),)
    report = check(write(tmp_path, labels=labels))
    assert report["shield_net"]["summary"] == "shield: 1 net in 1 shape, carries vdd"


# --- term 3: the photodiode open to light -----------------------------------------------------

# opaque key of the table -> the drawn layer of a plate on it
PLATE_LAYER = {"metal1": "Metal1.drawing", "metal2": "Metal2.drawing",
               "metal3": "Metal3.drawing", "metal4": "Metal4.drawing",
               "metal5": "Metal5.drawing", "MIM": "MIM.drawing",
               "topmetal1": "TopMetal1.drawing", "topmetal2": "TopMetal2.drawing"}
AT_BOUND_H = round((BOUND * 25.0 - cell.M1_OVER_DIODE_UM2) / 0.5, 4)


def plate(layer, height, name="plate"):
    """A 0.5 um wide plate over the photodiode, clear of its Metal1 wire."""
    return {name: (layer, -8.5, 1.0, -8.0, round(1.0 + height, 4))}


def test_design_photodiode_figures(tmp_path):
    pd = check(write(tmp_path))["photodiode"]
    assert pd["pass"] and pd["area_um2"] == 25.0
    assert pd["covered_um2"] == pytest.approx(cell.M1_OVER_DIODE_UM2)
    assert pd["covered_by_layer_um2"] == {"metal1": pytest.approx(cell.M1_OVER_DIODE_UM2)}
    assert pd["max_covered_fraction"] == BOUND
    assert "under metal (" in pd["summary"]


def test_every_opaque_layer_has_a_plate_case():
    assert set(PLATE_LAYER) == set(TABLE["opaque"])


@pytest.mark.parametrize("layer", sorted(PLATE_LAYER))
@pytest.mark.parametrize("delta,ok", [(-GRID, True), (+GRID, False)], ids=["under", "past"])
def test_plate_just_under_and_just_past_the_bound(tmp_path, layer, delta, ok):
    assert 0 < AT_BOUND_H < 4
    report = check(write(tmp_path, shapes=with_shapes(**plate(PLATE_LAYER[layer],
                                                              AT_BOUND_H + delta))))
    pd = report["photodiode"]
    assert pd["pass"] is ok, pd["summary"]
    assert pd["covered_um2"] == pytest.approx(cell.M1_OVER_DIODE_UM2 + 0.5 * (AT_BOUND_H + delta))
    assert layer in pd["covered_by_layer_um2"]
    assert ("above the bound" in pd["summary"]) is not ok
    assert report["uncovered"] == []
    # a TopMetal1 plate is also a second, floating shield shape
    assert report["shield_net"]["pass"] is (layer != "topmetal1")


def test_fill_metal_counts_and_a_slit_does_not(tmp_path):
    """Metal = drawing + filler less slit (the LVS deck's metal3): a filler plate past the bound
    fails; the same as drawn metal with a 0.5 x 0.01 um slit across it is back under it."""
    fill = plate("Metal3.filler", AT_BOUND_H + GRID)
    assert not check(write(tmp_path, "a.gds", shapes=with_shapes(**fill)))["photodiode"]["pass"]
    slit = {**plate("Metal3.drawing", AT_BOUND_H + GRID),
            "slit": ("Metal3.slit", -8.5, 1.1, -8.0, 1.11)}
    pd = check(write(tmp_path, "b.gds", shapes=with_shapes(**slit)))["photodiode"]
    assert pd["pass"] and pd["covered_um2"] == pytest.approx(0.25 + 0.0025 - 0.005)


def test_psd_and_nwell_are_not_photodiode(tmp_path):
    """diode_derivations.lvs: dantenna_n is Activ in the marker less pSD less NWell."""
    shapes = with_shapes(psd=("pSD.drawing", -9.5, 2.5, -3.5, 5.5))
    pd = check(write(tmp_path, "a.gds", shapes=shapes))["photodiode"]
    assert pd["area_um2"] == pytest.approx(12.5)
    shapes = with_shapes(nwell=("NWell.drawing", -9.5, 2.5, -3.5, 5.5))
    assert check(write(tmp_path, "b.gds", shapes=shapes))["photodiode"]["area_um2"] \
        == pytest.approx(12.5)


def test_metal_outside_the_marker_does_not_count(tmp_path):
    shapes = with_shapes(far=("Metal2.drawing", -13.0, 0.0, -9.02, 5.0))
    pd = check(write(tmp_path, shapes=shapes))["photodiode"]
    assert pd["covered_um2"] == pytest.approx(cell.M1_OVER_DIODE_UM2)


# --- could not run --------------------------------------------------------------------------

@pytest.mark.parametrize("kw,words", [
    ({"labels": (cell.PD_LABEL, cell.VSS_LABEL)}, "no 'sn' label"),
    ({"labels": (("sn", "Metal5.pin", 3.0, 5.5), cell.PD_LABEL, cell.VSS_LABEL)},
     "no 'sn' label"),
    ({"labels": (cell.SN_LABEL, cell.VSS_LABEL)}, "no 'pd' label"),
    ({"labels": (cell.SN_LABEL, cell.PD_LABEL)}, "no 'vss' label"),
    ({"labels": (("sn", "Metal5.text", 9.0, 9.0), cell.PD_LABEL, cell.VSS_LABEL)},
     "on no traced shape"),
    ({"marker": None}, "no photodiode"),
    ({"gds": False}, "GDS not found"),
], ids=["no_sn", "sn_on_pin_datatype", "no_pd", "no_vss", "sn_on_no_shape", "no_marker",
        "no_gds"])
def test_cli_could_not_run(tmp_path, kw, words):
    """The .pin datatype is not a label layer of the kit's LVS deck: an sn text there is no
    label."""
    report = cli_report(tmp_path, 2, **kw)
    assert report["pass"] is False and words in report["error"]
    assert report["summary"].startswith("shield check could not run")
    assert report["kit_version"] == provenance.kit_version(KIT)


def test_cli_garbled_gds_could_not_run(tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    (lay / "pixel.gds").write_bytes(b"\x00\x06\x00\x02garbage, not a stream file" * 4)
    report = cli_report(tmp_path, 2, gds=False)
    assert "unreadable" in report["error"]


def test_cli_pass_and_fail_exit_codes(tmp_path):
    assert cli_report(tmp_path, 0)["pass"] is True
    report = cli_report(tmp_path, 1, shapes=moved("m2_sn", 3, +GRID))
    assert report["pass"] is False and "error" not in report
    assert report["command"].startswith("python") and report["commit"]


# --- the kit's own PCells ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def pcell_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("pcells") / "pixel.gds"
    proc = subprocess.run([sys.executable, str(CASES / "signoff_shield_ihp" / "pcell_cell.py"),
                           str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return out, json.loads(proc.stdout.strip().splitlines()[-1])


def test_kit_cmim_pcell_keeps_sn_off_the_shield(pcell_gds):
    """The kit's cmim PCell (its Vmim array over MIM, its own TopMetal1): sn is its Metal5 plate
    alone, the shield one net tied to vss."""
    path, figures = pcell_gds
    report = check(path)
    assert report["layers"] == ["Metal5"] and report["uncovered"] == []
    assert report["net_bbox_um"] == pytest.approx(figures["metal5_box_um"])
    assert report["shield_net"]["summary"] == "shield: 1 net, tied to vss"


def test_kit_dantenna_pcell_is_covered_by_its_own_metal1(pcell_gds):
    """The kit's dantenna PCell fills the diode with a contact array under one Metal1 plate: as
    drawn by the kit it fails the open-area bound."""
    path, figures = pcell_gds
    pd = check(path)["photodiode"]
    assert pd["area_um2"] == pytest.approx(figures["diode_um2"]) == pytest.approx(25.0)
    assert pd["covered_um2"] == pytest.approx(figures["metal1_over_diode_um2"])
    assert pd["covered_fraction"] > 0.9 and not pd["pass"]
