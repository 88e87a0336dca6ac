"""The verdict table and THE LIST OF UNMET FIGURES.

    python3 -m spec.unmet [--build build] [--record] [--check-regressions]

Reads spec/table.yaml (compared with the shared specification first), spec/plan.yaml, and under
the build tree: <kit>/results/<row>-<stage>.json, <kit>/signoff/<cell>-<check>.json,
<kit>/layout/<cell>.gds, <kit>/views/<view>.json, faults/*.json, ci-minutes.json.
Prints the verdicts of the binding rows (each with its bench's own checks per point beside it),
the stretch rows, the sign-off checks and faults, then the list of unmet figures: every binding
row missed, every check that disagrees, and everything in the specification the plan does not
name. The list is empty only when everything is built and met.

A row is judged on its values alone; a check of its bench that disagrees (a hand formula, an
independent deck, the schematic figure, ...) never hides or changes that verdict: it is an error
of its own, and an item on the list.

Exit 1 when anything the plan names has no result or a garbled one (garbled check fields or no
kit_version included), a result names a row, kit or fault the specification does not hold, a
check disagrees, a planned sign-off check, view or fault did not pass, results of one kit carry
different kit versions, spec/met.yaml is missing, empty or garbled (in every mode), or (with
--check-regressions) a row recorded as met in spec/met.yaml is missed now. A binding row that was
never met and is missed is listed, and does not change the exit code. Stretch rows gate nothing
(a garbled stretch result or a disagreeing check still fails: the file or the bench is broken).
--record adds the planned rows met now, with every check agreeing, to spec/met.yaml; it never
removes one.
"""
import argparse
import json
import sys
from pathlib import Path

import yaml

from spec.checks import CheckError, disagreements, lines, result_checks
from spec.plan import (BLOCKS, PLAN, STAGES, load_plan, planned, row_index, signoff_path,
                       spec_items, view_path)
from spec.table import ROOT, SPEC_DIR, TABLE, SpecError, checked_table, load_yaml, shared_dir
from spec.verdict import VerdictError, judge_row, number, spread, terms

MET = SPEC_DIR / "met.yaml"
CI_MINUTES = "ci-minutes.json"


def _no_constant(name):
    raise SpecError(f"{name} is not a number")


def read_json(path):
    """A JSON object from path; missing, unparsable, NaN/Infinity or not an object raises SpecError."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"missing result: {path}")
    try:
        data = json.loads(path.read_text(), parse_constant=_no_constant)
    except (ValueError, SpecError) as err:
        raise SpecError(f"{path}: garbled JSON: {err}") from err
    if not isinstance(data, dict):
        raise SpecError(f"{path}: not a JSON object")
    return data


def _text(data, key, path, empty=False):
    value = data.get(key)
    if not isinstance(value, str) or (not empty and not value.strip()):
        raise SpecError(f"{path}: '{key}' missing or not a string")
    return value


PROVENANCE = ("command", "commit", "kit_version")


def read_result(path, table, index):
    """One bench result, checked against its file name and the specification. Its checks must be
    well-formed (CheckError: garbled); one that disagrees is returned, for the caller to list."""
    data = read_json(path)
    for key in ("kit", "row", "stage") + PROVENANCE:
        _text(data, key, path)
    _text(data, "unit", path, empty=True)
    if "note" in data:
        _text(data, "note", path)
    kit, row, stage = data["kit"], data["row"], data["stage"]
    if path.name != f"{row}-{stage}.json" or path.parent.parent.name != kit:
        raise SpecError(f"{path}: names {kit}/{row}-{stage}, which does not match its path")
    if row not in index:
        raise SpecError(f"{path}: row '{row}' is not in the specification")
    if stage not in STAGES:
        raise SpecError(f"{path}: stage '{stage}' is not one of {', '.join(STAGES)}")
    block, _, spec = index[row]
    if kit not in table[block]["kits"]:
        raise SpecError(f"{path}: kit '{kit}' is not a kit of {block}")
    if "unit" in spec and data["unit"] != spec["unit"]:
        raise SpecError(f"{path}: unit '{data['unit']}', specification has '{spec['unit']}'")
    if not isinstance(data.get("points"), list) or not data["points"]:
        raise SpecError(f"{path}: no points")
    for i, p in enumerate(data["points"]):
        if not isinstance(p, dict) or not isinstance(p.get("run"), str) or not p["run"]:
            raise SpecError(f"{path}: point {i} has no run")
    check = data.get("check")
    if not isinstance(check, dict):
        raise SpecError(f"{path}: 'check' missing or not an object")
    try:
        result_checks(data, required=index[row][1] == "row")
    except CheckError as err:
        raise SpecError(f"{path}: garbled check: {err}") from err
    try:
        for t in terms(row, spec):
            if t.name in check and check[t.name] != t.limit:
                raise SpecError(f"{path}: judged against {t.name} {check[t.name]!r}, "
                                f"specification has {t.limit!r}")
    except VerdictError as err:
        raise SpecError(f"{path}: {err}") from err
    return data


def read_pass(path):
    """A sign-off or view result: boolean 'pass', a 'summary' and its provenance."""
    data = read_json(path)
    for key in PROVENANCE:
        _text(data, key, path)
    if not isinstance(data.get("pass"), bool):
        raise SpecError(f"{path}: 'pass' missing or not true/false")
    _text(data, "summary", path, empty=True)
    return data


def _fault_checks(spec_check):
    names = {c.strip() for c in str(spec_check).split(" or ")}
    if names & {"shield", "shield_coverage"}:
        names |= {"shield", "shield_coverage"}
    return names


def read_fault(path, table):
    """One fault outcome, checked against the specification."""
    data = read_json(path)
    for key in ("kit", "fault", "check") + PROVENANCE:
        _text(data, key, path)
    _text(data, "detail", path, empty=True)
    if not isinstance(data.get("caught"), bool):
        raise SpecError(f"{path}: 'caught' missing or not true/false")
    blocks = [b for b in BLOCKS if data["fault"] in (table[b].get("faults") or {})
              and data["kit"] in table[b]["kits"]]
    if not blocks:
        raise SpecError(f"{path}: fault '{data['fault']}' on kit '{data['kit']}' "
                        "is not in the specification")
    allowed = _fault_checks(table[blocks[0]]["faults"][data["fault"]]["check"])
    if data["check"] not in allowed:
        raise SpecError(f"{path}: check '{data['check']}', specification names "
                        f"{' or '.join(sorted(allowed))}")
    return data


def read_faults(build, table, errors):
    """{(kit, fault): result} from build/faults/*.json; each unreadable file adds to errors."""
    out = {}
    folder = Path(build) / "faults"
    for path in sorted(folder.glob("*.json")) if folder.is_dir() else []:
        try:
            data = read_fault(path, table)
            key = (data["kit"], data["fault"])
            if key in out:
                raise SpecError(f"{path}: second result for fault {key[1]} on {key[0]}")
        except SpecError as err:
            errors.append(str(err))
            continue
        out[key] = data
    return out


def _g(x):
    return f"{x:.6g}"


def _made_by(data):
    kit = f", kit {data['kit_version']}" if "kit_version" in data else ""
    return f"      made by: {data.get('command', '?')} (commit {data.get('commit', '?')}{kit})"


class Report:
    def __init__(self):
        self.verdicts, self.stretch, self.signoff, self.faults = [], [], [], []
        self.budgets = []
        self.unmet, self.errors, self.regressions = [], [], []
        self.met_now = set()      # kit/row/stage of planned rows met now, every check agreeing
        self.kit_versions = {}    # kit -> {kit_version: first file that carries it}

    def error(self, text):
        self.errors.append(text)

    def add(self, lines, *text):
        lines.extend(t for t in text if t)

    def saw(self, kit, data, what):
        """Note the kit version a result carries (every result of one kit must carry the same)."""
        self.kit_versions.setdefault(kit, {}).setdefault(data["kit_version"], str(what))


def point_set(kit, points):
    """{(corner, temp_c)} of the named point set (kits.load bench_points) for a kit."""
    from kits.load import KitError, bench_points, load_kit
    try:
        return {(p["corner"], float(p["temp_c"])) for p in bench_points(load_kit(kit), points)}
    except KitError as err:
        raise SpecError(f"kit {kit}: point set '{points}': {err}") from err


def check_points(rep, data, points):
    """A binding row's result must hold exactly the points of the set this run judges."""
    try:
        want = point_set(data["kit"], points)
    except SpecError as err:
        rep.error(str(err))
        return
    got = [(p.get("corner"), float(p.get("temp_c", "nan"))) for p in data["points"]]
    if len(set(got)) != len(got) or set(got) != want:
        def text(pts):
            return ", ".join(f"{c} {t:g}C" for c, t in sorted(pts))
        label = f"{data['kit']} {data['row']} {data['stage']}"
        rep.error(f"{label}: points {text(got)}; the point set '{points}' is {text(want)}")
        rep.unmet.append(f"{label}: not judged at the point set '{points}'")


def judge(build, table, plan, met, require_faults=True, points=None, kits=None):
    """Read the build tree and return a Report.

    require_faults=False (`make`'s main job): planned faults and CI time without a result are
    listed as not run in this job, not errors; `make test` runs and measures them.
    points: the point set this run judges ("ci" or "all", kits.load bench_points): every binding
    row's result must hold exactly those points; None checks no set.
    kits: the kits this job ran (`make KIT=...` judges one); an item of another kit is listed as
    not run in this job (planned) or not built, and is not judged; None judges every kit."""

    def this_job(kit):
        return kits is None or not kit or kit in kits
    build = Path(build)
    rep = Report()
    index = row_index(table)
    results, garbled = {}, set()
    if build.is_dir():
        for kit_dir in sorted(p for p in build.iterdir() if (p / "results").is_dir()):
            for path in sorted((kit_dir / "results").glob("*.json")):
                try:
                    data = read_result(path, table, index)
                except SpecError as err:
                    rep.error(str(err))
                    garbled.add((kit_dir.name, path.name))
                    continue
                if not this_job(data["kit"]):
                    continue
                results[(data["kit"], data["row"], data["stage"])] = data
                rep.saw(data["kit"], data, path)
                if points and index[data["row"]][1] == "row":
                    check_points(rep, data, points)
    faults = read_faults(build, table, rep.errors)
    faults = {key: data for key, data in faults.items() if this_job(key[0])}
    for (kit, fault), data in faults.items():
        rep.saw(kit, data, f"fault {fault}")
    verdicts = {}
    for item in spec_items(table):
        on_plan = planned(plan, item)
        spec = table[item.block]
        if not this_job(item.kit):
            rep.unmet.append(f"{item}: {'not run in this job' if on_plan else 'not built'}")
        elif item.kind == "kit":
            if not on_plan:
                rep.unmet.append(f"{item}: not built")
        elif item.kind == "row":
            bad = (item.kit, f"{item.name}-{item.part}.json") in garbled
            verdicts[(item.kit, item.name, item.part)] = _row(
                rep, item, on_plan, spec, results.get((item.kit, item.name, item.part)), bad)
        elif item.kind == "stretch":
            _stretch(rep, item, on_plan, plan, spec, results)
        elif item.kind == "layout":
            _layout(rep, item, on_plan, build)
        elif item.kind in ("signoff", "view"):
            _passed(rep, item, on_plan, build)
        elif item.kind == "fault":
            _fault(rep, item, on_plan, faults.get((item.kit, item.name)), require_faults)
        elif item.kind == "ci":
            _ci(rep, item, on_plan, build, spec, require_faults)
    for block in BLOCKS:
        for kit, entry in plan[block]["kits"].items():
            for budget, stages in entry.get("budgets", {}).items():
                if this_job(kit):
                    _budget(rep, build, kit, budget, stages)
                else:
                    rep.unmet.append(f"{kit} {budget}: not run in this job")
    for entry in met:
        kit, row, stage = entry.split("/")
        if not this_job(kit):
            continue
        v = verdicts.get((kit, row, stage))
        if v is None or not v.met:
            rep.regressions.append(f"{entry}: recorded as met in spec/met.yaml, "
                                   f"{'no verdict now' if v is None else 'missed now'}")
    for kit, versions in sorted(rep.kit_versions.items()):
        if len(versions) > 1:
            rep.error(f"kit {kit}: its results carry {len(versions)} kit versions: "
                      + "; ".join(f"'{v}' ({where})" for v, where in versions.items()))
    return rep


def _budget(rep, build, kit, budget, stages):
    """A planned budget: printed beside the rows; missing, garbled, over its limit or with a
    check that disagrees, it is an error and an item on the unmet list."""
    from benches import noise_budget
    readers = {"noise_budget": (noise_budget.summary_lines, noise_budget.BudgetError)}
    summary, error = readers[budget]
    try:
        text, ok = summary(build, kit, tuple(stages))
    except error as err:
        rep.error(f"{kit} {budget}: {err}")
        rep.unmet.append(f"{kit} {budget}: can't be read ({err})")
        return
    rep.add(rep.budgets, *text)
    if not ok:
        rep.error(f"{kit} {budget}: over its limit, or a check disagrees (printed above)")
        rep.unmet.append(f"{kit} {budget}: over its limit, or a check disagrees")


def _points_text(points, field):
    return ", ".join(f"{p['corner']} {p['temp_c']:g}C {_g(p[field]) if field in p else '?'}"
                     for p in points)


def _unit(term_verdict, unit):
    """' <unit>' for a term on the row's value; extra terms carry their unit in their name."""
    return f" {unit}" if unit and term_verdict.term.field == "value" else ""


def _checks(rep, item, lines_out, data, unit):
    """Print the result's checks beside its row; return the texts of those that disagree."""
    _, failed, points = result_checks(data, required=item.kind == "row")   # validated on read
    rep.add(lines_out, *(f"      {line}" for line in lines(points, failed, unit)))
    return disagreements(points, failed, unit)


def _disagree(rep, label, texts):
    """Each check that disagrees is an error of its own and an item on the unmet list."""
    for text in texts:
        rep.error(f"{label}: {text}")
        rep.unmet.append(f"{label}: {text}")


def _row(rep, item, on_plan, spec, data, garbled=False):
    """Judge one binding row at one stage; return its RowVerdict or None."""
    row_spec = spec["rows"][item.name]
    tag = "" if on_plan else "   (not in plan)"
    if data is None:
        if garbled:
            rep.unmet.append(f"{item}: {'planned, ' if on_plan else 'not built, '}result garbled")
        elif on_plan:
            rep.error(f"{item}: planned, but the build tree has no "
                      f"{item.kit}/results/{item.name}-{item.part}.json")
            rep.unmet.append(f"{item}: planned, no result")
        else:
            rep.unmet.append(f"{item}: not built")
        return None
    try:
        v = judge_row(item.name, row_spec, data["points"], spec["conditions"]["temperature_c"])
    except VerdictError as err:
        rep.error(f"{item}: {err}")
        rep.unmet.append(f"{item}: result can't be judged ({err})")
        return None
    head = f"{item.kit:<11} {item.name:<18} {item.part:<10}"
    unit = row_spec.get("unit", "")
    if not v.terms:
        pts = ", ".join(f"{p['corner']} {p['temp_c']:g}C {'pass' if p['pass'] else 'FAIL'}"
                        for p in data["points"])
        rep.add(rep.verdicts, f"{head} pass/fail: {pts} | worst {v.corner} {v.temp_c:g} C | "
                              f"{'MET' if v.met else 'NOT MET'}{tag}")
    for t in v.terms:
        rep.add(rep.verdicts,
                f"{head} {t.term.field}: {_points_text(data['points'], t.term.field)} | worst "
                f"{_g(t.worst)} at {t.corner} {t.temp_c:g} C | {t.term.name} {_g(t.term.limit)}"
                f"{_unit(t, unit)} | {'MET' if t.met else 'NOT MET'}{tag}")
    bad = _checks(rep, item, rep.verdicts, data, unit)
    if data.get("note"):
        rep.add(rep.verdicts, f"      note: {data['note']}")
    rep.add(rep.verdicts, _made_by(data))
    if not on_plan:
        rep.unmet.append(f"{item}: not built (a result is present but the plan does not name it)")
    elif not v.met:
        missed = [t for t in v.terms if not t.met]
        why = "; ".join(f"worst {t.term.field} {_g(t.worst)}{_unit(t, unit)} "
                        f"at {t.corner} {t.temp_c:g} C ({t.term.name} {_g(t.term.limit)})"
                        for t in missed) or f"fails at {v.corner} {v.temp_c:g} C"
        rep.unmet.append(f"{item}: NOT MET, {why}")
    elif not bad:
        rep.met_now.add(f"{item.kit}/{item.name}/{item.part}")
    _disagree(rep, str(item), bad)
    return v


def _stretch(rep, item, on_plan, plan, spec, results):
    row_spec = spec["stretch"][item.name]
    unit = row_spec.get("unit", "")
    found = [(s, results[(item.kit, item.name, s)]) for s in STAGES if (item.kit, item.name, s) in results]
    extra = f" | compare with {row_spec['compare_with']}" if "compare_with" in row_spec else ""
    for stage, data in found:
        try:
            (lo, plo), (hi, phi) = spread(item.name, data["points"])
        except VerdictError as err:
            rep.error(f"{item} at stage {stage}: {err}")
            continue
        rep.add(rep.stretch,
                f"{item.kit:<11} {item.name:<26} {stage:<10} {_points_text(data['points'], 'value')} | "
                f"least {_g(lo)} at {plo['corner']} {plo['temp_c']:g} C, greatest {_g(hi)} at "
                f"{phi['corner']} {phi['temp_c']:g} C {unit}{extra}")
        _disagree(rep, f"{item} at stage {stage}", _checks(rep, item, rep.stretch, data, unit))
        rep.add(rep.stretch, _made_by(data))
    if not found:
        rep.stretch.append(f"{item.kit:<11} {item.name:<26} not measured")
    stages = plan[item.block]["kits"].get(item.kit, {}).get("stretch", {}).get(item.name, [])
    missing = [s for s in stages if (item.kit, item.name, s) not in results]
    if not on_plan:
        rep.unmet.append(f"{item}: not built")
    elif missing:
        rep.unmet.append(f"{item}: planned, not measured at stage {', '.join(missing)} (gates nothing)")


def _layout(rep, item, on_plan, build):
    gds = Path(build) / item.kit / "layout" / f"{item.name}.gds"
    if not on_plan:
        rep.unmet.append(f"{item}: not built")
    elif not gds.is_file() or gds.stat().st_size == 0:
        rep.error(f"{item}: planned, but {gds} is missing or empty")
        rep.unmet.append(f"{item}: planned, no layout file")
    else:
        rep.signoff.append(f"{item.kit:<11} {item.name:<20} layout    {gds}")


def _passed(rep, item, on_plan, build):
    """A sign-off check (drc, lvs, shield) or a view: a JSON with pass and summary."""
    if item.kind == "signoff" and item.part == "extraction":
        if on_plan:
            rep.signoff.append(f"{item.kit:<11} {item.name:<20} extraction judged by the rows "
                               "at stage extracted")
        else:
            rep.unmet.append(f"{item}: not built")
        return
    if item.kind == "signoff":
        path, label = signoff_path(build, item.kit, item.name, item.part), f"{item.name:<20} {item.part:<9}"
    else:
        path, label = view_path(build, item.kit, item.name), f"view {item.name}"
    if not on_plan:
        rep.unmet.append(f"{item}: not built")
        if not path.is_file():
            return
    try:
        data = read_pass(path)
    except SpecError as err:
        rep.error(f"{item}: {err}")
        if on_plan:
            rep.unmet.append(f"{item}: planned, no readable result")
        return
    rep.saw(item.kit, data, path)
    tag = "" if on_plan else "   (not in plan)"
    rep.add(rep.signoff, f"{item.kit:<11} {label} {'PASS' if data['pass'] else 'FAIL'}: "
                         f"{data['summary']}{tag}", _made_by(data))
    if on_plan and not data["pass"]:
        rep.error(f"{item}: did not pass: {data['summary']}")
        rep.unmet.append(f"{item}: did not pass ({data['summary']})")


def _fault(rep, item, on_plan, data, require=True):
    if data is not None:
        tag = "" if on_plan else "   (not in plan)"
        rep.add(rep.faults, f"{item.kit:<11} {item.name:<36} {data['check']:<15} "
                            f"{'caught' if data['caught'] else 'NOT CAUGHT'}: {data['detail']}{tag}",
                _made_by(data))
    if not on_plan:
        rep.unmet.append(f"{item}: not built")
    elif data is None and not require:
        rep.unmet.append(f"{item}: planned; not run in this job (`make test` runs the faults)")
    elif data is None:
        rep.error(f"{item}: planned, but no result in build/faults/")
        rep.unmet.append(f"{item}: planned, no result")
    elif not data["caught"]:
        rep.error(f"{item}: not caught by {data['check']}: {data['detail']}")
        rep.unmet.append(f"{item}: not caught by {data['check']}")


def _ci(rep, item, on_plan, build, spec, require=True):
    if not on_plan:
        rep.unmet.append(f"{item}: not built")
        return
    limit = spec["signoff"]["ci_minutes_max"]
    path = Path(build) / CI_MINUTES
    if not require and not path.exists():
        rep.unmet.append(f"{item}: planned; not measured in this job (`make test` measures it)")
        return
    try:
        data = read_json(path)
        minutes = number(data.get("minutes"), f"{path} minutes")
        for key in ("command", "commit"):      # no kit: no kit_version
            _text(data, key, path)
    except (SpecError, VerdictError) as err:
        rep.error(f"{item}: {err}")
        rep.unmet.append(f"{item}: planned, no readable result")
        return
    ok = minutes <= limit
    rep.add(rep.signoff, f"CI time {_g(minutes)} min | max {_g(limit)} | {'MET' if ok else 'NOT MET'}",
            _made_by(data))
    if not ok:
        rep.error(f"{item}: {_g(minutes)} min, over {_g(limit)}")
        rep.unmet.append(f"{item}: NOT MET, {_g(minutes)} min (max {_g(limit)})")


def load_met(path, table):
    """Sorted 'kit/row/stage' entries of spec/met.yaml. A missing, empty or garbled file raises
    SpecError in every mode: a record that vanished must not switch the regression check off,
    nor be written afresh by --record."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"missing record of met rows: {path} (it is never deleted)")
    data = load_yaml(path)
    entries = data.get("met")
    if set(data) != {"met"} or not isinstance(entries, list):
        raise SpecError(f"{path}: expected one key 'met' holding a list of kit/row/stage")
    if not entries:
        raise SpecError(f"{path}: the record of met rows is empty (it is never emptied)")
    if len(set(map(str, entries))) != len(entries):
        raise SpecError(f"{path}: an entry is given twice")
    index = row_index(table)
    for e in entries:
        parts = e.split("/") if isinstance(e, str) else []
        if len(parts) != 3 or parts[1] not in index or index[parts[1]][1] != "row" \
                or parts[0] not in table[index[parts[1]][0]]["kits"] or parts[2] not in STAGES:
            raise SpecError(f"{path}: '{e}' is not a kit/row/stage of a binding row")
    return sorted(entries)


def record(path, old, now):
    entries = sorted(set(old) | set(now))
    text = ("# Binding rows once met (kit/row/stage), added by `python3 -m spec.unmet --record`.\n"
            "# Never removed: `--check-regressions` fails when one of them is missed.\n"
            "# A missing, empty or garbled file fails every run of spec.unmet.\n")
    Path(path).write_text(text + yaml.safe_dump({"met": entries}, default_flow_style=False))
    return [e for e in entries if e not in old]


def render(rep, check_regressions):
    out = ["VERDICTS (binding rows with results; a min is met at >= min, a max at <= max)"]
    out += [f"  {line}" for line in rep.verdicts] or ["  (no results)"]
    if rep.budgets:
        out += ["", "BUDGETS (printed beside the rows; each held to its limit)"]
        out += [f"  {line}" for line in rep.budgets]
    out += ["", "STRETCH ROWS (printed, gating nothing)"] + [f"  {line}" for line in rep.stretch]
    out += ["", "LAYOUT AND SIGN-OFF"] + ([f"  {line}" for line in rep.signoff] or ["  (none built)"])
    out += ["", "FAULTS"] + ([f"  {line}" for line in rep.faults] or ["  (no results)"])
    out += ["", f"UNMET: {len(rep.unmet)} items"
            + (" (everything in the specification is built and met)" if not rep.unmet else "")]
    out += [f"  {i:3d}. {line}" for i, line in enumerate(rep.unmet, 1)]
    if rep.regressions:
        out += ["", f"REGRESSIONS: {len(rep.regressions)}"
                + ("" if check_regressions else " (gate only with --check-regressions)")]
        out += [f"  {line}" for line in rep.regressions]
    out += ["", f"ERRORS: {len(rep.errors)}"] + [f"  {line}" for line in rep.errors]
    return "\n".join(out)


def _points_judged(points, build, only=None):
    """What the verdict says of the points it judged, per kit with results in the build tree."""
    if points is None:
        return "as each result holds them (no point set asked)"
    from kits.load import KitError, bench_points, load_kit
    names = {"ci": "the CI points", "all": "every corner at every temperature"}
    build = Path(build)
    kits = sorted(p.name for p in build.iterdir() if (p / "results").is_dir()
                  and (only is None or p.name in only)) if build.is_dir() else []
    out = [f"{names[points]} ('{points}')"]
    for kit in kits:
        try:
            pts = bench_points(load_kit(kit), points)
            out.append(f"{kit} {len(pts)} per row: "
                       + ", ".join(f"{p['corner']} {p['temp_c']:g} C" for p in pts))
        except KitError as err:
            out.append(f"{kit}: {err}")
    return "; ".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m spec.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", default=str(ROOT / "build"), help="build tree (default: <repo>/build)")
    ap.add_argument("--record", action="store_true", help="add the planned rows met now to spec/met.yaml")
    ap.add_argument("--check-regressions", action="store_true",
                    help="fail when a row recorded in spec/met.yaml is missed now")
    ap.add_argument("--main-job", action="store_true",
                    help="planned faults and CI time without a result are listed, not errors "
                         "(`make` runs no faults; `make test` does, and checks them without this flag)")
    ap.add_argument("--kits", type=lambda text: text.split(","),
                    help="the kits this job ran, comma-separated (default: every kit); the "
                         "other kits' items are listed as not run in this job, not judged")
    ap.add_argument("--points", choices=("ci", "all"),
                    help="the point set the rows were run at (kits.load bench_points): every "
                         "binding row's result must hold exactly those points")
    ap.add_argument("--table", default=str(TABLE), help=argparse.SUPPRESS)
    ap.add_argument("--plan", default=str(PLAN), help=argparse.SUPPRESS)
    ap.add_argument("--met", default=str(MET), help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    try:
        table = checked_table(args.table)
        plan = load_plan(table, args.plan)
        met = load_met(args.met, table)
    except SpecError as err:
        print(f"FAIL: {err}")
        return 1
    known = sorted({k for block in BLOCKS for k in table[block]["kits"]})
    unknown = [k for k in args.kits or [] if k not in known]
    if unknown:
        print(f"FAIL: --kits names {', '.join(unknown)}, not a kit of the specification "
              f"({', '.join(known)})")
        return 1
    print(f"specification: {args.table} (agrees with {shared_dir()})")
    print(f"plan: {args.plan}    build: {args.build}")
    print(f"kits judged: {', '.join(args.kits) if args.kits else 'every kit'}")
    print(f"points judged: {_points_judged(args.points, args.build, args.kits)}\n")
    rep = judge(args.build, table, plan, met, require_faults=not args.main_job,
                points=args.points, kits=args.kits)
    if args.check_regressions:
        rep.errors += [f"regression: {r}" for r in rep.regressions]
    print(render(rep, args.check_regressions))
    if args.record:
        added = record(args.met, met, rep.met_now)
        print(f"\nrecorded in {args.met}: {', '.join(added) if added else 'nothing new'}")
    status = 1 if rep.errors else 0
    print(f"\n{'FAIL' if status else 'OK'}: {len(rep.errors)} errors, {len(rep.unmet)} unmet items")
    return status


if __name__ == "__main__":
    sys.exit(main())
