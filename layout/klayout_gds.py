"""Write the KLayout-drawn pixel (layout/klayout_pixel.py) as GDS and its figures as JSON.

    python3 -m layout.build ihp-sg13g2 <outdir>    (layout/build.py dispatches here when the
                                                     kit file's layout.tool is klayout)

Writes <outdir>/pixel.gds (top cell `pixel`; each PCell variant a plain subcell named
pixel_<pcell>_<sizes>, written without KLayout's PCell context records, so the file holds no
other top cell, and without time stamps) and <outdir>/pixel-layout.json (cell size, photodiode
area, fill factor, the ports in .subckt order, the devices and their PCells). The GDS is read
back: a missing top cell, a second top cell, a port label missing or out of order is a
LayoutError.
"""
import json
import re
from pathlib import Path

from layout.floorplan import CELL, PORTS, SN
from layout.geometry import LayoutError
from layout.kit_layers import klayout_section
from layout.klayout_devices import _db
from layout.klayout_pixel import pixel_layout, shield_layer


def variant_name(placed):
    sizes = "_".join(f"{k}{v}" for k, v in sorted(placed.params.items()) if k in ("w", "l"))
    return re.sub(r"[^A-Za-z0-9_]", "p", f"{CELL}_{placed.pcell}_{sizes}")


def port_property(kit):
    """The GDS attribute number that carries a port label's place on the .subckt line
    (layout.klayout.port_index_property); it must agree with the LVS section's, if the kit file
    has one."""
    prop = klayout_section(kit).get("port_index_property")
    if not isinstance(prop, int) or isinstance(prop, bool) or prop < 0:
        raise LayoutError(f"kit {kit['kit']}: layout.klayout.port_index_property must be a GDS "
                          f"attribute number, not {prop!r}")
    lvs = kit.get("lvs")
    if isinstance(lvs, dict) and "port_index_property" in lvs \
            and lvs["port_index_property"] != prop:
        raise LayoutError(f"kit {kit['kit']}: layout.klayout.port_index_property {prop} differs "
                          f"from lvs.port_index_property {lvs['port_index_property']}")
    return prop


def paint(env, d):
    """The Drawing's shapes and labels into the top cell (each port label carrying its place on
    the .subckt line as a GDS property); each PCell variant made a static cell of its own
    name."""
    db = _db()
    ly, top = env.layout, env.top
    prop = port_property(env.kit)
    for s in d.shapes:
        index = ly.layer(db.LayerInfo(*env.lmap[s.layer]))
        top.shapes(index).insert(db.Box(s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1))
    for lab in d.labels:
        index = ly.layer(db.LayerInfo(*env.lmap[lab.layer]))
        shape = top.shapes(index).insert(db.Text(lab.text,
                                                 db.Trans(db.Vector(lab.at.cx, lab.at.cy))))
        if lab.port:
            shape.set_property(prop, lab.port)
    static = {}
    for placed in d.devices:
        proxy = placed.cell.cell_index()
        if proxy not in static:
            ci = ly.convert_cell_to_static(proxy)
            ly.cell(ci).name = variant_name(placed)
            static[proxy] = ci
    for inst in list(top.each_inst()):
        if inst.cell_index in static:
            inst.cell_index = static[inst.cell_index]
    for proxy in static:
        ly.delete_cell(proxy)


def write(env, path):
    db = _db()
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.write_context_info = False
    opts.gds2_write_timestamps = False      # the same drawing gives the same bytes
    env.layout.write(str(path), opts)


def read_back(path, prop):
    """Top cells, {label text: [(layer, datatype)]} and {label text: port index} of the GDS at
    path."""
    db = _db()
    ly = db.Layout()
    ly.read(str(path))
    tops = [c.name for c in ly.top_cells()]
    labels, index = {}, {}
    if tops == [CELL]:
        top = ly.cell(CELL)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for s in top.shapes(li).each():
                if s.is_text():
                    labels.setdefault(s.text_string, []).append((info.layer, info.datatype))
                    if s.property(prop) is not None:
                        index[s.text_string] = int(s.property(prop))
    return tops, labels, index


def figures(env, d, fr):
    """Cell and photodiode areas in um^2, the fill factor, ports, devices."""
    cell = fr["cell"]
    pd = [s.rect for s in d.shapes if s.role == "photodiode (N+ Activ)"]
    if len(pd) != 1:
        raise LayoutError(f"expected one photodiode, found {len(pd)}")
    pd_area = pd[0].area_um2()
    return {"cell": d.name, "tool": "klayout",
            "width_um": cell.w / 1000, "height_um": cell.h / 1000,
            "area_um2": round(cell.area_um2(), 4), "pd_area_um2": round(pd_area, 4),
            "fill_factor": round(pd_area / cell.area_um2(), 4),
            "ports": list(PORTS), "internal_labels": [SN],
            "shield_layer": shield_layer(env.kit),
            "devices": [{"name": p.name, "pcell": p.pcell, "params": p.params,
                         "subcell": variant_name(p)} for p in d.devices],
            "photodiode": "drawn (N+ Activ under Recog.diode; the dantenna PCell covers the "
                          "diode with Metal1)",
            "subcells_flattened": False}


def build(kit, outdir):
    """Draw, write and read back the pixel; return its figures."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for stale in (f"{CELL}.gds", f"{CELL}-layout.json"):
        (outdir / stale).unlink(missing_ok=True)
    env, d, fr = pixel_layout(kit)
    paint(env, d)
    gds = outdir / f"{CELL}.gds"
    write(env, gds)
    tops, labels, index = read_back(gds, port_property(kit))
    if tops != [CELL]:
        raise LayoutError(f"{gds}: top cells {tops}, expected only {CELL}")
    missing = [p for p in PORTS + (SN,) if p not in labels]
    if missing:
        raise LayoutError(f"{gds}: no label for {', '.join(missing)}")
    if index != {p: i for i, p in enumerate(PORTS, start=1)}:
        raise LayoutError(f"{gds}: port label indices {index}, expected {list(PORTS)} in order")
    fig = figures(env, d, fr)
    report = json.dumps({"kit": kit["kit"], **fig}, indent=2) + "\n"
    (outdir / f"{CELL}-layout.json").write_text(report)
    return fig
