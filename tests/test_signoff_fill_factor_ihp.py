"""Fill factor on ihp-sg13g2: the photodiode's area read from the RC netlist in the kit file's own
diode form (spice.diode: `w={w}u l={l}u`, metres), the GDS part through the ihp-sg13g2 layer
table (Activ inside Recog.diode, covered by any metal)."""
import json

import pytest

from conftest import CASES
from kits.load import load_kit
from signoff import fill_factor as ff
from signoff.spice_read import SignoffError

import sys
sys.path.insert(0, str(CASES / "signoff_shield_ihp"))
import shield_cell as cell  # noqa: E402

KIT = load_kit("ihp-sg13g2")
PD = KIT["devices"]["photodiode"]


def pd_line(w="5u", l="5u"):
    return f"X1 vss pd {PD} w={w} l={l}"


def make_inputs(tmp, generator_fill, line=None, shapes=None):
    """The shield tests' cell (its bounding box: the vss rail -10..8 um wide, -3..6.5 um tall
    with the shield) with its 5 um x 5 um photodiode, the generator's figure and an RC netlist."""
    cell.write_gds(tmp / "pixel.gds", shapes=shapes)
    (tmp / "pixel-layout.json").write_text(json.dumps({"fill_factor": generator_fill}))
    (tmp / "pixel-rc.spice").write_text(
        f".subckt pixel pd vss\n{line or pd_line()}\nR1 pd a 1\n.ends pixel\n")
    return tmp


CELL_UM2 = 18.0 * 9.5          # x -10 .. 8 (rail), y -3 .. 6.5 (rail .. shield)
DRAWN = 25.0 / CELL_UM2


def measure(tmp):
    return ff.measure("ihp-sg13g2", "pixel", tmp, tmp / "pixel-rc.spice")


def test_kit_form_gives_area_from_w_and_l():
    assert ff.diode_form(KIT["spice"]["diode"]) == ({"w": ("w", 1e-6), "l": ("l", 1e-6)}, "w*l")


def test_drawn_and_open_figures(tmp_path):
    fill, check = measure(make_inputs(tmp_path, DRAWN))
    assert check["pass"] and check["cell_area_um2"] == pytest.approx(CELL_UM2)
    assert check["photodiode_area_um2"] == pytest.approx(25.0)
    assert check["photodiode_area_gds_um2"] == 25.0
    assert check["covered_um2"] == pytest.approx(cell.M1_OVER_DIODE_UM2)
    assert fill == pytest.approx(100 * (25.0 - cell.M1_OVER_DIODE_UM2) / CELL_UM2)


@pytest.mark.parametrize("w,ok", [("5.025u", True), ("4.976u", True), ("5.026u", False),
                                  ("4.974u", False), ("5.025e-6", True), ("5.026e-6", False)])
def test_extracted_area_just_inside_and_just_past_half_a_percent(tmp_path, w, ok):
    width = float(w.rstrip("u")) * (1 if w.endswith("u") else 1e6)
    _, check = measure(make_inputs(tmp_path, width * 5 / CELL_UM2, line=pd_line(w=w)))
    assert check["generator_agrees"]
    assert check["gds_area_agrees"] is ok and check["pass"] is ok
    assert check["photodiode_area_um2"] == pytest.approx(width * 5)


@pytest.mark.parametrize("line,match", [
    (f"D1 pd vss {PD} A=25p P=20u", "without w="),
    (f"X1 vss pd {PD} w=5u", "without l="),
    (f"X1 vss pd {PD} w=five l=5u", "is not a number"),
    ("R9 pd vss 1", f"no {PD}"),
])
def test_other_forms_or_no_photodiode_fail(tmp_path, line, match):
    make_inputs(tmp_path, DRAWN, line)
    with pytest.raises(SignoffError, match=match):
        measure(tmp_path)


def test_a_diode_form_without_size_fails():
    with pytest.raises(SignoffError, match="neither area= nor w= and l="):
        ff.diode_form("X{name} {anode} {cathode} {model}")
    with pytest.raises(SignoffError, match="unit 'n'"):
        ff.diode_form("X{name} {anode} {cathode} {model} w={w}n l={l}n")


def test_no_diode_marker_fails(tmp_path):
    make_inputs(tmp_path, DRAWN)
    cell.write_gds(tmp_path / "pixel.gds", marker=None)
    with pytest.raises(SignoffError, match="no photodiode"):
        measure(tmp_path)
