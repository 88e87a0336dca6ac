"""The noise budget with real ngspice runs at tt 27 C (about 8 s each): the rendered pixel with
the kit as it is, and a self-written RC-style pixel (PMOS switches, MIM on sn, ports in another
order) at the extracted stage."""
import json

import pytest

from benches import noise_budget as nb
from conftest import CASES
from kits.load import load_kit
from test_benches_noise_budget import fixture_kit

TT = [{"corner": "tt", "temp_c": 27}]


@pytest.fixture(autouse=True)
def tt_only(monkeypatch):
    monkeypatch.setenv("RASTEL_JOBS", "2")
    monkeypatch.setattr(nb, "bench_points", lambda kit, which: [dict(p) for p in TT])


def _result(build, stage):
    return json.loads((build / "sky130A" / "budget" / f"noise_budget-{stage}.json").read_text())


def test_schematic_at_tt_27(tmp_path, capsys):
    assert nb.run_budget("sky130A", "schematic", tmp_path) == nb.EXIT_PASS
    data = _result(tmp_path, "schematic")
    (p,) = data["points"]
    assert set(p["terms_v2"]) == set(nb.TERMS) and all(v > 0 for v in p["terms_v2"].values())
    assert p["met"] and p["check"]["pass"] and data["kit_version"].startswith("sky130A: ")
    assert p["loaded"]["noise_budget"] == {"section": "tt", "markers": {"combined": 0.0}, "temp_c": 27.0}
    kit = load_kit("sky130A")
    # SN's capacitance is the kit's MIM and a little more; the hold caps likewise.
    assert 1.0 < p["capacitances_f"]["sn_signal"] / p["hand_capacitances_f"]["sn"] < 1.10
    assert 1.0 < p["capacitances_f"]["hold_vs"] / p["hand_capacitances_f"]["hold"] < 1.10
    assert kit["sizes"]["pixel"]["csn"]["w"] > 0
    assert "noise_budget schematic tt 27 C: SN kT/C signal" in capsys.readouterr().out


def test_extracted_stand_in_pixel_connected_by_port_name(tmp_path, monkeypatch):
    kit = fixture_kit()                       # MIM 6 um x 6 um, as the stand-in pixel draws it
    monkeypatch.setattr(nb, "load_kit", lambda name: kit)
    pixel = CASES / "noise_budget" / "pixel_rc_mim.spice"
    assert nb.run_budget("sky130A", "extracted", tmp_path, pixel) == nb.EXIT_PASS
    data = _result(tmp_path, "extracted")
    (p,) = data["points"]
    assert p["check"]["pass"] and p["met"]
    # Every noise source, the RC pixel's resistors included, lies in one of the cells' groups.
    assert set(p["followers_v"]["signal"]["groups"]) == {"pixel", "sink", "buffer",
                                                         "sample_hold"}
    deck = (tmp_path / "sky130A" / "runs" / "noise_budget-extracted-tt-27" / "deck.sp").read_text()
    assert "XPIX_S 0 pd_s col_s row sh rst vrst vdd pixel" in deck
    assert 0.70 < p["gains"]["signal"] < 0.80


def test_schematic_at_tt_27_writes_small_spectrum_files_and_judges_the_followers(tmp_path):
    assert nb.run_budget("sky130A", "schematic", tmp_path) == nb.EXIT_PASS
    folder = tmp_path / "sky130A" / "runs" / "noise_budget-schematic-tt-27"
    for tag in ("s", "r"):
        assert 0 < (folder / nb.SPECTRUM_FILE.format(tag=tag)).stat().st_size < 100_000
    (p,) = _result(tmp_path, "schematic")["points"]
    assert p["check"]["tail_signal"]["pass"] and p["check"]["tail_signal"]["value"] < 1e-4


def test_ihp_schematic_at_tt_27_passes_with_its_flat_mim_resistor(tmp_path):
    assert nb.run_budget("ihp-sg13g2", "schematic", tmp_path) == nb.EXIT_PASS
    data = json.loads((tmp_path / "ihp-sg13g2" / "budget" /
                       "noise_budget-schematic.json").read_text())
    (p,) = data["points"]
    assert p["check"]["pass"] and p["met"]
    for what in ("signal", "reset"):
        assert p["check"][f"tail_{what}"]["value"] < 1e-4
        assert p["tails"][what]["sample_hold"]["value"] is None      # recorded, not judged
    assert nb.summary_lines(tmp_path, "ihp-sg13g2", stages=("schematic",))[1]
