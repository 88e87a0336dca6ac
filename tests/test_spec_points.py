"""The point set a run judges: kits.load bench_points, and spec.unmet's check that every binding
row's result holds exactly those points (`make` all 15, `make test` the CI points)."""
import pytest
import yaml

from kits.load import KITS_DIR, KitError, bench_points, load_kit
from spec import unmet

KIT = load_kit("sky130A")
CI = [("tt", 27), ("ss", 85), ("ff", -20)]


def test_bench_points_ci_and_all():
    assert [(p["corner"], p["temp_c"]) for p in bench_points(KIT, "ci")] == CI
    every = [(p["corner"], p["temp_c"]) for p in bench_points(KIT, "all")]
    assert len(every) == len(set(every)) == 15
    assert set(CI) <= set(every)
    assert {c for c, _ in every} == {"tt", "ss", "ff", "sf", "fs"}
    assert {t for _, t in every} == {-20, 27, 85}
    with pytest.raises(KitError, match="unknown point set"):
        bench_points(KIT, "most")


@pytest.mark.parametrize("points, match", [
    (None, "all_points needs"),
    ({"corners": [], "temps_c": [27]}, "all_points needs"),
    ({"corners": ["tt", "nokit"], "temps_c": [27]}, "not one of models.corners"),
    ({"corners": ["tt"], "temps_c": [27, "hot"]}, "not a number"),
])
def test_a_garbled_all_points_entry_fails(tmp_path, points, match):
    raw = yaml.safe_load((KITS_DIR / "sky130A.yaml").read_text())
    if points is None:
        del raw["all_points"]
    else:
        raw["all_points"] = points
    path = tmp_path / "sky130A.yaml"
    path.write_text(yaml.safe_dump(raw))
    with pytest.raises(KitError, match=match):
        load_kit("sky130A", path)


def result(points):
    return {"kit": "sky130A", "row": "chain_gain", "stage": "schematic",
            "points": [{"corner": c, "temp_c": t} for c, t in points]}


def judged(points, which="ci"):
    rep = unmet.Report()
    unmet.check_points(rep, result(points), which)
    return rep


def test_exactly_the_set_passes_in_any_order():
    assert not judged(CI).errors
    assert not judged(list(reversed(CI))).errors
    every = [(p["corner"], p["temp_c"]) for p in bench_points(KIT, "all")]
    assert not judged(every, "all").errors


@pytest.mark.parametrize("points", [
    CI[:2],                          # one point missing
    CI + [("tt", -20)],              # one point more
    CI[:2] + [("ff", 27)],           # one point at another temperature
    CI[:2] + [("sf", -20)],          # one point at another corner
    CI + [CI[0]],                    # one point twice
])
def test_a_result_at_other_points_fails(points):
    rep = judged(points)
    assert len(rep.errors) == 1 and "the point set 'ci' is" in rep.errors[0]
    assert rep.unmet == ["sky130A chain_gain schematic: not judged at the point set 'ci'"]


def test_ci_results_judged_as_all_fail_and_the_reverse():
    every = [(p["corner"], p["temp_c"]) for p in bench_points(KIT, "all")]
    assert judged(CI, "all").errors
    assert judged(every, "ci").errors


def test_a_kit_without_a_kit_file_fails():
    rep = unmet.Report()
    unmet.check_points(rep, dict(result(CI), kit="nokit"), "ci")
    assert len(rep.errors) == 1 and "nokit" in rep.errors[0]
