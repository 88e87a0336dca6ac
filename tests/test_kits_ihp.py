"""The second kit file, kits/ihp-sg13g2.yaml: it loads; its corners pair the kit's three model
libraries as the kit file says, and every section it names is in its library under $PDK_ROOT;
model_lines gives one .lib line per library; the size set keeps every MOS at or above the kit's
minimum channel length for its kind (the kind read from the cells' templates)."""
import json
import re
from pathlib import Path

import pytest

from cells.render import render_cell
import yaml

from benches import loaded as ld
from conftest import ROOT
from kits.load import (CELLS, KitError, corner_names, corner_sections, library_file, load_kit,
                       model_lines, pdk_root)

NAME = "ihp-sg13g2"
IHP = load_kit(NAME)
MODELS = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
PAIRING = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "cap": "cap_wcs", "dio": "dio_ss"},
    "ff": {"mos": "mos_ff", "cap": "cap_bcs", "dio": "dio_ff"},
    "sf": {"mos": "mos_sf", "cap": "cap_typ", "dio": "dio_tt"},
    "fs": {"mos": "mos_fs", "cap": "cap_typ", "dio": "dio_tt"},
}
FILES = {"mos": "cornerMOShv.lib", "cap": "cornerCAP.lib", "dio": "cornerDIO.lib"}


def test_the_kit_file_loads_with_the_specifications_devices():
    assert IHP["kit"] == NAME and IHP["pdk_dir"] == NAME and IHP["supply_v"] == 3.3
    assert {k: IHP["devices"][k] for k in ("nmos", "pmos", "mim_cap")} == \
        {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "mim_cap": "cap_cmim"}
    assert IHP["devices"]["photodiode"] == "dantenna"


# --- the corner pairing ------------------------------------------------------------------------

def test_the_corner_pairing_is_exactly_the_kit_files():
    assert corner_names(IHP) == ["tt", "ss", "ff", "sf", "fs"]
    assert IHP["models"]["corners"] == PAIRING
    assert [lib["name"] for lib in IHP["models"]["libraries"]] == ["mos", "cap", "dio"]
    for corner, sections in PAIRING.items():
        assert [(lib["name"], sec) for lib, sec in corner_sections(IHP, corner)] == \
            list(sections.items())


@pytest.mark.parametrize("corner", list(PAIRING))
def test_model_lines_give_one_lib_line_per_library_with_the_paired_section(corner):
    lines = model_lines(IHP, corner).splitlines()
    assert lines == [f".lib {MODELS}/{FILES[lib]} {sec}" for lib, sec in PAIRING[corner].items()]


def test_an_unknown_corner_has_no_model_lines():
    with pytest.raises(KitError, match="no corner 'xx'"):
        model_lines(IHP, "xx")


@pytest.mark.parametrize("corner", list(PAIRING))
def test_every_section_the_kit_names_is_in_its_library(corner):
    for lib, section in corner_sections(IHP, corner):
        path = library_file(IHP, lib)
        assert Path(path).is_file(), path
        assert ld._section_lines(path, section), f"{path}: .lib {section} is empty"


def test_a_section_not_in_its_library_is_found_missing():
    lib = IHP["models"]["libraries"][2]
    with pytest.raises(ld.LibraryError, match="no complete section '.lib dio_xx'"):
        ld._section_lines(library_file(IHP, lib), "dio_xx")


@pytest.mark.parametrize("lib", ["mos", "cap"])
def test_every_section_has_its_mismatch_twin(lib):
    """The kit file says each mos and cap section has a twin <section><mismatch_suffix>."""
    suffix = IHP["models"]["mismatch_suffix"]
    entry = next(e for e in IHP["models"]["libraries"] if e["name"] == lib)
    missing = []
    for section in sorted({s[lib] for s in PAIRING.values()}):
        try:
            ld._section_lines(library_file(IHP, entry), section + suffix)
        except ld.LibraryError:
            missing.append(section + suffix)
    assert missing == [], f"{entry['file']} lacks {', '.join(missing)}"


def test_the_diode_library_has_no_mismatch_sections_as_the_kit_file_says():
    entry = next(e for e in IHP["models"]["libraries"] if e["name"] == "dio")
    for section in ("dio_tt", "dio_ss", "dio_ff"):
        with pytest.raises(ld.LibraryError):
            ld._section_lines(library_file(IHP, entry), section + IHP["models"]["mismatch_suffix"])


# --- the minimum channel length per device kind -------------------------------------------------

# The kit's own minimum L of its 3.3 V devices (its KLayout PCell parameters, techParams
# nmosHV_minL / pmosHV_minL), in um; the kit file's size set says the same.
MIN_L_UM = {"nmos": 0.45, "pmos": 0.40}
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
MOS_CALL = re.compile(r"mos\('(\w+)',.*?kind='(\w+)',\s*size=sizes\.(\w+)\)")


def test_the_minimum_lengths_are_the_kits_own():
    params = json.loads((Path(pdk_root()) / NAME / TECH_JSON).read_text())["techParams"]
    assert float(params["nmosHV_minL"].rstrip("u")) == MIN_L_UM["nmos"]
    assert float(params["pmosHV_minL"].rstrip("u")) == MIN_L_UM["pmos"]


def template_kinds():
    """{(cell, size key): {kind}} of every MOS the cells' templates write."""
    out = {}
    for cell in CELLS:
        text = (ROOT / "cells" / "templates" / f"{cell}.spice.j2").read_text()
        for _, kind, key in MOS_CALL.findall(text):
            out.setdefault((cell, key), set()).add(kind)
    return out


KINDS = template_kinds()


def test_device_kinds_are_read_from_the_templates():
    pmos = {k for k, kinds in KINDS.items() if kinds == {"pmos"}}
    nmos = {k for k, kinds in KINDS.items() if kinds == {"nmos"}}
    assert pmos == {("pixel", "rst"), ("pixel", "sh"), ("buffer", "ref"), ("buffer", "src"),
                    ("buffer", "sf"), ("cds_sample_hold", "swp")}
    assert nmos == {("pixel", "sf"), ("pixel", "sel"), ("bias_sink", "ref"),
                    ("bias_sink", "out"), ("cds_sample_hold", "swn")}
    assert len(KINDS) == len(pmos) + len(nmos)


def short_channels(kit, minima=MIN_L_UM):
    """[(cell, size key, l, minimum)] of every MOS size whose L is under its kind's minimum.
    A size without a numeric L is reported too (it can't be judged)."""
    out = []
    for (cell, key), kinds in sorted(KINDS.items()):
        minimum = max(minima[k] for k in kinds)
        l_um = kit["sizes"].get(cell, {}).get(key, {}).get("l")
        if not isinstance(l_um, (int, float)) or isinstance(l_um, bool) \
                or l_um < minimum - 1e-9:
            out.append((cell, key, l_um, minimum))
    return out


def with_l(kit, cell, key, l_um):
    kit = json.loads(json.dumps(kit))
    kit["sizes"][cell][key]["l"] = l_um
    return kit


def test_the_kits_size_set_keeps_every_minimum_length():
    assert short_channels(IHP) == []


@pytest.mark.parametrize("cell, key", sorted(KINDS))
def test_one_length_just_under_its_minimum_fails_alone(cell, key):
    minimum = max(MIN_L_UM[k] for k in KINDS[(cell, key)])
    assert short_channels(with_l(IHP, cell, key, round(minimum - 0.005, 6))) == \
        [(cell, key, round(minimum - 0.005, 6), minimum)]
    assert short_channels(with_l(IHP, cell, key, minimum)) == []       # at the minimum: inside
    assert short_channels(with_l(IHP, cell, key, minimum + 0.005)) == []


def test_an_nmos_length_that_is_only_a_pmos_minimum_fails():
    # 0.40 um is a PMOS's minimum, not an NMOS's: the kind decides.
    assert short_channels(with_l(IHP, "pixel", "sf", 0.40)) == [("pixel", "sf", 0.40, 0.45)]


@pytest.mark.parametrize("change", [lambda s: s.pop("l"), lambda s: s.update(l="0.45"),
                                    lambda s: s.update(l=None)])
def test_a_length_removed_or_garbled_fails(change):
    kit = json.loads(json.dumps(IHP))
    change(kit["sizes"]["pixel"]["sel"])
    assert [(c, k) for c, k, _, _ in short_channels(kit)] == [("pixel", "sel")]


@pytest.mark.parametrize("cell, key, l_um", [("pixel", "rst", 0.395), ("pixel", "sf", 0.445),
                                             ("cds_sample_hold", "swp", 0.395)])
def test_rendering_refuses_a_length_just_under_the_minimum(cell, key, l_um):
    """cells/render.py checks each MOS's L against the kit file's min_l_um for its kind."""
    kit = json.loads(json.dumps(IHP))
    render_cell(kit, cell)                                # the kit's own sizes render
    kit["sizes"][cell][key]["l"] = l_um
    with pytest.raises(KitError, match=r"\((n|p)mos\) L .* under the kit's least"):
        render_cell(kit, cell)


def test_the_kit_files_minimum_lengths_are_the_kits_own():
    assert IHP["min_l_um"] == MIN_L_UM