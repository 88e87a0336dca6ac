"""The fault harness's reason matcher (tests/fault_harness.py reason_given), on reports written
here: a check that failed for the stated reason is a catch; one that failed for another reason
is not. No tool runs here (tests/test_faults.py runs the checks on patched copies)."""
import pytest

from fault_harness import HarnessError, load_faults, reason_given


def lvs_report(**kw):
    report = {"pass": False, "property_errors": [], "net_errors": [], "pin_errors": [],
              "device_errors": [], "port_order": {"layout": ["a", "b", "c"],
                                                  "reference": ["a", "b", "c"], "pass": True}}
    report.update(kw)
    return report


def prop(instance_ref, values_lay, values_ref):
    return {"layout": {"instance": "sky130_fd_pr__nfet_g5v0d10v5:0", "values": values_lay},
            "reference": {"instance": instance_ref, "values": values_ref}}


def test_every_fault_states_a_reason():
    for entry in load_faults():
        assert entry["expect"], entry["fault"]


def test_drc_rule_named_is_a_catch_and_another_rule_is_not():
    report = {"rules": {"N-Diffusion spacing to N-well < 0.34um (diff/tap.9)": 6}}
    assert reason_given("drc", {"rule": "diff/tap.9"}, report)[0]
    assert not reason_given("drc", {"rule": "diff/tap.15a"}, report)[0]
    assert not reason_given("drc", {"rule": "diff/tap.9"},
                            {"rules": {"N-Diffusion spacing to N-well < 0.34um (diff/tap.9)": 0}})[0]


@pytest.mark.parametrize("rule, report_rule, caught", [
    ("NW.d", "NW.d", True), ("NW.d", "NW.d1", False), ("NW.d1", "NW.d", False),
    ("Act.b", "Act.b: Min. Activ space (0.21 um)", True), ("Act.b", "Act.bR", False),
    ("diff/tap.1", "N-Diffusion spacing (diff/tap.15a)", False),
])
def test_drc_rule_named_as_a_whole_word_only(rule, report_rule, caught):
    assert reason_given("drc", {"rule": rule}, {"rules": {report_rule: 3}})[0] is caught


def test_lvs_property_of_the_named_device_only():
    right = lvs_report(property_errors=[prop("sky130_fd_pr__nfet_g5v0d10v5:SF",
                                             {"w": "1.0"}, {"w": "1.012"})])
    assert reason_given("lvs", {"property": {"device": "sf", "param": "w"}}, right)[0]
    # the same error on another device, or on another parameter, is not the stated reason
    other = lvs_report(property_errors=[prop("sky130_fd_pr__nfet_g5v0d10v5:SEL",
                                             {"w": "1.0"}, {"w": "1.012"})])
    assert not reason_given("lvs", {"property": {"device": "sf", "param": "w"}}, other)[0]
    assert not reason_given("lvs", {"property": {"device": "sf", "param": "l"}}, right)[0]


def test_lvs_port_order_names_the_moved_ports():
    swapped = lvs_report(port_order={"layout": ["vdd", "rst", "sh"],
                                     "reference": ["vdd", "sh", "rst"], "pass": False})
    assert reason_given("lvs", {"port_order": ["rst", "sh"]}, swapped)[0]
    assert not reason_given("lvs", {"port_order": ["vdd", "sh"]}, swapped)[0]
    # a failed LVS whose port order is equal is not a port-order catch
    assert not reason_given("lvs", {"port_order": ["rst", "sh"]},
                            lvs_report(pin_errors=[{"layout": "x", "reference": "y"}]))[0]


def test_lvs_nets_all_named_among_the_errors():
    report = lvs_report(net_errors=[{"layout": ["row", "col"], "reference": ["row"]}])
    assert reason_given("lvs", {"nets": ["row", "col"]}, report)[0]
    assert not reason_given("lvs", {"nets": ["row", "vdd"]}, report)[0]
    assert not reason_given("lvs", {"nets": ["row"]}, lvs_report())[0]


def test_shield_uncovered_net():
    report = {"net": "sn", "uncovered": [{"layer": "li", "box": [0, 0, 1, 1]}]}
    assert reason_given("shield", {"uncovered_net": "sn"}, report)[0]
    assert not reason_given("shield", {"uncovered_net": "sn"}, {"net": "sn", "uncovered": []})[0]


def row(met, limit=5e-6, worst=6e-6, term="max"):
    return {"met": met, "summary": "s", "terms": [{"term": term, "limit": limit, "worst": worst,
                                                   "corner": "ff", "temp_c": -20, "met": met}]}


def test_specification_term_and_limit():
    expect = {"row": "bias_current", "stage": "schematic", "term": "max", "limit": 5e-6}
    assert reason_given("specification", expect, {"schematic": {"bias_current": row(False)}})[0]
    assert not reason_given("specification", expect, {"schematic": {"bias_current": row(True)}})[0]
    # another row missed, the right row at another stage, or another limit: not the reason
    assert not reason_given("specification", expect, {"schematic": {"chain_gain": row(False)}})[0]
    assert not reason_given("specification", expect, {"extracted": {"bias_current": row(False)}})[0]
    assert not reason_given("specification", expect,
                            {"schematic": {"bias_current": row(False, limit=4e-6)}})[0]


def test_unknown_check_is_an_error():
    with pytest.raises(HarnessError):
        reason_given("nosuch", {"x": 1}, {})
