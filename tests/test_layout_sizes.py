"""The pixel layout takes its sizes from the kit's size set (every transistor's W and L, the
photodiode's area and perimeter, the MIM's W and L): a changed size changes the Tcl, and a size
that cannot be drawn is a LayoutError."""
import copy

import pytest

from kits.load import load_kit
from layout.build import pixel_tcl
from layout.geometry import LayoutError, to_nm
from layout.pixel import pd_sides_nm

from test_layout_tcl import tcl_paint


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


GATE_LAYER = {"rst": "mvpfet", "sh": "mvpfet", "sf": "mvnfet", "sel": "mvnfet"}


def gate(text, device):
    """(W, L) in nm of the gate drawn for XDEVICE, read back from the Tcl."""
    rects = [r for r in tcl_paint(text, GATE_LAYER[device]) if r[5] == f"X{device.upper()} gate"]
    assert len(rects) == 1
    x0, y0, x1, y1 = rects[0][:4]
    return y1 - y0, x1 - x0


def photodiode(text):
    rects = tcl_paint(text, "ndiode")
    assert len(rects) == 1
    x0, y0, x1, y1 = rects[0][:4]
    return x1 - x0, y1 - y0


def mim(text):
    """(W, L) in nm of the MIM's top plate: W along x, L along y (as Magic extracts them)."""
    rects = tcl_paint(text, "mimcap")
    assert len(rects) == 1
    x0, y0, x1, y1 = rects[0][:4]
    return x1 - x0, y1 - y0


def test_kit_sizes_are_drawn(kit):
    _, text = pixel_tcl(kit)
    for device in ("rst", "sh", "sf", "sel"):
        size = kit["sizes"]["pixel"][device]
        assert gate(text, device) == (to_nm(size["w"]), to_nm(size["l"]))
    csn = kit["sizes"]["pixel"]["csn"]
    assert mim(text) == (to_nm(csn["w"]), to_nm(csn["l"]))
    w, h = photodiode(text)
    assert w * h / 1e6 == pytest.approx(kit["sizes"]["pixel"]["pd"]["area"])
    assert 2 * (w + h) / 1e3 == pytest.approx(kit["sizes"]["pixel"]["pd"]["perim"])


@pytest.mark.parametrize("device,key,value", [("rst", "w", 2.0), ("sh", "l", 0.8),
                                               ("sf", "w", 1.5), ("sel", "l", 1.0)])
def test_changed_device_size_changes_the_tcl(kit, device, key, value):
    _, before = pixel_tcl(kit)
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"][device][key] = value
    _, after = pixel_tcl(k)
    assert after != before
    w, l = gate(after, device)
    assert (w if key == "w" else l) == to_nm(value)


def test_changed_photodiode_size_changes_the_tcl(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["pd"].update(area=30.0, perim=22.0)
    _, text = pixel_tcl(k)
    assert photodiode(text) == (5000, 6000)     # upright: w <= h


@pytest.mark.parametrize("w,l", [(8.0, 5.0), (5.0, 8.0)], ids=["wide", "tall"])
def test_changed_mim_size_changes_the_tcl(kit, w, l):
    """Unequal W and L in both orders: W is drawn along x and L along y, not the other way."""
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["csn"].update(w=w, l=l)
    d, text = pixel_tcl(k)
    assert mim(text) == (to_nm(w), to_nm(l))
    cell = d.bbox()
    assert d.on_layer("metal4")[0].rect.grow(200).union(cell) == cell   # the cell grows with it


@pytest.mark.parametrize("tall", ["rst", "sel"])
def test_lines_clear_the_tallest_device_and_low_wires_the_lowest(kit, tall):
    """Unequal W in both orders: the first line is above the tallest diffusion and the
    photodiode, and the li wires under the row are below every diffusion."""
    k = copy.deepcopy(kit)
    for device in ("rst", "sh", "sf", "sel"):
        k["sizes"]["pixel"][device]["w"] = 2.5 if device == tall else 0.5
    d, _ = pixel_tcl(k)
    diffs = [s.rect for s in d.on_layer("mvndiff") + d.on_layer("mvpdiff")]
    pd = d.on_layer("ndiode")[0].rect
    lines = [s.rect for s in d.shapes if s.role.endswith(" line") and s.layer == "metal1"]
    low = [s.rect for s in d.shapes if s.role in ("sn wire", "pd wire")]
    assert len(lines) == 4 and low
    assert min(r.y0 for r in lines) > max(r.y1 for r in diffs)
    assert min(r.y0 for r in lines) > pd.y1
    assert min(r.y0 for r in diffs) > max(r.y1 for r in low if r.h == 170)


def test_device_taller_than_the_photodiode_raises_the_lines(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["sf"]["w"] = 5.0
    d, _ = pixel_tcl(k)
    sf = next(s.rect for s in d.shapes if s.role == "XSF gate")
    pd = d.on_layer("ndiode")[0].rect
    lines = [s.rect for s in d.shapes if s.role.endswith(" line") and s.layer == "metal1"]
    assert sf.y1 > pd.y1 and min(r.y0 for r in lines) > sf.y1


def test_more_than_one_finger_is_an_error(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["sf"]["nf"] = 2
    with pytest.raises(LayoutError, match="one finger"):
        pixel_tcl(k)


def test_off_grid_size_is_an_error(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["sh"]["w"] = 1.0012
    with pytest.raises(LayoutError, match="grid"):
        pixel_tcl(k)


def test_missing_size_is_an_error(kit):
    k = copy.deepcopy(kit)
    del k["sizes"]["pixel"]["sel"]["l"]
    with pytest.raises(LayoutError, match="sel"):
        pixel_tcl(k)


def test_garbled_photodiode_size_is_an_error(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["pd"]["area"] = "25 um2"
    with pytest.raises(LayoutError, match="pd"):
        pixel_tcl(k)


def test_photodiode_no_rectangle_fits_is_an_error():
    with pytest.raises(LayoutError, match="no rectangle"):
        pd_sides_nm(30.0, 10.0)      # a 30 um^2 rectangle needs at least 21.9 um of perimeter


def test_photodiode_on_the_grid_within_tolerance():
    assert pd_sides_nm(0.01, 0.4) == (100, 100)          # exact on the 5 nm grid


def test_photodiode_off_the_grid_past_tolerance_is_an_error():
    with pytest.raises(LayoutError, match="0.5 %"):
        pd_sides_nm(0.000144, 0.048)                    # 12 nm sides round to 10 nm


@pytest.mark.parametrize("key", ["w", "l"])
def test_mim_just_below_its_width_rule_is_an_error(kit, key):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["csn"][key] = 0.995           # capm.1: 1.0 um
    with pytest.raises(LayoutError, match="capm.1"):
        pixel_tcl(k)


def test_mim_length_at_its_width_rule_is_drawn(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["csn"]["l"] = 1.0
    _, text = pixel_tcl(k)
    assert mim(text)[1] == 1000


def test_mim_too_narrow_to_reach_the_storage_node_via_is_an_error(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["csn"]["w"] = 1.0
    with pytest.raises(LayoutError, match="csn is too narrow"):
        pixel_tcl(k)


@pytest.mark.parametrize("change,match", [({"w": 6.0012}, "grid"), ({"l": "6 um"}, "csn"),
                                          ({"w": None}, "csn")])
def test_garbled_or_missing_mim_size_is_an_error(kit, change, match):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["csn"].update(change)
    k["sizes"]["pixel"]["csn"] = {key: v for key, v in k["sizes"]["pixel"]["csn"].items()
                                  if v is not None}
    with pytest.raises(LayoutError, match=match):
        pixel_tcl(k)
