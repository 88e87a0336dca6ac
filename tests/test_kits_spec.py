"""Each kit file agrees with the specification: device names, supply, CI corners and
temperatures, and the device-corner to RC-corner pairs."""
import pytest

from kits.load import known_kits, load_kit
from spec.table import checked_table

SPEC = checked_table()["column_slice"]
KITS = known_kits()


def test_every_kit_file_is_a_kit_of_the_specification():
    assert KITS and set(KITS) <= set(SPEC["kits"])


@pytest.mark.parametrize("name", KITS)
def test_devices_and_supply_are_the_specifications(name):
    kit = load_kit(name)
    for role in ("nmos", "pmos", "mim_cap"):
        assert kit["devices"][role] == SPEC["kits"][name][role]
    if name == "sky130A":          # ihp-sg13g2 names its photodiode in words, not a model
        assert kit["devices"]["photodiode"] == SPEC["kits"][name]["photodiode"]
    assert kit["supply_v"] == SPEC["supply_v"]


@pytest.mark.parametrize("name", KITS)
def test_rc_corner_pairs_are_the_specifications(name):
    assert load_kit(name)["rc_corners"] == SPEC["conditions"]["rc_corner_pairs"]


@pytest.mark.parametrize("name", KITS)
def test_ci_corners_are_typical_and_two_extremes_within_the_temperature_range(name):
    corners = load_kit(name)["ci_corners"]
    t = SPEC["conditions"]["temperature_c"]
    assert all(t["min"] <= c["temp_c"] <= t["max"] for c in corners)
    names = [c["corner"] for c in corners]
    assert "tt" in names and len({n for n in names if n != "tt"}) >= 2
    temps = [c["temp_c"] for c in corners]
    assert min(temps) == t["min"] and max(temps) == t["max"], "the extremes reach both ends"


def test_an_rc_pair_that_differs_is_caught(tmp_path):
    text = (load_kit.__globals__["KITS_DIR"] / "sky130A.yaml").read_text()
    path = tmp_path / "sky130A.yaml"
    path.write_text(text.replace("ss: nominal", "ss: rcworst"))
    assert load_kit("sky130A", path)["rc_corners"] != SPEC["conditions"]["rc_corner_pairs"]
