"""spec/table.yaml holds every key and value of the shared specification, nothing more, nothing less."""
import copy
import math
from pathlib import Path

import pytest
import yaml

from spec import table as T
from spec.verdict import TERM


def _limits(node, where=()):
    """Paths of every numeric limit: min, max and <q>_min/_max[_unit] keys, at any depth."""
    out = []
    if isinstance(node, dict):
        for key, value in node.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool) and \
                    (key in ("min", "max") or TERM.match(str(key))):
                out.append(where + (key,))
            else:
                out += _limits(value, where + (key,))
    return out


def _get(d, path):
    for key in path[:-1]:
        d = d[key]
    return d


TABLE = T.load_table()
LIMITS = _limits(TABLE)


def test_table_agrees_with_shared_specification():
    # No skip: a missing shared file raises here and the test fails.
    shared = T.load_shared()
    assert T.compare(T.load_table(), shared) == []
    T.checked_table()


def test_every_binding_limit_is_found():
    names = {p[1:] for p in LIMITS}
    for row in ("chain_gain", "cds_swing", "settling", "temporal_noise", "offset_sigma",
                "bias_current"):
        assert any(p[:2] == ("rows", row) for p in names), row
    assert ("rows", "cds_swing", "linearity_max_pct") in names
    assert ("signoff", "ci_minutes_max") in names
    assert ("conditions", "temperature_c", "min") in names


@pytest.mark.parametrize("path", LIMITS, ids=lambda p: ".".join(map(str, p)))
def test_an_eased_limit_is_caught(path):
    eased = copy.deepcopy(TABLE)
    node, key = _get(eased, path), path[-1]
    lower = key == "min" or "_min" in str(key)
    node[key] = node[key] - 0.001 * abs(node[key] or 1) if lower else node[key] * 1.001 + 0.001
    diffs = T.compare(eased, T.load_shared())
    assert len(diffs) == 1 and diffs[0].startswith(".".join(map(str, path)))


def test_an_eased_limit_in_a_file_fails_the_check(tmp_path):
    text = T.TABLE.read_text()
    assert text.count("    min: 0.7\n") == 1
    eased = tmp_path / "table.yaml"
    eased.write_text(text.replace("    min: 0.7\n", "    min: 0.69\n"))
    with pytest.raises(T.SpecError, match="chain_gain.min"):
        T.checked_table(eased)


@pytest.mark.parametrize("change, expect", [
    (lambda t: t["column_slice"]["rows"]["settling"].pop("max"), "settling.max: missing"),
    (lambda t: t["line_memory"]["rows"].pop("liberty_per_corner"), "liberty_per_corner: missing"),
    (lambda t: t["column_slice"]["faults"].pop("spacing_cut"), "spacing_cut: missing"),
    (lambda t: t["column_slice"]["rows"]["bias_current"].update(typ=3e-6), "bias_current.typ: added"),
    (lambda t: t["column_slice"]["faults"].update(extra_fault={"check": "lvs"}), "extra_fault: added"),
    (lambda t: t.update(third_block={}), "third_block: added block"),
    (lambda t: t["column_slice"]["views"].pop(), "views: 3 items"),
    (lambda t: t["column_slice"]["views"].reverse(), "views.[0]"),
    (lambda t: t["column_slice"]["kits"]["sky130A"].update(nmos="sky130_fd_pr__nfet_01v8"), "nmos"),
    (lambda t: t["column_slice"]["conditions"]["array"].update(rows=256.0), "array.rows"),
    (lambda t: t["column_slice"]["rows"]["chain_gain"].update(min=float("nan")), "chain_gain.min"),
    (lambda t: t["column_slice"]["rows"]["chain_gain"].update(min="0.7"), "chain_gain.min"),
    (lambda t: t["column_slice"]["rows"]["chain_gain"].update(unit="V"), "chain_gain.unit"),
    (lambda t: t["line_memory"].update(word_bits=12), "word_bits"),
    (lambda t: t["column_slice"]["signoff"].update(ci_minutes_max=90), "ci_minutes_max"),
    (lambda t: t["column_slice"]["faults"]["device_w_or_l_just_past_tolerance"].pop("alone"), "alone"),
])
def test_a_changed_missing_or_added_key_is_caught(change, expect):
    changed = copy.deepcopy(TABLE)
    change(changed)
    diffs = T.compare(changed, T.load_shared())
    assert diffs and any(expect in d for d in diffs), diffs


def test_missing_shared_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("RASTEL_SHARED", str(tmp_path))
    with pytest.raises(T.SpecError, match="missing file"):
        T.load_shared()
    with pytest.raises(T.SpecError):
        T.checked_table()
    # One of the two files missing also fails.
    (tmp_path / "specification").mkdir()
    (tmp_path / "specification" / "column-slice.yaml").write_text(
        (T.ROOT.parent / "shared" / "specification" / "column-slice.yaml").read_text())
    with pytest.raises(T.SpecError, match="line-memory.yaml"):
        T.checked_table()


def test_rastel_shared_overrides_and_its_changes_are_caught(tmp_path, monkeypatch):
    src = T.shared_dir()
    (tmp_path / "specification").mkdir()
    for name in T.BLOCKS.values():
        (tmp_path / "specification" / name).write_text((src / name).read_text())
    monkeypatch.setenv("RASTEL_SHARED", str(tmp_path))
    assert T.shared_dir() == tmp_path / "specification"
    T.checked_table()
    path = tmp_path / "specification" / "column-slice.yaml"
    path.write_text(path.read_text().replace("max: 5.0e-6", "max: 4.0e-6"))
    with pytest.raises(T.SpecError, match="bias_current.max"):
        T.checked_table()


def test_default_shared_dir_is_beside_the_repo(monkeypatch):
    monkeypatch.delenv("RASTEL_SHARED", raising=False)
    assert T.shared_dir() == Path(T.ROOT).parent / "shared" / "specification"


@pytest.mark.parametrize("text", ["a: 1\na: 2\n", "rows: [1, 2\n", "- 1\n- 2\n", ""])
def test_garbled_or_duplicate_yaml_raises(tmp_path, text):
    path = tmp_path / "t.yaml"
    path.write_text(text)
    with pytest.raises(T.SpecError):
        T.load_yaml(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.yaml"
    path.write_text("column_slice: {}\n")
    with pytest.raises(T.SpecError):
        T.checked_table(path)
    with pytest.raises(T.SpecError):
        T.checked_table(tmp_path / "absent.yaml")


def test_cli_exit_codes(tmp_path):
    assert T.main([str(T.TABLE)]) == 0
    eased = tmp_path / "table.yaml"
    eased.write_text(T.TABLE.read_text().replace("max: 5.0e-6", "max: 5.5e-6"))
    assert T.main([str(eased)]) == 1


def test_the_yaml_floats_are_floats():
    # PyYAML reads '1e-6' (no dot) as a string; every limit here must be a number.
    for path in LIMITS:
        value = _get(TABLE, path)[path[-1]]
        assert isinstance(value, (int, float)) and math.isfinite(value), path
    assert yaml.safe_load("x: 5.0e-6")["x"] == 5.0e-6
