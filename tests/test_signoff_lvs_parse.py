"""LVS gate, fast part: netgen's JSON and final line (real netgen 1.5.321 outputs kept in
tests/fixtures/signoff_lvs, each with a first line saying where it came from; the JSON's is a
'//' line that fixture_text drops), the strict netlist reader, the sky130A diode unit fix, the
port order check and the verdict. No tool is started here.

Fixtures (layout: tests/cases/signoff_lvs/lvs2t.tcl; reference: lvs2t.spice, changed as named):
match (unchanged), w1015 (M2 W=1.015), gate_swap (M2's gate and source nets swapped),
no_m2 (M2 left out), extra_pin (a sixth pin x on the .subckt line).
"""
import json

import pytest

from conftest import CASES, ROOT
from signoff import lvs, netgen_json
from signoff.magic_run import SignoffError
from signoff.netgen_json import final_match, judge, load_entries
from signoff.spice_read import ports_of, read_subckts

FIX = ROOT / "tests" / "fixtures" / "signoff_lvs"
CELL = "lvs2t"
RULE = lvs.DECKS["sky130A"]["diode_units"]


def fixture_text(name):
    """A JSON fixture without its first line (where it came from)."""
    first, _, rest = (FIX / name).read_text().partition("\n")
    assert first.startswith("// netgen 1.5.321 output kept as a test input")
    return rest


def fixture_path(tmp_path, name):
    path = tmp_path / name
    path.write_text(fixture_text(name))
    return path


def found(name, tmp_path):
    return judge(load_entries(fixture_path(tmp_path, f"{name}-netgen.json")), CELL)


def test_fixtures_say_where_they_came_from():
    for path in sorted(FIX.iterdir()):
        first = path.read_text().splitlines()[0]
        assert "netgen 1.5.321 output kept as a test input" in first and "2026-12-17" in first


def clean_result(**change):
    result = {"match": True, "netgen_final": "Circuits match uniquely.", "net_errors": [],
              "device_errors": [], "property_errors": [], "pin_errors": [],
              "port_order": lvs.port_order(["a", "b"], ["a", "b"])}
    result.update(change)
    return result


# --- netgen JSON -----------------------------------------------------------------------------

def test_matching_pair_has_no_error(tmp_path):
    assert found("match", tmp_path) == {"net_errors": [], "device_errors": [],
                                        "property_errors": [], "pin_errors": []}
    assert final_match(FIX / "match-netgen.txt") == (True, "Circuits match uniquely.")


def test_width_past_tolerance_is_a_property_error_though_netgen_says_match(tmp_path):
    errors = found("w1015", tmp_path)
    assert final_match(FIX / "w1015-netgen.txt")[0] is True
    # one device of three fails, the other two pass
    assert len(errors["property_errors"]) == 1
    err = errors["property_errors"][0]
    assert err["layout"]["values"] == {"w": "1.0"} and err["reference"]["values"] == {"w": "1.015"}
    assert err["reference"]["instance"].endswith(":M2")
    assert err["device"] == "M2" and err["properties"] == ["w"]
    assert not errors["net_errors"] and not errors["device_errors"] and not errors["pin_errors"]


def test_one_unpaired_pin_among_paired_ones_fails(tmp_path):
    errors = found("extra_pin", tmp_path)
    assert errors["pin_errors"] == [{"cell": "lvs2t/lvs2t", "layout": "(no pin)",
                                     "reference": "x", "why": "unpaired pin"}]


def test_gate_and_source_swapped_in_a_device_fails_on_pins(tmp_path):
    errors = found("gate_swap", tmp_path)
    assert len(errors["pin_errors"]) == 2
    assert final_match(FIX / "gate_swap-netgen.txt")[0] is False


def test_missing_device_gives_net_and_device_errors(tmp_path):
    errors = found("no_m2", tmp_path)
    assert errors["net_errors"] and errors["device_errors"]
    assert errors["net_errors"][0]["layout"][:2] == ["vss", "g1"]
    assert "(no matching net)" in errors["net_errors"][0]["reference"]
    assert any(e["why"] == "device counts differ" for e in errors["device_errors"])
    assert final_match(FIX / "no_m2-netgen.txt") == (False, "Netlists do not match.")


def write(tmp_path, data, name="x.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_cut_json_fails(tmp_path):
    text = fixture_text("match-netgen.json")
    with pytest.raises(SignoffError, match="cut or garbled"):
        load_entries(write(tmp_path, text[: len(text) // 2]))


def test_missing_json_fails(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        load_entries(tmp_path / "none.json")


@pytest.mark.parametrize("data", [{}, [], [{"pins": [[], []], "surprise": 1}], [1], [{"name": 1}]])
def test_json_of_unknown_form_fails(tmp_path, data):
    with pytest.raises(SignoffError):
        load_entries(write(tmp_path, data))


def test_json_without_the_top_cell_fails(tmp_path):
    entries = json.loads(fixture_text("match-netgen.json"))
    with pytest.raises(SignoffError, match="0 comparisons"):
        judge(entries, "other")
    with pytest.raises(SignoffError, match="2 comparisons"):
        judge(entries + entries[-1:], CELL)


@pytest.mark.parametrize("key,value", [
    ("properties", [["only one side"]]),
    ("properties", [[["i", []], ["j", []]]]),
    ("properties", [[["i", [["w"]]], ["j", [["w", "1"]]]]]),
    ("badnets", "not a list"),
    ("pins", [["a"], "b"]),
    ("devices", [[["m", "many"]], [["m", 1]]]),
])
def test_garbled_entry_fails(key, value):
    entries = json.loads(fixture_text("match-netgen.json"))
    entries[-1][key] = value
    with pytest.raises(SignoffError):
        judge(entries, CELL)


def test_unequal_net_count_alone_fails():
    entries = json.loads(fixture_text("match-netgen.json"))
    entries[-1]["nets"] = [5, 6]
    assert judge(entries, CELL)["device_errors"][0]["why"] == "net counts differ"


@pytest.mark.parametrize("text", ["", "Netlists match uniquely.\n", "Final result: \n"])
def test_report_without_final_line_fails(tmp_path, text):
    with pytest.raises(SignoffError, match="Final result"):
        final_match(write(tmp_path, text, "r.txt"))


# --- netlists --------------------------------------------------------------------------------

NET = """* test
.subckt top a b
+ c d
XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends top
"""


def test_ports_follow_continuation_lines(tmp_path):
    assert ports_of(write(tmp_path, NET, "n.spice"), "top") == ["a", "b", "c", "d"]


@pytest.mark.parametrize("text,why", [
    (NET.replace(".ends top\n", ""), "cut"),
    (NET.replace("XM1", "%M1"), "cannot parse"),
    (NET.replace("XM1", ".subckt inner x\nXM1"), "inside"),
    (NET.replace(".ends top", ".ends other"), "closes no"),
    ("* nothing\n", "no .subckt"),
])
def test_bad_netlist_fails(tmp_path, text, why):
    with pytest.raises(SignoffError, match=why):
        read_subckts(write(tmp_path, text, "n.spice"))


def test_netlist_without_the_cell_or_devices_fails(tmp_path):
    path = write(tmp_path, NET, "n.spice")
    with pytest.raises(SignoffError, match="no .subckt other"):
        ports_of(path, "other")
    empty = write(tmp_path, ".subckt top a\n.ends\n", "e.spice")
    with pytest.raises(SignoffError, match="no device"):
        ports_of(empty, "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        read_subckts(tmp_path / "none.spice")


def test_rendered_reference_reads():
    ports = ports_of(CASES / "signoff_lvs" / "lvs2t.spice", CELL)
    assert ports == ["a", "g1", "g2", "y", "vss"]


# --- sky130A diode unit fix (extracted side) -------------------------------------------------

RAW = """.subckt sky130_fd_pr__diode_pw2nd_05v5_J96CNS a_n200_n200# a_n302_n302#
X0 a_n302_n302# a_n200_n200# sky130_fd_pr__diode_pw2nd_05v5 perim=8e+06
+ area=4e+12
.ends
.subckt top a vss
XD1 a vss sky130_fd_pr__diode_pw2nd_05v5_J96CNS
XM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
"""


def test_diode_area_and_perim_scaled_back_to_um():
    text, count = lvs.fix_diode_units(RAW, RULE)
    assert count == 1
    assert "sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4\n" in text
    assert "XD1 a vss sky130_fd_pr__diode_pw2nd_05v5_J96CNS\n" in text   # a subcell call
    assert "w=1 l=0.5" in text


def test_diode_already_in_um_fails():
    # Without the trap the fix would shrink the diode by 1e12: the run stops instead.
    raw = RAW.replace("perim=8e+06", "perim=8").replace("area=4e+12", "area=4")
    with pytest.raises(SignoffError, match="not the known trap"):
        lvs.fix_diode_units(raw, RULE)


def test_diode_line_without_perim_fails():
    with pytest.raises(SignoffError, match="without"):
        lvs.fix_diode_units(RAW.replace("perim=8e+06", ""), RULE)


def test_diode_value_that_is_not_a_number_fails():
    with pytest.raises(SignoffError, match="not a number"):
        lvs.fix_diode_units(RAW.replace("area=4e+12", "area=big"), RULE)


def test_no_fix_rule_leaves_netlist_alone():
    assert lvs.fix_diode_units(RAW, None) == (RAW, 0)


# --- port order and verdict ------------------------------------------------------------------

def test_port_order_equal_passes_swapped_fails():
    ref = "vdd vrst rst sh row col pd vss".split()
    assert lvs.port_order(ref, ref)["pass"] is True
    assert lvs.port_order([p.upper() for p in ref], ref)["pass"] is True
    swapped = ref[:]
    swapped[1], swapped[2] = swapped[2], swapped[1]
    assert lvs.port_order(swapped, ref)["pass"] is False
    assert lvs.port_order(ref, swapped)["pass"] is False
    assert lvs.port_order(ref[:-1], ref)["pass"] is False
    assert lvs.port_order(swapped, ref)["differs"] == [
        {"position": 2, "layout": "rst", "reference": "vrst"},
        {"position": 3, "layout": "vrst", "reference": "rst"}]
    assert lvs.port_order(ref, swapped)["differs"] == [
        {"position": 2, "layout": "vrst", "reference": "rst"},
        {"position": 3, "layout": "rst", "reference": "vrst"}]
    assert lvs.port_order(ref[:-1], ref)["differs"] == [
        {"position": 8, "layout": None, "reference": "vss"}]
    assert lvs.port_order(ref, ref[:-1])["differs"] == [
        {"position": 8, "layout": "vss", "reference": None}]


def test_clean_result_passes():
    ok, summary = lvs.verdict(clean_result())
    assert ok and summary.startswith("LVS pass")


@pytest.mark.parametrize("change,reason", [
    ({"match": False, "netgen_final": "Netlists do not match."},
     "netgen: Netlists do not match."),
    ({"net_errors": [{"layout": ["a", "c"], "reference": ["b"]}]},
     "bad nets: layout [a, c] vs reference [b]"),
    ({"device_errors": [{"why": "device counts differ", "layout": {"m": 2},
                         "reference": {"m": 1}}]},
     "device counts differ: layout {'m': 2} vs reference {'m': 1}"),
    ({"pin_errors": [{"cell": "top/top", "why": "unpaired pin", "layout": "a",
                      "reference": "(no matching pin)"}]},
     "unpaired pin in top/top: layout a vs reference (no matching pin)"),
    ({"property_errors": [{"device": "M1", "properties": ["w"],
                           "layout": {"instance": "x:M1/m:0", "values": {"w": "1"}},
                           "reference": {"instance": "m:M1", "values": {"w": "1.015"}}}]},
     "property error on M1 (layout instance x:M1/m:0): w layout 1 vs reference 1.015"),
    ({"port_order": lvs.port_order(["a", "b"], ["b", "a"])},
     "port order: layout a b vs reference b a (position 1 layout a reference b, position 2 "
     "layout b reference a)"),
    ({"port_order": lvs.port_order(["a"], ["a", "b"])},
     "port order: layout a vs reference a b (position 2 layout (none) reference b)"),
])
def test_any_single_error_fails_and_is_named(change, reason):
    ok, summary = lvs.verdict(clean_result(**change))
    assert not ok and summary == "LVS FAIL: " + reason
    assert lvs.reasons(clean_result(**change)) == [reason]


def test_deck_is_chosen_per_kit():
    with pytest.raises(SignoffError, match="nokit"):
        lvs.deck_for("nokit", {"pdk_dir": "nokit"})
    assert netgen_json.NO_PIN >= {"(no pin)", "(no matching pin)"}
