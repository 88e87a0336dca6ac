"""spec/verdict.py: worst point per term, the limit at each side, and garbled input."""
import math

import pytest

from spec.table import load_table
from spec.verdict import VerdictError, judge_row, judge_term, spread, terms, worst

SPEC = load_table()["column_slice"]
ROWS = SPEC["rows"]
TEMPS = SPEC["conditions"]["temperature_c"]
CORNERS = [("tt", 27), ("ss", 85), ("ff", -20)]


def pts(values, **extra):
    """Points at tt 27, ss 85, ff -20 C with the given values (and extra per-point fields)."""
    out = []
    for i, (corner, temp) in enumerate(CORNERS):
        p = {"corner": corner, "temp_c": temp, "value": values[i], "run": f"r{i}"}
        p.update({k: v[i] for k, v in extra.items()})
        out.append(p)
    return out


def judge(row, values, **extra):
    return judge_row(row, ROWS[row], pts(values, **extra), TEMPS)


# Worst point on unequal inputs, both orders: swapping min and max would pick the other point.
@pytest.mark.parametrize("values", [[0.9, 0.75, 0.8], [0.8, 0.9, 0.75], [0.75, 0.8, 0.9]])
def test_worst_for_min_is_least_in_any_order(values):
    value, p = worst(pts(values), "value", "min")
    assert value == 0.75 and p["value"] == 0.75


@pytest.mark.parametrize("values", [[1e-6, 4e-6, 2e-6], [4e-6, 2e-6, 1e-6], [2e-6, 1e-6, 4e-6]])
def test_worst_for_max_is_greatest_in_any_order(values):
    value, p = worst(pts(values), "value", "max")
    assert value == 4e-6 and p["value"] == 4e-6


def test_worst_two_points_both_orders():
    a = [{"corner": "tt", "temp_c": 27, "value": 1.0}, {"corner": "ss", "temp_c": 85, "value": 2.0}]
    b = list(reversed(a))
    for points in (a, b):
        assert worst(points, "value", "min")[1]["corner"] == "tt"
        assert worst(points, "value", "max")[1]["corner"] == "ss"
        (lo, plo), (hi, phi) = spread("x", points)
        assert (lo, plo["corner"], hi, phi["corner"]) == (1.0, "tt", 2.0, "ss")


def test_the_verdict_names_the_worst_corner_min_and_max():
    v = judge("chain_gain", [0.8, 0.72, 0.9])
    assert v.met and v.terms[0].worst == 0.72 and (v.terms[0].corner, v.terms[0].temp_c) == ("ss", 85)
    v = judge("bias_current", [3e-6, 2e-6, 4e-6])
    assert v.met and v.terms[0].worst == 4e-6 and (v.terms[0].corner, v.terms[0].temp_c) == ("ff", -20)


def test_terms_of_the_rows():
    assert [(t.name, t.field, t.direction, t.limit) for t in terms("cds_swing", ROWS["cds_swing"])] == \
        [("min", "value", "min", 1.0), ("linearity_max_pct", "linearity_pct", "max", 1.0)]
    assert [(t.field, t.direction) for t in terms("settling", ROWS["settling"])] == [("value", "max")]
    assert [t.name for t in terms("chain_gain", ROWS["chain_gain"])] == ["min"]


# Just past the limit on each side, and exactly at it (a min is met at >= min, a max at <= max).
@pytest.mark.parametrize("row, value, ok", [
    ("chain_gain", 0.699, False), ("chain_gain", 0.701, True), ("chain_gain", 0.7, True),
    ("bias_current", 5.01e-6, False), ("bias_current", 4.99e-6, True), ("bias_current", 5.0e-6, True),
    ("settling", 1.96e-6, False), ("settling", 1.94e-6, True),
    ("temporal_noise", 1.01e-3, False), ("temporal_noise", 0.99e-3, True),
    ("offset_sigma", 2.01e-3, False), ("offset_sigma", 1.99e-3, True),
    ("cds_swing", 0.999, False), ("cds_swing", 1.001, True), ("cds_swing", 1.0, True),
])
def test_just_past_the_limit_each_side(row, value, ok):
    extra = {"linearity_pct": [0.5] * 3} if row == "cds_swing" else {}
    assert judge(row, [value] * 3, **extra).met is ok


@pytest.mark.parametrize("lin, ok", [(1.01, False), (0.99, True), (1.0, True)])
def test_linearity_term_just_past_each_side(lin, ok):
    v = judge("cds_swing", [1.2] * 3, linearity_pct=[lin] * 3)
    assert v.met is ok
    assert v.terms[0].met and v.terms[1].met is ok


# One corner fails while the others pass: each side of each limit, and each term.
@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("row, good, bad", [
    ("chain_gain", 0.8, 0.699), ("bias_current", 3e-6, 5.01e-6), ("cds_swing", 1.2, 0.999),
    ("settling", 1.0e-6, 1.96e-6), ("temporal_noise", 5e-4, 1.01e-3), ("offset_sigma", 1e-3, 2.01e-3),
])
def test_a_single_failing_corner_fails_the_row(i, row, good, bad):
    values = [good] * 3
    values[i] = bad
    extra = {"linearity_pct": [0.5] * 3} if row == "cds_swing" else {}
    v = judge(row, values, **extra)
    assert not v.met
    assert (v.corner, v.temp_c) == CORNERS[i]
    assert v.terms[0].worst == bad


# The passing side of the same: one corner exactly at the limit, or just inside it, while the
# others are well inside; the row is met and that corner is its worst.
@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("row, good, edge", [
    ("chain_gain", 0.85, 0.7), ("chain_gain", 0.85, 0.701),                     # min: at, just inside
    ("bias_current", 2e-6, 5e-6), ("bias_current", 2e-6, 4.99e-6),              # max: at, just inside
    ("cds_swing", 1.3, 1.0), ("cds_swing", 1.3, 1.001),
    ("settling", 0.5e-6, 1.95e-6), ("settling", 0.5e-6, 1.94e-6),
])
def test_a_single_corner_at_or_just_inside_the_limit_is_met(i, row, good, edge):
    values = [good] * 3
    values[i] = edge
    extra = {"linearity_pct": [0.5] * 3} if row == "cds_swing" else {}
    v = judge(row, values, **extra)
    assert v.met
    assert (v.terms[0].corner, v.terms[0].temp_c) == CORNERS[i] and v.terms[0].worst == edge


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("lin", [1.0, 0.99])
def test_a_single_corner_linearity_at_or_just_inside_is_met(i, lin):
    values = [0.2] * 3
    values[i] = lin
    v = judge("cds_swing", [1.2] * 3, linearity_pct=values)
    assert v.met and (v.terms[1].corner, v.terms[1].temp_c) == CORNERS[i] and v.terms[1].worst == lin


@pytest.mark.parametrize("i", range(3))
def test_a_single_corner_missing_linearity_fails_that_term_only(i):
    lin = [0.5] * 3
    lin[i] = 1.01
    v = judge("cds_swing", [1.2] * 3, linearity_pct=lin)
    assert not v.met and v.terms[0].met and not v.terms[1].met
    assert (v.terms[1].corner, v.terms[1].temp_c) == CORNERS[i] and v.terms[1].worst == 1.01


@pytest.mark.parametrize("i", range(3))
def test_pass_fail_row_single_point_fails(i):
    spec = load_table()["line_memory"]["rows"]["pattern_16x10"]
    flags = [True] * 3
    flags[i] = False
    points = [{"corner": c, "temp_c": t, "pass": f} for (c, t), f in zip(CORNERS, flags)]
    v = judge_row("pattern_16x10", spec, points, TEMPS)
    assert not v.met and (v.corner, v.temp_c) == CORNERS[i]
    assert judge_row("pattern_16x10", spec, [dict(p, **{"pass": True}) for p in points], TEMPS).met


# Garbled input raises, never passes.
@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -float("inf"), "0.8", True, [0.8]])
def test_garbled_value_raises(bad):
    with pytest.raises(VerdictError):
        judge("chain_gain", [0.8, bad, 0.8])
    with pytest.raises(VerdictError):
        judge("bias_current", [bad, 3e-6, 3e-6])


@pytest.mark.parametrize("points", [
    [], None, "points", [None],
    [{"corner": "tt", "temp_c": 27, "run": "r"}],                          # no value
    [{"temp_c": 27, "value": 0.8}],                                        # no corner
    [{"corner": "tt", "value": 0.8}],                                      # no temperature
    [{"corner": "tt", "temp_c": "hot", "value": 0.8}],
    [{"corner": "tt", "temp_c": float("nan"), "value": 0.8}],
])
def test_garbled_points_raise(points):
    with pytest.raises(VerdictError):
        judge_row("chain_gain", ROWS["chain_gain"], points, TEMPS)
    with pytest.raises(VerdictError):
        judge_term("chain_gain", terms("chain_gain", ROWS["chain_gain"])[0], points)


def test_missing_extra_term_field_raises():
    with pytest.raises(VerdictError):
        judge("cds_swing", [1.2] * 3)                       # no linearity_pct at all
    with pytest.raises(VerdictError):
        judge("cds_swing", [1.2] * 3, linearity_pct=[0.5, None, 0.5])


def test_duplicate_point_raises():
    p = pts([0.8, 0.8, 0.8])
    p[1] = dict(p[0])
    with pytest.raises(VerdictError, match="twice"):
        judge_row("chain_gain", ROWS["chain_gain"], p, TEMPS)


def test_pass_fail_row_without_pass_raises():
    spec = load_table()["line_memory"]["rows"]["pattern_16x10"]
    with pytest.raises(VerdictError):
        judge_row("pattern_16x10", spec, pts([1, 1, 1]), TEMPS)


@pytest.mark.parametrize("bad", ["0.7", None, float("nan"), True])
def test_garbled_limit_raises(bad):
    with pytest.raises(VerdictError):
        judge_row("chain_gain", {"min": bad}, pts([0.8] * 3), TEMPS)


def test_bad_direction_raises():
    with pytest.raises(VerdictError):
        worst(pts([1, 2, 3]), "value", "typ")


# The CI condition: typical and at least two extreme corners, temperatures within -20..85 C.
@pytest.mark.parametrize("corners", [
    [("tt", 27)], [("tt", 27), ("ss", 85)], [("ss", 85), ("ff", -20), ("sf", 27)],
    [("tt", 27), ("ss", 85), ("ss", -20)],
])
def test_too_few_corners_raise(corners):
    points = [{"corner": c, "temp_c": t, "value": 0.8} for c, t in corners]
    with pytest.raises(VerdictError):
        judge_row("chain_gain", ROWS["chain_gain"], points, TEMPS)


@pytest.mark.parametrize("temp, ok", [(85.1, False), (-20.1, False), (85, True), (-20, True)])
def test_temperature_range_each_side(temp, ok):
    points = pts([0.8] * 3)
    points[1]["temp_c"] = temp
    if ok:
        assert judge_row("chain_gain", ROWS["chain_gain"], points, TEMPS).met
    else:
        with pytest.raises(VerdictError, match="outside"):
            judge_row("chain_gain", ROWS["chain_gain"], points, TEMPS)


def test_stretch_rows_skip_the_corner_condition():
    p = [{"corner": "tt", "temp_c": 27, "value": 1e-3}]
    assert judge_row("storage_droop", {"unit": "V"}, [dict(p[0], **{"pass": True})], None,
                     conditions=False).met
    (lo, _), (hi, _) = spread("storage_droop", p)
    assert lo == hi == 1e-3 and not math.isnan(lo)
