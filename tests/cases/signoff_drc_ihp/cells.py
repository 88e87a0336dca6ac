"""Self-written ihp-sg13g2 test cells for the DRC gates, written as GDS with klayout.db (no GDS
is committed). Each strip is 2 um long (above the metal minimum areas, M1.d 0.09 and Mn.d
0.144 um^2); widths are on the kit's 5 nm grid. The kit's minimum widths: Metal1 0.16 um (M1.a),
Metal2..5 0.20 um (Mn.a, reported as M2.a ...).

m1_ok             one Metal1 strip 0.16 um wide: at the minimum, clean
m1_narrow         one Metal1 strip 0.155 um wide: one step under it, one M1.a item
metals_m2_narrow  Metal1 0.16, Metal2 0.195, Metal3 0.20 um strips 2 um apart: only Metal2 fails
empty             a cell holding only a text label: no geometry
"""
from pathlib import Path

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TEXT": (63, 0)}
LENGTH_UM = 2.0
CELLS = {
    "m1_ok": [("Metal1", 0.16)],
    "m1_narrow": [("Metal1", 0.155)],
    "metals_m2_narrow": [("Metal1", 0.16), ("Metal2", 0.195), ("Metal3", 0.20)],
    "empty": [],
}


def write(cell, dest):
    """Write <dest>/<cell>.gds holding the one cell; return its path."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for i, (layer, width) in enumerate(CELLS[cell]):
        x = 2.0 * i
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(x, 0, x + width, LENGTH_UM))
    if not CELLS[cell]:
        top.shapes(layout.layer(*LAYERS["TEXT"])).insert(kdb.DText("empty", 0, 0))
    path = Path(dest) / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
