"""Write a Drawing as a Magic Tcl script that paints the cell, labels its ports, and saves the
.mag and .gds files in Magic's working folder.
"""
from layout.geometry import LayoutError, fmt_um

# Wires and diffusions first, then contacts: a contact painted last keeps all its planes.
PAINT_ORDER = ("nwell", "ndiode", "psubdiff", "mvnsubdiff", "mvndiff", "mvpdiff", "mvnfet",
               "mvpfet", "poly", "locali", "metal1", "metal2", "metal3", "mimcap", "metal4",
               "ndiodec", "psubdiffcont", "mvnsubdiffcont", "mvndiffc", "mvpdiffc", "polycont",
               "viali", "via1", "via2", "via3", "mimcc")
DONE = "rastel-layout done"


class TclError(LayoutError):
    """A shape on a layer the writer does not know."""


def _box(rect):
    return f"box values {fmt_um(rect.x0)} {fmt_um(rect.y0)} {fmt_um(rect.x1)} {fmt_um(rect.y1)}"


def script(d, header=()):
    """The Tcl text for Drawing d."""
    unknown = sorted({s.layer for s in d.shapes} - set(PAINT_ORDER))
    if unknown:
        raise TclError(f"no paint order for layer(s) {', '.join(unknown)}")
    out = [f"# {line}" for line in header]
    out += ["drc off", f"cellname create {d.name}", f"load {d.name}", ""]
    for layer in PAINT_ORDER:
        shapes = [s for s in d.shapes if s.layer == layer]
        if not shapes:
            continue
        out.append(f"# {layer}")
        for s in shapes:
            out.append(f"{_box(s.rect)} ;# {s.net}: {s.role}")
            out.append(f"paint {layer}")
        out.append("")
    out.append("# labels; `port make N` puts the pin at place N of the extracted .subckt line")
    for lab in d.labels:
        out.append(_box(lab.at))
        out.append(f"label {lab.text} c {lab.layer}")
        if lab.port:
            out.append(f"port make {lab.port}")
    out += ["", "select top cell", f"save {d.name}", f"gds write {d.name}", f'puts "{DONE}"',
            "quit -noprompt", ""]
    return "\n".join(out)
