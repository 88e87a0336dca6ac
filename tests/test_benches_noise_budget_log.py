"""The .noise block reader (benches/noise_log.py) on self-written blocks in ngspice 45's form."""
import math

import pytest

from benches import noise_log as nl
from benches.ngspice import MeasurementError
from kits.load import load_kit

GROUPS = {"xpix_s": "pixel", "xbuf_s": "buffer", "xsh_s": "sample_hold"}


def block(lines, tag="s"):
    return "\n".join(["junk before", f"rastel_noise_begin {tag}"] + lines
                     + [f"rastel_noise_end {tag}", "junk after"]) + "\n"


# Two MOS devices with generators, a diode and a resistor; powers 9, 16, 0 and 0.0 (x1e-10).
KIT = load_kit("sky130A")
IHP = load_kit("ihp-sg13g2")
LINES = [
    "inoise_total = 6.000000e-05",
    "onoise_total = 5.000000e-05",
    "onoise_total.m.xpix_s.xsf.mnmos = 3.000000e-05",
    "onoise_total.m.xpix_s.xsf.mnmos.1overf = 1.800000e-05",
    "onoise_total.m.xpix_s.xsf.mnmos.id = 2.400000e-05",
    "onoise_total.m.xbuf_s.xsf.mpmos = 4.000000e-05",
    "onoise_total.m.xbuf_s.xsf.mpmos.id = 4.000000e-05",
    "onoise_total_d.xpix_s.xpd.ddiode = 0.000000e+00",
    "onoise_total_d.xpix_s.xpd.ddiode_1overf = 0.000000e+00",
    "onoise_total_r.xpix_s.r1 = 0.000000e+00",
    "onoise_total_r.xpix_s.r1_thermal = 0.000000e+00",
    "inoise_total.m.xpix_s.xsf.mnmos = 3.600000e-05",
]


def test_devices_groups_and_one_over_f():
    got = nl.read(block(LINES), "s", GROUPS, KIT)
    assert got["total"] == 5e-5
    assert set(got["devices"]) == {"m.xpix_s.xsf.mnmos", "m.xbuf_s.xsf.mpmos",
                                   "d.xpix_s.xpd.ddiode", "r.xpix_s.r1"}
    assert got["groups"]["pixel"] == pytest.approx(3e-5)
    assert got["groups"]["buffer"] == pytest.approx(4e-5)
    assert got["one_over_f"] == pytest.approx(1.8e-5)
    assert abs(got["closure_rel_diff"]) < 1e-12


def test_a_device_of_no_listed_instance_goes_under_other():
    lines = [line.replace("xbuf_s", "xnew_s") for line in LINES]
    got = nl.read(block(lines), "s", GROUPS, KIT)
    assert got["groups"][nl.OTHER] == pytest.approx(4e-5) and "buffer" not in got["groups"]


def test_devices_that_do_not_add_up_to_the_total_fail():
    lines = [line for line in LINES if not line.startswith("onoise_total.m.xbuf_s.xsf.mpmos")]
    with pytest.raises(MeasurementError, match="add up"):
        nl.read(block(lines), "s", GROUPS, KIT)


def test_closure_just_inside_and_just_past_its_tolerance():
    # total^2 = 25e-10; devices 9e-10 + 16e-10 * (1 + x): relative gap 16/25 x.
    for x, ok in ((0.9 * nl.CLOSURE_TOL * 25 / 16, True), (1.1 * nl.CLOSURE_TOL * 25 / 16, False)):
        value = math.sqrt(16e-10 * (1 + x))
        # The device's total is its generators' sum: change its one generator.
        lines = [line if not line.startswith("onoise_total.m.xbuf_s.xsf.mpmos.id =")
                 else f"onoise_total.m.xbuf_s.xsf.mpmos.id = {value:.12e}" for line in LINES]
        if ok:
            nl.read(block(lines), "s", GROUPS, KIT)
        else:
            with pytest.raises(MeasurementError, match="add up"):
                nl.read(block(lines), "s", GROUPS, KIT)


@pytest.mark.parametrize("line", [
    "onoise_total.m.xpix_s.xsf.mnmos = 3.0e-0x5",       # unparsable
    "onoise_total.m.xpix_s.xsf.mnmos = -3.0e-05",       # negative
    "onoise_total.m.xpix_s.xsf.mnmos = inf",            # not finite
    "Error: no such vector",                            # not an entry
    "onoise_total.m.xpix_s.xsf.mnmos =",                # no value
])
def test_a_garbled_entry_fails(line):
    lines = [x for x in LINES if not x.startswith("onoise_total.m.xpix_s.xsf.mnmos =")] + [line]
    with pytest.raises(MeasurementError):
        nl.read(block(lines), "s", GROUPS, KIT)


def test_an_entry_printed_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        nl.read(block(LINES + [LINES[2]]), "s", GROUPS, KIT)


@pytest.mark.parametrize("text", [
    "rastel_noise_begin s\nonoise_total = 1e-5\n",                           # no end
    "onoise_total = 1e-5\nrastel_noise_end s\n",                             # no begin
    "rastel_noise_end s\nrastel_noise_begin s\n",                            # out of order
    block(LINES) + block(LINES),                                             # twice
    block(LINES, tag="r"),                                                   # another tag
])
def test_markers_missing_repeated_or_out_of_order_fail(text):
    with pytest.raises(MeasurementError, match="markers"):
        nl.read(text, "s", GROUPS, KIT)


def test_a_block_without_its_total_or_devices_fails():
    with pytest.raises(MeasurementError, match="no onoise_total"):
        nl.read(block([x for x in LINES if not x.startswith("onoise_total =")]), "s", GROUPS,
                KIT)
    with pytest.raises(MeasurementError, match="no device"):
        nl.read(block(["onoise_total = 1e-5"]), "s", GROUPS, KIT)


# --- PSP 103 (ihp-sg13g2): a generator name printed twice, 1/f generators named flicker ---------

PSP_LINES = [
    "onoise_total = 5.000000e-05",
    # The device's own entry far above its generators, as ngspice 45 prints an OSDI device's.
    "onoise_total_n.xpix_s.xsf.nsg13_hv_nmos = 1.100000e-02",
    "onoise_total_n.xpix_s.xsf.nsg13_hv_nmos_flicker = 0.600000e-05",
    "onoise_total_n.xpix_s.xsf.nsg13_hv_nmos_flicker = 0.800000e-05",
    "onoise_total_n.xpix_s.xsf.nsg13_hv_nmos_idid = 2.828427e-05",
    "onoise_total_n.xbuf_s.xsf.nsg13_hv_pmos = 8.000000e-03",
    "onoise_total_n.xbuf_s.xsf.nsg13_hv_pmos_flicker = 0.000000e+00",
    "onoise_total_n.xbuf_s.xsf.nsg13_hv_pmos_flicker = 0.000000e+00",
    "onoise_total_n.xbuf_s.xsf.nsg13_hv_pmos_idid = 4.000000e-05",
]


def test_psp_repeated_flicker_adds_in_power_and_counts_as_one_over_f():
    got = nl.read(block(PSP_LINES), "s", GROUPS, IHP)
    assert got["one_over_f"] == pytest.approx(1e-5)            # 0.6 and 0.8 in power
    assert got["groups"]["pixel"] == pytest.approx(3e-5)       # with 2.83 in power
    assert got["groups"]["buffer"] == pytest.approx(4e-5)


def test_a_repeat_the_kit_does_not_list_fails():
    with pytest.raises(MeasurementError, match="printed twice"):
        nl.read(block(PSP_LINES), "s", GROUPS, KIT)          # sky130A lists no repeat
    lines = PSP_LINES + ["onoise_total_n.xbuf_s.xsf.nsg13_hv_pmos = 4.000000e-05"]
    with pytest.raises(MeasurementError, match="printed twice"):
        nl.read(block(lines), "s", GROUPS, IHP)              # a device total twice


def test_a_kit_without_noise_generator_names_fails():
    kit = dict(KIT, kit="nokit", ngspice={k: v for k, v in KIT["ngspice"].items() if k != "noise"})
    with pytest.raises(MeasurementError, match="ngspice.noise"):
        nl.read(block(LINES), "s", GROUPS, kit)


# --- the spectrum file (ngspice's ASCII raw form) ------------------------------------------------

def write_raw(names, rows, plotname=nl.RAW_PLOTNAME, flags="real"):
    """A plot in the form ngspice 45 writes with `set filetype=ascii` and `write` (the
    fixtures' files show it): header, one line per vector, then per point its index and scale
    value, one line per other vector, and a blank line."""
    lines = ["Title: * self-written", "Date: today", "Command: ngspice-45",
             f"Plotname: {plotname}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'frequency grid=3' if k == 0 else 'voltage-density'}"
              for k, name in enumerate(names)]
    lines.append("Values:")
    for j, row in enumerate(rows):
        lines.append(f" {j}\t{row[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


# Two points: a MOS follower (generators 3 and 4, then 1.5 and 2 x1e-12), a PSP device whose
# flicker is written twice (0.6 and 0.8 x1e-12 in power), a flat resistor in the sample-hold.
SPEC_NAMES = ["frequency", "inoise_spectrum", "onoise_m.xpix_s.xsf.mnmos",
              "onoise_m.xpix_s.xsf.mnmos.id", "onoise_m.xpix_s.xsf.mnmos.1overf",
              "onoise_n.xbuf_s.xsf.nsg13_hv_pmos", "onoise_n.xbuf_s.xsf.nsg13_hv_pmos_flicker",
              "onoise_n.xbuf_s.xsf.nsg13_hv_pmos_flicker", "onoise_r.xsh_s.xcs.r1",
              "onoise_spectrum"]
SPEC_ROWS = [[6.4e10, 1.0, 9.0, 3e-12, 4e-12, 7.0, 0.6e-12, 0.8e-12, 2e-12,
              math.sqrt(25e-24 + 1e-24 + 4e-24)],
             [8.1e10, 1.0, 9.0, 1.5e-12, 2e-12, 7.0, 0.3e-12, 0.4e-12, 2e-12,
              math.sqrt(6.25e-24 + 0.25e-24 + 4e-24)]]


def test_spectrum_devices_and_groups_per_point():
    got = nl.read_spectrum(write_raw(SPEC_NAMES, SPEC_ROWS), "s", GROUPS, IHP)
    assert got["freq_hz"] == [6.4e10, 8.1e10]
    assert got["groups"]["pixel"] == pytest.approx([5e-12, 2.5e-12], rel=1e-12)
    assert got["groups"]["buffer"] == pytest.approx([1e-12, 0.5e-12], rel=1e-12)
    assert got["groups"]["sample_hold"] == pytest.approx([2e-12, 2e-12], rel=1e-12)
    # The devices' own entries (9.0, 7.0) are not their generators' sum: not used.
    assert got["devices"]["m.xpix_s.xsf.mnmos"] == pytest.approx([5e-12, 2.5e-12], rel=1e-12)


def _rows_with(k, j, value):
    rows = [list(r) for r in SPEC_ROWS]
    rows[j][k] = value
    return rows


def _cut(text, n):
    return "\n".join(text.splitlines()[:-n]) + "\n"


GOOD_RAW = write_raw(SPEC_NAMES, SPEC_ROWS)
GARBLED_RAWS = {
    "missing": None,
    "empty": "",
    "cut in the last point": _cut(GOOD_RAW, 4),
    "cut in the header": "\n".join(GOOD_RAW.splitlines()[:9]) + "\n",
    "a value nan": GOOD_RAW.replace("3.000000000000000e-12", "nan", 1),
    "a value unparsable": GOOD_RAW.replace("3.000000000000000e-12", "3.0e-1x2", 1),
    "a value negative": GOOD_RAW.replace("3.000000000000000e-12", "-3.000000000000000e-12", 1),
    "a value missing": GOOD_RAW.replace("\t3.000000000000000e-12\n", "\t\n", 1),
    "more variables said than written": GOOD_RAW.replace("No. Variables: 10", "No. Variables: 11"),
    "more points said than written": GOOD_RAW.replace("No. Points: 2", "No. Points: 3"),
    "lines past the last point": GOOD_RAW + " 2\t1e11\n",
    "one point only": write_raw(SPEC_NAMES, SPEC_ROWS[:1]),
    "three points": write_raw(SPEC_NAMES, SPEC_ROWS + [[1e11] + SPEC_ROWS[1][1:]]),
    "another plot": write_raw(SPEC_NAMES, SPEC_ROWS, plotname="Integrated Noise"),
    "complex values": write_raw(SPEC_NAMES, SPEC_ROWS, flags="complex"),
    "frequencies not rising": write_raw(SPEC_NAMES, _rows_with(0, 1, 6.4e10)),
    "devices do not add up": write_raw(SPEC_NAMES, _rows_with(3, 1, 1.6e-12)),
    "no onoise_spectrum": write_raw(SPEC_NAMES[:-1], [r[:-1] for r in SPEC_ROWS]),
    "a device written twice": write_raw(SPEC_NAMES[:-1] + [SPEC_NAMES[2], SPEC_NAMES[-1]],
                                        [r[:-1] + [r[2], r[-1]] for r in SPEC_ROWS]),
    "a garbled variable line": GOOD_RAW.replace("\t3\tonoise_m.xpix_s.xsf.mnmos.id",
                                                "\t4\tonoise_m.xpix_s.xsf.mnmos.id"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_RAWS))
def test_a_missing_cut_or_garbled_spectrum_fails_never_a_zero(case):
    with pytest.raises(MeasurementError):
        nl.read_spectrum(GARBLED_RAWS[case], "s", GROUPS, IHP)


def test_a_repeat_the_kit_does_not_list_fails_in_a_spectrum():
    with pytest.raises(MeasurementError, match="written twice"):
        nl.read_spectrum(GOOD_RAW, "s", GROUPS, KIT)          # sky130A lists no repeat


def test_the_recorded_ihp_spectrum_the_mim_series_resistor_is_flat():
    # The fixture was written by ngspice at ihp-sg13g2 tt 27 C (its first line).
    from conftest import ROOT
    path = ROOT / "tests" / "fixtures" / "noise_budget" / "ihp-sg13g2-schematic-tt-27-noise_s.raw"
    text = path.read_text().split("\n", 1)[1]
    groups = {f"{i}_{t}": g for t in "sr" for i, g in
              {"xpix": "pixel", "xsink": "sink", "xbuf": "buffer", "xsh": "sample_hold"}.items()}
    got = nl.read_spectrum(text, "s", groups, IHP)
    assert got["freq_hz"] == pytest.approx([6.43043e10, 8.09543e10], rel=1e-6)
    r1 = got["devices"]["r.xsh_s.xcs.r1"]
    assert r1[1] / r1[0] == pytest.approx(1.0, abs=0.01)        # flat: thermal, far below its pole
    assert max(abs(x) for x in got["closure_rel_diff"]) < 1e-9
    assert set(got["groups"]) == {"pixel", "sink", "buffer", "sample_hold"}
