"""The pixel's Magic Tcl (no tool run): ports in .subckt order, the internal sn label, and the
met3 light shield over every shape of the sn net, tied to vss.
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


def test_shield_is_met3_over_every_sn_shape_with_margin(kit, drawn):
    d, text = drawn
    cfg = kit["layout"]["shield"]
    assert cfg["magic"] == "metal3" and cfg["gds"] == [70, 20]
    shields = tcl_paint(text, cfg["magic"])
    assert len(shields) == 1 and shields[0][5] == "light shield"
    x0, y0, x1, y1 = shields[0][:4]
    margin = to_nm(cfg["margin_um"])
    sn_shapes = d.on_net(SN)
    assert len(sn_shapes) >= 6
    for s in sn_shapes:
        r = s.rect
        assert x0 + margin <= r.x0 and y0 + margin <= r.y0 and r.x1 <= x1 - margin \
            and r.y1 <= y1 - margin, f"{s.role} is not under the shield with {margin} nm margin"


def test_met3_is_drawn_only_as_the_shield(drawn):
    d, text = drawn
    assert {s.role for s in d.on_layer("metal3")} == {"light shield"}
    assert text.count("paint metal3") == 1


def test_shield_is_tied_to_vss(drawn):
    d, _ = drawn
    shield = d.on_layer("metal3")[0]
    assert shield.net == "vss"
    vias = [s for s in d.on_layer("via2") if shield.rect.contains(s.rect)]
    assert vias and all(s.net == "vss" for s in vias)
    rail = next(s for s in d.shapes if s.role == "vss rail")
    assert any(s.net == "vss" and rail.rect.contains(s.rect) for s in d.on_layer("via1"))


def test_no_other_shape_on_the_shield_layer_in_a_changed_size(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["sf"]["w"] = 2.0
    d, text = pixel_tcl(k)
    assert text.count("paint metal3") == 1
    assert all(d.on_layer("metal3")[0].rect.contains(s.rect) for s in d.on_net(SN))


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
