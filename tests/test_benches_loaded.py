"""Which model section and temperature ngspice loaded: the section marker read from the kit's
library, mapped back from the printed value, and the analysis temperature; a log naming the
wrong section or temperature fails its check."""
import pytest

from benches import loaded as ld
from benches.ngspice import parse, temperatures
from benches.decks import expected
from conftest import CASES, ROOT
from kits.load import load_kit

KIT = load_kit("sky130A")
LIB = CASES / "benches" / "model_lib" / "lib.spice"
FIXTURES = ROOT / "tests" / "fixtures" / "benches"
SECTIONS = {"tt": 0.0, "ss": 0.02, "ff": -0.02}


def fake_kit(sections, library=LIB, marker="mark"):
    return {"kit": "nokit", "ngspice": {"section_marker": marker},
            "models": {"library": str(library), "sections": sections}}


# --- the marker's value per section, read from the library -----------------------------------

def test_kit_library_marker_tells_every_section_apart():
    values = ld.section_values(KIT)
    assert list(values) == KIT["models"]["sections"]
    assert values["tt"] == 0.0 and values["ss"] > 0 > values["ff"]
    assert len({round(v, 9) for v in values.values()}) == len(values)


def test_self_written_library_read():
    assert ld.section_values(fake_kit(["tt", "ss", "ff"])) == pytest.approx(SECTIONS)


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


def test_missing_library_or_marker_is_an_error(tmp_path):
    with pytest.raises(ld.LibraryError, match="unreadable"):
        ld.section_values(fake_kit(["tt"], library=tmp_path / "none.spice"))
    with pytest.raises(ld.LibraryError, match="section_marker"):
        ld.section_values({**fake_kit(["tt"]), "ngspice": {}})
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


# --- the printed marker mapped back to its section ---------------------------------------------

@pytest.mark.parametrize("asked", list(SECTIONS))
@pytest.mark.parametrize("printed", list(SECTIONS))
def test_section_check_passes_only_on_the_asked_section(asked, printed):
    c = ld.section_check(asked, SECTIONS[printed], SECTIONS, "mark")
    assert c["loaded"] == printed and c["pass"] is (asked == printed)


@pytest.mark.parametrize("sign", [+1, -1])
def test_marker_tolerance_just_past_each_side(sign):
    ok = ld.section_check("ss", 0.02 + sign * 0.99 * ld.MARKER_ATOL, SECTIONS, "mark")
    bad = ld.section_check("ss", 0.02 + sign * 1.01 * ld.MARKER_ATOL, SECTIONS, "mark")
    assert ok["pass"] and not bad["pass"] and bad["loaded"] is None


def test_marker_of_no_section_fails_and_unknown_asked_section_is_an_error():
    c = ld.section_check("tt", 0.033, SECTIONS, "mark")
    assert c["loaded"] is None and not c["pass"]
    with pytest.raises(ld.LibraryError):
        ld.section_check("sf", 0.0, SECTIONS, "mark")


@pytest.mark.parametrize("log, names, printed", [
    ("chain_gain_schematic_tt.log", expected("chain_gain", "xpix.sn"), "tt"),
    ("bias_current_schematic_ss.log", expected("bias_current", None), "ss"),
    ("independent_gain_extracted_ff.log", expected("independent_gain", None), "ff"),
])
@pytest.mark.parametrize("asked", ["tt", "ss", "ff"])
def test_recorded_log_naming_another_section_fails(log, names, printed, asked):
    """A deck that loaded `ss` for the `tt` point (or any other swap) fails its check."""
    figures = parse((FIXTURES / log).read_text(), names)
    c = ld.section_check(asked, figures["marker"], ld.section_values(KIT), KIT["ngspice"]
                         ["section_marker"])
    assert c["loaded"] == printed and c["pass"] is (asked == printed)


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
