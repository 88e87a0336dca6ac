"""The cds_swing hand check (benches/swing_check.py) against the recorded runs of the three CI
points (tests/fixtures/benches/readout/ci_points.yaml): it agrees on the unplanted figures, each
tolerance just past on both sides, a factor 2, the linearity search's smallest linear window
taken for its largest and the lower of the two bottom limits taken for the higher (min for
max), a corner's figure set against another's, op points that bracket no limit, one failing
point among three on each side, and the worst point in both orders. No simulator."""
import copy
import math

import pytest
import yaml

from benches import handcheck as hc
from benches import linearity as lin
from benches import readout, swing_check
from conftest import ROOT
from kits.load import load_kit

DATA = yaml.safe_load((ROOT / "tests" / "fixtures" / "benches" / "readout" / "ci_points.yaml")
                      .read_text())
POINTS = {(p["corner"], p["temp_c"]): p for p in DATA["points"]}
KEYS = list(POINTS)
KIT = load_kit("sky130A")
VRST = float(KIT["bench"]["vrst_v"])
LIMIT_PCT = 1.0


def ops(key):
    run = POINTS[key]["hand_run"]
    return swing_check.op_points(run["figures"], run["n"])


def checks(key, value=None, end=None, hand_run=None):
    p = POINTS[key]
    return readout.hand_checks(p["value"] if value is None else value,
                               p["end_sn_v"] if end is None else end,
                               hand_run or p["hand_run"], VRST)


def test_the_fixture_holds_the_three_ci_points():
    assert sorted(KEYS) == sorted((c["corner"], c["temp_c"]) for c in KIT["ci_corners"])


# --- the unplanted figures agree --------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
def test_hand_swing_and_end_agree_with_the_bench(key):
    c = checks(key)
    assert c["hand"]["pass"] and c["hand_end"]["pass"]
    # The bench gains the reset level's charge injection that the hand leaves out.
    assert 0 < c["hand"]["rel_diff"] < swing_check.HAND_TOL
    assert c["hand"]["top_by"] == "reset level"


@pytest.mark.parametrize("key", KEYS)
def test_the_hand_bottom_is_the_higher_of_the_sink_and_switch_limits(key):
    lim = swing_check.limits(ops(key), VRST)
    assert lim["bottom"] == max(lim["sn_sink"], lim["sn_switch"])
    assert lim["bottom_by"] == ("column sink" if lim["sn_sink"] >= lim["sn_switch"]
                                else "sample switch")


def test_the_recorded_points_hold_both_orders_of_the_bottom_limits():
    """tt 27 C is ended by the sink, ff -20 C by the switch: the max is met both ways round."""
    by = {key: swing_check.limits(ops(key), VRST)["bottom_by"] for key in KEYS}
    assert by[("tt", 27)] == "column sink" and by[("ff", -20)] == "sample switch"


@pytest.mark.parametrize("key", KEYS)
def test_the_hand_gain_is_a_follower_chains(key):
    hand = swing_check.hand_swing(ops(key), VRST)
    assert 0.7 < hand["gain"] < 0.9 and hand["swing"] == pytest.approx(
        hand["gain"] * hand["sn_span"])


# --- tolerances just past each side -----------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
def test_hand_tolerance_just_past_each_side(sign):
    ref = 1.3
    tol = swing_check.HAND_TOL
    assert hc.compare(ref * (1 + sign * tol * 0.99), ref, tol)["pass"]
    assert not hc.compare(ref * (1 + sign * tol * 1.01), ref, tol)["pass"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_end_tolerance_just_past_each_side(sign):
    tol = swing_check.END_TOL_V
    assert swing_check.end_check(1.4 + sign * tol * 0.99, 1.4)["pass"]
    assert not swing_check.end_check(1.4 + sign * tol * 1.01, 1.4)["pass"]


# --- planted: factor 2, min for max, corners mixed up -----------------------------------------

@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("factor", [2.0, 0.5, 0.0, -1.0])
def test_factor_two_fails_against_hand(key, factor):
    assert not checks(key, value=factor * POINTS[key]["value"])["hand"]["pass"]


@pytest.mark.parametrize("key", KEYS)
def test_smallest_linear_window_for_largest_fails_against_hand(key):
    """The recorded curve's smallest 1 %-linear window in place of its largest (min for max)."""
    curve = POINTS[key]["curve"]
    linear = [w for w in lin.windows(curve["q_c"], curve["cds_v"])
              if w.linearity_pct <= LIMIT_PCT]
    smallest = min(linear, key=lambda w: w.swing)
    assert max(w.swing for w in linear) == pytest.approx(POINTS[key]["value"])
    assert not checks(key, value=smallest.swing)["hand"]["pass"]


def test_bottom_min_for_max_fails_where_the_limits_lie_apart(monkeypatch):
    """At ss 85 C the sink's and the switch's limits lie 0.22 V apart: the lower one as the
    bottom puts the range's end 0.18 V from it, and the end check fails; the swing check alone
    would not (the hand rises towards the bench's figure, which sits above it)."""
    real = swing_check.limits
    lim = real(ops(("ss", 85)), VRST)
    assert lim["sn_sink"] - lim["sn_switch"] > 0.2

    def planted(ops_, vrst):
        out = real(ops_, vrst)
        return dict(out, bottom=min(out["sn_sink"], out["sn_switch"]))

    monkeypatch.setattr(swing_check, "limits", planted)
    c = checks(("ss", 85))
    assert not c["hand_end"]["pass"]


def test_the_greatest_points_figure_against_the_least_points_hand_fails():
    """ff -20 C's figure (the greatest of the three) against ss 85 C's hand (the least)."""
    assert not checks(("ss", 85), value=POINTS[("ff", -20)]["value"])["hand"]["pass"]


@pytest.mark.parametrize("sim, other", [(("ss", 85), ("ff", -20)), (("ff", -20), ("ss", 85))])
def test_one_corners_end_against_the_others_bottom_fails(sim, other):
    """ss 85 C's and ff -20 C's bottoms lie 0.16 V apart: the end of one against the other's
    prediction fails the end check, both ways round."""
    c = checks(other, end=POINTS[sim]["end_sn_v"])
    assert not c["hand_end"]["pass"]


# --- the hand can't predict: the check fails, never crashes or passes -------------------------

def with_margin(key, name, value):
    run = copy.deepcopy(POINTS[key]["hand_run"])
    for k in range(run["n"]):
        run["figures"][f"{name}_{k}"] = value
    return run


@pytest.mark.parametrize("name, value, why", [
    ("sink_out_vdsat", 0.0, "sink's saturation limit"),     # the sink never leaves saturation
    ("sh_vth", 0.0, "switch's limit"),                      # the switch conducts everywhere
    ("buf_src_vdsat", 9.0, "bottom of the grid"),           # the buffer never saturated
])
def test_op_points_that_bracket_no_limit_fail_both_hand_checks(name, value, why):
    c = checks(("tt", 27), hand_run=with_margin(("tt", 27), name, value))
    for check in (c["hand"], c["hand_end"]):
        assert check["pass"] is False and math.isnan(check["reference"])
        assert why in check["error"]


def test_a_missing_op_figure_is_no_prediction():
    run = copy.deepcopy(POINTS[("tt", 27)]["hand_run"])
    del run["figures"]["sh_vth_10"]
    with pytest.raises(KeyError):
        swing_check.op_points(run["figures"], run["n"])


def test_the_buffer_limit_is_reported_and_not_taken_as_the_top():
    """A buffer source leaving saturation below the reset level lowers the gain there, not the
    top: planted at tt 27 C by raising its Vdsat so that it leaves saturation near 2.8 V."""
    run = copy.deepcopy(POINTS[("tt", 27)]["hand_run"])
    for k in range(run["n"]):
        run["figures"][f"buf_src_vdsat_{k}"] += 0.25
    hand = swing_check.hand_swing(swing_check.op_points(run["figures"], run["n"]), VRST)
    assert hand["buffer_below_reset"] and 2.6 < hand["sn_buffer"] < 3.0
    assert hand["top"] == VRST


# --- the row's worst point and one failing point among three ------------------------------------

def point(corner, temp_c, value, passed=True):
    return {"corner": corner, "temp_c": temp_c, "value": value, "check": {
        "hand": hc.compare(value, value if passed else 2 * value, swing_check.HAND_TOL),
        "pass": passed}}


@pytest.mark.parametrize("values", [(1.20, 1.45), (1.45, 1.20)])
def test_the_worst_point_is_the_least_swing_in_either_order(values):
    pts = [point("tt", 27, 1.30), point("ss", 85, values[0]), point("ff", -20, values[1])]
    assert readout.worst_point(pts)["value"] == 1.20
    assert readout.worst_point(list(reversed(pts)))["value"] == 1.20
    spec = {"min": 1.0, "linearity_max_pct": 1.0}
    assert readout.summary(pts, spec)["worst"]["value"] == 1.20


@pytest.mark.parametrize("bad", range(3))
@pytest.mark.parametrize("check, plant", [
    ("hand", lambda p, side: {"value": p["value"] * (1 + side * 0.5)}),
    ("hand_end", lambda p, side: {"end": p["end_sn_v"] + side * 0.15})])
@pytest.mark.parametrize("side", [+1, -1])
def test_one_point_failing_a_hand_check_fails_the_row_on_each_side(bad, check, plant, side):
    pts = []
    for i, key in enumerate(KEYS):
        p = POINTS[key]
        change = plant(p, side) if i == bad else {}
        c = checks(key, **change)
        c["pass"] = all(v["pass"] for v in c.values())
        pts.append({"corner": key[0], "temp_c": key[1], "value": change.get("value", p["value"]),
                    "check": c})
    s = readout.summary(pts, {"min": 1.0, "linearity_max_pct": 1.0})
    assert not s["pass"] and len(s["failed"]) == 1
    assert s["failed"][0].startswith(f"{KEYS[bad][0]} {KEYS[bad][1]:g} C: {check}:")


@pytest.mark.parametrize("step, ok", [(0.0, True), (0.2499, True), (0.2501, False),
                                      (-0.001, False), (math.nan, False)])
def test_resolution_gate_each_side(step, ok):
    assert readout.RESOLUTION_MAX_PCT == 0.25
    assert readout.resolution_check(step)["pass"] is ok
