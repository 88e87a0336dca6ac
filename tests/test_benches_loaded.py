"""Which model section and temperature ngspice loaded: the section marker read from the kit's
library, mapped back from the printed value, and the analysis temperature; a log naming the
wrong section or temperature fails its check."""
import pytest

from benches import loaded as ld
from benches.ngspice import parse, temperatures
from benches.decks import expected
from conftest import CASES, ROOT
from kits.load import corner_names, load_kit

KIT = load_kit("sky130A")
IHP = load_kit("ihp-sg13g2")
LIB = CASES / "benches" / "model_lib" / "lib.spice"
LIB2 = CASES / "benches" / "model_lib" / "lib2.spice"
FIXTURES = ROOT / "tests" / "fixtures" / "benches"
SECTIONS = {"tt": 0.0, "ss": 0.02, "ff": -0.02}


def fake_kit(sections, library=LIB, marker="mark"):
    """A kit of one library, each corner loading the section of its own name."""
    return {"kit": "nokit",
            "models": {"libraries": [{"name": "one", "file": str(library), "marker": marker}],
                       "corners": {s: {"one": s} for s in sections}}}


def two_library_kit():
    """Two libraries; the second's sections are shared by corners (as ihp-sg13g2's cap_typ)."""
    return {"kit": "nokit", "models": {
        "libraries": [{"name": "one", "file": str(LIB), "marker": "mark"},
                      {"name": "two", "file": str(LIB2), "marker": "cap_mark"}],
        "corners": {"tt": {"one": "tt", "two": "cap_typ"}, "ss": {"one": "ss", "two": "cap_wcs"},
                    "ff": {"one": "ff", "two": "cap_bcs"}, "sf": {"one": "tt", "two": "cap_wcs"}}}}


def printed(values):
    """Figures as a deck prints them: {marker_<library>: value}."""
    return {f"marker_{lib}": v for lib, v in values.items()}


# --- the marker's value per section, read from the library -----------------------------------

def test_kit_library_marker_tells_every_section_apart():
    values = ld.section_values(KIT)
    assert list(values) == corner_names(KIT)
    v = {c: values[c]["combined"] for c in values}
    assert v["tt"] == 0.0 and v["ss"] > 0 > v["ff"]
    assert len({round(x, 9) for x in v.values()}) == len(v)


def test_ihp_markers_tell_every_corner_apart_and_follow_the_pairing():
    values = ld.section_values(IHP)
    assert list(values) == corner_names(IHP) == ["tt", "ss", "ff", "sf", "fs"]
    assert len({tuple(round(x, 20) for x in v.values()) for v in values.values()}) == 5
    cap = {c: values[c]["cap"] for c in values}
    # cornerCAP.lib: cap_typ 1.5 fF/um^2, cap_wcs 1.1x, cap_bcs 0.9x.
    assert cap["tt"] == cap["sf"] == cap["fs"] == pytest.approx(1.5e-15)
    assert cap["ss"] == pytest.approx(1.65e-15) and cap["ff"] == pytest.approx(1.35e-15)
    assert len({values[c]["mos"] for c in values}) == 5


def test_self_written_library_read():
    values = ld.section_values(fake_kit(["tt", "ss", "ff"]))
    assert {c: v["one"] for c, v in values.items()} == pytest.approx(SECTIONS)


def test_later_definition_wins():
    assert ld.section_value(LIB, "redefined", "mark") == pytest.approx(0.03)


@pytest.mark.parametrize("sections, match", [
    (["tt", "same_as_tt"], "apart"),
    (["tt", "no_marker"], "no .param mark"),
    (["tt", "gauss"], "plain expression"),
    (["tt", "missing_include"], "unreadable"),
    (["tt", "nosection"], "no complete section"),
    (["tt", "open"], "no complete section"),
])
def test_library_that_cant_tell_sections_apart_is_an_error(sections, match):
    with pytest.raises(ld.LibraryError, match=match):
        ld.section_values(fake_kit(sections))


def test_missing_library_or_pairing_is_an_error(tmp_path):
    with pytest.raises(ld.LibraryError, match="unreadable"):
        ld.section_values(fake_kit(["tt"], library=tmp_path / "none.spice"))
    kit = fake_kit(["tt"])
    del kit["models"]["corners"]
    with pytest.raises(ld.LibraryError, match="corners"):
        ld.section_values(kit)
    with pytest.raises(ld.LibraryError, match="no .param"):
        ld.section_value(LIB, "tt", "not_in_the_library")


@pytest.mark.parametrize("expr", ["{unknown_name*2}", "{2**3}", "{abs(-1)}", "{1+}", "{'a'}"])
def test_marker_expression_beyond_plain_arithmetic_is_an_error(expr):
    with pytest.raises(ld.LibraryError, match="plain expression"):
        ld._evaluate(expr, {"corner_factor": 1.0}, "test")


def test_marker_expression_evaluated():
    assert ld._evaluate("{0.0+corner_factor*-0.045}", {"corner_factor": 1.0}, "t") == -0.045
    assert ld._evaluate("{1.16e-08+corner_factor*5e-10}", {"corner_factor": 2.0}, "t") == \
        pytest.approx(1.26e-08)


def test_markers_are_printed_one_per_library():
    kit = two_library_kit()
    assert ld.marker_names(kit) == ["marker_one", "marker_two"]
    assert ld.marker_sources(kit).splitlines() == [
        "VMARK_ONE rastel_marker_one 0 {mark}", "VMARK_TWO rastel_marker_two 0 {cap_mark}"]
    assert "let rastel_marker_two = v(rastel_marker_two)[0]" in ld.marker_prints(kit, "[0]")


# --- the printed markers mapped back to the corner ---------------------------------------------

ONE = {c: {"one": v} for c, v in SECTIONS.items()}


@pytest.mark.parametrize("asked", list(SECTIONS))
@pytest.mark.parametrize("loaded", list(SECTIONS))
def test_section_check_passes_only_on_the_asked_section(asked, loaded):
    c = ld.section_check(asked, printed(ONE[loaded]), ONE)
    assert c["loaded"] == loaded and c["pass"] is (asked == loaded)


@pytest.mark.parametrize("sign", [+1, -1])
def test_marker_tolerance_just_past_each_side(sign):
    tol = ld.marker_tolerance(ONE, "one")
    assert tol == pytest.approx(0.02 * ld.MARKER_RTOL)
    ok = ld.section_check("ss", {"marker_one": 0.02 + sign * 0.99 * tol}, ONE)
    bad = ld.section_check("ss", {"marker_one": 0.02 + sign * 1.01 * tol}, ONE)
    assert ok["pass"] and not bad["pass"] and bad["loaded"] is None
    assert not bad["libraries"]["one"]["pass"]


def test_marker_of_no_section_fails_and_unknown_or_unprinted_is_an_error():
    c = ld.section_check("tt", {"marker_one": 0.033}, ONE)
    assert c["loaded"] is None and not c["pass"]
    with pytest.raises(ld.LibraryError, match="not one of"):
        ld.section_check("fs", {"marker_one": 0.0}, ONE)
    with pytest.raises(ld.LibraryError, match="printed no marker"):
        ld.section_check("tt", {"marker": 0.0}, ONE)


@pytest.mark.parametrize("asked", ["tt", "ss", "ff", "sf"])
@pytest.mark.parametrize("wrong", ["one", "two"])
@pytest.mark.parametrize("side", ["other", "past"])
def test_one_library_wrong_while_the_other_is_right_fails(asked, wrong, side):
    """Each library of a corner on its own: one printed wrong (another corner's section, or
    just past the tolerance) while the other is right fails the check, naming the library."""
    values = ld.section_values(two_library_kit())
    figures = printed(values[asked])
    if side == "other":
        other = next(c for c in values if values[c][wrong] != values[asked][wrong])
        figures[f"marker_{wrong}"] = values[other][wrong]
    else:
        figures[f"marker_{wrong}"] += 1.01 * ld.marker_tolerance(values, wrong)
    c = ld.section_check(asked, figures, values)
    assert not c["pass"] and c["loaded"] != asked
    assert [lib for lib, m in c["libraries"].items() if not m["pass"]] == [wrong]
    assert ld.section_check(asked, printed(values[asked]), values)["pass"]


@pytest.mark.parametrize("log, names, loaded", [
    ("chain_gain_schematic_tt.log", expected("chain_gain", "xpix.sn"), "tt"),
    ("bias_current_schematic_ss.log", expected("bias_current", None), "ss"),
    ("independent_gain_extracted_ff.log", expected("independent_gain", None), "ff"),
])
@pytest.mark.parametrize("asked", ["tt", "ss", "ff"])
def test_recorded_log_naming_another_section_fails(log, names, loaded, asked):
    """A deck that loaded `ss` for the `tt` point (or any other swap) fails its check."""
    figures = parse((FIXTURES / log).read_text(), names, KIT)
    c = ld.section_check(asked, figures, ld.section_values(KIT))
    assert c["loaded"] == loaded and c["pass"] is (asked == loaded)


# --- the temperature ngspice ran at -----------------------------------------------------------

@pytest.mark.parametrize("log, ran", [("chain_gain_schematic_tt.log", 27),
                                      ("bias_current_schematic_ss.log", 85),
                                      ("independent_gain_extracted_ff.log", -20)])
@pytest.mark.parametrize("asked", [27, 85, -20])
def test_recorded_log_at_another_temperature_fails(log, ran, asked):
    c = ld.temperature_check(asked, temperatures((FIXTURES / log).read_text()))
    assert c["value"] == ran and c["pass"] is (asked == ran)


@pytest.mark.parametrize("sign", [+1, -1])
def test_temperature_tolerance_just_past_each_side(sign):
    assert ld.temperature_check(85, [85 + sign * 0.99 * ld.TEMP_ATOL_C])["pass"]
    assert not ld.temperature_check(85, [85 + sign * 1.01 * ld.TEMP_ATOL_C])["pass"]


@pytest.mark.parametrize("temps", [[27.0, 85.0], [85.0, 27.0], [27.0, -20.0, 27.0],
                                   [-20.0, 27.0, 27.0]])
def test_one_analysis_at_another_temperature_fails_and_is_the_one_recorded(temps):
    worst = max(temps, key=lambda t: abs(t - 27))
    assert ld.worst_temperature(27, temps) == worst
    assert ld.worst_temperature(27, list(reversed(temps))) == worst
    c = ld.temperature_check(27, temps)
    assert c["value"] == worst and not c["pass"]


def test_farther_temperature_is_the_worst_in_either_order():
    assert ld.worst_temperature(27, [26.0, 30.0]) == 30.0
    assert ld.worst_temperature(27, [30.0, 26.0]) == 30.0
    assert ld.worst_temperature(27, [24.0, 28.0]) == 24.0
    assert ld.worst_temperature(27, [28.0, 24.0]) == 24.0
    with pytest.raises(ValueError):
        ld.worst_temperature(27, [])
