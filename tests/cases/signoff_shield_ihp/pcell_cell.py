"""A cell drawn with the kit's own PCells (library SG13_dev) for the ihp-sg13g2 light-shield
tests: a cmim (7 um x 7 um, the pixel's CSN size) and a dantenna (5 um x 5 um), as the kit draws
them; the shield, the labels and one tie are drawn here.

`python3 tests/cases/signoff_shield_ihp/pcell_cell.py OUT.gds` (PDK_ROOT set).

The cmim's bottom plate (Metal5) is labelled sn (Metal5.text); its top plate (MIM) joins the
PCell's own TopMetal1 through the PCell's Vmim array. The shield is a TopMetal1 plate over the
Metal5 plate grown by 0.5 um (it merges with the PCell's TopMetal1), labelled vss on
TopMetal1.text. The dantenna's Metal1 is labelled pd. Prints the PCells' Metal1 area over the
diode and the diode's area (um^2) as JSON on its last line.
"""
import json
import os
import sys
from pathlib import Path

MARGIN = 0.5
CMIM_AT, DANTENNA_AT = (0.0, 0.0), (-10.0, 0.0)


def load_kit_pcells():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    os.environ["KLAYOUT_PATH"] = str(root)
    sys.path[:0] = [str(root / "python"),
                    str(root / "python" / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("the kit's PCell library SG13_dev did not load")
    return db


def draw(out):
    db = load_kit_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    for name, params, (x, y) in (("cmim", {"w": "7u", "l": "7u"}, CMIM_AT),
                                 ("dantenna", {"w": "5u", "l": "5u"}, DANTENNA_AT)):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def region(lnum, dt):
        idx = layout.find_layer(lnum, dt)
        return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx))

    # numbers as the kit's layer properties give them (Metal5.drawing, ...); kept alive with
    # the layout (a Region reads it lazily)
    from signoff.gds_layers import LAYERS, properties_file, read_layer_properties
    num = read_layer_properties(*properties_file("ihp-sg13g2",
                                                 LAYERS["ihp-sg13g2"]["layer_properties"]))
    m5 = region(*num["Metal5.drawing"]).merged()
    grow = int(round(MARGIN / layout.dbu))
    top.shapes(layout.layer(*num["TopMetal1.drawing"])).insert(m5.bbox().enlarged(grow, grow))
    box = m5.bbox()
    top.shapes(layout.layer(*num["Metal5.text"])).insert(
        db.Text("sn", db.Trans(db.Vector(box.left + 100, box.bottom + 100))))
    top.shapes(layout.layer(*num["TopMetal1.text"])).insert(
        db.Text("vss", db.Trans(db.Vector(box.center().x, box.center().y))))
    diode = (region(*num["Activ.drawing"]) & region(*num["Recog.diode"])).merged()
    m1 = region(*num["Metal1.drawing"]).merged()
    cover = (diode & m1).merged()
    centre = diode.bbox().center()
    top.shapes(layout.layer(*num["Metal1.text"])).insert(db.Text("pd", db.Trans(centre)))
    layout.write(str(out))
    dbu2 = layout.dbu * layout.dbu
    return {"diode_um2": diode.area() * dbu2, "metal1_over_diode_um2": cover.area() * dbu2,
            "metal5_box_um": [v * layout.dbu for v in (box.left, box.bottom, box.right, box.top)]}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: pcell_cell.py OUT.gds")
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    print(json.dumps(draw(sys.argv[1])))
