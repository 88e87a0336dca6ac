"""DRC gate: run the kit's DRC deck on one cell and write build/<kit>/signoff/<cell>-drc.json.

`python3 -m signoff.drc <kit> <cell> --layout build/<kit>/layout --out build/<kit>/signoff`

sky130A: Magic's drc(full) style (the kit file's drc.magic.style), the specification's DRC deck
for this kit, on the delivered GDS read in a fresh Magic session and flattened (on the hierarchy
Magic lists a subcell's errors in the parent too; a flat copy counts each error once). The Tcl
writes a report between begin/end markers; Python reads only that report.
The error count is the number of error boxes `drc listall why` gives, summed over its rules.
`drc list count total` counts error tiles, not errors (2 tiles beside 28 boxes on one planted
copy): the report keeps it as information, and a report where one of the two is zero and the
other is not is garbled. Magic's "Total DRC errors found" line is not read: it printed 0 beside 5
error tiles on this machine.
The kit's KLayout deck runs as a second gate (signoff/klayout_drc.py).
The error boxes are listed over the cell's box grown by LIST_MARGIN: a width error of a shape on
the cell's edge lies outside the cell's bounding box (ihp-sg13g2 M1.a and sky130A met1.1 on a
narrow strip), and `drc listall why` lists only errors under the box.

ihp-sg13g2: the specification's deck is the kit's KLayout deck run by the kit's own script; the
kit file's drc.deck says so (run_drc_script) and signoff/klayout_drc_script.py runs it; a kit
file without drc.deck has Magic's deck as the specification's.
Exit 0: no error box. Exit 1: errors found. Exit 2: the check could not run or its report was
missing, cut or had a line that could not be parsed.
"""
import re
import sys
from pathlib import Path

from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError
from signoff.report import check_parser, run_check, write_report
from kits.load import KitError, load_kit
from signoff.magic_run import (SignoffError, check_cell_name, magic_version, read_gds_tcl,
                               run_magic, stage, tcl_guard)

BEGIN = "rastel-drc-report begin"
END = "rastel-drc-report end"
REPORT_LINE = {
    "cell": re.compile(r"^cell (\S+)$"),
    "deck": re.compile(r"^deck (\S+)$"),
    "tiles": re.compile(r"^tiles (\d+)$"),
    "rule": re.compile(r"^rule (\d+) (\S.*)$"),
}
# How far around the cell's bounding box errors are checked and listed (Magic's units).
LIST_MARGIN = "100um"
# The kit file's drc.deck: which deck is the specification's (absent: Magic's).
DECKS = ("magic", "run_drc_script")

MAGIC_DRC_TCL = """\
# DRC of {cell} with Magic style {style}; written by signoff/drc.py.
# Reads the delivered GDS; on a flattened copy, counts error tiles and lists the boxes of each rule
# under the cell's box grown by {margin} (an error of a shape on the cell's edge lies outside it).
{read_gds}flatten {cell}_drcflat
load {cell}_drcflat
select top cell
box grow c {margin}
if {{[lsearch -exact [drc listall style] {{{style}}}] < 0}} {{
    error "DRC style {style} is not in this tech file"
}}
drc style {{{style}}}
drc check
drc catchup
set tiles [drc list count total]
set why [drc listall why]
set f [open {report} w]
puts $f "{begin}"
puts $f "cell {cell}"
puts $f "deck {style}"
puts $f "tiles $tiles"
foreach {{rule boxes}} $why {{
    puts $f "rule [llength $boxes] $rule"
}}
puts $f "{end}"
close $f
"""


def deck_for(kit):
    """The Magic DRC style the kit file names (drc.magic.style)."""
    style = ((kit.get("drc") or {}).get("magic") or {}).get("style")
    if not isinstance(style, str) or not style.strip():
        raise SignoffError(f"kit file of '{kit.get('kit')}' names no Magic DRC style "
                           "(drc.magic.style)")
    return style


def specification_deck(kit):
    """Which deck the kit file makes the specification's: drc.deck, 'magic' when absent."""
    deck = (kit.get("drc") or {}).get("deck", "magic")
    if deck not in DECKS:
        raise SignoffError(f"kit file of '{kit.get('kit')}': drc.deck {deck!r} is none of "
                           f"{', '.join(DECKS)}")
    return deck


def parse_report(path, cell, deck):
    """(tiles, {rule: boxes}) from a report; raise SignoffError on a missing/cut/garbled one."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"DRC report missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != BEGIN:
        raise SignoffError(f"{path}: does not start with '{BEGIN}'")
    if lines[-1] != END:
        raise SignoffError(f"{path}: cut, no '{END}' line")
    seen, rules = {}, {}
    for number, line in enumerate(lines[1:-1], start=2):
        for key, pattern in REPORT_LINE.items():
            match = pattern.match(line)
            if match:
                break
        else:
            raise SignoffError(f"{path}:{number}: cannot parse '{line}'")
        if key == "rule":
            rule = match.group(2)
            rules[rule] = rules.get(rule, 0) + int(match.group(1))
            continue
        if key in seen:
            raise SignoffError(f"{path}:{number}: second '{key}' line")
        seen[key] = match.group(1)
    for key in ("cell", "deck", "tiles"):
        if key not in seen:
            raise SignoffError(f"{path}: no '{key}' line")
    if seen["cell"] != cell:
        raise SignoffError(f"{path}: report is for cell '{seen['cell']}', not '{cell}'")
    if seen["deck"] != deck:
        raise SignoffError(f"{path}: report is for deck '{seen['deck']}', not '{deck}'")
    tiles = int(seen["tiles"])
    if any(n <= 0 for n in rules.values()):
        raise SignoffError(f"{path}: a rule listed with no error box: {rules}")
    if (tiles == 0) != (sum(rules.values()) == 0):
        raise SignoffError(f"{path}: {tiles} error tiles but error boxes by rule {rules}: "
                           "one is zero and the other is not")
    return tiles, rules


def verdict(tiles, rules):
    """(pass, errors, summary): errors is the number of error boxes; pass only on zero."""
    errors = sum(rules.values())
    if errors == 0:
        return True, 0, f"DRC clean: 0 error boxes ({tiles} error tiles)"
    worst = ", ".join(f"{rule}: {n}" for rule, n in sorted(rules.items(), key=lambda r: -r[1]))
    return False, errors, (f"DRC FAIL: {errors} error boxes ({tiles} error tiles); "
                           f"boxes by rule: {worst}")


def run_magic_drc(kit, cell, layout_dir, run_dir, style):
    """Run Magic DRC on a staged copy of the GDS; return (tool, report path)."""
    stage(layout_dir, cell, run_dir)
    tool = magic_version(run_dir)
    report = f"{cell}-drc-report.txt"
    script = run_dir / f"{cell}-drc.tcl"
    script.write_text(tcl_guard(MAGIC_DRC_TCL.format(cell=cell, style=style, report=report,
                                                     begin=BEGIN, end=END, margin=LIST_MARGIN,
                                                     read_gds=read_gds_tcl(cell))))
    run_magic(kit, script, run_dir, run_dir / f"{cell}-drc.log")
    return tool, run_dir / report


def check(kit_name, cell, layout_dir, out_dir, run_dir=None):
    """Run the gate; return the result dict (also written as <out>/<cell>-drc.json)."""
    out_dir = Path(out_dir)
    result = {"kit": kit_name, "cell": cell, "check": "drc", "tool": None, "deck": None,
              "errors": None, "tiles": None, "rules": {}, "pass": False, "summary": "",
              "command": command(), "commit": commit(), "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        if specification_deck(kit) == "run_drc_script":
            from signoff import klayout_drc_script
            return klayout_drc_script.check(kit_name, cell, layout_dir, out_dir, run_dir)
        result.update(stamp(kit))
        style = deck_for(kit)
        result["deck"] = style
        result["role"] = "the specification's DRC deck (Magic, the kit's full rule deck)"
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-drc"
        result["run_dir"] = str(run_dir)
        tool, report = run_magic_drc(kit, cell, Path(layout_dir), run_dir, style)
        result["tool"] = tool
        tiles, rules = parse_report(report, cell, style)
        result["tiles"], result["rules"] = tiles, rules
        result["pass"], result["errors"], result["summary"] = verdict(tiles, rules)
    except (KitError, VersionError, ToolError, SignoffError, OSError) as err:
        result["summary"] = f"DRC could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, "drc", result)
    return result


def main(argv=None):
    return run_check(check_parser("drc", "drc", __doc__),
                     lambda a: check(a.kit, a.cell, a.layout, a.out, a.run_dir), argv)


if __name__ == "__main__":
    sys.exit(main())
