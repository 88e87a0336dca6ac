"""RC extraction with klayout-pex (kpex), for a kit whose kit file names `rc: {tool: kpex}`
(ihp-sg13g2: Magic's extresist crashes there). signoff/rc_extract.py hands such a kit to check().

Runs `kpex extract --pdk <kit> --gds <cell>.gds --schematic <cell>.cdl --cell <cell> --2.5D
--mode RC --threads 1 --blackbox true` (the kit file's rc: section) in a fresh folder, from the
venv that flow/kpex_env.py makes (the pinned release in build/kpex-venv, or in the venv that
$RASTEL_KPEX_VENV names), and turns kpex's netlist into the project's RC netlist
<out>/<cell>-rc.spice:
- `.subckt <cell>` with the schematic's ports in the schematic's order, mapped by name;
- devices in the kit file's spice forms (`X.. d g s b sg13_hv_nmos w=..u l=..u ng=..` with the
  extracted as/ad/ps/pd, `cap_cmim w= l=`, `dantenna w= l=`); R and C elements as extracted;
- the taps (rc.taps: ptap1, ntap1) dropped and the two nodes of each joined: they are substrate
  and well ties (the kit models ptap1 as a 262.8 ohm resistor in cornerRES.lib, which the
  benches do not load; the schematic has none and puts the bodies on vss and vdd);
- node names as <net> and <net>.n<k> (kpex's <net>.$<k>.<layer> hold '$'; an unnamed net $<k>
  becomes unnamed<k>), the form the benches read for Magic's split nets.

What this check judges (as signoff/rc_extract.py does for Magic's netlist):
- every line of kpex's netlist parses (a line of another form, e.g. a resistor line with a fifth
  word, fails);
- the devices (models, counts, W, L, the diode's area and perimeter, MIM W and L, the sum of
  the source and drain areas and perimeters, the taps by count) equal those of the kit's own
  KLayout LVS extraction of the same GDS (run_lvs.py --net_only, in its own folder);
- connectivity: the RC netlist with each resistor shorted and its capacitors dropped is compared
  with the schematic in netgen with the kit's setup; a short, an open, a device on another net
  fails; the ports are mapped by name (a port missing on either side, or two ports joined, fails;
  kpex names a net that joins two labels 'a|b'). A label that names an internal net of the
  schematic (the pixel's sn, a text without a port index) is a port in kpex's netlist: it stays
  an internal node of that name, and netgen pairs it by name as it pairs the ports;
- at least one R and one C element;
- capacitance against a second estimate: Magic's C-only extraction of the same GDS (flattened,
  `extract all`, `ext2spice hierarchy off`, `ext2spice cthresh 0`) with the kit's
  `defaultsidewall` coefficients halved. Magic 8.3.629 applies the kit's sidewall rule in full,
  which counts the coupling of two wires on one layer twice: two Metal1 lines 10 um long and
  0.22 um apart gave 1.69 fF in Magic as shipped (the rule in full, 28.735 aF/um / (0.22 -
  0.057) um, is 1.76 fF), 0.85 fF in Magic with the rule halved, 0.88 fF in kpex; Sakurai's
  closed-form estimate for two lines over a ground plane gives about 0.83 fF; Magic 8.3.679 and
  later apply half the rule (reported upstream). C is compared between two different nets (an
  element within one net, such as kpex's substrate node when it is the vss net's own node, is
  counted apart): the cell's total within TOTAL_C_RATIO either way, and each port's and label
  net's C, where either estimate gives at least NET_C_FLOOR_F, within NET_C_RATIO. Figures of
  this module's runs (2026-12-17; the pixel: `python3 -m signoff.rc_extract ihp-sg13g2 pixel
  ...`, the wire cells: tests/test_signoff_rc_kpex_run.py): two stacked 10 x 10 um plates
  (Metal1 under Metal2): kpex and Magic gave the same three capacitors to the printed digit, so
  kpex counts a coupling once (the upper plate's C to the substrate is its fringe alone); the
  pixel's first GDS: 15.16 fF between nets in kpex, 14.83 fF in Magic with the halved rule
  (20.44 fF as shipped), every net judged within 0.95 to 1.08, pd 0.52 against 0.81 fF (under
  the floor, not examined further); the test cell rcihp: 3.46 against 3.37 fF. 1.25 on the total
  is well under the factor of 2 that a dropped or doubled layer gives, and catches a coupling
  counted twice wherever couplings are a quarter of the total; 1.5 per net leaves room for one
  net's model difference, which below 1 fF reached half a net's C (pd: 0.34 against 0.22 fF on
  rcihp, 0.52 against 0.81 fF on the pixel).
- kpex's warnings: each is recorded; one whose text does not start as an entry of the kit
  file's rc.allowed_warnings says (or with an item the entry does not list, or a terminal on a
  layer it does not list) stops the run; an ERROR line stops it. Contacts left out of the
  resistance network are counted per net from kpex's LVS database.
Recorded, not judged: kpex's own LVS verdict against the converted schematic (which holds no
tap device, so a layout with ptap1 / ntap1 PCells does not match it; LVS is the gate for that),
the ports that have no pin shape under their label (kpex then puts the port on a device
terminal, so the wire to the label carries no resistance), Magic's total C as shipped.
Writes <out>/<cell>-rc.spice only on a pass, <cell>-rc.json always.
Exit 0: pass. Exit 1: the netlist failed a check. Exit 2: the extraction could not run.
"""
import re
import shutil
from pathlib import Path

from flow import kpex_env
from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError, run, version
from kits.load import KitError, load_kit, pdk_root
from signoff import rc_extract, spice_read
from signoff.magic_run import (MAGIC_FAILURES, MAGIC_TIMEOUT_S, SignoffError, check_cell_name,
                               check_gds, gds_path, magic_version, magicrc, read_gds_tcl,
                               run_magic, stage, tcl_guard)
from signoff.rc_extract import RCError, spice_number
from signoff.report import write_report

# Capacitance against the second estimate (justified in the module's docstring).
TOTAL_C_RATIO = 1.25
NET_C_RATIO = 1.5
NET_C_FLOOR_F = 1e-15
KPEX_TIMEOUT_S = 600
LVS_TIMEOUT_S = 300
# Same numbers written by two extractors of one GDS: equal to the last digits they print.
SAME_REL = 1e-6
NODE_OK = re.compile(r"^[A-Za-z0-9_!|]+$")
LOG_ENTRY = re.compile(r"^\[\d{4}-\d\d-\d\d [\d:,.]+\] \[(\w+)\]\s+(.*)$")
LEFT_OUT = re.compile(r"^- (\w+) \((\w+)\): (\d+) of (\d+) shapes are not within (.+)$")
NO_NODE = re.compile(r"^- (\S+) terminal (\S+) on LVS layer (\S+): (.+)$")
SIDEWALL = re.compile(r"^(\s*defaultsidewall\s+\S+\s+\S+\s+)([-+0-9.eE]+)(.*)$", re.MULTILINE)

MAGIC_C_TCL = """\
# C-only extraction of {cell} with Magic (second estimate); written by signoff/rc_kpex.py.
{read_gds}flatten {flat}
load {flat}
select top cell
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o {netlist}
"""

# Metal layers whose labels (datatype 25) name ports and whose pins (datatype 2) place them.
PORT_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
               126: "TopMetal1", 134: "TopMetal2"}


def rc_deck(kit):
    """The kit file's rc: section, checked."""
    rc = kit.get("rc") or {}
    for key in ("tool", "package", "version", "python", "engine", "mode", "threads",
                "blackbox", "netgen_setup", "taps", "allowed_warnings"):
        if key not in rc:
            raise SignoffError(f"kit '{kit['kit']}': rc.{key} missing from the kit file")
    if rc["tool"] != "kpex":
        raise SignoffError(f"kit '{kit['kit']}': rc.tool is {rc['tool']!r}, not kpex")
    return rc


# --- the reference for kpex's LVS step -------------------------------------------------------

def cdl_from_schematic(text, cell, kit):
    """The rendered schematic (X lines of the kit's subcircuits) with element letters, which
    KLayout's LVS readers need: M for a MOS, C for the MIM, D for the diode.
    A minimal converter of this module's own, with no tap device: kpex's LVS verdict is only
    recorded here. signoff/klayout_lvs.py (the LVS gate for this kit, written beside this
    module) writes the reference the kit's deck reads, with the taps the layout holds
    (write_reference); it is the one to use once it has landed."""
    letter = {kit["devices"]["nmos"].lower(): "M", kit["devices"]["pmos"].lower(): "M",
              kit["devices"]["mim_cap"].lower(): "C", kit["devices"]["photodiode"].lower(): "D"}
    try:
        found = spice_read.parse_subckts(text, "schematic")
    except SignoffError as err:
        raise SignoffError(f"schematic: {err}") from err
    if cell not in found:
        raise SignoffError(f"schematic: no .subckt {cell}")
    out = [f"* {cell}: the schematic with element letters for kpex's LVS (signoff/rc_kpex.py)",
           f".subckt {cell} {' '.join(found[cell]['ports'])}"]
    for number, line in found[cell]["body"]:
        words = line.split()
        names = [w for w in words[1:] if "=" not in w]
        model = names[-1].lower() if names else ""
        if words[0][0].lower() != "x" or model not in letter:
            raise SignoffError(f"schematic:{number}: not a device of the kit file: '{line}'")
        out.append(" ".join([letter[model] + words[0][1:]] + words[1:]))
    return "\n".join(out + [f".ends {cell}", ""])


# --- kpex -------------------------------------------------------------------------------------

def kpex_exe(venv=None):
    exe = kpex_env.kpex_path(venv)
    if not exe.is_file():
        raise SignoffError(f"kpex not installed: no {exe} (make it with python3 -m "
                           "flow.kpex_env)")
    return exe


def kpex_version(exe, want, run_dir):
    text = run([str(exe), "--version"], cwd=run_dir, log=Path(run_dir) / "kpex-version.log")
    found = re.search(r"^kpex (\S+)$", text, re.MULTILINE)
    if not found:
        raise SignoffError(f"{exe} --version printed no version")
    if found.group(1) != str(want):
        raise SignoffError(f"kpex {found.group(1)} installed, the kit file pins {want} "
                           "(python3 -m flow.kpex_env)")
    return f"kpex {found.group(1)}"


def run_kpex(exe, kit, rc, cell, gds, cdl, run_dir):
    """Run kpex in run_dir/out (fresh); return {netlist, log, lvsdb, folder}. kpex runs in
    run_dir and is given absolute paths."""
    run_dir = Path(run_dir).resolve()
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    out = run_dir / "out"
    if out.exists():
        shutil.rmtree(out)
    netlist = run_dir / f"{cell}_pex.spice"
    if netlist.exists():
        netlist.unlink()
    cmd = [str(exe), "extract", "--pdk", kit["pdk_dir"], "--gds", str(gds), "--schematic",
           str(cdl), "--cell", cell, f"--{rc['engine']}", "--mode", str(rc["mode"]),
           "--threads", str(rc["threads"]), "--blackbox", str(bool(rc["blackbox"])).lower(),
           "--cache-lvs", "false", "--out-dir", str(out), "-o", str(netlist)]
    run(cmd, cwd=run_dir, log=run_dir / "kpex-run.log", timeout=KPEX_TIMEOUT_S)
    folders = sorted(out.glob(f"*__{cell}"))
    if len(folders) != 1:
        raise SignoffError(f"kpex wrote {len(folders)} run folders *__{cell} in {out}")
    paths = {"netlist": netlist, "log": folders[0] / "kpex.log",
             "lvsdb": folders[0] / f"{cell}.lvsdb.gz", "folder": folders[0]}
    for key in ("netlist", "log", "lvsdb"):
        if not paths[key].is_file():
            raise SignoffError(f"kpex wrote no {paths[key]}")
    return paths


def log_entries(text):
    """[(level, first line, [item lines])] of kpex.log; items are the lines that follow an
    entry (stripped)."""
    entries = []
    for line in text.splitlines():
        match = LOG_ENTRY.match(line)
        if match:
            entries.append((match.group(1).upper(), match.group(2).strip(), []))
        elif entries and line.strip():
            entries[-1][2].append(line.strip())
    if not entries:
        raise SignoffError("kpex.log holds no log entry")
    return entries


def lvs_verdict(entries):
    """kpex's own LVS verdict against the converted schematic, as its log prints it."""
    texts = [t for _, t, _ in entries]
    if any("Netlists match" in t for t in texts):
        return "match"
    if any("Netlists don't match" in t for t in texts):
        return "no match"
    return "no verdict printed"


def judge_warnings(entries, allowed):
    """(warnings found, refused) from kpex's log entries: each WARNING is matched to an entry of
    rc.allowed_warnings by its opening words; its item lines must be among the entry's items,
    or (a terminal warning) on its terminal_layers. ERROR and CRITICAL entries are refused."""
    found, refused = [], []
    for level, text, items in entries:
        if level in ("ERROR", "CRITICAL"):
            refused.append(f"{level}: {text} {' '.join(items)}".strip())
            continue
        if level != "WARNING":
            continue
        rule = next((a for a in allowed if text.startswith(a["start"])), None)
        entry = {"text": text, "items": items}
        if rule is None:
            refused.append(f"{text} {' '.join(items)}".strip())
            continue
        listed = rule.get("items")
        if listed is not None:
            refused += [f"{text} {item}" for item in items if item not in listed]
        layers = rule.get("terminal_layers")
        if layers is not None:
            for item in items:
                match = NO_NODE.match(item)
                if not match or match.group(3) not in layers:
                    refused.append(f"{text} {item}")
        entry["reason"] = " ".join(rule["reason"].split())
        found.append(entry)
    return found, refused


def left_out_shapes(entries, lvsdb, cell):
    """[{layer, name, count, of, nets: {net: count}}] for each 'leaves out these LVS layers'
    item, the shapes counted per net in kpex's LVS database (klayout.db). The per-net counts
    must add up to kpex's count."""
    items = [item for level, text, its in entries if level == "WARNING"
             and text.startswith("The extraction leaves out these LVS layers") for item in its]
    if not items:
        return []
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    circuit = lvs.netlist().circuit_by_name(cell) if lvs.netlist() else None
    if circuit is None:
        raise SignoffError(f"{lvsdb}: no circuit {cell}")
    out = []
    for item in items:
        match = LEFT_OUT.match(item)
        if not match:
            raise SignoffError(f"kpex.log: cannot parse the left-out item '{item}'")
        layer, name, count, total, within = match.groups()
        known = [w.strip() for w in within.split(",")]
        if lvs.layer_by_name(layer) is None or any(lvs.layer_by_name(k) is None for k in known):
            raise SignoffError(f"{lvsdb}: no layer {layer} or {', '.join(known)}")
        nets = {}
        for net in list(circuit.each_net()):
            shapes = lvs.shapes_of_net(net, lvs.layer_by_name(layer), True)
            kept = kdb.Region()
            for k in known:
                kept += lvs.shapes_of_net(net, lvs.layer_by_name(k), True)
            left = shapes.not_inside(kept).count()
            if left:
                nets[net.expanded_name()] = left
        if sum(nets.values()) != int(count):
            raise SignoffError(f"kpex counts {count} {layer} shapes left out, its LVS database "
                               f"{sum(nets.values())} ({nets})")
        out.append({"layer": layer, "name": name, "count": int(count), "of": int(total),
                    "nets": nets})
    # The database's objects go before the database itself (klayout.db aborted on objects that
    # outlived it: docs/flow-notes.md, the LVS gate's notes).
    del circuit
    del lvs
    return out


# --- kpex's netlist -> the project's RC netlist ---------------------------------------------

def parse_kpex(text, cell):
    """(ports, devices [(name, nodes, model, {param: value})], R and C lines [(kind, name, a, b,
    value)]) of kpex's netlist; raise RCError on any line of another form."""
    try:
        lines = spice_read.logical_lines(text)
    except SignoffError as err:
        raise RCError(f"kpex netlist: {err}") from err
    read = {"state": "before", "ports": None, "devices": [], "elements": []}
    for number, line in lines:
        try:
            _read_line(line, cell, read)
        except RCError as err:
            raise RCError(f"kpex netlist:{number}: {err}") from err
    if read["state"] != "after":
        raise RCError(f"kpex netlist: no complete .subckt {cell}")
    return read["ports"], read["devices"], read["elements"]


def _read_line(line, cell, read):
    """Read one logical line of kpex's netlist into `read`."""
    words = line.split()
    head = words[0].lower()
    if head == ".subckt":
        if read["state"] != "before" or len(words) < 2 or words[1] != cell:
            raise RCError(f"unexpected '{line}'")
        read["ports"], read["state"] = words[2:], "inside"
    elif head == ".ends":
        if read["state"] != "inside" or (len(words) > 1 and words[1] != cell):
            raise RCError(f"unexpected '{line}'")
        read["state"] = "after"
    elif read["state"] != "inside":
        raise RCError(f"cannot parse '{line}' outside .subckt {cell}")
    elif head[0] == "x":
        names = [w for w in words if "=" not in w]
        params = {}
        for word in words[len(names):]:
            key, sep, value = word.partition("=")
            if not sep or not key or key.lower() in params:
                raise RCError(f"cannot parse '{line}'")
            params[key.lower()] = _number(value, line)
        if len(names) < 3 or len(names) + len(params) != len(words):
            raise RCError(f"cannot parse '{line}'")
        read["devices"].append((names[0], names[1:-1], names[-1], params))
    elif head[0] in "rc":
        if len(words) != 4:
            raise RCError(f"cannot parse '{line}'")
        value = _number(words[3], line)
        if value < 0 or (head[0] == "r" and value == 0):
            raise RCError(f"value out of range in '{line}'")
        read["elements"].append((head[0].upper(), words[0], words[1], words[2], value))
    else:
        raise RCError(f"cannot parse '{line}'")


def _number(text, line):
    try:
        return spice_number(text)
    except RCError as err:
        raise RCError(f"{err} in '{line}'") from err


class Nodes:
    """Node names joined by taps (union-find) and written as <net> / <net>.n<k>."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, keep, drop):
        self.parent[self.find(drop)] = self.find(keep)

    def namer(self, nodes):
        """{raw node: written name} for every node in `nodes`, after the joins."""
        names, count, taken = {}, {}, set()
        for node in nodes:
            root = self.find(node)
            if root in names:
                continue
            raw = root.replace("\\", "")
            net, dot, _ = raw.partition(".")
            if net.startswith("$") and net[1:].isdigit():
                net = f"unnamed{net[1:]}"
            if not NODE_OK.match(net):
                raise RCError(f"kpex node '{root}': its net name can't be written for ngspice")
            if dot:
                count[net] = count.get(net, 0) + 1
                name = f"{net}.n{count[net]}"
            else:
                name = net
            if name in taken:
                raise RCError(f"kpex nodes: two nodes are written as '{name}'")
            taken.add(name)
            names[root] = name
        return {node: names[self.find(node)] for node in nodes}


def joined_ports(ports):
    """Raise RCError for a kpex port that names two labels joined by the layout ('a|b')."""
    for port in ports:
        if "|" in port:
            raise RCError(f"the layout joins the ports {' and '.join(port.split('|'))} into one "
                          f"net (kpex names it '{port}')")


def kit_forms(kit):
    """{model (lower case): spice form key} of the kit file's devices."""
    d = kit["devices"]
    return {d["nmos"].lower(): "mos", d["pmos"].lower(): "mos", d["mim_cap"].lower(): "cap",
            d["photodiode"].lower(): "diode"}


def _um(value):
    return f"{value * 1e6:.6g}"


JUNCTION = ("as", "ad", "ps", "pd")


def device_line(kit, name, nodes, model, params):
    """One device in the kit file's spice form; raise RCError on a parameter it can't carry."""
    form = kit_forms(kit).get(model.lower())
    if form is None:
        raise RCError(f"device X{name}: model {model} is not a device of the kit file")
    if params.get("m", 1) != 1:
        raise RCError(f"device X{name}: m={params['m']:g} (one device per line is written)")
    allowed = {"mos": {"w", "l", "m", "ng", "nf", *JUNCTION}, "cap": {"w", "l", "m"},
               "diode": {"w", "l", "m"}}[form]
    extra = sorted(set(params) - allowed)
    if extra or "w" not in params or "l" not in params:
        raise RCError(f"device X{name} ({model}): parameters {sorted(params)}; the kit's form "
                      f"takes w, l and {sorted(allowed - {'w', 'l'})}")
    want = {"mos": 4, "cap": 2, "diode": 2}[form]
    if len(nodes) != want:
        raise RCError(f"device X{name} ({model}): {len(nodes)} nodes, its form takes {want}")
    keys = {"mos": ("d", "g", "s", "b"), "cap": ("top", "bot"),
            "diode": ("anode", "cathode")}[form]
    fields = dict(zip(keys, nodes), name=name, model=model, w=_um(params["w"]),
                  l=_um(params["l"]), nf=f"{params.get('ng', params.get('nf', 1)):g}")
    line = kit["spice"][form].format(**fields)
    if form == "mos":
        line += "".join(f" {k}={params[k]:.6g}" for k in JUNCTION if k in params)
    return line


def schematic_nets(text, cell):
    """The internal nets of .subckt cell in the schematic (device nodes that are not ports)."""
    ports, body = rc_extract.subckt(text, cell)
    nets = []
    for line in body:
        for node in [w for w in line.split()[1:] if "=" not in w][:-1]:
            if node.lower() not in {p.lower() for p in ports} and node not in nets:
                nets.append(node)
    return nets


def merge_small_resistors(elements, nodes, ports, min_ohm):
    """Join the two nodes of every resistor below min_ohm (kpex writes via and contact arrays as
    resistors of a few milliohm; scaled by m= on a reduced column line they make ngspice's
    matrix singular) and drop it; drop a capacitor left with both ends on one node. A port is
    kept as the joined node's name; a resistor joining two ports is never merged (that would hide
    a short). Returns (the elements left, {"count", "total_ohm", "caps_dropped", "min_ohm"})."""
    port_set = set(ports)
    small = [e for e in elements if e[0] == "R" and e[4] < min_ohm]
    for _, name, a, b, value in small:
        ra, rb = nodes.find(a), nodes.find(b)
        if ra == rb:
            continue
        if ra in port_set and rb in port_set:
            raise RCError(f"resistor {name} ({value:g} ohm) joins the ports {ra} and {rb}")
        keep, drop = (rb, ra) if rb in port_set else (ra, rb)
        nodes.join(keep, drop)
    left, caps_dropped = [], 0
    for e in elements:
        if e[0] == "R" and e[4] < min_ohm:
            continue
        if e[0] == "C" and nodes.find(e[2]) == nodes.find(e[3]):
            caps_dropped += 1
            continue
        left.append(e)
    return left, {"count": len(small), "total_ohm": sum(e[4] for e in small),
                  "caps_dropped": caps_dropped, "min_ohm": min_ohm}


def convert(text, cell, kit, taps, ref_ports, ref_nets=(), min_ohm=0.0):
    """(RC netlist body lines, written ports in the schematic's order, summary) of kpex's
    netlist; raise RCError on any miss. A kpex port that names an internal net of the schematic
    (ref_nets; a label without a port index, e.g. sn) stays an internal node of that name and is
    listed in summary["label_nets"]."""
    ports, devices, elements = parse_kpex(text, cell)
    joined_ports(ports)
    nodes = Nodes()
    dropped, kept = [], []
    for name, terms, model, params in devices:
        if model.lower() in [t.lower() for t in taps]:
            if len(terms) != 2:
                raise RCError(f"tap {name} ({model}) has {len(terms)} nodes, not 2")
            nodes.join(terms[0], terms[1])
            dropped.append({"instance": name, "model": model, "tie": terms[0], "body": terms[1]})
        else:
            kept.append((name, terms, model, params))
    elements, merged = merge_small_resistors(elements, nodes, ports, min_ohm)
    every = list(ports) + [n for _, t, _, _ in devices for n in t] + \
        [n for e in elements for n in e[2:4]]
    name_of = nodes.namer(every)
    written_ports, label_nets = [], []
    internal = {n.lower() for n in ref_nets} - {p.lower() for p in ref_ports}
    for port in ports:
        if nodes.find(port) == port and name_of[port] == port:
            (label_nets if port.lower() in internal else written_ports).append(port)
    ordered = rc_extract.map_ports(written_ports, ref_ports)
    body = []
    for name, terms, model, params in kept:
        label = re.sub(r"\W", "", name[1:]) or "0"
        body.append(device_line(kit, label, [name_of[t] for t in terms], model, params))
    for kind, name, a, b, value in elements:
        body.append(f"{kind}{re.sub(r'^[RrCc]', '', name)} {name_of[a]} {name_of[b]} "
                    f"{value:.6g}")
    names = [line.split()[0].lower() for line in body]
    if len(set(names)) != len(names):
        raise RCError("two elements of the RC netlist have one name")
    summary = {"extracted_port_order": ports, "taps_dropped": dropped, "label_nets": label_nets,
               "devices_as_extracted": [(m, p) for _, _, m, p in devices],
               "small_resistors_merged": merged}
    return body, ordered, summary


def schematic_with_pins(text, cell, extra):
    """The schematic with the nets `extra` added to the .subckt line of cell (the connectivity
    check pairs a label-named internal net by its name, as it pairs the ports)."""
    if not extra:
        return text
    flags = re.IGNORECASE | re.MULTILINE
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(cell)}\b[^\n]*)$", flags)
    if len(pattern.findall(text)) != 1 or \
            re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n\+", text, flags):
        raise RCError(f"schematic: cannot add the label nets {extra} to one .subckt {cell} line")
    return pattern.sub(lambda m: m.group(1) + " " + " ".join(extra), text)


# --- devices against the kit's LVS extraction -------------------------------------------------

def _norm(model, params, letter=None):
    """(model, {comparable sizes}) of one device, in SI units: a MOS by W, L and the sums of its
    source and drain areas and perimeters (the two ends may be named either way round), the MIM
    by W and L, a diode by area and perimeter, a tap by model alone."""
    m = model.lower()
    p = {k.lower(): v for k, v in params.items()}
    if letter == "M":
        out = {"w": p.get("w"), "l": p.get("l"), "as+ad": p.get("as", 0) + p.get("ad", 0),
               "ps+pd": p.get("ps", 0) + p.get("pd", 0)}
    elif letter == "D":
        if "a" in p:
            out = {"area": p["a"], "perim": p.get("p")}
        elif "w" in p and "l" in p:
            out = {"area": p["w"] * p["l"], "perim": 2 * (p["w"] + p["l"])}
        else:
            out = {"area": None}
    elif letter == "C":
        out = {"w": p.get("w"), "l": p.get("l")}
    else:
        out = {}
    if any(v is None for v in out.values()):
        raise RCError(f"{model}: sizes missing in {params}")
    return m, out


def lvs_devices(cir_text, cell):
    """[(model, sizes)] of every primitive device under .subckt cell of the kit's LVS
    extraction (.cir, subcircuit calls expanded)."""
    try:
        table = spice_read.parse_subckts(cir_text, "LVS extraction")
    except SignoffError as err:
        raise RCError(str(err)) from err
    lower = {k.lower(): v for k, v in table.items()}

    def walk(name, depth):
        if depth > rc_extract.MAX_DEPTH:
            raise RCError(f"subcircuits nested deeper than {rc_extract.MAX_DEPTH}")
        out = []
        for _, line in lower[name]["body"]:
            words = line.split()
            names = [w for w in words if "=" not in w]
            params = {}
            for word in words[len(names):]:
                key, _, value = word.partition("=")
                params[key] = spice_number(value)
            model = names[-1]
            if words[0][0].upper() == "X" and model.lower() in lower:
                out += walk(model.lower(), depth + 1)
            elif words[0][0].upper() in "MCDR":
                out.append(_norm(model, params, words[0][0].upper()))
            else:
                raise RCError(f"LVS extraction: cannot read '{line}'")
        return out

    if cell.lower() not in lower:
        raise RCError(f"LVS extraction: no .subckt {cell}")
    return walk(cell.lower(), 0)


def compare_devices(rc, lvs):
    """Raise RCError unless both lists hold the same devices (model, sizes within SAME_REL)."""
    left = list(lvs)
    only_rc = []
    for model, sizes in rc:
        for i, (m, s) in enumerate(left):
            if m == model and set(s) == set(sizes) and all(
                    abs(s[k] - sizes[k]) <= SAME_REL * max(abs(s[k]), abs(sizes[k]))
                    for k in s):
                del left[i]
                break
        else:
            only_rc.append(rc_extract._text(model, sizes))
    if only_rc or left:
        raise RCError("devices differ from the kit's LVS extraction of the same GDS: only in "
                      f"kpex's netlist: {only_rc or 'none'}; only in the LVS extraction: "
                      f"{[rc_extract._text(m, s) for m, s in left] or 'none'}")


def lvs_extraction(gds, cell, run_dir):
    """The kit's KLayout LVS deck on the GDS, extraction only (run_lvs.py --net_only), in a
    fresh run_dir; return the extracted netlist path."""
    import os
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SignoffError("PYTHON_EXE (the Python with the klayout module that runs the kit's "
                           "run_lvs.py) is not set")
    script = Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / \
        "run_lvs.py"
    if not script.is_file():
        raise SignoffError(f"the kit's LVS runner is missing: {script}")
    run([python, str(script), f"--layout={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
         "--run_mode=deep", "--net_only"], cwd=run_dir, log=run_dir / "run_lvs.log",
        timeout=LVS_TIMEOUT_S)
    cir = run_dir / f"{cell}_extracted.cir"
    if not cir.is_file():
        raise SignoffError(f"the kit's LVS extraction wrote no {cir}")
    return cir


# --- the second capacitance estimate ----------------------------------------------------------

def magic_caps(text):
    """[(a, b, farad)] of the C lines of Magic's C-only netlist; raise RCError on a line of
    another form (comments, device X lines and .end / .subckt / .ends are read past)."""
    caps = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*") or line[0] in "Xx" or line.split()[0].lower() in (
                ".end", ".subckt", ".ends"):
            continue
        words = line.split()
        if words[0][0] in "Cc" and (len(words) == 4 or (len(words) == 5 and
                                                       words[4] == "**FLOATING")):
            caps.append((words[1], words[2], spice_number(words[3])))
        else:
            raise RCError(f"Magic C netlist:{number}: cannot parse '{line}'")
    if not caps:
        raise RCError("Magic's C-only netlist holds no capacitor")
    return caps


def halved_sidewall_rc(kit, run_dir):
    """A copy of the kit's Magic set-up in run_dir whose extraction rules carry half of each
    `defaultsidewall` coefficient (as Magic 8.3.679 and later apply them); return the startup
    file. The kit's startup file is copied with its tech loaded from run_dir and its device
    generator sourced from the kit's folder; the main tech file and the files it includes
    are copied, the extraction rules edited. A kit file laid out otherwise is an error."""
    kit_rc = magicrc(kit)
    folder = kit_rc.parent
    tech = folder / f"{kit['pdk_dir']}.tech"
    if not tech.is_file():
        raise SignoffError(f"Magic tech file not found: {tech}")
    text = tech.read_text()
    (run_dir / tech.name).write_text(text)
    halved = 0
    for name in re.findall(r"^\s*include\s+(\S+)\s*$", text, re.MULTILINE):
        part = folder / f"{name}.tech"
        if not part.is_file():
            raise SignoffError(f"{tech} includes {name}, not found: {part}")
        body, count = SIDEWALL.subn(lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.6g}"
                                              f"{m.group(3)}", part.read_text())
        halved += count
        (run_dir / part.name).write_text(body)
    if halved == 0:
        raise SignoffError(f"no defaultsidewall rule in the files {tech} includes")
    here = "[file dirname [file normalize [info script]]]"
    rc_text = kit_rc.read_text()
    for line in (f"tech load {here}/{tech.name}", f"source {here}/{kit['pdk_dir']}.tcl"):
        if rc_text.count(line) != 1:
            raise SignoffError(f"{kit_rc}: no single line '{line}' to copy it by")
    rc_text = rc_text.replace(f"source {here}/", f"source {folder}/")
    out = run_dir / kit_rc.name
    out.write_text(f"# {kit_rc.name} of the kit with its tech read from this folder "
                   f"(defaultsidewall halved: {halved} rules); signoff/rc_kpex.py\n" + rc_text)
    return out, halved


def run_magic_c(kit, cell, layout_dir, run_dir, halve_sidewall=False):
    """Magic's C-only extraction in a fresh run_dir, with the kit's extraction rules or with
    their sidewall coefficients halved; return (tool, [(a, b, farad)])."""
    stage(layout_dir, cell, run_dir)
    tool = magic_version(run_dir)
    flat = f"{cell}_cflat"
    netlist = f"{flat}.spice"
    script = run_dir / f"{cell}-c.tcl"
    script.write_text(tcl_guard(MAGIC_C_TCL.format(cell=cell, flat=flat, netlist=netlist,
                                                   read_gds=read_gds_tcl(cell))))
    log = run_dir / f"{cell}-c.log"
    if halve_sidewall:
        rcfile, halved = halved_sidewall_rc(kit, run_dir)
        tool += f" (defaultsidewall halved, {halved} rules)"
        text = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile.name, script.name],
                   cwd=run_dir, log=log, timeout=MAGIC_TIMEOUT_S)
        said = [l.strip() for l in text.splitlines() if any(s in l for s in MAGIC_FAILURES)]
        if said or f"Sourcing design .magicrc for technology {kit['pdk_dir']}" not in text:
            raise SignoffError(f"Magic with the halved sidewall rules: "
                               f"{said[0] if said else 'the copied set-up did not load'} "
                               f"(log: {log})")
    else:
        run_magic(kit, script, run_dir, log)
    path = run_dir / netlist
    if not path.is_file():
        raise SignoffError(f"Magic wrote no {path}")
    try:
        return tool, magic_caps(path.read_text())
    except RCError as err:
        raise SignoffError(str(err)) from err


def judge_caps(total, net_caps, second_total, second_nets, ports):
    """(pass, reasons, per-port table) of kpex's C against the second estimate."""
    reasons, table = [], {}
    if second_total <= 0:
        reasons.append("the second estimate's total C is not positive")
    else:
        ratio = total / second_total
        if not 1 / TOTAL_C_RATIO <= ratio <= TOTAL_C_RATIO:
            reasons.append(f"total C {total * 1e15:.4g} fF is {ratio:.3g} x the second "
                           f"estimate's {second_total * 1e15:.4g} fF (allowed 1/{TOTAL_C_RATIO}"
                           f" to {TOTAL_C_RATIO})")
    for port in ports:
        ours, theirs = net_caps.get(port, 0.0), second_nets.get(port, 0.0)
        entry = {"kpex_f": ours, "second_f": theirs, "judged": max(ours, theirs) >= NET_C_FLOOR_F}
        if entry["judged"]:
            ratio = ours / theirs if theirs > 0 else float("inf")
            entry["ratio"] = ratio
            if not 1 / NET_C_RATIO <= ratio <= NET_C_RATIO:
                reasons.append(f"net {port}: C {ours * 1e15:.4g} fF is {ratio:.3g} x the second "
                               f"estimate's {theirs * 1e15:.4g} fF (allowed 1/{NET_C_RATIO} to "
                               f"{NET_C_RATIO})")
        table[port] = entry
    return not reasons, reasons, table


def cap_totals(caps):
    """(total, {node: C touching it}) of [(a, b, farad)]."""
    per = {}
    for a, b, value in caps:
        for node in {a, b}:
            per[node] = per.get(node, 0.0) + value
    return sum(v for _, _, v in caps), per


# --- ports without a pin shape ---------------------------------------------------------------

def ports_without_pin(gds, cell, ports):
    """The ports whose label (a text on a metal layer's datatype 25 in the top cell) has no pin
    shape (the same layer, datatype 2) under it."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise SignoffError(f"{gds}: no cell {cell}")
    has_pin = {}
    for number in PORT_LAYERS:
        texts = layout.find_layer(number, 25)
        pins = layout.find_layer(number, 2)
        if texts is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(pins)) if pins is not None else kdb.Region()
        for shape in top.shapes(texts).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            point = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1)
            inside = not region.interacting(kdb.Region(point)).is_empty()
            has_pin[name] = has_pin.get(name, False) or inside
    return [p for p in ports if not has_pin.get(p, False)]


# --- the check ---------------------------------------------------------------------------------

def run_tools(kit, rc, cell, layout_dir, run_dir, schematic, venv):
    """Run kpex, the kit's LVS extraction and Magic's two C-only extractions, each in its own
    folder under run_dir; judge kpex's warnings (SignoffError on one off the allow-list).
    Return the paths, tool versions and the recorded fields."""
    gds = check_gds(gds_path(layout_dir, cell))
    exe = kpex_exe(venv)
    kpex_dir = Path(run_dir) / "kpex"
    stage(layout_dir, cell, kpex_dir)
    tools = [kpex_version(exe, rc["version"], kpex_dir),
             version(["klayout", "-v"], r"^KLayout (\S+)", "klayout", kpex_dir)]
    cdl = kpex_dir / f"{cell}.cdl"
    cdl.write_text(cdl_from_schematic(schematic, cell, kit))
    paths = run_kpex(exe, kit, rc, cell, kpex_dir / f"{cell}.gds", cdl, kpex_dir)
    entries = log_entries(paths["log"].read_text(errors="replace"))
    warnings, refused = judge_warnings(entries, rc["allowed_warnings"])
    record = {"kpex": {"log": str(paths["log"]), "netlist": str(paths["netlist"]),
                       "warnings": warnings,
                       "lvs_against_converted_schematic": lvs_verdict(entries)}}
    if refused:
        raise SignoffError("kpex warnings not on the kit file's allow-list: "
                           + "; ".join(refused))
    record["kpex"]["left_out"] = left_out_shapes(entries, paths["lvsdb"], cell)
    ref_ports, _ = rc_extract.subckt(schematic, cell)
    record["ports_without_pin_shape"] = ports_without_pin(gds, cell, ref_ports)
    sizes = lvs_extraction(kpex_dir / f"{cell}.gds", cell, Path(run_dir) / "lvs-extract")
    record["sizes_from"] = str(sizes)
    shipped_tool, shipped = run_magic_c(kit, cell, layout_dir, Path(run_dir) / "magic-c")
    magic_tool, second = run_magic_c(kit, cell, layout_dir, Path(run_dir) / "magic-c-half",
                                     halve_sidewall=True)
    record["magic_as_shipped_total_cap_f"] = cap_totals(shipped)[0]
    tools += [shipped_tool, magic_tool]
    return {"netlist": paths["netlist"], "sizes": sizes, "second": second, "tools": tools,
            "record": record}


def between_nets(body, net_of):
    """(C between two nets in F, {net: C between it and other nets}, C within one net): the
    C elements with their resistors shorted; an element whose two nodes lie on one net (kpex's
    substrate node is the vss net's own node when the substrate is tied without a tap device)
    is left out of the comparison and counted apart."""
    total = inside = 0.0
    per = {}
    for line in body:
        if line[0].upper() != "C":
            continue
        words = line.split()
        a, b, value = net_of[words[1]], net_of[words[2]], spice_number(words[3])
        if a == b:
            inside += value
            continue
        total += value
        for net in (a, b):
            per[net] = per.get(net, 0.0) + value
    return total, per, inside


def min_resistance(rc):
    """The kit file's rc.min_resistance_ohm: resistors below it are merged (a number >= 0)."""
    value = rc.get("min_resistance_ohm")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise RCError(f"kit file rc.min_resistance_ohm must be a number >= 0, not {value!r}")
    return float(value)


def judge_netlist(kit, rc, cell, schematic, tools, setup, run_dir):
    """(netlist text or None, result fields, summary) of kpex's netlist against the LVS
    extraction, the schematic and the second C estimate; raise RCError on a miss before the
    connectivity and C verdicts."""
    ref_ports, _ = rc_extract.subckt(schematic, cell)
    body, ordered, info = convert(tools["netlist"].read_text(), cell, kit, rc["taps"],
                                  ref_ports, schematic_nets(schematic, cell),
                                  min_resistance(rc))
    named = ordered + info["label_nets"]
    fields = {"taps_dropped": info["taps_dropped"], "label_nets": info["label_nets"],
              "small_resistors_merged": info["small_resistors_merged"],
              "extracted_port_order": info["extracted_port_order"]}
    letters = {"mos": "M", "cap": "C", "diode": "D"}
    forms = kit_forms(kit)
    compare_devices([_norm(m, p, letters.get(forms.get(m.lower())))
                     for m, p in info["devices_as_extracted"]],
                    lvs_devices(tools["sizes"].read_text(), cell))
    res, caps, total_c, total_r = rc_extract.element_counts(body)
    if res == 0:
        raise RCError("no R element in the extracted netlist")
    if caps == 0:
        raise RCError("no C element in the extracted netlist")
    net_of = rc_extract.merge_nodes(body, named)
    between, net_c, inside = between_nets(body, net_of)
    second_total, second_nets = cap_totals(tools["second"])
    c_ok, c_reasons, c_table = judge_caps(between, net_c, second_total, second_nets, named)
    fields.update({
        "ports": ordered, "resistors": res, "capacitors": caps, "total_cap_f": total_c,
        "total_cap_between_nets_f": between, "cap_within_one_net_f": inside,
        "total_res_ohm": total_r, "devices": sum(1 for l in body if l[0].upper() == "X"),
        "nets": len(set(net_of.values())), "net_cap_f": net_c,
        "second_estimate": "Magic C-only of the same GDS (flattened, ext2spice hierarchy off, "
                           "cthresh 0) with the kit's defaultsidewall coefficients halved",
        "second_estimate_total_cap_f": second_total,
        "cap_check": {"pass": c_ok, "reasons": c_reasons, "nets": c_table,
                      "total_ratio_allowed": TOTAL_C_RATIO, "net_ratio_allowed": NET_C_RATIO,
                      "net_floor_f": NET_C_FLOOR_F}})
    conn = rc_extract.connectivity(rc_extract.topology(cell, named, body, net_of),
                                   schematic_with_pins(schematic, cell, info["label_nets"]),
                                   cell, setup, Path(run_dir) / "connectivity")
    fields["connectivity"] = conn
    fields["netgen"] = conn["tool"]
    if not conn["pass"]:
        return None, fields, ("RC netlist FAIL: connectivity differs from the schematic: "
                              + "; ".join(conn["reasons"]))
    if not c_ok:
        return None, fields, "RC netlist FAIL: capacitance: " + "; ".join(c_reasons)
    text = "\n".join(
        [f"* {cell}: RC-extracted netlist (kpex {rc['engine']} {rc['mode']}, "
         "signoff/rc_kpex.py); ports in the schematic's order, mapped by name;",
         f"* resistors below {info['small_resistors_merged']['min_ohm']:g} ohm merged (their "
         f"nodes joined): {info['small_resistors_merged']['count']}, "
         f"{info['small_resistors_merged']['total_ohm']:.4g} ohm in all;",
         "* taps dropped (substrate / well ties, their nodes joined): "
         + (", ".join(f"{t['instance']} {t['model']}" for t in info["taps_dropped"])
            or "none"),
         f".subckt {cell} {' '.join(ordered)}"] + body + [f".ends {cell}", ""])
    summary = (f"RC netlist: {res} R, {caps} C, C between nets {between * 1e15:.3f} fF (second "
               f"estimate {second_total * 1e15:.3f} fF); {fields['devices']} devices equal the "
               f"LVS extraction's; {len(info['taps_dropped'])} taps dropped; connectivity "
               f"matches the schematic ({conn['netgen_final']})")
    return text, fields, summary


def check(kit_name, cell, layout_dir, out_dir, run_dir=None, reference=None,
          venv=None):
    """Run kpex and the checks; return the result dict (written as <cell>-rc.json)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}-rc.spice"
    if netlist.exists():
        netlist.unlink()                # a failed run leaves no netlist for make to reuse
    result = {"kit": kit_name, "cell": cell, "check": "rc", "tool": None, "pass": False,
              "resistors": None, "capacitors": None, "total_cap_f": None,
              "second_estimate_total_cap_f": None, "connectivity": None, "summary": "",
              "command": command(), "commit": commit(), "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        result.update(stamp(kit))
        rc = rc_deck(kit)
        setup = Path(pdk_root()) / kit["pdk_dir"] / rc["netgen_setup"]
        if not setup.is_file():
            raise SignoffError(f"netgen setup file not found: {setup}")
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-rc"
        result["run_dir"] = str(run_dir)
        schematic = rc_extract.schematic_text(kit, cell, reference)
        tools = run_tools(kit, rc, cell, layout_dir, run_dir, schematic, venv)
        result.update(tools["record"])
        result["tool"] = ", ".join(tools["tools"])
        try:
            text, fields, summary = judge_netlist(kit, rc, cell, schematic, tools, setup,
                                                  run_dir)
        except RCError as err:
            result["summary"] = f"RC netlist FAIL: {err}"
        else:
            netgen = fields.pop("netgen")
            result.update(fields)
            result["tool"] += f", {netgen}"
            result["summary"] = summary
            if text is not None:
                netlist.write_text(text)
                result["netlist"] = str(netlist)
                result["pass"] = True
                left = sum(i["count"] for i in result["kpex"]["left_out"])
                result["summary"] += (f"; kpex left {left} shapes out of the resistance "
                                      "network")
    except (KitError, VersionError, ToolError, SignoffError, OSError, RCError,
            kpex_env.EnvError) as err:
        result["summary"] = f"RC extraction could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, "rc", result)
    return result
