"""KLayout DRC gate, fast part: reading the report database (.lyrdb), the verdict, the kit file's
deck settings, the check that the deck reads every -rd name, and the command. No tool is started.

Fixtures (tests/fixtures/signoff_drc, first line says where each came from; it is dropped here):
met1_row_ok / met1_row_cut -drc_klayout.lyrdb: the kit's deck with feol, beol, offgrid and
floating_met on, 241 categories; the cut cell has one m1.2 item.
"""
import copy
import re

import pytest

from conftest import ROOT
from kits.load import load_kit, pdk_root
from signoff import klayout_drc as kd
from signoff.magic_run import SignoffError

FIX = ROOT / "tests" / "fixtures" / "signoff_drc"
SWITCHES = {"feol": "poly.1a", "beol": "m1.2", "offgrid": "m1_OFFGRID", "floating_met": "m1.x"}
REQUIRED = list(SWITCHES.values())


def fixture_text(name):
    """A fixture without its first (provenance) line."""
    return (FIX / name).read_text().split("\n", 1)[1]


OK = fixture_text("met1_row_ok-drc_klayout.lyrdb")
CUT = fixture_text("met1_row_cut-drc_klayout.lyrdb")


def lyrdb(tmp_path, text, name="r.lyrdb"):
    path = tmp_path / name
    path.write_text(text)
    return path


def item(category, cell="c"):
    return (f"  <item>\n   <tags/>\n   <category>{category}</category>\n   <cell>{cell}</cell>\n"
            "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n"
            "   <values>\n    <value>box: (0,0;1,1)</value>\n   </values>\n  </item>\n")


def make(categories, items=(), cell="c"):
    """A small report database in KLayout's layout, categories flat as the deck writes them."""
    cats = "".join(f"  <category>\n   <name>{c}</name>\n   <description>{c}</description>\n"
                   "   <categories>\n   </categories>\n  </category>\n" for c in categories)
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>{cell}'
            f"</top-cell>\n <categories>\n{cats} </categories>\n <cells>\n  <cell>\n"
            f"   <name>{cell}</name>\n  </cell>\n </cells>\n <items>\n{''.join(items)}"
            " </items>\n</report-database>\n")


def test_real_clean_report_has_every_category_at_zero(tmp_path):
    counts = kd.parse_lyrdb(lyrdb(tmp_path, OK), "met1_row_ok", REQUIRED)
    assert len(counts) == 241 and set(counts.values()) == {0}
    assert kd.verdict(counts) == (True, 0, "KLayout DRC clean: 0 items in 241 rule categories")


def test_real_report_with_one_failing_rule_among_clean_ones_fails(tmp_path):
    # 240 categories clean, m1.2 with one item (a quoted name in the item: 'm1.2').
    counts = kd.parse_lyrdb(lyrdb(tmp_path, CUT), "met1_row_cut", REQUIRED)
    assert {c: n for c, n in counts.items() if n} == {"m1.2": 1}
    ok, errors, summary = kd.verdict(counts)
    assert (ok, errors) == (False, 1) and "m1.2: 1" in summary


@pytest.mark.parametrize("items,ok", [([], True), ([item("'m1.2'")], False)])
def test_zero_items_pass_one_item_fails(tmp_path, items, ok):
    counts = kd.parse_lyrdb(lyrdb(tmp_path, make(["m1.1", "m1.2"], items)), "c")
    assert kd.verdict(counts)[:2] == (ok, len(items))


def test_every_item_counts(tmp_path):
    items = [item("'m1.2'"), item("'m1.2'", cell="sub"), item("poly_OFFGRID")]
    counts = kd.parse_lyrdb(lyrdb(tmp_path, make(["m1.2", "poly_OFFGRID", "x"], items)), "c")
    assert counts == {"m1.2": 2, "poly_OFFGRID": 1, "x": 0}
    assert kd.verdict(counts)[1] == 3


def test_summary_lists_the_rule_with_most_items_first():
    for counts in ({"a": 1, "b": 5, "c": 0}, {"c": 0, "b": 5, "a": 1}):
        summary = kd.verdict(counts)[2]
        assert summary.index("b: 5") < summary.index("a: 1") and "c:" not in summary


def test_missing_report_fails(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        kd.parse_lyrdb(tmp_path / "none.lyrdb", "c")


@pytest.mark.parametrize("cut_at", ["<items>", "</categories>", "<category>"])
def test_cut_report_fails(tmp_path, cut_at):
    text = CUT[:CUT.index(cut_at)]
    with pytest.raises(SignoffError, match="cut"):
        kd.parse_lyrdb(lyrdb(tmp_path, text), "met1_row_cut", REQUIRED)


@pytest.mark.parametrize("garble,why", [
    (lambda t: t.replace("<items>", "<items", 1), "cannot parse"),
    (lambda t: t.replace("<report-database>", "<report>\n<report-database>", 1)
                .replace("</report-database>", "</report-database>\n</report>"), "cut"),
    (lambda t: re.sub(r" <items>.*</items>\n", "", t, flags=re.S), "no <items>"),
    (lambda t: t.replace(" <categories>", " <cats>", 1).replace("</categories>\n <cells>",
                                                                  "</cats>\n <cells>"),
     "no <categories>"),
    (lambda t: t.replace("<name>m1.1</name>", "<name></name>"), "without a name"),
    (lambda t: t.replace("<name>m1.1</name>", "<name>m1.2</name>"), "named twice"),
    (lambda t: t.replace("<category>'m1.2'</category>", "<category>'m9.9'</category>"),
     "unlisted category 'm9.9'"),
    (lambda t: t.replace("<cell>met1_row_cut</cell>\n   <visited>", "<cell></cell>\n   <visited>"),
     "item 1 is garbled"),
])
def test_garbled_report_fails(tmp_path, garble, why):
    text = garble(CUT)
    assert text != CUT
    with pytest.raises(SignoffError, match=why):
        kd.parse_lyrdb(lyrdb(tmp_path, text), "met1_row_cut", REQUIRED)


def test_report_for_another_cell_fails(tmp_path):
    with pytest.raises(SignoffError, match="met1_row_ok"):
        kd.parse_lyrdb(lyrdb(tmp_path, OK), "pixel", REQUIRED)


def test_report_without_categories_fails(tmp_path):
    with pytest.raises(SignoffError, match="no rule category"):
        kd.parse_lyrdb(lyrdb(tmp_path, make([])), "c")


@pytest.mark.parametrize("switch", sorted(SWITCHES))
def test_report_without_a_switched_on_groups_category_fails(tmp_path, switch):
    # The clean report less the category that only this switch's group writes.
    name = SWITCHES[switch]
    text = re.sub(rf"  <category>\n   <name>{re.escape(name)}</name>.*?</category>\n", "", OK,
                  count=1, flags=re.S)
    assert text != OK
    with pytest.raises(SignoffError, match=f"no category {re.escape(name)}.*did not run"):
        kd.parse_lyrdb(lyrdb(tmp_path, text), "met1_row_ok", REQUIRED)


def test_sub_categories_are_refused(tmp_path):
    text = make(["a"]).replace("<categories>\n   </categories>",
                               "<categories><category><name>b</name></category></categories>")
    with pytest.raises(SignoffError, match="sub-categories"):
        kd.parse_lyrdb(lyrdb(tmp_path, text), "c")


@pytest.mark.parametrize("text,name", [("'m1.2'", "m1.2"), ("m1_OFFGRID", "m1_OFFGRID"),
                                       ("'a\\'b'", "a'b"), (" 'x.1' ", "x.1")])
def test_category_names_are_unquoted(text, name):
    assert kd.category_name(text) == name


def test_deck_settings_come_from_the_kit_file():
    deck, switches, threads = kd.deck_settings(load_kit("sky130A"))
    assert deck.name == "sky130A_mr.drc" and deck.is_file()
    assert switches == SWITCHES and threads == 1


def test_missing_deck_file_fails():
    kit = copy.deepcopy(load_kit("sky130A"))
    kit["drc"]["klayout"]["deck"] = "libs.tech/klayout/drc/no_such_deck.drc"
    with pytest.raises(SignoffError, match="deck not found.*no_such_deck.drc"):
        kd.deck_settings(kit)


@pytest.mark.parametrize("change", [
    lambda k: k.pop("drc"),
    lambda k: k["drc"].pop("klayout"),
    lambda k: k["drc"]["klayout"].pop("deck"),
    lambda k: k["drc"]["klayout"].update(switches={}),
    lambda k: k["drc"]["klayout"].update(switches={"feol": ""}),
    lambda k: k["drc"]["klayout"].update(threads=0),
    lambda k: k["drc"]["klayout"].update(threads="1"),
])
def test_bad_kit_file_entry_fails(change):
    kit = copy.deepcopy(load_kit("sky130A"))
    change(kit)
    with pytest.raises(SignoffError, match="kit file"):
        kd.deck_settings(kit)


def test_the_kits_deck_reads_every_name_passed():
    deck, switches, threads = kd.deck_settings(load_kit("sky130A"))
    cmd, names = kd.klayout_command(deck, "x.gds", "x", "x.lyrdb", switches, threads)
    assert set(names) == {"input", "top_cell", "report", "thr", *SWITCHES}
    kd.check_deck_reads(deck.read_text(), names)


@pytest.mark.parametrize("wrong", ["floating_metal", "FEOL", "feol_x"])
def test_a_switch_the_deck_does_not_read_fails(wrong):
    # KLayout would drop it without a word (the default keeps the group off).
    text = (kd.deck_settings(load_kit("sky130A"))[0]).read_text()
    with pytest.raises(SignoffError, match=f"does not read -rd {wrong}"):
        kd.check_deck_reads(text, ["feol", wrong])


def test_command_passes_absolute_paths_and_each_switch(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cmd, names = kd.klayout_command("/d/deck.drc", "run/x.gds", "x", "run/x.lyrdb",
                                    {"feol": "poly.1a", "beol": "m1.2"}, 1)
    assert cmd[:4] == ["klayout", "-b", "-r", "/d/deck.drc"]
    defines = dict(cmd[i + 1].split("=", 1) for i in range(4, len(cmd), 2))
    assert all(cmd[i] == "-rd" for i in range(4, len(cmd), 2))
    assert defines == {"input": str(tmp_path / "run/x.gds"), "top_cell": "x",
                       "report": str(tmp_path / "run/x.lyrdb"), "thr": "1", "feol": "1",
                       "beol": "1"}


def test_error_line_in_the_log_fails():
    kd.check_log("warning: already initialized constant\nrelease 2024.2.11_01.09\n", "l")
    with pytest.raises(SignoffError, match="ERROR: In deck"):
        kd.check_log("ERROR: In deck: 'source': Cell name x not found\n", "l")


def test_pdk_root_is_where_the_deck_is_looked_for():
    assert str(kd.deck_settings(load_kit("sky130A"))[0]).startswith(pdk_root())


def test_unknown_kit_fails_with_exit_2(tmp_path):
    code = kd.main(["nokit", "pixel", "--layout", str(tmp_path), "--out", str(tmp_path)])
    assert code == 2
    assert '"pass": false' in (tmp_path / "pixel-drc_klayout.json").read_text()
