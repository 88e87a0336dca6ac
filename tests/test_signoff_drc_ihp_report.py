"""ihp-sg13g2 DRC gate (the kit's run_drc.py), fast part: the kit file's settings, the script's
output, its report databases, the verdict, and the whole gate replaying a recorded run. No DRC
deck runs here (only `klayout -v`).

Fixtures (tests/fixtures/signoff_drc_ihp, gzip; first line says where each came from and is
dropped here): <cell>-drc.lyrdb.gz, the merged report run_drc.py left for the cells of
tests/cases/signoff_drc_ihp/cells.py (893 categories: main, antenna and sg13g2_maximal decks);
m1_ok / m1_narrow -run_drc.txt.gz, the script's output on those runs.
"""
import copy
import gzip
import json
import re
import shutil

import pytest

from conftest import ROOT
from flow.tools import ToolError
from kits.load import load_kit
from signoff import drc
from signoff import klayout_drc_script as ks
from signoff.magic_run import SignoffError

FIX = ROOT / "tests" / "fixtures" / "signoff_drc_ihp"
KIT = load_kit("ihp-sg13g2")
GROUPS = KIT["drc"]["run_drc_script"]["groups"]
RUNS = ["main", "antenna", "sg13g2_maximal"]


def fixture_text(name):
    """A gzip fixture without its first (provenance) line."""
    return gzip.decompress((FIX / name).read_bytes()).decode().split("\n", 1)[1]


REPORT = {c: fixture_text(f"{c}-drc.lyrdb.gz") for c in ("m1_ok", "m1_narrow", "metals_m2_narrow")}
LOG = {c: fixture_text(f"{c}-run_drc.txt.gz") for c in ("m1_ok", "m1_narrow")}


def run_dir_with(tmp_path, cell, text, name=None):
    """A run folder holding one report database."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / (name or f"{cell}_{cell}_full.lyrdb")).write_text(text)
    return folder


# --- report databases ------------------------------------------------------------------------

def test_clean_report_has_every_group_and_no_item(tmp_path):
    counts, names = ks.read_reports(run_dir_with(tmp_path, "m1_ok", REPORT["m1_ok"]), "m1_ok",
                                    GROUPS)
    assert names == ["m1_ok_m1_ok_full.lyrdb"]
    assert len(counts) == 893 and set(counts.values()) == {0}


@pytest.mark.parametrize("cell,rule", [("m1_narrow", "M1.a"), ("metals_m2_narrow", "M2.a")])
def test_one_rule_fails_while_the_others_pass(tmp_path, cell, rule):
    # m1_narrow: Metal1 0.155 um (min 0.16). metals_m2_narrow: Metal1 and Metal3 at their
    # minimum, Metal2 one grid step under it: only Metal2's width rule has an item.
    counts, _ = ks.read_reports(run_dir_with(tmp_path, cell, REPORT[cell]), cell, GROUPS)
    assert {c: n for c, n in counts.items() if n} == {rule: 1}
    if cell == "metals_m2_narrow":
        assert counts["M1.a"] == counts["M3.a"] == 0
    ok, errors, summary = ks.verdict(counts, {"density": "judged only on a finished tile"})
    assert (ok, errors) == (False, 1) and f"{rule}: 1" in summary


def test_zero_items_pass_one_fails_and_the_summary_says_density_was_off():
    off = KIT["drc"]["run_drc_script"]["left_off"]
    ok, errors, summary = ks.verdict({"M1.a": 0, "M1.b": 0}, off)
    assert (ok, errors) == (True, 0) and summary.startswith("KLayout DRC clean: 0 items")
    assert "density off: density and fill are judged only on a finished tile" in summary
    assert ks.verdict({"M1.a": 1, "M1.b": 0}, off)[:2] == (False, 1)
    assert "density off" in ks.verdict({"M1.a": 1}, off)[2]


def test_every_item_of_every_report_counts(tmp_path):
    folder = run_dir_with(tmp_path, "m1_narrow", REPORT["m1_narrow"])
    run_dir_with(tmp_path, "m1_narrow", REPORT["m1_narrow"], name="m1_narrow_other.lyrdb")
    counts, names = ks.read_reports(folder, "m1_narrow", GROUPS)
    assert counts["M1.a"] == 2 and len(names) == 2


def test_no_report_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(SignoffError, match="left no report database"):
        ks.read_reports(tmp_path / "run", "m1_ok", GROUPS)


def test_empty_report_fails(tmp_path):
    with pytest.raises(SignoffError, match="empty report database"):
        ks.read_reports(run_dir_with(tmp_path, "m1_ok", ""), "m1_ok", GROUPS)


@pytest.mark.parametrize("spoil,why", [
    (lambda t: t[:len(t) // 2], "cut, no closing </report-database>"),
    (lambda t: t.replace("<items>", "<items", 1), "cannot parse"),
    (lambda t: t.replace("<category>'M1.a'</category>", "<category>'M9.z'</category>"),
     "unlisted category 'M9.z'"),
    (lambda t: re.sub(r" <categories>.*?\n </categories>\n", "", t, count=1, flags=re.S),
     "no <categories>"),
])
def test_cut_or_garbled_report_fails(tmp_path, spoil, why):
    text = spoil(REPORT["m1_narrow"])
    assert text != REPORT["m1_narrow"]
    with pytest.raises(SignoffError, match=why):
        ks.read_reports(run_dir_with(tmp_path, "m1_narrow", text), "m1_narrow", GROUPS)


def test_report_for_another_top_cell_fails(tmp_path):
    folder = run_dir_with(tmp_path, "m1_ok", REPORT["m1_ok"], name="pixel_pixel_full.lyrdb")
    with pytest.raises(SignoffError, match="report is for cell 'm1_ok', not 'pixel'"):
        ks.read_reports(folder, "pixel", GROUPS)


@pytest.mark.parametrize("group", sorted(GROUPS))
def test_report_without_a_groups_category_fails(tmp_path, group):
    # The clean report less the category only this group writes: the group did not run.
    name = GROUPS[group]
    text = re.sub(rf" +<category>\n +<name>{re.escape(name)}</name>.*?</category>\n", "",
                  REPORT["m1_ok"], count=1, flags=re.S)
    assert text != REPORT["m1_ok"]
    with pytest.raises(SignoffError, match=rf"rule group {group} \({re.escape(name)}\).*did not run"):
        ks.read_reports(run_dir_with(tmp_path, "m1_ok", text), "m1_ok", GROUPS)


# --- the script's output ---------------------------------------------------------------------

def test_clean_run_said_passed_and_failing_run_said_failed():
    assert ks.read_script_log(LOG["m1_ok"], 0, "m1_ok", RUNS) == "passed"
    assert ks.read_script_log(LOG["m1_narrow"], 1, "m1_narrow", RUNS) == "failed"


def line(message, level="ERROR"):
    return f"17-Dec-2026 21:34:07 | {level:<7} | {message}\n"


@pytest.mark.parametrize("spoil,code,why", [
    # exit code and printed verdict disagree
    (lambda t: t, 0, "said the check failed but exited 0"),
    # a crash: Python's traceback (the script exits 1 on a crash too)
    (lambda t: t + "Traceback (most recent call last):\n  File \"run_drc.py\"\n", 1, "crashed"),
    # the merge skipped a part it could not parse, with only this line
    (lambda t: t + line("Error parsing 'x_antenna.lyrdb': junk. Skipping."), 1,
     "Error parsing 'x_antenna.lyrdb'"),
    (lambda t: t + line("sg13g2_maximal generated an exception: boom"), 1, "generated an exception"),
    (lambda t: t + "ERROR: In deck: 'source': Cell name x not found\n", 1, "ERROR: In deck"),
    # the run stopped before its closing line
    (lambda t: "\n".join(l for l in t.splitlines() if "Total DRC Run time" not in l), 1,
     "stopped before its closing line"),
    # a deck that must not run (density) or one missing (antenna)
    (lambda t: t + line("Running IHP-SG13G2 density checks on design <run_dir>/m1_narrow.gds, "
                        "topcell: m1_narrow", "INFO"), 1, "ran the decks"),
    (lambda t: "\n".join(l for l in t.splitlines() if "antenna checks on design" not in l), 1,
     "ran the decks"),
    # a deck run on another top cell
    (lambda t: t.replace("topcell: m1_narrow", "topcell: other", 1), 1,
     "on top cell 'other', not 'm1_narrow'"),
    # no verdict banner
    (lambda t: "\n".join(l for l in t.splitlines() if "KLayout DRC Check" not in l), 1,
     "no verdict"),
    # a banner line the script does not print
    (lambda t: t.replace("KLayout DRC Check Failed", "KLayout DRC Check"), 1,
     "run_drc.py: '❌ --- KLayout DRC Check: Violations"),
])
def test_script_output_that_cannot_be_trusted_fails(spoil, code, why):
    text = spoil(LOG["m1_narrow"])
    with pytest.raises(SignoffError, match=re.escape(why)):
        ks.read_script_log(text, code, "m1_narrow", RUNS)


def test_clean_run_exiting_1_fails():
    with pytest.raises(SignoffError, match="said the check passed but exited 1"):
        ks.read_script_log(LOG["m1_ok"], 1, "m1_ok", RUNS)


# --- the kit file ----------------------------------------------------------------------------

def test_the_kit_file_makes_the_script_the_specifications_deck():
    assert drc.specification_deck(KIT) == "run_drc_script"
    assert drc.specification_deck(load_kit("sky130A")) == "magic"
    with pytest.raises(SignoffError, match="drc.deck 'nodeck' is none of"):
        drc.specification_deck({"kit": "nokit", "drc": {"deck": "nodeck"}})


def test_settings_come_from_the_kit_file(monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", "/x/python3")
    s = ks.script_settings(KIT)
    assert s["script"].name == "run_drc.py" and s["script"].is_file()
    assert s["python"] == "/x/python3" and s["runs"] == RUNS
    assert {"--no_density", "--antenna", "--mp=1", "--density_thr=1"} <= set(s["options"])
    assert s["script_name"] == "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    assert "finished tile" in s["left_off"]["density"]


@pytest.mark.parametrize("option", ["--disable_extra_rules", "--no_feol", "--no_beol",
                                    "--no_offgrid", "--no_angle", "--no_recommended",
                                    "--precheck_drc", "--table=metal1", "--density_only",
                                    "--antenna_only", "--topcell=x"])
def test_an_option_that_turns_a_group_off_is_refused(option):
    kit = copy.deepcopy(KIT)
    kit["drc"]["run_drc_script"]["options"].append(option)
    with pytest.raises(SignoffError, match=f"options {re.escape(option)} would switch"):
        ks.script_settings(kit)


@pytest.mark.parametrize("option", ["--no_density", "--mp=1"])
def test_an_option_the_gate_needs_must_be_there(option):
    kit = copy.deepcopy(KIT)
    kit["drc"]["run_drc_script"]["options"].remove(option)
    with pytest.raises(SignoffError, match=f"options lack {option}"):
        ks.script_settings(kit)


@pytest.mark.parametrize("change", [
    lambda e: e.pop("groups"), lambda e: e.update(groups={}), lambda e: e.update(runs=[]),
    lambda e: e.pop("left_off"), lambda e: e.pop("python_env"), lambda e: e.pop("script"),
    lambda e: e.update(options="--no_density"), lambda e: e["groups"].update(feol=""),
])
def test_bad_kit_file_entry_fails(change):
    kit = copy.deepcopy(KIT)
    change(kit["drc"]["run_drc_script"])
    with pytest.raises(SignoffError, match="kit file: bad drc.run_drc_script entry"):
        ks.script_settings(kit)


def test_missing_script_fails():
    kit = copy.deepcopy(KIT)
    kit["drc"]["run_drc_script"]["script"] = "libs.tech/klayout/tech/drc/no_such_script.py"
    with pytest.raises(SignoffError, match="DRC script not found.*no_such_script.py"):
        ks.script_settings(kit)


def test_unset_python_fails(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(SignoffError, match=r"\$PYTHON_EXE is not set"):
        ks.script_settings(KIT)


def test_command_passes_absolute_paths(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cmd = ks.script_command("py", "/k/run_drc.py", "run/x.gds", "x", "run", ["--no_density"])
    assert cmd == ["py", "/k/run_drc.py", f"--path={tmp_path / 'run/x.gds'}", "--topcell=x",
                   f"--run_dir={tmp_path / 'run'}", "--no_density"]


# --- the whole gate, replaying a recorded run ------------------------------------------------

def write_case(tmp_path, cell):
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "ihp_cells", ROOT / "tests" / "cases" / "signoff_drc_ihp" / "cells.py")
    cells = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cells)
    return cells.write(cell, tmp_path / "layout").parent


def replay(monkeypatch, cell, code, report=None, output=None):
    """Make the script call leave a recorded report (that of `cell`, or `report`; none when
    report is False) and output (that of `cell`, or `output`), and exit `code`."""
    def fake_run(cmd, cwd, log, **kw):
        assert cmd[1].endswith("run_drc.py") and f"--topcell={cell}" in cmd
        text = (LOG[cell] if output is None else output).replace("<run_dir>", str(cwd))
        log.write_text(text)
        if report is not False:
            (cwd / f"{cell}_{cell}_full.lyrdb").write_text(REPORT[cell] if report is None
                                                          else report)
        if code:
            raise ToolError(f"{cmd[0]} exited {code} in {cwd} (log: {log})")
        return text
    monkeypatch.setattr(ks, "run", fake_run)


def gate(tmp_path, cell, layout):
    out = tmp_path / "signoff"
    code = drc.main(["ihp-sg13g2", cell, "--layout", str(layout), "--out", str(out),
                     "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / f"{cell}-drc.json").read_text())


@pytest.mark.parametrize("cell,code,errors", [("m1_ok", 0, 0), ("m1_narrow", 1, 1)])
def test_gate_with_a_recorded_run(tmp_path, monkeypatch, cell, code, errors):
    replay(monkeypatch, cell, code)
    got, result = gate(tmp_path, cell, write_case(tmp_path, cell))
    assert got == code and result["errors"] == errors and result["pass"] is (code == 0)
    assert result["check"] == "drc" and result["categories"] == 893
    assert result["kit_version"].startswith("ihp-sg13g2: ")
    assert result["left_off"] == KIT["drc"]["run_drc_script"]["left_off"]
    assert "density off" in result["summary"] and result["gds_sha256"]


@pytest.mark.parametrize("spoil,why", [
    (lambda t: t[:len(t) // 3], "cut"),
    (lambda t: t.replace("<items>", "<items", 1), "cannot parse"),
    (lambda t: t.replace("<top-cell>m1_narrow</top-cell>", "<top-cell>other</top-cell>"),
     "report is for cell 'other'"),
    (lambda t: "", "empty report database"),
])
def test_gate_on_a_garbled_report_could_not_run(tmp_path, monkeypatch, spoil, why):
    replay(monkeypatch, "m1_narrow", 1, report=spoil(REPORT["m1_narrow"]))
    code, result = gate(tmp_path, "m1_narrow", write_case(tmp_path, "m1_narrow"))
    assert code == 2 and result["pass"] is False and result["errors"] is None
    assert "DRC could not run" in result["summary"] and why in result["summary"]


def test_gate_whose_script_verdict_disagrees_with_the_items_could_not_run(tmp_path, monkeypatch):
    # The script said "failed" (exit 1) but the report left holds no item.
    replay(monkeypatch, "m1_narrow", 1, report=REPORT["m1_ok"].replace(
        "<top-cell>m1_ok</top-cell>", "<top-cell>m1_narrow</top-cell>"))
    code, result = gate(tmp_path, "m1_narrow", write_case(tmp_path, "m1_narrow"))
    assert code == 2 and "said the check failed but its reports hold 0 items" in result["summary"]


def test_gate_where_the_script_exits_2_could_not_run(tmp_path, monkeypatch):
    replay(monkeypatch, "m1_ok", 2, output="usage: run_drc.py ... error: unrecognized arguments\n")
    code, result = gate(tmp_path, "m1_ok", write_case(tmp_path, "m1_ok"))
    assert code == 2 and "exited 2" in result["summary"]


def test_gate_with_no_report_left_could_not_run(tmp_path, monkeypatch):
    replay(monkeypatch, "m1_ok", 0, report=False)
    code, result = gate(tmp_path, "m1_ok", write_case(tmp_path, "m1_ok"))
    assert code == 2 and "left no report database" in result["summary"]


def test_gate_on_a_missing_script_could_not_run(tmp_path, monkeypatch):
    kit = copy.deepcopy(KIT)
    kit["drc"]["run_drc_script"]["script"] = "libs.tech/klayout/tech/drc/gone.py"
    monkeypatch.setattr(ks, "load_kit", lambda name: kit)
    monkeypatch.setattr(drc, "load_kit", lambda name: kit)
    code, result = gate(tmp_path, "m1_ok", write_case(tmp_path, "m1_ok"))
    assert code == 2 and "the kit's DRC script not found" in result["summary"]


@pytest.mark.parametrize("cell,why", [("empty", "cell empty has no geometry"),
                                      ("m1_ok", "GDS not found")])
def test_gate_on_input_it_cannot_read_could_not_run(tmp_path, cell, why):
    layout = write_case(tmp_path, cell)
    if why == "GDS not found":
        shutil.move(str(layout / "m1_ok.gds"), str(layout / "other.gds"))
    code, result = gate(tmp_path, cell, layout)
    assert code == 2 and why in result["summary"]
