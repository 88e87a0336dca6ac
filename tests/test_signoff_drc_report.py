"""Magic DRC gate, fast part: reading Magic's DRC report, the box count, the verdict and the deck
the kit file names. No tool is started here.

Fixtures (tests/fixtures/signoff_drc, first line says where each came from; it is dropped here):
met1_row_ok / met1_row_cut: Magic reports on the test cells; spacing_cut-pixel: the report on a
copy with the spacing_cut fault, 3 error tiles beside 21 error boxes.
"""
import pytest

from conftest import ROOT
from kits.load import load_kit
from signoff import drc
from signoff.drc import SignoffError, parse_report, verdict

FIX = ROOT / "tests" / "fixtures" / "signoff_drc"
DECK = "drc(full)"


def fixture_text(name):
    """A fixture without its first (provenance) line."""
    return (FIX / name).read_text().split("\n", 1)[1]


CUT_REPORT = fixture_text("met1_row_cut-drc-report.txt")
RULE = "Metal1 spacing < 0.14um (met1.2)"


def report(tmp_path, text, name="r.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def make(tiles, rules=()):
    lines = [drc.BEGIN, "cell c", f"deck {DECK}", f"tiles {tiles}"]
    lines += [f"rule {n} {why}" for why, n in rules]
    return "\n".join(lines + [drc.END]) + "\n"


def test_real_report_reads_tiles_and_boxes(tmp_path):
    path = report(tmp_path, CUT_REPORT)
    assert parse_report(path, "met1_row_cut", DECK) == (2, {RULE: 6})


def test_error_count_is_the_box_count_not_the_tile_count(tmp_path):
    # The planted spacing_cut copy: 3 error tiles, 21 error boxes. errors must say 21.
    path = report(tmp_path, fixture_text("spacing_cut-pixel-drc-report.txt"))
    tiles, rules = parse_report(path, "pixel", DECK)
    ok, errors, summary = verdict(tiles, rules)
    assert (tiles, errors, ok) == (3, 21, False)
    assert "21 error boxes (3 error tiles)" in summary and "diff/tap.15a" in summary


def test_real_clean_report_passes(tmp_path):
    path = report(tmp_path, fixture_text("met1_row_ok-drc-report.txt"))
    tiles, rules = parse_report(path, "met1_row_ok", DECK)
    assert (tiles, rules) == (0, {})
    assert verdict(tiles, rules) == (True, 0, "DRC clean: 0 error boxes (0 error tiles)")


@pytest.mark.parametrize("tiles,rules,ok,errors", [
    (0, [], True, 0),
    (1, [("Metal1 width < 0.14um (met1.1)", 1)], False, 1),
])
def test_zero_boxes_pass_one_box_fails(tmp_path, tiles, rules, ok, errors):
    found = parse_report(report(tmp_path, make(tiles, rules)), "c", DECK)
    assert verdict(*found)[:2] == (ok, errors)


def test_one_rule_failing_among_clean_ones_fails(tmp_path):
    # Magic lists only rules with boxes: one rule with 3 boxes, every other rule clean.
    text = make(1, [(RULE, 3)])
    ok, errors, summary = verdict(*parse_report(report(tmp_path, text), "c", DECK))
    assert not ok and errors == 3 and "met1.2" in summary and "3 error boxes" in summary


def test_boxes_of_several_rules_are_summed(tmp_path):
    text = make(2, [("a (x.1)", 4), ("b (x.2)", 5), ("a (x.1)", 1)])
    tiles, rules = parse_report(report(tmp_path, text), "c", DECK)
    assert rules == {"a (x.1)": 5, "b (x.2)": 5}
    assert verdict(tiles, rules)[1] == 10


def test_summary_lists_the_rule_with_most_boxes_first():
    for rules in ({"a (x.1)": 1, "b (x.2)": 5}, {"b (x.2)": 5, "a (x.1)": 1}):
        summary = verdict(1, rules)[2]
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
    "rule 3",                             # count without its rule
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


@pytest.mark.parametrize("tiles,rules", [(0, [("r (x.1)", 1)]), (2, [])])
def test_tiles_and_boxes_where_one_is_zero_fail(tmp_path, tiles, rules):
    with pytest.raises(SignoffError, match="one is zero and the other is not"):
        parse_report(report(tmp_path, make(tiles, rules)), "c", DECK)


def test_rule_listed_with_no_box_fails(tmp_path):
    with pytest.raises(SignoffError, match="no error box"):
        parse_report(report(tmp_path, make(2, [("r (x.1)", 0)])), "c", DECK)


def test_report_of_another_cell_or_deck_fails(tmp_path):
    path = report(tmp_path, make(0))
    with pytest.raises(SignoffError, match="cell"):
        parse_report(path, "other", DECK)
    with pytest.raises(SignoffError, match="deck"):
        parse_report(path, "c", "drc(fast)")


def test_deck_is_the_kit_files_magic_style():
    assert drc.deck_for(load_kit("sky130A")) == "drc(full)"
    for kit in ({"kit": "nokit"}, {"kit": "nokit", "drc": {"magic": {}}},
                {"kit": "nokit", "drc": {"magic": {"style": " "}}}):
        with pytest.raises(SignoffError, match="no Magic DRC style"):
            drc.deck_for(kit)


def test_unknown_kit_fails_with_exit_2(tmp_path):
    code = drc.main(["nokit", "met1_row_ok", "--layout", str(tmp_path), "--out", str(tmp_path)])
    assert code == 2
    assert '"pass": false' in (tmp_path / "met1_row_ok-drc.json").read_text()


def test_cell_name_that_is_not_an_identifier_fails(tmp_path):
    code = drc.main(["sky130A", "a b", "--layout", str(tmp_path), "--out", str(tmp_path)])
    assert code == 2
