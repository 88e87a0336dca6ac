"""The ngspice log parser: every figure present once and finite, no error, no non-convergence."""
import pytest

from benches.decks import expected
from benches.ngspice import MeasurementError, parse, problems
from conftest import CASES

LOGS = CASES / "benches"
GAIN_NAMES = expected("chain_gain", "schematic", "xpix.sn")
CURRENT_NAMES = expected("bias_current", "schematic", None)


def log(name):
    return (LOGS / name).read_text()


def test_good_logs_parse():
    gain = parse(log("chain_gain_ok.log"), GAIN_NAMES)
    assert gain["gain"] == pytest.approx(0.8047487)
    assert gain["sf_gm"] == pytest.approx(3.841804e-05)
    assert set(gain) == set(GAIN_NAMES)
    current = parse(log("bias_current_ok.log"), CURRENT_NAMES)
    assert current["icol"] == pytest.approx(2.938558e-06)


def test_harmless_warning_is_listed_and_passes():
    assert problems(log("chain_gain_ok.log")) == []


@pytest.mark.parametrize("old, new", [
    ("rastel_gain = 8.047487e-01", "rastel_gain = 8.04x487e-01"),      # garbled number
    ("rastel_gain = 8.047487e-01", "rastel_gain = nan"),                # NaN
    ("rastel_gain = 8.047487e-01", "rastel_gain = inf"),                # infinite
    ("rastel_gain = 8.047487e-01", "rastel_gain = "),                   # value missing
    ("rastel_gain = 8.047487e-01", "rastel_gain 8.047487e-01"),         # no '='
    ("rastel_gain = 8.047487e-01\n", ""),                                # figure missing
    ("rastel_sf_gm = 3.841804e-05\n", ""),                               # op figure missing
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
    text = log("chain_gain_ok.log")
    assert old in text
    with pytest.raises(MeasurementError):
        parse(text.replace(old, new, 1), GAIN_NAMES)


@pytest.mark.parametrize("name", ["op_nonconvergence.log", "no_such_device.log", "truncated.log"])
def test_failed_runs_are_failures(name):
    with pytest.raises(MeasurementError):
        parse(log(name), CURRENT_NAMES)


def test_empty_log_is_a_failure():
    with pytest.raises(MeasurementError):
        parse("", CURRENT_NAMES)
