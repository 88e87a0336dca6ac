"""LVS gate with the kit's KLayout deck (ihp-sg13g2), run for real on the test cell lvscell.

The layouts are drawn once per module by tests/cases/signoff_lvs_ihp/lvscell.py (the kit's
PCells nmosHV x2, pmosHV, dantenna, cmim; port labels carrying their index; plain taps, or the
kit's ptap1 / ntap1 PCells), one folder per variant. Each reference below is
tests/cases/signoff_lvs_ihp/lvscell.spice with one stated change. One gate run (run_lvs.py in
deep mode) takes about 5 s.
"""
import json
import os
import subprocess
import sys

import pytest

from conftest import CASES
from fault_harness import reason_given
from kits.load import load_kit
from signoff import klayout_lvs, lvs

CASE = CASES / "signoff_lvs_ihp"
REF = (CASE / "lvscell.spice").read_text()
N2 = "XN2 m b y vss sg13_hv_nmos w=1u l=0.45u ng=1"
PD = "XPD vss pd dantenna w=1u l=1u"
C1 = "XC1 ct cb cap_cmim w=2u l=2u"
PORTS = ".subckt lvscell vdd a b y pd ct cb pg pq vss"
GRID = 0.005            # the kit's drawing grid (kit file lvs.grid; checked below)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """{name: folder holding lvscell.gds} for each layout variant."""
    folders = {}
    for name, args in {"match": [], "short": ["--variant", "short"],
                       "open": ["--variant", "open"], "no_index": ["--variant", "no_index"],
                       "internal_label": ["--variant", "internal_label"],
                       "labels_swapped": ["--variant", "labels_swapped"],
                       "pcell_taps": ["--taps", "pcell"]}.items():
        folder = tmp_path_factory.mktemp(f"lvscell-{name}")
        subprocess.run([sys.executable, str(CASE / "lvscell.py"), str(folder / "lvscell.gds")]
                       + args, check=True, capture_output=True)
        folders[name] = folder
    return folders


def changed(old, new):
    assert old in REF, old
    return REF.replace(old, new)


def run_lvs(tmp_path, layout, reference_text=REF):
    ref = tmp_path / "ref.spice"
    if reference_text is not None:
        ref.write_text(reference_text)
    out = tmp_path / "signoff"
    code = lvs.main(["ihp-sg13g2", "lvscell", "--layout", str(layout), "--reference", str(ref),
                     "--out", str(out), "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / "lvscell-lvs.json").read_text())


def test_matching_pair_passes(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["match"])
    assert code == 0, result["summary"]
    assert result["pass"] is True and result["match"] is True and result["reasons"] == []
    assert result["deck_final"] == "Congratulations! Netlists match."
    assert result["port_order"]["layout"] == result["port_order"]["reference"] == \
        "vdd a b y pd ct cb pg pq vss".split()
    assert result["layout_taps"] == [] and result["reference_written"]["taps"] == []
    assert result["kit_version"].startswith("ihp-sg13g2: ") and result["commit"]
    assert result["tool"].startswith("KLayout 0.30")
    assert result["drawing_grid_um"] == GRID
    sizes = {d["reference"]["instance"]: (d["layout"]["values"], d["reference"]["values"])
             for d in result["devices"]}
    assert sizes["N2"][0]["w"] == sizes["N2"][1]["w"] == 1.0
    assert sizes["C1"][0]["a"] == sizes["C1"][1]["a"] == 4.0
    # this run's own log, one verdict
    log = (tmp_path / "run" / "lvscell.log").read_text()
    assert log.count("Netlists match") == 1


def test_relative_paths_as_make_gives_them(tmp_path, layouts, monkeypatch):
    (tmp_path / "lay").mkdir()
    (tmp_path / "lay" / "lvscell.gds").write_bytes((layouts["match"] / "lvscell.gds").read_bytes())
    (tmp_path / "ref.spice").write_text(REF)
    monkeypatch.chdir(tmp_path)
    code = lvs.main(["ihp-sg13g2", "lvscell", "--layout", "lay", "--reference", "ref.spice",
                     "--out", "b/signoff"])
    result = json.loads((tmp_path / "b" / "signoff" / "lvscell-lvs.json").read_text())
    assert code == 0, result["summary"]
    assert (tmp_path / "b" / "runs" / "lvscell-lvs" / "lvscell.lvsdb").is_file()


# MOS W and L: the deck has no tolerance; one drawing-grid step either way fails, and the
# equal size (the match above) passes. One device of five changes; the others match.
@pytest.mark.parametrize("prop,value", [("w", 1.0 + GRID), ("w", 1.0 - GRID),
                                        ("l", 0.45 + GRID), ("l", 0.45 - GRID)])
def test_one_grid_step_on_one_device_fails_on_its_property(tmp_path, layouts, prop, value):
    new = N2.replace({"w": "w=1u", "l": "l=0.45u"}[prop], f"{prop}={value:g}u")
    assert new != N2
    code, result = run_lvs(tmp_path, layouts["match"], changed(N2, new))
    assert code == 1 and result["pass"] is False and result["match"] is False
    [err] = result["property_errors"]
    assert err["device"] == "N2" and err["properties"] == [prop]
    assert err["reference"]["values"][prop] == pytest.approx(value)
    assert err["layout"]["values"][prop] == {"w": 1.0, "l": 0.45}[prop]
    assert f"property error on N2 (layout instance {err['layout']['instance']}): {prop} " \
           f"layout" in result["summary"]
    assert result["device_errors"] == []
    ok, why = reason_given("lvs", {"property": {"device": "n2", "param": prop}}, result)
    assert ok, why


def test_mim_one_grid_step_fails(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["match"], changed(C1, C1.replace("w=2u", "w=2.005u")))
    assert code == 1
    [err] = result["property_errors"]
    assert err["device"] == "C1" and "w" in err["properties"] and "a" in err["properties"]


# The photodiode: the deck's diode class allows 1 % on area and perimeter (its own tolerance).
@pytest.mark.parametrize("w,ok", [("1.011u", False), ("1.009u", True),
                                  ("0.989u", False), ("0.991u", True)])
def test_diode_each_side_of_the_decks_tolerance(tmp_path, layouts, w, ok):
    code, result = run_lvs(tmp_path, layouts["match"], changed(PD, PD.replace("w=1u", f"w={w}")))
    assert result["pass"] is ok and code == (0 if ok else 1), result["summary"]
    if not ok:
        [err] = result["property_errors"]
        assert err["device"] == "PD" and "a" in err["properties"]


def test_ports_swapped_on_reference_subckt_line_fail_by_port_order(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["match"],
                           changed(PORTS, ".subckt lvscell vdd b a y pd ct cb pg pq vss"))
    assert code == 1 and result["pass"] is False
    # the deck alone passes it: pins are paired by net
    assert result["match"] is True and result["pin_errors"] == []
    assert result["port_order"]["differs"] == [
        {"position": 2, "layout": "a", "reference": "b"},
        {"position": 3, "layout": "b", "reference": "a"}]
    assert result["reasons"] == [
        "port order: layout vdd a b y pd ct cb pg pq vss vs reference vdd b a y pd ct cb pg pq "
        "vss (position 2 layout a reference b, position 3 layout b reference a)"]
    ok, why = reason_given("lvs", {"port_order": ["a", "b"]}, result)
    assert ok, why


def test_short_fails_naming_both_nets(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["short"])
    assert code == 1 and result["match"] is False
    assert {"layout": ["a", "b"], "reference": ["A"], "status": "mismatch"} in \
        result["net_errors"]
    assert "bad nets: layout [a, b] vs reference [A]" in result["summary"]
    ok, why = reason_given("lvs", {"nets": ["a", "b"]}, result)
    assert ok, why


def test_open_fails_naming_the_net(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["open"])
    assert code == 1 and result["match"] is False
    named = [e for e in result["net_errors"] if "vdd" in [n.lower() for n in
                                                         e["layout"] + e["reference"]]]
    assert named, result["net_errors"]
    ok, why = reason_given("lvs", {"nets": ["vdd"]}, result)
    assert ok, why


def test_labels_swapped_in_the_layout_fail_on_pins(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["labels_swapped"])
    assert code == 1 and result["match"] is False
    assert sorted((e["layout"], e["reference"]) for e in result["pin_errors"]) == [
        ("a", "B"), ("b", "A")]


def test_port_label_without_index_fails_on_port_order(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["no_index"])
    assert code == 1 and result["match"] is True          # the deck pairs b by its name
    assert "the label b (port of the reference) carries no port index" in \
        result["port_order"]["problems"]
    assert result["port_order"]["pass"] is False


def test_internal_net_label_passes(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["internal_label"])
    assert code == 0, result["summary"]
    assert result["net_labels"] == ["m"]


def test_internal_net_label_on_another_net_fails(tmp_path, layouts):
    # the rendered net m renamed q: the layout's label m now names the reference's q
    code, result = run_lvs(tmp_path, layouts["internal_label"],
                           REF.replace(" m ", " q ").replace("XN1 vdd a m", "XN1 vdd a q"))
    assert code == 1
    assert {"cell": "lvscell", "layout": "m", "reference": "(no matching pin)",
            "why": "net label names a net the reference calls Q"} in result["pin_errors"]


def test_tap_pcells_are_added_to_the_reference(tmp_path, layouts):
    code, result = run_lvs(tmp_path, layouts["pcell_taps"])
    assert code == 0, result["summary"]
    assert [t["model"] for t in result["layout_taps"]] == ["ptap1", "ntap1"]
    assert result["reference_written"]["taps"] == [
        "Rptap1_1 vss tap_substrate ptap1 A=0.6084p P=3.12u",
        "Rntap1_2 vdd tap_nwell ntap1 A=0.6084p P=3.12u"]
    assert "MP1 node 4: vdd -> tap_nwell" in result["reference_written"]["moved"]


def test_tap_tied_to_another_net_fails(tmp_path, layouts, monkeypatch):
    kit = load_kit("ihp-sg13g2")
    kit["lvs"] = dict(kit["lvs"], taps={"ptap1": {"tie": "pd"}, "ntap1": {"tie": "vdd"}})
    monkeypatch.setattr(lvs, "load_kit", lambda name: kit)
    code, result = run_lvs(tmp_path, layouts["pcell_taps"])
    assert code == 1 and result["match"] is False
    assert {"why": "device pair mismatch", "layout": result["device_errors"][0]["layout"],
            "reference": "PTAP1_1"} in result["device_errors"]
    assert "bad nets: layout [pd] vs reference [PD]" in result["summary"]


def test_stale_run_folder_is_emptied(tmp_path, layouts):
    # an old log with a match in the run folder must not be read: run_lvs.py appends to it
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "lvscell.log").write_text("INFO : Congratulations! Netlists match.\n")
    code, result = run_lvs(tmp_path, layouts["match"], changed(N2, N2.replace("w=1u", "w=2u")))
    assert code == 1 and result["match"] is False


# --- could not run ------------------------------------------------------------------------------

@pytest.mark.parametrize("text,why", [
    (None, "reference netlist missing"),
    (REF.replace(".ends lvscell\n", ""), "cut"),
    (REF.replace("XN1", "%N1"), "cannot parse"),
    (REF.replace(".subckt lvscell", ".subckt other").replace(".ends lvscell", ".ends other"),
     "no .subckt lvscell"),
    (REF.replace("sg13_hv_pmos", "nokit_pmos"), "not in the deck's PREFIX_MAP"),
])
def test_missing_or_garbled_reference_could_not_run(tmp_path, layouts, text, why):
    code, result = run_lvs(tmp_path, layouts["match"], text)
    assert code == 2 and result["pass"] is False and why in result["summary"], result["summary"]


def test_missing_layout_could_not_run(tmp_path, layouts):
    empty = tmp_path / "no-layout"
    empty.mkdir()
    code, result = run_lvs(tmp_path, empty)
    assert code == 2 and "GDS not found" in result["summary"]


def test_cut_layout_could_not_run(tmp_path, layouts):
    cut = tmp_path / "cut-layout"
    cut.mkdir()
    data = (layouts["match"] / "lvscell.gds").read_bytes()
    (cut / "lvscell.gds").write_bytes(data[: len(data) // 2])
    code, result = run_lvs(tmp_path, cut)
    assert code == 2 and "cut, no ENDLIB" in result["summary"]


def test_missing_script_could_not_run(tmp_path, layouts, monkeypatch):
    kit = load_kit("ihp-sg13g2")
    kit["lvs"] = dict(kit["lvs"], script="libs.tech/klayout/tech/lvs/no_run_lvs.py")
    monkeypatch.setattr(lvs, "load_kit", lambda name: kit)
    code, result = run_lvs(tmp_path, layouts["match"])
    assert code == 2 and "LVS script not found" in result["summary"]


def test_python_exe_unset_could_not_run(tmp_path, layouts, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE")
    code, result = run_lvs(tmp_path, layouts["match"])
    assert code == 2 and "PYTHON_EXE is not set" in result["summary"]


def test_klayout_that_does_not_start_could_not_run(tmp_path, layouts, monkeypatch):
    # run_lvs.py asks `klayout -b -v` for the version and exits 1 when it prints nothing
    # (klayout is in /usr/bin too, so a failing one is put first on PATH)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "klayout").write_text("#!/bin/sh\nexit 127\n")
    (bindir / "klayout").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    code, result = run_lvs(tmp_path, layouts["match"])
    assert code == 2 and "exited 1" in result["summary"]


def test_log_without_verdict_could_not_run(tmp_path, layouts, monkeypatch):
    real = klayout_lvs.run_deck

    def no_verdict(*args):
        text, paths = real(*args)
        log = paths["log"].read_text().splitlines(True)
        paths["log"].write_text("".join(l for l in log if "Netlists" not in l))
        return text, paths

    monkeypatch.setattr(klayout_lvs, "run_deck", no_verdict)
    code, result = run_lvs(tmp_path, layouts["match"])
    assert code == 2 and "no verdict line" in result["summary"] and "UNKNOWN" in \
        result["summary"]


def test_missing_report_database_could_not_run(tmp_path, layouts, monkeypatch):
    real = klayout_lvs.run_deck

    def no_db(*args):
        text, paths = real(*args)
        os.remove(paths["lvsdb"])
        return text, paths

    monkeypatch.setattr(klayout_lvs, "run_deck", no_db)
    code, result = run_lvs(tmp_path, layouts["match"])
    assert code == 2 and "wrote no report database" in result["summary"]


def test_grid_is_the_kits():
    deck = klayout_lvs.deck_settings(load_kit("ihp-sg13g2"))
    assert deck["grid_um"] == GRID
