"""python3 -m spec.unmet: the verdict table, the list of unmet figures and the exit code."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from spec import unmet
from spec.plan import load_plan, signoff_path, spec_items, view_path
from spec.table import BLOCKS, ROOT, checked_table

CASES = Path(__file__).parent / "cases" / "spec"
ALL_PLAN = CASES / "all_built" / "plan.yaml"
TREE = yaml.safe_load((CASES / "all_built" / "tree.yaml").read_text())
TABLE = checked_table()
N_ITEMS = len(spec_items(TABLE))


def result_path(build, kit, row, stage):
    return Path(build) / kit / "results" / f"{row}-{stage}.json"


def kit_version(kit):
    return f"{kit}: build/open_pdks 0.0.test"


def made_by(kit, command="python3 -m benches.x"):
    """The provenance every result of a kit carries (flow.provenance.stamp writes it)."""
    return {"command": command, "commit": "abc123def456", "kit_version": kit_version(kit)}


def hand_check(value, rel=0.001, tol=0.02):
    """A point's check dict: a hand formula `rel` away from value (within tol: pass)."""
    hand = {"reference": value / (1 + rel), "rel_diff": rel, "tolerance": tol, "pass": abs(rel) <= tol}
    return {"hand": hand, "op_point": {"node": "sn", "pass": True}, "pass": hand["pass"]}


def write_result(build, kit, row, stage, fields, unit, point_checks=True, **over):
    """A bench result; each point of a binding row carries a hand check that agrees."""
    points = []
    for i, p in enumerate(TREE["points"]):
        p = dict(p, run=f"{row}-{stage}-{p['corner']}")
        p.update({k: v[i] for k, v in fields.items()})
        if point_checks:
            p["check"] = hand_check(p["value"]) if "value" in p else \
                {"loaded": {"section": p["corner"], "pass": True}, "pass": True}
        points.append(p)
    data = {"kit": kit, "row": row, "stage": stage, "unit": unit, **made_by(kit),
            "points": points, "check": {"main": "hand", "pass": True}}
    data.update(over)
    path = result_path(build, kit, row, stage)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def write_tree(build, plan_path=ALL_PLAN):
    """The build tree of tests/cases/spec/all_built: every planned item written, met and passing."""
    plan = load_plan(TABLE, plan_path)
    for block in BLOCKS:
        spec = TABLE[block]
        for kit, k in plan[block]["kits"].items():
            for row, stages in k["rows"].items():
                for stage in stages:
                    write_result(build, kit, row, stage, TREE["rows"][row], spec["rows"][row].get("unit", ""))
            for row, stages in k["stretch"].items():
                for stage in stages:
                    write_result(build, kit, row, stage, TREE["stretch"][row], spec["stretch"][row]["unit"],
                                 point_checks=False)
            for cell, checks in k["layout"].items():
                gds = Path(build) / kit / "layout" / f"{cell}.gds"
                gds.parent.mkdir(parents=True, exist_ok=True)
                gds.write_bytes(b"synthetic gds stand-in")
                for check in checks:
                    if check != "extraction":
                        write_json(signoff_path(build, kit, cell, check),
                                   {"pass": True, "summary": f"{check}: 0 errors",
                                    **made_by(kit, f"python3 -m signoff.{check}")})
            for fault in k["faults"]:
                check = spec["faults"][fault]["check"].split(" or ")[0]
                write_json(Path(build) / "faults" / f"{kit}-{fault}.json",
                           {"kit": kit, "fault": fault, "check": check, "caught": True, "detail": "failed",
                            **made_by(kit, "pytest tests/test_faults.py")})
            for view in k["views"]:
                write_json(view_path(build, kit, view),
                           {"pass": True, "summary": "written", **made_by(kit, "python3 -m views.x")})
        if plan[block]["ci_minutes"]:
            write_json(Path(build) / "ci-minutes.json", {"minutes": TREE["ci_minutes"],
                                                         "command": "make test", "commit": "abc"})


def run(tmp_path, capsys, *flags, plan=ALL_PLAN, build=None):
    rc = unmet.main(["--build", str(build or tmp_path / "build"), "--plan", str(plan),
                     "--met", str(tmp_path / "met.yaml"), *flags])
    out = capsys.readouterr().out
    return rc, out


def unmet_list(out):
    head = re.search(r"^UNMET: (\d+) items", out, re.M)
    assert head, out
    lines = re.findall(r"^\s+\d+\. (.*)$", out, re.M)
    assert len(lines) == int(head.group(1))
    return lines


SEED_MET = "met: [sky130A/chain_gain/schematic]\n"


@pytest.fixture(autouse=True)
def met_record(tmp_path):
    """Every run reads tmp_path/met.yaml; it starts with one row (a missing record fails)."""
    path = tmp_path / "met.yaml"
    path.write_text(SEED_MET)
    return path


@pytest.fixture
def built(tmp_path):
    write_tree(tmp_path / "build")
    return tmp_path / "build"


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def edit_plan(tmp_path, change):
    plan = json.loads(json.dumps(yaml.safe_load(ALL_PLAN.read_text())))   # unshare the YAML aliases
    change(plan)
    path = tmp_path / "plan.yaml"
    path.write_text(yaml.safe_dump(plan))
    return path


# --- everything built and met: the list is empty --------------------------------------------

def test_all_built_and_met_gives_an_empty_list(tmp_path, capsys, built):
    rc, out = run(tmp_path, capsys, "--check-regressions")
    assert rc == 0, out
    assert unmet_list(out) == [] and "UNMET: 0 items" in out and "ERRORS: 0" in out
    assert "made by: python3 -m benches.x (commit abc123def456, kit sky130A: build/open_pdks 0.0.test)" in out
    assert "checks at ss 85 C: bench 0.78 V/V, hand 0.779221 (+0.1 %, tol 2 %) pass; op_point pass" in out
    assert "worst 0.78 at ss 85 C | min 0.7 V/V | MET" in out
    assert "worst 3.2e-06 at ff -20 C | max 5e-06 A | MET" in out
    assert "least 7.2 at ss 85 C, greatest 7.9 at ff -20 C C | compare with 8" in out


@pytest.mark.parametrize("change, expect", [
    (lambda p: p["column_slice"]["kits"]["sky130A"]["rows"]["settling"].remove("extracted"),
     ["column_slice sky130A: row settling at stage extracted: not built"]),
    (lambda p: p["column_slice"]["kits"]["ihp-sg13g2"]["stretch"].pop("fill_factor"),
     ["column_slice ihp-sg13g2: stretch row fill_factor: not built"]),
    (lambda p: p["column_slice"]["kits"]["sky130A"]["layout"].pop("buffer"),
     ["column_slice sky130A: layout of buffer: not built",
      "column_slice sky130A: sign-off drc of buffer: not built",
      "column_slice sky130A: sign-off drc_klayout of buffer: not built",
      "column_slice sky130A: sign-off lvs of buffer: not built",
      "column_slice sky130A: sign-off extraction of buffer: not built"]),
    (lambda p: p["column_slice"]["kits"]["sky130A"]["layout"]["pixel"].remove("shield"),
     ["column_slice sky130A: sign-off shield of pixel: not built"]),
    (lambda p: p["column_slice"]["kits"]["sky130A"]["faults"].remove("spacing_cut"),
     ["column_slice sky130A: fault spacing_cut: not built"]),
    (lambda p: p["column_slice"]["kits"]["sky130A"]["views"].remove("LEF"),
     ["column_slice sky130A: view LEF: not built"]),
    (lambda p: p["column_slice"].update(ci_minutes=False),
     ["column_slice: CI time (signoff ci_minutes_max): not built"]),
    (lambda p: p["line_memory"]["kits"]["ihp-sg13g2"]["rows"].pop("liberty_per_corner"),
     ["line_memory ihp-sg13g2: row liberty_per_corner at stage schematic: not built",
      "line_memory ihp-sg13g2: row liberty_per_corner at stage extracted: not built"]),
])
def test_each_item_left_out_of_the_plan_is_listed(tmp_path, capsys, built, change, expect):
    rc, out = run(tmp_path, capsys, plan=edit_plan(tmp_path, change))
    assert rc == 0, out                         # not built yet is listed, not an error
    assert [line.split(" (a result")[0] for line in unmet_list(out)] == expect


def test_a_kit_left_out_lists_all_its_items(tmp_path, capsys, built):
    rc, out = run(tmp_path, capsys, plan=edit_plan(
        tmp_path, lambda p: p["line_memory"]["kits"].pop("sky130A")))
    lines = unmet_list(out)
    assert rc == 0 and lines[0] == "line_memory sky130A: kit: not built"
    assert len(lines) == sum(1 for i in spec_items(TABLE) if i.block == "line_memory" and i.kit == "sky130A")
    assert all(line.startswith("line_memory sky130A:") for line in lines)


def test_nothing_planned_lists_every_item_of_the_specification(tmp_path, capsys):
    plan = tmp_path / "plan.yaml"
    plan.write_text("column_slice: {kits: {}}\n")
    rc, out = run(tmp_path, capsys, plan=plan)
    assert rc == 0 and len(unmet_list(out)) == N_ITEMS
    assert "not measured" in out


# --- binding rows missed: listed; the exit code changes only on a regression ------------------

@pytest.mark.parametrize("row, field, i, bad, text", [
    ("chain_gain", "value", 1, 0.699, "worst value 0.699 V/V at ss 85 C (min 0.7)"),
    ("bias_current", "value", 2, 5.01e-6, "worst value 5.01e-06 A at ff -20 C (max 5e-06)"),
    ("cds_swing", "linearity_pct", 0, 1.01, "worst linearity_pct 1.01 at tt 27 C (linearity_max_pct 1)"),
    ("cds_swing", "value", 2, 0.999, "worst value 0.999 V at ff -20 C (min 1)"),
    ("settling", "value", 0, 1.96e-6, "worst value 1.96e-06 s at tt 27 C (max 1.95e-06)"),
])
def test_a_row_never_met_and_missed_is_listed_and_passes(tmp_path, capsys, built, row, field, i, bad, text):
    edit(result_path(built, "ihp-sg13g2", row, "extracted"), lambda d: d["points"][i].update({field: bad}))
    rc, out = run(tmp_path, capsys, "--check-regressions")
    assert rc == 0, out
    assert unmet_list(out) == [f"column_slice ihp-sg13g2: row {row} at stage extracted: NOT MET, {text}"]


def test_a_pass_fail_row_failing_one_point_is_listed(tmp_path, capsys, built):
    edit(result_path(built, "sky130A", "pattern_16x10", "schematic"),
         lambda d: d["points"][2].update({"pass": False}))
    rc, out = run(tmp_path, capsys)
    assert rc == 0
    assert unmet_list(out) == ["line_memory sky130A: row pattern_16x10 at stage schematic: NOT MET, "
                               "fails at ff -20 C"]


def test_a_recorded_row_now_missed_fails(tmp_path, capsys, built):
    rc, out = run(tmp_path, capsys, "--record")
    assert rc == 0, out
    met = yaml.safe_load((tmp_path / "met.yaml").read_text())["met"]
    assert "sky130A/chain_gain/schematic" in met and len(met) == 2 * 2 * 8   # kits x stages x rows
    edit(result_path(built, "sky130A", "chain_gain", "schematic"),
         lambda d: d["points"][1].update({"value": 0.699}))
    rc, out = run(tmp_path, capsys, "--check-regressions")
    assert rc == 1
    assert "regression: sky130A/chain_gain/schematic: recorded as met in spec/met.yaml, missed now" in out
    rc, out = run(tmp_path, capsys)                       # listed, but gates only with the flag
    assert rc == 0 and "REGRESSIONS: 1 (gate only with --check-regressions)" in out


def test_a_recorded_row_with_no_result_now_fails(tmp_path, capsys, built):
    (tmp_path / "met.yaml").write_text("met: [sky130A/offset_sigma/extracted]\n")
    result_path(built, "sky130A", "offset_sigma", "extracted").unlink()
    rc, out = run(tmp_path, capsys, "--check-regressions",
                  plan=edit_plan(tmp_path, lambda p: p["column_slice"]["kits"]["sky130A"]["rows"]
                                 ["offset_sigma"].remove("extracted")))
    assert rc == 1 and "offset_sigma/extracted: recorded as met in spec/met.yaml, no verdict now" in out


def test_record_adds_and_never_removes(tmp_path, capsys):
    (tmp_path / "met.yaml").write_text("met: [ihp-sg13g2/settling/schematic]\n")
    build = tmp_path / "build"
    write_result(build, "sky130A", "chain_gain", "schematic", TREE["rows"]["chain_gain"], "V/V")
    write_result(build, "sky130A", "bias_current", "schematic", {"value": [6e-6, 3e-6, 3e-6]}, "A")
    rc, out = run(tmp_path, capsys, "--record", plan=CASES / "plan_one_row.yaml")
    assert rc == 0, out
    assert yaml.safe_load((tmp_path / "met.yaml").read_text())["met"] == \
        ["ihp-sg13g2/settling/schematic", "sky130A/chain_gain/schematic"]   # bias_current missed: not added
    rc, out = run(tmp_path, capsys, "--record", plan=CASES / "plan_one_row.yaml")
    assert "nothing new" in out
    assert len(yaml.safe_load((tmp_path / "met.yaml").read_text())["met"]) == 2


MODES = [(), ("--record",), ("--check-regressions",), ("--record", "--check-regressions")]


@pytest.mark.parametrize("flags", MODES)
@pytest.mark.parametrize("text", [
    None,                                                     # the file deleted
    "", "\n", "# only a comment\n", "met:\n", "met: []\n",     # empty
    "met: [sky130A/chain_gain]\n", "met: [nokit/chain_gain/schematic]\n",
    "met: [sky130A/storage_droop/schematic]\n", "met: {}\n", "rows: []\n",
    "met: [sky130A/chain_gain/schematic, sky130A/chain_gain/schematic]\n",
    "met: [sky130A/chain_gain/sche",                          # cut in the middle
])
def test_a_missing_empty_or_garbled_met_file_fails_in_every_mode(tmp_path, capsys, built, flags, text):
    path = tmp_path / "met.yaml"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    rc, out = run(tmp_path, capsys, *flags)
    assert rc == 1 and out.startswith("FAIL") and "met.yaml" in out, out
    # --record neither recreates nor rewrites it
    assert (not path.exists()) if text is None else path.read_text() == text


# --- missing and garbled results fail ----------------------------------------------------------

def test_the_current_plan_with_no_build_fails_and_lists(tmp_path, capsys):
    rc, out = run(tmp_path, capsys, plan=ROOT / "spec" / "plan.yaml")
    assert rc == 1
    lines = unmet_list(out)
    assert "column_slice sky130A: row chain_gain at stage schematic: planned, no result" in lines
    assert "column_slice ihp-sg13g2: row chain_gain at stage schematic: planned, no result" in lines
    # The second kit's pixel is laid out, signed off and extracted: planned, so each item with
    # no result in this empty build tree is listed as such, and what is not built as not built.
    assert "column_slice ihp-sg13g2: layout of pixel: planned, no layout file" in lines
    assert "column_slice ihp-sg13g2: row cds_swing at stage extracted: planned, no result" in lines
    assert "column_slice ihp-sg13g2: layout of buffer: not built" in lines
    assert any(line.startswith("column_slice ihp-sg13g2: sign-off drc_magic of pixel: planned")
               for line in lines)
    assert "planned, but the build tree has no sky130A/results/chain_gain-schematic.json" in out


def test_one_planned_row_with_its_result_passes(tmp_path, capsys):
    write_result(tmp_path / "build", "sky130A", "chain_gain", "schematic", TREE["rows"]["chain_gain"], "V/V")
    rc, out = run(tmp_path, capsys, plan=CASES / "plan_one_row.yaml")
    assert rc == 0, out
    assert len(unmet_list(out)) == N_ITEMS - 2           # the kit and the one row are built


def test_missing_result_for_a_planned_row_fails(tmp_path, capsys, built):
    result_path(built, "sky130A", "bias_current", "extracted").unlink()
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    assert unmet_list(out) == ["column_slice sky130A: row bias_current at stage extracted: planned, no result"]


@pytest.mark.parametrize("change", [
    lambda d: d["points"][1].update(value=float("nan")),
    lambda d: d["points"][1].update(value="0.8"),
    lambda d: d["points"][1].update(value=None),
    lambda d: d["points"][1].pop("value"),
    lambda d: d["points"][1].pop("run"),
    lambda d: d["points"][1].pop("corner"),
    lambda d: d.update(points=[]),
    lambda d: d.update(points=d["points"][:1]),                  # typical corner only
    lambda d: d["points"][2].update(temp_c=125),
    lambda d: d.pop("command"),
    lambda d: d.update(commit=""),
    lambda d: d.pop("check"),
    lambda d: d.update(check={"min": 0.6, "pass": True}),        # judged against an eased limit
    lambda d: d.update(check={"pass": False}),                   # failed, naming no failing check
    lambda d: d.pop("kit_version"),
    lambda d: d.update(kit_version=""),
    lambda d: d.update(kit_version=3),
    lambda d: d.update(unit="V"),
    lambda d: d.update(stage="layout"),
    lambda d: d.update(kit="ihp-sg13g2"),                        # does not match its folder
])
def test_a_garbled_result_fails(tmp_path, capsys, built, change):
    edit(result_path(built, "sky130A", "chain_gain", "schematic"), change)
    rc, out = run(tmp_path, capsys)
    assert rc == 1, out
    assert "chain_gain" in out.split("ERRORS:")[1]


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"value": NaN}', "not json"])
def test_an_unparsable_result_fails(tmp_path, capsys, built, text):
    result_path(built, "sky130A", "chain_gain", "extracted").write_text(text)
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "chain_gain-extracted.json" in out
    assert unmet_list(out) == ["column_slice sky130A: row chain_gain at stage extracted: planned, result garbled"]


def test_a_garbled_stretch_result_fails_although_stretch_gates_nothing(tmp_path, capsys, built):
    edit(result_path(built, "sky130A", "leakage", "schematic"), lambda d: d["points"][0].update(value="low"))
    rc, out = run(tmp_path, capsys)
    assert rc == 1


def test_a_planned_stretch_row_not_measured_is_listed_and_passes(tmp_path, capsys, built):
    result_path(built, "sky130A", "storage_droop", "schematic").unlink()
    rc, out = run(tmp_path, capsys)
    assert rc == 0
    assert unmet_list(out) == ["column_slice sky130A: stretch row storage_droop: planned, not measured "
                               "at stage schematic (gates nothing)"]
    assert re.search(r"sky130A\s+storage_droop\s+not measured", out)


@pytest.mark.parametrize("kit, name", [
    ("sky130A", "gain_chain-schematic.json"),         # a row the specification does not hold
    ("sky130A", "chain_gain-layout.json"),            # a stage that does not exist
    ("nokit", "chain_gain-schematic.json"),           # a kit the specification does not hold
    ("sky130A", "chain_gain.json"),                   # no stage in the name
])
def test_a_result_outside_the_specification_fails(tmp_path, capsys, built, kit, name):
    stem = name[:-5]
    row, _, stage = stem.rpartition("-") if "-" in stem else (stem, "", "")
    write_json(built / kit / "results" / name,
               {"kit": kit, "row": row, "stage": stage, "unit": "V/V", "command": "c", "commit": "c",
                "points": [dict(p, value=0.8, run="r") for p in TREE["points"]], "check": {}})
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and name in out.split("ERRORS:")[1]


# --- sign-off, layout, faults, views and CI time -----------------------------------------------

def test_a_built_signoff_check_that_did_not_pass_fails(tmp_path, capsys, built):
    write_json(signoff_path(built, "sky130A", "pixel", "lvs"),
               {"pass": False, "summary": "2 nets differ", **made_by("sky130A")})
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    assert unmet_list(out) == ["column_slice sky130A: sign-off lvs of pixel: did not pass (2 nets differ)"]


@pytest.mark.parametrize("data", [None, {"pass": "yes", "summary": "ok"}, {"summary": "ok"},
                                  {"pass": True}, {"pass": 1, "summary": "ok"}])
def test_a_missing_or_garbled_signoff_fails(tmp_path, capsys, built, data):
    path = signoff_path(built, "ihp-sg13g2", "pixel-column-slice", "shield")
    if data is None:
        path.unlink()
    else:
        write_json(path, data)
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "sign-off shield of pixel-column-slice" in out


def test_a_missing_layout_fails(tmp_path, capsys, built):
    (built / "sky130A" / "layout" / "pixel.gds").unlink()
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "layout of pixel: planned, no layout file" in out


@pytest.mark.parametrize("change", [
    lambda d: d.update(caught=False), lambda d: d.update(caught="yes"), lambda d: d.pop("detail"),
    lambda d: d.update(check="drc"), lambda d: d.update(fault="no_such_fault"), lambda d: d.update(kit="nokit"),
])
def test_a_fault_not_caught_or_garbled_fails(tmp_path, capsys, built, change):
    edit(built / "faults" / "sky130A-row_select_shorted_to_column.json", change)
    rc, out = run(tmp_path, capsys)
    assert rc == 1


def test_a_missing_or_duplicated_fault_fails(tmp_path, capsys, built):
    path = built / "faults" / "sky130A-spacing_cut.json"
    copy = built / "faults" / "copy.json"
    copy.write_text(path.read_text())
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "second result" in out
    copy.unlink()
    path.unlink()
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "fault spacing_cut: planned, no result" in out


def test_a_fault_that_could_not_run_fails_and_the_others_are_still_read(tmp_path, capsys, built):
    write_json(built / "faults" / "sky130A-spacing_cut.json",
               {"kit": "?", "fault": "spacing_cut", "check": "?", "caught": False, "detail": "could not run"})
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    assert unmet_list(out) == ["column_slice sky130A: fault spacing_cut: planned, no result"]


def test_either_check_of_an_or_fault_and_the_shield_name_are_accepted(tmp_path, capsys, built):
    edit(built / "faults" / "sky130A-key_device_missized.json", lambda d: d.update(check="lvs"))
    edit(built / "faults" / "sky130A-light_shield_removed.json", lambda d: d.update(check="shield"))
    rc, out = run(tmp_path, capsys)
    assert rc == 0, out


def test_a_view_that_did_not_pass_fails(tmp_path, capsys, built):
    write_json(view_path(built, "sky130A", "datasheet"),
               {"pass": False, "summary": "no figures", **made_by("sky130A")})
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "view datasheet: did not pass" in out


@pytest.mark.parametrize("minutes, ok", [(60, True), (59.9, True), (60.01, False), ("20", False),
                                         (float("nan"), False)])
def test_ci_minutes_each_side(tmp_path, capsys, built, minutes, ok):
    (built / "ci-minutes.json").write_text(
        json.dumps({"minutes": minutes, "command": "make test", "commit": "abc"}))
    rc, out = run(tmp_path, capsys)
    assert (rc == 0) is ok, out


# --- the table itself --------------------------------------------------------------------------

def test_an_eased_table_fails_before_anything_else(tmp_path, capsys, built):
    eased = tmp_path / "table.yaml"
    eased.write_text((ROOT / "spec" / "table.yaml").read_text().replace("max: 5.0e-6", "max: 5.1e-6"))
    rc, out = run(tmp_path, capsys, "--table", str(eased))
    assert rc == 1 and "bias_current.max" in out


def test_the_cli_runs_as_a_module(tmp_path, built):
    cmd = [sys.executable, "-m", "spec.unmet", "--build", str(built), "--plan", str(ALL_PLAN),
           "--met", str(tmp_path / "met.yaml"), "--check-regressions"]
    done = subprocess.run(cmd, cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "UNMET: 0 items" in done.stdout
    (built / "sky130A" / "results" / "chain_gain-schematic.json").unlink()
    done = subprocess.run(cmd, cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert done.returncode == 1 and "UNMET: 1 items" in done.stdout


def test_main_job_lists_a_planned_fault_without_result_and_passes(tmp_path, capsys, built):
    (built / "faults" / "sky130A-spacing_cut.json").unlink()
    rc, out = run(tmp_path, capsys, "--main-job")
    assert rc == 0
    assert unmet_list(out) == ["column_slice sky130A: fault spacing_cut: planned; not run in this "
                               "job (`make test` runs the faults)"]
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "fault spacing_cut: planned, no result" in out


def test_main_job_still_fails_a_fault_not_caught(tmp_path, capsys, built):
    edit(built / "faults" / "sky130A-spacing_cut.json", lambda d: d.update(caught=False))
    rc, out = run(tmp_path, capsys, "--main-job")
    assert rc == 1 and "not caught" in out


# --- a bench's own checks: printed beside the row; a disagreement is an error, never a verdict --

DISAGREES = CASES / "bias_current_hand_disagrees.json"
BIAS_HEAD = "column_slice sky130A: row bias_current at stage schematic"
HAND_SS = ("check hand disagrees at ss 85 C: bench 2.93856e-06 A, hand 2.7e-06 (+8.84 %, tol 2 %) FAIL")


def put_case(build, case=DISAGREES, change=None):
    """Copy a result case into the build tree (at the path its kit, row and stage name)."""
    data = json.loads(case.read_text())
    if change:
        change(data)
    write_json(result_path(build, data["kit"], data["row"], data["stage"]), data)
    return data


def test_a_disagreeing_hand_check_on_a_met_row_keeps_met_and_fails_the_run(tmp_path, capsys, built):
    put_case(built)
    rc, out = run(tmp_path, capsys, "--record")
    assert rc == 1, out
    verdicts = out.split("STRETCH ROWS")[0]
    assert re.search(r"sky130A\s+bias_current\s+schematic\s+value: .* \| worst 2\.95912e-06 at ff -20 C "
                     r"\| max 5e-06 A \| MET$", verdicts, re.M)
    assert "checks at ss 85 C: bench 2.93856e-06 A, hand 2.7e-06 (+8.84 %, tol 2 %) FAIL, " \
           "supply 2.93864e-06 (-0.00289 %, tol 0.1 %) pass" in verdicts
    assert "checks at tt 27 C: bench 2.9501e-06 A, hand 2.94058e-06 (+0.324 %, tol 2 %) pass" in verdicts
    assert "check FAILED: bias_current schematic ss 85 C: hand 2.7e-06 A" in verdicts
    assert unmet_list(out) == [f"{BIAS_HEAD}: {HAND_SS}"]
    assert f"ERRORS: 1\n  {BIAS_HEAD}: {HAND_SS}" in out
    # met on its values, but a row whose check disagrees is not recorded as met
    assert "sky130A/bias_current/schematic" not in (tmp_path / "met.yaml").read_text()


def test_a_disagreeing_hand_check_on_an_unmet_row_names_corner_value_and_limit(tmp_path, capsys, built):
    def over_limit(d):                              # the L-halved sink's kind of miss, at ss 85 C
        d["points"][1]["value"] = 6.1e-6
        hand = d["points"][1]["check"]["hand"]
        hand["rel_diff"] = (6.1e-6 - hand["reference"]) / hand["reference"]
        d["points"][1]["check"]["supply"].update(reference=6.1e-6, rel_diff=0.0)
    put_case(built, change=over_limit)
    rc, out = run(tmp_path, capsys)
    assert rc == 1, out
    assert re.search(r"bias_current\s+schematic\s+value: .* \| worst 6\.1e-06 at ss 85 C \| max 5e-06 A "
                     r"\| NOT MET$", out, re.M)
    assert unmet_list(out) == [
        f"{BIAS_HEAD}: NOT MET, worst value 6.1e-06 A at ss 85 C (max 5e-06)",
        f"{BIAS_HEAD}: check hand disagrees at ss 85 C: bench 6.1e-06 A, hand 2.7e-06 (+126 %, tol 2 %) FAIL"]
    assert out.split("ERRORS:")[1].count("check hand disagrees") == 1


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("rel, agrees", [(0.0202, False), (-0.0202, False),      # just past, each side
                                         (0.0198, True), (-0.0198, True), (0.02, True)])
def test_one_corner_check_past_its_tolerance_each_side(tmp_path, capsys, built, i, rel, agrees):
    def one_corner(d):
        d["points"][i]["check"] = hand_check(d["points"][i]["value"], rel=rel)
        d["check"]["pass"] = agrees
    edit(result_path(built, "sky130A", "chain_gain", "schematic"), one_corner)
    rc, out = run(tmp_path, capsys)
    corner, temp = TREE["points"][i]["corner"], TREE["points"][i]["temp_c"]
    assert re.search(r"chain_gain\s+schematic\s+value: .* \| MET$", out, re.M)
    if agrees:
        assert rc == 0 and unmet_list(out) == [], out
    else:
        value = TREE["rows"]["chain_gain"]["value"][i]
        assert rc == 1
        assert unmet_list(out) == [f"column_slice sky130A: row chain_gain at stage schematic: check hand "
                                   f"disagrees at {corner} {temp} C: bench {value} V/V, hand "
                                   f"{value / (1 + rel):.6g} ({100 * rel:+.3g} %, tol 2 %) FAIL"]


def test_a_check_without_a_reference_that_disagrees_is_listed_with_its_fields(tmp_path, capsys, built):
    def op_fails(d):
        d["points"][0]["check"]["op_point"] = {"node": "sn", "offset_v": 0.004, "offset_max_v": 0.001,
                                               "pass": False}
        d["points"][0]["check"]["pass"] = False
        d["check"]["pass"] = False
    edit(result_path(built, "sky130A", "chain_gain", "extracted"), op_fails)
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    assert unmet_list(out) == ["column_slice sky130A: row chain_gain at stage extracted: check op_point "
                               "disagrees at tt 27 C: bench 0.81 V/V, op_point FAIL (node sn, offset_v "
                               "0.004, offset_max_v 0.001)"]


def test_a_result_level_failure_alone_is_listed_by_its_text(tmp_path, capsys, built):
    edit(result_path(built, "sky130A", "settling", "schematic"),
         lambda d: d["check"].update({"pass": False, "failed": ["sweep: 2 of 3 points"]}))
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    assert unmet_list(out) == ["column_slice sky130A: row settling at stage schematic: check failed: "
                               "sweep: 2 of 3 points"]
    assert re.search(r"settling\s+schematic\s+value: .* \| MET$", out, re.M)


def test_a_stretch_result_whose_check_disagrees_fails(tmp_path, capsys, built):
    edit(result_path(built, "sky130A", "fill_factor", "extracted"),
         lambda d: d["check"].update({"pass": False, "failed": ["generator fill 23.44 %, measured 31 %"]}))
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    assert re.search(r"fill_factor\s+extracted .* least 31 at tt 27 C", out)
    assert unmet_list(out) == ["column_slice sky130A: stretch row fill_factor at stage extracted: check "
                               "failed: generator fill 23.44 %, measured 31 %"]


def _hand(d, i=1):
    return d["points"][i]["check"]["hand"]


@pytest.mark.parametrize("change", [
    lambda d: d["points"][1].pop("check"),                               # a point without a check
    lambda d: d["points"][1].update(check="pass"),
    lambda d: d["points"][1].update(check={"pass": True}),               # names no check
    lambda d: d["points"][1]["check"].pop("pass"),
    lambda d: d["points"][1]["check"].update({"pass": "yes"}),
    lambda d: _hand(d).pop("pass"),
    lambda d: _hand(d).update({"pass": 1}),
    lambda d: _hand(d).update({"pass": None}),
    lambda d: _hand(d).update(reference=float("nan")),                  # NaN in the file
    lambda d: _hand(d).update(reference="0.78"),
    lambda d: _hand(d).update(reference=None),
    lambda d: _hand(d).pop("rel_diff"),
    lambda d: _hand(d).pop("tolerance"),
    lambda d: _hand(d).update(tolerance=-0.02),
    lambda d: _hand(d).update(rel_diff=0.05),                            # says pass, 5 % off at 2 %
    lambda d: d["points"][1]["check"].update(op_point=True),             # a check that is no mapping
    lambda d: d["points"][1]["check"]["op_point"].update(offset_v=float("inf")),
    lambda d: _hand(d).update({"pass": False}),                          # the point still says pass
    lambda d: d["points"][1]["check"].update({"pass": False}),           # fails naming no check
    lambda d: (_hand(d).update({"pass": False, "rel_diff": 0.05}),        # fails; result says pass
               d["points"][1]["check"].update({"pass": False})),
    lambda d: d["check"].pop("pass"),
    lambda d: d["check"].update({"pass": "false"}),
    lambda d: d["check"].update({"pass": False, "failed": "sweep"}),     # failed is not a list
    lambda d: d["check"].update({"failed": ["a failure"]}),               # says pass, lists failures
])
def test_garbled_check_fields_are_an_error_never_a_pass(tmp_path, capsys, built, change):
    edit(result_path(built, "sky130A", "chain_gain", "schematic"), change)
    rc, out = run(tmp_path, capsys, "--record")
    assert rc == 1, out
    assert "chain_gain-schematic.json" in out.split("ERRORS:")[1]
    assert "column_slice sky130A: row chain_gain at stage schematic: planned, result garbled" \
        in unmet_list(out)


def test_a_garbled_check_of_a_stretch_point_fails(tmp_path, capsys, built):
    edit(result_path(built, "sky130A", "storage_droop", "schematic"),
         lambda d: d["points"][0].update(check={"hand": {"reference": 1e-3, "pass": True}, "pass": True}))
    rc, out = run(tmp_path, capsys)
    assert rc == 1 and "storage_droop-schematic.json: garbled check" in out


# --- provenance: every result names the kit version it was made with --------------------------

@pytest.mark.parametrize("where", ["signoff", "fault", "view"])
@pytest.mark.parametrize("change", [lambda d: d.pop("kit_version"), lambda d: d.update(kit_version=""),
                                    lambda d: d.update(kit_version=None), lambda d: d.pop("command"),
                                    lambda d: d.pop("commit")])
def test_a_signoff_fault_or_view_result_without_provenance_fails(tmp_path, capsys, built, where, change):
    path = {"signoff": signoff_path(built, "sky130A", "pixel", "drc"),
            "fault": built / "faults" / "sky130A-spacing_cut.json",
            "view": view_path(built, "ihp-sg13g2", "LEF")}[where]
    edit(path, change)
    rc, out = run(tmp_path, capsys)
    assert rc == 1, out
    assert path.name in out.split("ERRORS:")[1]


def test_the_kit_version_is_printed_in_made_by(tmp_path, capsys, built):
    rc, out = run(tmp_path, capsys)
    for command in ("python3 -m benches.x", "python3 -m signoff.drc", "pytest tests/test_faults.py",
                    "python3 -m views.x"):
        assert f"made by: {command} (commit abc123def456, kit ihp-sg13g2: build/open_pdks 0.0.test)" in out
    assert "made by: make test (commit abc)" in out            # CI time: no kit, no kit version


@pytest.mark.parametrize("path", [lambda b: result_path(b, "sky130A", "settling", "extracted"),
                                  lambda b: signoff_path(b, "sky130A", "pixel", "lvs"),
                                  lambda b: b / "faults" / "sky130A-spacing_cut.json"])
def test_results_of_one_kit_made_with_two_kit_versions_fail(tmp_path, capsys, built, path):
    edit(path(built), lambda d: d.update(kit_version="sky130A: build/open_pdks 0.0.other"))
    rc, out = run(tmp_path, capsys)
    assert rc == 1
    errors = out.split("ERRORS:")[1]
    assert "kit sky130A: its results carry 2 kit versions" in errors and "0.0.other" in errors
    assert "kit ihp-sg13g2" not in errors


# --- CI time: a missing or cut ci-minutes.json fails `make test`'s check --------------------------

@pytest.mark.parametrize("garble", [
    lambda p: p.unlink(),
    lambda p: p.write_text(p.read_text()[: len(p.read_text()) // 2]),       # cut in the middle
    lambda p: p.write_text(""),
    lambda p: p.write_text(json.dumps({"minutes": 25, "commit": "abc"})),    # no command
])
def test_a_missing_or_truncated_ci_minutes_fails(tmp_path, capsys, built, garble):
    path = built / "ci-minutes.json"
    garble(path)
    rc, out = run(tmp_path, capsys, "--check-regressions")                  # as `make test` runs it
    assert rc == 1, out
    assert unmet_list(out) == ["column_slice: CI time (signoff ci_minutes_max): planned, no readable result"]
    rc, out = run(tmp_path, capsys, "--main-job")       # `make`'s main job measures no CI time
    assert (rc == 0) is (not path.exists()), out


# --- least and greatest of a stretch row, unequal inputs in both orders ---------------------------

@pytest.mark.parametrize("values, text", [
    ([7.5, 7.2, 7.9], "least 7.2 at ss 85 C, greatest 7.9 at ff -20 C"),
    ([7.9, 7.5, 7.2], "least 7.2 at ff -20 C, greatest 7.9 at tt 27 C"),
])
def test_stretch_least_and_greatest_in_both_orders(tmp_path, capsys, built, values, text):
    edit(result_path(built, "sky130A", "dark_doubling_temperature", "schematic"),
         lambda d: [p.update(value=v) for p, v in zip(d["points"], values)])
    rc, out = run(tmp_path, capsys)
    assert rc == 0 and text in out


# --- one kit's job: the other kit's items are listed, not judged ----------------------------------

def test_a_job_of_one_kit_lists_the_other_kits_items_as_not_run(tmp_path, capsys, built):
    """`make KIT=...` judges its kit; the other kit's planned items are on the list as not run in
    this job, its items not planned as not built, and its missing results are no error."""
    import shutil
    shutil.rmtree(built / "ihp-sg13g2")
    rc, out = run(tmp_path, capsys, "--kits", "sky130A", "--check-regressions")
    assert rc == 0, out
    lines = unmet_list(out)
    ihp = [i for i in spec_items(TABLE) if i.kit == "ihp-sg13g2"]
    budgets = len(load_plan(TABLE, ALL_PLAN)["column_slice"]["kits"]["ihp-sg13g2"]["budgets"])
    assert len(lines) == len(ihp) + budgets
    assert "column_slice ihp-sg13g2: row chain_gain at stage schematic: not run in this job" in lines
    assert all("ihp-sg13g2" in line for line in lines)
    assert "kits judged: sky130A" in out


def test_a_job_of_one_kit_still_judges_its_own_rows(tmp_path, capsys, built):
    edit(result_path(built, "sky130A", "chain_gain", "schematic"),
         lambda d: d["points"][0].update(value=0.69))
    rc, out = run(tmp_path, capsys, "--kits", "sky130A", "--check-regressions")
    assert rc == 1 and "regression: sky130A/chain_gain/schematic" in out
    # The same miss in the other kit's job is not judged there.
    rc, out = run(tmp_path, capsys, "--kits", "ihp-sg13g2", "--check-regressions")
    assert rc == 0, out
    assert "column_slice sky130A: row chain_gain at stage schematic: not run in this job" in \
        unmet_list(out)


def test_an_unknown_kit_in_the_job_fails(tmp_path, capsys, built):
    rc, out = run(tmp_path, capsys, "--kits", "sky130A,nokit")
    assert rc == 1 and "nokit, not a kit of the specification" in out


# --- a result's note: printed under its row ------------------------------------------------------

NOTE = ("column load from the schematic pixel: 256 pixels with their device capacitances and a "
        "planned wire of 2.11 ohm a pixel (pitch 12 um, 0.5 um wide, 0.088 ohm/sq): the pixel "
        "is not laid out on this kit, so this is not the specification's line of extracted pixels")


def row_block(out, kit, row, stage):
    """The verdict lines of one row's result: its head line up to the next row's head line."""
    lines = out.split("\nBUDGETS")[0].split("\nSTRETCH ROWS")[0].splitlines()
    head = re.compile(r"^  (sky130A|ihp-sg13g2)\s+\w+\s+(schematic|extracted)\s")
    start = next(i for i, line in enumerate(lines)
                 if re.match(rf"^  {re.escape(kit)}\s+{row}\s+{stage}\s", line))
    end = next((i for i in range(start + 1, len(lines)) if head.match(lines[i])
                and not re.match(rf"^  {re.escape(kit)}\s+{row}\s+{stage}\s", lines[i])),
               len(lines))
    return lines[start:end]


@pytest.mark.parametrize("flags", [(), ("--kits", "ihp-sg13g2")])
def test_a_note_is_printed_under_its_row_alone(tmp_path, capsys, built, flags):
    edit(result_path(built, "ihp-sg13g2", "settling", "schematic"), lambda d: d.update(note=NOTE))
    rc, out = run(tmp_path, capsys, *flags)
    assert rc == 0, out
    block = row_block(out, "ihp-sg13g2", "settling", "schematic")
    assert f"        note: {NOTE}" in block
    assert block.index(f"        note: {NOTE}") < next(i for i, line in enumerate(block)
                                                      if "made by:" in line)
    assert out.count("note: ") == 1                      # no other row prints one
    if not flags:
        assert "note:" not in "\n".join(row_block(out, "sky130A", "settling", "schematic"))
    else:
        assert "kits judged: ihp-sg13g2" in out


@pytest.mark.parametrize("note", [5, 0, True, ["a note"], {"text": NOTE}, "", "  ", None])
def test_a_note_that_is_not_a_string_is_a_garbled_result(tmp_path, capsys, built, note):
    edit(result_path(built, "ihp-sg13g2", "settling", "schematic"), lambda d: d.update(note=note))
    rc, out = run(tmp_path, capsys)
    assert rc == 1, out
    assert "settling-schematic.json: 'note' missing or not a string" in out
    assert "column_slice ihp-sg13g2: row settling at stage schematic: planned, result garbled" in \
        unmet_list(out)
