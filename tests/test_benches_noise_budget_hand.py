"""The noise budget's hand formulas (benches/noise_hand.py): the MIM read from a model library,
kT/C, the kT/C part of the budget; and the planted patch that drops the reset sample's kT/C
from the budget, which the hand check must catch."""
import importlib.util
import math
import shutil
import subprocess
import sys

import pytest

from benches import noise_hand as nh
from conftest import CASES, ROOT
from kits.load import corner_names, load_kit

LIB = CASES / "noise_budget" / "model_lib" / "lib.spice"
PATCH = CASES / "noise_budget" / "reset_ktc_dropped.patch"


def kit():
    return load_kit("sky130A")


# --- the MIM from the model library -----------------------------------------------------------

def test_mim_density_and_growth_from_a_library_section():
    density, growth_um = nh.mim_density_in(kit(), LIB, "tt")
    assert density == pytest.approx(2e-15, rel=1e-12)
    assert growth_um == pytest.approx(0.15, rel=1e-12)


def test_a_later_definition_wins():
    assert nh.mim_density_in(kit(), LIB, "later")[0] == pytest.approx(4e-15, rel=1e-12)


def test_the_statistical_term_is_taken_at_its_mean():
    assert nh.mim_density_in(kit(), LIB, "mc")[0] == pytest.approx(2e-15, rel=1e-12)


@pytest.mark.parametrize("section,match", [
    ("no_density", "no .param sw_cap_mim_ca"), ("unknown_function", "lookup"),
    ("include_missing", "include unreadable"), ("unclosed", "no complete section"),
    ("nosection", "no complete section")])
def test_a_library_without_what_the_formula_needs_fails(section, match):
    with pytest.raises(nh.HandError, match=match):
        nh.mim_density_in(kit(), LIB, section)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(nh.HandError, match="unreadable"):
        nh.mim_density_in(kit(), tmp_path / "none.spice", "tt")


def test_a_kit_without_mim_parameters_fails():
    k = kit()
    k["kit"] = "nokit"
    k["models"] = {key: v for key, v in k["models"].items() if key != "mim_params"}
    with pytest.raises(nh.HandError, match="no MIM model parameters"):
        nh.mim_param_names(k)
    k["models"]["mim_params"] = {"area_density": "sw_cap_mim_ca"}     # the library missing
    with pytest.raises(nh.HandError, match="no MIM model parameters"):
        nh.mim_param_names(k)


def test_mim_capacitance_is_density_times_grown_w_times_grown_l():
    assert nh.mim_capacitance({"w": 6, "l": 6}, 2e-15, 0.15) == pytest.approx(
        2e-15 * 6.15 * 6.15, rel=1e-12)
    assert nh.mim_capacitance({"w": 10, "l": 4}, 2e-15, 0.0) == pytest.approx(80e-15)


def test_the_kits_library_gives_sky130As_mim_in_every_section():
    k = kit()
    for corner in corner_names(k):
        density, growth = nh.mim_density(k, corner)
        assert density == pytest.approx(2e-15) and growth == pytest.approx(0.15)


def test_ihp_mim_density_follows_the_corner_pairing_without_growth():
    """cornerCAP.lib: cap_carea 1.5 fF/um^2, x1.1 in cap_wcs (paired with ss), x0.9 in cap_bcs
    (ff); the model grows neither W nor L."""
    k = load_kit("ihp-sg13g2")
    want = {"tt": 1.5e-15, "ss": 1.65e-15, "ff": 1.35e-15, "sf": 1.5e-15, "fs": 1.5e-15}
    for corner, density in want.items():
        assert nh.mim_density(k, corner) == (pytest.approx(density), 0.0)


def test_a_mim_library_not_among_the_kits_libraries_fails():
    k = load_kit("ihp-sg13g2")
    k["models"]["mim_params"] = dict(k["models"]["mim_params"], library="nolib")
    with pytest.raises(nh.HandError, match="nolib"):
        nh.mim_density(k, "tt")


# --- kT/C -------------------------------------------------------------------------------------

def test_ktc_at_27_c_on_100_ff():
    # k T / C = 1.380649e-23 * 300.15 / 1e-13 = 4.1440e-8 V^2 (203.6 uV rms)
    assert nh.ktc(27, 100e-15) == pytest.approx(4.14402e-8, rel=1e-5)
    assert math.sqrt(nh.ktc(27, 100e-15)) == pytest.approx(203.57e-6, rel=1e-4)


def test_ktc_uses_the_points_temperature():
    assert nh.ktc(85, 1e-13) / nh.ktc(-20, 1e-13) == pytest.approx(358.15 / 253.15, rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1e-15, math.nan, math.inf, None])
def test_ktc_of_a_bad_capacitance_fails(bad):
    with pytest.raises(nh.HandError):
        nh.ktc(27, bad)


def test_ktc_sum_counts_sn_at_both_samples_and_one_hold_cap_per_sample():
    got = nh.ktc_sum_hand(27, 75e-15, 200e-15, 0.8, 0.7)
    want = (0.8 ** 2 + 0.7 ** 2) * nh.ktc(27, 75e-15) + 2 * nh.ktc(27, 200e-15)
    assert got == pytest.approx(want, rel=1e-12)


# --- the planted patch: the reset sample's kT/C left out -------------------------------------

def _patched_module(tmp_path):
    """benches/noise_budget.py with the planted patch applied, imported from a copy."""
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "noise_budget.py", tmp_path / "benches" / "noise_budget.py")
    proc = subprocess.run(["git", "apply", "--verbose", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert PATCH.read_text().startswith("Deliberate test bug: ")
    spec = importlib.util.spec_from_file_location("planted_noise_budget",
                                                  tmp_path / "benches" / "noise_budget.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["planted_noise_budget"] = module
    try:
        spec.loader.exec_module(module)
    finally:
        del sys.modules["planted_noise_budget"]
    return module


def test_the_planted_patch_drops_the_reset_ktc_and_the_hand_check_catches_it(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_benches_noise_budget import (fixture_kit, fixture_spectra, fixture_text, limit,
                                           mim, sections)
    planted = _patched_module(tmp_path)
    assert "sn_ktc_reset" not in planted.TERMS
    k = fixture_kit()
    log = planted.read_log(fixture_text(), kit(), fixture_spectra())
    p = planted.build_point(k, "tt", 27, "runs/x", log, mim(k), sections(),
                            limit())
    assert "sn_ktc_reset" not in p["terms_v2"]
    hand = p["check"]["hand_ktc"]
    assert not hand["pass"] and hand["rel_diff"] < -hand["tolerance"]
    assert not p["check"]["pass"]
    # The same log through the product passes the same check.
    from benches import noise_budget as nb
    good = nb.build_point(k, "tt", 27, "runs/x", nb.read_log(fixture_text(), kit(), fixture_spectra()), mim(k),
                          sections(), limit())
    assert good["check"]["hand_ktc"]["pass"]


# --- the extracted capacitors on sn ------------------------------------------------------------

def test_parasitic_on_sn_sums_its_capacitors_to_other_nets():
    text = ("* made-up RC pixel\n.subckt pixel vdd vrst rst sh row col pd vss\n"
            "C1 row sn 0.5f\nC2 sn.t0 vss 2f\nC3 vdd sn.n1 1e-15\n"
            "C4 sn.t0 sn.n1 7f\n"                 # between two of sn's own nodes: not counted
            "C5 pd vss 9f\nR1 sn sn.t0 12.5\n.ends pixel\n")
    assert nh.parasitic_on(text, "sn") == pytest.approx(3.5e-15)
    assert nh.parasitic_on(text.replace("C2 sn.t0", "C2 snx.t0"), "sn") == pytest.approx(1.5e-15)


@pytest.mark.parametrize("line", ["C9 sn vss", "C9 sn vss 2q"])
def test_an_unreadable_c_line_fails(line):
    with pytest.raises(nh.HandError, match="unreadable"):
        nh.parasitic_on(f"C1 sn vss 1f\n{line}\n", "sn")
