"""The Rastel pixel on sky130A, drawn from the kit's size set as a Magic Tcl script.

    .subckt pixel vdd vrst rst sh row col pd vss
    XRST vrst rst pd vss / XSH pd sh sn vss / XSF vdd sn sfo vss / XSEL sfo row col vss
    XPD vss pd (photodiode, anode on the substrate)

Floorplan (y up): the vss rail and substrate tap on the bottom edge; the photodiode on the left;
the four nfets in one row to its right, RST nearest to it; above them the horizontal met1 lines
rst, sh, row and vrst, and the vdd rail on the top edge; col is one met2 line crossing the cell
vertically on the right. The storage node sn (SH source, SF gate) lies under a met3 light shield
tied to vss; met3 is drawn nowhere else.

Each step is a named function or constant so that a planted fault is a small patch:
`wire_sh_to_pd` (the sample switch's join to the photodiode net), `PD_TO_RST_SPACING_UM`,
`draw_shield`, `tie_shield_to_vss`, `route_row`, `route_col`.
"""
import math

from layout import devices as dev
from layout import rules as R
from layout.geometry import Drawing, GeometryError, LayoutError, Rect, snap_up, to_nm

CELL = "pixel"
# The pins in .subckt order: `port make N` gives pin N its place in the extracted .subckt line.
PORTS = ("vdd", "vrst", "rst", "sh", "row", "col", "pd", "vss")
SN = "sn"                      # internal label on the storage node

# Photodiode (LV n+ diffusion) to the RST diffusion (MV). Below 0.27 um it breaks Magic's
# diff/tap.3 "LV to MV Diffusion spacing" (the KLayout deck flags it as difftap.3).
PD_TO_RST_SPACING_UM = 0.60
DEVICE_GAP_UM = 0.40           # diffusion to diffusion between the nfets (diff/tap.15a: 0.30)
EDGE_UM = 0.30                 # diffusion to the cell edge (neighbours keep 0.60 between them)
RAIL_W_UM = 0.48               # vdd and vss rails (met1)
LINE_W_UM = 0.30               # rst, sh, row, vrst lines (met1)
LINE_PITCH_UM = 0.60
FIRST_LINE_ABOVE_DIFF_UM = 0.50  # tallest device's diffusion top to the centre of the rst line
LOW_WIRE_BELOW_DIFF_UM = 0.30    # device row bottom to the centre of the pd and sn li wires
TAP_TO_PD_UM = 0.39            # tap strip to photodiode (diff/tap.3: 0.27)
TAP_FROM_EDGE_UM = 0.14        # tap strip above the bottom edge: a row mirrored onto this one
                               # puts its strip 0.28 away (diff/tap.3: 0.27)
TAP_H = R.LICON + 2 * R.TAP_ENC_LICON_SIDE   # tap strip height (0.34 um)
DEVICES = ("rst", "sh", "sf", "sel")   # left to right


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


def mos_size_nm(sizes, name):
    """(W, L) in nm of one pixel nfet from the kit's size set."""
    size = sizes.get(name)
    if not isinstance(size, dict) or "w" not in size or "l" not in size:
        raise LayoutError(f"sizes.pixel.{name}: needs w and l")
    if size.get("nf", 1) != 1:
        raise LayoutError(f"sizes.pixel.{name}: nf={size['nf']}; this generator draws one finger")
    try:
        return to_nm(size["w"]), to_nm(size["l"])
    except (GeometryError, TypeError, ValueError) as err:
        raise LayoutError(f"sizes.pixel.{name}: {err}") from err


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


def place_devices(d, sizes, pd):
    """The four nfets in a row right of the photodiode, tops level with the photodiode's top."""
    dims = {n: mos_size_nm(sizes, n) for n in DEVICES}
    y_row = pd.y1 - max(w for w, _ in dims.values())
    room = y_row - to_nm(LOW_WIRE_BELOW_DIFF_UM) - R.LICON // 2 - R.DIFF_ENC_LICON - pd.y0
    if room < 0:
        raise LayoutError(f"the photodiode ({pd.h} nm tall) is too short for the device row "
                          f"beside it and its contact: {-room} nm missing")
    terminals = {"rst": ("vrst", "rst", "pd"), "sh": ("pd", "sh", SN),
                 "sf": ("vdd", SN, "sfo"), "sel": ("sfo", "row", "col")}
    x = pd.x1 + to_nm(PD_TO_RST_SPACING_UM)
    mos = {}
    for name in DEVICES:
        w, l = dims[name]
        left, gate, right = terminals[name]
        mos[name] = dev.nfet_hv(d, f"X{name.upper()}", x, y_row, w, l, left, gate, right)
        x = mos[name].diff.x1 + to_nm(DEVICE_GAP_UM)
    return mos


def frame(pd, mos):
    """Cell outline and the heights of the rails and lines."""
    top_of_row = max(m.diff.y1 for m in mos.values())
    first = top_of_row + to_nm(FIRST_LINE_ABOVE_DIFF_UM)
    pitch = to_nm(LINE_PITCH_UM)
    lines = {name: first + i * pitch for i, name in enumerate(("rst", "sh", "row", "vrst"))}
    rail = to_nm(RAIL_W_UM)
    height = snap_up(lines["vrst"] + to_nm(LINE_W_UM) // 2 + pitch - to_nm(LINE_W_UM) + rail)
    width = mos["sel"].diff.x1 + to_nm(EDGE_UM)
    return {"cell": Rect(0, 0, width, height), "lines": lines,
            "vss_y": rail // 2, "vdd_y": height - rail // 2,
            "low_y": min(m.diff.y0 for m in mos.values()) - to_nm(LOW_WIRE_BELOW_DIFF_UM)}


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
    """RST drain (left contact) up to the vrst line through a met2 strap."""
    line = draw_line(d, f, "vrst")
    ct = mos["rst"].left
    strap_up(d, ct.cx, ct.cy, line.cy, "vrst", "RST drain to vrst")


def route_vdd(d, f, mos):
    """SF drain (left contact) up to the vdd rail through a met2 strap."""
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

def wire_pd_to_rst(d, f, pd, mos):
    """Photodiode cathode to the RST source (right contact), under the device row in li."""
    rst = mos["rst"].right
    y = f["low_y"]
    cx = pd.x1 - R.DIFF_ENC_LICON - R.LICON // 2
    dev.diode_contact(d, pd, cx, y, "pd", "photodiode cathode")
    dev.li_path(d, "pd", "pd wire", (cx, y), (rst.cx, y), (rst.cx, mos["rst"].right_pad.y0))


def wire_sh_to_pd(d, f, mos):
    """The sample switch SH joins the photodiode net: li from the RST source to the SH drain."""
    a, b = mos["rst"].right_pad, mos["sh"].left_pad
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    dev.li_path(d, "pd", "SH drain to pd", (a.cx, y), (b.cx, y))


def wire_sn(d, f, mos):
    """Storage node: SH source (right contact) down and across to the SF gate, in li."""
    sh, sf = mos["sh"], mos["sf"]
    y = f["low_y"]
    dev.gate_to(d, sf, y, "SF gate to sn")
    dev.li_path(d, SN, "sn wire", (sh.right.cx, sh.right_pad.y0), (sh.right.cx, y), (sf.gate.cx, y))


def wire_sfo(d, f, mos):
    """Follower output: SF source (right contact) to SEL drain (left contact), in li."""
    a, b = mos["sf"].right_pad, mos["sel"].left_pad
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    dev.li_path(d, "sfo", "sfo wire", (a.cx, y), (b.cx, y))


# --- light shield -------------------------------------------------------------------------

def draw_shield(d, f, shield_layer, margin_nm):
    """met3 over every shape of the sn net with the margin, tied to the vss rail by a via stack."""
    box = None
    for s in d.on_net(SN):
        box = s.rect if box is None else box.union(s.rect)
    if box is None:
        raise LayoutError("no sn shapes to shield")
    shield = d.paint(shield_layer, box.grow(margin_nm), "vss", "light shield")
    tie_shield_to_vss(d, f, shield)
    return shield


def tie_shield_to_vss(d, f, shield):
    """The shield's tie to the vss rail: via2 in the shield's lower edge, a met2 strap down,
    via1 onto the rail."""
    x = shield_tie_x(d)
    y = shield.y0 + R.M3_ENC_VIA2 + R.VIA2 // 2
    dev.via2(d, x, y, "vss", "shield tie")
    strap_down = Rect(x - R.VIA2 // 2, f["vss_y"] - R.VIA1 // 2 - R.M2_ENC_VIA1_DIR,
                      x + R.VIA2 // 2, y)
    d.paint("metal2", strap_down, "vss", "shield tie met2 strap")
    dev.via1(d, x, f["vss_y"], "vss", "shield tie")


def shield_tie_x(d):
    """x of the shield's tie to vss: under the SH source contact (clear of the other straps)."""
    sh_source = [s.rect for s in d.on_net(SN) if s.layer == "mvndiffc"]
    if not sh_source:
        raise LayoutError("no SH source contact found for the shield tie")
    return sh_source[0].cx


# --- labels -----------------------------------------------------------------------------

def add_labels(d, f, pd, col_x):
    cell = f["cell"]
    mid = cell.x1 // 2
    at = {
        "vdd": ("metal1", mid, f["vdd_y"]),
        "vrst": ("metal1", mid, f["lines"]["vrst"]),
        "rst": ("metal1", mid, f["lines"]["rst"]),
        "sh": ("metal1", mid, f["lines"]["sh"]),
        "row": ("metal1", mid, f["lines"]["row"]),
        "col": ("metal2", col_x, cell.cy),
        "pd": ("locali", pd.x1 - R.DIFF_ENC_LICON - R.LICON // 2, f["low_y"]),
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
    d = Drawing(CELL)
    pd = place_photodiode(d, sizes)
    mos = place_devices(d, sizes, pd)
    f = frame(pd, mos)
    draw_rails(d, f)
    route_rst(d, f, mos)
    route_sh(d, f, mos)
    route_row(d, f, mos)
    route_vrst(d, f, mos)
    route_vdd(d, f, mos)
    col_x = route_col(d, f, mos)
    wire_pd_to_rst(d, f, pd, mos)
    wire_sh_to_pd(d, f, mos)
    wire_sn(d, f, mos)
    wire_sfo(d, f, mos)
    draw_shield(d, f, shield_cfg["magic"], to_nm(shield_cfg["margin_um"]))
    add_labels(d, f, pd, col_x)
    return d
