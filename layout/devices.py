"""Devices and contact stacks painted as Magic sky130A layers (no kit cell is copied).

nfet_g5v0d10v5: Magic type mvnfet (gate) between two mvndiff sides; pfet_g5v0d10v5: mvpfet
between two mvpdiff sides, inside an nwell (its body terminal). Magic extracts each with W the
gate's vertical size and L its horizontal size.
diode_pw2nd_05v5: Magic type ndiode; Magic extracts its area and perimeter.
cap_mim_m3_1: Magic type mimcap (the top plate, GDS capm) over a metal3 bottom plate, its contact
mimcc (via3 cuts) up to metal4; Magic extracts W as its horizontal size and L as its vertical.
"""
from dataclasses import dataclass

from layout import rules as R
from layout.geometry import LayoutError, Rect

SD_LEN = R.DIFF_ENC_LICON + R.LICON + R.LICON_TO_GATE   # diffusion beside the gate: 0.29 um


# Magic layers of a 3.3 V transistor: (diffusion, gate, diffusion contact).
MOS_LAYERS = {"nmos": ("mvndiff", "mvnfet", "mvndiffc"),
              "pmos": ("mvpdiff", "mvpfet", "mvpdiffc")}


@dataclass(frozen=True)
class Mos:
    """A drawn one-finger transistor: where its gate and its two contacts are."""
    name: str
    gate: Rect          # the channel (mvnfet or mvpfet)
    diff: Rect          # both diffusions and the channel
    left: Rect          # left contact (mvndiffc)
    right: Rect         # right contact
    left_pad: Rect      # li over the left contact
    right_pad: Rect     # li over the right contact
    nets: dict          # {"left": .., "gate": .., "right": ..}


def mos_hv(d, name, kind, x_left, y_bottom, w, l, left, gate, right):
    """Paint a 3.3 V transistor (kind nmos or pmos), W vertical and L horizontal, from
    (x_left, y_bottom). A pmos needs an nwell around it (nwell())."""
    if kind not in MOS_LAYERS:
        raise LayoutError(f"{name}: no Magic layers for a transistor of kind {kind!r}")
    diff_layer, gate_layer, contact_layer = MOS_LAYERS[kind]
    gx0 = x_left + SD_LEN
    channel = Rect(gx0, y_bottom, gx0 + l, y_bottom + w)
    diff = Rect(x_left, y_bottom, channel.x1 + SD_LEN, channel.y1)
    d.paint(diff_layer, Rect(diff.x0, diff.y0, channel.x0, diff.y1), left,
            f"{name} left diffusion")
    d.paint(diff_layer, Rect(channel.x1, diff.y0, diff.x1, diff.y1), right,
            f"{name} right diffusion")
    d.paint(gate_layer, channel, gate, f"{name} gate")
    d.paint("poly", Rect(channel.x0, channel.y0 - R.POLY_ENDCAP, channel.x1, channel.y0), gate,
            f"{name} poly end cap")
    d.paint("poly", Rect(channel.x0, channel.y1, channel.x1, channel.y1 + R.POLY_ENDCAP), gate,
            f"{name} poly end cap")
    e = R.DIFF_ENC_LICON
    ct_l = Rect(diff.x0 + e, diff.y0 + e, diff.x0 + e + R.LICON, diff.y1 - e)
    ct_r = Rect(diff.x1 - e - R.LICON, diff.y0 + e, diff.x1 - e, diff.y1 - e)
    pad_l = ct_l.grow(0, R.LI_ENC_LICON_DIR)
    pad_r = ct_r.grow(0, R.LI_ENC_LICON_DIR)
    d.paint("locali", pad_l, left, f"{name} left contact li")
    d.paint("locali", pad_r, right, f"{name} right contact li")
    d.paint(contact_layer, ct_l, left, f"{name} left contact")
    d.paint(contact_layer, ct_r, right, f"{name} right contact")
    return Mos(name, channel, diff, ct_l, ct_r, pad_l, pad_r,
               {"left": left, "gate": gate, "right": right})


def ntap_column(d, x0, y0, h, net, role="n-well tap"):
    """An MV n-tap (n+ in the n-well) R.TAP_W wide and h tall from (x0, y0), with its contact
    and li pad; returns (tap, li pad)."""
    if h < R.LICON + 2 * R.TAP_ENC_LICON:
        raise LayoutError(f"{role}: {h} nm is too short for its contact")
    tap = d.paint("mvnsubdiff", Rect(x0, y0, x0 + R.TAP_W, y0 + h), net, role)
    ct = Rect(tap.x0 + R.TAP_ENC_LICON_SIDE, tap.y0 + R.TAP_ENC_LICON,
              tap.x1 - R.TAP_ENC_LICON_SIDE, tap.y1 - R.TAP_ENC_LICON)
    li = d.paint("locali", ct.grow(0, R.LI_ENC_LICON_DIR), net, f"{role} li")
    d.paint("mvnsubdiffcont", ct, net, f"{role} contact")
    return tap, li


def nwell(d, rect, net, role="n-well"):
    if rect.w < R.NWELL_W or rect.h < R.NWELL_W:
        raise LayoutError(f"{role}: {rect.w} x {rect.h} nm is narrower than {R.NWELL_W} nm")
    return d.paint("nwell", rect, net, role)


def poly_contact(d, cx, cy, gate_w, net, role):
    """Poly pad, poly contact and li pad centred on (cx, cy); returns the li pad."""
    pad_w = max(gate_w, R.POLY_PAD_W)
    pad_w += pad_w % 10
    d.paint("poly", Rect.around(cx, cy, pad_w, R.POLY_PAD_H), net, f"{role} poly pad")
    li = d.paint("locali", Rect.around(cx, cy, R.LICON + 2 * R.LI_ENC_LICON_DIR, R.LICON), net,
                 f"{role} li pad")
    d.paint("polycont", Rect.around(cx, cy, R.LICON, R.LICON), net, f"{role} poly contact")
    return li


def gate_to(d, mos, y, role):
    """Extend the gate poly of mos from the channel to a poly contact centred at height y."""
    g = mos.gate
    if y > g.y1:
        d.paint("poly", Rect(g.x0, g.y1, g.x1, y), mos.nets["gate"], f"{role} poly")
    else:
        d.paint("poly", Rect(g.x0, y, g.x1, g.y0), mos.nets["gate"], f"{role} poly")
    return poly_contact(d, g.cx, y, g.w, mos.nets["gate"], role)


def mcon(d, cx, cy, net, role):
    """li-to-met1 contact with its met1 pad (the li under it is the caller's)."""
    d.paint("metal1", Rect.around(cx, cy, R.MCON + 2 * R.M1_ENC_MCON,
                                  R.MCON + 2 * R.M1_ENC_MCON_DIR), net, f"{role} met1 pad")
    d.paint("viali", Rect.around(cx, cy, R.MCON, R.MCON), net, f"{role} mcon")


def via1(d, cx, cy, net, role, vertical=True):
    """met1-to-met2 via with met1 and met2 pads (longer along the given direction)."""
    long = R.VIA1 + 2 * max(R.M1_ENC_VIA1_DIR, R.M2_ENC_VIA1_DIR)
    w, h = (R.VIA1, long) if vertical else (long, R.VIA1)
    d.paint("metal1", Rect.around(cx, cy, w, h), net, f"{role} met1 pad")
    d.paint("metal2", Rect.around(cx, cy, w, h), net, f"{role} met2 pad")
    d.paint("via1", Rect.around(cx, cy, R.VIA1, R.VIA1), net, f"{role} via1")


def via2(d, cx, cy, net, role):
    """met2-to-met3 via with its met2 pad (the met3 over it is the caller's)."""
    d.paint("metal2", Rect.around(cx, cy, R.VIA2, R.VIA2 + 2 * R.M2_ENC_VIA2_DIR), net,
            f"{role} met2 pad")
    d.paint("via2", Rect.around(cx, cy, R.VIA2, R.VIA2), net, f"{role} via2")


def stack_li_to_m2(d, cx, cy, net, role):
    """li -> met1 -> met2 at one point (mcon and via1 on top of each other)."""
    mcon(d, cx, cy, net, role)
    via1(d, cx, cy, net, role)


def photodiode(d, x0, y0, w, h, net, role="photodiode"):
    """The n+ / p-well photodiode (Magic ndiode); its anode is the substrate."""
    return d.paint("ndiode", Rect(x0, y0, x0 + w, y0 + h), net, role)


def diode_contact(d, pd, cx, cy, net, role):
    """One n-diode contact inside pd, with its li pad (longer along x)."""
    ct = Rect.around(cx, cy, R.LICON, R.LICON)
    if not pd.grow(-R.DIFF_ENC_LICON).contains(ct):
        raise LayoutError(f"{role}: contact {ct} is not inside the photodiode with its enclosure")
    li = d.paint("locali", ct.grow(R.LI_ENC_LICON_DIR, 0), net, f"{role} li pad")
    d.paint("ndiodec", ct, net, f"{role} contact")
    return li


def tap_strip(d, x0, x1, y0, net, role="substrate tap"):
    """A p+ substrate tap strip from x0 to x1 with contacts, li and mcons; returns the tap."""
    h = R.LICON + 2 * R.TAP_ENC_LICON_SIDE
    tap = d.paint("psubdiff", Rect(x0, y0, x1, y0 + h), net, role)
    ct = Rect(x0 + R.TAP_ENC_LICON, tap.cy - R.LICON // 2, x1 - R.TAP_ENC_LICON,
              tap.cy + R.LICON // 2)
    d.paint("locali", ct.grow(R.LI_ENC_LICON_DIR, 0), net, f"{role} li")
    d.paint("psubdiffcont", ct, net, f"{role} contact")
    d.paint("viali", ct.grow(-R.M1_ENC_MCON_DIR, 0), net, f"{role} mcon")
    return tap


def li_path(d, net, role, *points, w=R.LI_W):
    """A Manhattan li wire through the given points (each leg is a rectangle w wide)."""
    half = w // 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise LayoutError(f"{role}: leg {(xa, ya)} -> {(xb, yb)} is not Manhattan")
        d.paint("locali", Rect(min(xa, xb) - half, min(ya, yb) - half,
                               max(xa, xb) + half, max(ya, yb) + half), net, role)


def via3(d, cx, cy, net, role):
    """met3-to-met4 via with its met3 pad (longer along x; the met4 over it is the caller's)."""
    d.paint("metal3", Rect.around(cx, cy, R.VIA3 + 2 * R.M3_ENC_VIA3_DIR, R.VIA3), net,
            f"{role} met3 pad")
    d.paint("via3", Rect.around(cx, cy, R.VIA3, R.VIA3), net, f"{role} via3")


def mim_cap(d, capm, bottom, top, role="MIM"):
    """The MIM capacitor: capm (Magic mimcap, the top plate, net top) over a metal3 bottom plate
    (net bottom) that covers capm with R.M3_ENC_CAPM all round, and the top plate's contact area
    (mimcc, via3 cuts placed by Magic) inside capm; the metal4 over it is the caller's.
    Returns the bottom plate."""
    if capm.w < R.CAPM_W or capm.h < R.CAPM_W:
        raise LayoutError(f"{role}: {capm.w} x {capm.h} nm is below the MIM width rule "
                          f"({R.CAPM_W} nm, capm.1)")
    plate = d.paint("metal3", capm.grow(R.M3_ENC_CAPM), bottom, f"{role} bottom plate")
    d.paint("mimcap", capm, top, f"{role} top plate")
    d.paint("mimcc", capm.grow(-R.CAPM_ENC_MIMCC), top, f"{role} top plate contact")
    return plate
