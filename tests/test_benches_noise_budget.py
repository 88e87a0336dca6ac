"""The noise budget (benches/noise_budget.py) on a recorded ngspice log with its spectrum files
and on made-up terms: the power sum, a missing or bad term, the limit just past and just inside,
the worst point on unequal inputs in both orders, a single point over the limit, a garbled log
or spectrum file, the followers' tail check (just inside and just past TAIL_MAX on each copy, one
group's bad tail, the flat sample_hold group not judged), the result as JSON with its provenance
(a tail with no finite figure written as null), and the limit read from the specification."""
import copy
import functools
import json
import math

import pytest
import yaml

from benches import noise_budget as nb
from benches import noise_hand, loaded
from benches import noise_log as nl
from benches.ngspice import MeasurementError
from conftest import ROOT, SHARED
from kits.load import load_kit

KIT = load_kit("sky130A")
from spec.table import checked_table

FIXTURES = ROOT / "tests" / "fixtures" / "noise_budget"
FIXTURE = FIXTURES / "schematic-tt-27.log"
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


def fixture_spectra(prefix=""):
    """{tag: the recorded spectrum file's text}, without the fixture's first line (which names
    the run): the rest is as ngspice wrote it."""
    return {tag: (FIXTURES / f"{prefix}schematic-tt-27-noise_{tag}.raw").read_text()
            .split("\n", 1)[1] for tag in ("s", "r")}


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


def fixture_point(text=None, kit=None, limit_v=None, spectra=None):
    kit = kit or fixture_kit()
    log = nb.read_log(text if text is not None else fixture_text(), KIT,
                      spectra if spectra is not None else fixture_spectra())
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
    log = nb.read_log(fixture_text(), KIT, fixture_spectra())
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
        nb.read_log(GARBLED[case](fixture_text()), KIT, fixture_spectra())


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
    texts = {"log": fixture_text(), "spectra": fixture_spectra()}
    monkeypatch.setattr(nb, "_run_one",
                        lambda folder, kit: _read(texts["log"], texts["spectra"]))
    monkeypatch.setenv("RASTEL_JOBS", "2")
    return texts


def _read(text, spectra):
    try:
        return nb.read_log(text, KIT, spectra)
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
    "tail null reads as a pass": lambda d: d["points"][0]["check"]["tail_signal"].update(
        value=None, reason="no finite tail"),
    "tail infinite": lambda d: d["points"][0]["check"]["tail_signal"].update(value=math.inf),
    "tail past its limit says pass": lambda d: d["points"][0]["check"]["tail_reset"].update(
        value=2 * nb.TAIL_MAX),
    "a failing check left off the failed list": lambda d: (
        d["points"][0]["check"]["hand_ktc"].update({"pass": False}),
        d["points"][0]["check"].update({"pass": False})),
    "a point check pass contradicting its parts": lambda d: d["points"][0]["check"][
        "op_point"].update({"pass": False}),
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


# --- the tail above the band: the followers' spectrum (the spectrum files) ----------------------

from test_benches_noise_budget_log import write_raw  # noqa: E402


def plant(log_text, spectra, tag, group, factors):
    """The recorded run with every vector of `group`'s devices in copy `tag`'s spectrum file
    multiplied by factors[j] at point j; onoise_spectrum (in the file and printed in the log,
    7 digits as ngspice prints) follows, so the files still add up and match the band."""
    _, names, rows = nl.read_raw(spectra[tag])
    inst = {v: k for k, v in nb.GROUPS.items()}[group] + f"_{tag}"
    before = nl.read_spectrum(spectra[tag], tag, nb.noise_groups(), KIT)
    rows = [list(r) for r in rows]
    total = names.index(nl.SPECTRUM)
    for j, row in enumerate(rows):
        for k, name in enumerate(names):
            key = name[len(nl.SPECTRUM_PREFIX):].lstrip(nl.SEPARATORS)
            if name[:len(nl.SPECTRUM_PREFIX) + 1] in ("onoise.", "onoise_") \
                    and name != nl.SPECTRUM \
                    and nl.instance(key) == inst:
                row[k] *= factors[j]
        g = before["groups"][group][j]
        row[total] = math.sqrt(row[total] ** 2 + (factors[j] ** 2 - 1) * g * g)
        old = f"rastel_spec_s{j + 1}_{tag} = "
        lines = [f"{old}{row[total]:.6e}" if line.startswith(old) else line
                 for line in log_text.splitlines()]
        log_text = "\n".join(lines) + "\n"
    return log_text, dict(spectra, **{tag: write_raw(names, rows)})


def planted_point(plants):
    text, spectra = fixture_text(), fixture_spectra()
    for tag, group, factors in plants:
        text, spectra = plant(text, spectra, tag, group, factors)
    return fixture_point(text, spectra=spectra)


def test_the_recorded_tails_the_followers_judged_the_rest_recorded():
    p = fixture_point()
    for what in ("signal", "reset"):
        check, tails = p["check"][f"tail_{what}"], p["tails"][what]
        # Figures of the recorded run (sky130A tt 27 C): 3.0e-6 of the followers' band power.
        assert 1e-6 < check["value"] < 1e-5 and check["pass"]
        assert check["groups"] == list(nb.FOLLOWER_GROUPS) and check["slope"] < -1
        assert tails["sample_hold"]["judged"] is False and "kT/C" in tails["sample_hold"]["why"]
        assert tails["total"]["judged"] is False
        # The total's tail: the figure the check judged before (0.093 %), now information.
        assert 5e-4 < tails["total"]["value"] < 2e-3
    lines = nb.point_line("schematic", p).splitlines()
    assert any("tail above the band, signal: followers" in line for line in lines)
    assert any("sample_hold" in line and "not judged" in line for line in lines)


def test_tail_fraction_of_a_power_law_just_inside_and_just_past_the_limit():
    # p = A f^-3: the tail from f2 on is A f2^-2 / 2.
    f1, f2, a = 6.4e10, 8.1e10, 1e18
    density = [a * f1 ** -3, a * f2 ** -3]
    tail = a * f2 ** -2 / 2
    got = nb.tail_fraction([f1, f2], density, tail / nb.TAIL_MAX)
    assert got["value"] == pytest.approx(nb.TAIL_MAX, rel=1e-9)
    assert got["slope"] == pytest.approx(-3, rel=1e-9)
    for band, ok in ((tail / nb.TAIL_MAX * (1 + 1e-6), True),
                     (tail / nb.TAIL_MAX * (1 - 1e-6), False)):
        check = nb.tail_check(dict(nb.tail_fraction([f1, f2], density, band), groups=["x"]))
        assert check["pass"] is ok


@pytest.mark.parametrize("density,why", [
    ([1e-22, 1e-22], "not faster than 1/f"),                    # flat
    ([1e-22, 1e-22 * (6.4 / 8.1)], "not faster than 1/f"),     # exactly 1/f
    ([0.0, 1e-22], "rises from zero"),
])
def test_a_density_with_no_finite_tail_is_null_and_fails(density, why):
    got = nb.tail_fraction([6.4e10, 8.1e10], density, 1e-7)
    assert got["value"] is None and why in got["reason"]
    check = nb.tail_check(dict(got, groups=["x"]))
    assert check["pass"] is False and why in check["reason"]
    json.dumps(check, allow_nan=False)                 # JSON holds it


def test_no_density_at_the_top_is_no_tail():
    assert nb.tail_fraction([6.4e10, 8.1e10], [0.0, 0.0], 1e-7)["value"] == 0.0


@pytest.mark.parametrize("tag,what", [("s", "signal"), ("r", "reset")])
@pytest.mark.parametrize("scale,ok", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_the_followers_tail_just_inside_and_just_past_the_limit_on_each_copy(tag, what, scale, ok):
    tail0 = fixture_point()["check"][f"tail_{what}"]["value"]
    k = math.sqrt(nb.TAIL_MAX * scale / tail0)          # the tail goes as the density squared
    p = planted_point([(tag, g, (k, k)) for g in ("pixel", "sink", "buffer")])
    check = p["check"][f"tail_{what}"]
    assert check["value"] == pytest.approx(nb.TAIL_MAX * scale, rel=1e-9)
    assert check["pass"] is ok
    other = "reset" if what == "signal" else "signal"
    assert p["check"][f"tail_{other}"]["pass"]
    failed = {k for k, c in p["check"].items() if k != "pass" and not c["pass"]}
    assert failed == (set() if ok else {f"tail_{what}"})


@pytest.mark.parametrize("group", ["pixel", "sink", "buffer"])
def test_one_followers_group_with_a_bad_tail_fails_while_the_other_terms_pass(group):
    base = fixture_point()
    g = base["followers_v"]["signal"]["groups"]
    # The group made flat at the band's top and 100 times its density: no finite tail.
    spec = nl.read_spectrum(fixture_spectra()["s"], "s", nb.noise_groups(), KIT)["groups"][group]
    p = planted_point([("s", group, (100.0, 100.0 * spec[0] / spec[1]))])
    check = p["check"]["tail_signal"]
    assert check["value"] is None and "not faster than 1/f" in check["reason"]
    assert not check["pass"] and not p["check"]["pass"]
    assert {k for k, c in p["check"].items() if k != "pass" and not c["pass"]} == {"tail_signal"}
    # The budget's terms are the band's (the log): unchanged.
    assert p["terms_v2"] == base["terms_v2"] and p["total_v"] == base["total_v"]
    assert g == p["followers_v"]["signal"]["groups"]


def test_a_flat_sample_hold_group_is_recorded_not_judged():
    spec = nl.read_spectrum(fixture_spectra()["s"], "s", nb.noise_groups(), KIT)["groups"]
    flat = spec["sample_hold"]
    p = planted_point([("s", "sample_hold", (10.0, 10.0 * flat[0] / flat[1]))])
    info = p["tails"]["signal"]["sample_hold"]
    assert info["value"] is None and "not faster than 1/f" in info["reason"]
    assert p["tails"]["signal"]["total"]["value"] is None      # the total holds it
    assert p["check"]["tail_signal"]["pass"] and p["check"]["pass"]


def test_the_recorded_ihp_point_its_flat_mim_resistor_does_not_fail_the_tail():
    ihp = load_kit("ihp-sg13g2")
    spectra = fixture_spectra("ihp-sg13g2-")
    log = nb.read_log((FIXTURES / "ihp-sg13g2-schematic-tt-27.log").read_text(), ihp, spectra)
    p = nb.build_point(ihp, "tt", 27, "runs/x", log, mim(ihp), loaded.section_values(ihp),
                       limit())
    for what in ("signal", "reset"):
        assert p["check"][f"tail_{what}"]["pass"]
        assert p["check"][f"tail_{what}"]["value"] < 1e-4
        # The sample-and-hold group (cap_cmim's series resistor) and so the total: no finite
        # tail (power density about f^-0.8 at tt 27 C), recorded, not judged.
        assert p["tails"][what]["sample_hold"]["value"] is None
        assert -1 < p["tails"][what]["sample_hold"]["slope"] < -0.5
        assert p["tails"][what]["total"]["value"] is None
    assert p["check"]["pass"], [k for k, c in p["check"].items() if k != "pass"
                                and not c["pass"]]
    json.dumps(p, allow_nan=False)


def _frequency_moved(spectra):
    _, names, rows = nl.read_raw(spectra["s"])
    rows = [list(r) for r in rows]
    rows[1][0] *= 1.001
    return dict(spectra, s=write_raw(names, rows))


GARBLED_SPECTRA = {
    "file missing": lambda s: dict(s, r=None),
    "file cut": lambda s: dict(s, s="\n".join(s["s"].splitlines()[:-40]) + "\n"),
    "file empty": lambda s: dict(s, s=""),
    "a value nan": lambda s: dict(s, r="\n".join(s["r"].splitlines()[:-5] + ["\tnan"]
                                                 + s["r"].splitlines()[-4:]) + "\n"),
    "not the band's frequencies": _frequency_moved,
}


@pytest.mark.parametrize("case", sorted(GARBLED_SPECTRA))
def test_a_missing_or_garbled_spectrum_file_fails(case):
    with pytest.raises(MeasurementError):
        nb.read_log(fixture_text(), KIT, GARBLED_SPECTRA[case](fixture_spectra()))


def test_a_spectrum_that_is_not_the_bands_fails():
    # The band's printed top density changed: the file is not that analysis's.
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        nb.read_log(_scaled(fixture_text(), "spec_s2_r", 1.001), KIT, fixture_spectra())


def test_a_missing_spectrum_file_cannot_run(recorded, tmp_path):
    recorded["spectra"] = dict(recorded["spectra"], s=None)
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_CANT_RUN
    assert not (tmp_path / "sky130A" / "budget" / "noise_budget-schematic.json").exists()


def test_spectrum_texts_reads_each_copys_file_and_none_when_missing(tmp_path):
    (tmp_path / "noise_s.raw").write_text("x")
    assert nb.spectrum_texts(tmp_path) == {"s": "x", "r": None}


def test_a_tail_with_no_finite_figure_writes_a_well_formed_failing_result(recorded, tmp_path):
    spec = nl.read_spectrum(fixture_spectra()["s"], "s", nb.noise_groups(), KIT)["groups"]["sink"]
    recorded["log"], recorded["spectra"] = plant(fixture_text(), fixture_spectra(), "s", "sink",
                                                 (100.0, 100.0 * spec[0] / spec[1]))
    assert nb.main(["sky130A", "--stage", "schematic", "--points", "ci", "--build",
                    str(tmp_path)]) == nb.EXIT_DISAGREED
    path = tmp_path / "sky130A" / "budget" / "noise_budget-schematic.json"

    def no_constant(name):
        raise ValueError(name)

    data = json.loads(path.read_text(), parse_constant=no_constant)
    check = data["points"][0]["check"]["tail_signal"]
    assert check["value"] is None and check["pass"] is False and check["reason"]
    assert data["check"] == {"pass": False, "failed": ["tt 27 C: tail_signal"]}
    lines, ok = nb.summary_lines(tmp_path, "sky130A", stages=("schematic",))
    assert not ok and "  check FAILED: tt 27 C: tail_signal" in lines
