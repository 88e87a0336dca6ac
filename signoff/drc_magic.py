"""Magic's DRC as a second opinion where the specification's deck is the kit's KLayout deck
(ihp-sg13g2); writes <out>/<cell>-drc_magic.json.

`python3 -m signoff.drc_magic <kit> <cell> --layout build/<kit>/layout --out build/<kit>/signoff`
(after `python3 -m signoff.drc`, whose <out>/<cell>-drc.json it reads).

Magic reads the delivered GDS in a fresh session with the kit's startup file and runs the style
the kit file names (drc.magic.style; ihp-sg13g2: drc(full)) on a flattened copy, as
signoff/drc.py does on sky130A; the count is the number of error boxes `drc listall why` gives.
Its role follows the KLayout gate's result on the same GDS (the file's SHA-256 must match): a
gate only when both decks are clean, information otherwise:
- the KLayout deck reports items: the cell is not DRC-clean; this check does not pass, and
  Magic's count is printed beside it as information;
- the KLayout deck is clean and Magic is clean: a gate, passed;
- the KLayout deck is clean and Magic reports error boxes: information (the specification's deck
  on this kit is the KLayout deck); the check passes and its summary gives Magic's count and
  rules plainly. On ihp-sg13g2 Magic reports MIM.e boxes on the kit's own cmim PCell drawn alone
  (4 boxes on a lone 7 x 7 um cmim, which the KLayout deck passes), so this case is the pixel's.
Exit 0: pass (both clean, or Magic's count as information beside a clean KLayout deck).
Exit 1: the KLayout deck reports items.
Exit 2: Magic could not run its DRC on this kit or this GDS (the report says why; never a pass),
or the KLayout gate's result is missing, for another GDS or not a verdict.
"""
import json
import sys
from pathlib import Path

from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError
from kits.load import KitError, load_kit
from signoff.drc import deck_for, parse_report, run_magic_drc, specification_deck
from signoff.klayout_drc_script import sha256
from signoff.magic_run import SignoffError, check_cell_name
from signoff.report import check_parser, run_check, write_report

CHECK = "drc_magic"


def read_klayout_result(out_dir, kit_name, cell, digest):
    """The KLayout gate's item count from <out>/<cell>-drc.json; raise SignoffError unless it is
    a verdict on this kit, cell and GDS."""
    path = Path(out_dir) / f"{cell}-drc.json"
    if not path.is_file():
        raise SignoffError(f"the KLayout DRC gate's result is missing: {path} "
                           "(run python3 -m signoff.drc first)")
    try:
        data = json.loads(path.read_text())
    except ValueError as err:
        raise SignoffError(f"{path}: cannot parse: {err}") from err
    if not isinstance(data, dict) or data.get("check") != "drc" or data.get("kit") != kit_name \
            or data.get("cell") != cell:
        raise SignoffError(f"{path}: not the drc result of {kit_name} {cell}")
    if "error" in data:
        raise SignoffError(f"{path}: the KLayout DRC gate could not run: {data['error']}")
    errors = data.get("errors")
    if not isinstance(errors, int) or isinstance(errors, bool) or errors < 0 \
            or data.get("pass") is not (errors == 0):
        raise SignoffError(f"{path}: no item count and verdict that agree "
                           f"(errors {errors!r}, pass {data.get('pass')!r})")
    if data.get("gds_sha256") != digest:
        raise SignoffError(f"{path}: judged another GDS than {cell}.gds (SHA-256 differs)")
    return errors


def verdict(klayout_errors, magic_errors, rules):
    """(pass, gate, summary) from the two counts: a gate only when both decks are clean."""
    worst = ", ".join(f"{rule}: {n}" for rule, n in sorted(rules.items(), key=lambda r: -r[1]))
    magic = f"Magic {magic_errors} error boxes" + (f" ({worst})" if worst else "")
    if klayout_errors:
        return False, False, (f"information only: the KLayout deck reports {klayout_errors} "
                              f"items, so the cell is not DRC-clean; {magic}")
    if magic_errors:
        return True, False, (f"information only, not a gate (the KLayout deck, the "
                             f"specification's, is clean; Magic gates only when both are "
                             f"clean): {magic}")
    return True, True, "Magic DRC clean beside a clean KLayout deck: 0 error boxes (a gate)"


def check(kit_name, cell, layout_dir, out_dir, run_dir=None):
    """Run Magic's DRC and judge it beside the KLayout gate; write <out>/<cell>-drc_magic.json."""
    out_dir = Path(out_dir)
    result = {"kit": kit_name, "cell": cell, "check": CHECK, "tool": None, "deck": None,
              "role": None, "gate": None, "errors": None, "tiles": None, "rules": {},
              "klayout_errors": None, "pass": False, "summary": "", "command": command(),
              "commit": commit(), "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        result.update(stamp(kit))
        if specification_deck(kit) == "magic":
            raise SignoffError(f"Magic's DRC is the specification's deck on {kit_name} "
                               "(python3 -m signoff.drc), not a second opinion")
        style = deck_for(kit)
        result["deck"] = style
        result["role"] = ("second opinion beside the kit's KLayout deck: a gate only when both "
                          "decks are clean, information otherwise")
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-{CHECK}"
        result["run_dir"] = str(run_dir)
        try:
            tool, report = run_magic_drc(kit, cell, Path(layout_dir), run_dir, style)
            tiles, rules = parse_report(report, cell, style)
        except (ToolError, SignoffError, OSError) as err:
            raise SignoffError(f"Magic's DRC could not run on {kit_name}: {err}") from err
        errors = sum(rules.values())
        result.update(tool=tool, tiles=tiles, rules=rules, errors=errors)
        klayout = read_klayout_result(out_dir, kit_name, cell, sha256(run_dir / f"{cell}.gds"))
        result["klayout_errors"] = klayout
        result["pass"], result["gate"], result["summary"] = verdict(klayout, errors, rules)
    except (KitError, VersionError, ToolError, SignoffError, OSError) as err:
        result["summary"] = f"Magic DRC (second opinion) could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, CHECK, result)
    return result


def main(argv=None):
    return run_check(check_parser("drc_magic", CHECK, __doc__),
                     lambda a: check(a.kit, a.cell, a.layout, a.out, a.run_dir), argv)


if __name__ == "__main__":
    sys.exit(main())
