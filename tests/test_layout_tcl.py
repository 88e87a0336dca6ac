"""The pixel's Magic Tcl (no tool run): ports in .subckt order, the internal sn label, the PMOS
switches in their n-well, the MIM capacitor on sn from the kit's size set, and the met4 light
shield (the MIM's top-plate connection) over every shape of the sn net, tied to vss.
"""
import copy
import re

import pytest

from cells.render import render_cell
from kits.load import load_kit
from layout.build import pixel_tcl
from layout.geometry import LayoutError, to_nm
from layout.pixel import PORTS, SN

SUBCKT_ORDER = ["vdd", "vrst", "rst", "sh", "row", "col", "pd", "vss"]
BOX = re.compile(r"^box values (\S+)um (\S+)um (\S+)um (\S+)um(?: ;# (\S+): (.*))?$")


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


@pytest.fixture(scope="module")
def drawn(kit):
    return pixel_tcl(kit)


def tcl_labels(text):
    """[(name, layer, port index or 0)] in script order."""
    lines = text.splitlines()
    out = []
    for i, line in enumerate(lines):
        m = re.match(r"^label (\S+) c (\S+)$", line)
        if m:
            port = re.match(r"^port make (\d+)$", lines[i + 1]) if i + 1 < len(lines) else None
            out.append((m.group(1), m.group(2), int(port.group(1)) if port else 0))
    return out


def tcl_paint(text, layer):
    """[(x0, y0, x1, y1 in nm, net, role)] of every `paint layer` in the script."""
    lines = text.splitlines()
    out = []
    for i, line in enumerate(lines):
        if line == f"paint {layer}":
            m = BOX.match(lines[i - 1])
            assert m, f"paint {layer} without a box line before it: {lines[i - 1]!r}"
            out.append((*(to_nm(float(v)) for v in m.groups()[:4]), m.group(5), m.group(6)))
    return out


def test_ports_are_made_in_subckt_order(drawn):
    _, text = drawn
    ports = sorted((idx, name) for name, _, idx in tcl_labels(text) if idx)
    assert [idx for idx, _ in ports] == list(range(1, 9))
    assert [name for _, name in ports] == SUBCKT_ORDER


def test_port_list_matches_the_rendered_subckt_line(kit):
    line = next(l for l in render_cell(kit, "pixel").splitlines() if l.startswith(".subckt pixel"))
    assert list(PORTS) == line.split()[2:]


def test_sn_label_is_internal_and_on_the_storage_node(drawn):
    d, text = drawn
    sn = [(layer, idx) for name, layer, idx in tcl_labels(text) if name == SN]
    assert sn == [("locali", 0)]
    assert SN not in PORTS
    label = next(l for l in d.labels if l.text == SN)
    assert any(s.layer == "locali" and s.rect.contains(label.at) for s in d.on_net(SN))
    roles = {s.role for s in d.on_net(SN)}
    assert "XSH right contact" in roles and "XSF gate" in roles   # SH source, SF gate


def inside(outer, inner, by=0):
    return (outer.x0 + by <= inner.x0 and outer.y0 + by <= inner.y0
            and inner.x1 <= outer.x1 - by and inner.y1 <= outer.y1 - by)


def test_shield_is_met4_over_every_sn_shape_with_margin(kit, drawn):
    d, text = drawn
    cfg = kit["layout"]["shield"]
    assert cfg["magic"] == "metal4" and cfg["gds"] == [71, 20]
    shields = tcl_paint(text, cfg["magic"])
    assert len(shields) == 1 and shields[0][5] == "light shield"
    x0, y0, x1, y1 = shields[0][:4]
    margin = to_nm(cfg["margin_um"])
    sn_shapes = d.on_net(SN)
    layers = {s.layer for s in sn_shapes}
    assert {"mvpdiff", "mvnfet", "poly", "locali", "metal1", "metal2", "metal3"} <= layers
    for s in sn_shapes:
        r = s.rect
        assert x0 + margin <= r.x0 and y0 + margin <= r.y0 and r.x1 <= x1 - margin \
            and r.y1 <= y1 - margin, f"{s.role} is not under the shield with {margin} nm margin"


def test_met4_is_drawn_only_as_the_shield(drawn):
    d, text = drawn
    assert {s.role for s in d.on_layer("metal4")} == {"light shield"}
    assert text.count("paint metal4") == 1


def test_mim_is_drawn_from_the_kit_sizes_with_its_plates_on_vss_and_sn(kit, drawn):
    d, _ = drawn
    size = kit["sizes"]["pixel"]["csn"]
    capm = d.on_layer("mimcap")
    assert len(capm) == 1 and capm[0].net == "vss"
    c = capm[0].rect
    assert (c.w, c.h) == (to_nm(size["w"]), to_nm(size["l"]))     # W along x, L along y
    plate = next(s for s in d.on_layer("metal3") if s.role == "CSN bottom plate")
    assert plate.net == SN and inside(plate.rect, c, by=140)       # capm.3: 0.14 um
    contact = d.on_layer("mimcc")
    assert len(contact) == 1 and contact[0].net == "vss" and inside(c, contact[0].rect, by=80)
    shield = d.on_layer("metal4")[0].rect
    assert inside(shield, contact[0].rect, by=5)                   # met4 over the contact


def test_sh_and_sf_lie_under_the_mim(drawn):
    d, _ = drawn
    c = d.on_layer("mimcap")[0].rect
    for device in ("XSH", "XSF"):
        for side in ("left", "right"):
            diff = next(s.rect for s in d.shapes if s.role == f"{device} {side} diffusion")
            assert inside(c, diff), device


def test_pmos_switches_sit_in_an_nwell_tied_to_vdd(drawn):
    d, _ = drawn
    wells = d.on_layer("nwell")
    assert len(wells) == 1 and wells[0].net == "vdd"
    well = wells[0].rect
    pdiff = d.on_layer("mvpdiff")
    assert {s.role.split()[0] for s in pdiff} == {"XRST", "XSH"}
    assert all(inside(well, s.rect, by=330) for s in pdiff)        # diff/tap.17: 0.33 um
    assert {s.net for s in d.on_layer("mvpfet")} == {"rst", "sh"}
    taps = d.on_layer("mvnsubdiff")
    assert len(taps) == 1 and taps[0].net == "vdd" and inside(well, taps[0].rect, by=330)
    ndiff = [s.rect for s in d.on_layer("mvndiff")]
    assert {s.role.split()[0] for s in d.on_layer("mvndiff")} == {"XSF", "XSEL"}
    assert all(r.x0 - well.x1 >= 340 for r in ndiff)                # diff/tap.9: 0.34 um


def test_shield_is_tied_to_vss(drawn):
    d, _ = drawn
    shield = d.on_layer("metal4")[0]
    assert shield.net == "vss"
    vias = [s for s in d.on_layer("via3") if shield.rect.contains(s.rect)]
    assert vias and all(s.net == "vss" for s in vias)
    pad = next(s for s in d.on_layer("metal3") if s.role == "shield tie met3 pad")
    assert pad.net == "vss" and all(pad.rect.contains(s.rect) for s in vias)
    assert any(s.net == "vss" and pad.rect.contains(s.rect) for s in d.on_layer("via2"))
    capm = d.on_layer("mimcap")[0].rect
    assert capm.y0 - pad.rect.y1 >= 1340                           # capm.11: 1.34 um
    rail = next(s for s in d.shapes if s.role == "vss rail")
    assert any(s.net == "vss" and rail.rect.contains(s.rect) for s in d.on_layer("via1"))


def test_shield_stays_off_the_photodiode(drawn):
    d, _ = drawn
    pd = d.on_layer("ndiode")[0].rect
    shield = d.on_layer("metal4")[0].rect
    assert shield.x0 > pd.x1


def test_no_other_shape_on_the_shield_layer_in_a_changed_size(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["sf"]["w"] = 2.0
    k["sizes"]["pixel"]["csn"]["l"] = 7.0
    d, text = pixel_tcl(k)
    assert text.count("paint metal4") == 1
    assert all(d.on_layer("metal4")[0].rect.contains(s.rect) for s in d.on_net(SN))


def test_tcl_saves_mag_and_gds(drawn):
    _, text = drawn
    assert "\nsave pixel\n" in text and "\ngds write pixel\n" in text


def test_missing_layout_section_is_an_error(kit):
    k = copy.deepcopy(kit)
    del k["layout"]
    with pytest.raises(LayoutError, match="layout.shield"):
        pixel_tcl(k)


def test_missing_shield_margin_is_an_error(kit):
    k = copy.deepcopy(kit)
    del k["layout"]["shield"]["margin_um"]
    with pytest.raises(LayoutError, match="margin_um"):
        pixel_tcl(k)
