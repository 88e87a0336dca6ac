"""The settling bench run by ngspice at tt 27 C on the reduced line (the rendered pixel, three
runs of about 10 s each, two at a time): the result, its checks and the printed line; and the
same bench with the two SN levels swapped, so that the first row change moves the column up:
it must fail."""
import json

import pytest

from benches import settling as se
from kits.load import load_kit
from spec.plan import row_index
from spec.table import load_table
from spec.unmet import read_result
from test_benches_settling import _line_gds

TT = [{"corner": "tt", "temp_c": 27}]


@pytest.fixture
def one_point(monkeypatch):
    kit = load_kit("sky130A")
    kit["ci_corners"] = TT
    monkeypatch.setattr(se, "load_kit", lambda name: kit)
    monkeypatch.setenv("RASTEL_JOBS", "2")
    return kit


def test_reduced_line_at_tt_27(tmp_path, one_point, capsys):
    code = se.run_bench("sky130A", "schematic", tmp_path, full_check=False,
                        gds=_line_gds(tmp_path))
    out = capsys.readouterr().out
    assert code == se.EXIT_PASS, out
    path = tmp_path / "sky130A" / "results" / "settling-schematic.json"
    result = json.loads(path.read_text())
    assert result["line"] == "reduced" and result["unit"] == "s"
    assert result["conditions"]["full_line_check"] == "none in this run"
    assert result["conditions"]["solver"] == "klu"
    (point,) = result["points"]
    assert point["line"] == "reduced" and point["run"] == "runs/settling-schematic-reduced-tt-27"
    # The rendered pixel (no junction areas on its devices) loads the line lightly: the hold
    # cap's rising edge, slewed by the buffer's current, is the worst (about 113 ns).
    assert point["worst_edge"] == "rising" and 80e-9 < point["value"] < 160e-9
    assert point["check"]["pass"] and result["check"]["failed"] == []
    assert abs(point["check"]["numerics"]["rel_diff"]) < se.NUMERICS_TOL
    assert "line" not in point["check"]
    assert {v["section"] for v in point["loaded"].values()} == {"tt"}
    assert "settling schematic tt 27 C: reduced line: hold " in out
    table = load_table()
    assert read_result(path, table, row_index(table))["points"][0]["value"] == point["value"]


def test_levels_swapped_so_the_first_edge_rises_fails(tmp_path, one_point, monkeypatch, capsys):
    levels = se.sn_levels
    monkeypatch.setattr(se, "sn_levels", lambda kit, spec: tuple(reversed(levels(kit, spec))))
    code = se.run_bench("sky130A", "schematic", tmp_path, full_check=False,
                        gds=_line_gds(tmp_path))
    err = capsys.readouterr().err
    assert code == se.EXIT_DISAGREED
    result = json.loads((tmp_path / "sky130A" / "results" / "settling-schematic.json").read_text())
    (point,) = result["points"]
    assert not point["check"]["edge_order"]["pass"] and not result["check"]["pass"]
    assert "edge_order: hold rising then falling" in err
