"""Planted faults: apply a patch (a deliberate test bug) to a copy of the repository and run a
check there with the project's own Makefile. The product holds no fault switch; the patch is
the only difference between the copy and the repository.

A fault counts as caught only when its check fails FOR THE REASON faults.yaml states (`expect`):
the DRC rule, the LVS device and property, net, pin or port-order term, the shield's uncovered
net, or the specification row, term and limit. A check that fails for another reason, or could
not run, is not a catch. A fault marked `alone` must leave every other check passing: both DRC
decks, the shield check, the RC extraction and every row at both stages (the benches at the
kit's CI points, as `make test` runs them).
"""
import json
import os
import re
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
    "drc_klayout": ("drc-klayout", f"signoff/{CELL}-drc_klayout.json"),
    "drc_magic": ("drc-magic", f"signoff/{CELL}-drc_magic.json"),
    "lvs": ("lvs", f"signoff/{CELL}-lvs.json"),
    "shield": ("shield", f"signoff/{CELL}-shield.json"),
    "rc": ("rc", f"signoff/{CELL}-rc.json"),
}
# Bench stage -> make target that writes every row's build/<kit>/results/<row>-<stage>.json
# (the Makefile's rows-<stage>: each binding row built).
STAGE_TARGET = {"schematic": "rows-schematic", "extracted": "rows-extracted"}


def alone_others(kit):
    """What an `alone` fault must leave passing on its kit, besides its own check: both DRC
    decks (the kit file's drc.second_deck: spec/plan.py checks_of), the shield and the RC
    extraction."""
    from spec.plan import checks_of
    return ("drc", checks_of(kit)[1], "shield", "rc")
# The benches in a copy run at the kit's CI points (tt 27, ss 85, ff -20 C on sky130A), the set
# `make test` judges; `make`'s default is every corner at every temperature.
POINTS = "ci"
# The settling row in a copy is judged on its reduced line without the full 256-instance line
# check (2 to 3 min on one core each time): CI runs that check once, in the main job.
SETTLING_FULL_CHECK = "no"


class HarnessError(Exception):
    """The fault could not be planted or its check could not run: never a catch."""


def load_faults():
    entries = yaml.safe_load((FAULTS_DIR / "faults.yaml").read_text())
    if not isinstance(entries, list) or not entries:
        raise HarnessError("faults.yaml holds no list of faults")
    for e in entries:
        if not isinstance(e, dict) or not isinstance(e.get("expect"), dict) or not e["expect"]:
            raise HarnessError(f"faults.yaml: entry without an 'expect' reason: {e!r}")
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


def kpex_venv():
    from flow.kpex_env import default_venv
    return default_venv()


def _make(copy, kit, target, jobs):
    # The copy lies away from the repository: it reads the shared specification where the
    # repository does (RASTEL_SHARED, spec/table.py).
    from spec.table import shared_dir
    return subprocess.run(["make", "-C", str(copy), f"KIT={kit}", f"POINTS={POINTS}",
                           f"SETTLING_FULL_CHECK={SETTLING_FULL_CHECK}", target],
                          capture_output=True, text=True,
                          env={**os.environ, "RASTEL_JOBS": str(jobs),
                               "RASTEL_SHARED": str(shared_dir().parent),
                               # klayout-pex's venv of this repository (flow/kpex_env.py): a copy
                               # has no build/ of its own to install one into.
                               "RASTEL_KPEX_VENV": str(kpex_venv())})


def run_signoff(copy, kit, check, jobs=1):
    """Return (passed, report) of one sign-off check in the copy; raise if it did not run."""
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
    return passed, data


def judge_row_file(path):
    """Judge one bench result with the project's verdict engine."""
    from spec.plan import row_index
    from spec.table import checked_table
    from spec.unmet import read_result
    from spec.verdict import judge_row
    table = checked_table()
    index = row_index(table)
    data = read_result(Path(path), table, index)
    block, _, spec = index[data["row"]]
    v = judge_row(data["row"], spec, data["points"], table[block]["conditions"]["temperature_c"])
    terms = [{"term": t.term.name, "limit": t.term.limit, "worst": t.worst, "corner": t.corner,
              "temp_c": t.temp_c, "met": t.met} for t in v.terms]
    summary = "; ".join(f"{t['term']} {t['limit']:g}: worst {t['worst']:.4g} at {t['corner']} "
                        f"{t['temp_c']:g} C, {'met' if t['met'] else 'NOT MET'}" for t in terms)
    return {"row": data["row"], "stage": data["stage"], "met": v.met, "terms": terms,
            "checks_pass": data["check"].get("pass"), "summary": summary}


# The result file that holds a row, where another row's bench writes it (benches/run.py writes
# bias_current beside chain_gain).
ROW_FILE = {"bias_current": "chain_gain"}


def row_target(kit, row, stage):
    """The make target (a result file) of one row at one stage."""
    return f"build/{kit}/results/{ROW_FILE.get(row, row)}-{stage}.json"


def run_rows(copy, kit, stage, jobs=1, row=None):
    """Run the benches of one stage in the copy (only the bench of `row` when it is given);
    return {row: judged row}.

    benches.run exits 1 when a hand or independent check disagreed (results written: the row is
    judged on its values) and 2 when a run could not run (make stops: an error here)."""
    proc = _make(copy, kit, row_target(kit, row, stage) if row else STAGE_TARGET[stage], jobs)
    if proc.returncode != 0:
        raise HarnessError(f"benches ({stage}) could not run in the copy:\n"
                           f"{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    verdicts = {}
    for path in sorted((copy / "build" / kit / "results").glob(f"*-{stage}.json")):
        data = json.loads(path.read_text())
        if data.get("row") in ("fill_factor",):
            continue                     # a stretch row gates nothing
        v = judge_row_file(path)
        verdicts[v["row"]] = v
    if not verdicts:
        raise HarnessError(f"the benches wrote no {stage} results in the copy")
    return verdicts


# --- the reason a check gave ----------------------------------------------------------------

def _names(value):
    """Lower-case words of any nested report value (net, pin and device names)."""
    text = json.dumps(value).lower()
    return set(re.findall(r"[a-z0-9_]+", text))


def reason_given(check, expect, report):
    """(True, text) when the failed check's report gives the reason `expect` states."""
    if check == "drc":
        rules = report.get("rules") or {}
        # The rule's name as a word of the category: NW.d is not NW.d1, diff/tap.1 not diff/tap.15a.
        name = re.compile(rf"(?<![\w.]){re.escape(expect['rule'])}(?![\w.])")
        hits = {r: n for r, n in rules.items() if name.search(r) and n > 0}
        return bool(hits), f"DRC rules {hits or rules}"
    if check == "shield":
        layers = sorted({u.get("layer") for u in report.get("uncovered") or []})
        ok = report.get("net") == expect["uncovered_net"] and bool(layers)
        return ok, f"net {report.get('net')} uncovered on {layers}"
    if check == "lvs":
        if "property" in expect:
            device, param = expect["property"]["device"], expect["property"]["param"]
            for err in report.get("property_errors") or []:
                ref, lay = err["reference"], err["layout"]
                if ref["instance"].lower().rsplit(":", 1)[-1] in (device, f"x{device}") \
                        and param in ref["values"] and param in lay["values"] \
                        and ref["values"][param] != lay["values"][param]:
                    return True, (f"property {param} of {ref['instance']}: layout "
                                  f"{lay['values'][param]} vs reference {ref['values'][param]}")
            return False, f"property errors {report.get('property_errors')}"
        if "port_order" in expect:
            order = report.get("port_order") or {}
            lay, ref = order.get("layout") or [], order.get("reference") or []
            moved = sorted(r for l, r in zip(lay, ref) if l.lower() != r.lower())
            ok = order.get("pass") is False and len(lay) == len(ref) \
                and moved == sorted(expect["port_order"])
            return ok, f"port order: layout {' '.join(lay)} vs reference {' '.join(ref)}"
        if "nets" in expect:
            errors = {k: report.get(k) for k in ("net_errors", "pin_errors", "device_errors")}
            named = _names(errors)
            missing = [n for n in expect["nets"] if n.lower() not in named]
            ok = not missing and any(errors.values())
            return ok, (f"nets/pins/devices in error: {json.dumps(errors)[:600]}"
                        + (f"; names not among them: {missing}" if missing else ""))
    if check == "specification":
        row = report.get(expect["stage"], {}).get(expect["row"])
        if row is None:
            return False, f"no {expect['stage']} result for row {expect['row']}"
        missed = [t for t in row["terms"] if t["term"] == expect["term"] and not t["met"]
                  and t["limit"] == expect["limit"]]
        return bool(missed), f"{expect['row']} {expect['stage']}: {row['summary']}"
    raise HarnessError(f"no reason matcher for check {check!r} with {expect!r}")


def plant(entry, workdir, jobs=1):
    """Plant one fault, run its check (and, for 'alone' faults, every other check); return the
    outcome. caught = the check failed AND gave the stated reason."""
    copy = copy_repo(Path(workdir) / f"{entry['kit']}-{entry['fault']}")
    apply_patch(copy, entry["patch"])
    kit, check, expect = entry["kit"], entry["check"], entry["expect"]
    outcome = {"kit": kit, "fault": entry["fault"], "check": check, "expected": expect,
               "others": {}}
    if check == "specification":
        # Only the bench of the row the fault must fail (an `alone` fault runs every row below).
        rows = {expect["stage"]: run_rows(copy, kit, expect["stage"], jobs, row=expect["row"])}
        failed = not rows[expect["stage"]].get(expect["row"], {}).get("met", True)
        reason_ok, reason = reason_given(check, expect, rows)
    else:
        passed, report = run_signoff(copy, kit, check, jobs)
        failed = not passed
        reason_ok, reason = reason_given(check, expect, report) if failed else (False, "")
        outcome["summary"] = report.get("summary", "")
    outcome.update(failed=failed, reason_ok=reason_ok, caught=failed and reason_ok,
                   detail=reason if failed else f"{check} passed: {outcome.get('summary', '')}")
    if entry.get("alone"):
        for other in alone_others(kit):
            outcome["others"][other] = run_signoff(copy, kit, other, jobs)[0]
        for stage in ("schematic", "extracted"):
            for row, v in run_rows(copy, kit, stage, jobs).items():
                outcome["others"][f"{row} {stage}"] = v["met"] and v["checks_pass"] is True
        outcome["detail"] += "; every other check: " + ", ".join(
            f"{name} {'pass' if ok else 'FAIL'}" for name, ok in outcome["others"].items())
    return outcome


def record(outcome):
    """Write the outcome to build/faults/ with the run's provenance."""
    from flow.provenance import stamp
    from kits.load import load_kit
    out = BUILD / "faults"
    out.mkdir(parents=True, exist_ok=True)
    data = dict(outcome, **stamp(load_kit(outcome["kit"])))
    (out / f"{outcome['kit']}-{outcome['fault']}.json").write_text(json.dumps(data, indent=1))
