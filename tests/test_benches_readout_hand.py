"""The cds_swing hand check (benches/swing_check.py) against the recorded runs of the three CI
points (tests/fixtures/benches/readout/ci_points.yaml): it agrees on the unplanted figures, each
tolerance just past on both sides, a factor 2, the linearity search's smallest linear window
taken for its largest and the lower of the two bottom limits taken for the higher (min for
max), op points that bracket no limit, one failing point among three on each side, and the
worst point in both orders. No simulator."""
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


def ops(key, run=None):
    run = run or POINTS[key]["hand_run"]
    return swing_check.op_points(run["figures"], run["levels"])


def checks(key, value=None, end=None, hand_run=None):
    p = POINTS[key]
    return readout.hand_checks(p["value"] if value is None else value,
                               p["end_sn_v"] if end is None else end,
                               hand_run or p["hand_run"], VRST, LIMIT_PCT)


def with_figure(key, name, change):
    """A copy of the point's hand run with change(value) applied to figure `name` at every
    grid level."""
    run = copy.deepcopy(POINTS[key]["hand_run"])
    for k in range(len(run["levels"])):
        run["figures"][f"{name}_{k}"] = change(run["figures"][f"{name}_{k}"])
    return run


def test_the_fixture_holds_the_three_ci_points():
    assert sorted(KEYS) == sorted((c["corner"], c["temp_c"]) for c in KIT["ci_corners"])


# --- the unplanted figures agree --------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
def test_hand_swing_and_end_agree_with_the_bench(key):
    c = checks(key)
    assert c["hand"]["pass"] and c["hand_end"]["pass"]
    assert c["hand"]["top_by"] == "reset level"
    assert c["hand_end"]["ended_by"] in ("linearity", "sample switch", "column sink")


@pytest.mark.parametrize("key", KEYS)
def test_the_hand_bottom_is_the_higher_of_the_sink_and_switch_limits(key):
    lim = swing_check.limits(ops(key), VRST)
    assert lim["bottom"] == max(v for v in (lim["sn_sink"], lim["sn_switch"]) if v is not None)


def test_the_bottom_is_the_higher_limit_in_either_order():
    """tt 27 C is ended by the switch (the sink's limit lies lower); with the sink's Vdsat
    raised by 0.3 V its limit (SN = column + the follower's Vgs) lies higher and ends the
    range: max, both ways round."""
    lim = swing_check.limits(ops(("tt", 27)), VRST)
    assert lim["bottom_by"] == "sample switch" and lim["sn_sink"] < lim["sn_switch"]
    planted = ops(("tt", 27), with_figure(("tt", 27), "sink_out_vdsat", lambda v: v + 0.3))
    lim2 = swing_check.limits(planted, VRST)
    assert lim2["bottom_by"] == "column sink" and lim2["sn_sink"] > lim2["sn_switch"]
    assert lim2["bottom"] == lim2["sn_sink"] > lim["sn_sink"] + 0.3


@pytest.mark.parametrize("key", KEYS)
def test_the_hand_gain_and_capacitance_are_a_follower_chains_and_a_pixels(key):
    hand = swing_check.hand_swing(ops(key), VRST, LIMIT_PCT)
    assert 0.7 < hand["gain"] < 0.9
    # The MIM (about 75 fF) with the photodiode's junction, larger at lower SN.
    assert 85e-15 < hand["node_c_top"] < hand["node_c_bottom"] < 115e-15


def test_the_transfer_integrates_gain_and_capacitance_from_the_top():
    sn, q, y = swing_check.transfer(ops(("tt", 27)), 3.0, 1.5)
    assert sn[0] == 3.0 and sn[-1] == pytest.approx(1.5) and q[0] == y[0] == 0.0
    assert all(b > a for a, b in zip(q, q[1:])) and all(b > a for a, b in zip(y, y[1:]))
    assert y[-1] / 1.5 == pytest.approx(0.8, abs=0.05)
    assert q[-1] / 1.5 == pytest.approx(97e-15, rel=0.05)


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


# --- planted: factor 2, min for max -------------------------------------------------------------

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


def test_bottom_min_for_max_fails_the_end_check(monkeypatch):
    """Planted: the bottom taken as the lower of the sink's and the switch's limits. On tt
    27 C's op points with the switch's |Vth| raised by 0.3 V the switch's limit lies 0.43 V
    above the sink's: the right prediction ends at the switch (1.54 V), the planted one runs on
    by linearity to 1.19 V, and the end check between them fails. (On the unplanted CI points
    the planted end moves by 0.09 V at tt 27 C, not at all at ss 85 C, and at ff -20 C the
    sink's limit lies below the SN held: not caught there.)"""
    run = with_figure(("tt", 27), "sh_vth", lambda v: v + 0.3)
    right = swing_check.hand_swing(ops(("tt", 27), run), VRST, LIMIT_PCT)
    assert right["ended_by"] == "sample switch"
    assert right["sn_switch"] - right["sn_sink"] > 0.4
    real = swing_check.limits

    def planted(ops_, vrst):
        out = real(ops_, vrst)
        return dict(out, bottom=min(out["sn_sink"], out["sn_switch"]))

    monkeypatch.setattr(swing_check, "limits", planted)
    c = readout.hand_checks(right["swing"], right["end_sn"], run, VRST, LIMIT_PCT)
    assert not c["hand_end"]["pass"] and c["hand_end"]["diff"] > swing_check.END_TOL_V


# --- the hand can't predict: the checks fail, never crash or pass -------------------------------

def set_to(value):
    return lambda v: value


@pytest.mark.parametrize("changes, why", [
    ({"sink_out_vdsat": set_to(0.0), "sh_vth": set_to(0.0)},
     "neither the sink's saturation limit nor"),
    ({"buf_src_vdsat": set_to(9.0)}, "bottom of the grid"),
    ({"sink_out_vdsat": set_to(9.0)}, "top of the grid"),
    ({"vsn": lambda v: v + 0.1}, "held at its VRST level at 0 op points"),
])
def test_op_points_that_bracket_no_limit_fail_both_hand_checks(changes, why):
    run = POINTS[("tt", 27)]["hand_run"]
    for name, change in changes.items():
        run = {**run, "figures": dict(run["figures"])}
        for k in range(len(run["levels"])):
            run["figures"][f"{name}_{k}"] = change(run["figures"][f"{name}_{k}"])
    c = checks(("tt", 27), hand_run=run)
    for check in (c["hand"], c["hand_end"]):
        assert check["pass"] is False and math.isnan(check["reference"])
        assert why in check["error"]


def test_a_reset_level_outside_the_sn_held_is_no_prediction():
    with pytest.raises(swing_check.HandError, match="outside the SN held"):
        swing_check.limits(ops(("tt", 27)), 3.4)


def test_a_missing_op_figure_is_no_prediction():
    run = copy.deepcopy(POINTS[("tt", 27)]["hand_run"])
    del run["figures"]["sh_vth_10"]
    with pytest.raises(KeyError):
        swing_check.op_points(run["figures"], run["levels"])


def test_the_buffer_limit_is_reported_and_not_taken_as_the_top():
    """A buffer source leaving saturation below the reset level lowers the gain there, not the
    top: planted at tt 27 C by raising its Vdsat by 0.5 V."""
    run = with_figure(("tt", 27), "buf_src_vdsat", lambda v: v + 0.5)
    hand = swing_check.hand_swing(ops(("tt", 27), run), VRST, LIMIT_PCT)
    assert hand["buffer_below_reset"] and 2.0 < hand["sn_buffer"] < 3.0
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
    ("hand_end", lambda p, side: {"end": p["end_sn_v"] + side * 0.3})])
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
