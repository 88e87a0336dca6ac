"""Devices and contact stacks for a kit laid out with KLayout (ihp-sg13g2).

Single devices come from the kit's PCell library (layout.klayout.pcell_library, SG13_dev),
loaded in-process from its python folder as the kit's own KLayout start-up macro does
(libs.tech/klayout/tech/pymacros/autorun.lym: two folders on sys.path, then
`import sg13g2_pycell_lib`, which registers the library): nmosHV, pmosHV and cmim. Each PCell
variant is read back after it is made: its shapes (strips, gate, plates) place the wiring, and a
variant that did not draw the W and L asked for (a PCell clamps a size below its minimum to the
minimum) is a LayoutError.

The photodiode is not the dantenna PCell: that PCell covers the whole diode with Metal1 and a
contact array (it is an antenna diode), so no light would reach it. It is drawn here from the
PCell's own recipe (dantenna_code.py: the N+ Activ W x L, the Recog.diode marker over it grown by
techParams dantenna_dov) with one contact and a small Metal1 pad; the kit's LVS deck extracts it
as dantenna from the same layers.

Everything else (wires, vias, taps, wells, the thick-oxide region, the shield, labels) is this
project's drawing, on figures derived from the kit's rule table (Figures).
"""
import importlib
import math
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from kits.load import pdk_root
from layout.geometry import GRID_NM, Drawing, LayoutError, Rect, Shape, snap_up
from layout.kit_layers import klayout_section


def _db():
    try:
        import klayout.db as db
    except ImportError as err:
        raise LayoutError("klayout.db is not importable (python3 -m pip install klayout, or "
                          "run under $PYTHON_EXE)") from err
    return db


def load_pcell_library(kit):
    """The kit's PCell library (a klayout.db.Library), registered on first use."""
    db = _db()
    sec = klayout_section(kit)
    name = sec.get("pcell_library")
    if not name:
        raise LayoutError(f"kit {kit['kit']}: layout.klayout.pcell_library missing")
    lib = db.Library.library_by_name(name)
    if lib is None:
        root = Path(pdk_root()) / kit["pdk_dir"]
        for rel in sec.get("pcell_paths") or ():
            folder = root / rel
            if not folder.is_dir():
                raise LayoutError(f"kit {kit['kit']}: PCell folder {rel} not found")
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        # The kit's module writes preprocessed copies of some PCell sources into the temp
        # folder under fixed names and deletes them: a folder of its own per load keeps two
        # processes loading at once apart.
        saved, private = tempfile.tempdir, tempfile.mkdtemp(prefix="rastel-pcells-")
        tempfile.tempdir = private
        try:
            importlib.import_module(sec["pcell_module"])
        except (Exception, SystemExit) as err:   # the kit's module exits on a failed PCell
            raise LayoutError(f"kit {kit['kit']}: PCell module {sec.get('pcell_module')} "
                              f"did not load: {err!r}") from err
        finally:
            tempfile.tempdir = saved
            shutil.rmtree(private, ignore_errors=True)
        lib = db.Library.library_by_name(name)
    if lib is None:
        raise LayoutError(f"kit {kit['kit']}: PCell library {name} not registered")
    return lib


# --- rule figures -----------------------------------------------------------------------------

# Each figure the generator draws to: (the DRC rule key in the kit's rule table, the margin in
# nm added to it). Cuts are drawn at their rule (the kit's cuts have one size); enclosures,
# widths and spaces at the rule or a little above it.
FIGURE_RULES = {
    "cont": ("Cnt_a", 0),               # Cnt.a: Cont 0.16 x 0.16 (min and max)
    "cont_space": ("Cnt_b", 0),         # Cnt.b
    "via": ("V1_a", 0),                 # V1.a: Via1 0.19 x 0.19 (Vn.a: Via2..Via4 the same)
    "topvia1": ("TV1_a", 0),            # TV1.a: TopVia1 0.42 x 0.42
    "act_enc_cont": ("Cnt_c", 0),       # Cnt.c: Activ enclosure of Cont
    "poly_enc_cont": ("Cnt_d", 0),      # Cnt.d: GatPoly enclosure of Cont
    "gate_cont_to_activ": ("Cnt_e", 60),  # Cnt.e: Cont on GatPoly to Activ
    "m1_enc_cont": ("M1_c1", 0),        # M1.c1: Metal1 endcap enclosure of Cont (all sides)
    "m1_enc_via": ("V1_c1", 0),         # V1.c1: Metal1 endcap enclosure of Via1 (all sides)
    "mn_enc_via": ("Vn_c1", 0),         # Vn.c1: Metal2..5 endcap enclosure of a via
    "m1_w": ("M1_a", 0),                # M1.a
    "m1_space": ("M1_b", 20),           # M1.b: 0.18, drawn 0.20
    "m1_wide_space": ("M1_e", 0),       # M1.e: space beside a line wider than M1_e_w
    "mn_space": ("Mn_b", 0),            # Mn.b: Metal2..5 space
    "mn_wide_space": ("Mn_e", 0),       # Mn.e: space beside a metal wider than Mn_e_w
    "m1_area": ("M1_d", 0),             # M1.d: Metal1 area (um^2 in the table; here nm^2)
    "mn_area": ("Mn_d", 0),             # Mn.d: Metal2..5 area (um^2 in the table; here nm^2)
    "m5_enc_topvia1": ("TV1_c", 0),     # TV1.c: Metal5 enclosure of TopVia1
    "tm1_enc_topvia1": ("TV1_d", 0),    # TV1.d: TopMetal1 enclosure of TopVia1
    "act_space": ("Act_b", 0),          # Act.b
    "nw_enc_pact": ("NW_c1", 0),        # NW.c1: NWell enclosure of P+Activ inside ThickGateOx
    "nw_to_nact": ("NW_d1", 0),         # NW.d1: NWell to N+Activ inside ThickGateOx
    "nw_enc_ntap": ("NW_e1", 0),        # NW.e1: NWell enclosure of its tie inside ThickGateOx
    "tgo_to_activ": ("TGO_b", 0),       # TGO.b: ThickGateOx to Activ outside it
    "tgo_over_activ": ("TGO_a", 0),     # TGO.a: ThickGateOx extension over Activ
    "psd_enc_ptap": ("pSD_c1", 0),      # pSD.c1: pSD enclosure of P+Activ in PWell
    "psd_enc_pact": ("pSD_c", 0),       # pSD.c: pSD enclosure of P+Activ in NWell (PCell's)
    "psd_to_ntap": ("pSD_d1", 0),       # pSD.d1: pSD to N+Activ in NWell
    "psd_to_nact": ("pSD_d", 0),        # pSD.d: pSD to unrelated N+Activ in PWell
    "mim_w": ("Mim_a", 0),              # MIM.a: MIM width
    "m5_enc_mim": ("Mim_c", 0),         # MIM.c: Metal5 enclosure of MIM (the PCell's)
    "tm1_w": ("TM1_a", 0),              # TM1.a
}


class Figures:
    """The drawn figures in nm (area figures in nm^2), each from the kit's rule table."""

    def __init__(self, rules):
        self.rules = rules
        self.v = {}
        for name, (key, margin) in FIGURE_RULES.items():
            if name.endswith("_area"):
                self.v[name] = round(rules.um(key) * 1e6) + margin
            else:
                self.v[name] = rules.nm(key) + margin
        v = self.v
        # Derived figures: pads over a cut with the endcap enclosure on every side.
        v["cont_pad"] = v["cont"] + 2 * v["m1_enc_cont"]
        v["via_pad"] = v["via"] + 2 * max(v["m1_enc_via"], v["mn_enc_via"])
        # A via pad that may stand alone (in a stack, or on a short strip) meets the metal
        # area rule by itself.
        side = max(v["via_pad"], snap_up(math.ceil(math.sqrt(v["mn_area"]))))
        v["stack_pad"] = side + side % (2 * GRID_NM)
        side = max(v["via_pad"], snap_up(math.ceil(math.sqrt(v["m1_area"]))))
        v["m1_via_pad"] = side + side % (2 * GRID_NM)
        v["m5_topvia1_pad"] = v["topvia1"] + 2 * v["m5_enc_topvia1"]
        v["line_w"] = max(300, v["cont_pad"])            # rst, sh, row, vrst lines (Metal1)
        v["line_pitch"] = v["line_w"] + max(v["m1_space"], v["m1_wide_space"])
        v["low_wire_w"] = v["cont_pad"]                  # pd and sn wires under the row
        v["rail_w"] = 480                                # vdd and vss rails (Metal1)
        v["strap_w"] = v["via_pad"]                      # Metal2 straps
        if v["line_w"] < v["m1_w"] or v["strap_w"] < rules.nm("Mn_a"):
            raise LayoutError("a line is narrower than the kit's metal width rule")

    def __getattr__(self, name):
        try:
            return self.__dict__["v"][name]
        except KeyError:
            raise AttributeError(name) from None


# --- the drawing ----------------------------------------------------------------------------

@dataclass
class Placed:
    """One PCell instance: its variant's shapes in the pixel's coordinates (nm)."""
    name: str                      # instance name, e.g. XRST
    pcell: str
    params: dict
    origin: tuple                  # (x, y) in nm
    shapes: dict = field(default_factory=dict)   # layer name -> [Rect]
    nets: dict = field(default_factory=dict)     # terminal -> net
    cell: object = None            # the klayout.db cell of the variant


class KDrawing(Drawing):
    """The project's shapes (Drawing) plus the PCell instances and the PCell shapes that carry
    a net (so that the storage node's shapes include the devices' sn terminals)."""

    def __init__(self, name):
        super().__init__(name)
        self.devices = []
        self.device_shapes = []     # Shape-like records (layer, rect, net, role), not painted

    def device_shape(self, layer, rect, net, role):
        self.device_shapes.append(Shape(layer, rect, net, role))
        return rect

    def all_on_net(self, net):
        return self.on_net(net) + [s for s in self.device_shapes if s.net == net]


def _variant(layout, lib, pcell, params):
    cell = layout.create_cell(pcell, lib.name(), params)
    if cell is None:
        raise LayoutError(f"PCell {lib.name()}.{pcell} could not be made with {params}")
    return cell


def variant_shapes(layout, cell, lmap, names):
    """{layer name: [Rect]} of the variant's boxes on the named layers (cell coordinates, nm)."""
    db = _db()
    out = {}
    for name in names:
        index = layout.find_layer(db.LayerInfo(*lmap[name]))
        rects = []
        if index is not None:
            it = cell.begin_shapes_rec(index)
            while not it.at_end():
                shape = it.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    poly = shape.polygon.transformed(it.trans())
                    if not poly.is_box():
                        raise LayoutError(f"PCell {cell.name}: a non-rectangular {name} shape")
                    b = poly.bbox()
                    rects.append(Rect(b.left, b.bottom, b.right, b.top))
                it.next()
        out[name] = sorted(rects, key=lambda r: (r.x0, r.y0, r.x1, r.y1))
    return out


def _um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _translate(rects, x, y):
    return [Rect(r.x0 + x, r.y0 + y, r.x1 + x, r.y1 + y) for r in rects]


MOS_LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Cont.drawing",
              "ThickGateOx.drawing", "NWell.drawing", "pSD.drawing")


def check_mos_size(rules, pcell, w, l):
    """Refuse a W or L below the PCell's own minimum (techParams <pcell>_minW / _minL)."""
    for what, value in (("W", w), ("L", l)):
        least = rules.param_nm(f"{pcell}_min{what}")
        if value < least:
            raise LayoutError(f"{pcell} {what} = {value} nm is below the kit's minimum "
                              f"({least} nm, techParams {pcell}_min{what})")


def place_mos(env, d, name, pcell, x, y, w, l, nets):
    """A one-finger MOS PCell with its Activ's lower-left corner at (x, y).
    nets: (left diffusion, gate, right diffusion). Returns the Placed record with shapes
    'activ', 'gate' (GatPoly), 'left' / 'right' (the Metal1 strips), and the raw layers."""
    check_mos_size(env.rules, pcell, w, l)
    params = {"w": _um(w), "l": _um(l), "ng": "1"}
    cell = _variant(env.layout, env.lib, pcell, params)
    raw = variant_shapes(env.layout, cell, env.lmap, MOS_LAYERS)
    activ = _bbox(raw["Activ.drawing"])
    polys, strips = raw["GatPoly.drawing"], raw["Metal1.drawing"]
    if len(polys) != 1 or len(strips) != 2:
        raise LayoutError(f"{pcell} {params}: expected one gate and two Metal1 strips, got "
                          f"{len(polys)} and {len(strips)}")
    gate = polys[0]
    if (activ.x0, activ.y0) != (0, 0) or activ.h != w or gate.w != l:
        raise LayoutError(f"{pcell} drew W {activ.h} nm, L {gate.w} nm for W {w}, L {l} "
                          f"(origin {activ.x0}, {activ.y0})")
    placed = Placed(name, pcell, params, (x, y), cell=cell)
    for layer, rects in raw.items():
        placed.shapes[layer] = _translate(rects, x, y)
    left, right = placed.shapes["Metal1.drawing"]
    g = placed.shapes["GatPoly.drawing"][0]
    a = _bbox(placed.shapes["Activ.drawing"])
    placed.shapes.update({"activ": a, "gate": g, "left": left, "right": right})
    placed.nets = dict(zip(("left", "gate", "right"), nets))
    env.insert(cell, x, y)
    d.devices.append(placed)
    # The terminals' shapes, by net: the diffusion each side of the gate, its strip, the gate.
    lnet, gnet, rnet = nets
    d.device_shape("Activ.drawing", Rect(a.x0, a.y0, g.x0, a.y1), lnet, f"{name} left diffusion")
    d.device_shape("Activ.drawing", Rect(g.x1, a.y0, a.x1, a.y1), rnet, f"{name} right diffusion")
    d.device_shape("Metal1.drawing", left, lnet, f"{name} left strip")
    d.device_shape("Metal1.drawing", right, rnet, f"{name} right strip")
    d.device_shape("GatPoly.drawing", g, gnet, f"{name} gate")
    return placed


def place_cmim(env, d, name, x, y, w, l, top_net, bottom_net):
    """The cmim PCell with its MIM's lower-left corner at (x, y); w along x, l along y.
    Returns the Placed record with 'mim' and 'bottom' (its Metal5 plate)."""
    least = env.rules.param_nm("cmim_minLW")
    if min(w, l) < least:
        raise LayoutError(f"cmim {w} x {l} nm is below the kit's minimum side ({least} nm, "
                          "techParams cmim_minLW)")
    params = {"w": _um(w), "l": _um(l)}
    cell = _variant(env.layout, env.lib, "cmim", params)
    raw = variant_shapes(env.layout, cell, env.lmap,
                         ("MIM.drawing", "Metal5.drawing", "TopMetal1.drawing", "Vmim.drawing"))
    mims, plates = raw["MIM.drawing"], raw["Metal5.drawing"]
    if len(mims) != 1 or len(plates) != 1:
        raise LayoutError(f"cmim {params}: expected one MIM and one Metal5 plate")
    mim = mims[0]
    if (mim.x0, mim.y0, mim.w, mim.h) != (0, 0, w, l):
        raise LayoutError(f"cmim drew MIM {mim} for {w} x {l} nm")
    placed = Placed(name, "cmim", params, (x, y), cell=cell)
    for layer, rects in raw.items():
        placed.shapes[layer] = _translate(rects, x, y)
    placed.shapes["mim"] = placed.shapes["MIM.drawing"][0]
    placed.shapes["bottom"] = placed.shapes["Metal5.drawing"][0]
    placed.nets = {"top": top_net, "bottom": bottom_net}
    env.insert(cell, x, y)
    d.devices.append(placed)
    d.device_shape("Metal5.drawing", placed.shapes["bottom"], bottom_net, f"{name} bottom plate")
    d.device_shape("MIM.drawing", placed.shapes["mim"], top_net, f"{name} top plate")
    return placed


def _bbox(rects):
    box = None
    for r in rects:
        box = r if box is None else box.union(r)
    if box is None:
        raise LayoutError("no shapes")
    return box


# --- the project's own device drawing -------------------------------------------------------

def photodiode(env, d, x, y, w, l, net):
    """The n+ / p-substrate photodiode (the kit's dantenna): N+ Activ w x l at (x, y) under its
    Recog.diode marker grown by techParams dantenna_dov. Returns the Activ rect. Its one contact
    is added by the caller (diode_contact)."""
    rules = env.rules
    for what, value in (("W", w), ("L", l)):
        least = rules.param_nm(f"dantenna_min{what}")
        if value < least:
            raise LayoutError(f"photodiode {what} = {value} nm is below the kit's minimum "
                              f"({least} nm, techParams dantenna_min{what})")
    rect = Rect(x, y, x + w, y + l)
    d.paint("Activ.drawing", rect, net, "photodiode (N+ Activ)")
    d.paint("Recog.diode", rect.grow(rules.param_nm("dantenna_dov")), net,
            "photodiode marker")
    return rect


def cont(d, f, x, y, net, role):
    return d.paint("Cont.drawing", Rect.around(x, y, f.cont, f.cont), net, f"{role} Cont")


def cont_pad(d, f, x, y, net, role):
    """A Cont with its Metal1 pad (endcap enclosure on every side)."""
    cont(d, f, x, y, net, role)
    return d.paint("Metal1.drawing", Rect.around(x, y, f.cont_pad, f.cont_pad), net,
                   f"{role} Metal1 pad")


VIA_LAYERS = ("Via1", "Via2", "Via3", "Via4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def via(d, f, level, x, y, net, role, pad_below=True, pad_above=True, stack=False):
    """Via<level> (1..4) at (x, y), with pads on the metals below and above (stack: the area-rule
    pad on Metal2..Metal4)."""
    d.paint(f"{VIA_LAYERS[level - 1]}.drawing", Rect.around(x, y, f.via, f.via), net,
            f"{role} Via{level}")
    for metal, want in ((METALS[level - 1], pad_below), (METALS[level], pad_above)):
        if want:
            if metal == "Metal1":
                side = f.m1_via_pad
            else:
                side = f.stack_pad if stack else f.via_pad
            d.paint(f"{metal}.drawing", Rect.around(x, y, side, side), net, f"{role} {metal} pad")


def via_stack(d, f, x, y, top_level, net, role):
    """Via1 .. Via<top_level> stacked at (x, y): Metal1 up to Metal<top_level + 1>."""
    for level in range(1, top_level + 1):
        via(d, f, level, x, y, net, role, pad_below=level == 1,
            pad_above=level < top_level or top_level < 4, stack=True)


def topvia1(d, f, x, y, net, role):
    """TopVia1 at (x, y) with its Metal5 pad and the TopMetal1 enclosure it needs (returned)."""
    d.paint("TopVia1.drawing", Rect.around(x, y, f.topvia1, f.topvia1), net, f"{role} TopVia1")
    d.paint("Metal5.drawing", Rect.around(x, y, f.m5_topvia1_pad, f.m5_topvia1_pad), net,
            f"{role} Metal5 pad")
    side = f.topvia1 + 2 * f.tm1_enc_topvia1
    return Rect.around(x, y, side, side)


def tap_contacts(d, f, rect, net, role, vertical):
    """A row (or column) of Conts along a tap's Activ, at the contact pitch, centred."""
    pitch = 2 * (f.cont + f.cont_space)
    length = rect.h if vertical else rect.w
    usable = length - 2 * f.act_enc_cont - f.cont
    n = max(1, usable // pitch + 1)
    span = (n - 1) * pitch
    start = (rect.y0 + rect.y1 - span) // 2 if vertical else (rect.x0 + rect.x1 - span) // 2
    start -= start % GRID_NM
    for i in range(n):
        c = start + i * pitch
        x, y = (rect.cx, c) if vertical else (c, rect.cy)
        cont(d, f, x, y, net, f"{role} {i}")


def ptap_strip(d, f, x0, x1, yc, net):
    """Substrate tie: P+ Activ (pSD over it) along y = yc from x0 to x1, Conts along it.
    Drawn without the kit's ptap1 marker, so the LVS deck reads it as a plain connection of the
    substrate to its net (no tap device)."""
    h = f.cont + 2 * f.act_enc_cont
    h += h % (2 * GRID_NM)
    act = Rect(x0, yc - h // 2, x1, yc + h // 2)
    d.paint("Activ.drawing", act, net, "substrate tie Activ")
    d.paint("pSD.drawing", act.grow(f.psd_enc_ptap), net, "substrate tie pSD")
    tap_contacts(d, f, act, net, "substrate tie", vertical=False)
    return act


def ntap_column(d, f, x0, y0, h, net):
    """N-well tie: N+ Activ (no pSD) x0.. x0 + tap width, y0 .. y0 + h, a column of Conts and
    a Metal1 strip over them. Returns (Activ, Metal1 strip)."""
    w = f.cont + 2 * f.act_enc_cont
    act = Rect(x0, y0, x0 + w, y0 + h)
    d.paint("Activ.drawing", act, net, "n-well tie Activ")
    tap_contacts(d, f, act, net, "n-well tie", vertical=True)
    cx = act.cx
    strip = Rect(cx - f.cont_pad // 2, y0, cx + f.cont_pad // 2, y0 + h)
    d.paint("Metal1.drawing", strip, net, "n-well tie Metal1")
    return act, strip
