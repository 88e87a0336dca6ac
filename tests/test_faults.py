"""Planted faults: every fault of the fixed list is applied to its own copy of the repository and
must be caught by its own check, for the reason faults.yaml states; an 'alone' fault must leave
every other check passing (both DRC decks, shield, RC extraction, the rows at both stages).
Outcomes go to build/faults/ for the verdict printout.
"""
import os
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from fault_harness import (FAULTS_DIR, HarnessError, apply_patch, copy_repo, load_faults, plant,
                           reason_given, record, run_signoff)
from flow.tools import workers

FAULTS = load_faults()
IDS = [f"{e['kit']}:{e['fault']}" for e in FAULTS]


@pytest.fixture(scope="session")
def outcomes(tmp_path_factory):
    work = tmp_path_factory.mktemp("faults")
    # Copies side by side, each with its share of the workers (one ngspice thread per run).
    runs = max(1, workers() // 2)
    jobs = max(1, workers() // runs)
    with ThreadPoolExecutor(max_workers=runs) as pool:
        futures = {(e["kit"], e["fault"]): (e, pool.submit(plant, e, work, jobs))
                   for e in FAULTS}
    results = {}
    for name, (entry, future) in futures.items():
        try:
            results[name] = future.result()
        except HarnessError as err:
            results[name] = err
            record({"kit": entry["kit"], "fault": entry["fault"], "check": entry["check"], "caught": False,
                    "failed": False, "reason_ok": False, "expected": entry["expect"],
                    "detail": f"could not run: {err}"})
            continue
        record(results[name])
    return results


@pytest.mark.parametrize("entry", FAULTS, ids=IDS)
def test_fault_is_caught_by_its_check(entry, outcomes):
    outcome = outcomes[(entry["kit"], entry["fault"])]
    if isinstance(outcome, Exception):
        raise outcome
    assert outcome["failed"], f"{entry['fault']}: {entry['check']} passed: {outcome['detail']}"
    assert outcome["reason_ok"], (f"{entry['fault']}: {entry['check']} failed, but not for the "
                                  f"reason {entry['expect']}: {outcome['detail']}")
    assert outcome["caught"]
    if entry.get("alone"):
        assert outcome["others"] and all(outcome["others"].values()), \
            f"{entry['fault']} must fail {entry['check']} alone; other checks: {outcome['others']}"


@pytest.mark.parametrize("entry", FAULTS, ids=IDS)
def test_patch_says_it_is_a_deliberate_test_bug(entry):
    first = (FAULTS_DIR / entry["patch"]).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:"), first


def test_every_patch_file_is_on_the_list():
    listed = {e["patch"] for e in FAULTS}
    on_disk = {p.name for p in FAULTS_DIR.glob("*.patch")}
    assert on_disk == listed


def test_patch_that_does_not_apply_is_an_error(tmp_path):
    copy = copy_repo(tmp_path)
    bad = FAULTS_DIR / FAULTS[0]["patch"]
    apply_patch(copy, bad.name)
    with pytest.raises(HarnessError, match="does not apply"):
        apply_patch(copy, bad.name)  # the second time the context no longer matches


@pytest.mark.parametrize("kit, patch, check", [
    *[("sky130A", "generator_stops.patch", c) for c in ("drc", "drc_klayout", "lvs", "shield", "rc")],
    *[("ihp-sg13g2", "ihp_generator_stops.patch", c)
      for c in ("drc", "drc_magic", "lvs", "shield", "rc")]])
def test_a_check_that_cannot_run_is_never_a_catch(tmp_path, kit, patch, check):
    copy = copy_repo(tmp_path)
    apply_patch(copy, str(ROOT / "tests" / "cases" / "fault_harness" / patch))
    with pytest.raises(HarnessError, match="wrote no report|could not run"):
        run_signoff(copy, kit, check)


def test_a_report_that_says_could_not_run_is_never_a_catch(tmp_path):
    copy = copy_repo(tmp_path)
    (copy / "build" / "sky130A" / "layout").mkdir(parents=True)
    (copy / "build" / ".deps-installed").touch()
    gds = copy / "build" / "sky130A" / "layout" / "pixel.gds"
    gds.write_bytes(b"garbled, not GDS")
    later = time.time() + 3600          # newer than every source: make keeps the garbled file
    os.utime(gds, (later, later))
    with pytest.raises(HarnessError, match="could not run"):
        run_signoff(copy, "sky130A", "shield")


def test_the_second_drc_deck_catches_a_photodiode_spacing_cut_for_its_rule(tmp_path):
    """The KLayout deck (a second DRC gate) held to a planted patch: the photodiode's spacing to
    the substrate tap cut to 0.26 um, past the 0.27 um of difftap.3; it must fail on that rule.
    The fault list judges the specification's deck (Magic). The KLayout deck has no n-well
    spacing rule (diff/tap.9) and no 3.3 V diffusion-spacing rule, so neither
    photodiode_to_reset_spacing_cut nor spacing_cut is asked of it."""
    copy = copy_repo(tmp_path / "copy")
    apply_patch(copy, str(ROOT / "tests" / "cases" / "fault_harness"
                          / "photodiode_to_tap_spacing_cut.patch"))
    passed, report = run_signoff(copy, "sky130A", "drc_klayout")
    assert not passed, report["summary"]
    ok, why = reason_given("drc", {"rule": "difftap.3"}, report)
    assert ok, why
