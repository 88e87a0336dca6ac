"""RC extraction: the post-processing of Magic's netlist (fast, on netlists written here), and
one real Magic run on a small test cell (tests/cases/signoff_rc/rcdemo.mag, under a second)."""
import json
import re
import shutil

import pytest

from conftest import CASES
from signoff import rc_extract
from signoff.rc_extract import RCError, postprocess

CASE = CASES / "signoff_rc"
RAW = (CASE / "pixel_raw.spice").read_text()
EXT = (CASE / "pixel_raw-ext-header.txt").read_text()
SCH = (CASE / "pixel_schematic.spice").read_text()
FLAT = "pixel_rcflat"


def run(raw=RAW, ext=EXT, sch=SCH):
    return postprocess(raw, ext, FLAT, "pixel", sch)


def test_good_netlist_passes_with_counts_units_and_ports():
    text, summary = run()
    assert summary["resistors"] == 11 and summary["capacitors"] == 6
    assert summary["total_cap_f"] == pytest.approx(2.81e-15)
    assert summary["net_cap_f"]["sn"] == pytest.approx(0.66e-15)
    assert summary["ports"] == "vdd vrst rst sh row col pd vss".split()
    assert ".subckt pixel vdd vrst rst sh row col pd vss\n" in text
    assert "pixel_rcflat" not in text and text.rstrip().endswith(".ends pixel")
    assert "X4 vss.t0 pd.t2 sky130_fd_pr__diode_pw2nd_05v5 perim=20 area=25" in text
    assert summary["unit_fixes"] == 2
    # the continuation line was joined into its device
    assert "ps=2.58 w=1 l=0.5" in text.split("X2 ")[1].splitlines()[0]


def test_ext_unit_factors_read_from_parameters_line():
    assert rc_extract.ext_unit_factors(EXT) == {
        "sky130_fd_pr__diode_pw2nd_05v5": {"area": 1e12, "perim": 1e6}}


def test_diode_units_left_unfixed_fail():
    ext = EXT.replace("parameters sky130_fd_pr__diode_pw2nd_05v5 a=area*1e+12 p=perim*1e+06\n", "")
    with pytest.raises(RCError, match="diode"):
        run(ext=ext)


@pytest.mark.parametrize("area,ok", [("2.55e+13", True), ("2.45e+13", True),
                                     ("2.56e+13", False), ("2.44e+13", False)])
def test_diode_area_tolerance_each_side(area, ok):
    raw = RAW.replace("area=2.5e+13", f"area={area}")
    if ok:
        run(raw=raw)
    else:
        with pytest.raises(RCError, match="area"):
            run(raw=raw)


@pytest.mark.parametrize("w,ok", [("1.0099", True), ("0.9901", True), ("1.0101", False),
                                  ("0.9899", False)])
def test_one_mos_width_off_while_the_others_match(w, ok):
    raw = RAW.replace("ps=2.58 w=1 l=0.5\nX1", f"ps=2.58 w={w} l=0.5\nX1", 1)
    assert raw != RAW
    if ok:
        run(raw=raw)
    else:
        with pytest.raises(RCError, match="'w'"):
            run(raw=raw)


def test_no_resistor_fails():
    raw = "\n".join(l for l in RAW.splitlines() if not l.startswith("R"))
    with pytest.raises(RCError, match="no R"):
        run(raw=raw)


def test_no_capacitor_fails():
    raw = "\n".join(l for l in RAW.splitlines() if not l.startswith("C"))
    with pytest.raises(RCError, match="no C"):
        run(raw=raw)


@pytest.mark.parametrize("header", [
    ".subckt pixel_rcflat vrst vdd rst sh row col pd vss",        # first two swapped
    ".subckt pixel_rcflat vdd vrst rst sh row col vss pd",        # last two swapped
    ".subckt pixel_rcflat vdd vrst rst sh row col pd",            # one missing
    ".subckt pixel_rcflat vdd vrst rst sh row col pd vss sn",     # one extra
])
def test_wrong_port_order_fails(header):
    raw = RAW.replace(".subckt pixel_rcflat vdd vrst rst sh row col pd vss", header)
    with pytest.raises(RCError, match="port order"):
        run(raw=raw)


def test_missing_subckt_or_ends_fails():
    with pytest.raises(RCError, match="no '.subckt pixel_rcflat'"):
        run(raw=RAW.replace("pixel_rcflat", "other"))
    with pytest.raises(RCError, match="no .ends"):
        run(raw=RAW.replace(".ends", ""))
    with pytest.raises(RCError, match="no '.subckt pixel_rcflat'"):
        run(raw="")


def test_garbled_lines_fail():
    with pytest.raises(RCError, match="SPICE number"):
        run(raw=RAW.replace("R3 sn.t0 sn.t1 210.7", "R3 sn.t0 sn.t1 21#0.7"))
    with pytest.raises(RCError, match="cannot parse"):
        run(raw=RAW.replace("C4 col vss 0.55f", "C4 col"))
    with pytest.raises(RCError, match="unexpected line"):
        run(raw=RAW.replace("C4 col vss 0.55f", "Q4 col vss pd npn"))
    with pytest.raises(RCError):
        run(raw=RAW[:len(RAW) // 2])


def test_missing_or_extra_device_fails():
    with pytest.raises(RCError, match="devices by model"):
        run(raw="\n".join(l for l in RAW.splitlines() if not l.startswith("X3")))
    extra = RAW.replace("R0 pd", "X9 a b c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nR0 pd")
    with pytest.raises(RCError, match="devices by model"):
        run(raw=extra)


def test_spice_numbers():
    assert rc_extract.spice_number("0.21f") == pytest.approx(0.21e-15)
    assert rc_extract.spice_number("2.5e+13") == 2.5e13
    assert rc_extract.spice_number("1.5meg") == 1.5e6
    assert rc_extract.spice_number("3k") == 3e3
    assert rc_extract.spice_number("0") == 0.0


def test_net_caps_sum_each_net_not_the_largest():
    lines = ["C0 sn.t0 vss 1f", "C1 vss sn 3f", "C2 pd sn.n1 2f"]
    caps = rc_extract.net_caps(lines, ["sn", "pd", "vss"])
    assert caps["sn"] == pytest.approx(6e-15)
    assert caps["vss"] == pytest.approx(4e-15)
    assert caps["pd"] == pytest.approx(2e-15)


# --- the real tool, on the small test cell -------------------------------------------------

def stage_case(tmp_path, swap_ports=False):
    lay = tmp_path / "layout"
    lay.mkdir()
    shutil.copy(CASE / "rcdemo.mag", lay / "rcdemo.mag")
    if swap_ports:
        text = (lay / "rcdemo.mag").read_text()
        text = text.replace("port 1 nsew", "port 9 nsew").replace("port 2 nsew", "port 1 nsew")
        (lay / "rcdemo.mag").write_text(text.replace("port 9 nsew", "port 2 nsew"))
    return lay


def extract(tmp_path, lay):
    out = tmp_path / "signoff"
    code = rc_extract.main(["sky130A", "rcdemo", "--layout", str(lay), "--out", str(out),
                            "--reference", str(CASE / "rcdemo.spice")])
    return code, out


def test_magic_rc_on_test_cell_passes(tmp_path):
    code, out = extract(tmp_path, stage_case(tmp_path))
    report = json.loads((out / "rcdemo-rc.json").read_text())
    assert code == 0, report["summary"]
    assert report["pass"] and report["resistors"] > 0 and report["capacitors"] > 0
    assert report["total_cap_f"] > 0 and report["tool"].startswith("magic ")
    text = (out / "rcdemo-rc.spice").read_text()
    assert ".subckt rcdemo d g s vss" in text
    assert re.search(r"diode_pw2nd_05v5 perim=20 area=25$", text, re.MULTILINE)


def test_magic_rc_with_swapped_ports_fails_and_leaves_no_netlist(tmp_path):
    out = tmp_path / "signoff"
    out.mkdir()
    (out / "rcdemo-rc.spice").write_text("* stale netlist from an earlier run\n")
    code, out = extract(tmp_path, stage_case(tmp_path, swap_ports=True))
    report = json.loads((out / "rcdemo-rc.json").read_text())
    assert code == 1 and not report["pass"] and "port order" in report["summary"]
    assert not (out / "rcdemo-rc.spice").exists()


def test_missing_layout_cannot_run(tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    code, out = extract(tmp_path, lay)
    report = json.loads((out / "rcdemo-rc.json").read_text())
    assert code == 2 and not report["pass"] and "not found" in report["summary"]


def test_garbled_layout_cannot_run(tmp_path):
    lay = tmp_path / "layout"
    lay.mkdir()
    (lay / "rcdemo.mag").write_text("magic\ntech sky130A\n<< locali >>\nrect 0 0 zz\n<< end >>\n")
    code, out = extract(tmp_path, lay)
    assert code != 0
    assert not json.loads((out / "rcdemo-rc.json").read_text())["pass"]


def test_unknown_kit_cannot_run(tmp_path):
    out = tmp_path / "signoff"
    code = rc_extract.main(["nokit", "rcdemo", "--layout", str(CASE), "--out", str(out)])
    assert code == 2
