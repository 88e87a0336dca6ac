"""Magic's DRC as the second opinion on ihp-sg13g2 (signoff/drc_magic.py): its role from the
KLayout gate's count (a gate only when both decks are clean, information otherwise), the
KLayout result it reads, and real Magic runs (about a second each) on the cells of
tests/cases/signoff_drc_ihp/cells.py beside a KLayout result written here.
"""
import importlib.util
import json

import pytest

from conftest import ROOT, path_without
from signoff import drc_magic as dm
from signoff.klayout_drc_script import sha256
from signoff.magic_run import SignoffError

spec = importlib.util.spec_from_file_location(
    "ihp_cells", ROOT / "tests" / "cases" / "signoff_drc_ihp" / "cells.py")
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)

RULE = {"Metal1 width < 0.16 (M1.a)": 1}


# --- the role and the verdict ----------------------------------------------------------------

@pytest.mark.parametrize("klayout,magic,rules,ok,gate,said", [
    (0, 0, {}, True, True, "Magic DRC clean beside a clean KLayout deck"),
    (0, 1, RULE, True, False, "information only, not a gate"),
    (2, 0, {}, False, False, "information only: the KLayout deck reports 2 items"),
    (2, 1, RULE, False, False, "information only: the KLayout deck reports 2 items"),
])
def test_magic_gates_only_when_both_decks_are_clean(klayout, magic, rules, ok, gate, said):
    got = dm.verdict(klayout, magic, rules)
    assert got[:2] == (ok, gate) and got[2].startswith(said)
    if magic:
        assert "M1.a" in got[2]


# --- the KLayout result it reads -------------------------------------------------------------

def klayout_json(out, cell="c", errors=0, digest="abc", **extra):
    data = {"kit": "ihp-sg13g2", "cell": cell, "check": "drc", "errors": errors,
            "pass": errors == 0, "gds_sha256": digest, **extra}
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}-drc.json").write_text(json.dumps(data))
    return out


def test_klayout_count_is_read(tmp_path):
    assert dm.read_klayout_result(klayout_json(tmp_path, errors=3), "ihp-sg13g2", "c",
                                  "abc") == 3


@pytest.mark.parametrize("make,why", [
    (lambda p: None, "result is missing"),
    (lambda p: (p / "c-drc.json").write_text("{"), "cannot parse"),
    (lambda p: klayout_json(p, kit="sky130A"), "not the drc result of ihp-sg13g2 c"),
    (lambda p: klayout_json(p, check="drc_klayout"), "not the drc result"),
    (lambda p: klayout_json(p, error="boom"), "the KLayout DRC gate could not run: boom"),
    (lambda p: klayout_json(p, errors=None), "no item count and verdict that agree"),
    (lambda p: klayout_json(p, errors=2, **{"pass": True}), "no item count and verdict"),
    (lambda p: klayout_json(p, digest="other"), "judged another GDS"),
])
def test_klayout_result_that_is_not_a_verdict_on_this_gds_fails(tmp_path, make, why):
    make(tmp_path)
    with pytest.raises(SignoffError, match=why):
        dm.read_klayout_result(tmp_path, "ihp-sg13g2", "c", "abc")


def test_on_sky130a_magic_is_the_specifications_deck_not_a_second_opinion(tmp_path):
    code = dm.main(["sky130A", "c", "--layout", str(tmp_path), "--out", str(tmp_path)])
    result = json.loads((tmp_path / "c-drc_magic.json").read_text())
    assert code == 2 and "is the specification's deck on sky130A" in result["summary"]


# --- real Magic runs --------------------------------------------------------------------------

def run_magic(tmp_path, cell, klayout_errors=None):
    """Magic's second opinion on one case cell, beside a KLayout result with the given count
    for the same GDS (none written when klayout_errors is None)."""
    layout = tmp_path / "layout"
    gds = cells.write(cell, layout)
    out = tmp_path / "signoff"
    if klayout_errors is not None:
        klayout_json(out, cell, klayout_errors, sha256(gds))
    code = dm.main(["ihp-sg13g2", cell, "--layout", str(layout), "--out", str(out),
                    "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / f"{cell}-drc_magic.json").read_text())


def test_both_clean_passes(tmp_path):
    code, result = run_magic(tmp_path, "m1_ok", klayout_errors=0)
    assert code == 0 and result["pass"] is True and result["gate"] is True
    assert (result["errors"], result["tiles"], result["klayout_errors"]) == (0, 0, 0)
    assert result["deck"] == "drc(full)" and result["tool"].startswith("magic 8.")
    assert result["kit_version"].startswith("ihp-sg13g2: ")


def test_magic_errors_beside_a_clean_klayout_deck_are_information(tmp_path):
    # Unequal inputs: the KLayout result says clean, Magic finds the narrow Metal1: not both
    # clean, so Magic's count is information, printed with its rule.
    code, result = run_magic(tmp_path, "m1_narrow", klayout_errors=0)
    assert code == 0 and result["pass"] is True and result["gate"] is False
    assert result["rules"] == RULE and "information only, not a gate" in result["summary"] \
        and "M1.a" in result["summary"]


def test_klayout_items_make_magic_information(tmp_path):
    # Unequal inputs the other way: Magic clean, the KLayout deck reports items.
    code, result = run_magic(tmp_path, "m1_ok", klayout_errors=3)
    assert code == 1 and result["pass"] is False and result["gate"] is False
    assert result["errors"] == 0 and result["summary"].startswith("information only")


def test_an_error_outside_the_cells_box_is_counted(tmp_path):
    # The M1.a error box of a 0.155 um strip lies beside the strip, outside the cell's bounding
    # box: listed only because signoff/drc.py lists over the box grown by LIST_MARGIN.
    code, result = run_magic(tmp_path, "m1_narrow", klayout_errors=1)
    assert (result["tiles"], result["errors"]) == (1, 1) and "error" not in result


def test_one_layer_failing_among_clean_ones(tmp_path):
    # Counted and named on its layer alone (information beside a clean KLayout result).
    code, result = run_magic(tmp_path, "metals_m2_narrow", klayout_errors=0)
    assert code == 0 and result["rules"] == {"Metal2 width < 0.2 (M2.a)": 1}
    assert result["errors"] == 1 and "M2.a" in result["summary"]


def test_missing_klayout_result_could_not_run_but_magic_count_is_kept(tmp_path):
    code, result = run_magic(tmp_path, "m1_narrow")
    assert code == 2 and "the KLayout DRC gate's result is missing" in result["summary"]
    assert result["errors"] == 1 and result["pass"] is False


def test_stale_klayout_result_for_another_gds_could_not_run(tmp_path):
    layout = tmp_path / "layout"
    out = tmp_path / "signoff"
    gds = cells.write("m1_ok", layout)
    klayout_json(out, "m1_ok", 0, sha256(gds))
    import klayout.db as kdb                # the GDS changed since: m1_ok, now 0.155 um wide
    changed = kdb.Layout()
    changed.read(str(cells.write("m1_narrow", tmp_path / "other")))
    changed.top_cell().name = "m1_ok"
    changed.write(str(gds))
    code = dm.main(["ihp-sg13g2", "m1_ok", "--layout", str(layout), "--out", str(out),
                    "--run-dir", str(tmp_path / "run")])
    result = json.loads((out / "m1_ok-drc_magic.json").read_text())
    assert code == 2 and "judged another GDS" in result["summary"]


@pytest.mark.parametrize("cell,why", [("empty", "cell empty has no geometry"),
                                      ("m1_ok", "tool not found on PATH: magic")])
def test_magic_that_cannot_run_is_recorded_not_passed(tmp_path, monkeypatch, cell, why):
    if "PATH" in why:
        monkeypatch.setenv("PATH", path_without(tmp_path, "magic", keep=()))
    code, result = run_magic(tmp_path, cell, klayout_errors=0)
    assert code == 2 and result["pass"] is False
    assert "Magic's DRC could not run on ihp-sg13g2" in result["summary"] and why in \
        result["summary"]
