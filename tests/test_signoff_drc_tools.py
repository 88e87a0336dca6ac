"""DRC gate with the real Magic (sky130A drc(full)) on small cells in tests/cases/signoff_drc.

met1_row_ok: four metal1 squares with gaps 0.14, 0.20, 0.14 um (met1.2 minimum 0.14 um): clean.
met1_row_cut: the last gap is 0.135 um: one spacing error, the other gaps stay clean.
rows_ok / rows_cut: two instances of met1_row_ok 0.14 / 0.135 um apart: the only error is
between the instances, so it is found only if the hierarchy is checked as a whole.
Each run takes under a second.
"""
import json
import os

import pytest

from conftest import CASES
from signoff import drc

CASE = CASES / "signoff_drc"


def run_drc(tmp_path, cell, layout=CASE, kit="sky130A"):
    out = tmp_path / "signoff"
    code = drc.main([kit, cell, "--layout", str(layout), "--out", str(out),
                     "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / f"{cell}-drc.json").read_text())


@pytest.mark.parametrize("cell", ["met1_row_ok", "rows_ok"])
def test_clean_cell_passes(tmp_path, cell):
    code, result = run_drc(tmp_path, cell)
    assert code == 0
    assert result["pass"] is True and result["errors"] == 0 and result["rules"] == {}
    assert result["deck"] == "drc(full)" and result["tool"].startswith("magic 8.")
    assert result["check"] == "drc" and result["kit"] == "sky130A"


@pytest.mark.parametrize("cell", ["met1_row_cut", "rows_cut"])
def test_spacing_cut_fails_on_met1_2_only(tmp_path, cell):
    code, result = run_drc(tmp_path, cell)
    assert code == 1
    assert result["pass"] is False and result["errors"] > 0
    assert list(result["rules"]) == ["Metal1 spacing < 0.14um (met1.2)"]


def test_report_is_written_between_markers(tmp_path):
    run_drc(tmp_path, "met1_row_cut")
    lines = (tmp_path / "run" / "met1_row_cut-drc-report.txt").read_text().splitlines()
    assert lines[0] == drc.BEGIN and lines[-1] == drc.END


@pytest.mark.parametrize("cell,why", [
    ("format_error", "format error"),      # Magic reads on past the bad line
    ("unknown_layer", "Unrecognized layer"),
    ("missing_child", "no_such_cell"),
])
def test_layout_magic_cannot_read_fully_fails(tmp_path, cell, why):
    code, result = run_drc(tmp_path, cell)
    assert code == 2 and result["pass"] is False and result["errors"] is None
    assert why in result["summary"]


def test_magic_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty-bin"))
    code, result = run_drc(tmp_path, "met1_row_ok")
    assert code == 2 and result["pass"] is False
    assert "magic" in result["summary"]


def test_tcl_error_inside_magic_fails(tmp_path, monkeypatch):
    # A style that the tech file lacks: the Tcl raises, Magic exits 1, no report is read.
    monkeypatch.setitem(drc.DECKS, "sky130A", {"tool": "magic", "style": "drc(nosuch)"})
    code, result = run_drc(tmp_path, "met1_row_ok")
    assert code == 2 and result["pass"] is False
    assert not (tmp_path / "run" / "met1_row_ok-drc-report.txt").exists()


def test_report_cut_by_the_script_fails(tmp_path, monkeypatch):
    # The Tcl stops before the end marker: the gate must not take the partial report.
    cut = drc.MAGIC_DRC_TCL.replace('puts $f "{end}"\n', "")
    assert cut != drc.MAGIC_DRC_TCL
    monkeypatch.setattr(drc, "MAGIC_DRC_TCL", cut)
    code, result = run_drc(tmp_path, "met1_row_ok")
    assert code == 2 and "cut" in result["summary"]


def test_run_folder_holds_only_the_checked_hierarchy(tmp_path):
    run_drc(tmp_path, "rows_ok")
    mags = sorted(p.name for p in (tmp_path / "run").glob("*.mag"))
    assert mags == ["met1_row_ok.mag", "rows_ok.mag"]
    assert os.path.isfile(CASE / "rows_ok.mag")
