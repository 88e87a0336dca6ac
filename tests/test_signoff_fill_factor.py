"""Fill factor (stretch row): extracted photodiode area over the GDS cell area, checked against
the layout generator's own figure."""
import json

import klayout.db as kdb
import pytest

from signoff import fill_factor as ff
from signoff.spice_read import SignoffError

PD = "sky130_fd_pr__diode_pw2nd_05v5"


def make_inputs(tmp, generator_fill, pd_line=f"X1 vss pd {PD} perim=20 area=25"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    top.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 10000, 10000))    # 100 um^2
    layout.write(str(tmp / "pixel.gds"))
    (tmp / "pixel-layout.json").write_text(json.dumps({"fill_factor": generator_fill}))
    (tmp / "pixel-rc.spice").write_text(f".subckt pixel pd vss\n{pd_line}\nR1 pd a 1\n.ends pixel\n")
    return tmp


def test_agreeing_figures_give_the_fill_factor(tmp_path):
    fill, check = ff.measure("sky130A", "pixel", make_inputs(tmp_path, 0.25), tmp_path / "pixel-rc.spice")
    assert fill == pytest.approx(25.0) and check["pass"]


@pytest.mark.parametrize("generator, ok", [(0.2512, True), (0.2488, True), (0.2513, False), (0.2487, False)])
def test_generator_figure_just_inside_and_just_past_half_a_percent(tmp_path, generator, ok):
    _, check = ff.measure("sky130A", "pixel", make_inputs(tmp_path, generator), tmp_path / "pixel-rc.spice")
    assert check["pass"] is ok


def test_cli_fails_on_disagreement_and_writes_nothing(tmp_path):
    make_inputs(tmp_path, 0.5)
    rc = ff.main(["sky130A", "pixel", "--layout", str(tmp_path), "--rc", str(tmp_path / "pixel-rc.spice"),
                  "--build", str(tmp_path / "build")])
    assert rc == 1 and not (tmp_path / "build").exists()


def test_cli_writes_a_stretch_result(tmp_path):
    make_inputs(tmp_path, 0.25)
    assert ff.main(["sky130A", "pixel", "--layout", str(tmp_path), "--rc", str(tmp_path / "pixel-rc.spice"),
                    "--build", str(tmp_path / "build")]) == 0
    data = json.loads((tmp_path / "build" / "sky130A" / "results" / "fill_factor-extracted.json").read_text())
    assert data["row"] == "fill_factor" and data["unit"] == "%" and data["points"][0]["value"] == 25.0


@pytest.mark.parametrize("pd_line", ["R9 pd vss 1", f"X1 vss pd {PD} perim=20"])
def test_no_photodiode_or_no_area_fails(tmp_path, pd_line):
    make_inputs(tmp_path, 0.25, pd_line)
    with pytest.raises(SignoffError):
        ff.measure("sky130A", "pixel", tmp_path, tmp_path / "pixel-rc.spice")


def test_garbled_gds_fails(tmp_path):
    make_inputs(tmp_path, 0.25)
    (tmp_path / "pixel.gds").write_bytes(b"not a gds")
    with pytest.raises(SignoffError):
        ff.measure("sky130A", "pixel", tmp_path, tmp_path / "pixel-rc.spice")


def test_missing_generator_figure_fails(tmp_path):
    make_inputs(tmp_path, 0.25)
    (tmp_path / "pixel-layout.json").unlink()
    with pytest.raises(SignoffError, match="missing"):
        ff.measure("sky130A", "pixel", tmp_path, tmp_path / "pixel-rc.spice")
