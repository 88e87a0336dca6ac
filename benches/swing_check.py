"""Hand check of cds_swing, independent of the readout bench's transient.

The swing is predicted from DC op points of a deck of its own (templates/readout_swing_op.sp.j2:
SN held through the closed reset and sample switches at each level of a grid, no light, no
transient, no CDS) as the span of SN over which the chain follows SN, mapped through the chain
with its gain:
- top of SN: the reset level VRST (kit file bench.vrst_v): dark is the reset level, so every
  window of the row's figure starts there;
- bottom of SN: the higher of the level where the column sink leaves saturation (Vds < Vdsat
  of the sink's XOUT: the column line comes within Vdsat of ground) and the level where the
  PMOS sample switch, gate at 0 V and well at the supply, ceases to pass low levels (its
  overdrive |Vgs| - |Vth|, body effect included, reaches 0);
- swing = the integral of the chain's small-signal gain over that span, the gain at each op
  point from the hand formula of benches/handcheck.py (the pixel follower with its row select
  into the sink's gds, the buffer's follower into its source's gds).
The level where the buffer's current source leaves saturation (|Vds| < |Vdsat| of the buffer's
XSRC) is reported beside, and enters the swing only through the gain (its gds rises, the
buffer's gain falls): it is not a hard top. At sf (-20, 27, 85 C) it lies at SN 2.80-2.82 V,
below the reset level, and the gain there falls from 0.82 to 0.73-0.75; yet the output against
the photocharge stays linear to 1 % over it (the photodiode's C(V) bends the other way), so a
hard top there would put the prediction 18-19 % under the bench's figure; with the reset level
as the top it lies 5-6 % under, as at the other corners. The SN-referred figure of those points
shows the compression (benches/readout.py).
A second check compares SN at the bench's linear range's end with the predicted bottom
(end_check): it tells which limit ends the swing.
The device limits follow Kuroda, Essential Principles of Image Sensors, §2.3.2 Source Follower
Amplifier (a follower is linear while its load stays saturated).
"""
import math

import jinja2

from benches import decks
from benches import handcheck as hc
from kits.load import model_library

DECK = "readout_swing_op"
TEMPLATES = decks.TEMPLATES
# The grid of SN levels: from GRID_LO_V to the supply in GRID_STEP_V steps. The sink leaves
# saturation and the sample switch stops conducting well above 0.6 V at every point run
# (1.1 to 1.5 V), so the grid brackets both. Every margin and the gain are smooth in SN: the
# hand swing from a 50 mV grid was within 0.01 % of that from a 25 mV grid at all 15 points.
GRID_LO_V = 0.6
GRID_STEP_V = 0.05
# Cell devices the hand check reads (paths in the bench, from cells/templates).
CELL_DEVICES = {"sink_out": ("xsink.xout", "nmos"), "buf_src": ("xbuf.xsrc", "pmos"),
                "buf_sf": ("xbuf.xsf", "pmos")}
OP_POINT = [("sink_out", "vds"), ("sink_out", "vdsat"), ("sink_out", "gds"),
            ("buf_src", "vds"), ("buf_src", "vdsat"), ("buf_src", "gds"),
            ("buf_sf", "gm"), ("buf_sf", "gds"),
            ("sh", "vgs"), ("sh", "vth"),
            ("sf", "gm"), ("sf", "gmbs"), ("sf", "gds"),
            ("sel", "gm"), ("sel", "gmbs"), ("sel", "gds")]
# Magnitudes: ngspice reports the PMOS's vds, vdsat, vgs and vth of sky130A's BSIM4 as
# positive numbers; abs() keeps the check the same for a kit that signs them.
MAGNITUDES = ("vds", "vdsat", "vgs", "vth")

# Tolerance of the bench's figure against the hand prediction, relative. Two terms of the
# physics that the hand leaves out put the bench's figure apart from it (sky130A, schematic,
# all 15 points, python3 -m benches.readout sky130A --stage schematic --points all):
# - the reset level: SN after reset sits above VRST by the sample switch's charge injection and
#   clock feedthrough as SH opens, 42-50 mV, which the bench's figure gains: +2.7 to +3.2 %;
# - the bottom: the 1 %-linear end lies up to 60 mV of SN above (at -20 C) or 52 mV below (at
#   85 C) where Vds of the sink reaches its BSIM Vdsat or the switch's overdrive reaches 0
#   (the devices leave saturation or conduction gradually): -3.9 to +3.0 %.
# Together the bench's figure lay -0.16 to +6.53 % from the hand's. 10 % holds both terms at
# their worst with room, and catches a factor 2 (-50 %, +100 %) and the linearity search
# taking its smallest linear window for its largest (min for max: under 0.1 V, -90 % or
# more). It does not catch every corner's figure set against another's: the 15 points' hand
# swings lie 1.19 to 1.40 V, so only pairs more than about 10 % apart (e.g. fs 85 C against
# ff 27 C) fail.
HAND_TOL = 0.10
# SN at the bench's linear range's end against the predicted bottom of SN, absolute (V): on the
# 15 points the end lay -52 to +60 mV from it (the soft edge above). 0.1 V holds that with
# room and catches the bottom taken as the lower of the two limits instead of the higher (min
# for max) where they lie more than 0.16 V apart (ss 85 C: 0.22 V, fs 85 C: 0.42 V).
END_TOL_V = 0.1


class HandError(Exception):
    """The op points do not bracket a limit: the hand check can't predict the swing."""


def grid(supply_v):
    n = int(round((supply_v - GRID_LO_V) / GRID_STEP_V))
    return [round(GRID_LO_V + k * GRID_STEP_V, 6) for k in range(n + 1)]


def op_vectors(kit, pixel_devs):
    """[(name, ngspice vector)] of the op-point figures; pixel_devs from pixel_roles.devices."""
    form = decks._ngspice_form(kit, "op_vector")
    out = []
    for dev, param in OP_POINT:
        if dev in CELL_DEVICES:
            path, kind = CELL_DEVICES[dev]
        else:
            path, kind = f"xpix.{pixel_devs[dev]['instance']}", pixel_devs[dev]["kind"]
        out.append((f"{dev}_{param}", form.format(path=path, model=kit["devices"][kind],
                                                   param=param)))
    return out


def expected(n):
    """The figure names the deck prints for a grid of n levels."""
    names = ["marker"]
    for k in range(n):
        names += [f"{x}_{k}" for x in ("vsn", "vcol", "vout")]
        names += [f"{dev}_{param}_{k}" for dev, param in OP_POINT]
    return names


def render_deck(kit, stage, corner, temp_c, pixel_nodes, sn_node, pixel_devs):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(f"{DECK}.sp.j2").render(
        kit=kit, stage=stage, corner=corner, temp_c=temp_c, model_library=model_library(kit),
        section_marker=decks._ngspice_form(kit, "section_marker"),
        column_bias_ref_a=f"{float(kit['bench']['column_bias_ref_a']):g}",
        buffer_bias_ref_a=f"{float(kit['bench']['buffer_bias_ref_a']):g}",
        grid=[f"{v:g}" for v in grid(float(kit["supply_v"]))], pixel_nodes=pixel_nodes,
        sn_node=sn_node, op_vectors=op_vectors(kit, pixel_devs))


def op_points(figures, n):
    """[{name: value}] per grid level, sorted by SN; magnitudes for the MAGNITUDES params."""
    ops = []
    for k in range(n):
        op = {x: figures[f"{x}_{k}"] for x in ("vsn", "vcol", "vout")}
        for dev, param in OP_POINT:
            value = figures[f"{dev}_{param}_{k}"]
            op[f"{dev}_{param}"] = abs(value) if param in MAGNITUDES else value
        ops.append(op)
    return sorted(ops, key=lambda op: op["vsn"])


def _cross(a, b, key):
    """SN where op[key] crosses 0 between op points a and b (linear)."""
    ma, mb = key(a), key(b)
    return a["vsn"] + (b["vsn"] - a["vsn"]) * ma / (ma - mb)


def rising_crossing(ops, margin):
    """The SN above which margin(op) stays > 0: the highest grid interval where it goes from
    <= 0 to > 0. None when it is > 0 over the whole grid; HandError when never > 0."""
    if margin(ops[-1]) <= 0:
        raise HandError("the margin is not positive at the top of the grid")
    for a, b in zip(reversed(ops[:-1]), reversed(ops[1:])):
        if margin(a) <= 0 < margin(b):
            return _cross(a, b, margin)
    return None


def falling_crossing(ops, margin):
    """The SN below which margin(op) stays > 0: the lowest interval where it goes from > 0 to
    <= 0. None when it is > 0 over the whole grid; HandError when never > 0."""
    if margin(ops[0]) <= 0:
        raise HandError("the margin is not positive at the bottom of the grid")
    for a, b in zip(ops[:-1], ops[1:]):
        if margin(a) > 0 >= margin(b):
            return _cross(a, b, margin)
    return None


def _margin(dev):
    return lambda op: op[f"{dev}_vds"] - op[f"{dev}_vdsat"]


def switch_overdrive(op):
    return op["sh_vgs"] - op["sh_vth"]


def limits(ops, vrst):
    """The SN span of the chain: {top, bottom, top_by, bottom_by, sn_*}; sn_buffer is None when
    the buffer's source stays saturated over the whole grid."""
    sn_buf = falling_crossing(ops, _margin("buf_src"))
    sn_sink = rising_crossing(ops, _margin("sink_out"))
    sn_switch = rising_crossing(ops, switch_overdrive)
    if sn_sink is None or sn_switch is None:
        raise HandError("the grid does not reach below the "
                        + ("sink's saturation limit" if sn_sink is None else "switch's limit"))
    bottom, bottom_by = (sn_sink, "column sink") if sn_sink >= sn_switch \
        else (sn_switch, "sample switch")
    return {"top": vrst, "top_by": "reset level", "bottom": bottom, "bottom_by": bottom_by,
            "sn_buffer": sn_buf, "sn_sink": sn_sink, "sn_switch": sn_switch,
            "buffer_below_reset": sn_buf is not None and sn_buf < vrst}


def integrate_gain(ops, lo, hi):
    """The integral of the hand gain over SN from lo to hi (trapezoids, the gain interpolated
    linearly at the ends); 0 when hi <= lo."""
    if hi <= lo:
        return 0.0
    xs = [op["vsn"] for op in ops]
    gs = [hc.chain_gain_hand(op) for op in ops]
    if lo < xs[0] or hi > xs[-1]:
        raise HandError(f"SN {lo:.3f} to {hi:.3f} V is outside the grid {xs[0]:.3f} to "
                        f"{xs[-1]:.3f} V")

    def gain_at(x):
        for (xa, ga), (xb, gb) in zip(zip(xs, gs), zip(xs[1:], gs[1:])):
            if xa <= x <= xb:
                return ga + (gb - ga) * (x - xa) / (xb - xa)
        raise HandError(f"SN {x} outside the grid")

    pts = [lo] + [x for x in xs if lo < x < hi] + [hi]
    return sum((b - a) * (gain_at(a) + gain_at(b)) / 2 for a, b in zip(pts, pts[1:]))


def hand_swing(ops, vrst):
    """{swing, gain, limits...}: the predicted output swing of the chain."""
    lim = limits(ops, vrst)
    swing = integrate_gain(ops, lim["bottom"], lim["top"])
    span = lim["top"] - lim["bottom"]
    return {"swing": swing, "sn_span": span, "gain": swing / span if span > 0 else math.nan,
            **lim}


def end_check(end_sn, bottom):
    """SN at the bench's linear range's end against the predicted bottom (absolute, V); a
    bottom that could not be predicted (NaN) fails."""
    diff = end_sn - bottom
    return {"value": end_sn, "reference": bottom, "diff": diff, "tolerance": END_TOL_V,
            "pass": bool(math.isfinite(diff) and abs(diff) <= END_TOL_V)}
