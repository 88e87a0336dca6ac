"""The pixel layout takes its sizes from the kit's size set: a changed size changes the Tcl."""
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


def gate(text, device):
    """(W, L) in nm of the gate drawn for XDEVICE, read back from the Tcl."""
    rects = [r for r in tcl_paint(text, "mvnfet") if r[5] == f"X{device.upper()} gate"]
    assert len(rects) == 1
    x0, y0, x1, y1 = rects[0][:4]
    return y1 - y0, x1 - x0


def photodiode(text):
    rects = tcl_paint(text, "ndiode")
    assert len(rects) == 1
    x0, y0, x1, y1 = rects[0][:4]
    return x1 - x0, y1 - y0


def test_kit_sizes_are_drawn(kit):
    _, text = pixel_tcl(kit)
    for device in ("rst", "sh", "sf", "sel"):
        size = kit["sizes"]["pixel"][device]
        assert gate(text, device) == (to_nm(size["w"]), to_nm(size["l"]))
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


@pytest.mark.parametrize("tall", ["rst", "sel"])
def test_lines_clear_the_tallest_device_and_low_wires_the_lowest(kit, tall):
    """Unequal W in both orders: the first line is above the tallest diffusion, the li wires
    under the row are below every diffusion, and no diffusion rises above the photodiode."""
    k = copy.deepcopy(kit)
    for device in ("rst", "sh", "sf", "sel"):
        k["sizes"]["pixel"][device]["w"] = 2.5 if device == tall else 0.5
    d, _ = pixel_tcl(k)
    diffs = [s.rect for s in d.on_layer("mvndiff")]
    pd = d.on_layer("ndiode")[0].rect
    lines = [s.rect for s in d.shapes if s.role.endswith(" line") and s.layer == "metal1"]
    low = [s.rect for s in d.shapes if s.role in ("sn wire", "pd wire")]
    assert len(lines) == 4 and low
    assert min(r.y0 for r in lines) > max(r.y1 for r in diffs)
    assert min(r.y0 for r in diffs) > max(r.y1 for r in low if r.h == 170)
    assert max(r.y1 for r in diffs) <= pd.y1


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


def test_photodiode_too_small_for_the_device_row_is_an_error(kit):
    k = copy.deepcopy(kit)
    k["sizes"]["pixel"]["sf"]["w"] = 5.0                  # as tall as the photodiode
    with pytest.raises(LayoutError, match="photodiode"):
        pixel_tcl(k)
