"""Light-shield gate: the storage node under the shield, the shield one net tied to vss, and the
photodiode open to light.

Extraction cannot see a shield, so this check reads the GDS and traces it in KLayout through the
kit's connectivity in signoff/gds_layers.py: sky130A's diffusion, poly, contacts, li, met1 to
met5 and their vias, the MIM's top plate capm joined to met4 only through the via3 cuts over it;
ihp-sg13g2's following its KLayout LVS deck, diffusion and GatPoly through Cont, Metal1 to
TopMetal2 and their vias, the MIM's top plate joined to TopMetal1 only through the Vmim and
TopVia1 cuts over it. The shield is the layer that is also the top-plate connection of the MIM
capacitor on sn (sky130A met4 over the met3 bottom plate; ihp-sg13g2 TopMetal1 over the Metal5
bottom plate). Three terms, all must hold:

1. storage node: every shape of the net labelled `sn`, grown by the kit file's
   layout.shield.margin_um, lies inside the shield (the kit file's layout.shield layer); the
   net stays below the shield's level.
2. shield net: all shield shapes form one net, and that net carries the label of the kit file's
   layout.shield.tie_net (vss) and no other label.
3. photodiode: of the diffusion of the net layout.photodiode.net (pd) inside the diode marker
   (less the layers the kit's table takes out of it), at most the fraction
   layout.photodiode.max_covered_fraction lies under any opaque layer of the kit's table
   (sky130A li and every metal, ihp-sg13g2 every metal).

    python3 -m signoff.shield <kit> <cell> --layout build/<kit>/layout --out build/<kit>/signoff

Writes <out>/<cell>-shield.json. Exit 0: all three hold. Exit 1: one does not. Exit 2: the check
could not run (klayout not importable, a missing or unreadable GDS, a label missing or on no
shape or on unconnected nets, no photodiode, a kit file section missing, a layer table or the
kit's layer file wrong, the kit's version unreadable): also a fail.
"""
import argparse
import json
import sys
from pathlib import Path

from flow import provenance
from kits.load import KitError, load_kit
from signoff.gds_layers import LayerError, kit_layers

NET = "sn"
# The derived layers' operations (signoff/gds_layers.py): less, and, or.
OPS = {"-": lambda a, b: a - b, "&": lambda a, b: a & b, "+": lambda a, b: a + b}


class ShieldError(Exception):
    """The check could not run to a verdict: that is a fail."""


def _db():
    try:
        import klayout.db as db
    except ImportError as err:
        raise ShieldError("klayout.db is not importable: run under $PYTHON_EXE") from err
    return db


def read_top(gds, cell):
    """Read the GDS and return (layout, `cell` flattened in memory)."""
    db = _db()
    gds = Path(gds)
    if not gds.is_file():
        raise ShieldError(f"GDS not found: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ShieldError(f"GDS unreadable: {gds}: {err}") from err
    top = layout.cell(cell)
    if top is None:
        raise ShieldError(f"cell '{cell}' not in {gds}")
    top.flatten(-1, True)
    return layout, top


def _layer(layout, top, lnum_dt, kind):
    """All shapes of one GDS layer/datatype under top, as a kind (db.Region or db.Texts)."""
    idx = layout.find_layer(*lnum_dt)
    return kind() if idx is None else kind(top.begin_shapes_rec(idx))


def _region(layout, top, lnum_dt):
    return _layer(layout, top, lnum_dt, _db().Region)


def _texts(layout, top, lnum_dt):
    return _layer(layout, top, lnum_dt, _db().Texts)


def _um(box, dbu):
    return [round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)]


# --- tracing ------------------------------------------------------------------------------

class Traced:
    """The GDS traced once: every net of the top cell, its shapes and its labels."""

    def __init__(self, layout, top, layers):
        db = _db()
        # The regions read the layout lazily: it must live as long as they do.
        self.layout, self.top = layout, top
        self.layers, self.dbu, self.cell = layers, layout.dbu, top.name
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        regions = {key: _region(layout, top, ld) for key, ld in layers["drawing"].items()}
        for key, (base, op, other) in layers["derived"].items():
            if op not in OPS:
                raise ShieldError(f"derived layer {key}: unknown operation {op!r}")
            regions[key] = OPS[op](regions[base], regions[other])
        for key, reg in regions.items():
            self.l2n.register(reg, key)
        for key in layers["conductors"]:
            self.l2n.connect(regions[key])
        for cut, joined in layers["cuts"].items():
            self.l2n.connect(regions[cut])
            for key in joined:
                self.l2n.connect(regions[cut], regions[key])
        self.label_count = {}           # label (lower case) -> how many texts carry it
        for i, (ld, key) in enumerate(sorted(layers["texts"].items())):
            texts = _texts(layout, top, ld)
            for text in texts.each():
                name = text.string.strip().lower()
                if name:
                    self.label_count[name] = self.label_count.get(name, 0) + 1
            if texts.count():
                self.l2n.register(texts, f"text{i}")
                self.l2n.connect(regions[key], texts)
        self.regions = regions
        self.marker = _region(layout, top, layers["diode_marker"]).merged()
        self.cell_box_um = _um(top.bbox(), layout.dbu)
        self.l2n.extract_netlist()
        circuit = next(self.l2n.netlist().each_circuit_top_down(), None)
        self.nets = list(circuit.each_net()) if circuit else []

    @staticmethod
    def labels(net):
        """The labels on a net (KLayout names a net by its labels, joined with commas)."""
        return sorted({part.strip().lower() for part in net.name.split(",") if part.strip()})

    def net_named(self, name):
        """The one net that carries the label `name`; ShieldError if none or several."""
        count = self.label_count.get(name.lower(), 0)
        if count == 0:
            raise ShieldError(f"no '{name}' label on any traced text layer of {self.cell}")
        nets = [n for n in self.nets if name.lower() in self.labels(n)]
        if not nets:
            raise ShieldError(f"'{name}' label found {count} time(s) but on no traced shape")
        if len(nets) > 1:
            raise ShieldError(f"'{name}' labels sit on {len(nets)} unconnected nets")
        return nets[0]

    def shapes(self, net, keys):
        """{key: Region} of the net's shapes on the named traced layers (empty ones left out)."""
        out = {}
        for key in keys:
            reg = self.l2n.shapes_of_net(net, self.regions[key], True)
            if not reg.is_empty():
                out[key] = reg
        return out

    def traced_keys(self):
        return list(self.layers["conductors"]) + list(self.layers["cuts"])


# --- the three terms --------------------------------------------------------------------

def storage_node_term(traced, shield, margin):
    """Every sn shape grown by margin (um) inside the shield; sn stays below the shield layer."""
    shapes = traced.shapes(traced.net_named(NET), traced.traced_keys())
    count = sum(reg.count() for reg in shapes.values())
    if count == 0:
        raise ShieldError(f"net '{NET}' has no shapes")
    grow = int(round(margin / traced.dbu))
    uncovered, by_layer = [], {}
    for key, reg in shapes.items():
        out = ((reg.sized(grow) if grow else reg) - shield).merged()
        if not out.is_empty():
            by_layer[key] = out.count()
        for poly in out.each():
            uncovered.append({"layer": key, "box": _um(poly.bbox(), traced.dbu)})
    net_box = None
    for reg in shapes.values():
        net_box = reg.bbox() if net_box is None else net_box + reg.bbox()
    shield_key = traced.layers["shield_conductor"]
    above = sorted(k for k in shapes if k in _at_or_above(traced.layers, shield_key))
    ok = not uncovered and not above
    words = (f"all under the shield with {margin:g} um overhang" if not uncovered else
             f"{len(uncovered)} area(s) not under the shield with {margin:g} um overhang "
             f"on {', '.join(sorted(by_layer))}")
    if above:
        words += f"; it reaches {', '.join(above)}, the shield's level and above"
    return {"pass": ok, "shapes": count, "layers": sorted(shapes), "uncovered": uncovered,
            "reaches_shield_level": above, "net_bbox_um": _um(net_box, traced.dbu),
            "summary": f"net '{NET}': {count} shapes on {', '.join(sorted(shapes))}, {words}"}


def _at_or_above(layers, key):
    """The traced layers from `key` up the stack (conductors listed bottom up; their cuts)."""
    order = list(layers["conductors"])
    upper = set(order[order.index(key):])
    cuts = {cut for cut, joined in layers["cuts"].items() if set(joined) <= upper}
    return upper | cuts


def shield_net_term(traced, tie):
    """All shield shapes form one net, which carries the tie label and no other."""
    if traced.label_count.get(tie.lower(), 0) == 0:
        raise ShieldError(f"no '{tie}' label in {traced.cell}: the shield's tie cannot be traced")
    key = traced.layers["shield_conductor"]
    shield = traced.regions[key].merged()
    nets = []
    for net in traced.nets:
        reg = traced.l2n.shapes_of_net(net, traced.regions[key], True)
        if not reg.is_empty():
            nets.append({"labels": traced.labels(net), "shapes": reg.merged().count()})
    nets.sort(key=lambda n: (n["labels"] != [tie.lower()], n["labels"]))
    report = {"layer": key, "shapes": shield.count(), "nets": nets, "tie": tie}
    if not nets:
        return {**report, "pass": False, "summary": f"shield: no shapes on {key}"}
    tied = [n for n in nets if tie.lower() in n["labels"]]
    others = sorted({lab for n in nets for lab in n["labels"] if lab != tie.lower()})
    if len(nets) == 1 and tied and not others:
        return {**report, "pass": True, "summary": f"shield: 1 net, tied to {tie}"}
    why = []
    if len(nets) > 1:
        why.append(f"not one net: {len(tied)} tied to {tie}, {len(nets) - len(tied)} not tied "
                   f"to {tie}")
    elif not tied:
        why.append(f"not tied to {tie}")
    if others:
        why.append(f"carries {', '.join(others)}")
    return {**report, "pass": False,
            "summary": f"shield: {_count(len(nets), 'net')} in {_count(shield.count(), 'shape')}, "
                       + "; ".join(why)}


def _count(n, word):
    return f"{n} {word}" + ("" if n == 1 else "s")


def photodiode_term(traced, net, bound):
    """The fraction of the photodiode's area under an opaque layer, against the bound."""
    layers, dbu = traced.layers, traced.dbu
    pd_net = traced.net_named(net)
    diffusion = traced.shapes(pd_net, ["sd"]).get("sd", _db().Region())
    diode = (diffusion & traced.marker).merged()
    for key in layers["diode_not"]:
        diode = (diode - traced.regions[key]).merged()
    if diode.is_empty():
        less = f" (less {', '.join(layers['diode_not'])})" if layers["diode_not"] else ""
        raise ShieldError(f"no photodiode: no diffusion of net '{net}' inside the diode marker "
                          f"{layers['diode_marker'][0]}/{layers['diode_marker'][1]}{less}")
    opaque = traced.regions[layers["opaque"][0]].dup()
    for key in layers["opaque"][1:]:
        opaque += traced.regions[key]
    covered = (diode & opaque.merged()).merged()
    area = diode.area() * dbu * dbu
    covered_area = covered.area() * dbu * dbu
    fraction = covered_area / area
    by_layer = {}
    for key in layers["opaque"]:
        part = (diode & traced.regions[key]).merged().area() * dbu * dbu
        if part > 0:
            by_layer[key] = round(part, 6)
    ok = fraction <= bound
    on = f" on {', '.join(sorted(by_layer))}" if by_layer else ""
    summary = (f"photodiode: {100 * fraction:.3g} % of its {area:g} um^2 under "
               f"{layers['opaque_words']} "
               f"({covered_area:.4g} um^2{on}), {'within' if ok else 'above'} the bound "
               f"{100 * bound:g} %")
    return {"pass": ok, "net": net, "area_um2": round(area, 6),
            "covered_um2": round(covered_area, 6), "covered_fraction": round(fraction, 6),
            "max_covered_fraction": bound, "covered_by_layer_um2": by_layer,
            "covered_boxes": [{"box": _um(p.bbox(), dbu)} for p in covered.each()],
            "summary": summary}


# --- the kit file -------------------------------------------------------------------------

def shield_spec(kit_name, kit=None):
    """What the kit file asks: {layers, margin, tie, pd_net, pd_bound}.

    layout.shield must name the same GDS layer as signoff/gds_layers.py and give margin_um
    (>= 0) and tie_net; layout.photodiode gives net and max_covered_fraction (0 to 1)."""
    try:
        layers = kit_layers(kit_name)
        kit = load_kit(kit_name) if kit is None else kit
    except (LayerError, KitError) as err:
        raise ShieldError(str(err)) from err
    lay = kit.get("layout") or {}
    spec = lay.get("shield")
    if not isinstance(spec, dict) or list(spec.get("gds") or []) != list(layers["shield"]):
        raise ShieldError(f"kit file's layout.shield {spec!r} does not name the shield layer "
                          f"{list(layers['shield'])} of signoff/gds_layers.py")
    margin = spec.get("margin_um")
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or margin < 0:
        raise ShieldError(f"kit file's layout.shield.margin_um {margin!r} is not a length >= 0")
    tie = spec.get("tie_net")
    if not isinstance(tie, str) or not tie.strip():
        raise ShieldError(f"kit file's layout.shield.tie_net {tie!r} is not a net name")
    pd = lay.get("photodiode")
    if not isinstance(pd, dict) or not isinstance(pd.get("net"), str) or not pd["net"].strip():
        raise ShieldError(f"kit file's layout.photodiode {pd!r} names no net")
    bound = pd.get("max_covered_fraction")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not 0 <= bound < 1:
        raise ShieldError(f"kit file's layout.photodiode.max_covered_fraction {bound!r} "
                          "is not a fraction from 0 to below 1")
    return {"layers": layers, "margin": float(margin), "tie": tie.strip(),
            "pd_net": pd["net"].strip(), "pd_bound": float(bound)}


def trace_gds(kit_name, cell, gds, spec=None):
    """(spec, Traced) of the cell in the GDS."""
    spec = shield_spec(kit_name) if spec is None else spec
    layout, top = read_top(gds, cell)
    return spec, Traced(layout, top, spec["layers"])


def photodiode_figures(kit_name, cell, gds):
    """The photodiode term alone and the cell's bounding box (for the fill factor)."""
    spec, traced = trace_gds(kit_name, cell, gds)
    term = photodiode_term(traced, spec["pd_net"], spec["pd_bound"])
    return term, traced.cell_box_um


def check(kit, cell, gds, margin_um=None):
    """Run the three terms; return the report dict (raises ShieldError if it cannot run).

    margin_um overrides the kit file's layout.shield.margin_um."""
    spec, traced = trace_gds(kit, cell, gds)
    margin = spec["margin"] if margin_um is None else margin_um
    # An empty shield layer is a verdict, not a fault of the input: every sn shape is uncovered.
    shield = traced.regions[spec["layers"]["shield_conductor"]].merged()
    sn = storage_node_term(traced, shield, margin)
    tie = shield_net_term(traced, spec["tie"])
    pd = photodiode_term(traced, spec["pd_net"], spec["pd_bound"])
    ok = sn["pass"] and tie["pass"] and pd["pass"]
    return {"kit": kit, "cell": cell, "check": "shield", "pass": ok, "net": NET,
            "shapes": sn["shapes"], "margin_um": margin, "labels": traced.label_count[NET],
            "layers": sn["layers"], "uncovered": sn["uncovered"],
            "reaches_shield_level": sn["reaches_shield_level"], "net_bbox_um": sn["net_bbox_um"],
            "shield_layer": list(spec["layers"]["shield"]),
            "layer_numbers": spec["layers"]["source"],
            "shield_net": tie, "photodiode": pd, "gds": str(gds),
            "summary": "; ".join((sn["summary"], tie["summary"], pd["summary"]))}


def _stamp(kit_name):
    """(provenance stamp, error or None): a kit or version that cannot be read is an error."""
    try:
        return provenance.stamp(load_kit(kit_name)), None
    except (KitError, provenance.VersionError) as err:
        return ({"command": provenance.command(), "commit": provenance.commit(),
                 "kit_version": None}, f"kit version: {err}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m signoff.shield",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("cell")
    ap.add_argument("--layout", required=True, help="folder holding <cell>.gds")
    ap.add_argument("--out", required=True, help="folder for <cell>-shield.json")
    args = ap.parse_args(argv)
    gds = Path(args.layout) / f"{args.cell}.gds"
    stamp, stamp_error = _stamp(args.kit)
    try:
        report = check(args.kit, args.cell, gds)
        if stamp_error:
            raise ShieldError(stamp_error)
    except ShieldError as err:
        report = {"kit": args.kit, "cell": args.cell, "check": "shield", "pass": False, "net": NET,
                  "shapes": 0, "uncovered": [], "gds": str(gds),
                  "summary": f"shield check could not run: {err}", "error": str(err)}
    report.update(stamp)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{args.cell}-shield.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    print(f"shield {args.kit} {args.cell}: {'PASS' if report['pass'] else 'FAIL'}: "
          f"{report['summary']} ({path})")
    if "error" in report:
        return 2
    return 0 if report["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
