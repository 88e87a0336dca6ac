"""Layout fault patches (tests/cases/faults/): each applies to a copy of layout/ and makes
the geometric change its sign-off check is meant to catch. No tool runs here (the sign-off tests
run the checks; tests/test_faults.py runs each patch's check on a copy); this keeps the patches
applying, and doing what they say, as layout/pixel.py changes.
"""
import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from kits.load import load_kit
from layout import rules as R
from layout.geometry import Rect
from layout.pixel import pixel_drawing

PATCHES = CASES / "faults"
DUMP = ("import json; from kits.load import load_kit; from layout.pixel import pixel_drawing; "
        "d = pixel_drawing(load_kit('sky130A')); "
        "print(json.dumps([[s.layer, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1, s.net, s.role] "
        "for s in d.shapes]))")


def patched_shapes(tmp_path, patch):
    """Shapes drawn by a copy of layout/ with the patch applied: [(layer, Rect, net, role)]."""
    for folder in ("kits", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    proc = subprocess.run(["git", "apply", str(PATCHES / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, f"{patch} does not apply: {proc.stderr}"
    proc = subprocess.run([sys.executable, "-c", DUMP], cwd=tmp_path, capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stderr
    return [(l, Rect(x0, y0, x1, y1), n, r) for l, x0, y0, x1, y1, n, r in json.loads(proc.stdout)]


def shapes_now():
    return [(s.layer, s.rect, s.net, s.role) for s in pixel_drawing(load_kit("sky130A")).shapes]


def touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def li_joined(shapes, role_a, role_b):
    """Whether the li shapes named role_a and role_b are joined through li."""
    li = [rect for layer, rect, _, _ in shapes if layer == "locali"]
    start = next(i for i, s in enumerate(shapes) if s[0] == "locali" and s[3] == role_a)
    goal = next(i for i, s in enumerate(shapes) if s[0] == "locali" and s[3] == role_b)
    index = [i for i, s in enumerate(shapes) if s[0] == "locali"]
    seen, todo = {start}, [start]
    while todo:
        cur = shapes[todo.pop()][1]
        for i, rect in zip(index, li):
            if i not in seen and touch(cur, rect):
                seen.add(i)
                todo.append(i)
    return goal in seen


def pd_to_rst_well_gap(shapes):
    pd = next(rect for layer, rect, _, _ in shapes if layer == "ndiode")
    well = next(rect for layer, rect, _, role in shapes if role == "n-well of RST and SH")
    rst = next(rect for layer, rect, _, role in shapes if role == "XRST left diffusion")
    assert well.x0 <= rst.x0          # the well lies between the photodiode and RST
    return well.x0 - pd.x1


def diffusion_gaps(shapes):
    """Gaps between the diffusions of RST and SH, and of SF and SEL."""
    def diff(device, side):
        return next(rect for _, rect, _, role in shapes if role == f"{device} {side} diffusion")
    return [diff(b, "left").x0 - diff(a, "right").x1 for a, b in (("XRST", "XSH"),
                                                                  ("XSF", "XSEL"))]


def row_col_vias(shapes):
    row = next(rect for layer, rect, _, role in shapes if role == "row line")
    col = next(rect for layer, rect, _, role in shapes if role == "col line")
    return [rect for layer, rect, _, _ in shapes
            if layer == "via1" and touch(rect, row) and touch(rect, col)]


def test_sample_switch_opened(tmp_path):
    assert li_joined(shapes_now(), "XRST right contact li", "XSH left contact li")
    shapes = patched_shapes(tmp_path, "sample_switch_opened_in_layout.patch")
    assert not li_joined(shapes, "XRST right contact li", "XSH left contact li")


def test_row_select_shorted_to_column(tmp_path):
    assert row_col_vias(shapes_now()) == []
    assert len(row_col_vias(patched_shapes(tmp_path, "row_select_shorted_to_column.patch"))) == 1


def test_photodiode_to_reset_spacing_cut_below_the_rule(tmp_path):
    assert pd_to_rst_well_gap(shapes_now()) >= R.NDIFF_TO_NWELL
    gap = pd_to_rst_well_gap(patched_shapes(tmp_path, "photodiode_to_reset_spacing_cut.patch"))
    assert gap == R.NDIFF_TO_NWELL - 10            # 0.33 um: just past the 0.34 um rule


def test_spacing_cut_below_the_rule(tmp_path):
    assert min(diffusion_gaps(shapes_now())) >= 300
    assert diffusion_gaps(patched_shapes(tmp_path, "spacing_cut.patch")) == [290, 290]


def test_light_shield_removed(tmp_path):
    assert [role for layer, _, _, role in shapes_now() if layer == "metal4"] == ["light shield"]
    shapes = patched_shapes(tmp_path, "light_shield_removed.patch")
    assert not any(layer == "metal4" for layer, _, _, _ in shapes)
    assert any(net == "sn" for _, _, net, _ in shapes)


def test_net_opened_leaves_the_follower_drain_off_vdd(tmp_path):
    role = "SF drain to vdd met2 strap"
    assert any(r == role for _, _, _, r in shapes_now())
    assert not any(r == role for _, _, _, r in patched_shapes(tmp_path,
                                                              "net_opened_in_layout.patch"))


def test_key_device_missized_doubles_the_follower_width(tmp_path):
    def sf_w(shapes):
        return next(rect.h for _, rect, _, role in shapes if role == "XSF gate")
    assert sf_w(patched_shapes(tmp_path, "key_device_missized.patch")) == 2 * sf_w(shapes_now())


def test_patch_that_does_not_apply_is_an_error(tmp_path):
    with pytest.raises(AssertionError, match="does not apply"):
        patched_shapes(tmp_path, "no_such_fault.patch")
