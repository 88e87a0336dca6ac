"""The small ihp-sg13g2 test cell of the light-shield tests (tests/test_signoff_shield_ihp.py),
written with klayout.db on the kit's layers: each layer is named as in the kit's layer
properties ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp) and its number read there.

`python3 tests/cases/signoff_shield_ihp/shield_cell.py OUT.gds` writes the base cell (PDK_ROOT
set). Coordinates in um; not DRC-clean (it is traced, not fabricated).

The cell: a switch SH whose right diffusion is the storage node `sn` and a follower gate SF on
`sn`, joined by Cont, Metal1 and a via stack (Via1 .. Via4, a Metal2 strap to the right) to a
Metal5 plate labelled sn: the bottom plate of a MIM whose top plate (MIM) joins the shield
(TopMetal1) through two Vmim cuts and one TopVia1 cut over it. The shield is tied by a stack
outside the MIM (TopVia1 onto a Metal5 pad, Via4 .. Via2, a Metal2 strap down, Via1) to the
Metal1 rail labelled vss. A 5 um x 5 um photodiode (Activ inside Recog.diode, net pd) sits on
the left, joined by Cont and Metal1 to SH's left diffusion; the Metal1 over its contact covers
0.3 x 0.3 um of it. The sn shapes' bounding box is SN_BOX: each of its edges is set by one shape
(left: SF's gate poly, bottom: SH's sn diffusion, right: the Metal2 strap, top: the Metal5 plate).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from signoff.gds_layers import LAYERS, properties_file, read_layer_properties  # noqa: E402

KIT = "ihp-sg13g2"

# name -> (layer name in the kit's layer properties, x1, y1, x2, y2). sn shapes end in _sn.
BASE = {
    "activ_sh": ("Activ.drawing", -1.5, 0.0, 1.0, 0.6),      # right of the gate: sn; left: pd
    "poly_sh": ("GatPoly.drawing", -0.4, -0.3, 0.0, 0.9),    # SH gate, net sh
    "cont_sd_sn": ("Cont.drawing", 0.5, 0.22, 0.66, 0.38),
    "m1_sn": ("Metal1.drawing", 0.4, 0.1, 0.9, 2.45),
    "via1_sn": ("Via1.drawing", 0.55, 0.2, 0.75, 0.4),
    "m2_sn": ("Metal2.drawing", 0.4, 0.1, 6.5, 0.5),         # right edge of SN_BOX
    "via2_sn": ("Via2.drawing", 0.55, 0.2, 0.75, 0.4),
    "m3_sn": ("Metal3.drawing", 0.4, 0.1, 0.9, 0.5),
    "via3_sn": ("Via3.drawing", 0.55, 0.2, 0.75, 0.4),
    "m4_sn": ("Metal4.drawing", 0.4, 0.1, 0.9, 0.5),
    "via4_sn": ("Via4.drawing", 0.55, 0.2, 0.75, 0.4),
    "m5_sn": ("Metal5.drawing", 0.4, 0.1, 5.6, 6.0),         # MIM bottom plate; top of SN_BOX
    "activ_sf": ("Activ.drawing", -2.0, 2.8, 0.0, 3.4),      # SF diffusion: not sn
    "poly_sf_sn": ("GatPoly.drawing", -1.0, 2.0, -0.6, 3.8), # SF gate; left edge of SN_BOX
    "cont_poly_sn": ("Cont.drawing", -0.88, 2.22, -0.72, 2.38),
    "m1_gate_sn": ("Metal1.drawing", -0.95, 2.15, 0.9, 2.45),
    # the MIM's top plate and the cuts over it up to the shield (the LVS deck's mim_via)
    "mim": ("MIM.drawing", 1.0, 1.0, 5.0, 5.0),
    "vmim_a": ("Vmim.drawing", 2.0, 2.0, 2.42, 2.42),
    "vmim_b": ("Vmim.drawing", 3.5, 3.5, 3.92, 3.92),
    "topvia1_mim": ("TopVia1.drawing", 4.2, 1.5, 4.62, 1.92),
    # SH's pd side and the Metal1 wire to the photodiode's contact
    "cont_sd_pd": ("Cont.drawing", -1.2, 0.22, -1.04, 0.38),
    "m1_pd": ("Metal1.drawing", -4.3, 0.15, -0.95, 0.45),    # 0.3 x 0.3 um over the diode
    "activ_pd": ("Activ.drawing", -9.0, 0.0, -4.0, 5.0),     # the photodiode: 25 um^2
    "cont_pd": ("Cont.drawing", -4.25, 0.22, -4.09, 0.38),
    # the vss rail and the shield's tie
    "rail_vss": ("Metal1.drawing", -10.0, -3.0, 8.0, -2.5),
    "via1_tie": ("Via1.drawing", 6.65, -2.85, 6.85, -2.65),
    "m2_tie": ("Metal2.drawing", 6.55, -2.9, 6.95, 5.9),
    "via2_tie": ("Via2.drawing", 6.65, 5.6, 6.85, 5.8),
    "m3_tie": ("Metal3.drawing", 6.55, 5.5, 6.95, 5.9),
    "via3_tie": ("Via3.drawing", 6.65, 5.6, 6.85, 5.8),
    "m4_tie": ("Metal4.drawing", 6.55, 5.5, 6.95, 5.9),
    "via4_tie": ("Via4.drawing", 6.65, 5.6, 6.85, 5.8),
    "m5_tie": ("Metal5.drawing", 6.55, 5.5, 6.95, 5.9),
    "topvia1_tie": ("TopVia1.drawing", 6.6, 5.55, 6.9, 5.85),
}
SN_BOX = (-1.0, 0.0, 6.5, 6.0)
DIODE = (-9.0, 0.0, -4.0, 5.0)
MARKER = (-9.02, -0.02, -3.98, 5.02)        # Recog.diode, 20 nm around the diode as the PCell
M1_OVER_DIODE_UM2 = 0.3 * 0.3
GRID = 0.005                                # the kit's grid (DRC rule "grid", um)
# (text, layer name, x, y): labels on the .text datatype, as the kit's LVS deck reads them
SN_LABEL = ("sn", "Metal5.text", 3.0, 5.5)
PD_LABEL = ("pd", "Metal1.text", -2.0, 0.3)
VSS_LABEL = ("vss", "Metal1.text", 0.0, -2.75)
LABELS = (SN_LABEL, PD_LABEL, VSS_LABEL)


def grown(box, by):
    return tuple(round(v + d, 4) for v, d in zip(box, (-by, -by, by, by)))


def kit_numbers():
    """{layer name: (layer, datatype)} from the kit's layer properties file."""
    path, shown = properties_file(KIT, LAYERS[KIT]["layer_properties"])
    return read_layer_properties(path, shown)


def write_gds(path, shapes=None, shield_boxes=None, labels=LABELS, marker=MARKER, margin=0.5):
    """Write the cell `pixel` (shapes in a subcell `devs`; labels, shield and marker on top).
    shield_boxes: TopMetal1 boxes (default one: SN_BOX grown by margin)."""
    num = kit_numbers()
    shapes = dict(BASE if shapes is None else shapes)
    if shield_boxes is None:
        shield_boxes = (grown(SN_BOX, margin),)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    devs = layout.create_cell("devs")
    for layer, x1, y1, x2, y2 in shapes.values():
        devs.shapes(layout.layer(*num[layer])).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(devs.cell_index(), db.DTrans()))
    for box in shield_boxes:
        top.shapes(layout.layer(*num["TopMetal1.drawing"])).insert(db.DBox(*box))
    if marker:
        top.shapes(layout.layer(*num["Recog.diode"])).insert(db.DBox(*marker))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*num[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return Path(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.split("\n\n")[1])
    print(write_gds(sys.argv[1]))
