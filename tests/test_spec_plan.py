"""spec/plan.yaml and spec/plan.py: the plan names only what the specification holds."""
from pathlib import Path

import pytest
import yaml

from spec.plan import Item, layouts, load_plan, planned, spec_items
from spec.table import SpecError, checked_table

CASES = Path(__file__).parent / "cases" / "spec"
TABLE = checked_table()


def test_current_plan_loads_and_names_both_kits():
    plan = load_plan(TABLE)
    sky = plan["column_slice"]["kits"]["sky130A"]
    both = ["schematic", "extracted"]
    assert sky["rows"] == {"chain_gain": both, "bias_current": both, "cds_swing": both,
                           "settling": both}
    assert sky["budgets"] == {"noise_budget": both}
    assert sky["layout"] == {"pixel": ["drc", "drc_klayout", "lvs", "shield", "extraction"]}
    assert sky["views"] == []
    # The plan names exactly the faults the fault list plants on this kit (tests/test_faults.py).
    fault_list = yaml.safe_load((CASES.parent / "faults" / "faults.yaml").read_text())
    assert sorted(sky["faults"]) == sorted(e["fault"] for e in fault_list if e["kit"] == "sky130A")
    ihp = plan["column_slice"]["kits"]["ihp-sg13g2"]
    # The second kit laid out and signed off with its own decks: Magic's DRC is its second deck.
    assert ihp["rows"] == {"chain_gain": both, "bias_current": both, "cds_swing": both,
                           "settling": both}
    assert ihp["budgets"] == {"noise_budget": both}
    assert ihp["layout"] == {"pixel": ["drc", "drc_magic", "lvs", "shield", "extraction"]}
    assert sorted(ihp["faults"]) == sorted(e["fault"] for e in fault_list
                                           if e["kit"] == "ihp-sg13g2")
    assert ihp["stretch"] == {"fill_factor": ["extracted"]} and not ihp["views"]
    assert plan["line_memory"]["kits"] == {}


def test_all_built_plan_names_every_item():
    plan = load_plan(TABLE, CASES / "all_built" / "plan.yaml")
    assert all(planned(plan, i) for i in spec_items(TABLE))


def test_items_cover_the_specification():
    items = spec_items(TABLE)
    kinds = {k: [i for i in items if i.kind == k] for k in {i.kind for i in items}}
    assert len(kinds["kit"]) == 4                      # two kits, two blocks
    assert len(kinds["row"]) == (6 + 2) * 2 * 2        # rows x kits x stages
    assert len(kinds["stretch"]) == (4 + 4) * 2
    assert len(kinds["fault"]) == 11 * 2 and len(kinds["view"]) == 4 * 2 and len(kinds["ci"]) == 1
    assert Item("column_slice", "sky130A", "signoff", "pixel", "shield") in items
    assert Item("column_slice", "sky130A", "signoff", "buffer", "shield") not in items
    assert Item("line_memory", "sky130A", "signoff", "bitcell", "shield") not in items
    assert set(layouts("column_slice", TABLE["column_slice"])) == \
        {"pixel", "bias_sink", "cds_sample_hold", "buffer", "pixel-column-slice"}


@pytest.mark.parametrize("plan", [
    {"column_slice": {"kits": {"nokit": {}}}},
    {"column_slice": {"kits": {"sky130A": {"rows": {"gain": ["schematic"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"rows": {"chain_gain": ["layout"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"rows": {"chain_gain": ["schematic", "schematic"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"rows": {"chain_gain": "schematic"}}}}},
    {"column_slice": {"kits": {"sky130A": {"stretch": {"chain_gain": ["schematic"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"layout": {"inverter": ["drc"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"layout": {"buffer": ["shield"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"faults": ["no_such_fault"]}}}},
    {"column_slice": {"kits": {"sky130A": {"views": ["GDS"]}}}},
    {"column_slice": {"kits": {"sky130A": {"parts": []}}}},
    {"column_slice": {"kits": {"sky130A": {"rows": {"chain_gain": ["extracted"]}}}}},
    {"column_slice": {"kits": {"sky130A": {"layout": {"pixel": ["extraction"]}}}}},
    {"column_slice": {"ci_minutes": "yes"}},
    {"line_memory": {"ci_minutes": True}},
    {"line_memory": {"kits": {"sky130A": {"faults": ["spacing_cut"]}}}},
    {"memory": {}},
])
def test_a_plan_naming_what_the_specification_lacks_fails(tmp_path, plan):
    path = tmp_path / "plan.yaml"
    path.write_text(yaml.safe_dump(plan))
    with pytest.raises(SpecError):
        load_plan(TABLE, path)


def test_missing_or_garbled_plan_fails(tmp_path):
    with pytest.raises(SpecError):
        load_plan(TABLE, tmp_path / "absent.yaml")
    (tmp_path / "plan.yaml").write_text("column_slice: [\n")
    with pytest.raises(SpecError):
        load_plan(TABLE, tmp_path / "plan.yaml")


def test_the_second_drc_deck_is_the_kit_files():
    from spec.plan import checks_of
    assert checks_of("sky130A") == ("drc", "drc_klayout", "lvs", "shield", "extraction")
    assert checks_of("ihp-sg13g2") == ("drc", "drc_magic", "lvs", "shield", "extraction")


@pytest.mark.parametrize("second", [None, "", "drc", "drc_klayout ", 3])
def test_a_second_deck_missing_or_garbled_in_the_kit_file_fails(monkeypatch, second):
    import kits.load
    from spec.plan import checks_of
    real = kits.load.load_kit
    def fake(name, path=None):
        kit = real(name, path)
        kit["drc"] = dict(kit["drc"], second_deck=second)
        return kit
    monkeypatch.setattr(kits.load, "load_kit", fake)
    with pytest.raises(SpecError, match="drc.second_deck"):
        checks_of("ihp-sg13g2")


def test_an_unknown_kit_has_no_checks():
    from spec.plan import checks_of
    with pytest.raises(SpecError, match="kit nokit"):
        checks_of("nokit")
