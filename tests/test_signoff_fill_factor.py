"""Fill factor (stretch row): the photodiode's open area (extracted area less the part under li or
metal in the GDS) over the GDS cell area; the drawn figure is checked against the layout
generator's own (drawn) figure, and the GDS photodiode's area against the extracted one."""
import json

import klayout.db as kdb
import pytest

from flow import provenance
from kits.load import load_kit
from signoff import fill_factor as ff
from signoff.spice_read import SignoffError

PD = "sky130_fd_pr__diode_pw2nd_05v5"


def pd_line(area=25, perim=20):
    return f"X1 vss pd {PD} perim={perim} area={area}"


def make_inputs(tmp, generator_fill, line=None, plate=None, marker=True):
    """A 10 um x 10 um cell (its boundary on 235/4) with a 5 um x 5 um photodiode at the origin:
    diffusion 65/20 inside the diode marker 81/23, labelled pd; plate: a met1 box over it."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    top.shapes(layout.layer(235, 4)).insert(kdb.Box(0, 0, 10000, 10000))     # 100 um^2
    top.shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, 5000, 5000))       # 25 um^2
    if marker:
        top.shapes(layout.layer(81, 23)).insert(kdb.Box(0, 0, 5000, 5000))
    top.shapes(layout.layer(65, 6)).insert(kdb.Text("pd", kdb.Trans(2500, 2500)))
    if plate:
        top.shapes(layout.layer(68, 20)).insert(kdb.DBox(*plate))
    layout.write(str(tmp / "pixel.gds"))
    (tmp / "pixel-layout.json").write_text(json.dumps({"fill_factor": generator_fill}))
    (tmp / "pixel-rc.spice").write_text(
        f".subckt pixel pd vss\n{line or pd_line()}\nR1 pd a 1\n.ends pixel\n")
    return tmp


def measure(tmp):
    return ff.measure("sky130A", "pixel", tmp, tmp / "pixel-rc.spice")


def test_open_photodiode_gives_equal_drawn_and_open_figures(tmp_path):
    fill, check = measure(make_inputs(tmp_path, 0.25))
    assert fill == pytest.approx(25.0) and check["pass"]
    assert check["drawn_fill_pct"] == pytest.approx(25.0) and check["covered_um2"] == 0


def test_covered_part_lowers_the_open_figure_only(tmp_path):
    """1 um^2 of the 25 um^2 under met1: open 24 %, drawn 25 %, and the generator's drawn
    25 % is compared with the drawn figure."""
    fill, check = measure(make_inputs(tmp_path, 0.25, plate=(0, 0, 1, 1)))
    assert fill == pytest.approx(24.0) and check["open_fill_pct"] == pytest.approx(24.0)
    assert check["drawn_fill_pct"] == pytest.approx(25.0)
    assert check["covered_um2"] == pytest.approx(1.0) and check["open_area_um2"] == pytest.approx(24.0)
    assert check["pass"] and check["generator_agrees"]


def test_generator_is_not_compared_with_the_open_figure(tmp_path):
    """A generator figure equal to the open figure (24 %) is 4 % off the drawn one: a fail."""
    _, check = measure(make_inputs(tmp_path, 0.24, plate=(0, 0, 1, 1)))
    assert not check["generator_agrees"] and not check["pass"]


@pytest.mark.parametrize("generator, ok", [(0.2512, True), (0.2488, True), (0.2513, False), (0.2487, False)])
def test_generator_figure_just_inside_and_just_past_half_a_percent(tmp_path, generator, ok):
    _, check = measure(make_inputs(tmp_path, generator))
    assert check["generator_agrees"] is ok and check["gds_area_agrees"]
    assert check["pass"] is ok


@pytest.mark.parametrize("area, ok", [(25.12, True), (24.88, True), (25.13, False), (24.87, False)])
def test_gds_photodiode_area_just_inside_and_just_past_half_a_percent(tmp_path, area, ok):
    """The extracted area above and below the GDS's 25 um^2 (the generator set to agree)."""
    _, check = measure(make_inputs(tmp_path, area / 100, line=pd_line(area=area)))
    assert check["generator_agrees"]
    assert check["gds_area_agrees"] is ok and check["pass"] is ok
    assert check["photodiode_area_gds_um2"] == 25.0 and check["photodiode_area_um2"] == area


def cli(tmp):
    return ff.main(["sky130A", "pixel", "--layout", str(tmp), "--rc", str(tmp / "pixel-rc.spice"),
                    "--build", str(tmp / "build")])


def test_cli_fails_on_disagreement_and_writes_nothing(tmp_path):
    make_inputs(tmp_path, 0.5)
    assert cli(tmp_path) == 1 and not (tmp_path / "build").exists()


def test_cli_writes_a_stretch_result_with_both_figures(tmp_path):
    make_inputs(tmp_path, 0.25, plate=(0, 0, 1, 1))
    assert cli(tmp_path) == 0
    data = json.loads((tmp_path / "build" / "sky130A" / "results" / "fill_factor-extracted.json").read_text())
    assert data["row"] == "fill_factor" and data["unit"] == "%" and data["points"][0]["value"] == 24.0
    assert data["check"]["drawn_fill_pct"] == 25.0 and data["check"]["open_fill_pct"] == 24.0
    assert data["kit_version"] == provenance.kit_version(load_kit("sky130A"))
    assert data["command"] and data["commit"]


def test_cli_unreadable_kit_version_fails(tmp_path, monkeypatch):
    make_inputs(tmp_path, 0.25)

    def no_version(kit):
        raise provenance.VersionError("kit version file unreadable: (test)")
    monkeypatch.setattr(provenance, "kit_version", no_version)
    assert cli(tmp_path) == 1 and not (tmp_path / "build").exists()


@pytest.mark.parametrize("line", ["R9 pd vss 1", f"X1 vss pd {PD} perim=20"])
def test_no_photodiode_or_no_area_fails(tmp_path, line):
    make_inputs(tmp_path, 0.25, line)
    with pytest.raises(SignoffError):
        measure(tmp_path)


def test_no_diode_marker_in_the_gds_fails(tmp_path):
    make_inputs(tmp_path, 0.25, marker=False)
    with pytest.raises(SignoffError, match="no photodiode"):
        measure(tmp_path)


def test_garbled_gds_fails(tmp_path):
    make_inputs(tmp_path, 0.25)
    (tmp_path / "pixel.gds").write_bytes(b"not a gds")
    with pytest.raises(SignoffError):
        measure(tmp_path)


def test_missing_generator_figure_fails(tmp_path):
    make_inputs(tmp_path, 0.25)
    (tmp_path / "pixel-layout.json").unlink()
    with pytest.raises(SignoffError, match="missing"):
        measure(tmp_path)
