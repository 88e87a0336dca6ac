"""The Rastel pixel on a kit laid out with KLayout (ihp-sg13g2): floorplan and routing.

    .subckt pixel vdd vrst rst sh row col pd vss     (layout/floorplan.py)

Floorplan (y up), as on sky130A (layout/pixel.py) but with the lines below the device row: the
vss rail (Metal1) on the bottom edge over a substrate tie; above it the horizontal Metal1 lines
row, sh, rst, vrst (LINES, the first nearest the row), across the cell; above them, the
photodiode (N+ Activ W x L from sizes.pixel.pd, the kit's dantenna) on the left, so that no line
crosses it, and right of it one row of transistors: the PMOS switches RST and SH (pmosHV
PCells) in one n-well with its n-well tie (tied to vdd with SF's drain), then the NMOS SF and
SEL (nmosHV); one ThickGateOx region over the row (the PCells draw their own; this one joins
them). The gates reach their lines below in GatPoly; the pd and sn wires run in Metal1 just
above the row; the vdd rail runs on the top edge; col is one Metal2 line crossing the cell
vertically over SEL's source.
The storage node sn (SH drain, SF gate) climbs from SH's drain strip through Via1..Via4 to
Metal5, the bottom plate of the MIM capacitor CSN (cmim PCell), which lies over the transistors;
its top plate joins TopMetal1 through the PCell's Vmim cuts. That TopMetal1 is the light shield:
one plate from the right of the photodiode to the right edge, the cell's full height (neighbours
in a column join into one vss strip), covering every sn shape grown by layout.shield.margin_um,
tied to the vss rail through a stack (Via1 on the rail, Via2..Via4, TopVia1) left of the MIM's
plate, below it. TopMetal1 is drawn nowhere else. The photodiode stays open: only its contact's
Metal1 pad lies over it.

Each step is a named function so that a planted fault is a small patch.
"""
from layout.floorplan import (CELL, DEVICES, KINDS, LINES, PORTS, SN, TERMINALS, mos_size_nm,
                              wl_nm)
from layout.geometry import LayoutError, Rect, to_nm
from layout.kit_layers import kit_layer_map, kit_rules, klayout_section
from layout.klayout_devices import (Figures, KDrawing, _db, cont, cont_pad, load_pcell_library,
                                    ntap_column, photodiode, place_cmim, place_mos, ptap_strip,
                                    topvia1, via, via_stack)

EDGE = 300              # photodiode to the left edge; SEL's diffusion at least this from the right
SHIELD_TO_PD = 300      # TopMetal1 stays this far right of the photodiode
PMOS_GAP = 300          # RST to SH diffusion: their pSD regions (0.18 each side) merge
NMOS_GAP = 400          # SF to SEL diffusion
ROW_ABOVE_LINE = 400    # the line nearest the row (its centre) to the row's bottom
WIRE_ABOVE_ROW = 350    # top of the device row to the centre of the pd and sn wires over it
PD_ABOVE_LINES = 300    # top edge of the line nearest the row to the photodiode
PD_TO_RAIL = 300        # photodiode to the vdd rail
TIE_MARGIN = 90         # n-well tie: this much beyond the rules' distance from SH's diffusion


class Env:
    """The KLayout layout being written, the kit's PCell library, layer map, rules, figures."""

    def __init__(self, kit):
        db = _db()
        self.kit = kit
        self.lmap = kit_layer_map(kit)
        self.rules = kit_rules(kit)
        self.fig = Figures(self.rules)
        self.lib = load_pcell_library(kit)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)

    def insert(self, cell, x, y):
        db = _db()
        self.top.insert(db.DCellInstArray(cell.cell_index(),
                                          db.DTrans(db.DVector(x / 1000, y / 1000))))


# --- placement ------------------------------------------------------------------------------

def plan_heights(f):
    """Heights from the bottom edge up: the vss rail and the substrate tie under it, the lines
    (the last of LINES lowest, a wide-metal space above the rail), the device row's bottom, the
    photodiode's bottom."""
    rail_y = f.rail_w // 2
    tie_act_top = rail_y + (f.cont + 2 * f.act_enc_cont) // 2
    y = f.rail_w + f.m1_wide_space + f.line_w // 2
    lines = {}
    for name in reversed(LINES):
        lines[name] = y
        y += f.line_pitch
    nearest = lines[LINES[0]]
    row_y = nearest + ROW_ABOVE_LINE
    # The n-well (0.62 below the row) and the thick oxide keep off the substrate tie.
    row_y = max(row_y, tie_act_top + f.tgo_to_activ + f.nw_enc_pact)
    pd_y0 = nearest + f.line_w // 2 + PD_ABOVE_LINES
    return {"rail_y": rail_y, "lines": lines, "row_y": row_y, "pd_y0": pd_y0}


def wire_height(f, mos, pd):
    """The pd and sn wires' height over the device row; the photodiode's contact sits on it."""
    y = max(m.shapes["activ"].y1 for m in mos.values()) + WIRE_ABOVE_ROW
    y -= y % 10
    inside = f.act_enc_cont + f.cont // 2
    if not (pd.y0 + inside <= y <= pd.y1 - inside):
        raise LayoutError(f"the pd wire at {y} nm misses the photodiode {pd}")
    return y


def place_photodiode(env, d, sizes, y0):
    w, l = wl_nm(sizes, "pd")
    return photodiode(env, d, EDGE, y0, w, l, "pd")


def place_devices(env, d, sizes, pd, row_y):
    """RST, SH (pmosHV) in one n-well with the n-well tie right of SH, then SF, SEL (nmosHV);
    Activ bottoms level at row_y. Returns (mos, tie strip, n-well rect)."""
    f = env.fig
    pcells = klayout_section(env.kit).get("pcells")
    if not isinstance(pcells, dict) or not all(pcells.get(k) for k in set(KINDS.values())):
        raise LayoutError(f"kit {env.kit['kit']}: layout.klayout.pcells needs "
                          f"{', '.join(sorted(set(KINDS.values())))}")
    dims = {n: mos_size_nm(sizes, n) for n in DEVICES}
    well_x0 = pd.x1 + f.nw_to_nact
    x = well_x0 + f.nw_enc_pact
    mos = {}
    for name in ("rst", "sh"):
        w, l = dims[name]
        mos[name] = place_mos(env, d, f"X{name.upper()}", pcells[KINDS[name]], x, row_y, w, l,
                              TERMINALS[name])
        x = mos[name].shapes["activ"].x1 + PMOS_GAP
    tie_h = max(dims["rst"][0], dims["sh"][0])
    tie_x0 = mos["sh"].shapes["activ"].x1 + max(f.act_space, f.psd_enc_pact + f.psd_to_ntap) \
        + TIE_MARGIN
    tie, tie_m1 = ntap_column(d, f, tie_x0, row_y, tie_h, "vdd")
    inner = tie
    for name in ("rst", "sh"):
        inner = inner.union(mos[name].shapes["activ"])
    well = d.paint("NWell.drawing", Rect(well_x0, inner.y0 - f.nw_enc_pact,
                                         tie.x1 + f.nw_enc_ntap, inner.y1 + f.nw_enc_pact),
                   "vdd", "n-well of RST and SH")
    x = well.x1 + f.nw_to_nact
    for name in ("sf", "sel"):
        w, l = dims[name]
        mos[name] = place_mos(env, d, f"X{name.upper()}", pcells[KINDS[name]], x, row_y, w, l,
                              TERMINALS[name])
        x = mos[name].shapes["activ"].x1 + NMOS_GAP
    return mos, tie_m1, well


def draw_thick_oxide(d, mos, well):
    """One ThickGateOx region over the whole row: the PCells' own regions and the n-well."""
    box = well
    for m in mos.values():
        for r in m.shapes["ThickGateOx.drawing"]:
            box = box.union(r)
    d.paint("ThickGateOx.drawing", box, "", "thick gate oxide of the row")
    return box


def frame(env, pd, mos, mim, margin, h):
    """Cell outline: the MIM's plate (with the shield's margin) and the photodiode under the vdd
    rail set its height; the plate or the device row its width."""
    f = env.fig
    plate = mim.shapes["bottom"]
    height = max(plate.y1 + margin, pd.y1 + PD_TO_RAIL + f.rail_w)
    width = max(plate.x1 + margin, mos["sel"].shapes["activ"].x1 + EDGE)
    width += width % 10
    height += height % 10
    return {"cell": Rect(0, 0, width, height), "lines": h["lines"],
            "vss_y": f.rail_w // 2, "vdd_y": height - f.rail_w // 2}


# --- rails, lines and taps -----------------------------------------------------------------

def draw_rails(env, d, fr):
    f, cell = env.fig, fr["cell"]
    d.paint("Metal1.drawing", Rect(0, 0, cell.x1, f.rail_w), "vss", "vss rail")
    d.paint("Metal1.drawing", Rect(0, cell.y1 - f.rail_w, cell.x1, cell.y1), "vdd", "vdd rail")
    ptap_strip(d, f, EDGE, cell.x1 - EDGE, fr["vss_y"], "vss")


def draw_line(env, d, fr, net):
    y, half = fr["lines"][net], env.fig.line_w // 2
    return d.paint("Metal1.drawing", Rect(0, y - half, fr["cell"].x1, y + half), net,
                   f"{net} line")


def gate_to(env, d, m, y, net, role):
    """Gate poly of MOS m extended to a Cont at height y (above or below the row)."""
    f = env.fig
    g = m.shapes["gate"]
    if g.w < f.cont + 2 * f.poly_enc_cont:
        raise LayoutError(f"{m.name}: gate length {g.w} nm is too short for a contact on the "
                          f"gate poly ({f.cont + 2 * f.poly_enc_cont} nm)")
    a = m.shapes["activ"]
    reach = f.cont // 2 + f.poly_enc_cont
    if y > a.y1:
        if y - f.cont // 2 < a.y1 + f.gate_cont_to_activ:
            raise LayoutError(f"{m.name}: gate contact at {y} too close to the diffusion")
        d.paint("GatPoly.drawing", Rect(g.x0, g.y1 - 10, g.x1, y + reach), net, role)
    else:
        if y + f.cont // 2 > a.y0 - f.gate_cont_to_activ:
            raise LayoutError(f"{m.name}: gate contact at {y} too close to the diffusion")
        d.paint("GatPoly.drawing", Rect(g.x0, y - reach, g.x1, g.y0 + 10), net, role)
    cont(d, f, g.cx, y, net, role)
    return g.cx


def gate_to_line(env, d, fr, m, net):
    y = fr["lines"][net]
    gate_to(env, d, m, y, net, f"{m.name} gate to {net}")


def route_rst(env, d, fr, mos):
    draw_line(env, d, fr, "rst")
    gate_to_line(env, d, fr, mos["rst"], "rst")


def route_sh(env, d, fr, mos):
    draw_line(env, d, fr, "sh")
    gate_to_line(env, d, fr, mos["sh"], "sh")


def route_row(env, d, fr, mos):
    """Row select: the row line (Metal1) and the SEL gate onto it."""
    draw_line(env, d, fr, "row")
    gate_to_line(env, d, fr, mos["sel"], "row")


def strap_up(env, d, x, y_from, y_to, net, role):
    """Via1 at (x, y_from) and at (x, y_to), joined by a Metal2 strap."""
    f = env.fig
    via(d, f, 1, x, y_from, net, role)
    via(d, f, 1, x, y_to, net, role)
    half = f.strap_w // 2
    d.paint("Metal2.drawing", Rect(x - half, min(y_from, y_to) - half, x + half,
                                   max(y_from, y_to) + half), net, f"{role} Metal2 strap")


def route_vrst(env, d, fr, mos):
    """RST's left strip (vrst) up to the vrst line through a Metal2 strap."""
    line = draw_line(env, d, fr, "vrst")
    s = mos["rst"].shapes["left"]
    strap_up(env, d, s.cx, s.cy, line.cy, "vrst", "RST source to vrst")


def route_vdd(env, d, fr, mos, tie_wire_y):
    """SF's drain (left strip, joined in Metal1 to the n-well tie at tie_wire_y) up to the vdd
    rail; the Via1 on the strip sits on that wire."""
    s = mos["sf"].shapes["left"]
    strap_up(env, d, s.cx, tie_wire_y, fr["vdd_y"], "vdd", "SF drain to vdd")


def route_col(env, d, fr, mos):
    """Column line: one Metal2 line across the cell over SEL's source (right strip)."""
    f = env.fig
    s = mos["sel"].shapes["right"]
    via(d, f, 1, s.cx, s.cy, "col", "SEL source to col")
    half = f.strap_w // 2
    d.paint("Metal2.drawing", Rect(s.cx - half, 0, s.cx + half, fr["cell"].y1), "col", "col line")
    return s.cx


# --- local wiring ---------------------------------------------------------------------------

def hwire(env, d, x0, x1, y, net, role, w=None):
    w = w or env.fig.low_wire_w
    return d.paint("Metal1.drawing", Rect(min(x0, x1), y - w // 2, max(x0, x1), y + w // 2),
                   net, role)


def vleg(env, d, strip, y, net, role):
    """A Metal1 leg as wide as the strip from the strip's top up to y (the wire's centre)."""
    w = env.fig.low_wire_w
    return d.paint("Metal1.drawing", Rect(strip.x0, strip.y1 - 10, strip.x1, y + w // 2), net,
                   role)


def wire_pd_to_rst(env, d, wire_y, pd, mos):
    """Photodiode cathode (one Cont near its right edge) to RST's drain (right strip), in
    Metal1 over the device row. Returns the contact's x."""
    f = env.fig
    cx = pd.x1 - f.act_enc_cont - f.cont // 2
    cont_pad(d, f, cx, wire_y, "pd", "photodiode cathode")
    s = mos["rst"].shapes["right"]
    hwire(env, d, cx, s.x1, wire_y, "pd", "pd wire")
    vleg(env, d, s, wire_y, "pd", "pd wire down to RST drain")
    return cx


def wire_sh_to_pd(env, d, mos):
    """The sample switch SH joins the photodiode net: Metal1 from RST's drain to SH's source."""
    a, b = mos["rst"].shapes["right"], mos["sh"].shapes["left"]
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    y -= y % 5
    hwire(env, d, a.x0, b.x1, y, "pd", "SH source to pd", w=env.fig.m1_w + 40)


def wire_sn(env, d, wire_y, mos):
    """Storage node: SH's drain strip up and across to SF's gate contact over the row, and
    up from SH's drain strip through Via1..Via4 to Metal5 (the MIM's bottom plate).
    Returns the via stack's point."""
    f = env.fig
    sh, sf = mos["sh"], mos["sf"]
    gx = gate_to(env, d, sf, wire_y, SN, "SF gate to sn")
    s = sh.shapes["right"]
    vleg(env, d, s, wire_y, SN, "sn wire up from SH drain")
    hwire(env, d, s.x0, gx + f.cont_pad // 2, wire_y, SN, "sn wire")
    d.paint("Metal1.drawing", Rect.around(gx, wire_y, f.cont_pad, f.cont_pad), SN,
            "SF gate contact Metal1 pad")
    x, y = s.cx, s.cy
    via_stack(d, f, x, y, 4, SN, "sn up to the MIM")
    return x, y


def wire_sfo(env, d, mos):
    """Follower output: SF's source (right strip) to SEL's drain (left strip), in Metal1."""
    a, b = mos["sf"].shapes["right"], mos["sel"].shapes["left"]
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    y -= y % 5
    hwire(env, d, a.x0, b.x1, y, "sfo", "sfo wire", w=env.fig.m1_w + 40)


def wire_tie_to_vdd(env, d, tie_m1, mos):
    """The n-well tie (the PMOS wells' vdd) to SF's drain (left strip), in Metal1."""
    b = mos["sf"].shapes["left"]
    y = (max(tie_m1.y0, b.y0) + min(tie_m1.y1, b.y1)) // 2
    y -= y % 5
    hwire(env, d, tie_m1.x0, b.x1, y, "vdd", "n-well tie to SF drain", w=env.fig.m1_w + 40)
    return y


# --- the MIM capacitor and the light shield -----------------------------------------------

def shield_x0(pd):
    return pd.x1 + SHIELD_TO_PD


def tie_point(env, pd, margin):
    """Where the shield's tie stack stands: left under the shield, its TopVia1 enclosed by the
    shield, its Metal5 pad the metal space below the MIM's plate."""
    f = env.fig
    half = f.topvia1 // 2 + f.tm1_enc_topvia1
    x = shield_x0(pd) + half
    y = half
    x += x % 10
    y += y % 10
    return x, y


def draw_mim(env, d, sizes, pd, margin, tie_y):
    """CSN: the cmim PCell, w along x and l along y, its Metal5 plate margin right of the
    shield's left edge and the metal space above the tie's Metal5 pad."""
    f = env.fig
    w, l = wl_nm(sizes, "csn")
    enc = f.m5_enc_mim
    pad_top = tie_y + f.m5_topvia1_pad // 2
    plate_y0 = max(pad_top + f.mn_wide_space, margin)
    plate_x0 = shield_x0(pd) + margin
    return place_cmim(env, d, "XCSN", plate_x0 + enc, plate_y0 + enc, w, l, "vss", SN)


def check_sn_under_plate(mim, stack):
    plate = mim.shapes["bottom"]
    x, y = stack
    if not (plate.x0 < x < plate.x1 and plate.y0 < y < plate.y1):
        raise LayoutError(f"the sn via stack at ({x}, {y}) is not under the MIM's bottom plate "
                          f"{plate}: the MIM is too small for this row")


def tie_shield_to_vss(env, d, fr, x, y):
    """The shield's tie to the vss rail: Via1 on the rail, a Metal2 strap up to (x, y), Via2 to
    Via4 stacked there, TopVia1 on the Metal5 pad. Returns the TopMetal1 area the TopVia1
    needs."""
    f = env.fig
    strap_up_from_rail(env, d, x, fr["vss_y"], y)
    for level in (2, 3, 4):
        via(d, f, level, x, y, "vss", "shield tie", pad_below=False, pad_above=level < 4,
            stack=True)
    return topvia1(d, f, x, y, "vss", "shield tie")


def strap_up_from_rail(env, d, x, y_rail, y):
    f = env.fig
    via(d, f, 1, x, y_rail, "vss", "shield tie", pad_below=False)
    half = f.strap_w // 2
    d.paint("Metal2.drawing", Rect(x - half, y_rail - half, x + half, y + f.stack_pad // 2),
            "vss", "shield tie Metal2 strap")


def draw_shield(env, d, fr, pd, margin, tie_area):
    """TopMetal1 from the shield's left edge (right of the photodiode) to the cell's right edge,
    the cell's full height; it must cover every sn shape grown by the margin and the tie's
    TopVia1 enclosure, and stay off the photodiode."""
    layer = shield_layer(env.kit)
    cell = fr["cell"]
    box = Rect(shield_x0(pd), 0, cell.x1, cell.y1)
    for s in d.all_on_net(SN):
        if not box.contains(s.rect.grow(margin)):
            raise LayoutError(f"sn shape {s.role} {s.rect} grown by {margin} nm is not under "
                              f"the shield {box}")
    if not box.contains(tie_area):
        raise LayoutError(f"the shield {box} does not enclose its tie's TopVia1 {tie_area}")
    if box.x0 < pd.x1 and box.y1 > pd.y0 and box.y0 < pd.y1:
        raise LayoutError(f"the shield {box} would cover the photodiode {pd}")
    if box.w < env.fig.tm1_w:
        raise LayoutError(f"the shield is {box.w} nm wide, below TopMetal1's width rule")
    return d.paint(layer, box, "vss", "light shield")


def shield_layer(kit):
    name = kit["layout"]["shield"].get("klayout")
    if not name:
        raise LayoutError(f"kit {kit['kit']}: layout.shield.klayout missing")
    return name if "." in name else f"{name}.drawing"


# --- labels ---------------------------------------------------------------------------------

PIN_HALF = 100      # half side of a pin box under a port label


def add_labels(env, d, fr, pd_cx, wire_y, col_x):
    """Each port as a text on its metal's text layer (the LVS deck names nets from
    Metal1.text / Metal2.text) and a pin box on its pin layer; sn as a text only."""
    f = env.fig
    cell = fr["cell"]
    mid = cell.x1 // 2
    mid -= mid % 10
    at = {
        "vdd": ("Metal1", mid, fr["vdd_y"]),
        "vrst": ("Metal1", mid, fr["lines"]["vrst"]),
        "rst": ("Metal1", mid, fr["lines"]["rst"]),
        "sh": ("Metal1", mid, fr["lines"]["sh"]),
        "row": ("Metal1", mid, fr["lines"]["row"]),
        "col": ("Metal2", col_x, cell.cy),
        "pd": ("Metal1", pd_cx, wire_y),
        "vss": ("Metal1", mid, fr["vss_y"]),
    }
    for index, net in enumerate(PORTS, start=1):
        metal, x, y = at[net]
        half = min(PIN_HALF, f.m1_w // 2)
        d.paint(f"{metal}.pin", Rect(x - half, y - half, x + half, y + half), net, f"{net} pin")
        d.label(net, f"{metal}.text", Rect.around(x, y, 10, 10), port=index)
    sn_wire = [s.rect for s in d.on_net(SN) if s.role == "sn wire"][0]
    d.label(SN, "Metal1.text", Rect.around(sn_wire.cx, sn_wire.cy, 10, 10))


# --- the cell -------------------------------------------------------------------------------

def pixel_layout(kit):
    """Draw the pixel from the kit's size set; return (Env, KDrawing, frame)."""
    sizes = kit["sizes"]["pixel"]
    margin = to_nm(kit["layout"]["shield"]["margin_um"])
    env = Env(kit)
    f = env.fig
    d = KDrawing(CELL)
    h = plan_heights(f)
    pd = place_photodiode(env, d, sizes, h["pd_y0"])
    mos, tie_m1, well = place_devices(env, d, sizes, pd, h["row_y"])
    draw_thick_oxide(d, mos, well)
    wire_y = wire_height(f, mos, pd)
    pd_cx = wire_pd_to_rst(env, d, wire_y, pd, mos)
    wire_sh_to_pd(env, d, mos)
    stack = wire_sn(env, d, wire_y, mos)
    wire_sfo(env, d, mos)
    tie_wire_y = wire_tie_to_vdd(env, d, tie_m1, mos)
    tx, ty = tie_point(env, pd, margin)
    mim = draw_mim(env, d, sizes, pd, margin, ty)
    check_sn_under_plate(mim, stack)
    fr = frame(env, pd, mos, mim, margin, h)
    draw_rails(env, d, fr)
    route_rst(env, d, fr, mos)
    route_sh(env, d, fr, mos)
    route_row(env, d, fr, mos)
    route_vrst(env, d, fr, mos)
    route_vdd(env, d, fr, mos, tie_wire_y)
    col_x = route_col(env, d, fr, mos)
    tie_area = tie_shield_to_vss(env, d, fr, tx, ty)
    draw_shield(env, d, fr, pd, margin, tie_area)
    add_labels(env, d, fr, pd.x1 + 300, wire_y, col_x)
    for layer in sorted({s.layer for s in d.shapes} | {lab.layer for lab in d.labels}):
        env.lmap[layer]     # every layer drawn is in the kit's map, or LayoutError
    return env, d, fr
