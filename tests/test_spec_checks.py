"""spec/checks.py: a result's own checks, as printed beside its row, and garbled check fields."""
import pytest

from spec.checks import CheckError, describe, disagreements, lines, point_checks, result_checks


def point(corner="tt", temp=27, value=0.8047, **checks):
    return {"corner": corner, "temp_c": temp, "value": value,
            "check": {**checks, "pass": all(c["pass"] for c in checks.values())}}


def numeric(ref, rel, tol=0.005, ok=None):
    return {"reference": ref, "rel_diff": rel, "tolerance": tol,
            "pass": abs(rel) <= tol if ok is None else ok}


def test_each_numeric_check_is_described_with_reference_difference_and_tolerance():
    pc = point_checks(point(hand=numeric(0.8048, -5e-5), independent=numeric(0.8046, 1.2e-4),
                            op_point={"node": "sn", "pass": True}))
    assert [describe(c) for c in pc.checks] == [
        "hand 0.8048 (-0.005 %, tol 0.5 %) pass", "independent 0.8046 (+0.012 %, tol 0.5 %) pass",
        "op_point pass"]
    assert lines([pc], []) == ["checks at tt 27 C: bench 0.8047, hand 0.8048 (-0.005 %, tol 0.5 %) pass, "
                               "independent 0.8046 (+0.012 %, tol 0.5 %) pass; op_point pass"]


def test_a_check_that_disagrees_is_named_with_its_corner():
    pcs = [point_checks(point("tt", 27, hand=numeric(0.8048, -5e-5))),
           point_checks(point("ss", 85, 0.79, hand=numeric(0.70, 0.1286),
                              loaded={"section": "tt", "temp_c": 85, "pass": False}))]
    assert disagreements(pcs, ["ignored while a point check names the failure"]) == [
        "check hand disagrees at ss 85 C: bench 0.79, hand 0.7 (+12.9 %, tol 0.5 %) FAIL",
        "check loaded disagrees at ss 85 C: bench 0.79, loaded FAIL (section tt, temp_c 85)"]
    assert disagreements(pcs[:1], []) == []
    assert disagreements(pcs[:1], ["sweep: 2 points"]) == ["check failed: sweep: 2 points"]


@pytest.mark.parametrize("rel, ok", [(0.005, True), (-0.005, True), (0.00501, False), (-0.00501, False)])
def test_a_claimed_pass_is_held_to_its_own_numbers_on_each_side(rel, ok):
    p = point(hand=numeric(0.8, rel, ok=True))
    if ok:
        assert point_checks(p).checks[0].passed
    else:
        with pytest.raises(CheckError, match="outside tolerance"):
            point_checks(p)


@pytest.mark.parametrize("check", [
    None, "pass", {}, {"pass": True}, {"pass": 1, "hand": numeric(0.8, 0)},
    {"pass": True, "hand": {"reference": 0.8, "rel_diff": 0.0, "tolerance": 0.005}},       # no pass
    {"pass": True, "hand": {**numeric(0.8, 0), "pass": "true"}},
    {"pass": True, "hand": {**numeric(0.8, 0), "reference": float("nan")}},
    {"pass": True, "hand": {**numeric(0.8, 0), "reference": float("inf")}},
    {"pass": True, "hand": {**numeric(0.8, 0), "reference": True}},
    {"pass": True, "hand": {**numeric(0.8, 0), "rel_diff": None}},
    {"pass": True, "hand": {**numeric(0.8, 0), "tolerance": -0.005}},
    {"pass": True, "hand": {"reference": 0.8, "pass": True}},                             # no rel_diff
    {"pass": True, "sweep": {"points": float("nan"), "pass": True}},
    {"pass": True, "hand": numeric(0.7, 0.15, ok=False)},                   # point pass contradicts
    {"pass": False, "hand": numeric(0.8, 0.0)},
    {"pass": True, "hand": [True]},
])
def test_garbled_point_checks_raise(check):
    p = {"corner": "tt", "temp_c": 27, "value": 0.8, "check": check}
    with pytest.raises(CheckError):
        point_checks(p)


def test_a_point_without_a_check_raises_only_when_one_is_required():
    p = {"corner": "layout", "temp_c": 27, "value": 23.4}
    with pytest.raises(CheckError, match="no check"):
        point_checks(p)
    assert point_checks(p, required=False) is None


@pytest.mark.parametrize("top", [
    None, {}, {"pass": None}, {"pass": "true"},
    {"pass": False},                                            # fails, naming nothing
    {"pass": True, "failed": ["x"]}, {"pass": False, "failed": "x"}, {"pass": False, "failed": [""]},
    {"pass": True, "worst_rel_diff": float("nan")},
])
def test_garbled_result_checks_raise(top):
    with pytest.raises(CheckError):
        result_checks({"check": top, "points": [point(hand=numeric(0.8, 0))]})


def test_result_pass_must_agree_with_its_points():
    bad = point(hand=numeric(0.7, 0.15))
    with pytest.raises(CheckError, match="says pass"):
        result_checks({"check": {"pass": True}, "points": [bad]})
    passed, failed, points = result_checks({"check": {"pass": False}, "points": [bad]})
    assert not passed and failed == [] and not points[0].checks[0].passed


def test_a_reference_that_could_not_be_computed_is_a_disagreement_not_garbled():
    # benches write a NaN reference or difference as null (JSON has no NaN)
    bad = {"reference": None, "rel_diff": None, "tolerance": 0.005, "pass": False}
    pc = point_checks(point(hand=bad))
    assert [c.passed for c in pc.checks] == [False]
    assert disagreements([pc], [])[0].startswith("check hand disagrees at tt 27 C")
    with pytest.raises(CheckError):
        point_checks(point(hand=dict(bad, **{"pass": True})))


@pytest.mark.parametrize("diff, ok", [(0.0, True), (1e-6, True), (-1e-6, True), (0.02, False),
                                      (-0.02, False)])
def test_an_absolute_check_is_held_to_its_tolerance_on_each_side(diff, ok):
    section = {"asked": "tt", "loaded": "tt" if ok else "ss", "reference": 0.0, "diff": diff,
               "tolerance": 1e-6, "pass": ok}
    pc = point_checks(point(section=section))
    assert pc.checks[0].passed is ok
    if not ok:
        with pytest.raises(CheckError, match="outside tolerance"):
            point_checks(point(section=dict(section, **{"pass": True})))
