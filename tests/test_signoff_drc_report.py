"""DRC gate, fast part: reading the Magic DRC report, the verdict, the deck choice and the
checks on the layout files made before Magic runs. No tool is started here."""
import pytest

from conftest import CASES, ROOT
from signoff import drc
from signoff.drc import SignoffError, parse_report, verdict
from signoff.magic_run import hierarchy

FIX = ROOT / "tests" / "fixtures" / "signoff_drc"
CASE = CASES / "signoff_drc"
CUT_REPORT = (FIX / "met1_row_cut-drc-report.txt").read_text()   # real Magic 8.3.629 report
DECK = "drc(full)"


def report(tmp_path, text, name="r.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def make(tiles, rules=()):
    lines = [drc.BEGIN, "cell c", f"deck {DECK}", f"tiles {tiles}"]
    lines += [f"rule {n} {why}" for why, n in rules]
    return "\n".join(lines + [drc.END]) + "\n"


def test_real_report_reads_tiles_and_rules(tmp_path):
    path = report(tmp_path, CUT_REPORT)
    assert parse_report(path, "met1_row_cut", DECK) == (2, {"Metal1 spacing < 0.14um (met1.2)": 2})


def test_real_clean_report_passes():
    tiles, rules = parse_report(FIX / "met1_row_ok-drc-report.txt", "met1_row_ok", DECK)
    assert (tiles, rules) == (0, {})
    assert verdict(tiles, rules)[0] is True


@pytest.mark.parametrize("tiles,rules,ok", [
    (0, [], True),
    (1, [("Metal1 width < 0.14um (met1.1)", 1)], False),
])
def test_zero_tiles_pass_one_tile_fails(tmp_path, tiles, rules, ok):
    found = parse_report(report(tmp_path, make(tiles, rules)), "c", DECK)
    assert found[0] == tiles
    assert verdict(*found)[0] is ok


def test_one_rule_failing_among_clean_ones_fails(tmp_path):
    # Several rules listed, only one with boxes: the verdict is on tiles, so it fails.
    text = make(3, [("Metal1 spacing < 0.14um (met1.2)", 3)])
    tiles, rules = parse_report(report(tmp_path, text), "c", DECK)
    ok, summary = verdict(tiles, rules)
    assert not ok and "met1.2" in summary and "3 error tiles" in summary


def test_summary_lists_the_rule_with_most_boxes_first():
    for rules in ({"a (x.1)": 1, "b (x.2)": 5}, {"b (x.2)": 5, "a (x.1)": 1}):
        summary = verdict(6, rules)[1]
        assert summary.index("b (x.2)") < summary.index("a (x.1)")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        parse_report(tmp_path / "none.txt", "c", DECK)


def test_report_without_end_marker_fails(tmp_path):
    text = CUT_REPORT.replace(drc.END + "\n", "")
    with pytest.raises(SignoffError, match="cut"):
        parse_report(report(tmp_path, text), "met1_row_cut", DECK)


def test_report_cut_inside_rules_fails(tmp_path):
    text = CUT_REPORT.split("rule ")[0]
    with pytest.raises(SignoffError, match="cut"):
        parse_report(report(tmp_path, text), "met1_row_cut", DECK)


def test_empty_report_fails(tmp_path):
    with pytest.raises(SignoffError):
        parse_report(report(tmp_path, ""), "c", DECK)


@pytest.mark.parametrize("bad", [
    "Total DRC errors found: 0",          # Magic's own count line is never read
    "rule two Metal1 spacing",            # count not a number
    "tiles -1",
    "tiles 2 3",
    "something else",
])
def test_garbled_line_fails(tmp_path, bad):
    text = make(0).replace(drc.END, bad + "\n" + drc.END)
    with pytest.raises(SignoffError, match="cannot parse"):
        parse_report(report(tmp_path, text), "c", DECK)


def test_missing_tiles_line_fails(tmp_path):
    text = make(0).replace("tiles 0\n", "")
    with pytest.raises(SignoffError, match="tiles"):
        parse_report(report(tmp_path, text), "c", DECK)


def test_second_tiles_line_fails(tmp_path):
    text = make(0).replace("tiles 0\n", "tiles 0\ntiles 0\n")
    with pytest.raises(SignoffError, match="second"):
        parse_report(report(tmp_path, text), "c", DECK)


@pytest.mark.parametrize("tiles,rules", [(0, [("r (x.1)", 1)]), (2, []), (2, [("r (x.1)", 0)])])
def test_tiles_and_rule_boxes_that_disagree_fail(tmp_path, tiles, rules):
    with pytest.raises(SignoffError, match="inconsistent"):
        parse_report(report(tmp_path, make(tiles, rules)), "c", DECK)


def test_report_of_another_cell_or_deck_fails(tmp_path):
    path = report(tmp_path, make(0))
    with pytest.raises(SignoffError, match="cell"):
        parse_report(path, "other", DECK)
    with pytest.raises(SignoffError, match="deck"):
        parse_report(path, "c", "drc(fast)")


def test_deck_is_chosen_per_kit():
    assert drc.deck_for("sky130A") == {"tool": "magic", "style": "drc(full)"}
    with pytest.raises(SignoffError, match="nokit"):
        drc.deck_for("nokit")


def test_unknown_kit_fails_with_exit_2(tmp_path):
    code = drc.main(["nokit", "met1_row_ok", "--layout", str(CASE), "--out", str(tmp_path)])
    assert code == 2
    assert '"pass": false' in (tmp_path / "met1_row_ok-drc.json").read_text()


@pytest.mark.parametrize("cell,why", [
    ("missing_child", "no_such_cell"),
    ("wrong_tech", "tech"),
    ("cut_file", "cut"),
    ("empty", "no drawn geometry"),
    ("not_there", "not found"),
])
def test_layout_files_checked_before_magic(cell, why):
    with pytest.raises(SignoffError, match=why):
        hierarchy(CASE, cell, "sky130A")


def test_hierarchy_lists_parent_and_child_once():
    names = sorted(p.name for p in hierarchy(CASE, "rows_ok", "sky130A"))
    assert names == ["met1_row_ok.mag", "rows_ok.mag"]


def test_cell_name_that_is_not_an_identifier_fails(tmp_path):
    code = drc.main(["sky130A", "a b", "--layout", str(CASE), "--out", str(tmp_path)])
    assert code == 2
