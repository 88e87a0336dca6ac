"""LVS gate: extract a cell with Magic, compare it with the rendered netlist in netgen.

`python3 -m signoff.lvs <kit> <cell> --layout build/<kit>/layout
     --reference build/<kit>/netlists/<cell>.spice --out build/<kit>/signoff`

Reads the delivered GDS (<cell>.gds) in a fresh Magic session. Writes
build/<kit>/signoff/<cell>-lvs.json. Passes only when netgen's final line says the circuits match
AND its JSON holds no bad net, bad element, property error, unequal count or unpaired pin AND the
extracted .subckt port order equals the reference's (netgen pairs top-level pins by name, so a
swap on the reference's .subckt line would otherwise pass). This gate is the one that judges
device sizes and port order against the schematic; the RC extraction (signoff/rc_extract.py)
judges neither. The report names each failing device and property, net, pin and port position.
Magic's extraction warnings are judged against the kit file's allow-list; one off it stops the
run (exit 2) with the warning's text.
sky130A trap: Magic 8.3.629 writes diode area and perim with the unit factor applied twice
(2x2 um: area=4e12 perim=8e6). The extracted netlist is fixed (area x 1e-12, perim x 1e-6);
the reference stays as the benches simulate it (um^2 and um, `.option scale=1.0u`).
Exit 0: pass. Exit 1: LVS mismatch. Exit 2: the check could not run or a file was missing,
cut or garbled.
A kit whose kit file has `lvs: {tool: klayout}` (ihp-sg13g2) is run by signoff/klayout_lvs.py
(the kit's KLayout deck) instead; its report has the same keys.
"""
import re
import shutil
import sys
from pathlib import Path

from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError, run
from signoff.report import check_parser, run_check, write_report
from kits.load import KitError, load_kit, pdk_root
from signoff import netgen_json
from signoff.magic_run import (SignoffError, allowed_warnings, check_cell_name, feedback_tcl,
                               judge_feedback, magic_version, read_feedback, read_gds_tcl,
                               run_magic, stage, tcl_guard)
from signoff.spice_read import logical_lines, ports_of

# LVS deck of each kit: the netgen setup (under $PDK_ROOT/<pdk_dir>) and the unit fix applied
# to the extracted netlist (None when the extraction writes the reference's units).
DECKS = {
    "sky130A": {
        "setup": "libs.tech/netgen/sky130A_setup.tcl",
        "diode_units": {"models": r"sky130_fd_pr__diode_(pw2nd|pd2nw)_(05v5|11v0)(_lvt|_nvt|_hvt)?",
                        "factor": {"area": 1e-12, "perim": 1e-6}},
    },
}
# After the fix a diode's area (um^2) and perimeter (um) must lie in these ranges; outside them
# Magic's units have changed and the fix must be re-checked, so the run stops.
PLAUSIBLE = {"area": (1e-3, 1e6), "perim": (1e-2, 1e4)}
NETGEN_TIMEOUT_S = 300

MAGIC_LVS_TCL = """\
# Extraction of {cell} for LVS from the delivered GDS; written by signoff/lvs.py.
{read_gds}extract all
{feedback}ext2spice lvs
ext2spice -o {netlist}
"""


def deck_for(kit_name, kit):
    if kit_name not in DECKS:
        raise SignoffError(f"no LVS deck for kit '{kit_name}' (known: {', '.join(DECKS)})")
    deck = dict(DECKS[kit_name])
    setup = Path(pdk_root()) / kit["pdk_dir"] / deck["setup"]
    if not setup.is_file():
        raise SignoffError(f"netgen setup file not found: {setup}")
    deck["setup"] = setup
    return deck


def _number(text, where):
    try:
        return float(text)
    except ValueError as err:
        raise SignoffError(f"{where}: '{text}' is not a number") from err


def fix_diode_units(text, rule, where="extracted netlist"):
    """Scale area= and perim= of each diode line by rule's factors; return (text, lines fixed)."""
    if rule is None:
        return text, 0
    out, fixed = [], 0
    for number, line in logical_lines(text):
        words = line.split()
        models = [w for w in words[1:] if "=" not in w]
        if words[0][0].lower() not in "xd" or not models \
                or not re.fullmatch(rule["models"], models[-1]):
            out.append(line)
            continue
        seen = set()
        for i, word in enumerate(words):
            key, _, value = word.partition("=")
            if key.lower() in rule["factor"]:
                new = _number(value, f"{where}:{number}") * rule["factor"][key.lower()]
                low, high = PLAUSIBLE[key.lower()]
                if not low <= new <= high:
                    raise SignoffError(
                        f"{where}:{number}: diode {key}={value} scales to {new:g}, outside "
                        f"{low:g}..{high:g}: the extraction's units are not the known trap")
                words[i] = f"{key}={new:.6g}"
                seen.add(key.lower())
        if seen != set(rule["factor"]):
            raise SignoffError(f"{where}:{number}: diode line without "
                               f"{' and '.join(sorted(rule['factor']))}: '{line}'")
        out.append(" ".join(words))
        fixed += 1
    head = "* Magic extraction with diode area/perim scaled by signoff/lvs.py (sky130A unit trap)\n"
    return head + "\n".join(out) + "\n", fixed


def extract(kit, cell, layout_dir, run_dir):
    """Stage the GDS, extract it with Magic; return (tool, raw netlist path, warnings report)."""
    stage(layout_dir, cell, run_dir)
    tool = magic_version(run_dir)
    netlist = f"{cell}-lvs.spice"
    warnings = f"{cell}-extract-warnings.txt"
    script = run_dir / f"{cell}-extract.tcl"
    script.write_text(tcl_guard(MAGIC_LVS_TCL.format(cell=cell, netlist=netlist,
                                                     read_gds=read_gds_tcl(cell),
                                                     feedback=feedback_tcl(warnings))))
    run_magic(kit, script, run_dir, run_dir / f"{cell}-extract.log")
    path = run_dir / netlist
    if not path.is_file():
        raise SignoffError(f"Magic wrote no netlist: {path}")
    return tool, path, run_dir / warnings


def extraction(kit, deck, cell, layout_dir, run_dir, reference_text):
    """Magic's LVS extraction of the GDS with its warnings judged and the diode units fixed.

    Returns {"tool", "raw", "netlist" (units fixed), "ports", "allowed", "fixed"}. A warning off
    the kit file's allow-list raises SignoffError with its text. Also used by the RC extraction,
    whose devices must equal these."""
    tool, raw, warnings = extract(kit, cell, layout_dir, run_dir)
    allowed, refused = judge_feedback(read_feedback(warnings),
                                      allowed_warnings(kit, reference_text))
    if refused:
        raise SignoffError("Magic extraction warnings not on the kit file's allow-list: "
                           + "; ".join(f"{w['text']} at {w['box']}" for w in refused))
    ports = ports_of(raw, cell)
    fixed_text, fixed = fix_diode_units(raw.read_text(), deck["diode_units"], str(raw))
    netlist = run_dir / f"{cell}-lvs-units.spice"
    netlist.write_text(fixed_text)
    ports_of(netlist, cell)
    return {"tool": tool, "raw": raw, "netlist": netlist, "ports": ports, "allowed": allowed,
            "fixed": fixed}


def run_netgen(layout_net, reference, cell, setup, run_dir):
    """Run netgen; return (version text, text report path, JSON path)."""
    report = run_dir / f"{cell}-netgen.txt"
    log = run_dir / f"{cell}-netgen.log"
    cmd = ["netgen", "-batch", "lvs", f"{layout_net.name} {cell}", f"{reference.name} {cell}",
           str(setup), report.name, "-json"]
    text = run(cmd, cwd=run_dir, log=log, timeout=NETGEN_TIMEOUT_S)
    if f"Reading setup file {setup}" not in text:
        raise SignoffError(f"netgen did not read the setup file {setup} (log: {log})")
    version = re.search(r"^Netgen (\S+) compiled", text, re.MULTILINE)
    if not version:
        raise SignoffError(f"netgen printed no version line (log: {log})")
    return f"netgen {version.group(1)}", report, report.with_suffix(".json")


def port_order(layout, reference):
    """The extracted .subckt port order against the reference's (SPICE names: any case).
    differs: each position (1-based) where the two lines name different ports (None past the
    end of the shorter line)."""
    lay, ref = list(layout), list(reference)
    differs = []
    for i in range(max(len(lay), len(ref))):
        a = lay[i] if i < len(lay) else None
        b = ref[i] if i < len(ref) else None
        if a is None or b is None or a.lower() != b.lower():
            differs.append({"position": i + 1, "layout": a, "reference": b})
    return {"layout": lay, "reference": ref, "differs": differs, "pass": not differs}


def compare(kit, kit_name, cell, layout_dir, reference, run_dir):
    """Run extraction and netgen; return the result fields (raises on a check that can't run)."""
    deck = deck_for(kit_name, kit)
    reference = Path(reference)
    ref_ports = ports_of(reference, cell)
    ext = extraction(kit, deck, cell, layout_dir, run_dir, reference.read_text())
    ref_copy = run_dir / f"{cell}-reference.spice"
    shutil.copyfile(reference, ref_copy)
    netgen_tool, report, json_path = run_netgen(ext["netlist"], ref_copy, cell, deck["setup"],
                                                run_dir)
    found = netgen_json.judge(netgen_json.load_entries(json_path), cell)
    match, final = netgen_json.final_match(report)
    return dict(found, **{
        "tool": f"{ext['tool']}, {netgen_tool}", "setup": str(deck["setup"]),
        "match": match, "netgen_final": final,
        "port_order": port_order(ext["ports"], ref_ports),
        "extraction_warnings_allowed": ext["allowed"],
        "diode_unit_fix": {"side": "extracted", "lines": ext["fixed"]},
        "extracted": str(ext["netlist"]), "netgen_report": str(report),
    })


def reasons(result):
    """One line per failing item, naming the device and property, the net, the pin or the port
    position."""
    out = []
    if not result["match"]:
        out.append(f"netgen: {result['netgen_final']}")
    out += netgen_json.property_reasons(result)
    out += netgen_json.error_reasons(result)
    if not result["port_order"]["pass"]:
        out.append(netgen_json.port_order_reason(result["port_order"]))
    return out


def verdict(result):
    problems = reasons(result)
    if problems:
        return False, "LVS FAIL: " + "; ".join(problems)
    return True, (f"LVS pass: {result['netgen_final']} no property, pin, net or device error; "
                  "port order equal")


def gate_for(kit):
    """The module that runs the kit's LVS: signoff.klayout_lvs when the kit file's lvs.tool is
    klayout (the kit's KLayout deck), else this one (Magic and netgen, DECKS)."""
    tool = (kit.get("lvs") or {}).get("tool", "magic-netgen")
    if tool == "klayout":
        from signoff import klayout_lvs
        return klayout_lvs
    if tool != "magic-netgen":
        raise SignoffError(f"kit file: unknown lvs.tool '{tool}' (klayout, or no lvs section "
                           "for Magic and netgen)")
    return sys.modules[__name__]


def check(kit_name, cell, layout_dir, reference, out_dir, run_dir=None):
    """Run the gate; return the result dict (also written as <out>/<cell>-lvs.json)."""
    out_dir = Path(out_dir)
    result = {"kit": kit_name, "cell": cell, "check": "lvs", "pass": False, "match": False,
              "property_errors": [], "pin_errors": [], "net_errors": [], "device_errors": [],
              "port_order": {"layout": [], "reference": [], "pass": False}, "summary": "",
              "command": command(), "commit": commit(), "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        result.update(stamp(kit))
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-lvs"
        result["run_dir"] = str(run_dir)
        gate = gate_for(kit)
        result.update(gate.compare(kit, kit_name, cell, layout_dir, reference, run_dir))
        result["pass"], result["summary"] = gate.verdict(result)
        result["reasons"] = gate.reasons(result)
    except (KitError, VersionError, ToolError, SignoffError, OSError) as err:
        result["pass"] = False
        result["summary"] = f"LVS could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, "lvs", result)
    return result


def main(argv=None):
    parser = check_parser("lvs", "lvs", __doc__)
    parser.add_argument("--reference", required=True, help="reference netlist with .subckt <cell>")
    return run_check(parser, lambda a: check(a.kit, a.cell, a.layout, a.reference, a.out,
                                             a.run_dir), argv)


if __name__ == "__main__":
    sys.exit(main())
