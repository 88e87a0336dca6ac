"""LVS gate with the real Magic 8.3 and netgen on the test cell lvs2t (sky130A).

The layout is drawn once per module by tests/cases/signoff_lvs/lvs2t.tcl (two 3.3 V NMOS and a
pw2nd diode from the kit's generators, straps and port labels) and written to lvs2t.gds in a
fresh Magic session; the gate reads only that GDS. Each reference below is
tests/cases/signoff_lvs/lvs2t.spice with one stated change. One gate run takes about a second.
"""
import json
import shutil

import pytest

from conftest import CASES, path_without
from flow.tools import run
from kits.load import load_kit
from signoff import lvs
from signoff.magic_run import magicrc, tcl_guard

CASE = CASES / "signoff_lvs"
REF = (CASE / "lvs2t.spice").read_text()
M2 = "XM2 m g2 y vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1"
D1 = "XD1 vss a sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8"
PORTS = ".subckt lvs2t a g1 g2 y vss"


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """A folder holding lvs2t.gds only: drawn by lvs2t.tcl, then `load lvs2t; gds write`."""
    draw = tmp_path_factory.mktemp("lvs2t-draw")
    shutil.copy(CASE / "lvs2t.tcl", draw)
    rc = magicrc(load_kit("sky130A"))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "lvs2t.tcl"], cwd=draw,
        log=draw / "draw.log")
    assert (draw / "lvs2t.mag").is_file()
    (draw / "write_gds.tcl").write_text(tcl_guard("load lvs2t\nselect top cell\n"
                                                  "gds write lvs2t.gds\n"))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "write_gds.tcl"], cwd=draw,
        log=draw / "write_gds.log")
    folder = tmp_path_factory.mktemp("lvs2t-layout")
    shutil.copy(draw / "lvs2t.gds", folder)
    return folder


def changed(old, new):
    assert old in REF, old
    return REF.replace(old, new)


def run_lvs(tmp_path, layout, reference_text=REF, env_path=None):
    ref = tmp_path / "ref.spice"
    if reference_text is not None:
        ref.write_text(reference_text)
    out = tmp_path / "signoff"
    code = lvs.main(["sky130A", "lvs2t", "--layout", str(layout), "--reference", str(ref),
                     "--out", str(out), "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / "lvs2t-lvs.json").read_text())


def test_matching_pair_passes(tmp_path, layout):
    code, result = run_lvs(tmp_path, layout)
    assert code == 0, result["summary"]
    assert result["pass"] is True and result["match"] is True and result["reasons"] == []
    assert result["property_errors"] == [] and result["pin_errors"] == []
    assert result["port_order"] == {"layout": ["a", "g1", "g2", "y", "vss"],
                                    "reference": ["a", "g1", "g2", "y", "vss"], "differs": [],
                                    "pass": True}
    assert result["kit_version"].startswith("sky130A: ") and result["commit"]
    assert [w["text"] for w in result["extraction_warnings_allowed"]] == [
        "Could not determine device boundary"]
    assert result["diode_unit_fix"] == {"side": "extracted", "lines": 1}
    assert "magic 8." in result["tool"] and "netgen 1." in result["tool"]
    fixed = (tmp_path / "run" / "lvs2t-lvs-units.spice").read_text()
    assert "sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4" in fixed


def within_netgen_tolerance(a, b, tol=0.01):
    """The sky130A setup's rule, as docs/flow-notes.md states it: |a-b| over the mean of the two
    within tol."""
    return abs(a - b) / ((a + b) / 2) <= tol


# MOS W and L: the sky130A setup allows 1 % of the mean of the two values. The layout draws
# W=1, L=0.5; the reference's M2 is changed just past and just inside the limit, above and below
# nominal. The other two devices stay equal.
@pytest.mark.parametrize("prop,value,ok", [
    ("w", 1.0101, False), ("w", 1.0100, True),       # above nominal: 1.005 %, 0.995 %
    ("w", 0.9900, False), ("w", 0.9901, True),       # below nominal: 1.005 %, 0.995 %
    ("l", 0.50505, False), ("l", 0.5050, True),
    ("l", 0.4950, False), ("l", 0.49505, True),
])
def test_mos_size_each_side_of_tolerance(tmp_path, layout, prop, value, ok):
    nominal = {"w": 1.0, "l": 0.5}[prop]
    assert within_netgen_tolerance(value, nominal) is ok      # the case is where it says
    new = "W=1 L=0.5".replace(f"{prop.upper()}={nominal:g}", f"{prop.upper()}={value}")
    code, result = run_lvs(tmp_path, layout, changed(M2, M2.replace("W=1 L=0.5", new)))
    assert result["match"] is True          # netgen prints a match either way
    assert result["pass"] is ok and code == (0 if ok else 1), result["summary"]
    if ok:
        assert result["property_errors"] == []
    else:
        [err] = result["property_errors"]
        assert err["device"] == "M2" and err["properties"] == [prop]
        assert err["reference"]["values"][prop] == f"{value}"
        assert f"property error on M2 (layout instance {err['layout']['instance']}): {prop}" in \
            result["summary"]


# Diode area: the setup allows 2 %; this also shows the unit fix lands on the right scale.
@pytest.mark.parametrize("area,ok", [("4.1", False), ("4.06", True)])
def test_diode_area_each_side_of_tolerance(tmp_path, layout, area, ok):
    code, result = run_lvs(tmp_path, layout, changed(D1, D1.replace("area=4", f"area={area}")))
    assert result["pass"] is ok and code == (0 if ok else 1)


def test_without_the_unit_fix_the_diode_fails(tmp_path, layout, monkeypatch):
    deck = dict(lvs.DECKS["sky130A"], diode_units=None)
    monkeypatch.setitem(lvs.DECKS, "sky130A", deck)
    code, result = run_lvs(tmp_path, layout)
    assert code == 1 and result["match"] is True
    assert result["property_errors"][0]["layout"]["values"]["area"] == "4000000000000.0"


def test_ports_swapped_on_reference_subckt_line_fail_by_port_order(tmp_path, layout):
    code, result = run_lvs(tmp_path, layout, changed(PORTS, ".subckt lvs2t a g2 g1 y vss"))
    assert code == 1 and result["pass"] is False
    # netgen alone would pass it: pins are paired by name
    assert result["match"] is True and result["pin_errors"] == []
    assert result["port_order"]["pass"] is False
    assert result["port_order"]["differs"] == [
        {"position": 2, "layout": "g1", "reference": "g2"},
        {"position": 3, "layout": "g2", "reference": "g1"}]
    assert result["reasons"] == [
        "port order: layout a g1 g2 y vss vs reference a g2 g1 y vss (position 2 layout g1 "
        "reference g2, position 3 layout g2 reference g1)"]


def test_gate_and_output_swapped_on_one_device_fail(tmp_path, layout):
    code, result = run_lvs(tmp_path, layout, changed(M2, M2.replace("m g2 y", "m y g2")))
    assert code == 1 and result["pin_errors"]
    pins = {(e["layout"], e["reference"]) for e in result["pin_errors"]}
    assert ("g2", "(no matching pin)") in pins and ("y", "(no matching pin)") in pins
    assert "unpaired pin in lvs2t/lvs2t: layout g2 vs reference (no matching pin)" in \
        result["summary"]


def test_one_extra_pin_fails(tmp_path, layout):
    code, result = run_lvs(tmp_path, layout, changed(PORTS, PORTS + " x"))
    assert code == 1 and len(result["pin_errors"]) == 1
    assert result["pin_errors"][0]["reference"] == "x"
    assert result["port_order"]["differs"] == [{"position": 6, "layout": None, "reference": "x"}]


def test_missing_device_fails(tmp_path, layout):
    code, result = run_lvs(tmp_path, layout, changed(M2 + "\n", ""))
    assert code == 1 and result["match"] is False
    assert result["net_errors"] and result["device_errors"]
    # the nets are named on each side
    assert all(e["layout"] and e["reference"] for e in result["net_errors"])
    assert "m" in result["net_errors"][0]["reference"]
    assert "bad nets: layout [" in result["summary"]
    assert {"cell": "lvs2t/lvs2t", "why": "device counts differ",
            "layout": {"sky130_fd_pr__nfet_g5v0d10v5": 2, "sky130_fd_pr__diode_pw2nd_05v5": 1},
            "reference": {"sky130_fd_pr__nfet_g5v0d10v5": 1,
                          "sky130_fd_pr__diode_pw2nd_05v5": 1}} in result["device_errors"]


@pytest.mark.parametrize("tool", ["netgen", "magic"])
def test_tool_missing_from_path_fails(tmp_path, layout, monkeypatch, tool):
    monkeypatch.setenv("PATH", path_without(tmp_path, tool))
    code, result = run_lvs(tmp_path, layout)
    assert code == 2 and result["pass"] is False
    assert f"tool not found on PATH: {tool}" in result["summary"]


@pytest.mark.parametrize("text,why", [
    (None, "missing"),
    (REF.replace(".ends lvs2t\n", ""), "cut"),
    (REF.replace(".subckt lvs2t", ".subckt other").replace(".ends lvs2t", ".ends other"),
     "no .subckt lvs2t"),
])
def test_missing_or_cut_reference_fails(tmp_path, layout, text, why):
    code, result = run_lvs(tmp_path, layout, text)
    assert code == 2 and why in result["summary"]


def test_cut_netgen_json_fails(tmp_path, layout, monkeypatch):
    real = lvs.run_netgen

    def cut_json(*args):
        version, report, json_path = real(*args)
        text = json_path.read_text()
        json_path.write_text(text[: len(text) // 2])
        return version, report, json_path

    monkeypatch.setattr(lvs, "run_netgen", cut_json)
    code, result = run_lvs(tmp_path, layout)
    assert code == 2 and "cut or garbled" in result["summary"]


def test_cut_extracted_netlist_fails(tmp_path, layout, monkeypatch):
    real = lvs.extract

    def cut_netlist(*args):
        tool, path, warnings = real(*args)
        path.write_text(path.read_text().rsplit(".ends", 1)[0])
        return tool, path, warnings

    monkeypatch.setattr(lvs, "extract", cut_netlist)
    code, result = run_lvs(tmp_path, layout)
    assert code == 2 and "cut" in result["summary"]


def test_missing_setup_file_fails(tmp_path, layout, monkeypatch):
    deck = dict(lvs.DECKS["sky130A"], setup="libs.tech/netgen/no_setup.tcl")
    monkeypatch.setitem(lvs.DECKS, "sky130A", deck)
    code, result = run_lvs(tmp_path, layout)
    assert code == 2 and "setup" in result["summary"]


def test_missing_gds_fails(tmp_path, layout):
    empty = tmp_path / "no-layout"
    empty.mkdir()
    code, result = run_lvs(tmp_path, empty)
    assert code == 2 and "GDS not found" in result["summary"]


def test_cut_gds_fails(tmp_path, layout):
    cut = tmp_path / "cut-layout"
    cut.mkdir()
    data = (layout / "lvs2t.gds").read_bytes()
    (cut / "lvs2t.gds").write_bytes(data[: len(data) // 2])
    code, result = run_lvs(tmp_path, cut)
    assert code == 2 and "cut, no ENDLIB" in result["summary"]


def test_garbled_warning_report_fails(tmp_path, layout, monkeypatch):
    real = lvs.read_feedback

    def garble(path):
        path.write_text("box 1 2 3 4\nfeedback add Could not pale\nrastel-feedback end 1\n")
        return real(path)
    monkeypatch.setattr(lvs, "read_feedback", garble)
    code, result = run_lvs(tmp_path, layout)
    assert code == 2 and "cannot parse 'feedback add Could not pale'" in result["summary"]


def test_warning_off_the_allow_list_fails_with_its_text(tmp_path, layout):
    # Without the photodiode in the reference the kit file allows the warning 0 times.
    code, result = run_lvs(tmp_path, layout, changed(D1 + "\n", ""))
    assert code == 2 and result["pass"] is False
    assert ("not on the kit file's allow-list: Could not determine device boundary at"
            in result["summary"])


def test_unknown_kit_fails_with_provenance(tmp_path, layout):
    out = tmp_path / "signoff"
    code = lvs.main(["nokit", "lvs2t", "--layout", str(layout), "--reference",
                     str(CASE / "lvs2t.spice"), "--out", str(out)])
    result = json.loads((out / "lvs2t-lvs.json").read_text())
    assert code == 2 and "nokit" in result["summary"]
    assert result["kit_version"] is None and result["command"] and result["commit"]


def test_missing_kit_version_file_fails(tmp_path, layout, monkeypatch):
    monkeypatch.setattr(lvs, "load_kit",
                        lambda name: dict(load_kit(name), version_file="no_such_version_file"))
    code, result = run_lvs(tmp_path, layout)
    assert code == 2 and result["pass"] is False
    assert "kit version file unreadable" in result["summary"] and result["kit_version"] is None
