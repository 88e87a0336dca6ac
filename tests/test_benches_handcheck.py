"""Hand checks and the independent deck's figures (gain and column current) against the
recorded runs (tests/fixtures/benches/op_points.yaml): the formulas hold, each tolerance just
past on both sides, a factor 2, a swapped sign, one corner's figure set against another's (min
for max), a wrong section or temperature, and one failing corner among three on each side."""
import copy
import math

import pytest
import yaml

from benches import decks, rows
from benches import handcheck as hc
from benches import loaded as ld
from conftest import ROOT
from kits.load import load_kit

OPS = yaml.safe_load((ROOT / "tests" / "fixtures" / "benches" / "op_points.yaml").read_text())
STAGES = list(OPS)
CORNERS = list(OPS["schematic"])
TEMP = {c: OPS["schematic"][c]["temp_c"] for c in CORNERS}
KIT = load_kit("sky130A")
SECTIONS = ld.section_values(KIT)


def runs(row, corner, stage="schematic"):
    """{deck: {"figures", "temps_c"}} of the row's decks at one corner (deep copies)."""
    return {deck: copy.deepcopy(OPS[stage][corner][deck]) for deck in decks.DECKS[row]}


def figs(deck, corner, stage="schematic"):
    return dict(OPS[stage][corner][deck]["figures"])


def past(ref, tol, sign, factor):
    """A value at `factor` x the tolerance from ref, above (sign +1) or below (-1)."""
    return ref * (1 + sign * tol * factor)


def check(row, corner, r, stage="schematic", ref=None):
    return rows.point_check(row, stage, r, KIT, corner, TEMP[corner], SECTIONS, ref)


# --- the formulas and the independent deck hold on the recorded runs ---------------------------

@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_gain_matches_simulated_slope(stage, corner):
    op = figs("chain_gain", corner, stage)
    assert hc.compare(op["gain"], hc.chain_gain_hand(op), hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_independent_gain_matches_simulated_slope(stage, corner):
    value = figs("chain_gain", corner, stage)["gain"]
    other = figs("independent_gain", corner, stage)["gain"]
    assert hc.compare(value, other, hc.INDEPENDENT_TOL)["pass"]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_hand_current_matches_column_current(stage, corner):
    op = figs("bias_current", corner, stage)
    hand = hc.bias_current_hand(op, KIT["bench"]["column_bias_ref_a"],
                                hc.mirror_ratio(KIT["sizes"]["bias_sink"]))
    assert hc.compare(op["icol"], hand, hc.CURRENT_TOL)["pass"]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_independent_current_matches_column_current(stage, corner):
    value = figs("bias_current", corner, stage)["icol"]
    other = figs("independent_gain", corner, stage)["icol"]
    assert hc.compare(value, other, hc.CURRENT_INDEPENDENT_TOL)["pass"]


def test_hand_gain_stages_are_followers():
    op = figs("chain_gain", "tt")
    assert 0.75 < hc.pixel_follower_gain(op) < 0.9 and 0.9 < hc.buffer_gain(op) < 1


def test_corners_differ_by_more_than_twice_the_gain_tolerances():
    """The tolerances' premise: one corner's gain is no other corner's within 2 x tolerance."""
    gains = {c: figs("chain_gain", c)["gain"] for c in CORNERS}
    for a in CORNERS:
        for b in CORNERS:
            if a != b:
                rel = abs(gains[a] / gains[b] - 1)
                assert rel > 2 * hc.GAIN_TOL and rel > 2 * hc.INDEPENDENT_TOL


@pytest.mark.parametrize("stage", STAGES)
def test_corners_differ_by_more_than_twice_the_current_tolerance(stage):
    """The premise of CURRENT_INDEPENDENT_TOL: the closest two corners' column currents (tt and
    ss, 0.057 %) lie more than twice the tolerance apart."""
    currents = {c: figs("bias_current", c, stage)["icol"] for c in CORNERS}
    gaps = [abs(currents[a] / currents[b] - 1) for a in CORNERS for b in CORNERS if a != b]
    assert min(gaps) > 2 * hc.CURRENT_INDEPENDENT_TOL


# --- compare(): just past each side, factor 2, sign, bad reference ------------------------------

@pytest.mark.parametrize("tol", [hc.GAIN_TOL, hc.INDEPENDENT_TOL, hc.CURRENT_INDEPENDENT_TOL,
                                 hc.CURRENT_TOL, hc.KCL_TOL, hc.STAGE_TOL])
@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_just_past_each_side(tol, sign):
    ref = 0.8
    assert hc.compare(past(ref, tol, sign, 0.99), ref, tol)["pass"]
    assert not hc.compare(past(ref, tol, sign, 1.01), ref, tol)["pass"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0, 0.0])
def test_factor_two_and_negative_gain_fail_against_hand(corner, factor):
    op = figs("chain_gain", corner)
    assert not hc.compare(factor * op["gain"], hc.chain_gain_hand(op), hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0, 0.0])
@pytest.mark.parametrize("side", ["bench", "independent"])
def test_factor_two_and_swapped_sign_fail_against_independent(corner, factor, side):
    value = figs("chain_gain", corner)["gain"]
    other = figs("independent_gain", corner)["gain"]
    if side == "bench":
        value *= factor
    else:
        other *= factor
    assert not hc.compare(value, other, hc.INDEPENDENT_TOL)["pass"]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0, 0.0])
@pytest.mark.parametrize("side", ["bench", "independent"])
def test_factor_two_and_reversed_sign_current_fail_against_independent(stage, corner, factor,
                                                                       side):
    r = runs("bias_current", corner, stage)
    deck = "bias_current" if side == "bench" else "independent_gain"
    r[deck]["figures"]["icol"] *= factor
    c = check("bias_current", corner, r, stage, figs("bias_current", corner)["icol"])
    assert not c["independent"]["pass"] and not c["pass"]


@pytest.mark.parametrize("reference", [0.0, -0.8, math.nan, math.inf])
def test_bad_reference_fails(reference):
    assert not hc.compare(0.8, reference, hc.GAIN_TOL)["pass"]


def test_nan_value_fails():
    assert not hc.compare(math.nan, 0.8, hc.GAIN_TOL)["pass"]


PAIRS = [(a, b) for a in CORNERS for b in CORNERS if a != b]


@pytest.mark.parametrize("sim, other", PAIRS)
def test_corner_mix_up_fails_against_hand(sim, other):
    """One corner's slope against another corner's hand value (min for max) must fail."""
    assert not hc.compare(figs("chain_gain", sim)["gain"],
                          hc.chain_gain_hand(figs("chain_gain", other)), hc.GAIN_TOL)["pass"]


@pytest.mark.parametrize("row, figure, tol", [("chain_gain", "gain", hc.INDEPENDENT_TOL),
                                             ("bias_current", "icol", hc.CURRENT_INDEPENDENT_TOL)])
@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("sim, other", PAIRS)
def test_corner_mix_up_fails_against_independent(stage, sim, other, row, figure, tol):
    """One corner's figure against another corner's independent figure (min for max)."""
    assert not hc.compare(figs(row, sim, stage)[figure],
                          figs("independent_gain", other, stage)[figure], tol)["pass"]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("sim, other", PAIRS)
@pytest.mark.parametrize("side", ["bench", "independent"])
def test_corner_figure_set_against_another_fails_the_point(stage, sim, other, side):
    """One corner's column current (bench or independent deck) in another corner's point (min
    for max): that point's independent check fails, whatever the pair."""
    r = runs("bias_current", sim, stage)
    deck = "bias_current" if side == "bench" else "independent_gain"
    r[deck]["figures"]["icol"] = figs(deck, other, stage)["icol"]
    c = check("bias_current", sim, r, stage, figs("bias_current", sim)["icol"])
    assert not c["independent"]["pass"] and not c["pass"]


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_factor_two_and_negative_current_fail(factor):
    op = figs("bias_current", "tt")
    hand = hc.bias_current_hand(op, 3e-6, 1.0)
    assert not hc.compare(factor * op["icol"], hand, hc.CURRENT_TOL)["pass"]
    assert not hc.compare(factor * op["icol"], op["ipix"], hc.KCL_TOL)["pass"]


# --- mirror ratio: W/L only, one tolerance whatever the sizes ---------------------------------

def test_mirror_ratio_follows_the_sizes_and_the_tolerance_does_not():
    sizes = copy.deepcopy(KIT["sizes"]["bias_sink"])
    assert sizes["out"]["l"] == sizes["ref"]["l"]      # the design: equal L
    assert hc.mirror_ratio(sizes) == pytest.approx(1.0)
    sizes["out"]["l"] = sizes["ref"]["l"] / 2
    assert hc.mirror_ratio(sizes) == pytest.approx(2.0)
    assert not hasattr(hc, "CURRENT_TOL_UNEQUAL_L") and not hasattr(hc, "current_tolerance")
    kit = {**KIT, "sizes": {**KIT["sizes"], "bias_sink": sizes}}
    op = figs("bias_current", "tt")
    hand = hc.bias_current_hand(op, 3e-6, 2.0)
    op["icol"] = op["ipix"] = past(hand, hc.CURRENT_TOL, +1, 1.05)
    r = runs("bias_current", "tt")
    r["bias_current"]["figures"] = op
    r["independent_gain"]["figures"]["icol"] = op["icol"]
    c = rows.point_check("bias_current", "schematic", r, kit, "tt", 27, SECTIONS)
    assert c["hand"]["tolerance"] == hc.CURRENT_TOL and not c["hand"]["pass"]


# --- operating point: SN = VRST, slope 1, reset switch on ----------------------------------------

@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_op_point_passes_on_recorded_runs(stage, corner):
    result = hc.op_point_check(figs("chain_gain", corner, stage))
    assert result["pass"] and result["node"] == "sn" and "rst_overdrive_v" in result


@pytest.mark.parametrize("key, limit, attr", [
    ("vsn", hc.SN_TOL_V, "offset"), ("sn_slope", hc.SN_SLOPE_TOL, "slope"),
])
@pytest.mark.parametrize("sign", [+1, -1])
def test_op_point_just_past_each_side(key, limit, attr, sign):
    op = figs("chain_gain", "tt")
    base = op["vrst"] if attr == "offset" else 1.0
    op[key] = base + sign * limit * 0.99
    assert hc.op_point_check(op)["pass"]
    op[key] = base + sign * limit * 1.01
    assert not hc.op_point_check(op)["pass"]


def test_reset_overdrive_just_past_each_side():
    op = figs("chain_gain", "tt")
    op["rst_vth"] = op["rst_vgs"] - hc.RST_OVERDRIVE_MIN_V * 1.01
    assert hc.op_point_check(op)["pass"]
    op["rst_vth"] = op["rst_vgs"] - hc.RST_OVERDRIVE_MIN_V * 0.99
    assert not hc.op_point_check(op)["pass"]


def test_op_point_uses_pd_where_sn_is_not_named():
    op = figs("chain_gain", "tt")
    for key in ("vsn", "sn_slope"):
        del op[key]
    assert hc.op_point_check(op)["node"] == "pd"
    op["vpd"] = op["vrst"] - 0.1
    assert not hc.op_point_check(op)["pass"]


# --- rows: every part recorded; one failing corner among three, each side -----------------------

def points(row, all_runs, stage="schematic", ref=None):
    out = []
    for corner in CORNERS:
        r = all_runs[corner]
        c = check(row, corner, r, stage, (ref or {}).get(corner))
        out.append({"corner": corner, "temp_c": TEMP[corner],
                    "value": r[row]["figures"][rows.VALUE[row]], "check": c})
    return out


@pytest.mark.parametrize("stage", STAGES)
def test_all_corners_pass_on_recorded_runs(stage):
    for row in decks.BENCHES:
        all_runs = {c: runs(row, c, stage) for c in CORNERS}
        ref = {c: figs(row, c, "schematic")[rows.VALUE[row]] for c in CORNERS}
        pts = points(row, all_runs, stage, ref if stage == "extracted" else None)
        s = rows.summary(row, stage, pts)
        assert s["pass"] is True and s["failed"] == []


def test_chain_gain_point_holds_the_three_figures():
    c = check("chain_gain", "ss", runs("chain_gain", "ss"))
    value = figs("chain_gain", "ss")["gain"]
    assert c["hand"]["value"] == c["independent"]["value"] == value
    assert c["hand"]["reference"] == pytest.approx(hc.chain_gain_hand(figs("chain_gain", "ss")))
    assert c["independent"]["reference"] == figs("independent_gain", "ss")["gain"]
    assert set(c) >= {"sweep", "op_point", "hand", "independent", "section", "temperature",
                      "independent_section", "independent_temperature", "pass"}
    assert rows.point_loaded(runs("chain_gain", "ss"), c) == {
        "chain_gain": {"section": "ss", "markers": {"combined": 0.02}, "temp_c": 85.0},
        "independent_gain": {"section": "ss", "markers": {"combined": 0.02}, "temp_c": 85.0}}


def test_bias_current_point_holds_the_four_figures():
    c = check("bias_current", "ff", runs("bias_current", "ff"))
    value = figs("bias_current", "ff")["icol"]
    assert c["hand"]["value"] == c["independent"]["value"] == c["supply"]["value"] == value
    assert c["independent"]["reference"] == figs("independent_gain", "ff")["icol"]
    assert c["independent"]["tolerance"] == hc.CURRENT_INDEPENDENT_TOL
    assert c["supply"]["reference"] == figs("bias_current", "ff")["ipix"]
    assert set(c) == {"hand", "independent", "supply", "section", "temperature",
                      "independent_section", "independent_temperature", "pass"}
    assert c["pass"] is True
    assert rows.point_loaded(runs("bias_current", "ff"), c) == {
        "bias_current": {"section": "ff", "markers": {"combined": -0.02}, "temp_c": -20.0},
        "independent_gain": {"section": "ff", "markers": {"combined": -0.02}, "temp_c": -20.0}}


@pytest.mark.parametrize("row", decks.BENCHES)
def test_point_without_its_independent_run_cant_be_checked(row):
    r = runs(row, "tt")
    del r["independent_gain"]
    with pytest.raises(rows.CheckFailed, match="independent_gain"):
        check(row, "tt", r)


def spoil(part, r, corner, row, sign):
    """Make one part of one corner's check fail, on the side `sign`."""
    if part == "hand":
        f = r[row]["figures"]
        if row == "chain_gain":
            f["gain"] = past(hc.chain_gain_hand(f), hc.GAIN_TOL, sign, 1.05)
            r["independent_gain"]["figures"]["gain"] = f["gain"]
        else:
            hand = hc.bias_current_hand(f, 3e-6, 1.0)
            f["icol"] = f["ipix"] = past(hand, hc.CURRENT_TOL, sign, 1.05)
            r["independent_gain"]["figures"]["icol"] = f["icol"]
    elif part == "independent":
        name = rows.VALUE[row]
        f = r["independent_gain"]["figures"]
        f[name] = past(r[row]["figures"][name], rows.INDEPENDENT_TOL[row], -sign, 1.05)
    elif part == "supply":
        f = r[row]["figures"]
        f["ipix"] = past(f["icol"], hc.KCL_TOL, -sign, 1.05)
    elif part.endswith("section"):
        deck = "independent_gain" if part.startswith("independent") else row
        others = [s for s in CORNERS if s != corner]
        r[deck]["figures"]["marker_combined"] = \
            SECTIONS[others[0] if sign > 0 else others[1]]["combined"]
    elif part.endswith("temperature"):
        deck = "independent_gain" if part.startswith("independent") else row
        r[deck]["temps_c"][-1] = TEMP[corner] + sign * 1.01 * ld.TEMP_ATOL_C


CASES_ROW_PART = [("chain_gain", p) for p in ("hand", "independent", "section", "temperature",
                                                "independent_section",
                                                "independent_temperature")] + \
                 [("bias_current", p) for p in ("hand", "independent", "supply", "section",
                                                  "temperature", "independent_section",
                                                  "independent_temperature")]


@pytest.mark.parametrize("row, part", CASES_ROW_PART)
@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_corner_fails_alone(row, part, bad, sign):
    all_runs = {c: runs(row, c) for c in CORNERS}
    spoil(part, all_runs[bad], bad, row, sign)
    pts = points(row, all_runs)
    assert [p["check"][part]["pass"] for p in pts] == [c != bad for c in CORNERS]
    assert [p["check"]["pass"] for p in pts] == [c != bad for c in CORNERS]
    s = rows.summary(row, "schematic", pts)
    assert s["pass"] is False
    assert any(line.startswith(f"{bad} {TEMP[bad]:g} C: {part}: ") for line in s["failed"])
    assert all(line.startswith(f"{bad} ") for line in s["failed"])


def test_failed_lines_say_value_reference_diff_and_tolerance():
    r = runs("chain_gain", "tt")
    r["chain_gain"]["figures"]["marker_combined"] = SECTIONS["ss"]["combined"]  # ss for tt
    r["independent_gain"]["temps_c"] = [27.0, 85.0]                # one analysis at 85 C
    r["independent_gain"]["figures"]["gain"] *= -1                  # swapped sign
    pts = points("chain_gain", {"tt": r, "ss": runs("chain_gain", "ss"),
                                "ff": runs("chain_gain", "ff")})
    failed = rows.summary("chain_gain", "schematic", pts)["failed"]
    assert failed == [
        "tt 27 C: independent: 0.806223 vs -0.806223 (+200.000 %, tolerance 0.5 %)",
        "tt 27 C: section: ss vs tt (combined marker 0.02 vs 0, tolerance 4.5e-07)",
        "tt 27 C: independent_temperature: 85 C vs 27 C (+58 C, tolerance 0.001 C)"]


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("edge", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_independent_current_just_inside_and_just_past_each_side(stage, edge, sign):
    """One corner's independent column current at 0.99 x the tolerance from the bench's, above
    or below: every point passes; at 1.01 x: that corner alone fails, on its independent check."""
    ref = {c: figs("bias_current", c)["icol"] for c in CORNERS}
    for factor, want in ((0.99, [True] * 3), (1.01, [c != edge for c in CORNERS])):
        all_runs = {c: runs("bias_current", c, stage) for c in CORNERS}
        value = all_runs[edge]["bias_current"]["figures"]["icol"]
        all_runs[edge]["independent_gain"]["figures"]["icol"] = \
            value / (1 + sign * hc.CURRENT_INDEPENDENT_TOL * factor)
        pts = points("bias_current", all_runs, stage, ref if stage == "extracted" else None)
        assert [p["check"]["independent"]["pass"] for p in pts] == want
        assert [p["check"]["pass"] for p in pts] == want
        assert rows.summary("bias_current", stage, pts)["pass"] is all(want)


def test_failed_bias_current_lines_name_the_independent_deck():
    r = runs("bias_current", "ss")
    r["independent_gain"]["figures"]["icol"] = figs("independent_gain", "tt")["icol"]  # tt's
    r["independent_gain"]["figures"]["marker_combined"] = SECTIONS["tt"]["combined"]  # for ss
    pts = points("bias_current", {"tt": runs("bias_current", "tt"), "ss": r,
                                  "ff": runs("bias_current", "ff")})
    failed = rows.summary("bias_current", "schematic", pts)["failed"]
    assert failed == [
        "ss 85 C: independent: 2.98422e-06 vs 2.98593e-06 (-0.057 %, tolerance 0.01 %)",
        "ss 85 C: independent_section: tt vs ss (combined marker 0 vs 0.02, tolerance 4.5e-07)"]


def test_sweep_with_wrong_point_count_fails():
    r = runs("chain_gain", "tt")
    r["chain_gain"]["figures"]["npts"] = 4.0
    c = check("chain_gain", "tt", r)
    assert not c["sweep"]["pass"] and not c["pass"]


@pytest.mark.parametrize("sign", [+1, -1])
def test_extracted_against_schematic_just_past_each_side(sign):
    r = runs("chain_gain", "tt", "extracted")
    value = r["chain_gain"]["figures"]["gain"]
    assert check("chain_gain", "tt", r, "extracted",
                 value / (1 + sign * hc.STAGE_TOL * 0.99))["schematic"]["pass"]
    assert not check("chain_gain", "tt", r, "extracted",
                     value / (1 + sign * hc.STAGE_TOL * 1.01))["schematic"]["pass"]


def test_extracted_without_schematic_value_fails():
    with pytest.raises(rows.CheckFailed):
        check("bias_current", "tt", runs("bias_current", "tt", "extracted"), "extracted", None)


@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_corner_past_stage_tolerance_fails_alone(bad, sign):
    all_runs = {c: runs("bias_current", c, "extracted") for c in CORNERS}
    ref = {c: all_runs[c]["bias_current"]["figures"]["icol"] for c in CORNERS}
    ref[bad] = ref[bad] / (1 + sign * hc.STAGE_TOL * 1.05)
    pts = points("bias_current", all_runs, "extracted", ref)
    assert [p["check"]["schematic"]["pass"] for p in pts] == [c != bad for c in CORNERS]
    assert [p["check"]["pass"] for p in pts] == [c != bad for c in CORNERS]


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
