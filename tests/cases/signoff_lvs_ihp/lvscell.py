"""Draw the ihp-sg13g2 LVS test cell `lvscell` with KLayout and the kit's PCells (SG13_dev).

`python3 lvscell.py OUT.gds [--variant match|short|open|no_index|internal_label|labels_swapped]
                            [--taps plain|pcell]`

Devices, each one PCell (the kit's own drawing): N1, N2 nmosHV W 1 L 0.45 in series (net m
between them); P1 pmosHV W 1 L 0.4 in its n-well; PD dantenna 1 x 1 um; C1 cmim 2 x 2 um.
The routing (gate contacts, the m strap, the vdd strap on Metal2, taps) is drawn here.
Ports, as GDS texts on the label layers the deck connects, each carrying GDS property 1 = its
place on the .subckt line (1-based): vdd a b y pd ct cb pg pq vss (reference: lvscell.spice).
Taps: `plain` draws a p+ substrate tap (Activ + pSD + Cont) and an n+ well tap, which the deck
treats as plain connections; `pcell` places the kit's ptap1 / ntap1 PCells instead, which the
deck extracts as devices (lvscell-taps.yaml lists them for the reference).
Variants (each a single change): short joins a and b on Metal1; open cuts the vdd strap (P1's
source and the well tap are left off vdd); no_index drops the index property from the label
of b; internal_label labels the internal net m (with no index); labels_swapped puts the label
of a (with its index) on b's gate and b's on a's.
"""
import argparse
import os
import sys

PORTS = ["vdd", "a", "b", "y", "pd", "ct", "cb", "pg", "pq", "vss"]
PORT_INDEX_PROPERTY = 1


def load_pcells():
    """The kit's PCell library SG13_dev, registered in this process's klayout.db."""
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path.append(os.path.join(root, "python"))
    sys.path.append(os.path.join(root, "python", "pycell4klayout-api", "source", "python"))
    import pya  # noqa: F401  (the library's code imports it)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    import klayout.db as db
    if "SG13_dev" not in db.Library.library_names():
        raise SystemExit("the kit's PCell library SG13_dev did not register")
    return db


def draw(path, variant="match", taps="plain"):
    db = load_pcells()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("lvscell")
    layer = {name: ly.layer(*ld) for name, ld in {
        "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1_text": (8, 25),
        "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "nwell": (31, 0), "m5_text": (67, 25),
        "tm1_text": (126, 25)}.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.DBox(x0, y0, x1, y1))

    def place(pcell, params, x, y=0.0):
        cell = ly.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"PCell {pcell} not made")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def port(name, x, y, text_layer="m1_text", index=True):
        shape = top.shapes(layer[text_layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        if index:
            shape.set_property(PORT_INDEX_PROPERTY, str(PORTS.index(name) + 1))

    def gate_contact(x, gate_w):
        """Poly pad above the gate (gate from x+0.34, gate_w wide), one contact, a Metal1 pad;
        returns the pad's centre."""
        g0, g1 = x + 0.34, x + 0.34 + gate_w
        cx = (g0 + g1) / 2
        box("poly", g0, 1.0, g1, 1.62)
        box("cont", cx - 0.08, 1.31, cx + 0.08, 1.47)
        box("m1", cx - 0.15, 1.24, cx + 0.15, 1.54)
        return cx, 1.39

    def via1(cx, cy):
        box("m1", cx - 0.13, cy - 0.15, cx + 0.13, cy + 0.15)
        box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    # N1 (x 0) and N2 (x 3): drain strips at x+0.07..0.23, source strips at x+0.90..1.06.
    for x in (0.0, 3.0):
        place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, x)
    a_pad = gate_contact(0.0, 0.45)
    b_pad = gate_contact(3.0, 0.45)
    # net m: N1's source strip to N2's drain strip, below the devices
    box("m1", 0.90, -0.60, 3.23, -0.30)
    box("m1", 0.90, -0.60, 1.06, 0.0)
    box("m1", 3.07, -0.60, 3.23, 0.0)
    port("vdd", 0.15, 0.20)
    if variant == "labels_swapped":
        a_pad, b_pad = b_pad, a_pad
    port("a", *a_pad)
    port("b", *b_pad, index=(variant != "no_index"))
    port("y", 3.98, 0.50)
    if variant == "internal_label":
        port("m", 2.0, -0.45, index=False)
    if variant == "short":
        box("m1", a_pad[0], 1.24, b_pad[0], 1.54)

    # substrate tap (vss) at x 5.5
    if taps == "pcell":
        place("ptap1", {"w": "0.78u", "l": "0.78u"}, 5.5)
    else:
        box("activ", 5.5, 0.0, 6.28, 0.78)
        box("psd", 5.47, -0.03, 6.31, 0.81)
        box("cont", 5.81, 0.31, 5.97, 0.47)
        box("m1", 5.64, 0.14, 6.14, 0.64)
    port("vss", 5.89, 0.39)

    # photodiode (anode on the substrate, cathode pd) at x 8
    place("dantenna", {"w": "1u", "l": "1u"}, 8.0)
    port("pd", 8.5, 0.5)

    # MIM 2 x 2 at x 11: top plate ct (TopMetal1), bottom plate cb (Metal5)
    place("cmim", {"w": "2u", "l": "2u"}, 11.0)
    port("ct", 12.0, 1.0, "tm1_text")
    port("cb", 10.6, 1.0, "m5_text")

    # P1 at x 16 in its n-well: source strip x 16.07..16.23 (vdd), drain 16.85..17.01 (pq)
    place("pmosHV", {"w": "1u", "l": "0.4u", "ng": 1}, 16.0)
    pg_pad = gate_contact(16.0, 0.40)
    port("pg", *pg_pad)
    port("pq", 16.93, 0.50)
    # n-well tap (vdd) at x 18.2, inside the well grown from P1's
    box("nwell", 15.38, -0.62, 19.6, 1.62)
    if taps == "pcell":
        place("ntap1", {"w": "0.78u", "l": "0.78u"}, 18.2)
    else:
        box("activ", 18.2, 0.0, 18.98, 0.78)
        box("cont", 18.51, 0.31, 18.67, 0.47)
        box("m1", 18.34, 0.14, 18.84, 0.64)
    # vdd strap on Metal2: N1's drain, P1's source, the well tap
    via1(0.15, 0.50)
    via1(16.15, 0.50)
    via1(18.59, 0.39)
    if variant == "open":
        box("m2", 0.02, 0.35, 14.0, 0.65)
        box("m2", 14.5, 0.35, 18.72, 0.65)
    else:
        box("m2", 0.02, 0.35, 18.72, 0.65)
    ly.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("out")
    parser.add_argument("--variant", default="match",
                        choices=["match", "short", "open", "no_index", "internal_label",
                                 "labels_swapped"])
    parser.add_argument("--taps", default="plain", choices=["plain", "pcell"])
    args = parser.parse_args(argv)
    draw(args.out, args.variant, args.taps)
    return 0


if __name__ == "__main__":
    sys.exit(main())
