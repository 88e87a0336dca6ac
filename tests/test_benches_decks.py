"""Deck rendering, the pixel-netlist checks and the pixel's devices found by connection (no
simulator)."""
import re
from pathlib import Path

import pytest

from benches import decks
from cells.render import render_cell
from conftest import CASES
from kits.load import load_kit, pdk_root

KIT = load_kit("sky130A")
PIXEL = render_cell(KIT, "pixel")
CASE = CASES / "benches"
INFO = decks.pixel_info(PIXEL, KIT)


@pytest.mark.parametrize("deck", ["chain_gain", "bias_current", "independent_gain"])
@pytest.mark.parametrize("stage", decks.STAGES)
def test_deck_holds_corner_sources_marker_and_every_expected_print(deck, stage):
    text = decks.render_deck(KIT, deck, stage, "ss", 85, INFO)
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$", text, re.M)
    assert "\n.temp 85\n" in text
    assert "\nVMARK_COMBINED rastel_marker_combined 0 {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5}\n" in text
    assert "\nICB vdd iref 3e-06\n" in text and "\nIBB ibp 0 3e-06\n" in text
    for name in decks.expected(deck, INFO["sn_node"]):
        assert f"\nprint rastel_{name}\n" in text
    assert text.rstrip().endswith("echo rastel_done\n.endc\n.end")


def test_bench_decks_read_the_rendered_cells():
    for deck in ("chain_gain", "bias_current"):
        text = decks.render_deck(KIT, deck, "schematic", "tt", 27, INFO)
        for cell in ("pixel", "bias_sink", "buffer"):
            assert f"\n.include {cell}.spice\n" in text
        assert "\nVRST vrst 0 1.8\n" in text and "\nIPH pd 0 0\n" in text


def test_independent_deck_writes_its_own_chain_at_the_schematic_stage():
    text = decks.render_deck(KIT, "independent_gain", "schematic", "tt", 27, INFO)
    assert ".include" not in text and "XPIX" not in text and "bias_sink" not in text
    nmos, pmos = KIT["devices"]["nmos"], KIT["devices"]["pmos"]
    for line in (f"XSF vdd in sfo 0 {nmos} W=1 L=0.5 nf=1",
                 f"XSEL sfo row col 0 {nmos} W=1 L=0.5 nf=1",
                 f"XCBREF iref iref 0 0 {nmos} W=4 L=4 nf=1",
                 "VICOL col cbd 0", f"XCBOUT cbd iref 0 0 {nmos} W=4 L=4 nf=1",
                 f"XBREF ibp ibp vdd vdd {pmos} W=8 L=4 nf=1",
                 f"XBSRC out ibp vdd vdd {pmos} W=8 L=4 nf=1",
                 f"XBSF 0 col out out {pmos} W=4 L=0.5 nf=1",
                 "VIN in 0 DC 1.8 AC 1", "ac lin 1 1 1",
                 "let rastel_gain = real(v(out) / v(in))"):
        assert f"\n{line}\n" in text
    assert "\ndc " not in text


@pytest.mark.parametrize("stage", decks.STAGES)
def test_independent_deck_reads_the_column_current_at_the_sink_after_its_op(stage):
    # The ammeter sits in the sink's output device's drain, not in the column line that the
    # bias_current bench reads (VCOLM), and the figure is taken at the op point, before the .ac.
    text = decks.render_deck(KIT, "independent_gain", stage, "tt", 27, INFO)
    control = text[text.index("\n.control\n"):]
    lines = control.splitlines()
    assert "VCOLM" not in text and "\nVICOL col cbd 0\n" in text
    assert lines.index("op") < lines.index("let rastel_icol = i(vicol)") \
        < lines.index("print rastel_icol") < lines.index("ac lin 1 1 1")
    assert "icol" in decks.expected("independent_gain", None)


def test_independent_deck_takes_the_extracted_pixel_through_sh_with_reset_off():
    text = decks.render_deck(KIT, "independent_gain", "extracted", "tt", 27, INFO)
    assert "\n.include pixel.spice\n" in text
    assert "\nXPIX vdd vrst vdd 0 row col in 0 pixel\n" in text   # PMOS rst off (vdd), sh on (0 V)
    assert "\nVRST vrst 0 1.8\n" in text and "\nVIN in 0 DC 1.8 AC 1\n" in text
    assert "XSF " not in text and "XSEL " not in text


def test_independent_deck_follows_the_kit_sizes():
    kit = {**KIT, "sizes": {**KIT["sizes"], "bias_sink": {"ref": {"w": 1.0, "l": 4.0, "nf": 1},
                                                          "out": {"w": 1.0, "l": 2.0, "nf": 1}}}}
    text = decks.render_deck(kit, "independent_gain", "schematic", "tt", 27, INFO)
    assert f"\nXCBOUT cbd iref 0 0 {KIT['devices']['nmos']} W=1 L=2 nf=1\n" in text


def test_chain_gain_sweep_is_centred_on_the_operating_point():
    text = decks.render_deck(KIT, "chain_gain", "schematic", "tt", 27, INFO)
    assert "\ndc vrst 1.79 1.81 0.01\n" in text


def test_op_vectors_name_the_kit_devices():
    vectors = dict(decks.op_vectors(KIT, "chain_gain", INFO["devices"]))
    assert vectors["sf_gm"] == "@m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5[gm]"
    assert vectors["buf_sf_gm"] == "@m.xbuf.xsf.msky130_fd_pr__pfet_g5v0d10v5[gm]"
    rc = decks.pixel_devices((CASE / "pixel_rc.spice").read_text(), KIT)
    vectors = dict(decks.op_vectors(KIT, "chain_gain", rc))
    assert vectors["sf_gm"] == "@m.xpix.x2.msky130_fd_pr__nfet_g5v0d10v5[gm]"
    assert decks.op_vectors(KIT, "independent_gain", rc) == []


@pytest.mark.parametrize("key", ["op_vector", "op_params"])
def test_kit_without_its_ngspice_forms_is_an_error(key):
    kit = dict(KIT, kit="nokit", ngspice={k: v for k, v in KIT["ngspice"].items() if k != key})
    with pytest.raises(decks.DeckError, match=key):
        decks.render_deck(kit, "chain_gain", "schematic", "tt", 27, INFO)


def test_spiceinit_has_kit_lines_and_one_thread():
    assert decks.spiceinit(KIT).splitlines() == ["set ngbehavior=hsa", "set ng_nomodcheck",
                                                 "set num_threads=1"]


def test_run_name():
    assert decks.run_name("chain_gain", "schematic", "tt", 27) == "chain_gain-schematic-tt-27"
    assert decks.run_name("bias_current", "extracted", "ff", -20) == "bias_current-extracted-ff--20"


def test_pixel_ports_checked_in_order():
    assert decks.check_pixel(CASE / "pixel_rc.spice", PIXEL)
    assert decks.check_pixel(CASE / "pixel_renamed_devices.spice", PIXEL)  # continuation line
    with pytest.raises(decks.DeckError, match="by position"):
        decks.check_pixel(CASE / "pixel_ports_swapped.spice", PIXEL)


def test_missing_or_empty_pixel_netlist_is_an_error(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.check_pixel(tmp_path / "nothing.spice", PIXEL)
    (tmp_path / "empty.spice").write_text("* no subckt here\n")
    with pytest.raises(decks.DeckError):
        decks.check_pixel(tmp_path / "empty.spice", PIXEL)
    (tmp_path / "open.spice").write_text(".subckt pixel vdd vrst rst sh row col pd vss\n")
    with pytest.raises(decks.DeckError, match="no .ends"):
        decks.check_pixel(tmp_path / "open.spice", PIXEL)


def test_storage_node_found_only_where_named():
    assert decks.pixel_sn_node(PIXEL) == "xpix.sn"
    assert decks.pixel_sn_node((CASE / "pixel_rc.spice").read_text()) is None


# --- the pixel's devices, found by what they connect to ------------------------------------------

@pytest.mark.parametrize("text, want", [
    (PIXEL, {"sf": "xsf", "sel": "xsel", "rst": "xrst"}),
    ((CASE / "pixel_renamed_devices.spice").read_text(), {"sf": "x2", "sel": "x3", "rst": "x0"}),
    ((CASE / "pixel_rc.spice").read_text(), {"sf": "x2", "sel": "x3", "rst": "x0"}),
])
def test_pixel_devices_found_by_connection(text, want):
    assert decks.pixel_devices(text, KIT) == want


def test_pixel_devices_read_through_rc_node_suffixes():
    text = (".subckt pixel vdd vrst rst sh row col pd vss\n"
            "X0 a_1.t0 sn.t1 vdd.t0 vss.t0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
            "X2 col.t0 row.t0 a_1.t1 vss.t0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
            "X3 pd.t1 rst.t0 vrst.t0 vdd.t1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
            "X4 sn.t0 sh.t0 pd.t0 vdd.t2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n"
            ".ends pixel\n")
    assert decks.pixel_devices(text, KIT) == {"sf": "x0", "sel": "x2", "rst": "x3"}


@pytest.mark.parametrize("old, new, role", [
    ("X2 vdd sn sfo", "X2 vddx sn sfo", "sf"),            # no follower on vdd
    ("X3 sfo row col", "X3 sfo sn col", "sel"),           # no device gated by row
    ("X1 sn sh pd", "X1 sn rst pd", "rst"),               # two devices gated by rst
])
def test_pixel_device_missing_or_twice_is_an_error(old, new, role):
    text = (CASE / "pixel_renamed_devices.spice").read_text()
    assert old in text
    with pytest.raises(decks.DeckError, match=role):
        decks.pixel_devices(text.replace(old, new), KIT)


@pytest.mark.parametrize("old, new, role", [
    ("X0 pd rst vrst vdd sky130_fd_pr__pfet", "X0 pd rst vrst vss sky130_fd_pr__nfet", "rst"),
    ("X3 sfo row col vss sky130_fd_pr__nfet", "X3 sfo row col vdd sky130_fd_pr__pfet", "sel"),
])
def test_pixel_device_of_the_wrong_kind_is_an_error(old, new, role):
    text = (CASE / "pixel_renamed_devices.spice").read_text()
    assert old in text
    with pytest.raises(decks.DeckError, match=f"{role}.*the design's is a"):
        decks.pixel_devices(text.replace(old, new), KIT)


def test_pixel_devices_need_the_kit_line_order():
    kit = dict(KIT, spice=dict(KIT["spice"], mos="X{name} {d} {g} {s} {model} {b} W={w}"))
    with pytest.raises(decks.DeckError, match="spice.mos"):
        decks.pixel_devices(PIXEL, kit)


def test_independent_deck_connects_the_extracted_pixel_by_port_name():
    # The RC netlist follows the schematic's port order: a swap of rst and sh on the .subckt
    # line must still put the sample switch's gate at the supply and the reset's at 0 V.
    nets = {"vdd": "vdd", "vrst": "vrst", "rst": "0", "sh": "vdd", "row": "row", "col": "col",
            "pd": "in", "vss": "0"}
    order = ["vdd", "vrst", "rst", "sh", "row", "col", "pd", "vss"]
    swapped = ["vdd", "vrst", "sh", "rst", "row", "col", "pd", "vss"]
    assert decks.connect_by_name(order, nets) == "vdd vrst 0 vdd row col in 0"
    assert decks.connect_by_name(swapped, nets) == "vdd vrst vdd 0 row col in 0"
    with pytest.raises(decks.DeckError, match="no net for"):
        decks.connect_by_name(order + ["extra"], nets)
    with pytest.raises(decks.DeckError, match="no port for"):
        decks.connect_by_name(order[:-1], nets)


# --- the second kit: its .spiceinit and its op-point vectors -------------------------------------

IHP = load_kit("ihp-sg13g2")
IHP_SPICEINIT = Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def test_ihp_spiceinit_is_the_kits_own_file_unchanged_plus_one_thread():
    own = IHP_SPICEINIT.read_text()
    assert "osdi" in own and "num_threads" not in own
    text = decks.spiceinit(IHP)
    assert text == own.rstrip("\n") + "\nset num_threads=1\n"
    assert text.count("num_threads") == 1


def test_sky130A_spiceinit_has_no_file_of_the_kit():
    assert "spiceinit_file" not in KIT["models"]
    assert decks.spiceinit(KIT).count("set num_threads=1") == 1


def test_ihp_run_folder_holds_the_kits_spiceinit(tmp_path):
    folder = decks.run_folder(tmp_path / "run", IHP, tmp_path, None, [])
    assert (folder / ".spiceinit").read_text() == decks.spiceinit(IHP)


def test_ihp_spiceinit_with_the_kit_files_lines_after_the_kits_own():
    kit = dict(IHP, models=dict(IHP["models"], spiceinit=["set ng_nomodcheck"]))
    assert decks.spiceinit(kit).endswith(
        IHP_SPICEINIT.read_text().rstrip("\n") + "\nset ng_nomodcheck\nset num_threads=1\n")


@pytest.mark.parametrize("own", ["libs.tech/ngspice/.spiceinit_nokit", "libs.tech/ngspice"])
def test_a_spiceinit_file_that_does_not_exist_or_is_a_folder_fails(own):
    kit = dict(IHP, models=dict(IHP["models"], spiceinit_file=own))
    with pytest.raises(decks.DeckError, match="its .spiceinit is unreadable"):
        decks.spiceinit(kit)


def test_a_spiceinit_file_under_another_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(decks.DeckError, match="unreadable"):
        decks.spiceinit(IHP)


@pytest.mark.parametrize("path, kind, param, want", [
    ("xpix.xsf", "nmos", "gm", "@n.xpix.xsf.nsg13_hv_nmos[gm]"),
    ("xpix.xsf", "nmos", "gmbs", "@n.xpix.xsf.nsg13_hv_nmos[gmb]"),
    ("xsink.xout", "nmos", "vdsat", "@n.xsink.xout.nsg13_hv_nmos[vdss]"),
    ("xbuf.xsf", "pmos", "gds", "@n.xbuf.xsf.nsg13_hv_pmos[gds]"),
    ("xpix.xrst", "pmos", "vth", "@n.xpix.xrst.nsg13_hv_pmos[vth]"),
])
def test_ihp_op_vectors_use_the_psp_names(path, kind, param, want):
    assert decks.op_vector(IHP, path, kind, param) == want


def test_ihp_op_vectors_of_the_rendered_pixel():
    info = decks.pixel_info(render_cell(IHP, "pixel"), IHP)
    vectors = dict(decks.op_vectors(IHP, "chain_gain", info["devices"]))
    assert vectors["sf_gm"] == "@n.xpix.xsf.nsg13_hv_nmos[gm]"
    assert vectors["sf_gmbs"] == "@n.xpix.xsf.nsg13_hv_nmos[gmb]"
    assert vectors["rst_vth"] == "@n.xpix.xrst.nsg13_hv_pmos[vth]"
    assert vectors["buf_sf_gm"] == "@n.xbuf.xsf.nsg13_hv_pmos[gm]"
    assert all(v.startswith("@n.") for v in vectors.values())


@pytest.mark.parametrize("kit", [KIT, IHP], ids=["sky130A", "ihp-sg13g2"])
def test_every_parameter_the_decks_print_has_a_name_in_each_kit(kit):
    used = {param for pairs in decks.OP_POINT.values() for _, param in pairs} | {"vdsat"}
    assert used <= set(kit["ngspice"]["op_params"])


@pytest.mark.parametrize("param", ["gm", "gmbs", "gds", "vth", "vgs", "vds", "vdsat"])
def test_ihp_without_one_op_param_name_fails(param):
    names = {k: v for k, v in IHP["ngspice"]["op_params"].items() if k != param}
    kit = dict(IHP, ngspice=dict(IHP["ngspice"], op_params=names))
    with pytest.raises(decks.DeckError, match=f"no name for '{param}'"):
        decks.op_vector(kit, "xpix.xsf", "nmos", param)
    # The other names still resolve.
    other = next(p for p in IHP["ngspice"]["op_params"] if p != param)
    assert decks.op_vector(kit, "xpix.xsf", "nmos", other).startswith("@n.xpix.xsf.")


@pytest.mark.parametrize("key", ["op_vector", "op_params"])
@pytest.mark.parametrize("value", ["drop", None, {}, ""])
def test_ihp_without_its_op_forms_fails(key, value):
    forms = {k: v for k, v in IHP["ngspice"].items() if k != key}
    if value != "drop":
        forms[key] = value
    with pytest.raises(decks.DeckError, match=f"ngspice.{key}"):
        decks.op_vector(dict(IHP, ngspice=forms), "xpix.xsf", "nmos", "gm")


def test_ihp_without_an_ngspice_section_fails():
    kit = {k: v for k, v in IHP.items() if k != "ngspice"}
    with pytest.raises(decks.DeckError, match="ngspice.op_params"):
        decks.op_vector(kit, "xpix.xsf", "nmos", "gm")
