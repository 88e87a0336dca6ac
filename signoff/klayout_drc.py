"""Second DRC gate: the kit's KLayout DRC deck on one cell; writes
build/<kit>/signoff/<cell>-drc_klayout.json.

`python3 -m signoff.klayout_drc <kit> <cell> --layout build/<kit>/layout --out build/<kit>/signoff`

The specification's DRC deck for sky130A is Magic's full deck (signoff/drc.py). The kit's KLayout
deck (kit file: drc.klayout) runs beside it on the same delivered GDS, with the rule groups the
kit file switches on (sky130A: feol, beol, offgrid, floating_met). It lacks most 3.3 V rules (MV
diffusion spacing, thick-oxide poly), so it is a second gate, not a replacement. Both must give
zero: the two decks are separate programs reading the GDS, each holds rules the other lacks
(Magic the 3.3 V rules; KLayout off-grid vertices and floating metal), and an error either finds
is an error in the layout.

KLayout ignores a -rd name the deck does not read without a word, so every name passed must
appear as $<name> in the deck's text. The verdict is read from the report database (.lyrdb,
written to an absolute path in the run folder): every item counts; zero passes. A missing, cut or
unparsable report, a report for another cell, or a category list without the category the kit
file names for each switched-on group (the group did not run) means the check could not run.
Exit 0: no item. Exit 1: items found. Exit 2: the check could not run.
"""
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError, run, version
from kits.load import KitError, load_kit, pdk_root
from signoff.magic_run import SignoffError, check_cell_name, stage
from signoff.report import check_parser, run_check, write_report

CHECK = "drc_klayout"
KLAYOUT_TIMEOUT_S = 300
ROLE = ("second DRC gate beside Magic's full deck (the specification's DRC deck); this deck lacks "
        "most 3.3 V rules; both must give zero")
QUOTED = re.compile(r"^'((?:[^'\\]|\\.)*)'$")


def deck_settings(kit):
    """(deck path, {switch: category it adds}, threads) from the kit file's drc.klayout."""
    entry = (kit.get("drc") or {}).get("klayout")
    if not isinstance(entry, dict):
        raise SignoffError(f"kit file of '{kit.get('kit')}' has no KLayout DRC deck (drc.klayout)")
    switches, threads = entry.get("switches"), entry.get("threads")
    if not entry.get("deck") or not isinstance(switches, dict) or not switches \
            or not all(isinstance(v, str) and v for v in switches.values()):
        raise SignoffError(f"kit file: bad drc.klayout entry {entry!r}")
    if not isinstance(threads, int) or threads < 1:
        raise SignoffError(f"kit file: drc.klayout.threads must be a count, not {threads!r}")
    deck = Path(pdk_root()) / kit["pdk_dir"] / entry["deck"]
    if not deck.is_file():
        raise SignoffError(f"KLayout DRC deck not found: {deck}")
    return deck, dict(switches), threads


def check_deck_reads(deck_text, names):
    """Raise unless the deck reads $<name> for every -rd name passed (KLayout drops an unknown
    one silently)."""
    unread = [n for n in names if not re.search(rf"\${re.escape(n)}\b", deck_text)]
    if unread:
        raise SignoffError(f"the deck does not read -rd {', '.join(unread)}")


def check_cell_in_gds(gds, cell):
    """Raise unless the GDS holds the cell with at least one shape that is not a text."""
    try:
        import klayout.db as kdb
    except ImportError as err:
        raise SignoffError(f"the klayout Python module is missing: {err}") from err
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise SignoffError(f"{gds}: KLayout cannot read it: {err}") from err
    top = layout.cell(cell)
    if top is None:
        raise SignoffError(f"cell {cell} is not in {Path(gds).name}")
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths
        if not shapes.at_end():
            return
    raise SignoffError(f"cell {cell} has no geometry in {Path(gds).name}")


def klayout_version(run_dir):
    """'KLayout 0.30.8' from `klayout -v`."""
    return version(["klayout", "-v"], r"^KLayout (\d+\.\d+(?:\.\d+)?)\s*$", "KLayout", run_dir)


def klayout_command(deck, gds, cell, report, switches, threads):
    """The batch command; every path absolute (the deck puts a relative report beside the GDS)."""
    defines = {"input": Path(gds).resolve(), "top_cell": cell, "report": Path(report).resolve(),
               "thr": threads, **{name: 1 for name in switches}}
    cmd = ["klayout", "-b", "-r", str(deck)]
    for name, value in defines.items():
        cmd += ["-rd", f"{name}={value}"]
    return cmd, list(defines)


def category_name(text):
    """A category as an item names it: KLayout quotes names holding a dot ('m1.2')."""
    text = (text or "").strip()
    match = QUOTED.match(text)
    return re.sub(r"\\(.)", r"\1", match.group(1)) if match else text


def parse_lyrdb(path, cell, required=()):
    """({category: items} over every category the deck wrote) from a report database; raise
    SignoffError on a missing, cut or garbled one, one for another cell, or one that lacks a
    required category."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"KLayout report database missing: {path}")
    text = path.read_text(errors="replace")
    # Parsed whole and closed by </report-database>, the root is KLayout's report database.
    if not text.rstrip().endswith("</report-database>"):
        raise SignoffError(f"{path}: cut, no closing </report-database>")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as err:
        raise SignoffError(f"{path}: cannot parse: {err}") from err
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise SignoffError(f"{path}: report is for cell '{top}', not '{cell}'")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise SignoffError(f"{path}: no <categories> or no <items> section")
    counts = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name or name in counts:
            raise SignoffError(f"{path}: a category without a name, or named twice: '{name}'")
        if category.find("categories") is not None and len(category.find("categories")):
            raise SignoffError(f"{path}: category '{name}' has sub-categories (not read here)")
        counts[name] = 0
    if not counts:
        raise SignoffError(f"{path}: no rule category listed: the deck's rules did not run")
    missing = [name for name in required if name not in counts]
    if missing:
        raise SignoffError(f"{path}: no category {', '.join(missing)}: "
                           "a switched-on rule group did not run")
    for number, item in enumerate(items, start=1):
        name = category_name(item.findtext("category"))
        if item.tag != "item" or name not in counts or not (item.findtext("cell") or "").strip():
            raise SignoffError(f"{path}: item {number} is garbled or names an unlisted "
                               f"category '{name}'")
        counts[name] += 1
    return counts


def verdict(counts):
    """(pass, errors, summary): errors is the number of items over all categories."""
    errors = sum(counts.values())
    if errors == 0:
        return True, 0, f"KLayout DRC clean: 0 items in {len(counts)} rule categories"
    failing = sorted(((n, c) for c, n in counts.items() if n), key=lambda r: -r[0])
    return False, errors, (f"KLayout DRC FAIL: {errors} items; items by rule: "
                           + ", ".join(f"{c}: {n}" for n, c in failing))


def check_log(text, log):
    """Raise on an ERROR line KLayout printed, should it print one and still exit 0."""
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise SignoffError(f"KLayout: '{line.strip()}' (log: {log})")


def run_klayout_drc(kit, cell, layout_dir, run_dir):
    """Stage the GDS, run the deck; return (tool, deck, switches, category counts)."""
    deck, switches, threads = deck_settings(kit)
    gds = stage(layout_dir, cell, run_dir)
    check_cell_in_gds(gds, cell)
    report = Path(run_dir) / f"{cell}-drc_klayout.lyrdb"
    cmd, names = klayout_command(deck, gds, cell, report, switches, threads)
    check_deck_reads(deck.read_text(errors="replace"), names)
    tool = klayout_version(run_dir)
    log = Path(run_dir) / f"{cell}-drc_klayout.log"
    try:
        text = run(cmd, cwd=run_dir, log=log, timeout=KLAYOUT_TIMEOUT_S)
    except ToolError as err:
        said = log.read_text(errors="replace") if log.is_file() else ""
        why = [line.strip() for line in said.splitlines() if line.startswith("ERROR")]
        raise ToolError(f"{err}: {why[0]}" if why else str(err)) from err
    check_log(text, log)
    counts = parse_lyrdb(report, cell, required=list(switches.values()))
    return tool, deck, switches, counts


def check(kit_name, cell, layout_dir, out_dir, run_dir=None):
    """Run the gate; return the result dict (also written as <out>/<cell>-drc_klayout.json)."""
    out_dir = Path(out_dir)
    result = {"kit": kit_name, "cell": cell, "check": CHECK, "role": ROLE, "tool": None,
              "deck": None, "switches": None, "errors": None, "rules": {}, "categories": None,
              "pass": False, "summary": "", "command": command(), "commit": commit(),
              "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        result.update(stamp(kit))
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-{CHECK}"
        result["run_dir"] = str(run_dir)
        tool, deck, switches, counts = run_klayout_drc(kit, cell, Path(layout_dir), run_dir)
        result.update(tool=tool, deck=str(deck), categories=len(counts),
                      switches={name: {"value": 1, "category": category}
                                for name, category in switches.items()},
                      rules={c: n for c, n in counts.items() if n})
        result["pass"], result["errors"], result["summary"] = verdict(counts)
    except (KitError, VersionError, ToolError, SignoffError, OSError) as err:
        result["summary"] = f"KLayout DRC could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, CHECK, result)
    return result


def main(argv=None):
    return run_check(check_parser("klayout_drc", CHECK, __doc__),
                     lambda a: check(a.kit, a.cell, a.layout, a.out, a.run_dir), argv)


if __name__ == "__main__":
    sys.exit(main())
