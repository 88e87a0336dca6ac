"""The ihp-sg13g2 DRC gate with the real tools: `python3 -m signoff.drc ihp-sg13g2` runs the kit's
run_drc.py (main, antenna and sg13g2_maximal decks, density off) on the cells of
tests/cases/signoff_drc_ihp/cells.py, then Magic's second opinion reads its result. The three
script runs go at once (about 15 s each, one thread each).

m1_ok: Metal1 at its minimum width (0.16 um), clean. m1_narrow: one grid step under it, one M1.a
item. metals_m2_narrow: Metal1 and Metal3 at their minimum, Metal2 one step under: only M2.a.
"""
import importlib.util
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT
from signoff import drc
from signoff import drc_magic as dm

spec = importlib.util.spec_from_file_location(
    "ihp_cells", ROOT / "tests" / "cases" / "signoff_drc_ihp" / "cells.py")
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)

CASES = ["m1_ok", "m1_narrow", "metals_m2_narrow"]


def gate(folder, cell, layout):
    """Run the gate, then Magic's second opinion; return (exit codes, results)."""
    out = folder / "signoff"
    args = ["ihp-sg13g2", cell, "--layout", str(layout), "--out", str(out)]
    codes = (drc.main(args + ["--run-dir", str(folder / "run")]),
             dm.main(args + ["--run-dir", str(folder / "run_magic")]))
    return codes, tuple(json.loads((out / f"{cell}-{c}.json").read_text())
                        for c in ("drc", "drc_magic"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    layout = tmp_path_factory.mktemp("layout")
    for cell in CASES:
        cells.write(cell, layout)
    with ThreadPoolExecutor(len(CASES)) as pool:
        jobs = {c: pool.submit(gate, tmp_path_factory.mktemp(c), c, layout) for c in CASES}
        return {c: job.result() for c, job in jobs.items()}


def test_clean_cell_passes_both(runs):
    (code, magic_code), (result, magic) = runs["m1_ok"]
    assert (code, result["pass"], result["errors"], result["rules"]) == (0, True, 0, {})
    assert result["categories"] == 893 and result["reports"] == ["m1_ok_m1_ok_full.lyrdb"]
    assert result["tool"].startswith("KLayout 0.") and result["kit_version"].startswith("ihp-sg13g2")
    assert result["deck"].endswith("libs.tech/klayout/tech/drc/run_drc.py")
    assert "density off: density and fill are judged only on a finished tile" in result["summary"]
    assert (magic_code, magic["pass"], magic["gate"], magic["errors"]) == (0, True, True, 0)


@pytest.mark.parametrize("cell,rule,magic_rule", [
    ("m1_narrow", "M1.a", "Metal1 width < 0.16 (M1.a)"),
    ("metals_m2_narrow", "M2.a", "Metal2 width < 0.2 (M2.a)"),
])
def test_one_step_under_the_minimum_fails_on_that_rule_only(runs, cell, rule, magic_rule):
    (code, magic_code), (result, magic) = runs[cell]
    assert (code, result["pass"], result["errors"], result["rules"]) == (1, False, 1, {rule: 1})
    assert "error" not in result and "density off" in result["summary"]
    # Magic finds the same rule; beside the KLayout items it is information.
    assert magic["rules"] == {magic_rule: 1} and magic["gate"] is False
    assert magic_code == 1 and magic["klayout_errors"] == 1
    assert magic["summary"].startswith("information only")


def test_the_run_folder_holds_the_scripts_output_and_one_merged_report(runs):
    run_dir = Path(runs["m1_narrow"][1][0]["run_dir"])
    assert sorted(p.name for p in run_dir.glob("*.lyrdb")) == ["m1_narrow_m1_narrow_full.lyrdb"]
    text = (run_dir / "m1_narrow-drc-run_drc.txt").read_text()
    for deck in ("main", "antenna", "sg13g2_maximal"):
        assert f"Running IHP-SG13G2 {deck} checks" in text
    assert "density checks" not in text


def test_klayout_missing_from_path_could_not_run(tmp_path, monkeypatch):
    layout = tmp_path / "layout"
    cells.write("m1_ok", layout)
    monkeypatch.setenv("PATH", str(tmp_path / "empty-bin"))
    code = drc.main(["ihp-sg13g2", "m1_ok", "--layout", str(layout), "--out", str(tmp_path),
                     "--run-dir", str(tmp_path / "run")])
    result = json.loads((tmp_path / "m1_ok-drc.json").read_text())
    assert code == 2 and "tool not found on PATH: klayout" in result["summary"]
