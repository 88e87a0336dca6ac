"""Hand checks: the formulas against the recorded op points, each tolerance just past on both
sides, a factor 2, a negative gain, a corner mix-up, and one failing corner among three."""
import copy
import math

import pytest
import yaml

from benches import handcheck as hc
from benches import rows
from conftest import CASES
from kits.load import load_kit

OPS = yaml.safe_load((CASES / "benches" / "op_points.yaml").read_text())
CORNERS = list(OPS)
KIT = load_kit("sky130A")


def gain_op(corner):
    return dict(OPS[corner]["chain_gain"])


def current_op(corner):
    return dict(OPS[corner]["bias_current"])


def past(ref, tol, sign, factor):
    """A value at `factor` x the tolerance from ref, above (sign +1) or below (-1)."""
    return ref * (1 + sign * tol * factor)


# --- the formulas hold on the recorded runs ---------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_hand_gain_matches_simulated_slope(corner):
    op = gain_op(corner)
    assert hc.compare(op["gain"], hc.chain_gain_hand(op), hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_current_matches_column_current(corner):
    op = current_op(corner)
    hand = hc.bias_current_hand(op, KIT["bench"]["column_bias_ref_a"],
                                hc.mirror_ratio(KIT["sizes"]["bias_sink"]))
    assert hc.compare(op["icol"], hand, hc.CURRENT_TOL)["pass"]


def test_hand_gain_stages_are_followers():
    op = gain_op("tt")
    assert 0.75 < hc.pixel_follower_gain(op) < 0.9 and 0.9 < hc.buffer_gain(op) < 1


# --- compare(): just past each side, factor 2, sign, bad reference ------------------------------

@pytest.mark.parametrize("tol", [hc.GAIN_TOL, hc.CURRENT_TOL, hc.CURRENT_TOL_UNEQUAL_L,
                                 hc.KCL_TOL, hc.STAGE_TOL])
@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_just_past_each_side(tol, sign):
    ref = 0.8
    assert hc.compare(past(ref, tol, sign, 0.99), ref, tol)["pass"]
    assert not hc.compare(past(ref, tol, sign, 1.01), ref, tol)["pass"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0, 0.0])
def test_factor_two_and_negative_gain_fail(corner, factor):
    op = gain_op(corner)
    assert not hc.compare(factor * op["gain"], hc.chain_gain_hand(op), hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("reference", [0.0, -0.8, math.nan, math.inf])
def test_bad_reference_fails(reference):
    assert not hc.compare(0.8, reference, hc.GAIN_TOL)["pass"]


def test_nan_value_fails():
    assert not hc.compare(math.nan, 0.8, hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("sim, hand", [("ss", "ff"), ("ff", "ss"), ("tt", "ss"), ("tt", "ff")])
def test_corner_mix_up_fails(sim, hand):
    """One corner's slope against another corner's hand value (min for max) must fail."""
    assert not hc.compare(gain_op(sim)["gain"], hc.chain_gain_hand(gain_op(hand)),
                          hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_factor_two_and_negative_current_fail(factor):
    op = current_op("tt")
    hand = hc.bias_current_hand(op, 3e-6, 1.0)
    tol = hc.current_tolerance(KIT["sizes"]["bias_sink"])
    assert not hc.compare(factor * op["icol"], hand, tol)["pass"]
    assert not hc.compare(factor * op["icol"], op["ipix"], hc.KCL_TOL)["pass"]


# --- mirror ratio and its tolerance --------------------------------------------------------------

def test_mirror_ratio_and_tolerance_follow_the_sizes():
    sizes = copy.deepcopy(KIT["sizes"]["bias_sink"])
    assert hc.mirror_ratio(sizes) == pytest.approx(1.0)
    assert hc.current_tolerance(sizes) == hc.CURRENT_TOL
    sizes["out"]["l"] = sizes["ref"]["l"] / 2
    assert hc.mirror_ratio(sizes) == pytest.approx(2.0)
    assert hc.current_tolerance(sizes) == hc.CURRENT_TOL_UNEQUAL_L


# --- operating point: SN = VRST, slope 1, reset switch on ----------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_op_point_passes_on_recorded_runs(corner):
    result = hc.op_point_check(gain_op(corner))
    assert result["pass"] and result["node"] == "sn"


@pytest.mark.parametrize("key, limit, attr", [
    ("vsn", hc.SN_TOL_V, "offset"), ("sn_slope", hc.SN_SLOPE_TOL, "slope"),
])
@pytest.mark.parametrize("sign", [+1, -1])
def test_op_point_just_past_each_side(key, limit, attr, sign):
    op = gain_op("tt")
    base = op["vrst"] if attr == "offset" else 1.0
    op[key] = base + sign * limit * 0.99
    assert hc.op_point_check(op)["pass"]
    op[key] = base + sign * limit * 1.01
    assert not hc.op_point_check(op)["pass"]


def test_reset_overdrive_just_past_each_side():
    op = gain_op("tt")
    op["rst_vth"] = op["rst_vgs"] - hc.RST_OVERDRIVE_MIN_V * 1.01
    assert hc.op_point_check(op)["pass"]
    op["rst_vth"] = op["rst_vgs"] - hc.RST_OVERDRIVE_MIN_V * 0.99
    assert not hc.op_point_check(op)["pass"]


def test_op_point_uses_pd_where_sn_is_not_named():
    op = gain_op("tt")
    for key in ("vsn", "sn_slope", "rst_vgs", "rst_vth"):
        del op[key]
    assert hc.op_point_check(op)["node"] == "pd"
    op["vpd"] = op["vrst"] - 0.1
    assert not hc.op_point_check(op)["pass"]


# --- rows: one failing corner among three, each side; extracted stage ----------------------------

def points(row, stage, figures_by_corner, ref=None):
    out = []
    for corner in CORNERS:
        fig = figures_by_corner[corner]
        check = rows.point_check(row, stage, fig, KIT, (ref or {}).get(corner))
        out.append({"corner": corner, "value": fig[rows.VALUE[row]], "check": check})
    return out


@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_corner_past_gain_tolerance_fails_alone(bad, sign):
    figs = {c: gain_op(c) for c in CORNERS}
    figs[bad]["gain"] = past(hc.chain_gain_hand(figs[bad]), hc.GAIN_TOL, sign, 1.05)
    pts = points("chain_gain", "schematic", figs)
    assert [p["check"]["pass"] for p in pts] == [c != bad for c in CORNERS]
    assert rows.summary("chain_gain", "schematic", pts)["pass"] is False


@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_corner_past_current_tolerance_fails_alone(bad, sign):
    figs = {c: current_op(c) for c in CORNERS}
    hand = hc.bias_current_hand(figs[bad], 3e-6, 1.0)
    figs[bad]["icol"] = figs[bad]["ipix"] = past(hand, hc.CURRENT_TOL, sign, 1.05)
    pts = points("bias_current", "schematic", figs)
    assert [p["check"]["pass"] for p in pts] == [c != bad for c in CORNERS]


def test_all_corners_pass_on_recorded_runs():
    for row, key in (("chain_gain", "chain_gain"), ("bias_current", "bias_current")):
        pts = points(row, "schematic", {c: dict(OPS[c][key]) for c in CORNERS})
        assert rows.summary(row, "schematic", pts)["pass"] is True


def test_sweep_with_wrong_point_count_fails():
    op = gain_op("tt")
    op["npts"] = 4.0
    assert not rows.point_check("chain_gain", "schematic", op, KIT)["pass"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_extracted_against_schematic_just_past_each_side(sign):
    op = gain_op("tt")
    for key in ("sf_gm", "vsn", "sn_slope"):   # the extracted deck prints no pixel devices
        op.pop(key)
    ref = op["gain"]
    op["gain"] = past(ref, hc.STAGE_TOL, sign, 0.99)
    assert rows.point_check("chain_gain", "extracted", op, KIT, ref)["pass"]
    op["gain"] = past(ref, hc.STAGE_TOL, sign, 1.01)
    assert not rows.point_check("chain_gain", "extracted", op, KIT, ref)["pass"]


def test_extracted_without_schematic_value_fails():
    with pytest.raises(rows.CheckFailed):
        rows.point_check("bias_current", "extracted", current_op("tt"), KIT, None)


# --- the worst value over the corners: unequal inputs, both orders ------------------------------

@pytest.mark.parametrize("order", [(0.001, -0.004, 0.002), (0.002, -0.004, 0.001),
                                   (-0.004, 0.001, 0.002)])
def test_worst_rel_diff_is_the_greatest_magnitude(order):
    checks = [{"rel_diff": r} for r in order]
    assert hc.worst_rel_diff(checks) == pytest.approx(0.004)
    assert hc.worst_rel_diff(list(reversed(checks))) == pytest.approx(0.004)


def test_worst_rel_diff_nan_counts_as_worst_and_empty_is_an_error():
    assert hc.worst_rel_diff([{"rel_diff": 0.001}, {"rel_diff": math.nan}]) == math.inf
    with pytest.raises(ValueError):
        hc.worst_rel_diff([])


@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_corner_past_stage_tolerance_fails_alone(bad, sign):
    figs = {c: current_op(c) for c in CORNERS}
    ref = {c: figs[c]["icol"] for c in CORNERS}
    ref[bad] = figs[bad]["icol"] / (1 + sign * hc.STAGE_TOL * 1.05)
    pts = points("bias_current", "extracted", figs, ref)
    assert [p["check"]["schematic"]["pass"] for p in pts] == [c != bad for c in CORNERS]
    assert [p["check"]["pass"] for p in pts] == [c != bad for c in CORNERS]
