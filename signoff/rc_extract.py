"""RC extraction: a netlist of the laid-out cell with its wire resistances and capacitances.

`python3 -m signoff.rc_extract <kit> <cell> --layout build/<kit>/layout --out build/<kit>/signoff`

sky130A: Magic on a flattened copy of the cell (ext2sim, then extresist for R, ext2spice with
cthresh 0 / rthresh 0 for every C and R). The raw netlist is then post-processed:
- the flat copy's .subckt is renamed to the cell, and its ports must be the schematic's, in the
  schematic's order (a parent connects the cell by position);
- device parameters that Magic multiplied by a unit factor (the `parameters` line of the .ext
  file: sky130A diodes come out with area*1e12, perim*1e6) are divided back;
- the devices must be the schematic's: same models and counts, W/L within 1 %, diode
  area/perim within 2 % (the kit's netgen tolerances);
- there must be at least one R and one C element, and every line must parse.
Writes <out>/<cell>-rc.spice only on a pass (it is the make target), and <cell>-rc.json always.
Exit 0: pass. Exit 1: the netlist failed a check. Exit 2: the extraction could not run.
"""
import re
import sys
from pathlib import Path

from flow.provenance import command, commit
from flow.tools import ToolError
from signoff.report import check_parser, exit_code, write_report
from kits.load import KitError, load_kit
from signoff import spice_read
from signoff.magic_run import (SignoffError, allowed_warnings, check_cell_name, feedback_tcl,
                               judge_feedback, magic_version, read_feedback, read_gds_tcl,
                               run_magic, stage, tcl_guard)

# How each kit is RC-extracted. ihp-sg13g2 would use klayout-pex (Magic's extresist crashes
# there); it needs its own runner beside run_magic_rc.
DECKS = {
    "sky130A": {"tool": "magic", "extresist_tolerance": 10},
}
# Size tolerances when comparing extracted devices with the schematic (netgen setup, sky130A).
MOS_TOL = 0.01
DIODE_TOL = 0.02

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


def subckt(text, name):
    """(ports, body lines) of `.subckt name`; raise RCError if it is missing, doubled or open."""
    lines = logical_lines(text)
    starts = [i for i, l in enumerate(lines)
              if l.lower().startswith(".subckt ") and l.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise RCError(f"{'no' if not starts else len(starts)} '.subckt {name}' in the netlist")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            break
        if lines[end].lower().startswith(".subckt"):
            raise RCError(f".subckt {name} has no .ends before the next .subckt")
    else:
        raise RCError(f".subckt {name} has no .ends")
    ports = [p for p in lines[start].split()[2:] if "=" not in p]
    return ports, lines[start + 1:end]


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


def compare_devices(extracted, schematic):
    """Raise RCError unless models, counts and sizes match the schematic's."""
    def by_model(devs):
        table = {}
        for _, _, model, params in devs:
            table.setdefault(model.lower(), []).append(params)
        return table
    ext, sch = by_model(extracted), by_model(schematic)
    counts = {m: len(v) for m, v in ext.items()}
    if counts != {m: len(v) for m, v in sch.items()}:
        raise RCError(f"devices by model {counts} differ from the schematic's "
                      f"{ {m: len(v) for m, v in sch.items()} }")
    for model, sch_params in sch.items():
        keys, tol = (("area", "perim"), DIODE_TOL) if "diode" in model else (("w", "l"), MOS_TOL)
        try:
            want = sorted(tuple(p[k] for k in keys) for p in sch_params)
            got = sorted(tuple(p[k] for k in keys) for p in ext[model])
        except KeyError as err:
            raise RCError(f"{model}: parameter {err} missing") from err
        for w, g in zip(want, got):
            if any(abs(gv - wv) > tol * abs(wv) for wv, gv in zip(w, g)):
                raise RCError(f"{model}: extracted {dict(zip(keys, g))} vs schematic "
                              f"{dict(zip(keys, w))} (tolerance {tol:.0%})")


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


def net_caps(lines, nets):
    """Capacitance touching each named net (its nodes `net` and `net.*`), in F."""
    caps = {net: 0.0 for net in nets}
    for line in lines:
        if line[0].upper() != "C":
            continue
        tokens = line.split()
        value = spice_number(tokens[3])
        for node in {t.split(".")[0].lower() for t in tokens[1:3]}:
            if node in caps:
                caps[node] += value
    return caps


def postprocess(raw_text, ext_text, flat, cell, schematic_text):
    """(netlist text, summary dict) from Magic's raw netlist; raise RCError on any miss."""
    ports, body = subckt(raw_text, flat)
    ref_ports, ref_body = subckt(schematic_text, cell)
    if [p.lower() for p in ports] != [p.lower() for p in ref_ports]:
        raise RCError(f"port order {' '.join(ports)} differs from the schematic's "
                      f"{' '.join(ref_ports)}")
    body, changed = fix_units(body, ext_unit_factors(ext_text))
    compare_devices(devices(body), devices(ref_body))
    res, caps, total_c, total_r = element_counts(body)
    if res == 0:
        raise RCError("no R element in the extracted netlist")
    if caps == 0:
        raise RCError("no C element in the extracted netlist")
    text = "\n".join([f"* {cell}: RC-extracted netlist (signoff/rc_extract.py)",
                      f".subckt {cell} {' '.join(ports)}"] + body + [f".ends {cell}", ""])
    summary = {"ports": ports, "resistors": res, "capacitors": caps, "total_cap_f": total_c,
               "total_res_ohm": total_r, "devices": len(devices(body)),
               "unit_fixes": changed, "net_cap_f": net_caps(body, ports + ["sn"])}
    return text, summary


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


def check(kit_name, cell, layout_dir, out_dir, run_dir=None, reference=None):
    """Run the extraction and checks; return the result dict (written as <cell>-rc.json)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}-rc.spice"
    if netlist.exists():
        netlist.unlink()                # a failed run leaves no netlist for make to reuse
    result = {"kit": kit_name, "cell": cell, "check": "rc", "tool": None, "pass": False,
              "resistors": None, "capacitors": None, "total_cap_f": None, "summary": "",
              "command": command(), "commit": commit()}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        deck = deck_for(kit_name)
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-rc"
        result["run_dir"] = str(run_dir)
        reference = schematic_text(kit, cell, reference)
        tool, flat, raw, ext, allowed = run_magic_rc(kit, cell, Path(layout_dir), run_dir, deck,
                                                     reference)
        result["tool"] = tool
        result["extraction_warnings_allowed"] = allowed
        try:
            text, summary = postprocess(raw.read_text(), ext.read_text(), flat, cell, reference)
        except RCError as err:
            result["summary"] = f"RC netlist FAIL: {err}"
        else:
            result.update(summary)
            netlist.write_text(text)
            result["netlist"] = str(netlist)
            result["pass"] = True
            result["summary"] = (f"RC netlist: {summary['resistors']} R, "
                                 f"{summary['capacitors']} C, "
                                 f"total C {summary['total_cap_f'] * 1e15:.3f} fF, "
                                 f"{summary['devices']} devices match the schematic")
    except (KitError, ToolError, SignoffError, OSError, RCError) as err:
        result["summary"] = f"RC extraction could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, "rc", result)
    return result


def main(argv=None):
    parser = check_parser("rc_extract", "rc", __doc__,
                          out_help="folder for <cell>-rc.spice and <cell>-rc.json")
    parser.add_argument("--reference", help="schematic netlist (default: rendered from the kit)")
    args = parser.parse_args(argv)
    result = check(args.kit, args.cell, args.layout, args.out, args.run_dir, args.reference)
    print(f"{args.kit} {args.cell}: {result['summary']}")
    return exit_code(result)


if __name__ == "__main__":
    sys.exit(main())
