"""spec.unmet: a planned budget (the noise budget) is printed beside the rows, and a budget that
is missing, garbled, over its limit or with a check that disagrees fails the verdict."""
import copy

import pytest
import yaml

from benches import noise_budget
from spec import unmet
from spec.plan import load_plan
from spec.table import checked_table
from tests.test_spec_unmet import ALL_PLAN, write_tree

TABLE = checked_table()


@pytest.fixture
def tree(tmp_path):
    """The all-built tree, with a plan that adds the noise budget on sky130A."""
    raw = yaml.safe_load(ALL_PLAN.read_text())
    kits = raw["column_slice"]["kits"]
    kits["sky130A"] = copy.deepcopy(kits["sky130A"])      # the case file shares it by an anchor
    kits["sky130A"]["budgets"] = {"noise_budget": ["schematic", "extracted"]}
    plan_path = tmp_path / "plan.yaml"
    plan_path.write_text(yaml.safe_dump(raw))
    build = tmp_path / "build"
    write_tree(build, plan_path)
    return build, load_plan(TABLE, plan_path)


def judge(build, plan):
    met = []
    return unmet.judge(build, TABLE, plan, met, require_faults=False)


def test_a_budget_within_its_limit_is_printed_and_passes(tree, monkeypatch):
    build, plan = tree
    seen = []

    def summary(b, kit, stages):
        seen.append((kit, stages))
        return [f"noise budget {kit}: 494 uV"], True

    monkeypatch.setattr(noise_budget, "summary_lines", summary)
    rep = judge(build, plan)
    assert seen == [("sky130A", ("schematic", "extracted"))]
    assert rep.budgets == ["noise budget sky130A: 494 uV"]
    assert not [e for e in rep.errors if "noise_budget" in e]
    assert "BUDGETS" in unmet.render(rep, False)


def test_a_budget_over_its_limit_or_disagreeing_fails(tree, monkeypatch):
    build, plan = tree
    monkeypatch.setattr(noise_budget, "summary_lines", lambda b, k, s: (["over"], False))
    rep = judge(build, plan)
    assert "sky130A noise_budget: over its limit, or a check disagrees (printed above)" \
        in rep.errors
    assert "sky130A noise_budget: over its limit, or a check disagrees" in rep.unmet


def test_a_missing_or_garbled_budget_fails(tree):
    build, plan = tree            # the tree holds no budget result: the real reader raises
    rep = judge(build, plan)
    errors = [e for e in rep.errors if e.startswith("sky130A noise_budget: ")]
    assert len(errors) == 1 and "unreadable" in errors[0]
    assert any(u.startswith("sky130A noise_budget: can't be read") for u in rep.unmet)


def test_a_plan_naming_an_unknown_budget_is_an_error(tmp_path):
    raw = yaml.safe_load(ALL_PLAN.read_text())
    raw["column_slice"]["kits"]["sky130A"]["budgets"] = {"nokit_budget": ["schematic"]}
    path = tmp_path / "plan.yaml"
    path.write_text(yaml.safe_dump(raw))
    with pytest.raises(unmet.SpecError, match="not a budget"):
        load_plan(TABLE, path)
