"""Planted faults: apply a patch (a deliberate test bug) to a copy of the repository and run a
check there with the project's own Makefile. The product holds no fault switch; the patch is
the only difference between the copy and the repository.
"""
import json
import os
import shutil
import subprocess
from pathlib import Path

import yaml

from conftest import BUILD, CASES, ROOT

FAULTS_DIR = CASES / "faults"
CELL = "pixel"
# check name -> (make target, report the target writes, relative to build/<kit>/)
SIGNOFF = {
    "drc": ("drc", f"signoff/{CELL}-drc.json"),
    "lvs": ("lvs", f"signoff/{CELL}-lvs.json"),
    "shield": ("shield", f"signoff/{CELL}-shield.json"),
}


class HarnessError(Exception):
    """The fault could not be planted or its check could not run: never a catch."""


def load_faults():
    entries = yaml.safe_load((FAULTS_DIR / "faults.yaml").read_text())
    if not isinstance(entries, list) or not entries:
        raise HarnessError("faults.yaml holds no list of faults")
    return entries


def copy_repo(dest):
    """Copy the files git tracks or would track (not build/) into dest."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           capture_output=True, check=True).stdout.decode().split("\0")
    for name in filter(None, files):
        src = ROOT / name
        if src.is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / name)
    return dest


def apply_patch(copy, patch):
    proc = subprocess.run(["git", "apply", "--verbose", str(FAULTS_DIR / patch)], cwd=copy,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise HarnessError(f"patch {patch} does not apply: {proc.stderr.strip()}")


def _make(copy, kit, target, jobs):
    return subprocess.run(["make", "-C", str(copy), f"KIT={kit}", target],
                          capture_output=True, text=True,
                          env={**_env(), "RASTEL_JOBS": str(jobs)})


def _env():
    return dict(os.environ)


def run_signoff(copy, kit, check, jobs=1):
    """Return (passed, summary) of one sign-off check in the copy; raise if it did not run."""
    target, report = SIGNOFF[check]
    proc = _make(copy, kit, target, jobs)
    path = copy / "build" / kit / report
    if not path.is_file():
        raise HarnessError(f"{check} wrote no report in the copy (make exit {proc.returncode}):\n"
                           + proc.stdout[-2000:] + proc.stderr[-2000:])
    data = json.loads(path.read_text())
    if "error" in data:
        # The check stopped before a verdict: a crash is never a catch.
        raise HarnessError(f"{check} could not run in the copy: {data.get('summary', '')}")
    passed = data.get("pass")
    if not isinstance(passed, bool):
        raise HarnessError(f"{check} report has no boolean 'pass'")
    if passed != (proc.returncode == 0):
        raise HarnessError(f"{check}: report says pass={passed} but make exited {proc.returncode}")
    return passed, data.get("summary", "")


def judge_row_file(path):
    """Judge one bench result with the project's verdict engine: {row, met, worst, summary}."""
    from spec.plan import row_index
    from spec.table import checked_table
    from spec.unmet import read_result
    from spec.verdict import judge_row
    table = checked_table()
    index = row_index(table)
    data = read_result(Path(path), table, index)
    block, _, spec = index[data["row"]]
    v = judge_row(data["row"], spec, data["points"], table[block]["conditions"]["temperature_c"])
    worst = [t.worst for t in v.terms]
    summary = "; ".join(f"{t.term.name} {t.term.limit:g}: worst {t.worst:.4g} at {t.corner} "
                        f"{t.temp_c:g} C" for t in v.terms)
    return {"row": data["row"], "met": v.met, "worst": worst, "summary": summary}


def run_rows(copy, kit, jobs=1):
    """Run the schematic benches in the copy; return {row: (met, worst, summary)}."""
    proc = _make(copy, kit, "sim", jobs)
    if proc.returncode != 0:
        raise HarnessError(f"benches failed in the copy:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    verdicts = {}
    for path in sorted((copy / "build" / kit / "results").glob("*-schematic.json")):
        v = judge_row_file(path)
        verdicts[v["row"]] = (v["met"], v["worst"], v["summary"])
    if not verdicts:
        raise HarnessError("the benches wrote no results in the copy")
    return verdicts


def plant(entry, workdir, jobs=1):
    """Plant one fault and run its check (and, for 'alone' faults, every other check)."""
    copy = copy_repo(Path(workdir) / entry["fault"])
    apply_patch(copy, entry["patch"])
    kit, check = entry["kit"], entry["check"]
    outcome = {"kit": kit, "fault": entry["fault"], "check": check, "others": {}}
    if check == "specification":
        rows = run_rows(copy, kit, jobs)
        if entry["row"] not in rows:
            raise HarnessError(f"row {entry['row']} has no result in the copy")
        met, worst, summary = rows[entry["row"]]
        outcome.update(caught=not met, detail=summary)
    else:
        passed, summary = run_signoff(copy, kit, check, jobs)
        outcome.update(caught=not passed, detail=summary)
    if entry.get("alone"):
        for other in ("drc", "shield"):
            outcome["others"][other] = run_signoff(copy, kit, other, jobs)[0]
        for row, (met, _, _) in run_rows(copy, kit, jobs).items():
            outcome["others"][row] = met
    return outcome


def record(outcome):
    out = BUILD / "faults"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{outcome['kit']}-{outcome['fault']}.json").write_text(json.dumps(outcome, indent=1))
