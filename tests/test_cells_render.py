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


# --- the second kit: the same templates, the kit's own device forms --------------------------------

from cells.render import TEMPLATES        # noqa: E402
from kits.load import KitError, known_kits  # noqa: E402

IHP = load_kit("ihp-sg13g2")


def test_ihp_pixel_device_lines():
    text = render_cell(IHP, "pixel")
    assert ".subckt pixel vdd vrst rst sh row col pd vss" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == [
        "XRST pd rst vrst vdd sg13_hv_pmos w=1u l=0.4u ng=1",
        "XSH sn sh pd vdd sg13_hv_pmos w=1u l=0.4u ng=1",
        "XSF vdd sn sfo vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "XSEL sfo row col vss sg13_hv_nmos w=1u l=0.45u ng=1",
        "XCSN vss sn cap_cmim w=7u l=7u",
        "XPD vss pd dantenna w=5u l=5u",
    ]


@pytest.mark.parametrize("cell", CELLS)
def test_ihp_cell_renders_one_subckt_without_ideal_elements(cell):
    text = render_cell(IHP, cell)
    assert text.count(".subckt") == 1 and text.count(".ends") == 1
    assert not IDEAL.search(text)


def test_the_same_four_templates_serve_both_kits():
    assert sorted(p.name for p in TEMPLATES.iterdir()) == sorted(f"{c}.spice.j2" for c in CELLS)
    assert not any(kit in p.name for p in TEMPLATES.iterdir() for kit in known_kits())


def _connections(kit, text):
    """[(instance, nodes before the model)] of every device line; the rest of each line, and
    comment lines naming the kit, left out."""
    models = set(kit["devices"].values())
    out = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            at = next(i for i, w in enumerate(words) if w in models)
            out.append((words[0], tuple(words[1:at])))
        elif not line.startswith("*"):
            out.append((line, ()))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_both_kits_render_the_same_circuit(cell):
    sky = load_kit("sky130A")
    assert _connections(sky, render_cell(sky, cell)) == _connections(IHP, render_cell(IHP, cell))


# (cell, size key, key dropped, the kit's form, the first instance written with that size)
@pytest.mark.parametrize("cell, key, drop, form, inst", [
    ("pixel", "pd", "w", "diode", "pd"), ("pixel", "pd", "l", "diode", "pd"),
    ("pixel", "csn", "l", "cap", "csn"), ("pixel", "rst", "w", "mos", "rst"),
    ("cds_sample_hold", "cap", "w", "cap", "cr"),
])
def test_ihp_size_missing_a_key_its_form_needs_fails_naming_it(cell, key, drop, form, inst):
    kit = load_kit("ihp-sg13g2")
    del kit["sizes"][cell][key][drop]
    with pytest.raises(KitError, match=rf"spice\.{form} needs '{drop}'.* of {inst} "):
        render_cell(kit, cell)


def test_ihp_mos_size_without_its_length_fails_naming_the_device():
    """A MOS's L is checked against the kit's least length before the line is written."""
    kit = load_kit("ihp-sg13g2")
    del kit["sizes"]["buffer"]["sf"]["l"]
    with pytest.raises(KitError, match=r"sf \(pmos\) L None um .*not a number"):
        render_cell(kit, "buffer")


def test_ihp_photodiode_sized_as_on_sky130A_fails():
    kit = load_kit("ihp-sg13g2")
    kit["sizes"]["pixel"]["pd"] = {"area": 25.0, "perim": 20.0}      # sky130A's size keys
    with pytest.raises(KitError, match=r"spice\.diode needs 'w'"):
        render_cell(kit, "pixel")


def test_ihp_size_without_nf_takes_one_finger_and_an_extra_key_is_ignored():
    kit = load_kit("ihp-sg13g2")
    del kit["sizes"]["pixel"]["sf"]["nf"]
    kit["sizes"]["pixel"]["sel"]["area"] = 3.0
    text = render_cell(kit, "pixel")
    assert "XSF vdd sn sfo vss sg13_hv_nmos w=1u l=0.45u ng=1" in text
    assert "XSEL sfo row col vss sg13_hv_nmos w=1u l=0.45u ng=1" in text
