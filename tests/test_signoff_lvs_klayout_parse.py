"""LVS gate with the kit's KLayout deck (ihp-sg13g2), fast part: the kit file's lvs section and
the deck files it names, the reference writer, the verdict line, the report database, the port
labels and taps read from a GDS, the port order and the verdict. No deck run here.

Fixtures (tests/fixtures/signoff_lvs_ihp, real run_lvs.py outputs, each with a first line
saying where it came from; the test drops it): the layout tests/cases/signoff_lvs_ihp/lvscell.py
(variant named) against lvscell.spice: match, w1005 (XN2 w=1.005u: one grid step), short (a and
b joined), labels_swapped (the labels of a and b exchanged); the verdict lines of the match and
w1005 runs (layout log and console summary, trimmed).
"""
import json

import pytest

from conftest import CASES, ROOT
from cells.render import render_cell
from kits.load import load_kit
from signoff import klayout_lvs as K
from signoff.magic_run import SignoffError

FIX = ROOT / "tests" / "fixtures" / "signoff_lvs_ihp"
CASE = CASES / "signoff_lvs_ihp"
CELL = "lvscell"
KIT = load_kit("ihp-sg13g2")
PORTS = ["vdd", "a", "b", "y", "pd", "ct", "cb", "pg", "pq", "vss"]


def fixture(tmp_path, name):
    """A fixture file without its first line (where it came from), written to tmp_path."""
    first, _, rest = (FIX / name).read_text().partition("\n")
    assert first.startswith("# ihp-sg13g2 run_lvs.py (KLayout 0.30.8) output kept as a test input")
    path = tmp_path / name
    path.write_text(rest)
    return path


def test_fixtures_say_where_they_came_from():
    for path in sorted(FIX.iterdir()):
        first = path.read_text().splitlines()[0]
        assert "output kept as a test input, 2026-12-17" in first, path.name


# --- the kit file's lvs section and the deck's files -------------------------------------------

def test_deck_settings_read_from_the_kit_and_its_deck():
    deck = K.deck_settings(KIT)
    assert deck["script"].name == "run_lvs.py" and deck["script"].is_file()
    letters = deck["prefix_map"]
    assert {m: letters[m] for m in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "dantenna",
                                    "ptap1", "ntap1")} == {
        "sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "cap_cmim": "C", "dantenna": "D",
        "ptap1": "R", "ntap1": "R"}
    layers = deck["label_layers"]
    assert {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)} <= set(layers)
    assert (63, 0) not in layers and (40, 25) not in layers     # read, but joined to no conductor
    assert deck["grid_um"] == 0.005
    assert deck["port_property"] == 1
    assert deck["taps"] == {"ptap1": "vss", "ntap1": "vdd"}


@pytest.mark.parametrize("change,why", [
    ({"lvs": None}, "no KLayout LVS entry"),
    ({"lvs": {"tool": "netgen"}}, "no KLayout LVS entry"),
    ({"script": "libs.tech/klayout/tech/lvs/no_run_lvs.py"}, "LVS script not found"),
    ({"port_index_property": "one"}, "GDS attribute number"),
    ({"taps": {"ptap2": {"tie": "vss"}}}, "bad lvs.taps"),
    ({"taps": {"ptap1": {}}}, "bad lvs.taps"),
    ({"grid": {"file": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
               "key": "techParams/nogrid"}}, "no drawing grid"),
])
def test_bad_lvs_section_fails(change, why):
    kit = dict(KIT)
    if "lvs" in change:
        kit["lvs"] = change["lvs"]
    else:
        kit["lvs"] = dict(KIT["lvs"], **change)
    with pytest.raises(SignoffError, match=why):
        K.deck_settings(kit)


def test_missing_key_of_the_lvs_section_fails():
    kit = dict(KIT, lvs={k: v for k, v in KIT["lvs"].items() if k != "taps"})
    with pytest.raises(SignoffError, match="lvs.taps missing"):
        K.deck_settings(kit)


def test_garbled_deck_files_fail(tmp_path):
    empty = tmp_path / "empty.lvs"
    empty.write_text("PREFIX_MAP = {\n}\n")
    with pytest.raises(SignoffError, match="no PREFIX_MAP entries"):
        K.prefix_map(empty)
    defs = tmp_path / "defs.lvs"
    defs.write_text("metal1_text = labels(8, 25)\n")
    conn = tmp_path / "conn.lvs"
    conn.write_text("connect(metal1_con, metal1_text)\nconnect(metal2_con, metal2_text)\n")
    with pytest.raises(SignoffError, match="label layers"):       # metal2_text never defined
        K.label_layers(defs, conn)
    conn.write_text("connect(metal1_con, metal1_text)\n")
    assert K.label_layers(defs, conn) == [(8, 25)]
    tech = tmp_path / "tech.json"
    tech.write_text('{"techParams": {"grid": "fine"}}')
    with pytest.raises(SignoffError, match="no drawing grid"):
        K.grid_um(tech, "techParams/grid")
    tech.write_text('{"techParams": {"grid": 5}}')
    with pytest.raises(SignoffError, match="not plausible"):
        K.grid_um(tech, "techParams/grid")


# --- the reference writer ----------------------------------------------------------------------

LETTERS = K.deck_settings(KIT)["prefix_map"]
TIES = {"ptap1": "vss", "ntap1": "vdd"}
PTAP = {"model": "ptap1", "a_um2": 0.6084, "p_um": 3.12}
NTAP = {"model": "ntap1", "a_um2": 0.6084, "p_um": 3.12}


def body(text):
    return [l for l in text.splitlines() if l and not l.startswith(("*", ".SUBCKT", ".ENDS"))]


def test_rendered_pixel_gets_the_decks_element_letters():
    rendered = render_cell(KIT, "pixel")
    text, written = K.write_reference(rendered, "pixel", LETTERS, KIT["devices"], [], TIES)
    assert ".SUBCKT pixel vdd vrst rst sh row col pd vss" in text
    assert body(text) == [
        "MRST pd rst vrst vdd sg13_hv_pmos w=1u l=0.4u ng=1",
        "MSH sn sh pd vdd sg13_hv_pmos w=1u l=0.4u ng=1",
        "MSF vdd sn sfo vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "MSEL sfo row col vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "CCSN vss sn cap_cmim w=7u l=7u",
        "DPD vss pd dantenna w=5u l=5u"]
    assert written == {"renamed": ["XRST -> MRST", "XSH -> MSH", "XSF -> MSF", "XSEL -> MSEL",
                                   "XCSN -> CCSN", "XPD -> DPD"], "taps": [], "moved": []}


def test_taps_found_in_the_layout_are_added_and_bodies_moved():
    rendered = render_cell(KIT, "pixel")
    text, written = K.write_reference(rendered, "pixel", LETTERS, KIT["devices"], [PTAP, NTAP],
                                      TIES)
    assert body(text) == [
        "MRST pd rst vrst tap_nwell sg13_hv_pmos w=1u l=0.4u ng=1",
        "MSH sn sh pd tap_nwell sg13_hv_pmos w=1u l=0.4u ng=1",
        "MSF vdd sn sfo tap_substrate sg13_hv_nmos w=1u l=0.45u ng=1",
        "MSEL sfo row col tap_substrate sg13_hv_nmos w=1u l=0.45u ng=1",
        "CCSN vss sn cap_cmim w=7u l=7u",                 # the MIM's top plate is metal: stays
        "DPD tap_substrate pd dantenna w=5u l=5u",
        "Rptap1_1 vss tap_substrate ptap1 A=0.6084p P=3.12u",
        "Rntap1_2 vdd tap_nwell ntap1 A=0.6084p P=3.12u"]
    assert "* Added: the tap devices" in text
    assert written["moved"] == ["MRST node 4: vdd -> tap_nwell", "MSH node 4: vdd -> tap_nwell",
                                "MSF node 4: vss -> tap_substrate",
                                "MSEL node 4: vss -> tap_substrate",
                                "DPD node 1: vss -> tap_substrate"]


def test_a_body_off_the_tie_net_stays():
    # the buffer's PMOS follower has its well on its source, not on vdd
    rendered = render_cell(KIT, "buffer")
    text, written = K.write_reference(rendered, "buffer", LETTERS, KIT["devices"], [NTAP], TIES)
    sf = [l for l in body(text) if l.startswith("MSF ")]
    assert sf and "tap_nwell" not in sf[0]
    assert all("MSF" not in m for m in written["moved"])


PIX = render_cell(KIT, "pixel")


@pytest.mark.parametrize("text,why", [
    (PIX.replace("sg13_hv_nmos w=1u l=0.45u ng=1\nXSEL", "nokit_nmos w=1u l=0.45u ng=1\nXSEL"),
     "model 'nokit_nmos' is not in the deck's PREFIX_MAP"),
    (PIX.replace("XPD vss pd dantenna", "RPD vss pd 1k"), "'RPD' is not a kit device call"),
    (PIX.replace(".subckt pixel", ".subckt other").replace(".ends pixel", ".ends other"),
     "no .subckt pixel"),
    (PIX + ".subckt extra a\nXM1 a a a a sg13_hv_nmos w=1u l=0.45u\n.ends extra\n",
     "2 .subckt blocks"),
    (PIX.replace(".ends pixel\n", ""), "cut"),
    (PIX.replace("XSF", "%SF"), "cannot parse"),
    (PIX.replace("XSF vdd sn sfo vss sg13_hv_nmos w=1u l=0.45u ng=1", "XSF sg13_hv_nmos"),
     "cannot read"),
])
def test_reference_writer_refuses_what_it_cannot_write(text, why):
    with pytest.raises(SignoffError, match=why):
        K.write_reference(text, "pixel", LETTERS, KIT["devices"], [], TIES)


def test_tap_without_a_tie_net_in_the_kit_file_fails():
    with pytest.raises(SignoffError, match="names no tie net for ntap1"):
        K.write_reference(PIX, "pixel", LETTERS, KIT["devices"], [NTAP], {"ptap1": "vss"})


def test_empty_cell_fails():
    with pytest.raises(SignoffError, match="holds no device"):
        K.write_reference(".subckt pixel a\n.ends pixel\n", "pixel", LETTERS, KIT["devices"],
                          [], TIES)


# --- the verdict line ----------------------------------------------------------------------------

def test_verdict_lines_of_a_match_and_a_mismatch(tmp_path):
    console = fixture(tmp_path, "match-console.txt").read_text()
    assert K.deck_verdict(fixture(tmp_path, "match-layout-log.txt"), console) == \
        (True, K.MATCH_LINE)
    console = fixture(tmp_path, "w1005-console.txt").read_text()
    assert K.deck_verdict(fixture(tmp_path, "w1005-layout-log.txt"), console) == \
        (False, K.MISMATCH_LINE)


def test_log_without_verdict_line_could_not_run(tmp_path):
    log = fixture(tmp_path, "match-layout-log.txt")
    log.write_text("".join(l for l in log.read_text().splitlines(True)
                           if "Netlists" not in l))
    with pytest.raises(SignoffError, match=r"no verdict line .*\(UNKNOWN\)"):
        K.deck_verdict(log, "")


def test_log_of_two_runs_fails(tmp_path):
    # run_lvs.py appends to its log: a reused folder holds an old verdict too
    old = fixture(tmp_path, "match-layout-log.txt").read_text()
    log = fixture(tmp_path, "w1005-layout-log.txt")
    log.write_text(old + log.read_text())
    with pytest.raises(SignoffError, match="2 verdict lines"):
        K.deck_verdict(log, "")


def test_summary_status_must_agree_with_the_log(tmp_path):
    console = fixture(tmp_path, "w1005-console.txt").read_text()
    with pytest.raises(SignoffError, match="Status FAIL"):
        K.deck_verdict(fixture(tmp_path, "match-layout-log.txt"), console)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SignoffError, match="wrote no log"):
        K.deck_verdict(tmp_path / "lvscell.log", "")


# --- the report database ---------------------------------------------------------------------

INDEXED = {"ports": PORTS, "names": [], "problems": []}


def lvsdb(tmp_path, name, ports=INDEXED):
    return K.read_lvsdb(fixture(tmp_path, f"{name}.lvsdb"), CELL, ports)


def by_reference(found):
    return {d["reference"]["instance"]: d for d in found["devices"] if d["reference"]}


def test_matching_database_has_no_error_and_lists_each_devices_sizes(tmp_path):
    found = lvsdb(tmp_path, "match")
    assert {k: found[k] for k in ("net_errors", "device_errors", "property_errors",
                                  "pin_errors")} == {
        "net_errors": [], "device_errors": [], "property_errors": [], "pin_errors": []}
    assert found["circuit_status"] == "match"
    devices = by_reference(found)
    assert set(devices) == {"N1", "N2", "P1", "PD", "C1"}
    assert devices["N2"]["layout"]["values"] == {"w": 1.0, "l": 0.45, "rfmode": 0.0}
    assert devices["N2"]["reference"]["values"] == {"w": 1.0, "l": 0.45, "rfmode": 0.0}
    assert devices["P1"]["layout"]["values"]["l"] == 0.4
    assert devices["C1"]["layout"]["values"] == {"w": 2.0, "l": 2.0, "a": 4.0, "p": 8.0, "m": 1.0}
    assert devices["PD"]["layout"]["values"] == {"a": 1.0, "p": 4.0, "m": 1.0}
    assert all(d["status"] == "match" for d in found["devices"])


def test_one_grid_step_on_one_device_is_its_property_error(tmp_path):
    found = lvsdb(tmp_path, "w1005")
    [err] = found["property_errors"]
    assert err["device"] == "N2" and err["properties"] == ["w"]
    assert err["layout"]["values"]["w"] == 1.0 and err["reference"]["values"]["w"] == 1.005
    assert err["paired_by"] == "terminal nets"          # the deck left both alone
    assert found["device_errors"] == []                 # the other four devices matched
    assert sum(d["status"] == "match" for d in found["devices"]) == 4
    # N2's nets are left unpaired by the deck: named on both sides
    assert {"layout": ["b"], "reference": ["B"], "status": "unpaired, same name on both sides"} \
        in found["net_errors"]
    assert found["pin_errors"] == []


def test_short_names_both_nets(tmp_path):
    found = lvsdb(tmp_path, "short")
    assert {"layout": ["a", "b"], "reference": ["A"], "status": "mismatch"} in found["net_errors"]
    assert {"cell": CELL, "layout": "a,b", "reference": "A", "why": "pin names differ"} in \
        found["pin_errors"]
    assert {"cell": CELL, "layout": "(no pin)", "reference": "B", "why": "unpaired pin"} in \
        found["pin_errors"]


def test_swapped_labels_are_pin_errors(tmp_path):
    found = lvsdb(tmp_path, "labels_swapped")
    assert found["circuit_status"] == "match"          # the deck's compare pairs them by net
    assert sorted((e["layout"], e["reference"], e["why"]) for e in found["pin_errors"]) == [
        ("a", "B", "pin names differ"), ("b", "A", "pin names differ")]
    assert [m["text"] for m in found["messages"]] == ["Port mismatch 'a' vs. 'B'",
                                                      "Port mismatch 'b' vs. 'A'"]


def test_cut_database_fails(tmp_path):
    path = fixture(tmp_path, "match.lvsdb")
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(SignoffError, match="cut or garbled"):
        K.read_lvsdb(path, CELL, INDEXED)


def test_other_file_or_no_file_fails(tmp_path):
    other = tmp_path / "x.lvsdb"
    other.write_text("#%l2n-klayout\n")
    with pytest.raises(SignoffError, match="not a KLayout LVS database"):
        K.read_lvsdb(other, CELL, INDEXED)
    with pytest.raises(SignoffError, match="wrote no report database"):
        K.read_lvsdb(tmp_path / "none.lvsdb", CELL, INDEXED)


def test_database_of_another_cell_fails(tmp_path):
    with pytest.raises(SignoffError, match="0 comparisons of cell 'pixel'"):
        K.read_lvsdb(fixture(tmp_path, "match.lvsdb"), "pixel", INDEXED)


# --- port labels and taps read from a GDS (drawn here with klayout.db) ------------------------

def gds(tmp_path, labels, taps=(), name="t.gds"):
    """A cell lvscell with one Metal1 box per label and its text on 8/25 (props: {1: index})."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    for i, (text, props, layer) in enumerate(labels):
        top.shapes(ly.layer(8, 0)).insert(db.DBox(i * 2, 0, i * 2 + 1, 1))
        shape = top.shapes(ly.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(
            i * 2 + 0.5, 0.5))))
        for key, value in props.items():
            shape.set_property(key, value)
    for kind, x, text in taps:
        box = db.DBox(x, 0, x + 0.78, 0.78)
        top.shapes(ly.layer(1, 0)).insert(box)
        if kind == "p":
            top.shapes(ly.layer(14, 0)).insert(box.enlarged(0.03, 0.03))
            top.shapes(ly.layer(40, 0)).insert(box)
        else:
            top.shapes(ly.layer(31, 0)).insert(box.enlarged(0.24, 0.24))
        if text:
            top.shapes(ly.layer(63, 0)).insert(db.DText(text, db.DTrans(db.DVector(x + 0.39,
                                                                                     0.01))))
    path = tmp_path / name
    ly.write(str(path))
    return path


M1T = (8, 25)
LAYERS = [(8, 25), (67, 25)]


def ports_of(tmp_path, labels):
    return K.layout_ports(gds(tmp_path, labels), CELL, LAYERS, 1)


def test_port_labels_give_the_order_by_their_index(tmp_path):
    got = ports_of(tmp_path, [("B", {1: "2"}, M1T), ("a", {1: "1"}, M1T), ("vss", {1: "3"}, M1T),
                              ("sn", {}, M1T), ("a", {1: "1"}, (67, 25)),
                              ("x", {1: "9"}, (63, 0))])        # 63/0 is no label layer
    assert got == {"ports": ["a", "b", "vss"], "names": ["sn"], "problems": []}


@pytest.mark.parametrize("labels,problem", [
    ([("a", {1: "1"}, M1T), ("a", {1: "2"}, M1T)], "labels of 'a' carry different port indices"),
    ([("a", {1: "1"}, M1T), ("a", {}, M1T)], "labels of 'a' carry different port indices"),
    ([("a", {1: "1"}, M1T), ("b", {1: "1"}, M1T)], "port index 1 on labels a, b"),
    ([("a", {1: "1"}, M1T), ("b", {1: "3"}, M1T)], "port indices [1, 3] are not 1..2"),
    ([("a", {1: "first"}, M1T)], "carries port index 'first'"),
    ([("a", {1: "0"}, M1T)], "carries port index '0'"),
    ([("a", {2: "1"}, M1T)], "no label in lvscell carries a port index (GDS property 1)"),
])
def test_bad_port_labels_are_named(tmp_path, labels, problem):
    got = ports_of(tmp_path, labels)
    assert any(problem in p for p in got["problems"]), got


def test_gds_without_the_cell_fails(tmp_path):
    with pytest.raises(SignoffError, match="no cell 'other'"):
        K.layout_ports(gds(tmp_path, [("a", {1: "1"}, M1T)]), "other", LAYERS, 1)


def test_unreadable_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(SignoffError, match="KLayout cannot read it"):
        K.layout_taps(bad, CELL)


def test_taps_found_by_the_decks_rule(tmp_path):
    path = gds(tmp_path, [("vss", {1: "1"}, M1T)],
               taps=[("p", 10, "sub!"), ("p", 12, "SUB!"), ("p", 14, None), ("n", 16, "well"),
                     ("n", 18, "other")])
    taps = K.layout_taps(path, CELL)
    assert taps == [{"model": "ptap1", "a_um2": 0.6084, "p_um": 3.12}] * 2 + \
        [{"model": "ntap1", "a_um2": 0.6084, "p_um": 3.12}]
    assert K.layout_taps(gds(tmp_path, [("vss", {1: "1"}, M1T)], name="n.gds"), CELL) == []


# --- port order and the verdict ------------------------------------------------------------------

def test_port_order_from_labels():
    ok = K.port_order(INDEXED, PORTS)
    assert ok["pass"] is True and ok["differs"] == [] and ok["problems"] == []
    swapped = PORTS[:]
    swapped[1], swapped[2] = swapped[2], swapped[1]
    bad = K.port_order(INDEXED, swapped)
    assert bad["pass"] is False and bad["differs"] == [
        {"position": 2, "layout": "a", "reference": "b"},
        {"position": 3, "layout": "b", "reference": "a"}]
    unindexed = K.port_order({"ports": PORTS[:2] + PORTS[3:], "names": ["b"], "problems": []},
                             PORTS)
    assert unindexed["pass"] is False
    assert unindexed["problems"] == ["the label b (port of the reference) carries no port index"]
    two = K.port_order({"ports": [], "names": ["a", "b"], "problems": []}, ["a", "b"])
    assert two["problems"] == ["the labels a, b (ports of the reference) carry no port index"]
    problem = K.port_order(dict(INDEXED, problems=["port index 1 on labels a, b"]), PORTS)
    assert problem["pass"] is False and problem["differs"] == []


def clean(**change):
    result = {"match": True, "deck_final": K.MATCH_LINE, "circuit_status": "match",
              "net_errors": [], "device_errors": [], "property_errors": [], "pin_errors": [],
              "messages": [], "port_order": K.port_order(INDEXED, PORTS)}
    result.update(change)
    return result


def test_clean_result_passes():
    ok, summary = K.verdict(clean())
    assert ok and summary.startswith("LVS pass: Congratulations! Netlists match.")


@pytest.mark.parametrize("change,reason", [
    ({"net_errors": [{"layout": ["a", "b"], "reference": ["A"], "status": "mismatch"}]},
     "bad nets: layout [a, b] vs reference [A]"),
    ({"device_errors": [{"why": "unmatched device", "layout": "$3",
                         "reference": "(no matching device)"}]},
     "unmatched device: layout $3 vs reference (no matching device)"),
    ({"pin_errors": [{"cell": CELL, "why": "pin names differ", "layout": "a",
                      "reference": "B"}]},
     "pin names differ in lvscell: layout a vs reference B"),
    ({"property_errors": [{"device": "N2", "properties": ["w"],
                           "layout": {"instance": "$5", "values": {"w": 1.0}},
                           "reference": {"instance": "N2", "values": {"w": 1.005}}}]},
     "property error on N2 (layout instance $5): w layout 1.0 vs reference 1.005"),
    ({"port_order": K.port_order({"ports": ["b", "a"], "names": [], "problems": []},
                                 ["a", "b"])},
     "port order: layout b a vs reference a b (position 1 layout b reference a, position 2 "
     "layout a reference b)"),
    ({"circuit_status": "no match"}, "deck: top circuit no match"),
])
def test_any_single_error_fails_and_is_named(change, reason):
    assert K.reasons(clean(**change)) == [reason]
    ok, summary = K.verdict(clean(**change))
    assert not ok and summary == "LVS FAIL: " + reason


def test_deck_mismatch_without_a_named_error_still_fails_with_its_messages():
    result = clean(match=False, deck_final=K.MISMATCH_LINE,
                   messages=[{"severity": "E", "text": "Port mismatch 'a' vs. 'B'"},
                             {"severity": "I", "text": "a hint"}])
    assert K.reasons(result) == ["deck: ERROR : Netlists don't match",
                                 "deck message: Port mismatch 'a' vs. 'B'"]


def test_report_keys_are_the_magic_gates():
    # what the verdict and tests/fault_harness.py read from <cell>-lvs.json
    result = clean()
    for key in ("match", "property_errors", "pin_errors", "net_errors", "device_errors",
                "port_order"):
        assert key in result
    assert set(result["port_order"]) >= {"layout", "reference", "differs", "pass"}
    json.dumps(result)
