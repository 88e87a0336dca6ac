"""Draw the small test cell rcihp for the ihp-sg13g2 RC extraction tests: the kit's PCells
(library SG13_dev) for its single devices, wires and labels drawn here.

`python3 tests/cases/signoff_rc_ihp/mk_rcihp.py OUT.gds` (PDK_ROOT set). Ports: d g s vss pd
cb ct. An HV NMOS (W 1 um, L 0.45 um) with its drain on a long Metal1 wire to d, its source on
a Metal1 wire to s (each of these two labels with a Metal1.pin shape under it; the other labels
have none, so kpex puts those ports on a device terminal), its gate through a poly contact to
g; a ptap1 tie on vss (the substrate, the NMOS body and the diode's anode); a 2 x 2 um dantenna
with its cathode on pd; a 3 x 3 um cmim with its bottom plate (Metal5) taken down a via stack
to Metal1 at cb and its top plate (TopMetal1) at ct. Faults for the tests (this cell is drawn
by the tests only): --short-d-s joins d and s with Metal1, --open-gate leaves out the gate
contact.
"""
import argparse
import os
import sys
from pathlib import Path


def load_pdk():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    os.environ["KLAYOUT_PATH"] = str(root)
    sys.path[:0] = [str(root / "python"),
                    str(root / "python" / "pycell4klayout-api" / "source" / "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
    if pya.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("the kit's PCell library SG13_dev did not load")
    return pya


def draw(out, short_d_s=False, open_gate=False):
    pya = load_pdk()
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell("rcihp")

    def layer(num, dt):
        return ly.layer(num, dt)

    def box(num, dt, x0, y0, x1, y1):
        top.shapes(layer(num, dt)).insert(pya.DBox(x0, y0, x1, y1))

    def label(num, text, x, y):
        top.shapes(layer(num, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def place(name, params, x, y):
        cell = ly.create_cell(name, "SG13_dev", params)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    m1, m5, tm1, gat, cont = 8, 67, 126, 5, 6
    # NMOS at the origin: source strip x 0.07..0.23, drain strip x 0.9..1.06, gate x 0.34..0.79.
    place("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, 0, 0)
    box(m1, 0, 1.06, 0.4, 11.0, 0.6)              # drain wire, 50 squares
    label(m1, "d", 10.8, 0.5)
    box(m1, 2, 10.6, 0.4, 11.0, 0.6)              # d's pin: kpex puts the port there
    box(m1, 0, -3.0, 0.4, 0.07, 0.6)              # source wire
    label(m1, "s", -2.8, 0.5)
    box(m1, 2, -3.0, 0.4, -2.6, 0.6)
    box(gat, 0, 0.34, 1.18, 0.79, 1.70)           # gate poly up to its contact
    if not open_gate:
        box(cont, 0, 0.485, 1.42, 0.645, 1.58)
    box(m1, 0, 0.415, 1.35, 0.715, 3.0)
    label(m1, "g", 0.565, 2.8)
    if short_d_s:
        box(m1, 0, -3.0, -1.0, 11.0, -0.8)
        box(m1, 0, -3.0, -1.0, -2.8, 0.6)
        box(m1, 0, 10.8, -1.0, 11.0, 0.6)
    # ptap1 tie: vss
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, -2.0, -3.0)
    label(m1, "vss", -1.61, -2.61)
    # photodiode: anode the substrate, cathode pd
    place("dantenna", {"w": "2u", "l": "2u"}, 3.0, -4.0)
    label(m1, "pd", 4.0, -3.0)
    # MIM: bottom plate Metal5 down a via stack to Metal1 (cb), top plate TopMetal1 (ct)
    place("cmim", {"w": "3u", "l": "3u"}, 14.0, 0.0)
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                        "vn_columns": 2, "vn_rows": 2}, 13.7, -1.0)
    box(m5, 0, 13.35, -1.31, 14.05, 0.0)         # joins the stack to the MIM's Metal5 plate
    label(m1, "cb", 13.7, -1.0)
    label(tm1, "ct", 15.5, 1.5)
    ly.write(str(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("out")
    parser.add_argument("--short-d-s", action="store_true")
    parser.add_argument("--open-gate", action="store_true")
    args = parser.parse_args(argv)
    draw(args.out, args.short_d_s, args.open_gate)


if __name__ == "__main__":
    main()
