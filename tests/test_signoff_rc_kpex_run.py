"""RC extraction with klayout-pex on ihp-sg13g2, real runs: the whole check (python3 -m
signoff.rc_extract ihp-sg13g2 ...) on the small test cell rcihp that
tests/cases/signoff_rc_ihp/mk_rcihp.py draws with the kit's PCells (about 15 s a run), its RC
netlist in ngspice with the kit's models, the layout faults the check must catch, the runs that
can't start, and kpex against Magic on two wire cells (mk_wires.py). The kpex venv is made by
flow/kpex_env.py when it is missing (about 30 s, once)."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from benches import decks, ngspice
from conftest import CASES, ROOT, path_without
from flow import kpex_env
from kits.load import load_kit, model_lines
from signoff import rc_extract, rc_kpex

CASE = CASES / "signoff_rc_ihp"
KIT = load_kit("ihp-sg13g2")
RC = KIT["rc"]


@pytest.fixture(scope="module")
def venv():
    exe, _ = kpex_env.ensure(RC["package"], str(RC["version"]), str(RC["python"]))
    return exe.parent.parent


def draw(folder, *faults, script="mk_rcihp.py", cell="rcihp"):
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    args = [sys.executable, str(CASE / script)] + \
        ([cell] if script == "mk_wires.py" else []) + [str(gds)] + list(faults)
    subprocess.run(args, check=True, capture_output=True)
    return folder


def kit_keeping_every_resistor(name, path=None):
    """The kit with rc.min_resistance_ohm 0: these runs test the extraction of kpex's whole
    resistor network on the small cell (every resistor of rcihp is below the kit's 20 ohm, whose
    merging test_the_kits_threshold_merges_every_resistor_of_rcihp shows)."""
    kit = load_kit(name, path)
    kit["rc"] = dict(kit["rc"], min_resistance_ohm=0.0)
    return kit


def extract(tmp, layout, venv, reference=CASE / "rcihp.spice", keep_every_resistor=True):
    out = tmp / "signoff"
    with pytest.MonkeyPatch.context() as mp:
        if keep_every_resistor:
            mp.setattr(rc_kpex, "load_kit", kit_keeping_every_resistor)
        result = rc_kpex.check("ihp-sg13g2", "rcihp", layout, out, tmp / "run", reference, venv)
    from signoff.report import exit_code
    report = json.loads((out / "rcihp-rc.json").read_text())
    assert report["summary"] == result["summary"]
    return exit_code(result), report, out


@pytest.fixture(scope="module")
def good(tmp_path_factory, venv):
    tmp = tmp_path_factory.mktemp("rcihp")
    code, report, out = extract(tmp, draw(tmp / "layout"), venv)
    return code, report, out


def test_rcihp_passes_with_counts_ports_and_warnings(good):
    code, report, out = good
    assert code == 0, report["summary"]
    assert report["pass"] and report["ports"] == "d g s vss pd cb ct".split()
    assert report["resistors"] == 39 and report["capacitors"] == 46
    assert report["tool"].startswith("kpex 0.6.12, klayout 0.30.")
    assert "magic 8.3.629 (defaultsidewall halved, 24 rules)" in report["tool"]
    assert report["connectivity"]["netgen_final"] == "Circuits match uniquely."
    assert report["taps_dropped"] == [{"instance": "X$3", "model": "ptap1",
                                       "tie": "vss.P0.pSD", "body": "sub!"}]
    assert report["kpex"]["left_out"] == [{"layer": "cont_drw", "name": "Cont", "count": 25,
                                           "of": 36, "nets": {"pd": 25}}]
    assert report["ports_without_pin_shape"] == ["g", "pd", "cb", "ct"]
    assert report["cap_check"]["pass"]
    ratio = report["total_cap_between_nets_f"] / report["second_estimate_total_cap_f"]
    assert 1 / 1.1 < ratio < 1.1
    assert report["kit_version"].startswith("ihp-sg13g2: ") and report["commit"]
    text = (out / "rcihp-rc.spice").read_text()
    assert ".subckt rcihp d g s vss pd cb ct\n" in text and text.rstrip().endswith(".ends rcihp")
    assert "$" not in text.split(".subckt")[1]


def test_the_kits_threshold_merges_every_resistor_of_rcihp(tmp_path, venv):
    # With the kit file's own rc.min_resistance_ohm (20 ohm) every resistor of the small cell is
    # merged: the check then finds no R element and fails, never passes a C-only netlist.
    code, report, _ = extract(tmp_path, draw(tmp_path / "layout"), venv,
                              keep_every_resistor=False)
    assert code == 1 and "no R element in the extracted netlist" in report["summary"]


def op_drain_current(folder, netlist_text):
    """The drain current (A) of rcihp's NMOS at VGS 1.5 V, VDS 1 V, tt 27 C, in ngspice with the
    kit's models; the log must hold no error or warning."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rcihp.spice").write_text(netlist_text)
    (folder / ".spiceinit").write_text(decks.spiceinit(KIT))
    (folder / ngspice.DECK).write_text("\n".join([
        "* rcihp op check", model_lines(KIT, "tt"), ".include rcihp.spice",
        "Xdut d g 0 0 pd cb 0 rcihp", "VD d 0 1.0", "VG g 0 1.5", "VPD pd 0 1.0",
        "VCB cb 0 1.0", ".control", "op", "print -i(vd)", "echo rastel_done", ".endc", ".end",
        ""]))
    text = ngspice.run_text(folder, KIT, timeout=120)
    assert ngspice.problems(text, ngspice.harmless_warnings(KIT)) == []
    assert "rastel_done" in text
    line = next(l for l in text.splitlines() if l.strip().startswith("-i(vd) ="))
    return float(line.split("=")[1])


def test_rc_netlist_runs_in_ngspice_with_the_kit_models(good, tmp_path):
    _, _, out = good
    rc = op_drain_current(tmp_path / "rc", (out / "rcihp-rc.spice").read_text())
    sch = op_drain_current(tmp_path / "sch", (CASE / "rcihp.spice").read_text())
    assert 50e-6 < sch < 200e-6
    # the wires to the pins of d and s and the contacts add about 14 ohm in series with a
    # channel of about 10 kohm: about 0.1 % less current
    assert rc < sch and rc == pytest.approx(sch, rel=0.01)


def test_drain_and_source_shorted_in_the_layout_fail(tmp_path, venv):
    out = tmp_path / "signoff"
    out.mkdir()
    (out / "rcihp-rc.spice").write_text("* stale netlist from an earlier run\n")
    code, report, out = extract(tmp_path, draw(tmp_path / "layout", "--short-d-s"), venv)
    assert code == 1 and not report["pass"]
    # With a pin under each label kpex keeps both ports, joined by the wire's resistors (without
    # pins it names the one net 'd|s': test_signoff_rc_kpex.py)
    assert report["summary"] == "RC netlist FAIL: resistors join the ports d and s into one net"
    assert not (out / "rcihp-rc.spice").exists()


def test_gate_contact_left_out_in_the_layout_fails(tmp_path, venv):
    code, report, out = extract(tmp_path, draw(tmp_path / "layout", "--open-gate"), venv)
    assert code == 1 and not report["pass"]
    assert "ports by name: schematic's ['g'] not extracted" in report["summary"]
    assert not (out / "rcihp-rc.spice").exists()


def test_a_device_the_schematic_lacks_fails_connectivity(tmp_path, venv):
    # The schematic without the photodiode: the layout's dantenna is a device too many.
    ref = tmp_path / "no_diode.spice"
    ref.write_text("".join(l for l in (CASE / "rcihp.spice").read_text().splitlines(True)
                           if not l.startswith("XPD ")))
    code, report, _ = extract(tmp_path, draw(tmp_path / "layout"), venv, reference=ref)
    assert code == 1 and "connectivity differs from the schematic" in report["summary"]
    assert any("device counts differ" in r or "dantenna" in r
               for r in report["connectivity"]["reasons"]), report["connectivity"]["reasons"]


def test_missing_gds_cannot_run(tmp_path, venv):
    (tmp_path / "layout").mkdir()
    code, report, _ = extract(tmp_path, tmp_path / "layout", venv)
    assert code == 2 and "GDS not found" in report["summary"]


def test_missing_venv_cannot_run(tmp_path):
    code, report, _ = extract(tmp_path, draw(tmp_path / "layout"), tmp_path / "no-venv")
    assert code == 2
    assert "kpex not installed: no " in report["summary"] and "flow.kpex_env" in report["summary"]


def fake_kpex(folder, body):
    exe = folder / "bin" / "kpex"
    exe.parent.mkdir(parents=True)
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(0o755)
    return folder


def test_kpex_of_another_version_cannot_run(tmp_path):
    venv = fake_kpex(tmp_path / "venv", 'echo "kpex 0.0.1"\n')
    code, report, _ = extract(tmp_path, draw(tmp_path / "layout"), venv)
    assert code == 2
    assert "kpex 0.0.1 installed, the kit file pins 0.6.12" in report["summary"]


def test_kpex_that_fails_cannot_run(tmp_path):
    venv = fake_kpex(tmp_path / "venv",
                     'if [ "$1" = --version ]; then echo "kpex 0.6.12"; exit 0; fi\nexit 3\n')
    code, report, _ = extract(tmp_path, draw(tmp_path / "layout"), venv)
    assert code == 2 and "exited 3" in report["summary"]


def test_magic_missing_cannot_run(tmp_path, venv, monkeypatch):
    layout = draw(tmp_path / "layout")
    monkeypatch.setenv("PATH", path_without(tmp_path, "magic", keep=("netgen", "klayout")))
    code, report, _ = extract(tmp_path, layout, venv)
    assert code == 2 and "tool not found on PATH: magic" in report["summary"]


def test_rc_extract_hands_ihp_to_kpex(tmp_path, venv, monkeypatch):
    # Through the make target's command line, with relative paths as make gives them: the
    # default venv, the kit file's rc: section.
    draw(tmp_path / "layout")
    shutil.copy(CASE / "rcihp.spice", tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(rc_kpex, "load_kit", kit_keeping_every_resistor)
    code = rc_extract.main(["ihp-sg13g2", "rcihp", "--layout", "layout", "--out", "signoff",
                            "--reference", "rcihp.spice", "--run-dir", "run"])
    report = json.loads((tmp_path / "signoff" / "rcihp-rc.json").read_text())
    assert code == 0 and report["tool"].startswith("kpex 0.6.12"), report["summary"]
    assert (tmp_path / "signoff" / "rcihp-rc.spice").is_file()


def test_pixel_rc_netlist_runs_like_the_schematic_pixel(tmp_path):
    # The first GDS of the pixel (kpex output kept in the fixtures), converted as the check
    # does: reset on (RST and SH low), row selected, 3 uA out of col, tt 27 C.
    from signoff import rc_extract as rx
    sch = rx.schematic_text(KIT, "pixel", None)
    body, ordered, _ = rc_kpex.convert(
        (ROOT / "tests" / "fixtures" / "signoff_rc_ihp" / "pixel_pex.spice").read_text(),
        "pixel", KIT, RC["taps"], rx.subckt(sch, "pixel")[0], rc_kpex.schematic_nets(sch, "pixel"))
    rc_text = "\n".join([f".subckt pixel {' '.join(ordered)}"] + body + [".ends pixel", ""])
    figures = {}
    for name, text in (("rc", rc_text), ("sch", sch)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "pixel.spice").write_text(text)
        (folder / ".spiceinit").write_text(decks.spiceinit(KIT))
        (folder / ngspice.DECK).write_text("\n".join([
            "* pixel op check", model_lines(KIT, "tt"), ".include pixel.spice",
            "Xpix vdd vrst rst sh row col pd 0 pixel", "VDD vdd 0 3.3", "VRST vrst 0 3.0",
            "VRS rst 0 0", "VSH sh 0 0", "VROW row 0 3.3", "ICOL col 0 3u", ".control", "op",
            "print v(col) v(xpix.sn)", "echo rastel_done", ".endc", ".end", ""]))
        log = ngspice.run_text(folder, KIT, timeout=120)
        assert ngspice.problems(log, ngspice.harmless_warnings(KIT)) == []
        figures[name] = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in
                         log.splitlines() if l.startswith("v(")}
    assert figures["sch"]["v(xpix.sn)"] == pytest.approx(3.0, abs=1e-3)
    assert figures["rc"]["v(xpix.sn)"] == pytest.approx(3.0, abs=1e-3)
    assert 1.5 < figures["sch"]["v(col)"] < 2.5
    # the wires' resistance in the column path: well under a millivolt at 3 uA
    assert figures["rc"]["v(col)"] == pytest.approx(figures["sch"]["v(col)"], abs=1e-3)
    assert figures["rc"]["v(col)"] != figures["sch"]["v(col)"]


# --- kpex against Magic on two wire cells -------------------------------------------------------

def wire_caps(tmp_path, cell, venv):
    """kpex's and Magic's (as shipped, sidewall halved) capacitors of a wire cell, each as
    {frozenset(nodes): farad} with the substrate named 'sub'."""
    layout = draw(tmp_path / "layout", script="mk_wires.py", cell=cell)
    folder = tmp_path / "kpex"
    shutil.copytree(layout, folder)
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(f".subckt {cell} a b\n.ends {cell}\n")
    paths = rc_kpex.run_kpex(rc_kpex.kpex_exe(venv), KIT, RC, cell, folder / f"{cell}.gds", cdl,
                             folder)
    _, _, elements = rc_kpex.parse_kpex(paths["netlist"].read_text(), cell)

    def key(a, b):
        return frozenset(n.split(".")[0].replace("sub!", "sub") for n in (a, b))
    out = {"kpex": {}}
    for kind, _, a, b, value in elements:
        if kind == "C":
            out["kpex"][key(a, b)] = out["kpex"].get(key(a, b), 0.0) + value
    for name, halve in (("magic", False), ("half", True)):
        _, caps = rc_kpex.run_magic_c(KIT, cell, layout, tmp_path / name, halve)
        out[name] = {key(a, b): v for a, b, v in caps}
    return out


def test_kpex_counts_a_coupling_once(tmp_path, venv):
    # Stacked plates: the Metal2 plate's C to the substrate is its fringe alone; had kpex
    # counted the coupling again to ground it would exceed the coupling.
    caps = wire_caps(tmp_path, "plates", venv)
    ab, b_sub = frozenset({"a", "b"}), frozenset({"b", "sub"})
    assert caps["kpex"][ab] == pytest.approx(6.7225e-15, rel=1e-3, abs=0)
    assert caps["kpex"][b_sub] < 0.25 * caps["kpex"][ab]
    for name in ("magic", "half"):
        assert set(caps[name]) == set(caps["kpex"])
        for pair, value in caps["kpex"].items():
            assert caps[name][pair] == pytest.approx(value, rel=1e-3, abs=0), (name, pair)


def test_magic_as_shipped_doubles_the_sidewall_coupling(tmp_path, venv):
    # Two Metal1 lines 10 um long, 0.22 um apart: 1.690 fF in Magic 8.3.629 as shipped (the
    # kit's rule in full, 28.735 aF/um / (0.22 - 0.057) um, would be 1.763 fF), half of it with
    # the rule halved, 0.881 fF in kpex; the lines' C to the substrate is the same in all three.
    caps = wire_caps(tmp_path, "lines", venv)
    ab, a_sub = frozenset({"a", "b"}), frozenset({"a", "sub"})
    assert caps["magic"][ab] == pytest.approx(1.69029e-15, rel=1e-4, abs=0)
    assert caps["half"][ab] == pytest.approx(caps["magic"][ab] / 2, rel=1e-3, abs=0)
    assert caps["kpex"][ab] == pytest.approx(0.881442e-15, rel=1e-4, abs=0)
    assert caps["kpex"][ab] / caps["half"][ab] == pytest.approx(1.043, rel=1e-3)
    assert caps["half"][a_sub] == caps["magic"][a_sub]
    assert caps["kpex"][a_sub] == pytest.approx(caps["magic"][a_sub], rel=0.01, abs=0)
