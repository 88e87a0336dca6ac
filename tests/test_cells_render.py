"""The renderer: every cell renders from the kit's size set, with no ideal element."""
import re

import jinja2
import pytest

from cells.render import render_cell
from kits.load import CELLS, load_kit

IDEAL = re.compile(r"^\s*[VIEFGHB]\w*\s", re.IGNORECASE | re.MULTILINE)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_renders_one_subckt_without_ideal_elements(cell):
    text = render_cell(load_kit("sky130A"), cell)
    assert text.count(".subckt") == 1 and text.count(".ends") == 1
    assert re.search(rf"^\.subckt {cell} ", text, re.MULTILINE)
    assert not IDEAL.search(text), "an ideal source or controlled source sits in a cell"


def test_pixel_ports_and_devices():
    text = render_cell(load_kit("sky130A"), "pixel")
    assert ".subckt pixel vdd vrst rst sh row col pd vss" in text
    assert "XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1" in text
    assert "XPD vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20" in text


def test_size_set_flows_into_netlist():
    kit = load_kit("sky130A")
    kit["sizes"]["bias_sink"]["out"]["l"] = 2.0
    text = render_cell(kit, "bias_sink")
    assert "XOUT col iref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1" in text


def test_missing_size_is_an_error():
    kit = load_kit("sky130A")
    del kit["sizes"]["pixel"]["sf"]
    with pytest.raises(jinja2.UndefinedError):
        render_cell(kit, "pixel")
