"""RC extraction: the netlist of the laid-out cell with its wire resistances and capacitances,
written for re-simulation (the extracted stage of the benches).

`python3 -m signoff.rc_extract <kit> <cell> --layout build/<kit>/layout
     --reference build/<kit>/netlists/<cell>.spice --out build/<kit>/signoff`

Reads the delivered GDS (<cell>.gds) in fresh Magic sessions. sky130A: Magic on a flattened copy
of the cell (ext2sim, then extresist for R, ext2spice with cthresh 0 / rthresh 0 for every C and
R). Device parameters that Magic multiplied by a unit factor (the `parameters` line of the .ext
file: sky130A diodes come out with area*1e12, perim*1e6) are divided back.

What this check judges, and what it leaves to LVS (signoff/lvs.py):
- Sizes are read back from the layout: the devices (models, counts, every parameter) must equal
  those of Magic's LVS extraction of the same GDS, run here in its own folder with the LVS
  gate's own code (signoff.lvs.extraction). Sizes against the schematic are judged by LVS alone.
- Connectivity against the schematic: the RC netlist with each resistor shorted (the nodes it
  joins merged, port names kept) and its capacitors dropped is compared with the schematic in
  netgen with the kit's LVS setup. A bad net, a bad element, unequal device or net counts, an
  unpaired pin or a netgen mismatch fails. Device parameters are left out of both sides of this
  comparison: sizes are judged above, and so cannot change how netgen pairs devices.
- Ports: the .subckt line is written in the schematic's port order, each port mapped by name (a
  parent connects the cell by position); a port missing on either side, or two ports joined by
  resistors, fails. The port order against the schematic is judged by LVS alone: a swap on the
  schematic's .subckt line is not this check's verdict.
- At least one R and one C element; every line parses.
Magic's extraction warnings are judged against the kit file's allow-list in both Magic runs.
Writes <out>/<cell>-rc.spice only on a pass (it is the make target), and <cell>-rc.json always.
A kit whose kit file has `rc: {tool: kpex}` (ihp-sg13g2) is extracted by signoff/rc_kpex.py,
which judges the same points and writes the same two files.
Exit 0: pass. Exit 1: the netlist failed a check. Exit 2: the extraction could not run.
"""
import re
import sys
from pathlib import Path

from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError
from signoff.report import check_parser, run_check, write_report
from kits.load import KitError, load_kit
from signoff import lvs, netgen_json, spice_read
from signoff.magic_run import (SignoffError, allowed_warnings, check_cell_name, feedback_tcl,
                               judge_feedback, magic_version, read_feedback, read_gds_tcl,
                               run_magic, stage, tcl_guard)

# How each kit is RC-extracted with Magic. A kit whose kit file says `rc: {tool: kpex}`
# (ihp-sg13g2: Magic's extresist crashes there) goes to signoff/rc_kpex.py instead (check()).
DECKS = {
    "sky130A": {"tool": "magic", "extresist_tolerance": 10},
}
# Device parameters of the RC netlist and of the LVS extraction are the same numbers written by
# the same extractor; they may differ only in the last digit of %.6g after the unit fix.
SAME_REL = 1e-6

MAGIC_RC_TCL = """\
# RC extraction of {cell} with Magic from the delivered GDS; written by signoff/rc_extract.py.
{read_gds}flatten {flat}
load {flat}
select top cell
extract all
{feedback}ext2sim labels on
ext2sim
extresist tolerance {tolerance}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {raw}
"""

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)
PARAM = re.compile(r"^(\w+)=(\S+)$")
EXT_PARAMS = re.compile(r"^parameters\s+(\S+)\s+(.*)$")
EXT_FACTOR = re.compile(r"^\w+=(\w+)\*([-+0-9.eE]+)$")
MAX_DEPTH = 20


class RCError(Exception):
    """The extracted netlist failed a check."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RCError(f"not a SPICE number: '{text}'")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2).lower()] if match.group(2) else value


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    try:
        return [line for _, line in spice_read.logical_lines(text)]
    except SignoffError as err:
        raise RCError(str(err)) from err


def subckts(text):
    """{name (lower case): (ports, body lines)} of every .subckt (signoff/spice_read.py);
    raise RCError on a doubled, nested, open or unparsable one."""
    try:
        found = spice_read.parse_subckts(text, require=False)
    except SignoffError as err:
        raise RCError(str(err)) from err
    return {name.lower(): (sub["ports"], [line for _, line in sub["body"]])
            for name, sub in found.items()}


def subckt(text, name):
    """(ports, body lines) of `.subckt name`; raise RCError if it is missing, doubled or open."""
    found = subckts(text)
    if name.lower() not in found:
        raise RCError(f"no '.subckt {name}' in the netlist")
    return found[name.lower()]


def ext_unit_factors(ext_text):
    """{model: {output parameter: factor}} from the .ext file's `parameters` lines."""
    factors = {}
    for line in ext_text.splitlines():
        match = EXT_PARAMS.match(line.strip())
        if not match:
            continue
        for item in match.group(2).split():
            found = EXT_FACTOR.match(item)
            if found:
                factors.setdefault(match.group(1), {})[found.group(1)] = float(found.group(2))
    return factors


def parse_device(line):
    """(name, nodes, model, {param: value}) of an X line."""
    tokens = line.split()
    pairs = []
    while tokens and "=" in tokens[-1]:
        match = PARAM.match(tokens.pop())
        if not match:
            raise RCError(f"cannot parse a parameter in '{line}'")
        pairs.insert(0, (match.group(1).lower(), spice_number(match.group(2))))
    params = dict(pairs)
    if len(tokens) < 3:
        raise RCError(f"cannot parse device line '{line}'")
    return tokens[0], tokens[1:-1], tokens[-1], params


def devices(lines):
    return [parse_device(l) for l in lines if l[0].upper() == "X"]


def fix_units(lines, factors):
    """Divide the parameters Magic multiplied by a unit factor; return (lines, changes)."""
    out, changes = [], 0
    for line in lines:
        if line[0].upper() == "X":
            name, nodes, model, params = parse_device(line)
            scale = factors.get(model, {})
            if any(key in params for key in scale):
                for key, factor in scale.items():
                    if key in params:
                        params[key] /= factor
                        changes += 1
                line = " ".join([name] + nodes + [model]
                                + [f"{k}={v:.6g}" for k, v in params.items()])
        out.append(line)
    return out, changes


def primitive_devices(text, cell):
    """[(model, params)] of every device under .subckt cell, subcircuit calls expanded (Magic's
    LVS netlist keeps generated device cells as subcircuits)."""
    table = subckts(text)

    def walk(name, depth):
        if depth > MAX_DEPTH:
            raise RCError(f"subcircuits nested deeper than {MAX_DEPTH} under {cell}")
        out = []
        for _, _, model, params in devices(table[name][1]):
            if model.lower() in table:
                out += walk(model.lower(), depth + 1)
            else:
                out.append((model, params))
        return out

    if cell.lower() not in table:
        raise RCError(f"no '.subckt {cell}' in the netlist")
    return walk(cell.lower(), 0)


def _same(a, b):
    return abs(a - b) <= SAME_REL * max(abs(a), abs(b))


def _text(model, params):
    return model + " " + " ".join(f"{k}={v:.9g}" for k, v in sorted(params.items()))


def compare_devices(rc, lvs_devices):
    """Raise RCError unless the RC netlist's devices equal the LVS extraction's: same models,
    counts and parameters (each within SAME_REL)."""
    left = list(lvs_devices)
    unmatched = []
    for model, params in rc:
        for i, (m, p) in enumerate(left):
            if m.lower() == model.lower() and set(p) == set(params) \
                    and all(_same(p[k], params[k]) for k in p):
                del left[i]
                break
        else:
            unmatched.append(_text(model, params))
    if unmatched or left:
        raise RCError("devices differ from Magic's LVS extraction of the same GDS: only in the "
                      f"RC netlist: {unmatched or 'none'}; only in the LVS extraction: "
                      f"{[_text(m, p) for m, p in left] or 'none'}")


def map_ports(extracted, schematic):
    """The extracted port names in the schematic's order, matched by name (any case); raise
    RCError when a name is missing on either side or doubled."""
    for side, names in (("extracted", extracted), ("schematic", schematic)):
        lower = [p.lower() for p in names]
        if len(set(lower)) != len(lower):
            raise RCError(f"a port named twice on the {side} .subckt line: {' '.join(names)}")
    by_name = {p.lower(): p for p in extracted}
    missing = [p for p in schematic if p.lower() not in by_name]
    extra = [p for p in extracted if p.lower() not in {s.lower() for s in schematic}]
    if missing or extra:
        raise RCError(f"ports by name: schematic's {missing or 'none'} not extracted; "
                      f"extracted {extra or 'none'} not in the schematic")
    return [by_name[p.lower()] for p in schematic]


def merge_nodes(lines, ports):
    """{node: net} with the two nodes of each R element merged into one net. A net holding a
    port is named after it; any other after its shortest node name. Two ports merged is a short
    and raises RCError."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for line in lines:
        if line[0].upper() == "R":
            tokens = line.split()
            if len(tokens) < 4:
                raise RCError(f"cannot parse '{line}'")
            parent[find(tokens[1])] = find(tokens[2])
    for line in lines:
        if line[0].upper() in "XC":
            for node in (parse_device(line)[1] if line[0].upper() == "X" else line.split()[1:3]):
                find(node)
    for port in ports:
        find(port)
    groups = {}
    for node in parent:
        groups.setdefault(find(node), []).append(node)
    net_of = {}
    lower_ports = {p.lower(): p for p in ports}
    for members in groups.values():
        named = sorted({lower_ports[m.lower()] for m in members if m.lower() in lower_ports})
        if len(named) > 1:
            raise RCError(f"resistors join the ports {' and '.join(named)} into one net")
        net = named[0] if named else min(members, key=lambda m: (len(m), m))
        for m in members:
            net_of[m] = net
    return net_of


def topology(cell, ports, lines, net_of):
    """A netlist of cell's devices on the merged nets, without parameters (for netgen)."""
    out = [f"* {cell}: RC netlist with resistors shorted and capacitors dropped "
           "(signoff/rc_extract.py)", f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, _ in devices(lines):
        out.append(" ".join([name] + [net_of[n] for n in nodes] + [model]))
    return "\n".join(out + [f".ends {cell}", ""])


def schematic_topology(text, cell):
    """The schematic with the device parameters of .subckt cell left out (for netgen)."""
    out, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            line = " ".join(w for w in words if "=" not in w)
        out.append(line)
    return "* schematic without device parameters (signoff/rc_extract.py)\n" \
        + "\n".join(out) + "\n"


def element_counts(lines):
    """(resistors, capacitors, total C in F, total R in ohm); raise on an unknown line."""
    res = caps = 0
    total_c = total_r = 0.0
    for line in lines:
        kind = line[0].upper()
        tokens = line.split()
        if kind in "RC":
            if len(tokens) < 4:
                raise RCError(f"cannot parse '{line}'")
            value = spice_number(tokens[3])
            if value < 0:
                raise RCError(f"negative value in '{line}'")
            if kind == "R":
                res, total_r = res + 1, total_r + value
            else:
                caps, total_c = caps + 1, total_c + value
        elif kind != "X":
            raise RCError(f"unexpected line in the extracted subckt: '{line}'")
    return res, caps, total_c, total_r


def net_caps(lines, net_of):
    """Capacitance touching each net (the nodes net_of maps to it), in F; a C element between
    two nodes of one net counts once."""
    caps = {net: 0.0 for net in net_of.values()}
    for line in lines:
        if line[0].upper() != "C":
            continue
        tokens = line.split()
        value = spice_number(tokens[3])
        for net in {net_of.get(node, node) for node in tokens[1:3]}:
            caps[net] = caps.get(net, 0.0) + value
    return caps


def postprocess(raw_text, ext_text, flat, cell, schematic_text, lvs_devices):
    """(netlist text, topology text, summary) from Magic's raw netlist; raise RCError on any
    miss. lvs_devices: [(model, params)] of the LVS extraction of the same GDS."""
    ports, body = subckt(raw_text, flat)
    ref_ports, _ = subckt(schematic_text, cell)
    ordered = map_ports(ports, ref_ports)
    body, changed = fix_units(body, ext_unit_factors(ext_text))
    res, caps, total_c, total_r = element_counts(body)
    if res == 0:
        raise RCError("no R element in the extracted netlist")
    if caps == 0:
        raise RCError("no C element in the extracted netlist")
    compare_devices([(m, p) for _, _, m, p in devices(body)], lvs_devices)
    net_of = merge_nodes(body, ordered)
    text = "\n".join([f"* {cell}: RC-extracted netlist (signoff/rc_extract.py); ports in the "
                      "schematic's order, mapped by name",
                      f".subckt {cell} {' '.join(ordered)}"] + body + [f".ends {cell}", ""])
    summary = {"ports": ordered, "extracted_port_order": ports, "resistors": res,
               "capacitors": caps, "total_cap_f": total_c, "total_res_ohm": total_r,
               "devices": len(devices(body)), "nets": len(set(net_of.values())),
               "unit_fixes": changed, "net_cap_f": net_caps(body, net_of)}
    return text, topology(cell, ordered, body, net_of), summary


def judge_connectivity(found, match, final):
    """(pass, reasons) from netgen's JSON errors and final line. Property errors are not this
    check's verdict (the sizes are LVS's); they cannot occur, the parameters being left out."""
    reasons = []
    if not match:
        reasons.append(f"netgen: {final}")
    reasons += netgen_json.error_reasons(found, "RC", "schematic")
    return not reasons, reasons


def connectivity(topology_text, schematic, cell, setup, run_dir):
    """Run netgen on the topology against the schematic (both without parameters); return
    the result fields."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    layout = run_dir / f"{cell}-rc-topology.spice"
    layout.write_text(topology_text)
    reference = run_dir / f"{cell}-schematic-topology.spice"
    reference.write_text(schematic_topology(schematic, cell))
    tool, report, json_path = lvs.run_netgen(layout, reference, cell, setup, run_dir)
    found = netgen_json.judge(netgen_json.load_entries(json_path), cell)
    match, final = netgen_json.final_match(report)
    ok, reasons = judge_connectivity(found, match, final)
    return {"pass": ok, "reasons": reasons, "netgen_final": final, "tool": tool,
            "net_errors": found["net_errors"], "device_errors": found["device_errors"],
            "pin_errors": found["pin_errors"],
            "property_errors_not_judged": found["property_errors"],
            "topology": str(layout), "netgen_report": str(report)}


def deck_for(kit_name):
    if kit_name not in DECKS:
        raise SignoffError(f"no RC extraction for kit '{kit_name}' (known: {', '.join(DECKS)})")
    return DECKS[kit_name]


def run_magic_rc(kit, cell, layout_dir, run_dir, deck, reference):
    """Run Magic's RC extraction on a staged copy of the GDS; return (tool, flat cell name, raw
    netlist, .ext file, allowed warnings). A warning off the kit file's allow-list fails."""
    stage(layout_dir, cell, run_dir)
    tool = magic_version(run_dir)
    flat = f"{cell}_rcflat"
    raw = f"{flat}.spice"
    warnings = f"{cell}-rc-warnings.txt"
    script = run_dir / f"{cell}-rc.tcl"
    script.write_text(tcl_guard(MAGIC_RC_TCL.format(cell=cell, flat=flat, raw=raw,
                                                    tolerance=deck["extresist_tolerance"],
                                                    read_gds=read_gds_tcl(cell),
                                                    feedback=feedback_tcl(warnings))))
    run_magic(kit, script, run_dir, run_dir / f"{cell}-rc.log")
    allowed, refused = judge_feedback(read_feedback(run_dir / warnings),
                                      allowed_warnings(kit, reference))
    if refused:
        raise SignoffError("Magic extraction warnings not on the kit file's allow-list: "
                           + "; ".join(f"{w['text']} at {w['box']}" for w in refused))
    for path in (run_dir / raw, run_dir / f"{flat}.ext"):
        if not path.is_file():
            raise SignoffError(f"Magic wrote no {path.name} (log: {run_dir / f'{cell}-rc.log'})")
    return tool, flat, run_dir / raw, run_dir / f"{flat}.ext", allowed


def schematic_text(kit, cell, reference):
    if reference:
        path = Path(reference)
        if not path.is_file():
            raise SignoffError(f"schematic netlist not found: {path}")
        return path.read_text()
    from cells.render import render_cell
    return render_cell(kit, cell)


def rc_tool(kit_name):
    """The kit file's rc.tool (None without an rc: section or a readable kit file: the Magic
    path below then reports the kit's error)."""
    try:
        return (load_kit(kit_name).get("rc") or {}).get("tool")
    except KitError:
        return None


def check(kit_name, cell, layout_dir, out_dir, run_dir=None, reference=None):
    """Run the extraction and checks; return the result dict (written as <cell>-rc.json)."""
    if rc_tool(kit_name) == "kpex":
        from signoff import rc_kpex
        return rc_kpex.check(kit_name, cell, layout_dir, out_dir, run_dir, reference)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}-rc.spice"
    if netlist.exists():
        netlist.unlink()                # a failed run leaves no netlist for make to reuse
    result = {"kit": kit_name, "cell": cell, "check": "rc", "tool": None, "pass": False,
              "resistors": None, "capacitors": None, "total_cap_f": None,
              "connectivity": None, "summary": "",
              "command": command(), "commit": commit(), "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        result.update(stamp(kit))
        deck = deck_for(kit_name)
        lvs_deck = lvs.deck_for(kit_name, kit)
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-rc"
        result["run_dir"] = str(run_dir)
        reference = schematic_text(kit, cell, reference)
        tool, flat, raw, ext, allowed = run_magic_rc(kit, cell, Path(layout_dir), run_dir, deck,
                                                     reference)
        result["tool"] = tool
        result["extraction_warnings_allowed"] = allowed
        sizes = lvs.extraction(kit, lvs_deck, cell, Path(layout_dir), run_dir / "lvs-extract",
                               reference)
        result["sizes_from"] = str(sizes["netlist"])
        try:
            text, topo, summary = postprocess(raw.read_text(), ext.read_text(), flat, cell,
                                              reference,
                                              primitive_devices(sizes["netlist"].read_text(),
                                                                cell))
        except RCError as err:
            result["summary"] = f"RC netlist FAIL: {err}"
        else:
            result.update(summary)
            conn = connectivity(topo, reference, cell, lvs_deck["setup"],
                                run_dir / "connectivity")
            result["connectivity"] = conn
            result["tool"] = f"{tool}, {conn['tool']}"
            if not conn["pass"]:
                result["summary"] = ("RC netlist FAIL: connectivity differs from the "
                                     "schematic: " + "; ".join(conn["reasons"]))
            else:
                netlist.write_text(text)
                result["netlist"] = str(netlist)
                result["pass"] = True
                result["summary"] = (f"RC netlist: {summary['resistors']} R, "
                                     f"{summary['capacitors']} C, "
                                     f"total C {summary['total_cap_f'] * 1e15:.3f} fF; "
                                     f"{summary['devices']} devices equal the LVS extraction's; "
                                     f"connectivity matches the schematic "
                                     f"({conn['netgen_final']})")
    except (KitError, VersionError, ToolError, SignoffError, OSError, RCError) as err:
        result["summary"] = f"RC extraction could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, "rc", result)
    return result


def main(argv=None):
    parser = check_parser("rc_extract", "rc", __doc__,
                          out_help="folder for <cell>-rc.spice and <cell>-rc.json")
    parser.add_argument("--reference", help="schematic netlist (default: rendered from the kit)")
    return run_check(parser, lambda a: check(a.kit, a.cell, a.layout, a.out, a.run_dir,
                                             a.reference), argv)


if __name__ == "__main__":
    sys.exit(main())
