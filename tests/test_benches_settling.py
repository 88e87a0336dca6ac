"""The settling bench without a long simulation: the specification's figures, the SN levels,
the switches' polarity, the column wire read from a GDS and a tech file, the line and its
reduced form, the decks, the point's checks on made-up waveforms (a factor 2, swapped edges,
an edge that never settles, the least edge for the worst, one point failing among several),
the result read by spec/unmet.py's reader and judged against the limit, and the exit codes
when a run or its log is missing or garbled."""
import json
import math
import re
import shutil

import pytest

from benches import column_line as cl
from benches import loaded, ngspice
from benches import settling as se
from benches import settling_hand as sh
from benches import settling_time as st
from cells.render import render_cell
from conftest import CASES, ROOT
from kits.load import load_kit
from spec.plan import row_index
from spec.table import load_table
from spec.unmet import read_result
from spec.verdict import judge_row
from test_benches_settling_time import write_wave

KIT = load_kit("sky130A")
PIXEL = render_cell(KIT, "pixel")
CASE = CASES / "settling"
FIXTURES = ROOT / "tests" / "fixtures" / "settling"
TABLE = load_table()
SPEC = se.spec_terms()
LEVELS = se.sn_levels(KIT, SPEC)
TT = {"corner": "tt", "temp_c": 27}


# --- the specification, levels and switches ------------------------------------------------

def test_figures_come_from_the_specification_table():
    rows = TABLE["column_slice"]["rows"]
    assert SPEC["max_s"] == rows["settling"]["max"]
    assert SPEC["tolerance"] == rows["settling"]["tolerance_pct_of_full_swing"] / 100
    assert SPEC["row_time_s"] == TABLE["column_slice"]["conditions"]["row_time_s"]
    assert SPEC["rows"] == TABLE["column_slice"]["conditions"]["array"]["rows"]
    assert SPEC["cds_swing_min_v"] == rows["cds_swing"]["min"]
    assert SPEC["chain_gain_min"] == rows["chain_gain"]["min"]
    assert se.timing(SPEC)["window"] == SPEC["row_time_s"] > SPEC["max_s"]


def test_sn_levels_from_the_kit_and_the_specification():
    hi, lo = LEVELS
    assert hi == KIT["bench"]["vrst_v"]
    assert (hi - lo) * SPEC["chain_gain_min"] == pytest.approx(SPEC["cds_swing_min_v"])


def test_switch_polarity_read_from_the_pixel():
    assert se.switch_levels(PIXEL, KIT) == ("pmos", 0.0, KIT["supply_v"])
    nmos = re.sub(r"(?m)^(X(RST|SH) .*) sky130_fd_pr__pfet_g5v0d10v5",
                  r"\1 sky130_fd_pr__nfet_g5v0d10v5", PIXEL)         # the spine's NMOS switches
    assert se.switch_levels(nmos, KIT) == ("nmos", KIT["supply_v"], 0.0)
    mixed = re.sub(r"(?m)^(XSH .*) sky130_fd_pr__pfet_g5v0d10v5",
                   r"\1 sky130_fd_pr__nfet_g5v0d10v5", PIXEL)
    assert mixed != PIXEL
    with pytest.raises(se.decks.DeckError, match="one kind"):
        se.switch_levels(mixed, KIT)
    with pytest.raises(se.decks.DeckError):
        se.switch_levels(PIXEL.replace(" sh ", " shx "), KIT)


# --- the column wire -------------------------------------------------------------------------

def test_sheet_resistance_from_the_default_variant_of_the_first_style():
    text = (CASE / "tech_extract.txt").read_text()
    assert cl.magic_sheet_resistance(text, "(allm2)/metal2") == pytest.approx(0.125)
    assert cl.magic_sheet_resistance(text, "(allm1)/metal1") == pytest.approx(0.125)
    with pytest.raises(cl.LineError, match="0 times"):
        cl.magic_sheet_resistance(text, "(allm3)/metal3")       # only in another variant
    twice = text.replace(" resist (allm1)/metal1\t\t   125",
                         " resist (allm2)/metal2\t\t   125", 1)
    with pytest.raises(cl.LineError, match="2 times"):
        cl.magic_sheet_resistance(twice, "(allm2)/metal2")
    with pytest.raises(cl.LineError, match="not a number"):
        cl.magic_sheet_resistance(text.replace("   125\n", "   12x5\n"), "(allm2)/metal2")


def test_the_kits_own_tech_file_gives_met2():
    value, source = cl.sheet_resistance(KIT)
    assert value == pytest.approx(0.125) and "sky130A.tech" in source


def _gds(path, boxes, label=(0.13, 4.0), height=9.1):
    """A pixel cell: a bounding box of the given height, met2 boxes (um) and a col label."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pixel")
    outline = layout.layer(64, 20)          # nwell: only to give the cell its height
    top.shapes(outline).insert(db.DBox(-1.0, 0.0, 1.0, height))
    met2 = layout.layer(69, 20)
    for box in boxes:
        top.shapes(met2).insert(db.DBox(*box))
    if label:
        top.shapes(layout.layer(69, 5)).insert(db.DText("col", db.DTrans(*label)))
    layout.write(str(path))
    return path


def test_wire_read_from_a_gds(tmp_path):
    line = _gds(tmp_path / "line.gds", [(0.0, 0.0, 0.26, 9.1)])
    pitch, squares = cl.wire_squares(KIT, line)
    assert pitch == pytest.approx(9.1) and squares == pytest.approx(35.0)
    w = cl.wire(KIT, line)
    assert w["r_segment_ohm"] == pytest.approx(0.125 * 35.0)
    # A pad twice as wide over 1 um of the height: 8.1 / 0.26 + 1 / 0.52 squares.
    pad = _gds(tmp_path / "pad.gds", [(0.0, 0.0, 0.26, 9.1), (0.0, 4.0, 0.52, 5.0)])
    assert cl.wire_squares(KIT, pad)[1] == pytest.approx(8.1 / 0.26 + 1 / 0.52)


def test_a_wire_that_does_not_cross_the_cell_or_is_not_there_fails(tmp_path):
    gap = _gds(tmp_path / "gap.gds", [(0.0, 0.0, 0.26, 4.0), (0.0, 4.5, 0.26, 9.1)])
    with pytest.raises(cl.LineError, match="does not cross"):
        cl.wire_squares(KIT, gap)
    nolabel = _gds(tmp_path / "nolabel.gds", [(0.0, 0.0, 0.26, 9.1)], label=None)
    with pytest.raises(cl.LineError, match="no 'col' label"):
        cl.wire_squares(KIT, nolabel)
    with pytest.raises(cl.LineError, match="GDS not found"):
        cl.wire_squares(KIT, tmp_path / "none.gds")
    with pytest.raises(cl.LineError, match="no column_wire entry"):
        cl.wire_spec({k: v for k, v in dict(KIT, kit="nokit").items() if k != "column_wire"})
    entry = dict(KIT["column_wire"], resist_types="(allm3)/metal3")
    assert cl.wire_spec(dict(KIT, column_wire=entry)) == entry
    with pytest.raises(cl.LineError, match="lacks tech_file"):
        cl.wire_spec(dict(KIT, column_wire=dict(entry, tech_file="")))


# --- the line --------------------------------------------------------------------------------

def test_scaled_pixel_multiplies_every_element():
    text = cl.scaled_subckt(PIXEL, "pixel", "pixel_m64", 64)
    elements = [l for l in text.splitlines() if l[:1] in "XRC"]
    assert text.startswith(".subckt pixel_m64 vdd vrst rst sh row col pd vss\n")
    assert len(elements) == 6 and all(l.endswith(" m=64") for l in elements)
    assert text.rstrip().endswith(".ends pixel_m64")
    rc = cl.scaled_subckt((CASES / "benches" / "pixel_rc.spice").read_text(), "pixel", "p2", 2)
    assert "\nR0 vrst a_10_20# 12.5 m=2\n" in rc and "\nC1 pd vss 3.4f m=2\n" in rc
    with pytest.raises(cl.LineError, match="already carries m="):
        cl.scaled_subckt(PIXEL.replace("nf=1\n", "nf=1 m=2\n", 1), "pixel", "p", 3)
    with pytest.raises(cl.LineError, match="no complete"):
        cl.scaled_subckt(PIXEL.replace(".ends pixel", ""), "pixel", "p", 3)


def _wire_total(text):
    return sum(float(l.split()[3]) for l in text.splitlines() if l.startswith("RW"))


@pytest.mark.parametrize("kind", cl.LINE_KINDS)
def test_both_lines_hold_256_pixels_and_the_whole_wire(kind):
    line = cl.build_line(kind, 256)
    assert line.pixels() == 256 and line.far_end == 256.0
    assert sum(c for _, c in line.idle) == 254
    text = cl.line_netlist(line, cl.pixel_ports(PIXEL), 4.375,
                           {"vdd": "vdd", "vrst": "vrst", "rst": "swon", "sh": "swon",
                            "row": "0", "pd": "pdi", "vss": "0"})
    assert _wire_total(text) == pytest.approx(256 * 4.375)
    instances = [l for l in text.splitlines() if l.startswith("XI")]
    assert len(instances) == (254 if kind == "full" else cl.REDUCED_GROUPS)
    # ROW low; the column node is c<i> (cfar, the far end, holds only the selectable pixels).
    assert all(l.split()[5] == "0" and re.fullmatch(r"c\d+", l.split()[6]) for l in instances)


def test_reduced_groups_sit_at_their_mean_position():
    line = cl.build_line("reduced", 256, groups=4)
    assert line.idle == ((32.5, 64), (96.5, 64), (160.0, 63), (223.0, 63))
    assert cl.build_line("full", 256).idle[0] == (1.0, 1)
    assert cl.build_line("full", 256).idle[-1] == (254.0, 1)
    with pytest.raises(cl.LineError):
        cl.build_line("half", 256)


# --- decks -----------------------------------------------------------------------------------

def _setup(stage="schematic"):
    return {"pixel": "pixel.spice", "pixel_text": PIXEL, "ports": cl.pixel_ports(PIXEL),
            "switch": se.switch_levels(PIXEL, KIT), "levels": LEVELS,
            "wire": {"r_segment_ohm": 4.375, "planned": False}, "spec": SPEC, "timing": se.timing(SPEC),
            "solver": se.SOLVER[stage], "sn_path": lambda inst: f"{inst.lower()}.sn"}


@pytest.mark.parametrize("kind", cl.LINE_KINDS)
def test_settling_deck_holds_the_corner_the_line_and_the_row_change(kind):
    line = cl.build_line(kind, 256)
    text = se.render_settling(KIT, "schematic", "ss", 85, _setup(), line)
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$", text, re.M)
    assert "\n.temp 85\n" in text and "\n.options reltol=1e-05 method=gear klu\n" in text
    assert "\nVMARK_COMBINED rastel_marker_combined 0 {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5}\n" in text
    assert "\nXPA vdd vrst swoff sha rowa cfar pda 0 pixel\n" in text
    assert "\nXPB vdd vrst swoff shb rowb cfar pdb 0 pixel\n" in text
    assert "\nVSWON swon 0 0\n" in text and "\nVSWOFF swoff 0 3.3\n" in text
    assert f"\ntran 1e-09 {se.timing(SPEC)['stop']:.9g} 0 1e-09\n" in text
    assert ("\n.include pixel_scaled.spice\n" in text) is (kind == "reduced")
    assert "\nwrdata wave.txt v(vs) v(col) v(cfar)\n" in text
    assert text.rstrip().endswith("echo rastel_done\n.endc\n.end")
    for name in se.SETTLING_FIGURES:
        assert f"\nprint rastel_{name}\n" in text
    tight = se.render_settling(KIT, "extracted", "tt", 27, _setup("extracted"), line, True)
    assert "\n.options reltol=1e-06 method=gear\n" in tight and "\ntran 5e-10 " in tight


def test_hand_deck_prints_every_figure_the_formula_reads():
    text = se.render_hand(KIT, "schematic", "ff", -20, _setup())
    assert "\n.temp -20\n" in text and "\nac lin 1 100000 100000\n" in text
    for name in sh.FIGURES:
        assert f"\nprint rastel_{name}\n" in text
    assert "xpchi.sn" in text and "\nalter vcihi dc = vcol_hi\n" in text


# --- checks on made-up waveforms --------------------------------------------------------------

FIG = ngspice.parse((FIXTURES / "settling_schematic_reduced_tt.log").read_text(),
                    se.SETTLING_FIGURES, KIT)
HAND_FIG = ngspice.parse((FIXTURES / "settling_hand_schematic_tt.log").read_text(), sh.FIGURES,
                         KIT)
HAND = sh.hand_edges(HAND_FIG, SPEC["rows"], SPEC["tolerance"])
SECTIONS = loaded.section_values(KIT)


def _node(t_fall, t_rise, hi, lo, tol):
    """PWL points of a node that falls at edge 1 and rises at edge 2, leaving its band at
    t_fall and t_rise after each step (None: still ramping at the window's end)."""
    t = se.timing(SPEC)
    band = tol * (hi - lo)
    pts = [(0.0, hi), (t["edge1"], hi)]
    if t_fall is None:
        pts += [(t["edge1"] + 1e-9, (hi + lo) / 2), (t["edge2"] - 1e-12, lo)]
    else:
        pts += [(t["edge1"] + t_fall - 1e-9, lo + 10 * band), (t["edge1"] + t_fall + 1e-9, lo)]
    pts += [(t["edge2"], lo)]
    if t_rise is None:
        pts += [(t["edge2"] + 1e-9, (hi + lo) / 2), (t["stop"] - 1e-12, hi)]
    else:
        pts += [(t["edge2"] + t_rise - 1e-9, hi - 10 * band), (t["edge2"] + t_rise + 1e-9, hi)]
    return pts + [(t["stop"], hi)]


def made_up_run(folder, hold, column=(45e-9, 90e-9), swing=1.16, line="reduced",
                figures=FIG, temps=(27.0,)):
    """A run as execute() returns it, its waveform written in `folder` (times are where each
    edge leaves its band, +0.8 ns)."""
    folder.mkdir(parents=True, exist_ok=True)
    write_wave(folder / se.WAVE_FILE, {
        "v(vs)": _node(*hold, 2.72, 2.72 - swing, SPEC["tolerance"]),
        "v(col)": _node(*column, 1.77, 0.57, SPEC["tolerance"]),
        "v(cfar)": _node(*column, 1.77, 0.57, SPEC["tolerance"])})
    return {"figures": dict(figures), "temps_c": list(temps),
            "nodes": se.analyse(folder, SPEC), "line": line, "run": f"runs/{folder.name}",
            "deck_run": folder.name}


def hand_run(figures=HAND_FIG, temps=(27.0, 27.0, 27.0)):
    return {"figures": dict(figures), "temps_c": list(temps), "line": None,
            "run": "runs/hand", "deck_run": "hand"}


def check_of(tmp_path, hold, **kw):
    runs = {"main": made_up_run(tmp_path / "main", hold, **kw), "hand": hand_run()}
    check, _ = se.point_check(runs, SPEC, LEVELS, "tt", 27, SECTIONS)
    return check


def at_hand(fall=1.0, rise=1.0):
    return (fall * HAND["hold"]["falling"] - 0.8e-9, rise * HAND["hold"]["rising"] - 0.8e-9)


def test_a_run_near_the_hand_figures_passes(tmp_path):
    check = check_of(tmp_path, at_hand(0.92, 0.92))
    assert check["pass"], [k for k, v in check.items() if k != "pass" and not v["pass"]]
    assert check["hand"]["rel_diff"] == pytest.approx(-0.08, abs=1e-3)
    assert check["worst_edge"]["bench"] == check["worst_edge"]["hand"] == "rising"


@pytest.mark.parametrize("edge", ["falling", "rising"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_2_on_one_edge_fails_that_edge(tmp_path, edge, factor):
    check = check_of(tmp_path, at_hand(**{"fall" if edge == "falling" else "rise": factor}))
    assert not check[f"hand_{edge}"]["pass"] and not check["pass"]
    other = "rising" if edge == "falling" else "falling"
    assert check[f"hand_{other}"]["pass"]


def test_edges_swapped_fail(tmp_path):
    fall, rise = HAND["hold"]["falling"], HAND["hold"]["rising"]
    check = check_of(tmp_path, (rise - 0.8e-9, fall - 0.8e-9))
    assert not check["hand_falling"]["pass"] and not check["hand_rising"]["pass"]
    assert not check["worst_edge"]["pass"] and not check["pass"]


def test_a_waveform_whose_first_edge_rises_fails_its_edge_order(tmp_path):
    runs = {"main": made_up_run(tmp_path / "main", at_hand()), "hand": hand_run()}
    t = se.timing(SPEC)
    wave = st.read_wave(tmp_path / "main" / se.WAVE_FILE)
    # The same node turned upside down: it rises at edge 1 and falls at edge 2.
    flipped = {n: [(a, 4.0 - b) for a, b in zip(wave["time"], wave[n])]
               for n in ("v(vs)", "v(col)", "v(cfar)")}
    write_wave(tmp_path / "main" / se.WAVE_FILE, flipped)
    runs["main"]["nodes"] = se.analyse(tmp_path / "main", SPEC)
    check, _ = se.point_check(runs, SPEC, LEVELS, "tt", 27, SECTIONS)
    assert t["edge1"] < t["edge2"]
    assert not check["edge_order"]["pass"] and not check["pass"]
    assert check["edge_order"]["edges"]["hold"] == ["rising", "falling"]


def test_an_edge_that_never_settles_fails_and_counts_as_its_whole_window(tmp_path):
    check = check_of(tmp_path, (None, HAND["hold"]["rising"]))
    assert not check["settled"]["pass"] and not check["pass"]
    assert check["hand"]["value"] == SPEC["row_time_s"] > SPEC["max_s"]


def test_a_swing_below_the_specification_fails(tmp_path):
    assert check_of(tmp_path / "a", at_hand(), swing=1.01)["swing"]["pass"]
    assert not check_of(tmp_path / "b", at_hand(), swing=0.99)["swing"]["pass"]


def test_sn_not_reached_before_the_switches_open_fails(tmp_path):
    for name, delta, ok in (("snb_set", 0.9e-3, True), ("snb_set", 1.1e-3, False),
                            ("sna_set", -1.1e-3, False)):
        fig = dict(FIG, **{name: FIG[name] + delta})
        check = check_of(tmp_path / f"{name}{delta}", at_hand(), figures=fig)
        assert check["sn_set"]["pass"] is ok, (name, delta)


def test_another_section_or_temperature_in_a_log_fails(tmp_path):
    runs = {"main": made_up_run(tmp_path / "m", at_hand(), temps=(85.0,)), "hand": hand_run()}
    check, _ = se.point_check(runs, SPEC, LEVELS, "tt", 27, SECTIONS)
    assert not check["temperature"]["pass"] and check["hand_temperature"]["pass"]
    runs = {"main": made_up_run(tmp_path / "n", at_hand()),
            "hand": hand_run(figures=dict(HAND_FIG, marker_combined=SECTIONS["ss"]["combined"]))}
    check, _ = se.point_check(runs, SPEC, LEVELS, "tt", 27, SECTIONS)
    assert not check["hand_section"]["pass"] and check["section"]["pass"]


def test_reduced_against_full_and_tightened_numerics(tmp_path):
    base = at_hand(0.92, 0.92)
    runs = {"main": made_up_run(tmp_path / "r", base), "hand": hand_run(),
            "line": made_up_run(tmp_path / "f", (base[0], base[1] * 1.015), line="full"),
            "numerics": made_up_run(tmp_path / "t", (base[0], base[1] * 0.995))}
    check, _ = se.point_check(runs, SPEC, LEVELS, "tt", 27, SECTIONS)
    assert check["line"]["pass"] and check["numerics"]["pass"]
    assert check["line"]["full"] > check["line"]["reduced"]
    runs["line"] = made_up_run(tmp_path / "f2", (base[0], base[1] * 2), line="full")
    runs["numerics"] = made_up_run(tmp_path / "t2", (base[0], base[1] * 1.02))
    check, _ = se.point_check(runs, SPEC, LEVELS, "tt", 27, SECTIONS)
    assert not check["line"]["pass"] and not check["numerics"]["pass"]


# --- the result: several points, the reader, the verdict ---------------------------------------

POINTS = [{"corner": "tt", "temp_c": 27}, {"corner": "ss", "temp_c": 85},
          {"corner": "ff", "temp_c": -20}]


def outcomes_for(tmp_path, holds, markers=None):
    """[(job, run)] as simulate() returns them, one main and one hand run per point."""
    out = []
    for i, (p, hold) in enumerate(zip(POINTS, holds)):
        marker = SECTIONS[p["corner"]]["combined"]
        main = made_up_run(tmp_path / f"main{i}", hold, temps=(float(p["temp_c"]),),
                           figures=dict(FIG, marker_combined=marker))
        hand = hand_run(figures=dict(HAND_FIG, marker_combined=marker),
                        temps=(float(p["temp_c"]),) * 3)
        for kind, run in (("main", main), ("hand", hand)):
            job = {"kind": kind, "corner": p["corner"], "temp_c": p["temp_c"],
                   "line": run["line"], "run": run["run"]}
            out.append((job, {k: v for k, v in run.items()
                              if k not in ("line", "run", "deck_run")}))
    return out


def result_of(tmp_path, holds):
    setup = dict(_setup(), wire={"r_segment_ohm": 4.375, "pitch_um": 9.1, "planned": False})
    stamp = {"command": "python3 -m benches.settling sky130A ...", "commit": "abc+dirty",
             "kit_version": "sky130A: build/open_pdks 1.0.493"}
    return se.build_result(KIT, "schematic", outcomes_for(tmp_path, holds), setup, POINTS,
                           "reduced", False, "ci", stamp, SECTIONS)


@pytest.mark.parametrize("bad", [0, 1, 2])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_one_point_failing_among_passing_ones_is_named_alone(tmp_path, bad, factor):
    holds = [at_hand(0.92, 0.92)] * 3
    holds[bad] = at_hand(0.92, 0.92 * factor)
    result = result_of(tmp_path, holds)
    assert not result["check"]["pass"]
    failing = {p["corner"] for p in result["points"] if not p["check"]["pass"]}
    assert failing == {POINTS[bad]["corner"]}
    assert all(line.startswith(f"{POINTS[bad]['corner']} ") for line in result["check"]["failed"])


def write_result(tmp_path, result):
    path = tmp_path / "build" / "sky130A" / "results" / "settling-schematic.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(se.finite_or_null(result), indent=1, allow_nan=False))
    return path


def test_the_result_is_read_by_spec_unmet_and_judged_against_the_limit(tmp_path):
    result = result_of(tmp_path, [at_hand(0.92, 0.92)] * 3)
    assert result["check"]["pass"] and result["check"]["max"] == SPEC["max_s"]
    assert [p["line"] for p in result["points"]] == ["reduced"] * 3
    data = read_result(write_result(tmp_path, result), TABLE, row_index(TABLE))
    spec_row = TABLE["column_slice"]["rows"]["settling"]
    temps = TABLE["column_slice"]["conditions"]["temperature_c"]
    assert judge_row("settling", spec_row, data["points"], temps).met
    # The same points with one value just past the limit, and just inside it, in each place.
    for i in range(3):
        for value, met in ((SPEC["max_s"] * 1.0001, False), (SPEC["max_s"] * 0.9999, True)):
            points = [dict(p) for p in data["points"]]
            points[i]["value"] = value
            verdict = judge_row("settling", spec_row, points, temps)
            assert verdict.met is met
            if not met:
                assert (verdict.corner, verdict.temp_c) == (POINTS[i]["corner"],
                                                            POINTS[i]["temp_c"])


def test_a_result_judged_against_another_limit_is_refused(tmp_path):
    result = result_of(tmp_path, [at_hand(0.92, 0.92)] * 3)
    result["check"]["max"] = 2 * SPEC["max_s"]
    with pytest.raises(Exception, match="judged against max"):
        read_result(write_result(tmp_path, result), TABLE, row_index(TABLE))


# --- runs that could not run -------------------------------------------------------------------

def _line_gds(tmp_path):
    return _gds(tmp_path / "pixel.gds", [(0.0, 0.0, 0.26, 9.1)])


def test_a_garbled_log_or_a_missing_waveform_is_exit_2_and_removes_a_stale_result(
        tmp_path, monkeypatch, capsys):
    stale = tmp_path / "build" / "sky130A" / "results" / "settling-schematic.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    kit = dict(KIT, ci_corners=[TT])
    monkeypatch.setattr(se, "load_kit", lambda name: kit)
    monkeypatch.setenv("RASTEL_JOBS", "2")
    good = (FIXTURES / "settling_schematic_reduced_tt.log").read_text()
    hand = (FIXTURES / "settling_hand_schematic_tt.log").read_text()

    def fake_ngspice(logs, wave=True):
        def run(cmd, cwd, log, timeout, **kw):
            deck = (cwd / "deck.sp").read_text()
            text = logs["hand" if "settling hand deck" in deck else "main"]
            log.write_text(text)
            if wave and "wrdata" in deck:
                shutil.copyfile(tmp_path / "wave.txt", cwd / se.WAVE_FILE)
            return text
        return run
    made_up_run(tmp_path / "w", at_hand(0.92, 0.92))
    shutil.copyfile(tmp_path / "w" / se.WAVE_FILE, tmp_path / "wave.txt")
    cases = {
        "cut": ({"main": good[:good.index("rastel_done")], "hand": hand}, True),
        "garbled figure": ({"main": good.replace("rastel_snb_set = 1.5", "rastel_snb_set = x1.5"),
                            "hand": hand}, True),
        "hand error line": ({"main": good, "hand": hand + "Error: no such vector\n"}, True),
        "no waveform": ({"main": good, "hand": hand}, False),
    }
    for name, (logs, wave) in cases.items():
        monkeypatch.setattr(se.tools, "run", fake_ngspice(logs, wave))
        code = se.run_bench("sky130A", "schematic", tmp_path / "build", full_check=False,
                            gds=_line_gds(tmp_path))
        assert code == se.EXIT_CANT_RUN, name
        assert not stale.exists()
        assert "COULD NOT RUN" in capsys.readouterr().err
    # The same fake runs with good logs and the waveform: the result is written.
    monkeypatch.setattr(se.tools, "run", fake_ngspice({"main": good, "hand": hand}))
    code = se.run_bench("sky130A", "schematic", tmp_path / "build", full_check=False,
                        gds=_line_gds(tmp_path))
    out = capsys.readouterr().out
    assert code in (se.EXIT_PASS, se.EXIT_DISAGREED) and stale.is_file()
    assert "settling schematic tt 27 C: reduced line: hold " in out


def test_ngspice_missing_is_exit_2(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert se.main(["sky130A", "--stage", "schematic", "--points", "ci", "--line", "reduced",
                    "--build", str(tmp_path / "build"), "--gds", str(tmp_path / "x.gds")]) == 2


def test_an_extracted_pixel_without_a_storage_node_or_with_other_ports_is_exit_2(tmp_path):
    for case in ("pixel_rc.spice", "pixel_ports_swapped.spice"):
        assert se.main(["sky130A", "--stage", "extracted", "--pixel",
                        str(CASES / "benches" / case), "--points", "ci", "--line", "reduced",
                        "--build", str(tmp_path / "build"),
                        "--gds", str(_line_gds(tmp_path))]) == 2


def test_unknown_kit_is_exit_2(tmp_path):
    assert se.main(["nokit", "--stage", "schematic", "--points", "ci", "--line", "reduced",
                    "--build", str(tmp_path)]) == 2


def test_the_worst_edge_of_a_point_is_its_greatest_in_both_orders(tmp_path):
    run = made_up_run(tmp_path / "a", (100e-9, 60e-9))
    assert se.worst_of(run["nodes"]["hold"], 1e-6) == ("falling", pytest.approx(100.8e-9))
    run = made_up_run(tmp_path / "b", (60e-9, 100e-9))
    assert se.worst_of(run["nodes"]["hold"], 1e-6) == ("rising", pytest.approx(100.8e-9))
    assert math.isclose(se.edge_figure(run["nodes"]["hold"], 1e-6)["falling"], 60.8e-9)


# --- a kit whose pixel is not laid out: the planned wire and the result's note ---------------------

# The kit as a job without its layout section sees it (the schematic-stage job before the
# pixel was laid out): the planned wire of its column_wire section.
IHP = {k: v for k, v in load_kit("ihp-sg13g2").items() if k != "layout"}


def test_ihp_planned_wire_from_the_kit_file_and_its_magic_extract_file():
    assert "layout" not in IHP
    w = cl.planned_wire(IHP)
    assert w["planned"] is True and w["gds"] is None
    assert w["pitch_um"] == 12.0 and w["mean_width_um"] == 0.5 and w["squares"] == 24.0
    assert w["sheet_ohm_per_sq"] == pytest.approx(0.088)
    assert w["r_segment_ohm"] == pytest.approx(2.112)
    assert "ihp-sg13g2-extract.tech" in w["sheet_source"]
    # A GDS path given or not, a kit with no layout section takes its planned wire.
    assert cl.wire(IHP, "/nonexistent/pixel.gds") == w


def test_ihp_sheet_resistance_is_the_default_variants_88_milliohm():
    from pathlib import Path
    from kits.load import pdk_root
    tech = (Path(pdk_root()) / "ihp-sg13g2" / IHP["column_wire"]["tech_file"]).read_text()
    assert cl.magic_sheet_resistance(tech, IHP["column_wire"]["resist_types"]) == \
        pytest.approx(0.088)
    # The file gives other values in its other variants (103 and 73): the default one is read.
    values = re.findall(r"^\s*resist \(allm2\)/metal2\s+(\d+)\s*$", tech, re.M)
    assert values[0] == "88" and {"103", "73"} <= set(values)


def ihp_wire(**planned):
    entry = dict(IHP["column_wire"])
    if planned.pop("drop", False):
        entry.pop("planned")
    else:
        entry["planned"] = dict(entry["planned"], **planned)
    return dict(IHP, column_wire=entry)


@pytest.mark.parametrize("kit", [
    ihp_wire(drop=True), ihp_wire(width_um=None), ihp_wire(pitch_um="twelve"),
    dict(IHP, column_wire=dict(IHP["column_wire"], planned=[12.0, 0.5])),
    dict(IHP, column_wire={k: v for k, v in IHP["column_wire"].items() if k != "planned"}),
], ids=["no planned", "no width", "pitch not a number", "planned not a mapping", "removed"])
def test_no_layout_and_no_planned_wire_fails(kit):
    with pytest.raises(cl.LineError, match="not laid out and column_wire has no planned"):
        cl.planned_wire(kit)
    with pytest.raises(cl.LineError):
        cl.wire(kit, "/nonexistent/pixel.gds")


def test_a_width_key_missing_fails():
    planned = {"pitch_um": 12.0}
    with pytest.raises(cl.LineError, match="planned pitch_um and width_um"):
        cl.planned_wire(dict(IHP, column_wire=dict(IHP["column_wire"], planned=planned)))


@pytest.mark.parametrize("pitch, width, ok", [
    (12.0, 0.0, False), (12.0, -0.5, False), (0.0, 0.5, False), (-12.0, 0.5, False),
    (12.0, 1e-6, True), (1e-6, 0.5, True),
])
def test_a_planned_wire_each_side_of_zero(pitch, width, ok):
    kit = ihp_wire(pitch_um=pitch, width_um=width)
    if ok:
        assert cl.planned_wire(kit)["r_segment_ohm"] == pytest.approx(0.088 * pitch / width)
    else:
        with pytest.raises(cl.LineError, match="is not positive"):
            cl.planned_wire(kit)


def test_a_planned_wire_without_its_tech_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(cl.LineError, match="tech file unreadable"):
        cl.planned_wire(IHP)


def test_ihp_setup_takes_the_planned_wire_without_a_gds(tmp_path):
    spec = se.spec_terms()
    setup = se.setup_for(IHP, "schematic", tmp_path, None, None, spec)
    assert setup["wire"] == cl.planned_wire(IHP)
    assert not (tmp_path / "layout").exists()


def planned_result(tmp_path, holds=None):
    setup = dict(_setup(), wire=cl.planned_wire(IHP))
    stamp = {"command": "python3 -m benches.settling ...", "commit": "abc+dirty",
             "kit_version": "sky130A: build/open_pdks 1.0.493"}
    return se.build_result(KIT, "schematic", outcomes_for(tmp_path, holds or
                                                          [at_hand(0.92, 0.92)] * 3),
                           setup, POINTS, "reduced", False, "ci", stamp, SECTIONS)


def test_the_result_of_a_planned_wire_carries_the_note(tmp_path):
    result = planned_result(tmp_path)
    wire = cl.planned_wire(IHP)
    assert result["note"] == se.planned_note(wire, SPEC["rows"])
    for text in ("256 pixels", "planned wire of 2.11 ohm a pixel", "pitch 12 um", "0.5 um wide",
                 "0.088 ohm/sq", "not laid out", "not the specification's line"):
        assert text in result["note"], text
    assert result["conditions"]["wire"]["planned"] is True
    # A drawn wire carries none.
    assert "note" not in result_of(tmp_path / "drawn", [at_hand(0.92, 0.92)] * 3)


def test_the_note_is_read_by_spec_unmet_and_a_garbled_note_is_refused(tmp_path):
    result = planned_result(tmp_path)
    data = read_result(write_result(tmp_path / "ok", result), TABLE, row_index(TABLE))
    assert data["note"] == result["note"]
    for bad in (5, ["a note"], "", "   ", None, {"text": "x"}):
        path = write_result(tmp_path / f"bad{len(str(bad))}{type(bad).__name__}",
                            dict(result, note=bad))
        with pytest.raises(Exception, match="'note' missing or not a string"):
            read_result(path, TABLE, row_index(TABLE))
