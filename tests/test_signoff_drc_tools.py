"""Both DRC gates with the real tools on small cells: Magic's drc(full) (signoff/drc.py) and the
kit's KLayout deck (signoff/klayout_drc.py), each on GDS that Magic writes from the .mag cells in
tests/cases/signoff_drc (tests/gds_cases.py; no GDS is committed).

met1_row_ok: four 1 um metal1 squares, each tied down by an mcon (li to metal1 contact) so the
KLayout deck's floating-metal rule stays quiet, with gaps 0.14, 0.20, 0.14 um (met1.2 minimum
0.14 um): clean on both decks. met1_row_cut: the last gap is 0.135 um: one spacing error, the
other gaps and every other rule stay clean. rows_ok / rows_cut: two instances of met1_row_ok
0.14 / 0.135 um apart: the only errors are between the instances, so they are found only if the
hierarchy is checked as a whole. A Magic run takes about a second, a KLayout run about 5 s.
"""
import json
import shutil
import struct

import pytest

from conftest import CASES
from gds_cases import write_gds
from kits.load import load_kit
from signoff import drc
from signoff import klayout_drc as kd

CASE = CASES / "signoff_drc"
CELLS = ["met1_row_ok", "met1_row_cut", "rows_ok", "rows_cut", "empty"]
GATES = {"magic": (drc, "drc"), "klayout": (kd, "drc_klayout")}
MAGIC_RULE = "Metal1 spacing < 0.14um (met1.2)"
KLAYOUT_RULE = "m1.2"
GDS_BOUNDARY, GDS_ENDEL = 0x0800, 0x1100


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """A folder with <cell>.gds for every test cell, written once by Magic."""
    return write_gds(CASE, CELLS, tmp_path_factory.mktemp("layout"))


def run_gate(tmp_path, gate, cell, layout_dir, kit="sky130A"):
    module, check = GATES[gate]
    out = tmp_path / "signoff"
    code = module.main([kit, cell, "--layout", str(layout_dir), "--out", str(out),
                        "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / f"{cell}-{check}.json").read_text())


def one_gds(tmp_path, layout, cell, name=None, data=None):
    """A layout folder holding only <name>.gds: the cell's GDS, or the given bytes."""
    folder = tmp_path / "layout"
    folder.mkdir()
    path = folder / f"{name or cell}.gds"
    if data is None:
        shutil.copy2(layout / f"{cell}.gds", path)
    else:
        path.write_bytes(data)
    return folder


def break_element(data, structure, number):
    """The GDS with the number-th element of a structure turned into an ENDEL record: every
    record length still walks to ENDLIB, so the file passes check_gds, but the structure can't
    be read in full."""
    data, pos, current, seen = bytearray(data), 0, None, 0
    while pos < len(data):
        length, kind = struct.unpack(">HH", data[pos:pos + 4])
        if kind == 0x0606:                                  # STRNAME
            current = data[pos + 4:pos + length].rstrip(b"\0").decode()
        if kind == GDS_BOUNDARY and current == structure:
            seen += 1
            if seen == number:
                data[pos + 2:pos + 4] = struct.pack(">H", GDS_ENDEL)
                return bytes(data)
        pos += length
    raise AssertionError(f"no element {number} in {structure}")


# --- the verdict on both decks --------------------------------------------------------------

@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("cell", ["met1_row_ok", "rows_ok"])
def test_clean_cell_passes(tmp_path, layout, gate, cell):
    code, result = run_gate(tmp_path, gate, cell, layout)
    assert code == 0
    assert result["pass"] is True and result["errors"] == 0 and result["rules"] == {}
    assert result["kit"] == "sky130A" and result["kit_version"].startswith("sky130A: ")
    assert result["commit"] and result["command"]


@pytest.mark.parametrize("gate,rule", [("magic", MAGIC_RULE), ("klayout", KLAYOUT_RULE)])
@pytest.mark.parametrize("cell", ["met1_row_cut", "rows_cut"])
def test_spacing_cut_fails_on_met1_2_only(tmp_path, layout, gate, rule, cell):
    # One rule fails; every other rule (and the gaps at 0.14 and 0.20 um) stays clean.
    code, result = run_gate(tmp_path, gate, cell, layout)
    assert code == 1
    assert result["pass"] is False and list(result["rules"]) == [rule]
    assert result["errors"] == result["rules"][rule] > 0
    assert result["kit_version"].startswith("sky130A: ")


def test_magic_counts_error_boxes_and_keeps_the_tile_count(tmp_path, layout):
    code, result = run_gate(tmp_path, "magic", "met1_row_cut", layout)
    assert (code, result["errors"], result["tiles"]) == (1, 6, 2)
    assert result["deck"] == "drc(full)" and result["tool"].startswith("magic 8.")


def test_klayout_records_deck_switches_and_categories(tmp_path, layout):
    code, result = run_gate(tmp_path, "klayout", "met1_row_cut", layout)
    assert code == 1 and result["errors"] == 1 and result["categories"] == 241
    assert result["deck"].endswith("libs.tech/klayout/drc/sky130A_mr.drc")
    assert sorted(result["switches"]) == ["beol", "feol", "floating_met", "offgrid"]
    assert result["tool"].startswith("KLayout 0.") and "second DRC gate" in result["role"]


@pytest.mark.parametrize("gate", GATES)
def test_gate_writes_nothing_beside_the_layout(tmp_path, layout, gate):
    folder = one_gds(tmp_path, layout, "met1_row_cut")
    run_gate(tmp_path, gate, "met1_row_cut", folder)
    assert sorted(p.name for p in folder.iterdir()) == ["met1_row_cut.gds"]
    assert (tmp_path / "run" / "met1_row_cut.gds").is_file()


# --- input the gates can't judge: exit 2, "could not run" -----------------------------------

def missing(tmp_path, layout):
    return one_gds(tmp_path, layout, "met1_row_ok", name="other"), "met1_row_ok"


def cut(tmp_path, layout):
    data = (layout / "met1_row_ok.gds").read_bytes()
    return one_gds(tmp_path, layout, "met1_row_ok", data=data[:len(data) // 2]), "met1_row_ok"


def not_gds(tmp_path, layout):
    return one_gds(tmp_path, layout, "met1_row_ok", data=b"magic\ntech sky130A\n"), "met1_row_ok"


def lacks_cell(tmp_path, layout):
    # other.gds holds met1_row_ok only.
    return one_gds(tmp_path, layout, "met1_row_ok", name="other"), "other"


def no_geometry(tmp_path, layout):
    return one_gds(tmp_path, layout, "empty"), "empty"


def read_in_part(tmp_path, layout):
    # rows_ok with the sixth shape of its subcell broken: the parent and five shapes still read.
    data = break_element((layout / "rows_ok.gds").read_bytes(), "met1_row_ok", 6)
    return one_gds(tmp_path, layout, "rows_ok", data=data), "rows_ok"


@pytest.mark.parametrize("case,magic_why,klayout_why", [
    (missing, "GDS not found", "GDS not found"),
    (cut, "cut, no ENDLIB", "cut, no ENDLIB"),
    (not_gds, "not a GDS-II stream", "not a GDS-II stream"),
    (lacks_cell, "cell other is not in other.gds", "cell other is not in other.gds"),
    (no_geometry, "cell empty has no geometry", "cell empty has no geometry"),
    # Magic goes on after "Error while reading cell" (magic_run.MAGIC_FAILURES lists it).
    (read_in_part, "Error while reading cell \"met1_row_ok\"", "KLayout cannot read it"),
])
@pytest.mark.parametrize("gate", GATES)
def test_input_that_cannot_be_read_fails(tmp_path, layout, gate, case, magic_why, klayout_why):
    folder, cell = case(tmp_path, layout)
    code, result = run_gate(tmp_path, gate, cell, folder)
    assert code == 2 and result["pass"] is False and result["errors"] is None
    assert "could not run" in result["summary"]
    assert (magic_why if gate == "magic" else klayout_why) in result["summary"]


@pytest.mark.parametrize("gate,tool", [("magic", "magic"), ("klayout", "klayout")])
def test_tool_missing_from_path_fails(tmp_path, layout, monkeypatch, gate, tool):
    monkeypatch.setenv("PATH", str(tmp_path / "empty-bin"))
    code, result = run_gate(tmp_path, gate, "met1_row_ok", layout)
    assert code == 2 and result["pass"] is False
    assert f"tool not found on PATH: {tool}" in result["summary"]


# --- Magic: the script and its report -------------------------------------------------------

def kit_with(monkeypatch, module, change):
    kit = load_kit("sky130A")
    change(kit)
    monkeypatch.setattr(module, "load_kit", lambda name: kit)


def test_magic_style_missing_from_the_tech_file_fails(tmp_path, layout, monkeypatch):
    # The Tcl raises, Magic exits 1, no report is read.
    kit_with(monkeypatch, drc, lambda k: k["drc"]["magic"].update(style="drc(nosuch)"))
    code, result = run_gate(tmp_path, "magic", "met1_row_ok", layout)
    assert code == 2 and "DRC style drc(nosuch) is not in this tech file" in result["summary"]
    assert not (tmp_path / "run" / "met1_row_ok-drc-report.txt").exists()


def test_magic_report_cut_by_the_script_fails(tmp_path, layout, monkeypatch):
    # The Tcl stops before the end marker: the gate must not take the partial report.
    script = drc.MAGIC_DRC_TCL.replace('puts $f "{end}"\n', "")
    assert script != drc.MAGIC_DRC_TCL
    monkeypatch.setattr(drc, "MAGIC_DRC_TCL", script)
    code, result = run_gate(tmp_path, "magic", "met1_row_cut", layout)
    assert code == 2 and "cut" in result["summary"]


def test_magic_report_is_written_between_markers(tmp_path, layout):
    run_gate(tmp_path, "magic", "met1_row_cut", layout)
    lines = (tmp_path / "run" / "met1_row_cut-drc-report.txt").read_text().splitlines()
    assert lines[0] == drc.BEGIN and lines[-1] == drc.END


# --- KLayout: the deck, its switches and its report -----------------------------------------

def test_klayout_deck_file_missing_fails(tmp_path, layout, monkeypatch):
    kit_with(monkeypatch, kd, lambda k: k["drc"]["klayout"].update(
        deck="libs.tech/klayout/drc/no_such_deck.drc"))
    code, result = run_gate(tmp_path, "klayout", "met1_row_ok", layout)
    assert code == 2 and "KLayout DRC deck not found" in result["summary"]


def test_klayout_switch_the_deck_does_not_read_fails(tmp_path, layout, monkeypatch):
    # A misspelt switch: KLayout would run with the group off and say nothing.
    kit_with(monkeypatch, kd, lambda k: k["drc"]["klayout"]["switches"].update(
        floating_metal="m1.x"))
    code, result = run_gate(tmp_path, "klayout", "met1_row_ok", layout)
    assert code == 2 and "does not read -rd floating_metal" in result["summary"]


@pytest.mark.parametrize("switch,category", [("feol", "poly.1a"), ("beol", "m1.2"),
                                             ("offgrid", "m1_OFFGRID"),
                                             ("floating_met", "m1.x")])
def test_klayout_group_that_did_not_run_fails(tmp_path, layout, monkeypatch, switch, category):
    # The switch left off the command line: its group's category must be missing from the
    # report, and the gate must say so rather than pass.
    real = kd.klayout_command

    def without(deck, gds, cell, report, switches, threads):
        cmd, names = real(deck, gds, cell, report, switches, threads)
        i = cmd.index(f"{switch}=1")
        return cmd[:i - 1] + cmd[i + 1:], names

    monkeypatch.setattr(kd, "klayout_command", without)
    code, result = run_gate(tmp_path, "klayout", "met1_row_ok", layout)
    assert code == 2 and f"no category {category}" in result["summary"]
    assert "did not run" in result["summary"]


@pytest.mark.parametrize("spoil,why", [
    (lambda text: text[:len(text) // 2], "cut"),
    (lambda text: text.replace("<items>", "<items", 1), "cannot parse"),
])
def test_klayout_report_cut_or_garbled_fails(tmp_path, layout, monkeypatch, spoil, why):
    real = kd.run

    def run_then_spoil(cmd, cwd, log, **kw):
        text = real(cmd, cwd, log, **kw)
        report = next((a.split("=", 1)[1] for a in cmd if a.startswith("report=")), None)
        if report:
            path = kd.Path(report)
            path.write_text(spoil(path.read_text()))
        return text

    monkeypatch.setattr(kd, "run", run_then_spoil)
    code, result = run_gate(tmp_path, "klayout", "met1_row_cut", layout)
    assert code == 2 and why in result["summary"] and result["errors"] is None
