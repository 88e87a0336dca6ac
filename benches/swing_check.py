"""Hand check of cds_swing, independent of the readout bench's transient.

From DC op points of a deck of its own (templates/readout_swing_op.sp.j2: PD and SN held
through the closed reset and sample switches at each level of a grid, no light, no transient,
no CDS), at each level of SN:
- the chain's small-signal gain G(SN), from the hand formula of benches/handcheck.py (the pixel
  follower with its row select into the sink's gds, the buffer's follower into its source's
  gds);
- the capacitance C(SN) of PD and SN together (the MIM, the photodiode's junction and the
  devices on the node), from a small-signal .ac at the op point;
- the devices' saturation margins.
The swing is then predicted as the readout gives it, quasi-statically:
- top: the reset level VRST (kit file bench.vrst_v): dark, where every window starts;
- bottom: the higher of the level where the column sink leaves saturation (Vds < Vdsat of the
  sink's XOUT: the column line comes within Vdsat of ground) and the level where the PMOS
  sample switch, gate at 0 V and well at the supply, ceases to pass low levels (SN - |Vth| of
  XSH, body effect included, reaches 0): SN follows no lower, or the chain is no follower;
- between them the photocharge Q(SN) = integral of C from SN to VRST and the output
  y(SN) = integral of G from SN to VRST: the chain's transfer against the photocharge. The
  same search as the bench's (benches/linearity.py, windows from dark) gives the largest swing
  linear to the limit, ended either by the bottom or, before it, by the bend of y(Q) (the
  photodiode's C(V) and the change of the gain along SN).
The level where the buffer's current source leaves saturation (|Vds| < |Vdsat| of XSRC) is
reported beside; it enters through the gain (its gds rises, the buffer's gain falls).
The device limits follow Kuroda, Essential Principles of Image Sensors, §2.3.2 Source Follower
Amplifier (a follower is linear while its load stays saturated).
Two checks come of it: the bench's figure against the predicted swing (compare, HAND_TOL) and
SN at the bench's linear range's end against the predicted end (end_check, END_TOL_V).
"""
import math

import jinja2

from benches import decks
from benches import handcheck as hc
from benches import linearity

DECK = "readout_swing_op"
TEMPLATES = decks.TEMPLATES
# The grid of VRST levels: from GRID_LO_V to the supply in GRID_STEP_V steps. The gain, the
# capacitance and every margin are smooth in SN: on the 15 points of the first sizes the
# device-limited swing from a 50 mV grid was within 0.01 % of that from a 25 mV grid.
GRID_LO_V = 0.6
GRID_STEP_V = 0.05
# The deck holds the PMOS switches' gates one supply below VRST, so that they pull SN to VRST at
# every level (with gates at 0 V they stopped doing so below about 1.1-1.2 V on sky130A, and on
# ihp-sg13g2 the floating PD stopped the op); an op point whose SN still lies more than
# HELD_TOL_V from its VRST is not an op point at that level and is left out.
HELD_TOL_V = 0.005
# The transfer curve is integrated in steps of TRANSFER_STEP_V of SN (G and C interpolated
# linearly between op points): its linear range's end is found to about 4 mV of output.
TRANSFER_STEP_V = 0.005
# The .ac frequency of the node capacitance: 1 kHz keeps omega R C of the sample switch in
# series with SN's MIM (tens of kilohms, up to megohms near its threshold, about 75 fF) under
# 1e-3, so SN's capacitance is counted whole.
AC_FREQ_HZ = 1e3
# VRST reaches the pixel through an inductor of HOLD_H in the hand deck: a short at DC, at
# 1 kHz 6e12 ohm, so that the closed reset switch's path to the source (1e-4 S) is no
# conductance in the .ac; through an extracted pixel's series resistors it took a
# bias-dependent share of the imaginary part (3.4 fF of 105 fF at 3 V, tt 27 C). A 100 Mohm
# resistor did as well at AC but needed gmin stepping at ss 85 C, whose notes broke a printed
# line of the log.
HOLD_H = 1e9
# Cell devices the hand check reads (paths in the bench, from cells/templates).
CELL_DEVICES = {"sink_out": ("xsink.xout", "nmos"), "buf_src": ("xbuf.xsrc", "pmos"),
                "buf_sf": ("xbuf.xsf", "pmos")}
OP_POINT = [("sink_out", "vds"), ("sink_out", "vdsat"), ("sink_out", "gds"),
            ("buf_src", "vds"), ("buf_src", "vdsat"), ("buf_src", "gds"),
            ("buf_sf", "gm"), ("buf_sf", "gds"),
            ("sh", "vth"),
            ("sf", "gm"), ("sf", "gmbs"), ("sf", "gds"),
            ("sel", "gm"), ("sel", "gmbs"), ("sel", "gds")]
NODE_FIGURES = ("vsn", "vcol", "vout", "cnode")
# Magnitudes: ngspice reports the PMOS's vds, vdsat and vth of sky130A's BSIM4 as positive
# numbers; abs() keeps the check the same for a kit that signs them.
MAGNITUDES = ("vds", "vdsat", "vth")

# Tolerances, from what the prediction leaves out and from the unplanted figures (sky130A, sink
# W 4 and buffer mirror W 8: python3 -m benches.readout sky130A --stage schematic --points all,
# 15 points; --stage extracted on an RC-extracted PMOS-switch pixel, 3 CI points):
# - the reset level: SN after reset sits above VRST by the sample switch's charge injection
#   and clock feedthrough as SH opens, 42-50 mV, which the bench's figure gains: +2.5 to
#   +2.7 % of it;
# - the bottom: during the exposure the switch must carry SN's share of the photocurrent.
#   At -20 C it keeps doing so in weak inversion below its zero-overdrive level (the bench's
#   end up to 42 mV lower); at 85 C, slower, it lags before it (up to 85 mV higher, ss):
#   -3 to +6 % of the swing.
# The bench's figure lay -1.4 to +6.0 % from the prediction (schematic; extracted +2.7 to
# +6.0 %), its end -42 to +85 mV from the predicted end (extracted -21 to +36 mV).
# HAND_TOL, 10 %, holds that with room and catches a factor 2 (-50 %, +100 %) and the
# linearity search taking its smallest linear window for its largest (min for max: under
# 0.1 V, -90 % or more). END_TOL_V, 0.15 V, holds the end's spread with 65 mV of room and
# catches the bottom taken as the lower of the two device limits instead of the higher (min
# for max) where that moves the predicted end by more than 0.15 V. Neither catches every
# corner's figure set against another's: the 15 points' predictions lie 1.26 to 1.49 V (the
# three CI points' 1.38 to 1.39 V), so only pairs more than about 10 % apart fail (e.g. fs
# -20 C against ff 85 C).
HAND_TOL = 0.10
END_TOL_V = 0.15


class HandError(Exception):
    """The op points do not bracket a limit: the hand check can't predict the swing."""


def grid(supply_v):
    n = int(round((supply_v - GRID_LO_V) / GRID_STEP_V))
    return [round(GRID_LO_V + k * GRID_STEP_V, 6) for k in range(n + 1)]


def op_vectors(kit, pixel_devs):
    """[(name, ngspice vector)] of the op-point figures; pixel_devs from pixel_roles.devices."""
    out = []
    for dev, param in OP_POINT:
        if dev in CELL_DEVICES:
            path, kind = CELL_DEVICES[dev]
        else:
            path, kind = f"xpix.{pixel_devs[dev]['instance']}", pixel_devs[dev]["kind"]
        out.append((f"{dev}_{param}", decks.op_vector(kit, path, kind, param)))
    return out


def expected(n):
    """The figure names the deck prints for a grid of n levels."""
    names = []
    for k in range(n):
        names += [f"{x}_{k}" for x in NODE_FIGURES]
        names += [f"{dev}_{param}_{k}" for dev, param in OP_POINT]
    return names


def render_deck(kit, stage, corner, temp_c, pixel_nodes, sn_node, pixel_devs):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(f"{DECK}.sp.j2").render(
        kit=kit, stage=stage, corner=corner, temp_c=temp_c, **decks.model_context(kit, corner),
        column_bias_ref_a=f"{float(kit['bench']['column_bias_ref_a']):g}",
        buffer_bias_ref_a=f"{float(kit['bench']['buffer_bias_ref_a']):g}",
        grid=[f"{v:g}" for v in grid(float(kit["supply_v"]))], pixel_nodes=pixel_nodes,
        sn_node=sn_node, op_vectors=op_vectors(kit, pixel_devs), ac_freq_hz=f"{AC_FREQ_HZ:g}",
        hold_h=f"{HOLD_H:g}")


def op_points(figures, levels):
    """[{name: value}] of the grid's op points where SN is held at its VRST level (within
    HELD_TOL_V), sorted by SN; magnitudes for the MAGNITUDES params. levels: the grid."""
    ops = []
    for k, vrst in enumerate(levels):
        op = {x: figures[f"{x}_{k}"] for x in NODE_FIGURES}
        for dev, param in OP_POINT:
            value = figures[f"{dev}_{param}_{k}"]
            op[f"{dev}_{param}"] = abs(value) if param in MAGNITUDES else value
        if abs(op["vsn"] - vrst) <= HELD_TOL_V:
            ops.append(op)
    ops.sort(key=lambda op: op["vsn"])
    if len(ops) < 2:
        raise HandError(f"SN is held at its VRST level at {len(ops)} op points of the grid")
    return ops


def _cross(a, b, key):
    """SN where key(op) crosses 0 between op points a and b (linear)."""
    ma, mb = key(a), key(b)
    return a["vsn"] + (b["vsn"] - a["vsn"]) * ma / (ma - mb)


def rising_crossing(ops, margin):
    """The SN above which margin(op) stays > 0: the highest interval where it goes from <= 0 to
    > 0. None when it is > 0 at every op point (the limit lies below the lowest SN held);
    HandError when it is not > 0 at the highest."""
    if margin(ops[-1]) <= 0:
        raise HandError("the margin is not positive at the top of the grid")
    for a, b in zip(reversed(ops[:-1]), reversed(ops[1:])):
        if margin(a) <= 0 < margin(b):
            return _cross(a, b, margin)
    return None


def falling_crossing(ops, margin):
    """The SN below which margin(op) stays > 0: the lowest interval where it goes from > 0 to
    <= 0. None when it is > 0 at every op point; HandError when not > 0 at the lowest."""
    if margin(ops[0]) <= 0:
        raise HandError("the margin is not positive at the bottom of the grid")
    for a, b in zip(ops[:-1], ops[1:]):
        if margin(a) > 0 >= margin(b):
            return _cross(a, b, margin)
    return None


def _margin(dev):
    return lambda op: op[f"{dev}_vds"] - op[f"{dev}_vdsat"]


def switch_overdrive(op):
    """SN - |Vth| of the sample switch with its gate at 0 V (Vth at the op point's body bias:
    well at the supply, source at SN)."""
    return op["vsn"] - op["sh_vth"]


def limits(ops, vrst):
    """{top, bottom, bottom_by, sn_buffer, sn_sink, sn_switch, ...}: the SN span over which SN
    follows and the chain is a follower. A limit below the lowest SN held is None."""
    if not ops[0]["vsn"] <= vrst <= ops[-1]["vsn"]:
        raise HandError(f"the reset level {vrst:g} V lies outside the SN held, "
                        f"{ops[0]['vsn']:.3f} to {ops[-1]['vsn']:.3f} V")
    sn_buf = falling_crossing(ops, _margin("buf_src"))
    sn_sink = rising_crossing(ops, _margin("sink_out"))
    sn_switch = rising_crossing(ops, switch_overdrive)
    found = [(v, by) for v, by in ((sn_sink, "column sink"), (sn_switch, "sample switch"))
             if v is not None]
    if not found:
        raise HandError(f"neither the sink's saturation limit nor the switch's limit lies "
                        f"within the SN held ({ops[0]['vsn']:.3f} to {ops[-1]['vsn']:.3f} V)")
    bottom, bottom_by = max(found)
    if bottom >= vrst:
        raise HandError(f"the bottom of SN, {bottom:.3f} V ({bottom_by}), is not below the "
                        f"reset level {vrst:g} V")
    return {"top": vrst, "top_by": "reset level", "bottom": bottom, "bottom_by": bottom_by,
            "sn_buffer": sn_buf, "sn_sink": sn_sink, "sn_switch": sn_switch,
            "lowest_sn_held": ops[0]["vsn"],
            "buffer_below_reset": sn_buf is not None and sn_buf < vrst}


def _interp(ops, key, x):
    for a, b in zip(ops, ops[1:]):
        if a["vsn"] <= x <= b["vsn"]:
            va, vb = key(a), key(b)
            return va + (vb - va) * (x - a["vsn"]) / (b["vsn"] - a["vsn"])
    raise HandError(f"SN {x:.4f} V lies outside the op points")


def transfer(ops, top, bottom, step=TRANSFER_STEP_V):
    """(sn, q, y): from SN = top down to bottom in steps of `step`, the photocharge
    q = integral of C and the output y = integral of G from SN to the top (trapezoids)."""
    n = max(1, int(math.ceil((top - bottom) / step - 1e-9)))
    sn = [top - (top - bottom) * i / n for i in range(n + 1)]
    g = [_interp(ops, hc.chain_gain_hand, x) for x in sn]
    c = [_interp(ops, lambda op: op["cnode"], x) for x in sn]
    q, y = [0.0], [0.0]
    for i in range(1, n + 1):
        dv = sn[i - 1] - sn[i]
        q.append(q[-1] + dv * (c[i - 1] + c[i]) / 2)
        y.append(y[-1] + dv * (g[i - 1] + g[i]) / 2)
    return sn, q, y


def hand_swing(ops, vrst, limit_pct):
    """{swing, end_sn, ended_by, sn_referred, gain, limits...}: the predicted figure."""
    lim = limits(ops, vrst)
    sn, q, y = transfer(ops, lim["top"], lim["bottom"])
    best = linearity.largest_linear(q, y, limit_pct)
    if best is None:
        raise HandError("no window of the predicted transfer is linear")
    sn_best = linearity.largest_linear([lim["top"] - x for x in sn], y, limit_pct)
    span = lim["top"] - sn[best.end]
    return {"swing": best.swing, "end_sn": sn[best.end],
            "ended_by": lim["bottom_by"] if best.end == len(sn) - 1 else "linearity",
            "sn_referred": sn_best.swing, "gain": best.swing / span,
            "node_c_top": _interp(ops, lambda op: op["cnode"], lim["top"]),
            "node_c_bottom": _interp(ops, lambda op: op["cnode"], lim["bottom"]), **lim}


def end_check(end_sn, hand_end_sn):
    """SN at the bench's linear range's end against the predicted end (absolute, V); an end
    that could not be predicted (NaN) fails."""
    diff = end_sn - hand_end_sn
    return {"value": end_sn, "reference": hand_end_sn, "diff": diff, "tolerance": END_TOL_V,
            "pass": bool(math.isfinite(diff) and abs(diff) <= END_TOL_V)}
