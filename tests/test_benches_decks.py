"""Deck rendering and the pixel-netlist checks (no simulator)."""
import re

import pytest

from benches import decks
from cells.render import render_cell
from conftest import CASES
from kits.load import load_kit

KIT = load_kit("sky130A")
PIXEL = render_cell(KIT, "pixel")
CASE = CASES / "benches"


@pytest.mark.parametrize("bench", decks.BENCHES)
@pytest.mark.parametrize("stage", decks.STAGES)
def test_deck_holds_corner_sources_and_every_expected_print(bench, stage):
    text = decks.render_deck(KIT, bench, stage, "ss", 85, "xpix.sn")
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$", text, re.M)
    assert "\n.temp 85\n" in text
    assert "\nICB vdd iref 3e-06\n" in text and "\nIBB ibp 0 3e-06\n" in text
    assert "\nVRST vrst 0 1.8\n" in text and "\nIPH pd 0 0\n" in text
    for name in decks.expected(bench, stage, "xpix.sn"):
        assert f"\nprint rastel_{name}\n" in text
    assert text.rstrip().endswith("echo rastel_done\n.endc\n.end")


def test_chain_gain_sweep_is_centred_on_the_operating_point():
    text = decks.render_deck(KIT, "chain_gain", "schematic", "tt", 27, "xpix.sn")
    assert "\ndc vrst 1.79 1.81 0.01\n" in text


def test_op_vectors_name_the_kit_devices():
    vectors = dict(decks.op_vectors(KIT, "chain_gain", "schematic"))
    assert vectors["sf_gm"] == "@m.xpix.xsf.msky130_fd_pr__nfet_g5v0d10v5[gm]"
    assert vectors["buf_sf_gm"] == "@m.xbuf.xsf.msky130_fd_pr__pfet_g5v0d10v5[gm]"
    assert decks.op_vectors(KIT, "chain_gain", "extracted") == []


def test_unknown_kit_form_is_an_error():
    kit = dict(KIT, kit="nokit")
    with pytest.raises(decks.DeckError):
        decks.op_vectors(kit, "chain_gain", "schematic")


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
