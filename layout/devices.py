"""Devices and contact stacks painted as Magic sky130A layers (no kit cell is copied).

nfet_g5v0d10v5: Magic type mvnfet (gate) between two mvndiff sides; Magic extracts it as
sky130_fd_pr__nfet_g5v0d10v5 with W the gate's vertical size and L its horizontal size.
diode_pw2nd_05v5: Magic type ndiode; Magic extracts its area and perimeter.
"""
from dataclasses import dataclass

from layout import rules as R
from layout.geometry import LayoutError, Rect

SD_LEN = R.DIFF_ENC_LICON + R.LICON + R.LICON_TO_GATE   # diffusion beside the gate: 0.29 um


@dataclass(frozen=True)
class Mos:
    """A drawn one-finger nfet: where its gate and its two contacts are."""
    name: str
    gate: Rect          # the channel (mvnfet)
    diff: Rect          # both diffusions and the channel
    left: Rect          # left contact (mvndiffc)
    right: Rect         # right contact
    left_pad: Rect      # li over the left contact
    right_pad: Rect     # li over the right contact
    nets: dict          # {"left": .., "gate": .., "right": ..}


def nfet_hv(d, name, x_left, y_bottom, w, l, left, gate, right):
    """Paint a 3.3 V nfet, W vertical and L horizontal, from (x_left, y_bottom)."""
    gx0 = x_left + SD_LEN
    channel = Rect(gx0, y_bottom, gx0 + l, y_bottom + w)
    diff = Rect(x_left, y_bottom, channel.x1 + SD_LEN, channel.y1)
    d.paint("mvndiff", Rect(diff.x0, diff.y0, channel.x0, diff.y1), left, f"{name} left diffusion")
    d.paint("mvndiff", Rect(channel.x1, diff.y0, diff.x1, diff.y1), right,
            f"{name} right diffusion")
    d.paint("mvnfet", channel, gate, f"{name} gate")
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
    d.paint("mvndiffc", ct_l, left, f"{name} left contact")
    d.paint("mvndiffc", ct_r, right, f"{name} right contact")
    return Mos(name, channel, diff, ct_l, ct_r, pad_l, pad_r,
               {"left": left, "gate": gate, "right": right})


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
