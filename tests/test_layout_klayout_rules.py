"""ihp-sg13g2 layout: every rule figure the pixel generator draws to comes from the kit's rule
table (the DRC deck's sg13g2_tech_default.json) and meets it; the generator's own spacings meet
the kit's rules; a changed rule changes the figure; a missing or garbled rule file is refused."""
import json
import math
from pathlib import Path

import pytest

from kits.load import load_kit
from layout import klayout_pixel as P
from layout.geometry import LayoutError
from layout.kit_layers import Rules, kit_path, kit_rules
from layout.klayout_devices import FIGURE_RULES, Figures


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def table(kit):
    """The kit's rule table, read here on its own (um)."""
    return json.loads(kit_path(kit, "drc_rules").read_text())["drc_rules"]


@pytest.fixture(scope="module")
def fig(kit):
    return Figures(kit_rules(kit))


def nm(um):
    return math.ceil(round(um * 1000, 6) / 5) * 5


def test_each_figure_is_the_kits_rule_plus_its_margin(fig, table):
    for name, (key, margin) in FIGURE_RULES.items():
        want = round(table[key] * 1e6) + margin if name.endswith("_area") \
            else nm(table[key]) + margin
        assert fig.v[name] == want, name
        assert margin >= 0, name


def test_cuts_are_drawn_at_the_kits_one_size(fig, table):
    assert fig.cont == nm(table["Cnt_a"]) == 160
    assert fig.via == nm(table["V1_a"]) == nm(table["Vn_a"])
    assert fig.topvia1 == nm(table["TV1_a"])


def test_derived_figures_meet_the_kits_rules(fig, table):
    assert fig.cont_pad >= nm(table["Cnt_a"]) + 2 * nm(table["M1_c1"])
    assert fig.via_pad >= nm(table["V1_a"]) + 2 * max(nm(table["V1_c1"]), nm(table["Vn_c1"]))
    assert fig.m1_via_pad ** 2 >= table["M1_d"] * 1e6
    assert fig.stack_pad ** 2 >= table["Mn_d"] * 1e6
    assert fig.stack_pad >= nm(table["Vn_a"]) + 2 * nm(table["Vn_c1"])
    assert fig.m5_topvia1_pad == nm(table["TV1_a"]) + 2 * nm(table["TV1_c"])
    assert fig.line_w >= nm(table["M1_a"]) and fig.line_w >= fig.cont_pad
    assert fig.line_pitch - fig.line_w >= max(nm(table["M1_b"]), nm(table["M1_e"]))
    assert fig.rail_w >= nm(table["M1_a"])
    assert fig.strap_w >= nm(table["Mn_a"])
    assert fig.low_wire_w >= nm(table["M1_a"])


def test_generator_spacings_meet_the_kits_rules(fig, table):
    act_b = nm(table["Act_b"])
    assert P.NMOS_GAP >= act_b
    # RST and SH: their pSD regions (pSD.c beyond each diffusion) overlap, or keep pSD.b.
    psd_c, psd_b = nm(table["pSD_c"]), nm(table["pSD_b"])
    assert P.PMOS_GAP >= act_b and (P.PMOS_GAP <= 2 * psd_c or P.PMOS_GAP >= 2 * psd_c + psd_b)
    # Cells side by side: each keeps half the diffusion space to its edge.
    assert 2 * P.EDGE >= act_b
    m1_b = nm(table["M1_b"])
    assert P.WIRE_ABOVE_ROW - fig.low_wire_w // 2 >= m1_b       # wires over the strips
    assert P.ROW_ABOVE_LINE - fig.line_w // 2 >= m1_b           # strips over the nearest line
    # A gate's contact on the line nearest the row keeps Cnt.e from the diffusion.
    assert P.ROW_ABOVE_LINE - fig.cont // 2 >= nm(table["Cnt_e"])
    assert P.PD_ABOVE_LINES >= 0 and P.SHIELD_TO_PD >= 0


def _rules_copy(kit, tmp_path, change):
    data = json.loads(kit_path(kit, "drc_rules").read_text())
    change(data["drc_rules"])
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    return Rules(path, kit_path(kit, "pcell_tech"))


def test_a_changed_rule_changes_the_figure(kit, tmp_path):
    def wider(rules):
        rules["M1_b"] = 0.25
    fig = Figures(_rules_copy(kit, tmp_path, wider))
    assert fig.m1_space == 270
    assert fig.line_pitch == fig.line_w + 270


def test_a_missing_rule_is_refused(kit, tmp_path):
    with pytest.raises(LayoutError, match="no numeric rule TV1_d"):
        Figures(_rules_copy(kit, tmp_path, lambda r: r.pop("TV1_d")))


def test_a_non_numeric_rule_is_refused(kit, tmp_path):
    def garble(rules):
        rules["Cnt_a"] = "wide"
    with pytest.raises(LayoutError, match="no numeric rule Cnt_a"):
        Figures(_rules_copy(kit, tmp_path, garble))


def test_another_grid_is_refused(kit, tmp_path):
    def finer(rules):
        rules["grid"] = 0.001
    with pytest.raises(LayoutError, match="grid 0.001 um, the generator draws on 5 nm"):
        _rules_copy(kit, tmp_path, finer)


def test_garbled_rule_file_is_refused(kit, tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(kit_path(kit, "drc_rules").read_text()[:200])
    with pytest.raises(LayoutError, match="rules.json unreadable"):
        Rules(path, kit_path(kit, "pcell_tech"))


def test_pcell_limits_read_from_the_pcell_library(kit):
    rules = kit_rules(kit)
    tech = json.loads(Path(kit_path(kit, "pcell_tech")).read_text())["techParams"]
    assert tech["cmim_minLW"] == "1.14u" and rules.param_nm("cmim_minLW") == 1140
    assert rules.param_nm("nmosHV_minL") == 450 and rules.param_nm("pmosHV_minL") == 400
    with pytest.raises(LayoutError, match="no length parameter nokit_minW"):
        rules.param_nm("nokit_minW")


def test_kit_file_min_l_agrees_with_the_pcells(kit):
    rules = kit_rules(kit)
    pcells = kit["layout"]["klayout"]["pcells"]
    for kind in ("nmos", "pmos"):
        assert round(kit["min_l_um"][kind] * 1000) == rules.param_nm(f"{pcells[kind]}_minL")
