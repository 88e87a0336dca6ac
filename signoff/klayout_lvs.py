"""LVS gate with the kit's KLayout LVS deck (ihp-sg13g2): `python3 -m signoff.lvs <kit> <cell> ...`
dispatches here when the kit file's `lvs.tool` is klayout; the report has the keys of the
Magic/netgen gate (signoff/lvs.py), so the verdict and the fault harness read it the same way.

1. Reference. The rendered netlist (cells/render.py: X lines calling the kit's subcircuits) is
   written with the element letter the deck's SPICE reader expects for each model (the deck's
   own PREFIX_MAP, kit file lvs.prefix_map: M for sg13_hv_nmos / sg13_hv_pmos, C for cap_cmim,
   D for dantenna); XSF becomes MSF, nodes and sizes unchanged (w=1u l=0.45u: the reader takes
   metres). Tap devices: the deck extracts the kit's ptap1 / ntap1 PCells (a p+ tap under a
   Substrate marker holding the text 'sub!', an n+ tap in an n-well holding the text 'well') as
   two-terminal devices between the tie net and the substrate or the n-well, and then puts the
   NMOS bulks and photodiode anodes (ptap1) or the PMOS bulks (ntap1) on that body net, not on
   the tie net. The schematic has no taps, so for each such tap found in the GDS (the deck's
   recognition rule, its A and P from the tap's p+/n+ area) a line `R<n> <tie> <body> ptap1
   A=.. P=..` is added and the body terminals that sit on the tie net move to the body net (kit
   file lvs.taps: the tie net of each tap model). Plain taps (no marker text) are connections,
   not devices, and add nothing. One body net per tap model: two n-wells each tied by ntap1
   would need one net each and fail here.
2. Run. `$PYTHON_EXE <kit>/libs.tech/klayout/tech/lvs/run_lvs.py --layout --netlist --topcell
   --run_dir --run_mode=deep` in a folder emptied for this run (the deck opens its log in append
   mode: a reused folder would show an old verdict). run_lvs.py exits 0 on a mismatch; the
   verdict is read from this run's layout log: exactly one of "Congratulations! Netlists match."
   or "ERROR : Netlists don't match" (the kit's own regression looks for the first), and its
   summary's Status line must agree. No verdict line (its UNKNOWN) means the check could not run.
3. Cross-reference. The report database (.lvsdb) is read with klayout.db: every net, device and
   pin pair that is not a match is named; the deck's messages are kept. A device that KLayout
   left unpaired because its size differs is paired here with the one reference device of the
   same class whose terminals sit on the corresponding nets, and reported as a property error
   (device, parameter, both values). Each device's extracted sizes (MOS W, L; MIM w, l, A, P;
   diode A, P) are reported beside the reference's.
4. Sizes. The deck compares MOS W and L with no tolerance of its own (W one drawing-grid step
   off, 5 nm, fails; tests/test_signoff_lvs_klayout_run.py); its diode class allows 1 % on A
   and P. So on this kit the fault "W or L just past the setup's tolerance" is the smallest
   change the drawing grid allows: one grid step (kit file lvs.grid, the PCells' techParams
   grid, 0.005 um).
5. Port order. KLayout pairs top-level pins by their nets and writes the extracted .SUBCKT pins
   in an order of its own (neither the labels' order nor alphabetical), so a swap of two ports
   on the reference's .subckt line passes the deck. The layout's port order is read from the
   GDS: each port label (a text in the top cell on a label layer the deck connects) carries GDS
   property lvs.port_index_property = its 1-based place on the .subckt line. A label without
   it names a net only (e.g. sn for the shield check); it must name the net the reference gives
   that name. The order of the indexed labels is compared with the reference's .subckt line.
Exit 0: pass. Exit 1: LVS mismatch. Exit 2: the check could not run or a file was missing, cut
or garbled.
"""
import json
import os
import re
from pathlib import Path

from flow.tools import run
from kits.load import pdk_root
from signoff.magic_run import SignoffError, stage
from signoff.netgen_json import error_reasons, port_order_reason, property_reasons
from signoff.spice_read import parse_subckts

DECK_TIMEOUT_S = 300
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
STATUS_LINE = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")
VERSION_LINE = re.compile(r"Your Klayout version is: (KLayout \S+)")
MESSAGE = re.compile(r"M\(([EWI]) B\('((?:[^'\\]|\\.)*)'\)\)")
# Body terminals of the kit's devices (node index on the rendered line) that the deck puts on
# the tapped region: the p-substrate (NMOS bulk, photodiode anode) or the n-well (PMOS bulk).
BODY_TERMINALS = {"substrate": {"nmos": 3, "photodiode": 0}, "nwell": {"pmos": 3}}
TAP_BODY = {"ptap1": "substrate", "ntap1": "nwell"}
BODY_NET = {"substrate": "tap_substrate", "nwell": "tap_nwell"}
REL = 1e-9          # values closer than this are equal (float noise of the reader's unit scaling)


def _kit_file(kit, rel, what):
    path = Path(pdk_root()) / kit["pdk_dir"] / rel
    if not path.is_file():
        raise SignoffError(f"{what} not found: {path}")
    return path


def deck_settings(kit):
    """The kit file's lvs section, its files checked: {"script", "prefix_map", "label_layers",
    "grid_um", "port_property", "taps"}."""
    entry = kit.get("lvs")
    if not isinstance(entry, dict) or entry.get("tool") != "klayout":
        raise SignoffError(f"kit file of '{kit.get('kit')}' has no KLayout LVS entry (lvs.tool)")
    for key in ("script", "prefix_map", "layers", "connections", "grid", "port_index_property",
                "taps"):
        if key not in entry:
            raise SignoffError(f"kit file: lvs.{key} missing")
    prop = entry["port_index_property"]
    if not isinstance(prop, int) or isinstance(prop, bool) or prop < 0:
        raise SignoffError(f"kit file: lvs.port_index_property must be a GDS attribute number, "
                           f"not {prop!r}")
    taps = entry["taps"]
    if not isinstance(taps, dict) or not all(
            m in TAP_BODY and isinstance(v, dict) and isinstance(v.get("tie"), str)
            for m, v in taps.items()):
        raise SignoffError(f"kit file: bad lvs.taps {taps!r} (models {', '.join(TAP_BODY)}, "
                           "each {tie: <net>})")
    grid = entry["grid"]
    if not isinstance(grid, dict) or not grid.get("file") or not grid.get("key"):
        raise SignoffError(f"kit file: bad lvs.grid {grid!r}")
    return {
        "script": _kit_file(kit, entry["script"], "LVS script"),
        "prefix_map": prefix_map(_kit_file(kit, entry["prefix_map"], "deck's PREFIX_MAP file")),
        "label_layers": label_layers(_kit_file(kit, entry["layers"], "deck's layer file"),
                                     _kit_file(kit, entry["connections"],
                                               "deck's connection file")),
        "grid_um": grid_um(_kit_file(kit, grid["file"], "kit's tech parameters"), grid["key"]),
        "port_property": prop,
        "taps": {m: v["tie"] for m, v in taps.items()},
    }


def prefix_map(path):
    """{model: element letter} from the deck's PREFIX_MAP ('sg13_hv_nmos' => 'M', ...)."""
    text = Path(path).read_text()
    block = re.search(r"PREFIX_MAP\s*=\s*\{(.*?)\}", text, re.DOTALL)
    pairs = re.findall(r"'([^']+)'\s*=>\s*'([A-Z])'", block.group(1)) if block else []
    if not pairs:
        raise SignoffError(f"{path}: no PREFIX_MAP entries")
    return dict(pairs)


def label_layers(layers_path, connections_path):
    """[(layer, datatype)] of the text layers the deck connects to a conductor: each
    `<name>_text = labels(L, D)` of the layer file that a `connect(<x>, <name>_text)` joins."""
    defined = {name: (int(l), int(d)) for name, l, d in re.findall(
        r"^\s*(\w+_text)\s*=\s*labels\((\d+),\s*(\d+)\)", Path(layers_path).read_text(),
        re.MULTILINE)}
    joined = re.findall(r"^\s*connect\(\s*\w+\s*,\s*(\w+_text)\s*\)",
                        Path(connections_path).read_text(), re.MULTILINE)
    layers = sorted({defined[n] for n in joined if n in defined})
    if not layers or any(n not in defined for n in joined):
        raise SignoffError(f"cannot read the deck's label layers from {layers_path} and "
                           f"{connections_path}")
    return layers


def grid_um(path, key):
    """The drawing grid in um: key 'a/b' in the kit's JSON tech parameters."""
    try:
        value = json.loads(Path(path).read_text())
        for step in key.split("/"):
            value = value[step]
        value = float(value)
    except (ValueError, KeyError, TypeError) as err:
        raise SignoffError(f"{path}: no drawing grid at '{key}': {err}") from err
    if not 0 < value < 1:
        raise SignoffError(f"{path}: drawing grid {value} um is not plausible")
    return value


# --- the layout's taps and ports, read from the GDS ------------------------------------------

def _read_layout(gds, cell):
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise SignoffError(f"{gds}: KLayout cannot read it: {err}") from err
    top = layout.cell(cell)
    if top is None:
        raise SignoffError(f"{gds}: no cell '{cell}'")
    return db, layout, top


def layout_taps(gds, cell):
    """The tap devices the deck will extract from the GDS, by its own recognition rule
    (rule_decks/general_derivations.lvs, tap_derivations.lvs): ptap1 = p+ Activ (Activ and pSD)
    inside a Substrate (40/0) shape outside NWell that holds a TEXT (63/0) 'sub!'; ntap1 = n+
    Activ (Activ not pSD) inside an NWell (31/0) that holds a TEXT 'well'. Returns
    [{"model", "a_um2", "p_um"}], one per separate tap area."""
    db, layout, top = _read_layout(gds, cell)

    def region(l, d):
        return db.Region(top.begin_shapes_rec(layout.layer(l, d)))

    def texts(string):
        """TEXT (63/0) texts that read `string`, any case (the deck's glob is case-blind)."""
        out = db.Texts()
        for text in db.Texts(top.begin_shapes_rec(layout.layer(63, 0))).each():
            if text.string.strip().lower() == string:
                out.insert(text)
        return out

    activ, psd, nwell = region(1, 0), region(14, 0), region(31, 0)
    nsd_block = region(7, 21)
    sub_mk = region(40, 0).not_(nwell).interacting(texts("sub!"))
    well_mk = nwell.interacting(texts("well"))
    found = {"ptap1": (activ & psd & sub_mk), "ntap1": (activ - (psd + nsd_block)) & well_mk}
    dbu = layout.dbu
    taps = []
    for model, tie in found.items():
        for poly in tie.merged().each():
            taps.append({"model": model, "a_um2": round(poly.area() * dbu * dbu, 6),
                         "p_um": round(poly.perimeter() * dbu, 6)})
    return taps


def layout_ports(gds, cell, layers, prop):
    """The top cell's labels on the deck's label layers, grouped by name (lower case):
    {"ports": [names by index], "names": [labels without index], "problems": [...]}."""
    db, layout, top = _read_layout(gds, cell)
    groups = {}
    for ld in layers:
        index = layout.find_layer(*ld)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text_string.strip().lower()
            value = shape.property(prop)
            groups.setdefault(name, []).append(None if value is None else str(value).strip())
    problems, indexed, plain = [], {}, []
    for name, values in sorted(groups.items()):
        given = sorted(set(v for v in values if v is not None))
        if not given:
            plain.append(name)
            continue
        if len(given) > 1 or None in values:
            problems.append(f"labels of '{name}' carry different port indices "
                            f"{sorted(set(v or '(none)' for v in values))}")
            continue
        if not re.fullmatch(r"[1-9]\d*", given[0]):
            problems.append(f"label '{name}' carries port index '{given[0]}', not a whole "
                            "number from 1")
            continue
        indexed.setdefault(int(given[0]), []).append(name)
    for index, names in sorted(indexed.items()):
        if len(names) > 1:
            problems.append(f"port index {index} on labels {', '.join(names)}")
    places = sorted(indexed)
    if places and places != list(range(1, len(places) + 1)):
        problems.append(f"port indices {places} are not 1..{len(places)}")
    ports = [indexed[i][0] for i in places]
    if not ports and not problems:
        problems.append(f"no label in {cell} carries a port index (GDS property {prop})")
    return {"ports": ports, "names": plain, "problems": problems}


# --- reference ------------------------------------------------------------------------------

def _node_count(words):
    """Nodes of an element/instance line: the words between the name and the model (the last
    word without '=')."""
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise SignoffError(f"cannot read '{' '.join(words)}'")
    return len(positional) - 1, positional[-1]


def write_reference(text, cell, letters, devices, taps, tap_ties, where="reference"):
    """The rendered netlist's .subckt <cell> with element letters for the deck, plus the tap
    devices found in the layout. Returns (netlist text, {"renamed", "taps", "moved"}).

    letters: {model: letter} (the deck's PREFIX_MAP); devices: the kit file's devices
    {role: model}; taps: layout_taps(); tap_ties: {tap model: tie net} (kit file lvs.taps)."""
    subckts = parse_subckts(text, where)
    if cell not in subckts:
        raise SignoffError(f"{where}: no .subckt {cell} (found: {', '.join(subckts)})")
    if len(subckts) > 1:
        raise SignoffError(f"{where}: {len(subckts)} .subckt blocks; only a flat {cell} is read")
    sub = subckts[cell]
    if not sub["body"]:
        raise SignoffError(f"{where}: .subckt {cell} holds no device")
    role_of = {model: role for role, model in devices.items()}
    bodies = {}                                   # body kind -> (tie net, body net)
    for tap in taps:
        model = tap["model"]
        if model not in tap_ties:
            raise SignoffError(f"the layout holds a {model} tap but the kit file's lvs.taps "
                               f"names no tie net for {model}")
        bodies[TAP_BODY[model]] = (tap_ties[model], BODY_NET[TAP_BODY[model]])
    lines, renamed, moved = [], [], []
    for number, line in sub["body"]:
        words = line.split()
        if words[0][0].lower() != "x":
            raise SignoffError(f"{where}:{number}: '{words[0]}' is not a kit device call "
                               "(X line): the rendered cells hold only those")
        nodes, model = _node_count(words)
        if model not in letters:
            raise SignoffError(f"{where}:{number}: model '{model}' is not in the deck's "
                               "PREFIX_MAP (no element letter)")
        name = letters[model] + words[0][1:]
        role = role_of.get(model)
        for kind, (tie, body) in bodies.items():
            index = BODY_TERMINALS[kind].get(role)
            if index is not None and index < nodes and words[1 + index].lower() == tie.lower():
                words[1 + index] = body
                moved.append(f"{name} node {index + 1}: {tie} -> {body}")
        renamed.append(f"{words[0]} -> {name}")
        lines.append(" ".join([name] + words[1:]))
    added = []
    for i, tap in enumerate(taps, start=1):
        tie, body = bodies[TAP_BODY[tap["model"]]]
        added.append(f"R{tap['model']}_{i} {tie} {body} {tap['model']} "
                     f"A={tap['a_um2']:.6g}p P={tap['p_um']:.6g}u")
    head = [f"* Reference for the kit's KLayout LVS deck, written by signoff/klayout_lvs.py from "
            f"{Path(str(where)).name}:",
            "* element letters from the deck's PREFIX_MAP; nodes and sizes as rendered."]
    if added:
        head.append("* Added: the tap devices the deck extracts from the layout's ptap1/ntap1 "
                    "PCells (not in the schematic);")
        head.append("* the body terminals on each tap's tie net moved to the tapped region's "
                    "net, as the deck connects them.")
    out = head + [f".SUBCKT {cell} {' '.join(sub['ports'])}"] + lines + added + \
        [f".ENDS {cell}", ""]
    return "\n".join(out), {"renamed": renamed, "taps": added, "moved": moved}


# --- running the deck and judging its outputs ------------------------------------------------

def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise SignoffError("PYTHON_EXE is not set (the Python that runs the kit's run_lvs.py)")
    return exe


def run_deck(script, gds, reference, cell, run_dir):
    """Run the kit's run_lvs.py in run_dir (already emptied for this run); return the console
    text and the paths of its layout log, report database and extracted netlist."""
    console = run_dir / f"{cell}-run_lvs.txt"
    text = run([python_exe(), str(script), f"--layout={gds.name}", f"--netlist={reference.name}",
                f"--topcell={cell}", f"--run_dir={Path(run_dir).resolve()}", "--run_mode=deep"],
               cwd=run_dir, log=console, timeout=DECK_TIMEOUT_S)
    base = gds.name.split(".")[0]
    return text, {"log": run_dir / f"{base}.log", "lvsdb": run_dir / f"{base}.lvsdb",
                  "extracted": run_dir / f"{base}_extracted.cir", "console": console}


def deck_verdict(log_path, console_text):
    """(match, the verdict line) from this run's layout log; the console summary's Status must
    agree. No verdict line (the script's UNKNOWN), several, or a disagreeing Status: an error."""
    path = Path(log_path)
    if not path.is_file():
        raise SignoffError(f"the deck wrote no log: {path}")
    lines = path.read_text(errors="replace").splitlines()
    verdicts = [l for l in lines if MATCH_LINE in l or MISMATCH_LINE in l]
    if not verdicts:
        raise SignoffError(f"{path}: no verdict line ('{MATCH_LINE}' or '{MISMATCH_LINE}'): "
                           "the comparison did not finish (UNKNOWN)")
    if len(verdicts) > 1:
        raise SignoffError(f"{path}: {len(verdicts)} verdict lines: a log of more than one run")
    match = MATCH_LINE in verdicts[0]
    status = STATUS_LINE.findall(console_text or "")
    if status and status[-1] != ("PASS" if match else "FAIL"):
        raise SignoffError(f"run_lvs.py's summary says Status {status[-1]} but {path} says "
                           f"'{verdicts[0].split(' : ', 1)[-1].strip()}'")
    return match, (MATCH_LINE if match else MISMATCH_LINE)


def _status_names(db):
    x = db.NetlistCrossReference
    return {x.Match: "match", x.MatchWithWarning: "match with warning", x.Mismatch: "mismatch",
            x.NoMatch: "no match", x.Skipped: "skipped", x.None_: "none"}


def _close(a, b):
    return abs(a - b) <= REL * max(abs(a), abs(b), 1e-30)


def _sizes(device):
    """A device's compared parameters (the class's primary ones) and its w / l, lower-case
    names, values rounded to 6 digits (um, um^2)."""
    out = {}
    for pd in device.device_class().parameter_definitions():
        if pd.is_primary or pd.name.lower() in ("w", "l"):
            out[pd.name.lower()] = float(f"{device.parameter(pd.name):.6g}")
    return out


def _side(device):
    if device is None:
        return None
    return {"instance": device.expanded_name(), "class": device.device_class().name,
            "values": _sizes(device)}


def _net_names(net):
    """A net's names: KLayout joins the labels of a net with commas."""
    return [n for n in (net.expanded_name() if net else "").split(",") if n]


def _differing(lay, ref):
    """Parameter names (lower case) that both sides carry and that differ."""
    a, b = lay["values"], ref["values"]
    return sorted(p for p in a if p in b and not _close(a[p], b[p]))


def _terminal_nets(device, net_of):
    """[(terminal, reference-side net key)]: the device's connections as seen from the
    reference side (net_of maps a net to a reference net key); MOS source and drain are one
    kind, as the deck swaps them."""
    out = []
    for term in device.device_class().terminal_definitions():
        kind = "S/D" if term.name.upper() in ("S", "D") else term.name.upper()
        out.append((kind, net_of(device.net_for_terminal(term.id()))))
    return sorted(out, key=str)


def read_lvsdb(path, cell, layout_ports_info):
    """Judge the report database: net, device, pin and property errors of the top circuit,
    every device's sizes, and the deck's messages. layout_ports_info: layout_ports()."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"the deck wrote no report database: {path}")
    text = path.read_text(errors="replace")
    if not text.startswith("#%lvsdb-klayout"):
        raise SignoffError(f"{path}: not a KLayout LVS database")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as err:
        raise SignoffError(f"{path}: cut or garbled: {err}") from err
    # Every object taken from the database lives in _judge's frame and is gone before `lvs`:
    # dropped in the other order (one frame's locals) the process aborted in malloc.
    found = _judge(db, lvs, path, text, cell, layout_ports_info)
    del lvs
    return found


def _judge(db, lvs, path, text, cell, layout_ports_info):
    xref = lvs.xref()
    if xref is None:
        raise SignoffError(f"{path}: no cross-reference (the comparison did not run)")
    names = _status_names(db)
    pairs = list(xref.each_circuit_pair())
    top = [cp for cp in pairs
           if any(c is not None and c.name.lower() == cell.lower()
                  for c in (cp.first(), cp.second()))]
    if len(top) != 1:
        raise SignoffError(f"{path}: {len(top)} comparisons of cell '{cell}' (expected 1)")
    cp = top[0]
    found = {"net_errors": [], "device_errors": [], "property_errors": [], "pin_errors": [],
             "devices": [], "circuit_status": names[cp.status()],
             "messages": [{"severity": s, "text": t.replace("\\'", "'")}
                          for s, t in MESSAGE.findall(text)]}
    for other in pairs:
        if other is not cp and other.status() != db.NetlistCrossReference.Match:
            found["device_errors"].append({
                "why": "circuits not matched",
                "layout": other.first().name if other.first() else "(no circuit)",
                "reference": other.second().name if other.second() else "(no circuit)"})
    if cp.first() is None or cp.second() is None:
        found["device_errors"].append({"why": "top circuit unpaired",
                                       "layout": cp.first().name if cp.first() else None,
                                       "reference": cp.second().name if cp.second() else None})
        return found
    # The circuits are taken from the two netlists, not from the pair: each_net() on a pair's
    # circuit corrupted the heap (klayout 0.30.12 Python module; the process aborted later).
    lay_circuit = lvs.netlist().circuit_by_name(cp.first().name)
    ref_circuit = lvs.reference.circuit_by_name(cp.second().name)

    # nets
    ref_by_name = {n.name.lower(): n for n in ref_circuit.each_net() if n.name}
    lone_nets = {"layout": [], "reference": []}
    for np in xref.each_net_pair(cp):
        if np.status() == db.NetlistCrossReference.Match:
            continue
        lay, ref = _net_names(np.first()), _net_names(np.second())
        if not lay or not ref:
            lone_nets["layout" if lay else "reference"].append(lay or ref)
            continue
        found["net_errors"].append({"layout": lay, "reference": ref,
                                    "status": names[np.status()]})
    found["net_errors"] += _by_name(lone_nets, "unpaired, same name on both sides",
                                    "(no matching net)")

    def net_of(net):
        """Reference-side key of a layout net: its cross-reference partner, else the
        reference net of the same name."""
        if net is None:
            return None
        other = xref.other_net_for(net)
        if other is None:
            names_ = _net_names(net)
            other = ref_by_name.get(names_[0].lower()) if len(names_) == 1 else None
        return ("ref", other.expanded_name()) if other is not None else ("lay", net.expanded_name())

    def ref_key(net):
        return None if net is None else ("ref", net.expanded_name())

    # devices
    lone_lay, lone_ref = [], []
    for dp in xref.each_device_pair(cp):
        lay, ref = dp.first(), dp.second()
        status = names[dp.status()]
        entry = {"layout": _side(lay), "reference": _side(ref), "status": status}
        found["devices"].append(entry)
        if lay is None:
            lone_ref.append(ref)
        elif ref is None:
            lone_lay.append(lay)
        elif dp.status() != db.NetlistCrossReference.Match:
            _paired_error(found, entry)
    _pair_lone(found, lone_lay, lone_ref, net_of, ref_key)

    # pins: a reference pin needs a layout pin of the same name; a layout pin without a
    # reference pin is allowed only for a net-name label (no port index) whose net has that name
    # (a pin left alone on each side under one name sits on a net the deck left unpaired: that
    # net is a net error already)
    ports = set(layout_ports_info["ports"])
    pin_pairs = [(pp.first(), pp.second()) for pp in xref.each_pin_pair(cp)]
    alone = {"layout": {p.expanded_name().lower() for p, q in pin_pairs if q is None and p},
             "reference": {q.expanded_name().lower() for p, q in pin_pairs if p is None and q}}
    both = alone["layout"] & alone["reference"]
    for lay, ref in pin_pairs:
        lay_name = lay.expanded_name() if lay else None
        ref_name = ref.expanded_name() if ref else None
        why = None
        if (lay_name or ref_name).lower() in both and (lay is None or ref is None):
            continue
        if lay is None:
            why = "unpaired pin"
        elif ref is None:
            net = lay_circuit.net_for_pin(lay)
            partner = xref.other_net_for(net) if net is not None else None
            if lay_name.lower() in ports:
                why = "layout port without a reference pin"
            elif partner is None or partner.expanded_name().lower() != lay_name.lower():
                why = (f"net label names a net the reference calls "
                       f"{partner.expanded_name() if partner else '(no net)'}")
        elif lay_name.lower() != ref_name.lower():
            why = "pin names differ"
        if why:
            found["pin_errors"].append({"cell": cell, "layout": lay_name or "(no pin)",
                                        "reference": ref_name or "(no matching pin)", "why": why})
    return found


def _by_name(lone, why, none):
    """Net errors from nets the deck left unpaired: a layout and a reference net of one name
    form one entry; the rest stand alone."""
    out, used = [], set()
    ref_names = {tuple(n.lower() for n in names): names for names in lone["reference"]}
    for names in lone["layout"]:
        key = tuple(n.lower() for n in names)
        if key in ref_names and key not in used:
            used.add(key)
            out.append({"layout": names, "reference": ref_names[key], "status": why})
        else:
            out.append({"layout": names, "reference": [none], "status": "unpaired"})
    for key, names in ref_names.items():
        if key not in used:
            out.append({"layout": [none], "reference": names, "status": "unpaired"})
    return out


def _paired_error(found, entry):
    """A device pair the deck did not call a match: a property error when a compared size
    differs, else a connection error."""
    differ = _differing(entry["layout"], entry["reference"])
    if differ:
        found["property_errors"].append({
            "device": entry["reference"]["instance"], "properties": differ,
            "layout": entry["layout"], "reference": entry["reference"], "paired_by": "deck"})
    else:
        found["device_errors"].append({"why": f"device pair {entry['status']}",
                                       "layout": entry["layout"]["instance"],
                                       "reference": entry["reference"]["instance"]})


def _pair_lone(found, lone_lay, lone_ref, net_of, ref_key):
    """Pair devices the deck left alone: same class (any case) and every terminal on the
    corresponding net (MOS source and drain interchangeable). A pair whose sizes differ is a
    property error; everything left is an unmatched device."""
    lay_conn = {id(d): _terminal_nets(d, net_of) for d in lone_lay}
    ref_conn = {id(d): _terminal_nets(d, ref_key) for d in lone_ref}

    def candidates(d, others, conn_d, conn_o):
        return [o for o in others if o.device_class().name.lower() ==
                d.device_class().name.lower() and conn_o[id(o)] == conn_d[id(d)]]

    paired = set()
    for lay in lone_lay:
        cands = candidates(lay, lone_ref, lay_conn, ref_conn)
        if len(cands) == 1 and len(candidates(cands[0], lone_lay, ref_conn, lay_conn)) == 1:
            ref = cands[0]
            entry = {"layout": _side(lay), "reference": _side(ref)}
            differ = _differing(entry["layout"], entry["reference"])
            if differ:
                found["property_errors"].append({
                    "device": entry["reference"]["instance"], "properties": differ,
                    "layout": entry["layout"], "reference": entry["reference"],
                    "paired_by": "terminal nets"})
                paired.update((id(lay), id(ref)))
    for lay in lone_lay:
        if id(lay) not in paired:
            found["device_errors"].append({"why": "unmatched device",
                                           "layout": lay.expanded_name(),
                                           "class": lay.device_class().name,
                                           "reference": "(no matching device)"})
    for ref in lone_ref:
        if id(ref) not in paired:
            found["device_errors"].append({"why": "unmatched device",
                                           "layout": "(no matching device)",
                                           "class": ref.device_class().name,
                                           "reference": ref.expanded_name()})


def port_order(layout_info, reference_ports):
    """signoff/lvs.py's port order check on the GDS labels' order, with the labels' own
    problems (missing, repeated or garbled indices) failing it too."""
    from signoff.lvs import port_order as compare_order
    order = compare_order(layout_info["ports"], reference_ports)
    order["problems"] = list(layout_info["problems"])
    bare = [p for p in reference_ports if p.lower() in layout_info["names"]]
    if bare:
        order["problems"].append(f"the label{'s' if len(bare) > 1 else ''} {', '.join(bare)} "
                                 f"(port{'s' if len(bare) > 1 else ''} of the reference) "
                                 "carr" + ("y" if len(bare) > 1 else "ies") + " no port index")
    order["source"] = "GDS port labels' index property"
    if order["problems"]:
        order["pass"] = False
    return order


def compare(kit, kit_name, cell, layout_dir, reference, run_dir):
    """Write the reference, run the deck, judge its outputs; return the result fields (raises
    SignoffError or ToolError when the check can't run)."""
    deck = deck_settings(kit)
    reference = Path(reference)
    if not reference.is_file():
        raise SignoffError(f"reference netlist missing: {reference}")
    rendered = reference.read_text()
    ref_ports = parse_subckts(rendered, reference).get(cell, {}).get("ports")
    if ref_ports is None:
        raise SignoffError(f"{reference}: no .subckt {cell}")
    gds = stage(layout_dir, cell, run_dir)        # run_dir emptied: a fresh folder every run
    run_dir = Path(run_dir)
    taps = layout_taps(gds, cell)
    ports = layout_ports(gds, cell, deck["label_layers"], deck["port_property"])
    text, written = write_reference(rendered, cell, deck["prefix_map"], kit["devices"], taps,
                                    deck["taps"], reference)
    cdl = run_dir / f"{cell}-reference.cdl"
    cdl.write_text(text)
    console, paths = run_deck(deck["script"], gds, cdl, cell, run_dir)
    match, final = deck_verdict(paths["log"], console)
    found = read_lvsdb(paths["lvsdb"], cell, ports)
    version = VERSION_LINE.findall(console)
    return dict(found, **{
        "tool": f"{version[-1] if version else 'KLayout (version not printed)'}, the kit's "
                f"run_lvs.py (deep mode)",
        "setup": str(deck["script"]), "match": match, "deck_final": final,
        "port_order": port_order(ports, ref_ports), "net_labels": ports["names"],
        "reference_written": written, "layout_taps": taps,
        "drawing_grid_um": deck["grid_um"], "reference_cdl": str(cdl),
        "extracted": str(paths["extracted"]), "lvsdb": str(paths["lvsdb"]),
        "deck_log": str(paths["log"]),
    })


def reasons(result):
    """One line per failing item, as signoff/lvs.py words them."""
    out = []
    if not result["match"]:
        out.append(f"deck: {result['deck_final']}")
    out += property_reasons(result)
    out += error_reasons(result)
    order = result["port_order"]
    if not order["pass"]:
        line = port_order_reason(order)
        if order.get("problems"):
            line += "; port labels: " + "; ".join(order["problems"])
        out.append(line)
    if not out and result.get("circuit_status") != "match":
        out.append(f"deck: top circuit {result.get('circuit_status')}")
    if result["match"] is False and len(out) == 1:
        out += [f"deck message: {m['text']}" for m in result.get("messages", [])
                if m["severity"] == "E"]
    return out


def verdict(result):
    problems = reasons(result)
    if problems:
        return False, "LVS FAIL: " + "; ".join(problems)
    return True, (f"LVS pass: {result['deck_final']} no property, pin, net or device error; "
                  "port order equal")
