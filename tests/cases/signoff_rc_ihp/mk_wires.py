"""Draw two wire test cells for the ihp-sg13g2 RC extraction tests (klayout.db, no device).

`python3 tests/cases/signoff_rc_ihp/mk_wires.py plates|lines OUT.gds`
- plates: a 10 x 10 um Metal1 plate (label a) under a 10 x 10 um Metal2 plate (label b): the
  coupling is the overlap; Metal2's C to the substrate is only its fringe (Metal1 shields it).
- lines: two Metal1 lines 10 um long, 0.30 um wide, 0.22 um apart (labels a, b): the coupling
  is the sidewall term.
Each label has a pin shape (datatype 2) under it.
"""
import sys

import klayout.db as db


def draw(kind, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(kind)

    def box(layer, datatype, *coords):
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*coords))

    def port(layer, name, x, y):
        top.shapes(layout.layer(layer, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        box(layer, 2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    if kind == "plates":
        box(8, 0, 0, 0, 10, 10)
        box(10, 0, 0, 0, 10, 10)
        port(8, "a", 1, 1)
        port(10, "b", 1, 1)
    elif kind == "lines":
        box(8, 0, 0, 0, 10, 0.30)
        box(8, 0, 0, 0.52, 10, 0.82)
        port(8, "a", 0.2, 0.15)
        port(8, "b", 0.2, 0.67)
    else:
        raise SystemExit(f"unknown cell {kind!r}: plates or lines")
    layout.write(out)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
