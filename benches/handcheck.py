"""Hand checks of the bench figures, from the op point and not from the DC sweep.

Chain gain: small-signal KCL of the two followers, written out here. It is the slope of the
follower output with body effect (Marston, Solid-state imaging: a critique of the CMOS
sensor, §2.3.5.1 The source follower, eq. 2.18), plus the output conductances of the column
load that the same section names; Kuroda, Essential Principles of Image Sensors, §2.3.2
Source Follower Amplifier, puts such gains at 0.7 to 0.9.
- pixel NMOS follower SF (bulk at VSS) with the row select SEL in series, into the sink's
  output conductance gL. KCL at SF's source (sfo) and at the column (col), gate and bulk of
  SEL at AC ground:
      v_sfo = k v_col,  k = (gds_sel + gm_sel + gmbs_sel + gL) / gds_sel
      v_col / v_sn = gm_sf / ((gm_sf + gmbs_sf + gds_sf) k + gL)
  (with an ideal select, k = 1: gm/(gm + gmbs + gds + gL));
- buffer PMOS follower, well tied to its source (so no gmbs term), loaded by its mirror
  source's output conductance:  v_out / v_col = gm / (gm + gds + gds_src).
Bias current: the sink is a saturated mirror; to first order in the drain voltage the output
carries ratio x Iref at the reference's Vds plus its output conductance times the Vds
difference, the conductance taken as the mean of the two devices' (the output's scaled to the
reference's size). The ratio is (W/L)out / (W/L)ref alone, with no threshold or
channel-length term of its own: the project's mirrors are built of devices of equal L (kit file
sizes), so at equal Vgs the two share their threshold (short-channel roll-off included) and
their mobility, and what remains between them is the drain-voltage difference that the gds
term carries (channel-length modulation to first order). On the design's runs this held within
0.1 % (0.7 % with the spine's W 1 um sink; below). A mirror of unequal lengths is outside this model and is not loosened for: its
hand check fails, and that failure is reported as its own failed check.
"""
import math

# Tolerances, relative unless named _V. Each is set by what it must catch and by the agreement
# seen on the design's own runs (sky130A, ngspice 45, CI corners tt 27 C / ss 85 C / ff -20 C,
# `make` at 6685e106d2a8, tests/fixtures/benches/op_points.yaml):
# chain gain 0.806223 / 0.796363 / 0.814982 V/V (schematic; the extracted pixel within 0.03 %),
# column current 2.98593 / 2.98422 / 2.98788 uA.
# - gain vs hand formula: agreed within 0.013 % at every corner and both stages. The corners'
#   gains differ from each other by 1.0 % or more, so a tolerance under half of that, 0.5 %,
#   catches a factor 2, a negative gain and one corner's figure set against another corner's
#   (min for max), with room for the hand formula's neglected terms.
GAIN_TOL = 0.005
# - gain vs the independent deck (benches/templates/independent_gain.sp.j2, .ac of a chain
#   written apart): agreed within 0.005 % at every corner and both stages. It must catch the
#   same three faults as the hand formula, so it takes the same bound, under half the 1.0 %
#   between corners.
INDEPENDENT_TOL = 0.005
# - current vs the independent deck (the column current through the sink's output device of the
#   chain written apart): the same 7 printed digits as the bench's at every corner and both
#   stages (no difference down to the print's 2e-7). With the sink at W 4 um the corners' currents
#   lie close: the closest two differ by 0.057 % (tt 27 C 2.98593 uA, ss 85 C 2.98422 uA; ff
#   -20 C 2.98788 uA lies 0.065 % and 0.12 % away), so one corner's figure set against another's
#   (min for max) must fail at 0.05 %; a factor 2 (100 %) and a reversed sign (200 %, and a
#   negative reference fails) lie far beyond. 0.01 % is a sixth of the closest corners' gap, and
#   three times the largest difference seen between two currents of the same chain (column vs
#   the pixel's own supply, 0.0032 %: junction leakage).
CURRENT_INDEPENDENT_TOL = 1e-4
# - current vs mirror hand estimate (sink devices of equal L, as built): agreed within 0.1 %
#   at the 15 points (0.7 % with the spine's W 1 um sink); 2 % catches a factor 2, a swapped
#   sign and a mirror ratio off by 2 %.
CURRENT_TOL = 0.02
# - current in the column line vs current out of the pixel's own VDD source (KCL; only
#   junction leakage may differ): agreed within 0.003 %.
KCL_TOL = 1e-3
# - extracted vs schematic figure at the same corner: DC through an RC-extracted pixel differs
#   only by series-resistance drops and junction areas (seen: within 0.01 %). 2 % catches an
#   extracted pixel that breaks the chain (a factor 2, a sign, a lost device); a corner mix-up
#   at the extracted stage is caught by the same point's hand and independent checks (0.5 %).
STAGE_TOL = 0.02
# - operating point: SN (or PD) equals VRST, follows it with slope 1, and the reset switch is
#   in strong inversion (tt 27 C: 0.33 V overdrive, SN - VRST below 1 uV).
SN_TOL_V = 1e-3
SN_SLOPE_TOL = 1e-3
RST_OVERDRIVE_MIN_V = 0.1


def compare(value, reference, tol):
    """value against a positive reference within a relative tolerance; a reference that is not
    positive and finite fails."""
    ok_ref = math.isfinite(reference) and reference > 0
    # A negative reference (a swapped sign) still gets its difference, relative to its size.
    rel = (value - reference) / abs(reference) \
        if math.isfinite(reference) and reference != 0 else math.nan
    return {"value": value, "reference": reference, "rel_diff": rel, "tolerance": tol,
            "pass": bool(ok_ref and math.isfinite(rel) and abs(rel) <= tol)}


def pixel_follower_gain(op):
    """v_col / v_sn of the pixel follower with the row select in series."""
    gl = op["sink_out_gds"]
    k = (op["sel_gds"] + op["sel_gm"] + op["sel_gmbs"] + gl) / op["sel_gds"]
    return op["sf_gm"] / ((op["sf_gm"] + op["sf_gmbs"] + op["sf_gds"]) * k + gl)


def buffer_gain(op):
    """v_out / v_col of the PMOS follower with its well tied to its source."""
    return op["buf_sf_gm"] / (op["buf_sf_gm"] + op["buf_sf_gds"] + op["buf_src_gds"])


def chain_gain_hand(op):
    return pixel_follower_gain(op) * buffer_gain(op)


def mirror_ratio(sizes):
    """(W/L)out / (W/L)ref of the bias sink; W is the total width (BSIM4 NF splits it)."""
    out, ref = sizes["out"], sizes["ref"]
    return (out["w"] / out["l"]) / (ref["w"] / ref["l"])


def bias_current_hand(op, iref, ratio):
    gds = (op["sink_out_gds"] / ratio + op["sink_ref_gds"]) / 2
    return ratio * (iref + gds * (op["sink_out_vds"] - op["sink_ref_vds"]))


def op_point_check(op):
    """SN (PD where SN is not named) equals VRST and follows it; the reset switch conducts."""
    node = "sn" if "vsn" in op else "pd"
    offset = op[f"v{node}"] - op["vrst"]
    slope = op[f"{node}_slope"]
    result = {"node": node, "vrst": op["vrst"], "offset_v": offset, "offset_max_v": SN_TOL_V,
              "slope": slope, "slope_tolerance": SN_SLOPE_TOL}
    ok = abs(offset) <= SN_TOL_V and abs(slope - 1) <= SN_SLOPE_TOL
    if "rst_vgs" in op:
        # |Vgs| - |Vth|: the same for the NMOS and the PMOS switch (the PMOS's are negative).
        overdrive = abs(op["rst_vgs"]) - abs(op["rst_vth"])
        result.update(rst_overdrive_v=overdrive, rst_overdrive_min_v=RST_OVERDRIVE_MIN_V)
        ok = ok and overdrive >= RST_OVERDRIVE_MIN_V
    result["pass"] = bool(ok)
    return result


def worst_rel_diff(checks):
    """The greatest |rel_diff| over a list of compare() results (NaN counts as worst)."""
    values = [abs(c["rel_diff"]) for c in checks]
    if not values:
        raise ValueError("no checks to summarise")
    return math.inf if any(math.isnan(v) for v in values) else max(values)
