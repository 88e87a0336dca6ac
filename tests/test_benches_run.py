"""Real ngspice runs at tt 27 C (a few seconds each, two at a time): the schematic stage, the
extracted stage with a stand-in RC pixel, and the failure paths of the runner."""
import json

import pytest

from benches import run
from conftest import CASES

TT = [{"corner": "tt", "temp_c": 27}]
KEYS = ["kit", "row", "stage", "unit", "command", "commit", "points", "check"]
POINT_KEYS = ["corner", "temp_c", "value", "run", "check"]


@pytest.fixture(autouse=True)
def two_workers(monkeypatch):
    monkeypatch.setenv("RASTEL_JOBS", "2")


def result(build, row, stage):
    return json.loads((build / "sky130A" / "results" / f"{row}-{stage}.json").read_text())


def test_tt_schematic_then_extracted(tmp_path):
    # The extracted stage needs the schematic results: without them it fails before simulating.
    assert run.main(["sky130A", "--stage", "extracted", "--pixel",
                     str(CASES / "benches" / "pixel_rc.spice"), "--build", str(tmp_path)]) == 1
    assert run.run_benches("sky130A", "schematic", tmp_path, corners=TT) == 0
    gain, current = result(tmp_path, "chain_gain", "schematic"), result(tmp_path, "bias_current",
                                                                        "schematic")
    assert list(gain) == KEYS and list(gain["points"][0]) == POINT_KEYS
    assert gain["unit"] == "V/V" and current["unit"] == "A"
    (point,) = gain["points"]
    assert point["run"] == "runs/chain_gain-schematic-tt-27"
    assert 0.78 < point["value"] < 0.83 and point["check"]["pass"] and gain["check"]["pass"]
    assert (tmp_path / "sky130A" / point["run"] / "ngspice.log").is_file()
    assert 2.8e-6 < current["points"][0]["value"] < 3.1e-6

    pixel = CASES / "benches" / "pixel_rc.spice"
    assert run.run_benches("sky130A", "extracted", tmp_path, pixel=pixel, corners=TT) == 0
    ext = result(tmp_path, "chain_gain", "extracted")["points"][0]
    assert ext["check"]["schematic"]["reference"] == point["value"]
    assert ext["check"]["op_point"]["node"] == "pd"


def test_missing_measurement_fails_the_run_and_removes_a_stale_result(tmp_path):
    stale = tmp_path / "sky130A" / "results" / "chain_gain-schematic.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    pixel = CASES / "benches" / "pixel_renamed_devices.spice"   # no xpix.xsf: vectors missing
    failures = run.run_benches("sky130A", "schematic", tmp_path, pixel=pixel, corners=TT,
                               benches=("chain_gain",))
    assert failures == 1 and not stale.exists()
    log = (tmp_path / "sky130A" / "runs" / "chain_gain-schematic-tt-27" / "ngspice.log").read_text()
    assert "no such device" in log.lower() or "not available" in log.lower()


def test_cli_errors_exit_non_zero(tmp_path):
    assert run.main(["nokit", "--stage", "schematic", "--build", str(tmp_path)]) == 1
    swapped = CASES / "benches" / "pixel_ports_swapped.spice"
    assert run.main(["sky130A", "--stage", "schematic", "--pixel", str(swapped),
                     "--build", str(tmp_path)]) == 1
    with pytest.raises(SystemExit):
        run.main(["sky130A", "--stage", "layout", "--build", str(tmp_path)])


def test_cells_rendered_only_when_changed(tmp_path):
    from kits.load import load_kit
    kit = load_kit("sky130A")
    run.render_cells(kit, tmp_path)
    pixel = tmp_path / "pixel.spice"
    stamp = pixel.stat().st_mtime_ns
    run.render_cells(kit, tmp_path)
    assert pixel.stat().st_mtime_ns == stamp
    pixel.write_text("* stale\n")
    run.render_cells(kit, tmp_path)
    assert ".subckt pixel" in pixel.read_text()
