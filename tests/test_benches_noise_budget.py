"""The noise budget (benches/noise_budget.py) on a recorded ngspice log and on made-up terms:
the power sum, a missing or bad term, the limit just past and just inside, the worst point on
unequal inputs in both orders, a single point over the limit, a garbled log, the result as JSON
with its provenance, and the limit read from the specification."""
import copy
import functools
import json
import math

import pytest
import yaml

from benches import noise_budget as nb
from benches import noise_hand, loaded
from benches.ngspice import MeasurementError
from conftest import ROOT, SHARED
from kits.load import load_kit

KIT = load_kit("sky130A")
from spec.table import checked_table

FIXTURE = ROOT / "tests" / "fixtures" / "noise_budget" / "schematic-tt-27.log"
# The sizes and reset level the fixture was made with (its first line).
FIXTURE_SIZES = {"csn": {"w": 6.0, "l": 6.0}, "cap": {"w": 10.0, "l": 10.0}, "vrst_v": 3.0}
TT = [{"corner": "tt", "temp_c": 27}]


def fixture_kit():
    kit = load_kit("sky130A")
    kit["sizes"]["pixel"]["csn"] = dict(FIXTURE_SIZES["csn"])
    kit["sizes"]["cds_sample_hold"]["cap"] = dict(FIXTURE_SIZES["cap"])
    kit["bench"]["vrst_v"] = FIXTURE_SIZES["vrst_v"]
    return kit


def fixture_text():
    return FIXTURE.read_text()


def mim(kit, corner="tt"):
    density = noise_hand.mim_density(kit, corner)
    return (noise_hand.mim_capacitance(kit["sizes"]["pixel"]["csn"], *density),
            noise_hand.mim_capacitance(kit["sizes"]["cds_sample_hold"]["cap"], *density))


@functools.lru_cache(maxsize=1)
def limit():
    return nb.spec_limit(checked_table())[0]


@functools.lru_cache(maxsize=1)
def _sections():
    return loaded.section_values(fixture_kit())


def sections():
    return dict(_sections())


def fixture_point(text=None, kit=None, limit_v=None):
    kit = kit or fixture_kit()
    log = nb.read_log(text if text is not None else fixture_text(), KIT)
    return nb.build_point(kit, "tt", 27, "runs/x", log, mim(kit), sections(),
                          limit_v or limit())


def made_up_point(corner, temp_c, total_v, limit_v=1e-3):
    """A point whose six terms share total_v^2 equally, every check passing."""
    terms = {t: total_v ** 2 / len(nb.TERMS) for t in nb.TERMS}
    value = nb.total(terms)
    return {"corner": corner, "temp_c": temp_c, "run": f"runs/{corner}", "terms_v2": terms,
            "terms_v": {k: math.sqrt(v) for k, v in terms.items()}, "total_v": value,
            "limit_v": limit_v, "met": value <= limit_v, "check": {"pass": True}}


STAMP = {"command": "python3 -m benches.noise_budget sky130A", "commit": "abc",
         "kit_version": "sky130A: test"}


# --- the power sum and its terms ---------------------------------------------------------------

def test_total_is_the_power_sum_of_made_up_terms():
    terms = dict(zip(nb.TERMS, [9e-8, 16e-8, 0.0, 0.0, 0.0, 0.0]))
    assert nb.total(terms) == pytest.approx(5e-4, rel=1e-12)
    terms = dict(zip(nb.TERMS, [1e-8, 2e-8, 3e-8, 4e-8, 5e-8, 6e-8]))
    assert nb.total(terms) == pytest.approx(math.sqrt(21e-8), rel=1e-12)


@pytest.mark.parametrize("term", nb.TERMS)
def test_a_missing_term_fails(term):
    terms = {t: 1e-8 for t in nb.TERMS if t != term}
    with pytest.raises(nb.BudgetError, match="missing"):
        nb.total(terms)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-9, None, "1e-8", True])
def test_a_bad_term_fails_never_a_zero(bad):
    terms = {t: 1e-8 for t in nb.TERMS}
    terms["sn_ktc_reset"] = bad
    with pytest.raises(nb.BudgetError):
        nb.total(terms)


def test_an_extra_term_fails():
    terms = {t: 1e-8 for t in nb.TERMS}
    terms["surprise"] = 1e-8
    with pytest.raises(nb.BudgetError, match="not expected"):
        nb.total(terms)


def test_the_terms_cover_both_sn_samples_both_hold_caps_and_both_follower_samples():
    assert nb.TERMS == ("sn_ktc_signal", "sn_ktc_reset", "hold_ktc_vs", "hold_ktc_vr",
                        "followers_signal", "followers_reset")


# --- the recorded log -------------------------------------------------------------------------

def test_the_recorded_point_its_terms_and_checks():
    p = fixture_point()
    kt = noise_hand.BOLTZMANN_J_PER_K * (27 + 273.15)
    caps, gains = p["capacitances_f"], p["gains"]
    assert p["terms_v2"]["sn_ktc_signal"] == pytest.approx(gains["signal"] ** 2 * kt
                                                           / caps["sn_signal"], rel=1e-12)
    assert p["terms_v2"]["sn_ktc_reset"] == pytest.approx(gains["reset"] ** 2 * kt
                                                          / caps["sn_reset"], rel=1e-12)
    assert p["terms_v2"]["hold_ktc_vs"] == pytest.approx(kt / caps["hold_vs"], rel=1e-12)
    assert p["terms_v2"]["hold_ktc_vr"] == pytest.approx(kt / caps["hold_vr"], rel=1e-12)
    # The followers' term leaves the sampling switch (the sample_hold group) out.
    groups = p["followers_v"]["signal"]["groups"]
    assert p["terms_v2"]["followers_signal"] == pytest.approx(
        groups["pixel"] ** 2 + groups["sink"] ** 2 + groups["buffer"] ** 2, rel=1e-12)
    assert groups["sample_hold"] > 0
    assert p["total_v"] == pytest.approx(math.sqrt(sum(p["terms_v2"].values())), rel=1e-12)
    # Figures of the recorded run (tt 27 C, SN at 3.0 V).
    assert 75e-15 < caps["sn_signal"] < 80e-15 and 200e-15 < caps["hold_vs"] < 215e-15
    assert 0.70 < gains["signal"] < 0.80
    assert 400e-6 < p["total_v"] < 600e-6 and p["met"]
    assert p["check"]["pass"], [k for k, c in p["check"].items() if k != "pass"
                                and not c["pass"]]
    assert p["loaded"] == {"noise_budget": {"section": "tt", "markers": {"combined": 0.0},
                                            "temp_c": 27.0}}


@pytest.mark.parametrize("scale,check", [
    (2.0, "hand_c_sn_signal"), (0.5, "hand_c_sn_signal"),
    (2.0, "hand_c_hold_vr"), (0.5, "hand_c_hold_vr")])
def test_a_factor_2_capacitance_fails_the_hand_check(scale, check):
    figure = {"hand_c_sn_signal": "c_sn_s", "hand_c_hold_vr": "c_held_s"}[check]
    text = _scaled(fixture_text(), figure, scale)
    p = fixture_point(text)
    assert not p["check"][check]["pass"]
    assert not p["check"]["hand_ktc"]["pass"]
    assert not p["check"]["pass"]


def test_a_factor_2_gain_fails_the_hand_checks():
    p = fixture_point(_scaled(fixture_text(), "gain_r", 2.0))
    assert not p["check"]["hand_gain_reset"]["pass"] and not p["check"]["hand_ktc"]["pass"]


def test_a_capacitance_just_inside_its_tolerance_passes():
    # The recorded C_SN is 1.25 % above the MIM alone; 8 % more stays inside 10 %.
    p = fixture_point(_scaled(fixture_text(), "c_sn_s", 1.08))
    assert p["check"]["hand_c_sn_signal"]["pass"]


def _scaled(text, figure, scale):
    out = []
    for line in text.splitlines():
        if line.startswith(f"rastel_{figure} = "):
            value = float(line.split("=")[1])
            line = f"rastel_{figure} = {value * scale:.7g}"
        out.append(line)
    return "\n".join(out) + "\n"


def _replace(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def test_the_recorded_log_against_the_wrong_corner_fails_its_section_check():
    kit = fixture_kit()
    log = nb.read_log(fixture_text(), KIT)
    p = nb.build_point(kit, "ss", 85, "runs/x", log, mim(kit, "ss"), sections(), limit())
    assert not p["check"]["section"]["pass"] and not p["check"]["temperature"]["pass"]


# --- garbled logs: never a figure -------------------------------------------------------------

GARBLED = {
    "noise block cut": lambda t: t.split("rastel_noise_end s")[0],
    "end marker missing": lambda t: _replace(t, "rastel_noise_end r\n", ""),
    "unparsed line in the block": lambda t: _replace(
        t, "rastel_noise_begin s\n", "rastel_noise_begin s\nonoise_total.m.x = \n"),
    "device entry nan": lambda t: _replace(
        t, "onoise_total.m.xbuf_s.xsf.msky130_fd_pr__pfet_g5v0d10v5 = ",
        "onoise_total.m.xbuf_s.xsf.msky130_fd_pr__pfet_g5v0d10v5 = nan #"),
    "device entry dropped": lambda t: "\n".join(
        line for line in t.splitlines()
        if not line.startswith("onoise_total.m.xpix_s.xsf.msky130_fd_pr__nfet_g5v0d10v5")),
    "total missing": lambda t: "\n".join(
        line for line in t.splitlines() if not line.startswith("onoise_total = ")),
    "figure missing": lambda t: "\n".join(
        line for line in t.splitlines() if not line.startswith("rastel_c_sn_r")),
    "figure garbled": lambda t: _replace(t, "rastel_gain_s = ", "rastel_gain_s = 0.7x"),
    "done missing": lambda t: _replace(t, "rastel_done", ""),
    "error line": lambda t: t + "Error: no such vector onoise_total\n",
    "printed total differs": lambda t: _scaled(t, "noise_s", 1.01),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_garbled_log_fails(case):
    with pytest.raises(MeasurementError):
        nb.read_log(GARBLED[case](fixture_text()), KIT)


def test_a_negative_capacitance_cannot_be_computed():
    text = _scaled(fixture_text(), "c_sn_r", -1.0)
    with pytest.raises(nb.BudgetError, match="can't be computed"):
        fixture_point(text)


# --- the judgement ----------------------------------------------------------------------------

def test_the_limit_just_past_and_just_inside():
    p = fixture_point()
    value = p["total_v"]
    assert not fixture_point(limit_v=value * (1 - 1e-9))["met"]
    assert fixture_point(limit_v=value * (1 + 1e-9))["met"]
    assert fixture_point(limit_v=value)["met"]         # at the limit is met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_the_greatest_total_in_both_orders(order):
    a, b = made_up_point("tt", 27, 5.0e-4), made_up_point("ss", 85, 6.0e-4)
    points = [a, b][::order]
    assert nb.worst_point(points)["corner"] == "ss"
    result = nb.build_result(fixture_kit(), "schematic", points, 1e-3, 3.90625e-6, STAMP)
    assert result["worst"] == {"corner": "ss", "temp_c": 85, "total_v": pytest.approx(6e-4)}
    assert "worst ss 85 C: 600 uV rms" in result["summary"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_single_point_past_the_limit_fails_the_budget(order):
    points = [made_up_point("tt", 27, 5e-4), made_up_point("ss", 85, 1e-3 * (1 + 1e-6)),
              made_up_point("ff", -20, 4e-4)][::order]
    result = nb.build_result(fixture_kit(), "schematic", points, 1e-3, 3.90625e-6, STAMP)
    assert not result["met"] and result["worst"]["corner"] == "ss"
    assert "ABOVE THE LIMIT" in result["summary"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_single_point_just_inside_the_limit_keeps_the_budget_met(order):
    points = [made_up_point("tt", 27, 5e-4), made_up_point("ss", 85, 1e-3 * (1 - 1e-6)),
              made_up_point("ff", -20, 4e-4)][::order]
    result = nb.build_result(fixture_kit(), "schematic", points, 1e-3, 3.90625e-6, STAMP)
    assert result["met"] and result["worst"]["corner"] == "ss"
    assert "at or below the limit" in result["summary"]


def test_summary_names_every_term_and_the_total_per_point_in_uv():
    result = nb.build_result(fixture_kit(), "schematic", [fixture_point()], limit(),
                             3.90625e-6, STAMP)
    lines = result["summary"].splitlines()
    assert lines[0].startswith("noise budget at the CDS output, sky130A schematic (uV rms; "
                               "limit 1000")
    (point,) = [line for line in lines if line.startswith("  tt 27 C: ")]
    for label in nb.TERM_LABELS.values():
        assert label in point
    assert "; total " in point
    line = nb.point_line("schematic", result["points"][0])
    assert all(label in line for label in nb.TERM_LABELS.values()) and "met" in line


def test_the_limit_is_the_specifications_temporal_noise():
    shared = yaml.safe_load((SHARED / "specification" / "column-slice.yaml").read_text())
    limit_v, row_time = nb.spec_limit(checked_table())
    assert limit_v == shared["rows"]["temporal_noise"]["max"]
    assert shared["rows"]["temporal_noise"]["unit"] == nb.UNIT
    assert row_time == shared["conditions"]["row_time_s"]


@pytest.mark.parametrize("bad", [None, 0.0, -1e-3, "1e-3", math.nan])
def test_a_bad_limit_in_the_table_cannot_run(bad):
    table = copy.deepcopy(checked_table())
    table["column_slice"]["rows"]["temporal_noise"]["max"] = bad
    with pytest.raises(nb.BudgetError):
        nb.spec_limit(table)


# --- whole runs on the recorded log (ngspice not called) --------------------------------------

@pytest.fixture
def recorded(monkeypatch):
    """run_budget at tt 27 C with the fixture's kit, each deck's run replaced by the log."""
    kit = fixture_kit()
    monkeypatch.setattr(nb, "load_kit", lambda name: copy.deepcopy(kit))
    monkeypatch.setattr(nb, "bench_points", lambda kit, which: [dict(p) for p in TT])
    texts = {"log": fixture_text()}
    monkeypatch.setattr(nb, "_run_one", lambda folder, kit: _read(texts["log"]))
    monkeypatch.setenv("RASTEL_JOBS", "2")
    return texts


def _read(text):
    try:
        return nb.read_log(text, KIT)
    except MeasurementError as err:
        return err


def test_a_run_writes_a_json_result_with_provenance(recorded, tmp_path, capsys):
    code = nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)])
    assert code == nb.EXIT_PASS
    path = tmp_path / "sky130A" / "budget" / "noise_budget-schematic.json"

    def no_constant(name):
        raise ValueError(name)

    data = json.loads(path.read_text(), parse_constant=no_constant)
    # The command is the running process's (flow.provenance.stamp): here pytest's.
    assert data["command"].startswith("python3 -m ")
    assert data["commit"] and data["kit_version"].startswith("sky130A: ")
    assert (data["kit"], data["budget"], data["stage"], data["unit"]) == \
        ("sky130A", "noise_budget", "schematic", "V rms")
    assert data["limit"] == {"row": "temporal_noise", "max_v": limit()}
    (p,) = data["points"]
    assert set(p["terms_v2"]) == set(nb.TERMS) and p["run"] == "runs/noise_budget-schematic-tt-27"
    assert p["loaded"]["noise_budget"]["section"] == "tt"
    assert data["summary"] and data["met"] and data["check"] == {"pass": True, "failed": []}
    out = capsys.readouterr().out
    assert out.startswith("noise_budget schematic tt 27 C: SN kT/C signal ")
    # The deck was written in its own run folder, every cell beside it.
    folder = tmp_path / "sky130A" / "runs" / "noise_budget-schematic-tt-27"
    for name in ("deck.sp", ".spiceinit", "pixel.spice") + nb.CELL_FILES:
        assert (folder / name).is_file()


def test_a_run_past_the_limit_writes_its_result_and_exits_1(recorded, tmp_path, monkeypatch):
    value = fixture_point()["total_v"]
    monkeypatch.setattr(nb, "spec_limit", lambda table: (value * (1 - 1e-6), 3.90625e-6))
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_DISAGREED
    data = json.loads((tmp_path / "sky130A" / "budget" /
                       "noise_budget-schematic.json").read_text())
    assert not data["met"] and not data["points"][0]["met"]


def test_a_run_just_inside_the_limit_exits_0(recorded, tmp_path, monkeypatch):
    value = fixture_point()["total_v"]
    monkeypatch.setattr(nb, "spec_limit", lambda table: (value * (1 + 1e-6), 3.90625e-6))
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_PASS


def test_a_garbled_log_cannot_run_and_leaves_no_result(recorded, tmp_path):
    path = tmp_path / "sky130A" / "budget" / "noise_budget-schematic.json"
    path.parent.mkdir(parents=True)
    path.write_text("{}")                             # a stale result is removed
    recorded["log"] = GARBLED["noise block cut"](fixture_text())
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_CANT_RUN
    assert not path.exists()


def test_a_disagreeing_check_writes_its_result_and_exits_1(recorded, tmp_path):
    recorded["log"] = _scaled(fixture_text(), "c_held_r", 2.0)
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_DISAGREED
    data = json.loads((tmp_path / "sky130A" / "budget" /
                       "noise_budget-schematic.json").read_text())
    assert not data["check"]["pass"]
    assert "tt 27 C: hand_c_hold_vs" in data["check"]["failed"]


def test_an_extracted_run_without_its_pixel_cannot_run(recorded, tmp_path):
    assert nb.main(["sky130A", "--stage", "extracted", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_CANT_RUN


def test_an_unknown_kit_cannot_run(tmp_path):
    assert nb.main(["nokit", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_CANT_RUN


# --- reading a written budget for the verdict -------------------------------------------------

def _written(recorded, tmp_path):
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_PASS
    return tmp_path / "sky130A" / "budget" / "noise_budget-schematic.json"


def test_summary_lines_for_the_verdict(recorded, tmp_path):
    _written(recorded, tmp_path)
    lines, ok = nb.summary_lines(tmp_path, "sky130A", stages=("schematic",))
    assert ok and lines[0].startswith("noise budget at the CDS output, sky130A schematic")
    assert any(line.startswith("  made by: ") for line in lines)
    with pytest.raises(nb.BudgetError, match="unreadable"):      # extracted not written
        nb.summary_lines(tmp_path, "sky130A")


GARBLED_RESULTS = {
    "term missing": lambda d: d["points"][0]["terms_v2"].pop("sn_ktc_reset"),
    "term nan": lambda d: d["points"][0]["terms_v2"].update(hold_ktc_vs=math.nan),
    "total not the power sum": lambda d: d["points"][0].update(
        total_v=d["points"][0]["total_v"] * 1.01),
    "met contradicts the total": lambda d: d["points"][0].update(met=False),
    "worst is not the greatest": lambda d: d["worst"].update(corner="ff"),
    "no provenance": lambda d: d.pop("kit_version"),
    "no summary": lambda d: d.update(summary=""),
    "no points": lambda d: d.update(points=[]),
    "check pass with failures": lambda d: d["check"].update(failed=["tt 27 C: hand_ktc"]),
}


@pytest.mark.parametrize("case", sorted(GARBLED_RESULTS))
def test_a_garbled_result_fails_the_verdict(recorded, tmp_path, case):
    path = _written(recorded, tmp_path)
    data = json.loads(path.read_text())
    GARBLED_RESULTS[case](data)
    path.write_text(json.dumps(data))          # NaN is written as NaN, which must not be read
    with pytest.raises(nb.BudgetError):
        nb.summary_lines(tmp_path, "sky130A", stages=("schematic",))


def test_a_budget_past_the_limit_is_not_ok_for_the_verdict(recorded, tmp_path, monkeypatch):
    value = fixture_point()["total_v"]
    monkeypatch.setattr(nb, "spec_limit", lambda table: (value * (1 - 1e-6), 3.90625e-6))
    nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build", str(tmp_path)])
    lines, ok = nb.summary_lines(tmp_path, "sky130A", stages=("schematic",))
    assert not ok and any("ABOVE THE LIMIT" in line for line in lines)
