"""RC extraction with klayout-pex on ihp-sg13g2 (signoff/rc_kpex.py): the conversion of kpex's
netlist, the device comparison, the capacitance check and the warning judge, on real output of
the small test cell rcihp kept in tests/fixtures/signoff_rc_ihp (kpex 0.6.12, the kit's LVS
extraction, Magic's C-only extraction, kpex's log), with netgen for the connectivity (fast).
The whole check on real runs is in test_signoff_rc_kpex_run.py."""
import re
import shutil

import pytest

from conftest import CASES, ROOT
from kits.load import load_kit, pdk_root
from signoff import rc_extract, rc_kpex
from signoff.magic_run import SignoffError
from signoff.rc_extract import RCError

FIX = ROOT / "tests" / "fixtures" / "signoff_rc_ihp"
CASE = CASES / "signoff_rc_ihp"
PEX = (FIX / "rcihp_pex.spice").read_text()
LVS = (FIX / "rcihp_extracted.cir").read_text()
MAGIC = (FIX / "rcihp_cflat.spice").read_text()
LOG = (FIX / "rcihp-kpex-log.txt").read_text()
SCH = (CASE / "rcihp.spice").read_text()
KIT = load_kit("ihp-sg13g2")
RC = KIT["rc"]
PORTS = "d g s vss pd cb ct".split()
HEAD = ".SUBCKT rcihp g d s cb vss pd ct sub!"
XMOS = ("X$4 d.P0.nSD g s.P0.nSD sub! sg13_hv_nmos w=1e-06 l=4.5e-07 as=3.4e-13\n"
        "+ ad=3.4e-13 ps=2.68e-06 pd=2.68e-06")
XTAP = "X$3 vss.P0.pSD sub! ptap1"
R22 = "Rext_22 d d.$1.Metal1 5.357"


def edit(old, new, text=PEX):
    assert old in text, old
    return text.replace(old, new)


def convert(text=PEX, ports=PORTS):
    return rc_kpex.convert(text, "rcihp", KIT, RC["taps"], ports)


def devices_of(text=PEX):
    _, _, info = convert(text)
    forms = rc_kpex.kit_forms(KIT)
    letters = {"mos": "M", "cap": "C", "diode": "D"}
    return [rc_kpex._norm(m, p, letters.get(forms.get(m.lower())))
            for m, p in info["devices_as_extracted"]]


def test_fixtures_say_where_they_came_from():
    for name in ("rcihp_pex.spice", "rcihp_extracted.cir", "rcihp_cflat.spice",
                 "rcihp-kpex-log.txt"):
        first = (FIX / name).read_text().splitlines()[0]
        assert "kept as a test input" in first and "2026-12-17" in first
        assert "mk_rcihp.py" in first


# --- the netlist converter ---------------------------------------------------------------------

def test_kpex_netlist_converts_to_the_kit_forms():
    body, ordered, info = convert()
    assert ordered == PORTS
    assert info["extracted_port_order"] == HEAD.split()[2:]
    assert info["taps_dropped"] == [{"instance": "X$3", "model": "ptap1", "tie": "vss.P0.pSD",
                                     "body": "sub!"}]
    assert "X1 ct cb cap_cmim w=3u l=3u" in body
    assert "X2 vss.n1 pd dantenna w=2u l=2u" in body
    assert ("X4 d.n1 g s.n1 vss.n1 sg13_hv_nmos w=1u l=0.45u ng=1 as=3.4e-13 ad=3.4e-13 "
            "ps=2.68e-06 pd=2.68e-06") in body
    assert not any("ptap1" in line for line in body)
    # every R and C kept, every node name free of kpex's '$' and the substrate's 'sub!'
    assert sum(l.startswith("R") for l in body) == 39
    assert sum(l.startswith("C") for l in body) == 46
    assert not any("$" in l or "sub!" in l for l in body)
    assert "Rext_22 d d.n3 5.357" in body


def test_element_counts_and_total_c_of_the_fixture():
    body, _, _ = convert()
    res, caps, total_c, _ = rc_extract.element_counts(body)
    values = [rc_extract.spice_number(l.split()[3]) for l in PEX.splitlines()
              if l.startswith("Cext")]
    assert (res, caps) == (39, 46) and len(values) == 46
    assert total_c == pytest.approx(sum(values), rel=1e-6, abs=0)
    assert total_c == pytest.approx(3.5323e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("old,new,reason", [
    (R22, R22 + " R", "cannot parse 'Rext_22 d d.$1.Metal1 5.357 R'"),        # a stray ' R'
    (R22, "Rext_22 d 17", "cannot parse 'Rext_22 d 17'"),
    (R22, "Rext_22 d d.$1.Metal1 1#7", "not a SPICE number: '1#7'"),
    (R22, "Rext_22 d d.$1.Metal1 -17", "value out of range"),
    (R22, "Rext_22 d d.$1.Metal1 0", "value out of range"),
    (R22, "Q1 d g s npn13G2", "cannot parse 'Q1 d g s npn13G2'"),
    (R22, ".include other.spice", "cannot parse '.include other.spice'"),
    (XTAP, "X$3 vss.P0.pSD sub! ptap1 w=", "not a SPICE number: '' in 'X$3"),
    (XTAP, "X$3 vss.P0.pSD sub! ptap1 w=1u w=2u", "cannot parse 'X$3"),
    (".ENDS rcihp", ".ENDS other", "unexpected '.ENDS other'"),
    (".ENDS rcihp", "", "no complete .subckt rcihp"),
    (HEAD, HEAD.replace("rcihp", "other"), "unexpected '.SUBCKT other"),
    ("Cext_1 cb ct.$4.TopMetal1 0.0576701f", "Cext_1 cb ct.$4.TopMetal1 0.0576701f\n"
     "Cext_2 a b 1f\nRext_1 c d 1", "two elements of the RC netlist have one name"),
])
def test_garbled_lines_fail_with_their_reason(old, new, reason):
    with pytest.raises(RCError, match=re.escape(reason)):
        convert(edit(old, new))


def test_cut_netlist_fails():
    lines = PEX.splitlines(keepends=True)
    with pytest.raises(RCError, match="no complete .subckt rcihp"):
        convert("".join(lines[:len(lines) // 2]))               # cut between two lines
    with pytest.raises(RCError, match=r"kpex netlist:48: cannot parse 'Cext_33 sub! d'"):
        convert(PEX[:len(PEX) // 2])                            # cut inside a line
    with pytest.raises(RCError, match="no complete .subckt rcihp"):
        convert("")


@pytest.mark.parametrize("old,new,reason", [
    ("X$1 ct cb cap_cmim w=3e-06 l=3e-06 m=1", "X$1 ct cb cap_cmim w=3e-06 l=3e-06 m=2",
     "device X1: m=2"),
    ("X$1 ct cb cap_cmim w=3e-06 l=3e-06 m=1", "X$1 ct cb cap_mom w=3e-06 l=3e-06",
     "model cap_mom is not a device of the kit file"),
    ("X$1 ct cb cap_cmim w=3e-06 l=3e-06 m=1", "X$1 ct cb cap_cmim w=3e-06",
     "parameters ['w']"),
    ("X$1 ct cb cap_cmim w=3e-06 l=3e-06 m=1", "X$1 ct cb cap_cmim w=3e-06 l=3e-06 ic=1",
     "parameters ['ic', 'l', 'w']"),
    ("X$1 ct cb cap_cmim", "X$1 ct cb sub! cap_cmim", "3 nodes, its form takes 2"),
    (XTAP, "X$3 vss.P0.pSD sub! vss ptap1", "tap X$3 (ptap1) has 3 nodes"),
])
def test_devices_the_kit_forms_cannot_carry_fail(old, new, reason):
    with pytest.raises(RCError, match=re.escape(reason)):
        convert(edit(old, new))


# --- ports -------------------------------------------------------------------------------------

def test_ports_are_mapped_by_name_into_the_schematic_order():
    body, ordered, info = convert(edit(HEAD, ".SUBCKT rcihp ct pd vss cb s d g sub!"))
    assert ordered == PORTS and info["extracted_port_order"][0] == "ct"


def test_a_port_missing_from_the_layout_fails():
    with pytest.raises(RCError, match=re.escape("schematic's ['pd'] not extracted")):
        convert(edit(HEAD, HEAD.replace(" pd ", " ")))


def test_a_port_missing_from_the_schematic_fails():
    with pytest.raises(RCError, match=re.escape("extracted ['ct'] not in the schematic")):
        convert(ports=PORTS[:-1])


def test_two_labels_joined_by_the_layout_fail():
    text = edit(HEAD, ".SUBCKT rcihp g d|s cb vss pd ct sub!")
    text = text.replace(" d ", " d|s ").replace(" s ", " d|s ").replace(" d.", " d|s.")
    with pytest.raises(RCError, match=re.escape("the layout joins the ports d and s into one "
                                                "net (kpex names it 'd|s')")):
        convert(text)


def test_substrate_without_a_tap_is_a_port_the_schematic_lacks():
    with pytest.raises(RCError, match=re.escape("extracted ['sub!'] not in the schematic")):
        convert(edit(XTAP + "\n", ""))


def test_unnamed_nets_are_written_without_dollar():
    body, _, _ = convert(edit(XMOS, XMOS.replace(" g s.", r" \$10 s.")))
    assert any(l.startswith("X4 d.n1 unnamed10 s.n1 ") for l in body)


def test_a_node_name_ngspice_cannot_read_fails():
    with pytest.raises(RCError, match="can't be written for ngspice"):
        convert(edit(R22, "Rext_22 d d;x.$0.Metal1 17"))


# --- devices against the kit's LVS extraction ------------------------------------------------

def test_devices_equal_the_lvs_extraction():
    lvs = rc_kpex.lvs_devices(LVS, "rcihp")
    assert sorted(m for m, _ in lvs) == ["cap_cmim", "dantenna", "ptap1", "sg13_hv_nmos"]
    rc_kpex.compare_devices(devices_of(), lvs)


@pytest.mark.parametrize("w,ok", [(1e-6 * (1 + 2e-6), False), (1e-6 * (1 - 2e-6), False),
                                  (1e-6 * (1 + 5e-7), True), (1e-6 * (1 - 5e-7), True)])
def test_mos_width_off_the_lvs_extraction_each_side(w, ok):
    text = edit(XMOS, XMOS.replace("w=1e-06", f"w={w!r}"))
    lvs = rc_kpex.lvs_devices(LVS, "rcihp")
    if ok:
        rc_kpex.compare_devices(devices_of(text), lvs)
    else:
        with pytest.raises(RCError, match=r"only in kpex's netlist: \['sg13_hv_nmos .*w="):
            rc_kpex.compare_devices(devices_of(text), lvs)


def test_diode_area_off_the_lvs_extraction_fails():
    text = edit("dantenna w=2e-06 l=2e-06", "dantenna w=2.1e-06 l=2e-06")
    with pytest.raises(RCError, match=r"only in the LVS extraction: \['dantenna area=4e-12"):
        rc_kpex.compare_devices(devices_of(text), rc_kpex.lvs_devices(LVS, "rcihp"))


def test_tap_missing_from_kpex_fails_the_device_comparison():
    # Without its tap the substrate is a port of its own: read the devices apart from the ports.
    _, devices, _ = rc_kpex.parse_kpex(edit(XTAP + "\n", ""), "rcihp")
    forms = rc_kpex.kit_forms(KIT)
    letters = {"mos": "M", "cap": "C", "diode": "D"}
    rc = [rc_kpex._norm(m, p, letters.get(forms.get(m.lower()))) for _, _, m, p in devices]
    with pytest.raises(RCError, match=r"only in kpex's netlist: none; only in the LVS "
                                      r"extraction: \['ptap1 '\]"):
        rc_kpex.compare_devices(rc, rc_kpex.lvs_devices(LVS, "rcihp"))


def test_lvs_extraction_garbled_fails():
    with pytest.raises(RCError, match="no .subckt rcihp"):
        rc_kpex.lvs_devices(LVS.replace("rcihp", "other"), "rcihp")
    with pytest.raises(RCError, match="cannot read 'Q"):
        rc_kpex.lvs_devices(LVS.replace("X$2 vss \\$4 ptap1", "Q$2 vss \\$4 pnp"), "rcihp")
    with pytest.raises(RCError, match="sizes missing"):
        rc_kpex.lvs_devices(LVS.replace(" W=1u", ""), "rcihp")


# --- R and C present ---------------------------------------------------------------------------

def test_no_resistor_or_no_capacitor_fails():
    for kind in ("R", "C"):
        text = "\n".join(l for l in PEX.splitlines() if not l.startswith(kind + "ext"))
        body, _, _ = convert(text)
        res, caps, _, _ = rc_extract.element_counts(body)
        assert (res if kind == "R" else caps) == 0
    # the check's own words (signoff/rc_kpex.py check) are tested on a real run


# --- connectivity (netgen with the kit's setup, about 0.1 s) -----------------------------------

def setup_file():
    return f"{pdk_root()}/ihp-sg13g2/{RC['netgen_setup']}"


def connectivity(tmp_path, text=PEX):
    body, ordered, _ = convert(text)
    net_of = rc_extract.merge_nodes(body, ordered)
    topo = rc_extract.topology("rcihp", ordered, body, net_of)
    return rc_extract.connectivity(topo, SCH, "rcihp", setup_file(), tmp_path / "conn")


def test_connectivity_of_the_fixture_matches_the_schematic(tmp_path):
    conn = connectivity(tmp_path)
    assert conn["pass"] and conn["netgen_final"] == "Circuits match uniquely.", conn["reasons"]


def test_a_resistor_joining_two_ports_is_a_short():
    body, ordered, _ = convert(edit(R22, R22 + "\nRext_99 d.$0.Metal1 s 0.1"))
    with pytest.raises(RCError, match="resistors join the ports d and s"):
        rc_extract.merge_nodes(body, ordered)


def test_gate_left_on_a_node_of_its_own_is_an_open(tmp_path):
    conn = connectivity(tmp_path, edit(XMOS, XMOS.replace(" g s.", " g.open s.")))
    assert not conn["pass"] and conn["netgen_final"] == "Top level cell failed pin matching."
    assert "unpaired pin in rcihp/rcihp: RC (no matching pin) vs schematic g" in conn["reasons"]


def test_mim_plates_swapped_fail_connectivity(tmp_path):
    conn = connectivity(tmp_path, edit("X$1 ct cb cap_cmim", "X$1 cb ct cap_cmim"))
    assert not conn["pass"] and conn["netgen_final"] == "Top level cell failed pin matching."
    assert "unpaired pin in rcihp/rcihp: RC cb vs schematic (no matching pin)" in conn["reasons"]


def test_diode_on_another_net_fails_connectivity(tmp_path):
    conn = connectivity(tmp_path, edit("X$2 sub! pd dantenna", "X$2 sub! d dantenna"))
    assert not conn["pass"] and conn["netgen_final"] == "Top level cell failed pin matching."
    assert "bad nets: RC [s, d, (no matching net)] vs schematic [d, s, pd]" in conn["reasons"]


# --- capacitance against the second estimate --------------------------------------------------

def fixture_caps():
    body, ordered, _ = convert()
    total, net_c, _ = rc_kpex.between_nets(body, rc_extract.merge_nodes(body, ordered))
    second_total, second_nets = rc_kpex.cap_totals(rc_kpex.magic_caps(MAGIC))
    return total, net_c, second_total, second_nets


def test_fixture_c_agrees_with_magic():
    total, net_c, second_total, second_nets = fixture_caps()
    assert second_total == pytest.approx(3.36891e-15, rel=1e-4, abs=0)
    assert total == pytest.approx(3.45684e-15, rel=1e-4, abs=0)    # C within vss left out
    ok, reasons, table = rc_kpex.judge_caps(total, net_c, second_total, second_nets, PORTS)
    assert ok and reasons == []
    assert [p for p in PORTS if table[p]["judged"]] == ["vss", "cb"]     # 1 fF or more
    assert table["vss"]["ratio"] == pytest.approx(1.0172, rel=1e-3)


@pytest.mark.parametrize("factor,ok", [(0.5, False), (2.0, False), (1 / 1.26, False),
                                       (1.26, False), (1 / 1.24, True), (1.24, True)])
def test_total_c_against_the_second_estimate_each_side(factor, ok):
    _, _, second_total, _ = fixture_caps()
    got_ok, reasons, _ = rc_kpex.judge_caps(second_total * factor, {}, second_total, {}, [])
    assert got_ok is ok
    if not ok:
        assert reasons == [f"total C {second_total * factor * 1e15:.4g} fF is {factor:.3g} x "
                           f"the second estimate's {second_total * 1e15:.4g} fF (allowed "
                           "1/1.25 to 1.25)"]


@pytest.mark.parametrize("factor,ok", [(1.55, False), (1 / 1.55, False), (1.45, True),
                                       (1 / 1.45, True)])
def test_one_net_off_the_second_estimate_fails_alone(factor, ok):
    total, net_c, second_total, second_nets = fixture_caps()
    net_c = dict(net_c, cb=second_nets["cb"] * factor)
    got_ok, reasons, table = rc_kpex.judge_caps(total, net_c, second_total, second_nets, PORTS)
    assert got_ok is ok
    if not ok:
        assert len(reasons) == 1 and reasons[0].startswith(f"net cb: C ")
        assert f"is {factor:.3g} x the second estimate's" in reasons[0]


def test_a_net_below_the_floor_is_not_judged():
    total, net_c, second_total, second_nets = fixture_caps()
    # pd: 0.34 fF against 0.22 fF (1.53 x), both under the 1 fF floor
    ok, _, table = rc_kpex.judge_caps(total, net_c, second_total, second_nets, PORTS)
    assert ok and table["pd"]["judged"] is False
    assert table["pd"]["kpex_f"] / table["pd"]["second_f"] == pytest.approx(1.530, rel=1e-3)
    # just at the floor it is judged, and fails
    net_c = dict(net_c, pd=1e-15)
    ok, reasons, _ = rc_kpex.judge_caps(total, net_c, second_total,
                                        dict(second_nets, pd=0.6e-15), PORTS)
    assert not ok and reasons[0].startswith("net pd: C 1 fF is 1.67 x")


def test_magic_c_netlist_garbled_or_empty_fails():
    line = next(l for l in MAGIC.splitlines() if l.endswith("**FLOATING"))
    with pytest.raises(RCError, match=re.escape(f"cannot parse '{line[:-10]}junk'")):
        rc_kpex.magic_caps(MAGIC.replace(line, line[:-10] + "junk"))
    with pytest.raises(RCError, match="no capacitor"):
        rc_kpex.magic_caps("\n".join(l for l in MAGIC.splitlines() if not l.startswith("C")))
    with pytest.raises(RCError, match="SPICE number"):
        rc_kpex.magic_caps(MAGIC.replace(" 0.17757f", " 0.177#57f"))


# --- kpex's warnings --------------------------------------------------------------------------

def test_fixture_log_warnings_are_on_the_allow_list():
    entries = rc_kpex.log_entries(LOG)
    found, refused = rc_kpex.judge_warnings(entries, RC["allowed_warnings"])
    assert refused == []
    assert [w["items"] for w in found] == [
        ["- cont_drw (Cont): 25 of 36 shapes are not within cont_nsd_con, cont_psd_con, "
         "cont_poly_con, cont_ntap_con, cont_ptap_con"],
        ["- dantenna terminal A on LVS layer dantenna_p: $2",
         "- ptap1 terminal WELL on LVS layer ptap1_sub: $3"]]
    assert rc_kpex.lvs_verdict(entries) == "no match"


WARN = "[2026-12-17 21:37:16,958] [WARNING]    "


def test_a_warning_off_the_allow_list_is_refused():
    log = LOG + WARN + "Something new happened\n  - on net pd\n"
    _, refused = rc_kpex.judge_warnings(rc_kpex.log_entries(log), RC["allowed_warnings"])
    assert refused == ["Something new happened - on net pd"]


def test_a_gate_terminal_without_a_node_is_refused_alone():
    item = "  - sg13_hv_nmos terminal G on LVS layer poly_con: g\n"
    log = LOG.replace("  - ptap1 terminal WELL on LVS layer ptap1_sub: $3\n",
                      "  - ptap1 terminal WELL on LVS layer ptap1_sub: $3\n" + item)
    _, refused = rc_kpex.judge_warnings(rc_kpex.log_entries(log), RC["allowed_warnings"])
    assert len(refused) == 1 and refused[0].endswith(item.strip())


def test_an_error_entry_is_refused():
    log = LOG + "[2026-12-17 21:37:17,000] [ERROR]    The netlist check failed\n"
    _, refused = rc_kpex.judge_warnings(rc_kpex.log_entries(log), RC["allowed_warnings"])
    assert refused == ["ERROR: The netlist check failed"]


def test_an_empty_log_cannot_be_judged():
    with pytest.raises(SignoffError, match="no log entry"):
        rc_kpex.log_entries("kpex printed nothing\n")


# --- the converted schematic for kpex's LVS step, the dispatch -------------------------------

def test_cdl_has_element_letters():
    cdl = rc_kpex.cdl_from_schematic(SCH, "rcihp", KIT)
    assert "MM1 d g s vss sg13_hv_nmos w=1u l=0.45u ng=1" in cdl
    assert "DPD vss pd dantenna w=2u l=2u" in cdl and "CC1 ct cb cap_cmim w=3u l=3u" in cdl
    with pytest.raises(SignoffError, match="not a device of the kit file"):
        rc_kpex.cdl_from_schematic(SCH.replace("dantenna", "schottky"), "rcihp", KIT)
    with pytest.raises(SignoffError, match="no .subckt other"):
        rc_kpex.cdl_from_schematic(SCH, "other", KIT)


def test_rc_extract_dispatches_on_the_kit_files_rc_section():
    assert rc_extract.rc_tool("ihp-sg13g2") == "kpex"
    assert rc_extract.rc_tool("sky130A") is None
    assert rc_extract.rc_tool("nokit") is None
    assert RC["version"] == "0.6.12" and RC["mode"] == "RC" and RC["threads"] == 1


def test_a_well_warning_passes_only_with_its_listed_item():
    good = LOG + WARN + ("The resistance network leaves out these wells, as the tech info has "
                         "no sheet resistance for them:\n  - NWell (LVS nwell_drw)\n")
    _, refused = rc_kpex.judge_warnings(rc_kpex.log_entries(good), RC["allowed_warnings"])
    assert refused == []
    bad = good.replace("  - NWell (LVS nwell_drw)", "  - Activ (LVS activ_drw)")
    _, refused = rc_kpex.judge_warnings(rc_kpex.log_entries(bad), RC["allowed_warnings"])
    assert len(refused) == 1 and refused[0].endswith("- Activ (LVS activ_drw)")


# --- a label-named internal net (the pixel's sn), C within one net ------------------------------

def test_a_label_on_an_internal_net_stays_an_internal_node():
    # rcihp's schematic with the drain as an internal net 'd' (the ports without d): kpex's port
    # d is then a label on that net, kept as the node d.
    sch_ports = [p for p in PORTS if p != "d"]
    body, ordered, info = rc_kpex.convert(PEX, "rcihp", KIT, RC["taps"], sch_ports, ["d"])
    assert ordered == sch_ports and info["label_nets"] == ["d"]
    assert any(l.startswith("X4 d.n1 g s.n1 ") for l in body)


def test_a_label_on_no_net_of_the_schematic_fails():
    sch_ports = [p for p in PORTS if p != "d"]
    with pytest.raises(RCError, match=re.escape("extracted ['d'] not in the schematic")):
        rc_kpex.convert(PEX, "rcihp", KIT, RC["taps"], sch_ports, ["other"])


def test_schematic_nets_and_pins_for_label_nets():
    pixel = (ROOT / "tests" / "cases" / "signoff_rc" / "pixel_schematic.spice").read_text()
    nets = rc_kpex.schematic_nets(pixel, "pixel")
    assert "sn" in nets and "vdd" not in nets
    text = rc_kpex.schematic_with_pins(pixel, "pixel", ["sn"])
    assert ".subckt pixel vdd vrst rst sh row col pd vss sn\n" in text
    assert rc_kpex.schematic_with_pins(pixel, "pixel", []) == pixel
    with pytest.raises(RCError, match="cannot add the label nets"):
        rc_kpex.schematic_with_pins(pixel.replace(".subckt pixel", ".subckt other"), "pixel",
                                    ["sn"])


def test_c_within_one_net_is_counted_apart():
    body = ["R1 vss vss.n1 1", "C1 vss vss.n1 2f", "C2 vss.n1 sn 3f", "C3 sn pd 1f"]
    net_of = rc_extract.merge_nodes(body, ["vss", "sn", "pd"])
    total, per, inside = rc_kpex.between_nets(body, net_of)
    # in fF: pytest.approx's default absolute tolerance (1e-12) would pass any farad value
    assert total * 1e15 == pytest.approx(4) and inside * 1e15 == pytest.approx(2)
    assert {n: c * 1e15 for n, c in per.items()} == pytest.approx({"vss": 3, "sn": 4, "pd": 1})


# --- the second estimate's Magic set-up ---------------------------------------------------------

def test_halved_sidewall_setup_halves_every_sidewall_rule_and_nothing_else(tmp_path):
    rcfile, halved = rc_kpex.halved_sidewall_rc(KIT, tmp_path)
    kit_dir = rc_kpex.magicrc(KIT).parent
    assert halved == 24 and rcfile.name == "ihp-sg13g2.magicrc"
    ours = (tmp_path / "ihp-sg13g2-extract.tech").read_text().splitlines()
    theirs = (kit_dir / "ihp-sg13g2-extract.tech").read_text().splitlines()
    assert len(ours) == len(theirs)
    changed = [(a, b) for a, b in zip(ours, theirs) if a != b]
    assert len(changed) == 24
    for a, b in changed:
        wa, wb = a.split(), b.split()
        assert wa[0] == wb[0] == "defaultsidewall" and wa[4:] == wb[4:]
        assert float(wa[3]) == pytest.approx(float(wb[3]) / 2, rel=1e-5)
    assert (tmp_path / "ihp-sg13g2.tech").read_text() == (kit_dir / "ihp-sg13g2.tech").read_text()
    text = rcfile.read_text()
    assert f"source {kit_dir}/ihp-sg13g2.tcl" in text
    assert "tech load [file dirname [file normalize [info script]]]/ihp-sg13g2.tech" in text


def test_halved_sidewall_setup_fails_on_a_kit_laid_out_otherwise(tmp_path, monkeypatch):
    fake = tmp_path / "kit"
    fake.mkdir()
    kit_dir = rc_kpex.magicrc(KIT).parent
    for name in ("ihp-sg13g2.magicrc", "ihp-sg13g2.tech"):
        shutil.copy(kit_dir / name, fake / name)
    for name in ("cifout", "cifin", "drc"):
        shutil.copy(kit_dir / f"ihp-sg13g2-{name}.tech", fake)
    (fake / "ihp-sg13g2-extract.tech").write_text("extract\nend\n")
    monkeypatch.setattr(rc_kpex, "magicrc", lambda kit: fake / "ihp-sg13g2.magicrc")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(SignoffError, match="no defaultsidewall rule"):
        rc_kpex.halved_sidewall_rc(KIT, run)
    (fake / "ihp-sg13g2-extract.tech").unlink()
    with pytest.raises(SignoffError, match="includes ihp-sg13g2-extract, not found"):
        rc_kpex.halved_sidewall_rc(KIT, run)


# --- the ihp-sg13g2 pixel's first GDS (kpex output kept in the fixtures) -----------------------

PIXEL_PEX = (FIX / "pixel_pex.spice").read_text()
PIXEL_PORTS = "vdd vrst rst sh row col pd vss".split()


def pixel_schematic():
    return rc_extract.schematic_text(KIT, "pixel", None)       # rendered from the kit file


def pixel_convert():
    sch = pixel_schematic()
    return rc_kpex.convert(PIXEL_PEX, "pixel", KIT, RC["taps"], PIXEL_PORTS,
                           rc_kpex.schematic_nets(sch, "pixel"))


def test_pixel_converts_with_sn_as_a_label_net():
    body, ordered, info = pixel_convert()
    assert info["extracted_port_order"] == "col vrst rst row sh sn vdd pd vss".split()
    assert ordered == PIXEL_PORTS and info["label_nets"] == ["sn"]
    assert info["taps_dropped"] == []                   # plain taps: no tap device
    res, caps, total, _ = rc_extract.element_counts(body)
    assert (res, caps) == (112, 391)
    assert "X2 vss.n1 sn cap_cmim w=7u l=7u" in body
    assert "X1 vss pd.n1 dantenna w=5u l=5u" in body
    # the benches find the devices by their gates and the follower by vdd, as for Magic's
    # split nets (<net>.n<k>), and the storage node by its name
    from benches import decks
    text = "\n".join([".subckt pixel " + " ".join(ordered)] + body + [".ends pixel"])
    found = decks.find_pixel_devices(text, KIT)
    assert {r: f["instance"] for r, f in found.items()} == {"rst": "x5", "sh": "x6",
                                                            "sf": "x4", "sel": "x3"}
    assert decks.pixel_sn_node(text) == "xpix.sn"


def test_pixel_devices_equal_its_lvs_extraction():
    _, _, info = pixel_convert()
    forms = rc_kpex.kit_forms(KIT)
    letters = {"mos": "M", "cap": "C", "diode": "D"}
    rc_kpex.compare_devices([rc_kpex._norm(m, p, letters.get(forms.get(m.lower())))
                             for m, p in info["devices_as_extracted"]],
                            rc_kpex.lvs_devices((FIX / "pixel_extracted.cir").read_text(),
                                                "pixel"))


def test_pixel_log_warnings_are_on_the_allow_list():
    entries = rc_kpex.log_entries((FIX / "pixel-kpex-log.txt").read_text())
    found, refused = rc_kpex.judge_warnings(entries, RC["allowed_warnings"])
    assert refused == [] and len(found) == 3
    assert found[1]["items"] == ["- NWell (LVS nwell_drw)"]
    assert rc_kpex.lvs_verdict(entries) == "match"


def pixel_caps(magic_fixture="pixel_cflat.spice"):
    body, ordered, info = pixel_convert()
    named = ordered + info["label_nets"]
    total, net_c, inside = rc_kpex.between_nets(body, rc_extract.merge_nodes(body, named))
    second = rc_kpex.cap_totals(rc_kpex.magic_caps((FIX / magic_fixture).read_text()))
    return total, net_c, inside, second, named


def test_pixel_c_against_magic_with_halved_sidewalls():
    total, net_c, inside, (second_total, second_nets), named = pixel_caps()
    assert total == pytest.approx(15.1586e-15, rel=1e-4, abs=0)
    assert inside == pytest.approx(1.9113e-15, rel=1e-4, abs=0)   # the substrate node is vss
    assert second_total == pytest.approx(14.8271e-15, rel=1e-4, abs=0)
    ok, reasons, table = rc_kpex.judge_caps(total, net_c, second_total, second_nets, named)
    assert ok, reasons
    assert [n for n in named if not table[n]["judged"]] == ["pd"]        # 0.52 / 0.81 fF
    assert all(0.95 < table[n]["ratio"] < 1.08 for n in named if table[n]["judged"])


def test_pixel_c_against_magic_as_shipped_fails_on_the_parallel_lines():
    # Magic 8.3.629's own rules count the sidewall coupling of the four parallel Metal1 lines
    # (row, sh, rst, vrst) twice: those nets come out 1.6 to 1.8 x kpex's.
    total, net_c, _, (second_total, second_nets), named = pixel_caps(
        "pixel_cflat_as_shipped.spice")
    ok, reasons, table = rc_kpex.judge_caps(total, net_c, second_total, second_nets, named)
    assert not ok
    assert [r.split(":")[0] for r in reasons] == ["total C 15.16 fF is 0.742 x the second "
                                                  "estimate's 20.44 fF (allowed 1/1.25 to 1.25)",
                                                  "net vrst", "net rst", "net sh", "net row"]


def test_pixel_connectivity_matches_with_sn_paired_by_name(tmp_path):
    body, ordered, info = pixel_convert()
    named = ordered + info["label_nets"]
    net_of = rc_extract.merge_nodes(body, named)
    sch = rc_kpex.schematic_with_pins(pixel_schematic(), "pixel", info["label_nets"])
    conn = rc_extract.connectivity(rc_extract.topology("pixel", named, body, net_of), sch,
                                   "pixel", setup_file(), tmp_path / "conn")
    assert conn["pass"] and conn["netgen_final"] == "Circuits match uniquely.", conn["reasons"]
    # the label sn on the follower's source net ($10) instead: paired by name, it fails
    def swap(word):
        net, dot, rest = word.partition(".")
        other = {"sn": "\\$10", "\\$10": "sn"}.get(net)
        return other + dot + rest if other else word
    moved = "\n".join(line if line.startswith(".SUBCKT") else
                      " ".join(swap(w) for w in line.split(" "))
                      for line in PIXEL_PEX.splitlines())
    assert "X$4 sn.P1.nSD \\$10.P0.GatPoly" in moved
    body, ordered, info = rc_kpex.convert(moved, "pixel", KIT, RC["taps"], PIXEL_PORTS,
                                          rc_kpex.schematic_nets(pixel_schematic(), "pixel"))
    assert info["label_nets"] == ["sn"]
    net_of = rc_extract.merge_nodes(body, named)
    conn = rc_extract.connectivity(rc_extract.topology("pixel", named, body, net_of), sch,
                                   "pixel", setup_file(), tmp_path / "conn2")
    assert not conn["pass"] and conn["netgen_final"] == "Top level cell failed pin matching."
    assert "unpaired pin in pixel/pixel: RC sn vs schematic (no matching pin)" in \
        conn["reasons"]


# --- resistors below the kit file's rc.min_resistance_ohm are merged -------------------------

def _nodes():
    return rc_kpex.Nodes()


@pytest.mark.parametrize("value, merged", [(0.999, True), (1.0, False), (1.001, False)])
def test_a_resistor_just_under_the_threshold_is_merged_and_one_at_it_is_kept(value, merged):
    elements = [("R", "R1", "a.1", "a.2", value), ("R", "R2", "a.2", "a", 20.0)]
    left, info = rc_kpex.merge_small_resistors(elements, _nodes(), ["a"], 1.0)
    assert (len(left) == 1) is merged and info["count"] == (1 if merged else 0)
    assert info["total_ohm"] == pytest.approx(value if merged else 0.0, abs=0)


def test_a_merged_resistor_keeps_the_port_name_in_either_order():
    for a, b in (("p", "p.3"), ("p.3", "p")):
        nodes = _nodes()
        left, _ = rc_kpex.merge_small_resistors([("R", "R1", a, b, 0.002)], nodes, ["p"], 1.0)
        assert left == [] and nodes.find("p.3") == "p" and nodes.find("p") == "p"


def test_a_tiny_resistor_between_two_ports_is_a_short_not_a_merge():
    with pytest.raises(RCError, match="joins the ports a and b"):
        rc_kpex.merge_small_resistors([("R", "R1", "a", "b", 0.002)], _nodes(), ["a", "b"], 1.0)


def test_a_capacitor_left_on_one_node_is_dropped_and_counted():
    elements = [("R", "R1", "n.1", "n.2", 0.01), ("C", "C1", "n.1", "n.2", 1e-18),
                ("C", "C2", "n.1", "m", 2e-18)]
    left, info = rc_kpex.merge_small_resistors(elements, _nodes(), ["n", "m"], 1.0)
    assert [e[1] for e in left] == ["C2"] and info["caps_dropped"] == 1


@pytest.mark.parametrize("value", [None, -0.1, "1", True])
def test_a_threshold_missing_or_garbled_fails(value):
    rc = {} if value is None else {"min_resistance_ohm": value}
    with pytest.raises(RCError, match="min_resistance_ohm"):
        rc_kpex.min_resistance(rc)


def test_the_kit_files_threshold_is_twenty_ohm():
    assert rc_kpex.min_resistance(load_kit("ihp-sg13g2")["rc"]) == 20.0
