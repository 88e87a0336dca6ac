"""The ngspice log parser: every figure present once and finite, no error, no non-convergence,
and the analysis temperatures read. Logs that ngspice wrote are in tests/fixtures/benches;
logs edited from them (text cut or put in) are in tests/cases/benches."""
import pytest

from benches.decks import expected
from benches.ngspice import (MeasurementError, harmless_warnings, parse, problems,
                             temperatures)
from conftest import CASES, ROOT
from kits.load import load_kit

KIT = load_kit("sky130A")

FIXTURES = ROOT / "tests" / "fixtures" / "benches"
GAIN_NAMES = expected("chain_gain", "xpix.sn")
CURRENT_NAMES = expected("bias_current", None)
INDEPENDENT_NAMES = expected("independent_gain", None)


def fixture(name):
    return (FIXTURES / name).read_text()


def case(name):
    return (CASES / "benches" / name).read_text()


@pytest.mark.parametrize("path", sorted(FIXTURES.glob("*.log"))
                         + sorted((CASES / "benches").glob("*.log")))
def test_first_line_says_where_the_log_came_from_and_trips_nothing(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith("* ") and ("ngspice-45 log of" in first or "Edited from" in first)
    assert problems(first) == []


def test_good_logs_parse():
    gain = parse(fixture("chain_gain_schematic_tt.log"), GAIN_NAMES, KIT)
    assert gain["gain"] == pytest.approx(0.8047487)
    assert gain["sf_gm"] == pytest.approx(3.841804e-05)
    assert gain["marker_combined"] == 0.0
    assert set(gain) == set(GAIN_NAMES) | {"marker_combined"}
    current = parse(fixture("bias_current_schematic_ss.log"), CURRENT_NAMES, KIT)
    assert current["icol"] == pytest.approx(2.938558e-06)
    assert current["marker_combined"] == pytest.approx(0.02)
    independent = parse(fixture("independent_gain_schematic_tt.log"), INDEPENDENT_NAMES, KIT)
    assert independent["gain"] == pytest.approx(0.8047506)
    assert independent["icol"] == pytest.approx(2.950096e-06)
    extracted = parse(fixture("independent_gain_extracted_ff.log"), INDEPENDENT_NAMES, KIT)
    assert extracted["marker_combined"] == pytest.approx(-0.02)
    assert extracted["icol"] == pytest.approx(2.958999e-06)


def test_independent_log_without_its_column_current_is_a_failure():
    text = fixture("independent_gain_schematic_tt.log")
    line = "rastel_icol = 2.950096e-06\n"
    assert line in text
    with pytest.raises(MeasurementError, match="figures missing: icol"):
        parse(text.replace(line, ""), INDEPENDENT_NAMES, KIT)


def test_harmless_warning_is_listed_in_the_kit_file_and_passes():
    harmless = harmless_warnings(KIT)
    assert problems(fixture("chain_gain_schematic_tt.log"), harmless) == []
    assert problems(fixture("independent_gain_extracted_ff.log"), harmless) == []
    # Without the kit's list the same warning fails the run.
    assert problems(fixture("chain_gain_schematic_tt.log")) == [
        "Warning: xpix.xpd:ndiode: IKR too small - model effect disabled!"]


def test_a_kit_whose_harmless_list_is_garbled_fails():
    for bad in ([{"reason": "no pattern"}], [{"pattern": "(unclosed", "reason": "r"}], "text"):
        kit = dict(KIT, kit="nokit", ngspice=dict(KIT["ngspice"], harmless_warnings=bad))
        with pytest.raises(MeasurementError, match="harmless_warnings"):
            harmless_warnings(kit)


@pytest.mark.parametrize("name, temps", [
    ("chain_gain_schematic_tt.log", [27.0, 27.0]), ("bias_current_schematic_ss.log", [85.0]),
    ("independent_gain_extracted_ff.log", [-20.0, -20.0]),
])
def test_analysis_temperatures_read(name, temps):
    assert temperatures(fixture(name)) == temps


@pytest.mark.parametrize("old, new", [
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
     "Doing analysis at TEMP = 2x.000000 and TNOM = 27.000000"),           # garbled
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
     "Doing analysis at TEMP = nan and TNOM = 27.000000"),                 # NaN
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
     "Doing analysis at TEMP 27.000000"),                                  # form changed
])
def test_garbled_temperature_line_is_a_failure(old, new):
    text = fixture("chain_gain_schematic_tt.log")
    assert old in text
    with pytest.raises(MeasurementError, match="temperature"):
        temperatures(text.replace(old, new, 1))


def test_log_without_temperature_line_is_a_failure():
    text = "\n".join(line for line in fixture("chain_gain_schematic_tt.log").splitlines()
                     if not line.startswith("Doing analysis"))
    with pytest.raises(MeasurementError, match="no analysis temperature"):
        temperatures(text)


@pytest.mark.parametrize("old, new", [
    ("rastel_gain = 8.047487e-01", "rastel_gain = 8.04x487e-01"),      # garbled number
    ("rastel_gain = 8.047487e-01", "rastel_gain = nan"),                # NaN
    ("rastel_gain = 8.047487e-01", "rastel_gain = inf"),                # infinite
    ("rastel_gain = 8.047487e-01", "rastel_gain = "),                   # value missing
    ("rastel_gain = 8.047487e-01", "rastel_gain 8.047487e-01"),         # no '='
    ("rastel_gain = 8.047487e-01\n", ""),                                # figure missing
    ("rastel_sf_gm = 3.841804e-05\n", ""),                               # op figure missing
    ("rastel_marker_combined = 0.000000e+00\n", ""),                              # marker missing
    ("rastel_gain = 8.047487e-01", "rastel_gain = 8.047487e-01\nrastel_gain = 0.9"),  # twice
    ("rastel_gain = 8.047487e-01", "rastel_gain = 8.047487e-01\nrastel_extra = 1"),   # unknown
    ("rastel_done\n", ""),                                               # cut short
    ("No. of Data Rows : 3", "doAnalyses: iteration limit reached\nNo. of Data Rows : 3"),
    ("No. of Data Rows : 3", "Error: no such vector v(out)"),
    ("No. of Data Rows : 3", "Warning: Dynamic gmin stepping failed"),
    ("No. of Data Rows : 3", "Warning from checkvalid: vector rastel_gain is not available"),
    ("No. of Data Rows : 3", "Warning: an unlisted warning"),
    ("No. of Data Rows : 3", "dc simulation(s) aborted"),
    ("No. of Data Rows : 3", "Timestep too small"),
])
def test_garbled_or_failed_log_is_a_failure(old, new):
    text = fixture("chain_gain_schematic_tt.log")
    assert old in text
    with pytest.raises(MeasurementError):
        parse(text.replace(old, new, 1), GAIN_NAMES, KIT)


@pytest.mark.parametrize("path, match", [
    (CASES / "benches" / "op_nonconvergence.log", "gmin stepping failed"),
    (CASES / "benches" / "truncated.log", "log ends before"),
    (FIXTURES / "bias_current_missing_device_ss.log", "no such device"),
])
def test_failed_runs_are_failures_for_their_reason(path, match):
    with pytest.raises(MeasurementError, match=match):
        parse(path.read_text(), CURRENT_NAMES, KIT)


def test_empty_log_is_a_failure():
    with pytest.raises(MeasurementError):
        parse("", CURRENT_NAMES, KIT)
    with pytest.raises(MeasurementError):
        temperatures("")


# --- the environment of a kit's runs (kit file models.env) ---------------------------------------

IHP = load_kit("ihp-sg13g2")


def test_env_of_each_kit():
    from benches.ngspice import env
    assert env(IHP) == {"PDK": "ihp-sg13g2"}
    assert env(KIT) == {}


def fake_ngspice(tmp_path, monkeypatch, machine):
    """An `ngspice` on PATH that prints the PDK variable it was started with; the machine's PDK
    variable set to `machine` (None: not set)."""
    if machine is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", machine)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    tool = bindir / "ngspice"
    tool.write_text('#!/bin/sh\necho "PDK=${PDK-unset}"\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:/usr/bin:/bin")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.mark.parametrize("machine", ["sky130A", "", "nokit", None])
def test_ihp_runs_get_pdk_ihp_whatever_the_machines_pdk(tmp_path, monkeypatch, machine):
    from benches.ngspice import run_text
    folder = fake_ngspice(tmp_path, monkeypatch, machine)
    assert run_text(folder, IHP).strip() == "PDK=ihp-sg13g2"


@pytest.mark.parametrize("machine", ["sky130A", None])
def test_sky130A_runs_add_no_pdk_variable(tmp_path, monkeypatch, machine):
    from benches.ngspice import run_text
    folder = fake_ngspice(tmp_path, monkeypatch, machine)
    assert run_text(folder, KIT).strip() == f"PDK={machine or 'unset'}"


def test_ihp_harmless_warnings_are_none():
    assert list(harmless_warnings(IHP)) == []
    assert problems("Warning: anything at all\n", harmless_warnings(IHP))
