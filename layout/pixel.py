"""The Rastel pixel on sky130A, drawn from the kit's size set as a Magic Tcl script.

    .subckt pixel vdd vrst rst sh row col pd vss
    XRST pd rst vrst vdd (PMOS) / XSH sn sh pd vdd (PMOS) / XSF vdd sn sfo vss / XSEL sfo row col vss
    XCSN vss sn (MIM: top plate vss, bottom plate sn) / XPD vss pd (photodiode, anode the substrate)

Floorplan (y up): the vss rail and substrate tap on the bottom edge; the photodiode on the left;
right of it one row of transistors: the PMOS switches RST (nearest the photodiode) and SH in one
n-well with its n-tap (tied to vdd with SF's drain), then the NMOS SF and SEL. Above the row and
the photodiode run the horizontal met1 lines rst, sh, row and vrst, and the vdd rail on the top
edge; col is one met2 line crossing the cell vertically on the right.
The storage node sn (SH drain, SF gate) climbs to metal 3, the bottom plate of the MIM capacitor
CSN, which lies over the transistors; its top plate (capm) joins metal 4 through via3 cuts. That
metal 4 is the light shield: one plate over every sn shape grown by the kit file's margin, tied
to the vss rail through a via stack below the MIM; metal 4 is drawn nowhere else.

Each step is a named function or constant so that a planted fault is a small patch:
`wire_sh_to_pd` (the sample switch's join to the photodiode net), `PD_TO_WELL_SPACING_UM`,
`DEVICE_GAP_UM`, `draw_shield`, `tie_shield_to_vss`, `route_row`, `route_col`, `route_vdd`,
`route_vrst`.
"""
import math

from layout import devices as dev
from layout import rules as R
from layout.geometry import Drawing, LayoutError, Rect, snap_up, to_nm
from layout.floorplan import mos_size_nm, wl_nm

CELL = "pixel"
# The pins in .subckt order: `port make N` gives pin N its place in the extracted .subckt line.
PORTS = ("vdd", "vrst", "rst", "sh", "row", "col", "pd", "vss")
SN = "sn"                      # internal label on the storage node

# Photodiode (n+ diffusion) to the n-well of the reset switch. Below 0.34 um it breaks Magic's
# diff/tap.9 "N-Diffusion spacing to N-well".
PD_TO_WELL_SPACING_UM = 0.60
DEVICE_GAP_UM = 0.40           # diffusion to diffusion between two transistors of one kind
                               # (diff/tap.15a: 0.30)
TAP_GAP_UM = 0.30              # SH diffusion to the n-tap (diff/tap.3, MV diffusion to tap: 0.27)
WELL_TO_NMOS_UM = 0.40         # n-well to the SF diffusion (diff/tap.9: 0.34)
EDGE_UM = 0.30                 # diffusion to the cell edge (neighbours keep 0.60 between them)
RAIL_W_UM = 0.48               # vdd and vss rails (met1)
LINE_W_UM = 0.30               # rst, sh, row, vrst lines (met1)
LINE_PITCH_UM = 0.60
FIRST_LINE_ABOVE_UM = 0.50     # top of the device row and of the photodiode to the rst line's centre
LOW_WIRE_BELOW_DIFF_UM = 0.30  # device row bottom to the centre of the pd and sn li wires
TAP_TO_PD_UM = 0.39            # tap strip to photodiode (diff/tap.3: 0.27)
TAP_FROM_EDGE_UM = 0.14        # tap strip above the bottom edge: a row mirrored onto this one
                               # puts its strip 0.28 away (diff/tap.3: 0.27)
TAP_H = R.LICON + 2 * R.TAP_ENC_LICON_SIDE   # tap strip height (0.34 um)
SHIELD_TO_PD_UM = 0.10         # metal 4 stays this far right of the photodiode
SHIELD_FROM_EDGE_UM = 0.20     # metal 4 to the cell edge (a neighbour's 0.40 away: met4.5b)
TIE_Y_UM = 0.40                # centre of the shield's tie pad (met3) above the bottom edge
TIE_PAD_W_UM = 0.70            # the tie pad: 0.70 x 0.38 um, above the met3 minimum area
TIE_PAD_H_UM = 0.38
DEVICES = ("rst", "sh", "sf", "sel")   # left to right
KINDS = {"rst": "pmos", "sh": "pmos", "sf": "nmos", "sel": "nmos"}


def pd_sides_nm(area_um2, perim_um):
    """Sides (w, h), w <= h, of the rectangle with the given area and perimeter, on the grid.
    Upright, so that the device row beside it has the most height."""
    half = perim_um / 2
    disc = half * half - 4 * area_um2
    if area_um2 <= 0 or disc < -1e-9:
        raise LayoutError(f"no rectangle has area {area_um2} um^2 and perimeter {perim_um} um")
    root = math.sqrt(max(disc, 0.0))
    w_um, h_um = (half - root) / 2, (half + root) / 2
    w, h = (int(round(v * 1000 / 5)) * 5 for v in (w_um, h_um))
    area, perim = w * h / 1e6, 2 * (w + h) / 1e3
    if abs(area - area_um2) > 0.005 * area_um2 or abs(perim - perim_um) > 0.005 * perim_um:
        raise LayoutError(f"photodiode {w} x {h} nm misses area {area_um2} / perim {perim_um} "
                          "by more than 0.5 % on the grid")
    return w, h


def mim_size_nm(sizes, name="csn"):
    """(W, L) in nm of the MIM capacitor: W its horizontal side, L its vertical (as Magic
    extracts them)."""
    w, l = wl_nm(sizes, name)
    if min(w, l) < R.CAPM_W:
        raise LayoutError(f"sizes.pixel.{name}: {w} x {l} nm is below the MIM width rule "
                          f"({R.CAPM_W} nm, capm.1)")
    return w, l


# --- placement -----------------------------------------------------------------------------

def place_photodiode(d, sizes):
    pd = sizes.get("pd")
    numeric = isinstance(pd, dict) and all(isinstance(pd.get(k), (int, float))
                                           for k in ("area", "perim"))
    if not numeric:
        raise LayoutError("sizes.pixel.pd: needs numeric area and perim")
    pw, ph = pd_sides_nm(pd["area"], pd["perim"])
    y0 = to_nm(TAP_FROM_EDGE_UM) + TAP_H + to_nm(TAP_TO_PD_UM)
    return dev.photodiode(d, to_nm(EDGE_UM), y0, pw, ph, "pd")


def plan_heights(pd):
    """Heights fixed from the bottom up: the shield's tie pad, the MIM's lower edge (the rule
    distance above the pad), the sn via2 under it and the li wires, the device row.
    Returns {"tie": (tie pad rect centre y), "capm_y0", "low_y", "row_y"}."""
    tie_y = to_nm(TIE_Y_UM)
    pad_top = tie_y + to_nm(TIE_PAD_H_UM) // 2
    capm_y0 = pad_top + R.M3_TO_CAPM
    low_y = capm_y0 - R.VIA2_TO_CAPM - R.VIA2 // 2
    lowest = pd.y0 + R.DIFF_ENC_LICON + R.LICON // 2
    if low_y < lowest:
        raise LayoutError(f"the photodiode's contact at {low_y} nm would lie below its bottom "
                          f"edge ({pd.y0} nm) with the contact's enclosure")
    return {"tie_y": tie_y, "capm_y0": capm_y0, "low_y": low_y,
            "row_y": low_y + to_nm(LOW_WIRE_BELOW_DIFF_UM)}


def place_devices(d, sizes, pd, row_y):
    """The four transistors in a row right of the photodiode, bottoms level at row_y; the PMOS
    pair in an n-well with its n-tap right of SH. Returns (mos, tap, tap li pad, well)."""
    dims = {n: mos_size_nm(sizes, n) for n in DEVICES}
    terminals = {"rst": ("vrst", "rst", "pd"), "sh": ("pd", "sh", SN),
                 "sf": ("vdd", SN, "sfo"), "sel": ("sfo", "row", "col")}
    well_x0 = pd.x1 + to_nm(PD_TO_WELL_SPACING_UM)
    x = well_x0 + R.NWELL_ENC_MV_PDIFF
    mos = {}
    for name in ("rst", "sh"):
        w, l = dims[name]
        left, gate, right = terminals[name]
        mos[name] = dev.mos_hv(d, f"X{name.upper()}", KINDS[name], x, row_y, w, l, left, gate,
                               right)
        x = mos[name].diff.x1 + to_nm(DEVICE_GAP_UM)
    tap_h = max(dims["rst"][0], dims["sh"][0], R.LICON + 2 * R.TAP_ENC_LICON)
    tap, tap_li = dev.ntap_column(d, mos["sh"].diff.x1 + to_nm(TAP_GAP_UM), row_y, tap_h, "vdd")
    inner = tap
    for name in ("rst", "sh"):
        inner = inner.union(mos[name].diff)
    well = dev.nwell(d, Rect(well_x0, inner.y0 - R.NWELL_ENC_MV_PDIFF,
                             tap.x1 + R.NWELL_ENC_MV_NTAP, inner.y1 + R.NWELL_ENC_MV_PDIFF),
                     "vdd", "n-well of RST and SH")
    x = well.x1 + to_nm(WELL_TO_NMOS_UM)
    for name in ("sf", "sel"):
        w, l = dims[name]
        left, gate, right = terminals[name]
        mos[name] = dev.mos_hv(d, f"X{name.upper()}", KINDS[name], x, row_y, w, l, left, gate,
                               right)
        x = mos[name].diff.x1 + to_nm(DEVICE_GAP_UM)
    return mos, tap, tap_li, well


def frame(pd, mos, well, shield):
    """Cell outline and the heights of the rails and lines."""
    top_of_row = max(max(m.diff.y1 for m in mos.values()), well.y1 - R.NWELL_ENC_MV_PDIFF)
    first = max(top_of_row, pd.y1) + to_nm(FIRST_LINE_ABOVE_UM)
    pitch = to_nm(LINE_PITCH_UM)
    lines = {name: first + i * pitch for i, name in enumerate(("rst", "sh", "row", "vrst"))}
    rail = to_nm(RAIL_W_UM)
    edge = to_nm(SHIELD_FROM_EDGE_UM)
    height = snap_up(max(lines["vrst"] + to_nm(LINE_W_UM) // 2 + pitch - to_nm(LINE_W_UM) + rail,
                         shield.y1 + edge))
    width = max(mos["sel"].diff.x1 + to_nm(EDGE_UM), shield.x1 + edge)
    if shield.y0 < edge:
        raise LayoutError(f"the shield's lower edge ({shield.y0} nm) is closer than {edge} nm "
                          "to the cell's bottom edge")
    return {"cell": Rect(0, 0, width, height), "lines": lines,
            "vss_y": rail // 2, "vdd_y": height - rail // 2}


# --- rails, lines and taps ----------------------------------------------------------------

def draw_rails(d, f):
    cell, rail = f["cell"], to_nm(RAIL_W_UM)
    d.paint("metal1", Rect(0, 0, cell.x1, rail), "vss", "vss rail")
    d.paint("metal1", Rect(0, cell.y1 - rail, cell.x1, cell.y1), "vdd", "vdd rail")
    edge = to_nm(EDGE_UM)
    tap = dev.tap_strip(d, edge, cell.x1 - edge, to_nm(TAP_FROM_EDGE_UM), "vss")
    if tap.y1 > rail:
        raise LayoutError(f"tap strip top {tap.y1} nm is above the vss rail ({rail} nm)")


def draw_line(d, f, net):
    y, half = f["lines"][net], to_nm(LINE_W_UM) // 2
    return d.paint("metal1", Rect(0, y - half, f["cell"].x1, y + half), net, f"{net} line")


def gate_to_line(d, f, mos, net):
    """Gate poly up to its line, with a poly contact and an mcon onto the line."""
    y = f["lines"][net]
    dev.gate_to(d, mos, y, f"{mos.name} gate to {net}")
    d.paint("viali", Rect.around(mos.gate.cx, y, R.MCON, R.MCON), net, f"{mos.name} gate mcon")


def route_rst(d, f, mos):
    draw_line(d, f, "rst")
    gate_to_line(d, f, mos["rst"], "rst")


def route_sh(d, f, mos):
    draw_line(d, f, "sh")
    gate_to_line(d, f, mos["sh"], "sh")


def route_row(d, f, mos):
    """Row select: the row line (met1) and the SEL gate onto it."""
    draw_line(d, f, "row")
    gate_to_line(d, f, mos["sel"], "row")


def route_vrst(d, f, mos):
    """RST source (left contact) up to the vrst line through a met2 strap."""
    line = draw_line(d, f, "vrst")
    ct = mos["rst"].left
    strap_up(d, ct.cx, ct.cy, line.cy, "vrst", "RST source to vrst")


def route_vdd(d, f, mos):
    """SF drain (left contact, joined in li to the n-tap) up to the vdd rail through a met2
    strap."""
    ct = mos["sf"].left
    strap_up(d, ct.cx, ct.cy, f["vdd_y"], "vdd", "SF drain to vdd")


def strap_up(d, x, y_from, y_to, net, role):
    dev.stack_li_to_m2(d, x, y_from, net, role)
    dev.via1(d, x, y_to, net, role)
    ext = R.VIA1 // 2 + R.M2_ENC_VIA1_DIR
    d.paint("metal2", Rect(x - R.VIA1 // 2, min(y_from, y_to) - ext, x + R.VIA1 // 2,
                           max(y_from, y_to) + ext), net, f"{role} met2 strap")


def route_col(d, f, mos):
    """Column line: one met2 line across the cell; SEL source (right contact) onto it."""
    ct = mos["sel"].right
    half = R.VIA1 // 2
    d.paint("metal2", Rect(ct.cx - half, 0, ct.cx + half, f["cell"].y1), "col", "col line")
    dev.stack_li_to_m2(d, ct.cx, ct.cy, "col", "SEL source to col")
    return ct.cx


# --- local wiring -----------------------------------------------------------------------

def wire_pd_to_rst(d, low_y, pd, mos):
    """Photodiode cathode to the RST drain (right contact), under the device row in li."""
    rst = mos["rst"].right
    cx = pd.x1 - R.DIFF_ENC_LICON - R.LICON // 2
    dev.diode_contact(d, pd, cx, low_y, "pd", "photodiode cathode")
    dev.li_path(d, "pd", "pd wire", (cx, low_y), (rst.cx, low_y),
                (rst.cx, mos["rst"].right_pad.y0))


def wire_sh_to_pd(d, mos):
    """The sample switch SH joins the photodiode net: li from the RST drain to the SH source."""
    a, b = mos["rst"].right_pad, mos["sh"].left_pad
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    dev.li_path(d, "pd", "SH source to pd", (a.cx, y), (b.cx, y))


def wire_sn(d, low_y, mos):
    """Storage node: SH drain (right contact) down and across to the SF gate in li, and up from
    the corner under SH through mcon, via1 and via2 to metal 3 (the MIM's bottom plate).
    Returns the via2's point."""
    sh, sf = mos["sh"], mos["sf"]
    dev.gate_to(d, sf, low_y, "SF gate to sn")
    x = sh.right.cx
    dev.li_path(d, SN, "sn wire", (x, sh.right_pad.y0), (x, low_y), (sf.gate.cx, low_y))
    dev.stack_li_to_m2(d, x, low_y, SN, "sn up to the MIM")
    dev.via2(d, x, low_y, SN, "sn up to the MIM")
    landing = R.VIA2 + 2 * R.M3_ENC_VIA2
    d.paint("metal3", Rect.around(x, low_y, landing, landing), SN, "sn via2 landing")
    return x, low_y


def wire_sfo(d, mos):
    """Follower output: SF source (right contact) to SEL drain (left contact), in li."""
    a, b = mos["sf"].right_pad, mos["sel"].left_pad
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    dev.li_path(d, "sfo", "sfo wire", (a.cx, y), (b.cx, y))


def wire_tap_to_vdd(d, tap_li, mos):
    """The n-tap (the PMOS wells' vdd) to the SF drain (left contact), in li."""
    b = mos["sf"].left_pad
    y = (max(tap_li.y0, b.y0) + min(tap_li.y1, b.y1)) // 2
    dev.li_path(d, "vdd", "n-tap to SF drain", (tap_li.cx, y), (b.cx, y))


# --- the MIM capacitor and the light shield -----------------------------------------------

def draw_mim(d, sizes, pd, capm_y0, margin_nm):
    """CSN: its capm W x L (the kit's csn w along x, l along y) with its lower edge at capm_y0,
    its bottom plate's left edge margin_nm plus SHIELD_TO_PD_UM right of the photodiode, so that
    the shield over it stays off the photodiode. Returns the bottom plate (net sn)."""
    w, l = mim_size_nm(sizes)
    x0 = pd.x1 + to_nm(SHIELD_TO_PD_UM) + margin_nm + R.M3_ENC_CAPM
    plate = dev.mim_cap(d, Rect(x0, capm_y0, x0 + w, capm_y0 + l), SN, "vss", "CSN")
    landing = next(s.rect for s in d.on_net(SN) if s.role == "sn via2 landing")
    if not (plate.x0 <= landing.x0 and landing.x1 <= plate.x1 and landing.y1 > plate.y0):
        raise LayoutError(f"the MIM's bottom plate {plate} does not reach the sn via2 "
                          f"{landing}: csn is too narrow for this row")
    return plate


def draw_shield(d, shield_layer, margin_nm, tie, pd):
    """Metal 4 over every shape of the sn net grown by the margin and over the tie's via3: one
    plate, tied to vss through the tie and joined to the MIM's top plate by its via3 cuts."""
    box = None
    for s in d.on_net(SN):
        grown = s.rect.grow(margin_nm)
        box = grown if box is None else box.union(grown)
    if box is None:
        raise LayoutError("no sn shapes to shield")
    box = box.union(tie.grow(R.M4_ENC_VIA3))
    if box.x0 < pd.x1 and box.y1 > pd.y0 and box.y0 < pd.y1:
        raise LayoutError(f"the shield {box} would cover the photodiode {pd}")
    return d.paint(shield_layer, box, "vss", "light shield")


def tie_shield_to_vss(d, x, tie_y):
    """The shield's tie to the vss rail, under the MIM: via1 on the rail, a met2 strap up, via2
    into a met3 pad (the MIM's rule distance below it), via3 up to the shield. Returns the
    via3."""
    rail_y = to_nm(RAIL_W_UM) // 2
    dev.via1(d, x, rail_y, "vss", "shield tie")
    dev.via2(d, x, tie_y, "vss", "shield tie")
    d.paint("metal2", Rect(x - R.VIA2 // 2, rail_y, x + R.VIA2 // 2, tie_y), "vss",
            "shield tie met2 strap")
    pad = Rect.around(x, tie_y, to_nm(TIE_PAD_W_UM), to_nm(TIE_PAD_H_UM))
    if pad.w * pad.h < R.M3_AREA_NM2:
        raise LayoutError(f"shield tie pad {pad} is below the met3 minimum area")
    d.paint("metal3", pad, "vss", "shield tie met3 pad")
    dev.via3(d, x, tie_y, "vss", "shield tie")
    return Rect.around(x, tie_y, R.VIA3, R.VIA3)


# --- labels -----------------------------------------------------------------------------

def add_labels(d, f, pd, low_y, col_x):
    cell = f["cell"]
    mid = cell.x1 // 2
    at = {
        "vdd": ("metal1", mid, f["vdd_y"]),
        "vrst": ("metal1", mid, f["lines"]["vrst"]),
        "rst": ("metal1", mid, f["lines"]["rst"]),
        "sh": ("metal1", mid, f["lines"]["sh"]),
        "row": ("metal1", mid, f["lines"]["row"]),
        "col": ("metal2", col_x, cell.cy),
        "pd": ("locali", pd.x1 - R.DIFF_ENC_LICON - R.LICON // 2, low_y),
        "vss": ("metal1", mid, f["vss_y"]),
    }
    for index, net in enumerate(PORTS, start=1):
        layer, x, y = at[net]
        d.label(net, layer, Rect.around(x, y, 10, 10), port=index)
    sn_wire = [s.rect for s in d.on_net(SN) if s.role == "sn wire"]
    d.label(SN, "locali", Rect.around(sn_wire[-1].cx, sn_wire[-1].cy, 10, 10))


# --- the cell ---------------------------------------------------------------------------

def pixel_drawing(kit):
    """Draw the pixel from the kit's size set; return the Drawing."""
    sizes = kit["sizes"]["pixel"]
    shield_cfg = kit["layout"]["shield"]
    margin = to_nm(shield_cfg["margin_um"])
    d = Drawing(CELL)
    pd = place_photodiode(d, sizes)
    h = plan_heights(pd)
    mos, tap, tap_li, well = place_devices(d, sizes, pd, h["row_y"])
    wire_pd_to_rst(d, h["low_y"], pd, mos)
    wire_sh_to_pd(d, mos)
    sn_x, _ = wire_sn(d, h["low_y"], mos)
    wire_sfo(d, mos)
    wire_tap_to_vdd(d, tap_li, mos)
    draw_mim(d, sizes, pd, h["capm_y0"], margin)
    tie = tie_shield_to_vss(d, sn_x, h["tie_y"])
    shield = draw_shield(d, shield_cfg["magic"], margin, tie, pd)
    f = frame(pd, mos, well, shield)
    draw_rails(d, f)
    route_rst(d, f, mos)
    route_sh(d, f, mos)
    route_row(d, f, mos)
    route_vrst(d, f, mos)
    route_vdd(d, f, mos)
    col_x = route_col(d, f, mos)
    add_labels(d, f, pd, h["low_y"], col_x)
    return d
