"""Each kit file agrees with the specification: device names, supply, CI corners and
temperatures, and the device-corner to RC-corner pairs."""
from pathlib import Path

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


def test_the_kit_parametrization_runs_for_both_kits_of_the_specification():
    assert sorted(KITS) == sorted(SPEC["kits"]) == ["ihp-sg13g2", "sky130A"]


def diode_pins(model):
    """The pin comment lines under `.subckt <model>` in ihp-sg13g2's diodes.lib, lower case."""
    from kits.load import pdk_root
    text = (Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib").read_text()
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", model]]
    assert len(head) == 1, f"diodes.lib holds .subckt {model} {len(head)} times"
    return " ".join(lines[head[0] + 1:head[0] + 4]).lower()


def is_substrate_nplus(model):
    pins = diode_pins(model)
    return "substrate" in pins and "nsd" in pins


def test_ihp_photodiode_is_the_kits_n_plus_p_substrate_diode():
    """The specification names ihp-sg13g2's photodiode in words: the kit's diode library must
    describe the kit file's model as the substrate / n+ (NSD) junction."""
    assert "n+ / p-substrate" in SPEC["kits"]["ihp-sg13g2"]["photodiode"]
    assert is_substrate_nplus(load_kit("ihp-sg13g2")["devices"]["photodiode"])
    assert not is_substrate_nplus("dpantenna")        # the p+ / n-well diode is not it


@pytest.mark.parametrize("name", KITS)
def test_all_points_span_the_specifications_temperatures_at_every_corner(name):
    from kits.load import corner_names
    kit = load_kit(name)
    t = SPEC["conditions"]["temperature_c"]
    temps = kit["all_points"]["temps_c"]
    assert min(temps) == t["min"] and max(temps) == t["max"]
    assert all(t["min"] <= x <= t["max"] for x in temps)
    assert kit["all_points"]["corners"] == corner_names(kit)


# --- sign-off decks of each kit against the specification's kits section and its signoff ---

def deck_words(name):
    """What the kit file runs as the specification's DRC and LVS decks, in the words the
    specification uses for them."""
    kit = load_kit(name)
    drc = "the kit's KLayout deck" if kit["drc"].get("deck") == "run_drc_script" else \
        "Magic, the kit's full rule deck" if kit["drc"].get("magic", {}).get("style") == \
        "drc(full)" else None
    lvs = "the kit's KLayout deck" if kit.get("lvs", {}).get("tool") == "klayout" else \
        "netgen, the kit's setup"
    return drc, lvs


@pytest.mark.parametrize("name", KITS)
def test_drc_and_lvs_decks_are_the_specifications(name):
    drc, lvs = deck_words(name)
    assert drc == SPEC["kits"][name]["drc"]
    assert lvs == SPEC["kits"][name]["lvs"]


def test_ihp_drc_leaves_out_only_density_and_fill_as_the_specification_allows():
    # signoff drc: "zero errors on the kit's full deck; density and fill only on a finished tile"
    assert "density and fill only on a finished tile" in SPEC["signoff"]["drc"]
    entry = load_kit("ihp-sg13g2")["drc"]["run_drc_script"]
    assert set(entry["left_off"]) == {"density"}
    switched_off = [o for o in entry["options"] if o.startswith(("--no_", "--disable_"))]
    assert switched_off == ["--no_density"]
    # every other rule group must be seen running (its category in the report)
    assert {"feol", "beol", "offgrid", "antenna", "extra_rules"} <= set(entry["groups"])


def test_a_kit_file_that_switches_a_rule_group_off_is_caught(tmp_path):
    text = (load_kit.__globals__["KITS_DIR"] / "ihp-sg13g2.yaml").read_text()
    path = tmp_path / "ihp-sg13g2.yaml"
    path.write_text(text.replace("options: [--no_density,", "options: [--no_density, --no_feol,"))
    entry = load_kit("ihp-sg13g2", path)["drc"]["run_drc_script"]
    assert [o for o in entry["options"] if o.startswith("--no_")] != ["--no_density"]


def test_magic_is_a_second_opinion_on_ihp_only_where_its_tech_file_loads():
    assert "where the kit's Magic tech file loads" in SPEC["kits"]["ihp-sg13g2"]["magic"]
    assert load_kit("ihp-sg13g2")["drc"]["second_deck"] == "drc_magic"
    assert load_kit("sky130A")["drc"]["second_deck"] == "drc_klayout"
