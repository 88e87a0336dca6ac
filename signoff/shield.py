"""Light-shield gate: every shape of the storage-node net must lie under the light shield.

Extraction cannot see a missing shield, so this check reads the GDS: it traces the net labelled
`sn` through the kit's connectivity (diffusion, poly, contacts, metals; signoff/gds_layers.py),
and fails unless (net shapes grown by the overhang margin - shield shapes) is empty. The margin
is the kit file's layout.shield.margin_um (0 when the kit file gives none).

    python3 -m signoff.shield <kit> <cell> --layout build/<kit>/layout --out build/<kit>/signoff

Writes <out>/<cell>-shield.json. Exit 0: every sn shape is under the shield. Exit 1: some part
lies outside. Exit 2: the check could not run (missing or unreadable GDS, no `sn` label, a label
on no shape, labels on unconnected nets, an empty net, no shield shapes): also a fail.
"""
import argparse
import json
import sys
from pathlib import Path

from flow import provenance
from kits.load import KitError, load_kit
from signoff.gds_layers import LayerError, kit_layers

NET = "sn"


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


def trace_net(layout, top, layers, name=NET):
    """Return ({conductor: Region of the net's shapes}, number of `name` labels found)."""
    db = _db()
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {key: _region(layout, top, ld) for key, ld in layers["drawing"].items()}
    for key, (base, minus) in layers["derived"].items():
        regions[key] = regions[base] - regions[minus]
    for key, reg in regions.items():
        l2n.register(reg, key)
    for key in layers["conductors"]:
        l2n.connect(regions[key])
    for cut, joined in layers["cuts"].items():
        l2n.connect(regions[cut])
        for key in joined:
            l2n.connect(regions[cut], regions[key])
    labels = 0
    for i, (ld, key) in enumerate(sorted(layers["texts"].items())):
        texts = _texts(layout, top, ld)
        wanted = db.Texts()
        for text in texts.each():
            if text.string.strip().lower() == name.lower():
                wanted.insert(text)
        labels += wanted.count()
        if wanted.count():
            l2n.register(wanted, f"text{i}")
            l2n.connect(regions[key], wanted)
    if labels == 0:
        raise ShieldError(f"no '{name}' label on any traced text layer of {top.name}")
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    nets = [n for n in circuit.each_net()
            if name in [part.strip().lower() for part in n.name.split(",")]] if circuit else []
    if not nets:
        raise ShieldError(f"'{name}' label found {labels} time(s) but on no traced shape")
    if len(nets) > 1:
        raise ShieldError(f"'{name}' labels sit on {len(nets)} unconnected nets")
    shapes = {}
    cut_and_conductor = list(layers["conductors"]) + list(layers["cuts"])
    for key in cut_and_conductor:
        reg = l2n.shapes_of_net(nets[0], regions[key], True)
        if not reg.is_empty():
            shapes[key] = reg
    return shapes, labels


def shield_spec(kit_name, kit=None):
    """(layer table, overhang margin in um). The kit file's `layout.shield` (when it has one)
    must name the same GDS layer as the table; its margin_um is the overhang asked for."""
    try:
        layers = kit_layers(kit_name)
        kit = load_kit(kit_name) if kit is None else kit
    except (LayerError, KitError) as err:
        raise ShieldError(str(err)) from err
    spec = (kit.get("layout") or {}).get("shield")
    if spec is None:
        return layers, 0.0
    if not isinstance(spec, dict) or list(spec.get("gds") or []) != list(layers["shield"]):
        raise ShieldError(f"kit file's layout.shield {spec!r} does not name the shield layer "
                          f"{list(layers['shield'])} of signoff/gds_layers.py")
    margin = spec.get("margin_um", 0.0)
    if not isinstance(margin, (int, float)) or margin < 0:
        raise ShieldError(f"kit file's layout.shield.margin_um {margin!r} is not a length >= 0")
    return layers, float(margin)


def check(kit, cell, gds, margin_um=None):
    """Run the check; return the report dict (raises ShieldError if it cannot run).

    Every sn shape grown by margin_um (default: the kit file's layout.shield.margin_um, else 0)
    must lie inside the shield."""
    layers, kit_margin = shield_spec(kit)
    margin = kit_margin if margin_um is None else margin_um
    layout, top = read_top(gds, cell)
    # An empty shield layer is a verdict, not a fault of the input: every sn shape is uncovered.
    shield = _region(layout, top, layers["shield"]).merged()
    shapes, labels = trace_net(layout, top, layers)
    count = sum(reg.count() for reg in shapes.values())
    if count == 0:
        raise ShieldError(f"net '{NET}' has no shapes")
    um = layout.dbu
    grow = int(round(margin / um))
    uncovered = []
    by_layer = {}
    for key, reg in shapes.items():
        out = ((reg.sized(grow) if grow else reg) - shield).merged()
        if not out.is_empty():
            by_layer[key] = out.count()
        for poly in out.each():
            box = poly.bbox()
            uncovered.append({"layer": key, "box": [round(v * um, 4) for v in
                                                    (box.left, box.bottom, box.right, box.top)]})
    net_box = None
    for reg in shapes.values():
        net_box = reg.bbox() if net_box is None else net_box + reg.bbox()
    ok = not uncovered
    summary = (f"net '{NET}': {count} shapes on {', '.join(sorted(shapes))}, "
               + (f"all under the shield with {margin:g} um overhang" if ok else
                  f"{len(uncovered)} area(s) not under the shield with {margin:g} um overhang "
                  f"on {', '.join(sorted(by_layer))}"))
    return {"kit": kit, "cell": cell, "check": "shield", "pass": ok, "net": NET, "shapes": count,
            "margin_um": margin,
            "labels": labels, "layers": sorted(shapes), "uncovered": uncovered,
            "net_bbox_um": [round(v * um, 4) for v in (net_box.left, net_box.bottom,
                                                       net_box.right, net_box.top)],
            "shield_layer": list(layers["shield"]), "gds": str(gds), "summary": summary}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m signoff.shield",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("cell")
    ap.add_argument("--layout", required=True, help="folder holding <cell>.gds")
    ap.add_argument("--out", required=True, help="folder for <cell>-shield.json")
    args = ap.parse_args(argv)
    gds = Path(args.layout) / f"{args.cell}.gds"
    try:
        report = check(args.kit, args.cell, gds)
    except ShieldError as err:
        report = {"kit": args.kit, "cell": args.cell, "check": "shield", "pass": False, "net": NET,
                  "shapes": 0, "uncovered": [], "gds": str(gds),
                  "summary": f"shield check could not run: {err}", "error": str(err)}
    report["command"] = provenance.command()
    report["commit"] = provenance.commit()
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
