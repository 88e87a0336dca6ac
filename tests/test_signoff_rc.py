"""RC extraction: the post-processing of Magic's netlists (fast, on real Magic output of the pixel
kept in tests/fixtures/signoff_rc, with netgen for the connectivity), and real runs of the whole
check on the small test cell rcdemo (tests/cases/signoff_rc/rcdemo.mag, as mk_rcdemo.tcl draws
it; its GDS is written here with Magic; about 2 s a run)."""
import json
import re
import shutil

import pytest

from conftest import CASES, ROOT, path_without
from flow.tools import run as run_tool
from kits.load import load_kit
from signoff import lvs, rc_extract
from signoff.magic_run import magicrc, tcl_guard
from signoff.rc_extract import RCError, postprocess

CASE = CASES / "signoff_rc"
FIX = ROOT / "tests" / "fixtures" / "signoff_rc"
RAW = (FIX / "pixel_rcflat.spice").read_text()
EXT = (FIX / "pixel_rcflat-ext-header.txt").read_text()
LVS_RAW = (FIX / "pixel-lvs.spice").read_text()
SCH = (CASE / "pixel_schematic.spice").read_text()
FLAT = "pixel_rcflat"
PORTS = "vdd vrst rst sh row col pd vss".split()
SUBCKT = ".subckt pixel_rcflat vdd vrst rst sh row col pd vss"
# The follower's line in the RC fixture: source a_2190_398.t0, gate sn.t2, drain vdd.
X0 = ("X3 a_2190_398.t0 sn.t2 vdd.t0 vss.t1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 "
      "as=0.29 ps=2.58 w=1 l=0.5")
# The MIM's line: top plate vss, bottom plate sn.
XCSN = "X0 vss.t3 sn.t1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6"
R0 = "R0 col col.t0 98.4237"


def lvs_devices(text=LVS_RAW):
    fixed, _ = lvs.fix_diode_units(text, lvs.DECKS["sky130A"]["diode_units"])
    return rc_extract.primitive_devices(fixed, "pixel")


def edit(old, new, text=RAW):
    assert old in text, old
    return text.replace(old, new)


def post(raw=RAW, ext=EXT, sch=SCH, sizes=None):
    return postprocess(raw, ext, FLAT, "pixel", sch, lvs_devices() if sizes is None else sizes)


def test_fixtures_say_where_they_came_from():
    for name in ("pixel_rcflat.spice", "pixel_rcflat-ext-header.txt", "pixel-lvs.spice"):
        first = (FIX / name).read_text().splitlines()[0]
        assert "Magic 8.3.629 output kept as a test input" in first and "2026-12-17" in first


def test_good_netlist_passes_with_counts_units_and_ports():
    text, topo, summary = post()
    assert summary["resistors"] == 286 and summary["capacitors"] == 56
    c_values = [rc_extract.spice_number(l.split()[3]) for l in RAW.splitlines()
                if l.startswith("C")]
    assert summary["total_cap_f"] == pytest.approx(sum(c_values))
    assert summary["total_cap_f"] == pytest.approx(38.74658e-15)
    assert summary["ports"] == PORTS and summary["devices"] == 6 and summary["nets"] == 10
    assert ".subckt pixel vdd vrst rst sh row col pd vss\n" in text
    assert "pixel_rcflat" not in text and text.rstrip().endswith(".ends pixel")
    assert "X2 vss.t0 pd.t2 sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25\n" in text
    assert XCSN + "\n" in text
    assert summary["unit_fixes"] == 2
    # topology: resistors shorted, port names kept, parameters left out
    assert "X3 a_2190_398.t0 sn vdd vss sky130_fd_pr__nfet_g5v0d10v5\n" in topo
    assert "X2 vss pd sky130_fd_pr__diode_pw2nd_05v5\n" in topo
    assert "X0 vss sn sky130_fd_pr__cap_mim_m3_1\n" in topo


def test_net_cap_of_sn_is_the_sum_of_the_c_elements_on_its_nodes():
    _, _, summary = post()
    on_sn = [rc_extract.spice_number(l.split()[3]) for l in RAW.splitlines()
             if l.startswith("C") and any(n.split(".")[0] == "sn" for n in l.split()[1:3])]
    assert on_sn and summary["net_cap_f"]["sn"] == pytest.approx(sum(on_sn))


def test_ext_unit_factors_read_from_parameters_line():
    assert rc_extract.ext_unit_factors(EXT) == {
        "sky130_fd_pr__diode_pw2nd_05v5": {"area": 1e12, "perim": 1e6}}


def test_diode_units_left_unfixed_differ_from_the_lvs_extraction():
    ext = edit("parameters sky130_fd_pr__diode_pw2nd_05v5 a=area*1e+12 p=perim*1e+06\n", "",
               EXT)
    with pytest.raises(RCError, match="differ from Magic's LVS extraction.*diode"):
        post(ext=ext)


# Sizes: the RC netlist's must equal the LVS extraction's of the same GDS, to SAME_REL (1e-6).
# One device of five is changed; the others stay equal.
@pytest.mark.parametrize("w,ok", [(1 + 2e-6, False), (1 - 2e-6, False),
                                  (1 + 5e-7, True), (1 - 5e-7, True)])
def test_one_mos_width_off_the_lvs_extraction_each_side(w, ok):
    raw = edit(X0, X0.replace("w=1 l=0.5", f"w={w!r} l=0.5"))
    if ok:
        post(raw=raw)
    else:
        with pytest.raises(RCError, match=rf"only in the RC netlist: \[.*w={w!r}'\]; only "
                                          r"in the LVS extraction: \[.*w=1'\]"):
            post(raw=raw)


@pytest.mark.parametrize("w,ok", [(6 * (1 + 2e-6), False), (6 * (1 - 2e-6), False),
                                  (6 * (1 + 5e-7), True), (6 * (1 - 5e-7), True)])
def test_mim_width_off_the_lvs_extraction_each_side(w, ok):
    raw = edit(XCSN, XCSN.replace("w=6", f"w={w!r}"))
    if ok:
        post(raw=raw)
    else:
        with pytest.raises(RCError, match=rf"only in the RC netlist: \[.*cap_mim_m3_1 l=6 "
                                          rf"w={w:.9g}'\]; only in the LVS extraction: "
                                          r"\[.*cap_mim_m3_1 l=6 w=6'\]"):
            post(raw=raw)


def test_mim_missing_from_the_rc_netlist_fails():
    with pytest.raises(RCError, match=r"only in the LVS extraction: \[.*cap_mim_m3_1"):
        post(raw=edit(XCSN + "\n", ""))


def test_sizes_are_not_judged_against_the_schematic():
    # The schematic's follower 1.2 % wider (the LVS fault): the RC netlist is still written.
    sch = edit("XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5",
               "XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1.012 L=0.5", SCH)
    post(sch=sch)


def test_primitive_devices_expand_subcircuit_calls():
    text = """.subckt sky130_fd_pr__diode_pw2nd_05v5_J96CNS a b
X0 b a sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
.ends
.subckt top a vss
XD1 a vss sky130_fd_pr__diode_pw2nd_05v5_J96CNS
XM1 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
"""
    assert rc_extract.primitive_devices(text, "top") == [
        ("sky130_fd_pr__diode_pw2nd_05v5", {"perim": 8.0, "area": 4.0}),
        ("sky130_fd_pr__nfet_g5v0d10v5", {"w": 1.0, "l": 0.5})]
    with pytest.raises(RCError, match="no '.subckt other'"):
        rc_extract.primitive_devices(text, "other")


def test_no_resistor_fails():
    raw = "\n".join(l for l in RAW.splitlines() if not l.startswith("R"))
    with pytest.raises(RCError, match="no R"):
        post(raw=raw)


def test_no_capacitor_fails():
    raw = "\n".join(l for l in RAW.splitlines() if not l.startswith("C"))
    with pytest.raises(RCError, match="no C"):
        post(raw=raw)


@pytest.mark.parametrize("header", [
    ".subckt pixel_rcflat vrst vdd rst sh row col pd vss",        # first two swapped
    ".subckt pixel_rcflat vdd vrst rst sh row col vss pd",        # last two swapped
    ".subckt pixel_rcflat VDD vrst rst sh row col pd vss",        # a name in capitals
])
def test_ports_are_mapped_by_name_into_the_schematic_order(header):
    text, _, summary = post(raw=edit(SUBCKT, header))
    assert [p.lower() for p in summary["ports"]] == PORTS
    line = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert [p.lower() for p in line.split()[2:]] == PORTS
    assert summary["extracted_port_order"] == header.split()[2:]


@pytest.mark.parametrize("header,missing", [
    (".subckt pixel_rcflat vdd vrst rst sh row col pd", "['vss'] not extracted"),
    (".subckt pixel_rcflat vdd vrst rst sh row col pd vss sn", "extracted ['sn'] not in"),
    (".subckt pixel_rcflat vdd vrst rst sh row col pd vss vss", "named twice"),
])
def test_port_missing_on_either_side_fails(header, missing):
    with pytest.raises(RCError, match=re.escape(missing)):
        post(raw=edit(SUBCKT, header))


def test_port_missing_on_the_schematic_side_fails():
    sch = edit(".subckt pixel vdd vrst rst sh row col pd vss",
               ".subckt pixel vdd vrst rst sh row col pd", SCH)
    with pytest.raises(RCError, match=re.escape("extracted ['vss'] not in the schematic")):
        post(sch=sch)


def test_two_ports_joined_by_resistors_fail():
    with pytest.raises(RCError, match="join the ports col and row"):
        post(raw=edit(R0, R0 + "\nR999 col.t0 row 1.0"))


def test_missing_subckt_or_ends_fails():
    with pytest.raises(RCError, match="no '.subckt pixel_rcflat'"):
        post(raw=RAW.replace("pixel_rcflat", "other"))
    with pytest.raises(RCError, match="no .ends"):
        post(raw=RAW.replace(".ends", ""))
    with pytest.raises(RCError, match="no '.subckt pixel_rcflat'"):
        post(raw="")


def test_garbled_lines_fail():
    with pytest.raises(RCError, match="SPICE number"):
        post(raw=edit(R0, R0.replace(".", "#")))
    with pytest.raises(RCError, match="cannot parse"):
        post(raw=edit(R0, "R0 col"))
    with pytest.raises(RCError, match="unexpected line"):
        post(raw=edit(R0, "Q4 col vss pd npn"))
    with pytest.raises(RCError):
        post(raw=RAW[:len(RAW) // 2])


def test_missing_or_extra_device_fails():
    raw = "\n".join(l for l in RAW.splitlines() if not l.startswith("X3 "))
    with pytest.raises(RCError, match="only in the LVS extraction: .*nfet"):
        post(raw=raw)
    extra = edit("R0 col", "X9 col row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nR0 col")
    with pytest.raises(RCError, match="only in the RC netlist: .*nfet"):
        post(raw=extra)


def test_continuation_lines_are_joined():
    raw = edit(X0, X0.replace(" w=1 l=0.5", "\n+ w=1 l=0.5"))
    text, _, _ = post(raw=raw)
    assert "ps=2.58 w=1 l=0.5" in text.split("\nX3 ")[1].splitlines()[0]


def test_spice_numbers():
    assert rc_extract.spice_number("0.21f") == pytest.approx(0.21e-15)
    assert rc_extract.spice_number("2.5e+13") == 2.5e13
    assert rc_extract.spice_number("1.5meg") == 1.5e6
    assert rc_extract.spice_number("3k") == 3e3
    assert rc_extract.spice_number("0") == 0.0


def test_net_caps_sum_each_net_not_the_largest():
    lines = ["C0 sn.t0 vss 1f", "C1 vss sn 3f", "C2 pd sn.n1 2f", "C3 sn.t0 sn.n1 5f"]
    net_of = {"sn": "sn", "sn.t0": "sn", "sn.n1": "sn", "vss": "vss", "pd": "pd"}
    caps = rc_extract.net_caps(lines, net_of)
    assert caps["sn"] == pytest.approx(11e-15)       # C3 lies within sn: counted once
    assert caps["vss"] == pytest.approx(4e-15)
    assert caps["pd"] == pytest.approx(2e-15)


# --- connectivity against the schematic (netgen on the topology, about 0.1 s) ----------------

def setup_file():
    return lvs.deck_for("sky130A", load_kit("sky130A"))["setup"]


def connectivity(tmp_path, raw=RAW, sch=SCH):
    _, topo, _ = post(raw=raw, sch=sch)
    return rc_extract.connectivity(topo, sch, "pixel", setup_file(), tmp_path / "conn")


def test_connectivity_of_the_pixel_matches_the_schematic(tmp_path):
    conn = connectivity(tmp_path)
    assert conn["pass"] and conn["reasons"] == []
    assert conn["netgen_final"] == "Circuits match uniquely."
    assert conn["property_errors_not_judged"] == []


def test_gate_contact_deleted_fails_connectivity(tmp_path):
    # The follower's gate left on a node of its own (its contact to sn gone).
    conn = connectivity(tmp_path, raw=edit(X0, X0.replace(" sn.t2 ", " a_1650_1810# ")))
    assert not conn["pass"]
    assert conn["netgen_final"] == "Netlists do not match."
    assert "a_1650_1810#" in conn["net_errors"][0]["layout"]
    assert "sn" in conn["net_errors"][0]["reference"]
    assert "net counts differ: RC 11 vs schematic 10" in conn["reasons"]


def test_gate_moved_to_another_net_fails_connectivity(tmp_path):
    # The follower's gate on pd instead of sn (sn keeps the SH drain and the MIM).
    conn = connectivity(tmp_path, raw=edit(X0, X0.replace(" sn.t2 ", " pd.t1 ")))
    assert not conn["pass"]
    assert conn["netgen_final"] == "Netlists do not match."
    assert "pd" in conn["net_errors"][0]["layout"] and "sn" in conn["net_errors"][0]["reference"]
    assert "bad nets: RC [pd, sn] vs schematic [pd, sn]" in conn["reasons"]


def test_mim_plates_swapped_fail_connectivity(tmp_path):
    # The MIM's top plate on sn and its bottom plate on vss: the plates are not interchangeable.
    conn = connectivity(tmp_path, raw=edit(XCSN, XCSN.replace("vss.t3 sn.t1", "sn.t1 vss.t3")))
    assert not conn["pass"]
    assert conn["netgen_final"] == "Netlists do not match."


def test_schematic_sizes_do_not_reach_the_connectivity_verdict(tmp_path):
    sch = edit("XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5",
               "XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5", SCH)
    conn = connectivity(tmp_path, sch=sch)
    assert conn["pass"] and conn["property_errors_not_judged"] == []
    assert "W=" not in (tmp_path / "conn" / "pixel-schematic-topology.spice").read_text()


def test_judge_connectivity_fails_on_each_kind_of_error():
    clean = {"net_errors": [], "device_errors": [], "pin_errors": [], "property_errors": []}
    assert rc_extract.judge_connectivity(clean, True, "Circuits match uniquely.") == (True, [])
    for key, err in (("net_errors", {"layout": ["a"], "reference": ["b"]}),
                     ("device_errors", {"why": "device counts differ", "layout": {},
                                        "reference": {}}),
                     ("pin_errors", {"why": "unpaired pin", "cell": "pixel/pixel",
                                     "layout": "(no pin)", "reference": "sh"})):
        ok, reasons = rc_extract.judge_connectivity(dict(clean, **{key: [err]}), True, "x")
        assert not ok and len(reasons) == 1
    ok, reasons = rc_extract.judge_connectivity(clean, False, "Netlists do not match.")
    assert not ok and reasons == ["netgen: Netlists do not match."]
    # a property error alone is not this check's verdict
    props = dict(clean, property_errors=[{"device": "XSF"}])
    assert rc_extract.judge_connectivity(props, True, "Circuits match uniquely.")[0] is True


# --- the whole check on the test cell rcdemo, read from its GDS ------------------------------

def magic(folder, name, body):
    (folder / name).write_text(tcl_guard(body))
    return run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(load_kit("sky130A"))),
                     name], cwd=folder, log=folder / f"{name}.log")


@pytest.fixture(scope="module")
def rcdemo_mag():
    return CASE / "rcdemo.mag"


def test_rcdemo_mag_is_what_mk_rcdemo_draws(tmp_path):
    shutil.copy(CASE / "mk_rcdemo.tcl", tmp_path)
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(load_kit("sky130A"))),
              "mk_rcdemo.tcl"], cwd=tmp_path, log=tmp_path / "draw.log")

    def body(path):
        return [l for l in path.read_text().splitlines() if not l.startswith("timestamp ")]
    assert body(tmp_path / "rcdemo.mag") == body(CASE / "rcdemo.mag")


def write_gds(tmp_path, mag, tcl="", mag_edit=None):
    """tmp/layout/rcdemo.gds from the drawn cell: the .mag text edited by mag_edit, then the
    Tcl edits, in a fresh Magic session (`load rcdemo; gds write rcdemo.gds`). The .mag is
    removed, so only the GDS is there to read."""
    lay = tmp_path / "layout"
    lay.mkdir()
    text = mag.read_text()
    (lay / "rcdemo.mag").write_text(mag_edit(text) if mag_edit else text)
    magic(lay, "write_gds.tcl", f"load rcdemo\n{tcl}\nselect top cell\ngds write rcdemo.gds\n")
    (lay / "rcdemo.mag").unlink()
    assert (lay / "rcdemo.gds").is_file()
    return lay


def extract(tmp_path, lay, reference=CASE / "rcdemo.spice"):
    out = tmp_path / "signoff"
    code = rc_extract.main(["sky130A", "rcdemo", "--layout", str(lay), "--out", str(out),
                            "--reference", str(reference), "--run-dir", str(tmp_path / "run")])
    return code, json.loads((out / "rcdemo-rc.json").read_text()), out


def test_magic_rc_on_test_cell_passes(tmp_path, rcdemo_mag):
    code, report, out = extract(tmp_path, write_gds(tmp_path, rcdemo_mag))
    assert code == 0, report["summary"]
    assert report["pass"] and report["resistors"] > 0 and report["capacitors"] > 0
    assert report["total_cap_f"] > 0 and report["tool"].startswith("magic 8.")
    assert "netgen 1." in report["tool"]
    assert report["connectivity"]["pass"] is True
    assert report["kit_version"].startswith("sky130A: ") and report["commit"]
    assert report["sizes_from"].endswith("lvs-extract/rcdemo-lvs-units.spice")
    assert [w["text"] for w in report["extraction_warnings_allowed"]] == [
        "Could not determine device boundary"]
    text = (out / "rcdemo-rc.spice").read_text()
    assert ".subckt rcdemo d g s vss\n" in text
    assert re.search(r"diode_pw2nd_05v5 perim=20 area=25$", text, re.MULTILINE)


def swap_ports_1_2(text):
    assert "port 1 nsew" in text and "port 2 nsew" in text
    return text.replace("port 1 nsew", "port 9 nsew").replace("port 2 nsew", "port 1 nsew") \
        .replace("port 9 nsew", "port 2 nsew")


def test_extracted_port_order_is_mapped_by_name_not_judged(tmp_path, rcdemo_mag):
    code, report, out = extract(tmp_path, write_gds(tmp_path, rcdemo_mag,
                                                    mag_edit=swap_ports_1_2))
    assert code == 0, report["summary"]
    assert report["extracted_port_order"] == ["g", "d", "s", "vss"]
    assert ".subckt rcdemo d g s vss\n" in (out / "rcdemo-rc.spice").read_text()


def test_port_label_renamed_fails_and_leaves_no_netlist(tmp_path, rcdemo_mag):
    out = tmp_path / "signoff"
    out.mkdir()
    (out / "rcdemo-rc.spice").write_text("* stale netlist from an earlier run\n")

    def rename(text):
        new = re.sub(r"^(rlabel locali( -?\d+){4} \d+) g$", r"\1 gate", text, flags=re.M)
        assert new != text
        return new
    code, report, _ = extract(tmp_path, write_gds(tmp_path, rcdemo_mag, mag_edit=rename))
    assert code == 1 and not report["pass"]
    assert "schematic's ['g'] not extracted; extracted ['gate'] not in" in report["summary"]
    assert not (out / "rcdemo-rc.spice").exists()


def test_gate_contact_deleted_in_the_layout_fails(tmp_path, rcdemo_mag):
    lay = write_gds(tmp_path, rcdemo_mag, tcl="box 1.35um 1.7um 1.65um 2.0um\nerase polycont")
    code, report, out = extract(tmp_path, lay)
    assert code == 1 and not report["pass"], report["summary"]
    assert "connectivity differs from the schematic" in report["summary"]
    # the gate is a net of its own; port g reaches no device
    assert "unpaired pin in rcdemo/rcdemo: RC (no matching pin) vs schematic g" in \
        report["connectivity"]["reasons"]
    assert not (out / "rcdemo-rc.spice").exists()


def test_gate_moved_to_another_net_in_the_layout_fails(tmp_path, rcdemo_mag):
    # The gate's li strip is cut below the g label and joined to the source's contact: the
    # gate is on net s, port g is left on a piece of li.
    tcl = "\n".join(["box 1.3um 3.0um 1.7um 4.0um", "erase li",
                     "box 1.7um 2.5um 2.8um 2.9um", "paint li",
                     "box 2.4um 0.7um 2.8um 2.5um", "paint li"])
    code, report, _ = extract(tmp_path, write_gds(tmp_path, rcdemo_mag, tcl=tcl))
    assert code == 1 and not report["pass"], report["summary"]
    assert "connectivity differs from the schematic" in report["summary"]
    assert {"layout": ["s", "(no matching net)"], "reference": ["g", "s"]} in \
        report["connectivity"]["net_errors"]


def test_missing_gds_cannot_run(tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    code, report, _ = extract(tmp_path, lay)
    assert code == 2 and not report["pass"] and "GDS not found" in report["summary"]


def test_garbled_gds_cannot_run(tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    (lay / "rcdemo.gds").write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream")
    code, report, _ = extract(tmp_path, lay)
    assert code == 2 and not report["pass"] and "rcdemo.gds" in report["summary"]


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_tool_missing_from_path_cannot_run(tmp_path, rcdemo_mag, monkeypatch, tool):
    lay = write_gds(tmp_path, rcdemo_mag)
    monkeypatch.setenv("PATH", path_without(tmp_path, tool))
    code, report, _ = extract(tmp_path, lay)
    assert code == 2 and not report["pass"]
    assert f"tool not found on PATH: {tool}" in report["summary"]


def test_garbled_warning_report_cannot_run(tmp_path, rcdemo_mag, monkeypatch):
    real = rc_extract.read_feedback

    def garble(path):
        path.write_text("box 1 2 3\nfeedback add\nrastel-feedback end 1\n")
        return real(path)
    monkeypatch.setattr(rc_extract, "read_feedback", garble)
    code, report, _ = extract(tmp_path, write_gds(tmp_path, rcdemo_mag))
    assert code == 2 and "cannot parse 'box 1 2 3'" in report["summary"]


def test_warning_off_the_allow_list_fails_with_its_text(tmp_path, rcdemo_mag):
    # Without the photodiode in the reference the kit file allows the warning 0 times.
    ref = tmp_path / "no_diode.spice"
    ref.write_text("\n".join(l for l in (CASE / "rcdemo.spice").read_text().splitlines()
                             if not l.startswith("X1 ")) + "\n")
    code, report, _ = extract(tmp_path, write_gds(tmp_path, rcdemo_mag), reference=ref)
    assert code == 2 and not report["pass"]
    assert ("not on the kit file's allow-list: Could not determine device boundary at"
            in report["summary"])


def test_unknown_kit_cannot_run(tmp_path):
    out = tmp_path / "signoff"
    code = rc_extract.main(["nokit", "rcdemo", "--layout", str(CASE), "--out", str(out)])
    report = json.loads((out / "rcdemo-rc.json").read_text())
    assert code == 2 and "nokit" in report["summary"]
    assert report["kit_version"] is None and report["command"] and report["commit"]


def test_missing_kit_version_file_cannot_run(tmp_path, rcdemo_mag, monkeypatch):
    monkeypatch.setattr(rc_extract, "load_kit",
                        lambda name: dict(load_kit(name), version_file="no_such_version_file"))
    code, report, _ = extract(tmp_path, write_gds(tmp_path, rcdemo_mag))
    assert code == 2 and not report["pass"]
    assert "kit version file unreadable" in report["summary"] and report["kit_version"] is None
