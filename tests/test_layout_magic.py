"""Build the real pixel layout with Magic (a few seconds): .mag and .gds are written, the ports
come out of extraction in .subckt order, and a run that cannot finish is an error.
"""
import json
import re
import subprocess
import sys

import pytest

import layout.build as build_mod
from conftest import ROOT
from flow.tools import ToolError, run
from kits.load import load_kit
from layout.build import build, magicrc
from layout.geometry import LayoutError
from cells.render import render_cell
from layout.pixel import SN


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    return out, build("sky130A", out)


def subckt_pins():
    """The pin order of the rendered pixel template (the LVS reference)."""
    text = render_cell(load_kit("sky130A"), "pixel")
    return next(l for l in text.splitlines() if l.startswith(".subckt pixel")).split()[2:]


def mag_labels(path):
    """[(name, layer, port index or 0)] from the labels section of a .mag file."""
    lines = path.read_text().splitlines()
    out = []
    for i, line in enumerate(lines):
        m = re.match(r"^[rf]label (\S+) .* (\S+)$", line)
        if m:
            port = re.match(r"^port (\d+) ", lines[i + 1]) if i + 1 < len(lines) else None
            out.append((m.group(2), m.group(1), int(port.group(1)) if port else 0))
    return out


def test_build_writes_mag_gds_and_figures(built):
    out, fig = built
    for name in ("pixel.tcl", "pixel.mag", "pixel.gds", "pixel-layout.json"):
        assert (out / name).is_file() and (out / name).stat().st_size > 0, name
    assert (out / "pixel.gds").read_bytes()[:4] == b"\x00\x06\x00\x02"   # GDS HEADER record
    data = json.loads((out / "pixel-layout.json").read_text())
    assert data["pd_area_um2"] == pytest.approx(25.0)
    assert data["area_um2"] == pytest.approx(data["width_um"] * data["height_um"], rel=1e-6)
    assert data["fill_factor"] == pytest.approx(data["pd_area_um2"] / data["area_um2"], abs=1e-4)
    assert fig["cell"] == "pixel"


def test_mag_holds_ports_in_order_sn_label_shield_and_mim(built):
    out, _ = built
    labels = mag_labels(out / "pixel.mag")
    ports = sorted((idx, name) for name, _, idx in labels if idx)
    assert [name for _, name in ports] == subckt_pins()
    assert [(layer, idx) for name, layer, idx in labels if name == SN] == [("locali", 0)]
    mag = (out / "pixel.mag").read_text()
    for layer in ("metal4", "metal3", "mimcap", "mimcapcontact", "nwell", "mvpdiff", "mvnsubdiff"):
        assert f"<< {layer} >>" in mag, layer


def test_extracted_subckt_line_has_the_port_order(built, tmp_path):
    out, _ = built
    (tmp_path / "pixel.mag").write_text((out / "pixel.mag").read_text())
    (tmp_path / "ext.tcl").write_text("load pixel\nselect top cell\nextract all\next2spice lvs\n"
                                      "ext2spice -o pixel.spice\nquit -noprompt\n")
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(load_kit("sky130A"))), "ext.tcl"],
        cwd=tmp_path, log=tmp_path / "ext.log", timeout=120)
    line = next(l for l in (tmp_path / "pixel.spice").read_text().splitlines()
                if l.startswith(".subckt pixel"))
    assert line.split()[2:] == subckt_pins()


def test_magic_stopping_early_is_an_error(tmp_path, monkeypatch):
    real = build_mod.script
    monkeypatch.setattr(build_mod, "script",
                        lambda d, header=(): real(d, header).replace("save pixel",
                                                                     'error "planted stop"'))
    with pytest.raises(LayoutError, match="Magic"):
        build("sky130A", tmp_path)


def test_missing_magic_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="magic"):
        build("sky130A", tmp_path)


def test_cli_unknown_kit_exits_nonzero(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "layout.build", "nokit", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 1
    assert "unknown kit 'nokit'" in proc.stderr
    assert not (tmp_path / "pixel.gds").exists()
