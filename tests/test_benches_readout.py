"""The readout bench (benches/readout.py): its decks and timing (no simulator); one real run at
tt 27 C on the schematic pixel (about 20 s, two ngspice runs at a time), whose result the
specification's reader takes; that run's logs replayed garbled, cut, emptied or from the wrong
section (each must fail); a real sweep planted to stop short of saturation (can't run); the
RC-extracted stand-in pixel; ngspice missing."""
import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from benches import decks, linearity, ngspice, pixel_roles, readout, swing_check
from cells.render import render_cell
from conftest import CASES
from kits.load import load_kit
from spec import unmet
from spec.plan import row_index
from spec.table import checked_table
from spec.verdict import judge_row

KIT = load_kit("sky130A")
TABLE = checked_table()
SPEC = TABLE["column_slice"]["rows"]["cds_swing"]
ROW_TIME = TABLE["column_slice"]["conditions"]["row_time_s"]
TT = [{"corner": "tt", "temp_c": 27}]
PIXEL = render_cell(KIT, "pixel")
STAND_IN = CASES / "readout" / "pixel_rc_pmos.spice"
KEYS = ["kit", "row", "stage", "unit", "command", "commit", "kit_version", "points", "check"]


@pytest.fixture(autouse=True)
def two_workers(monkeypatch):
    monkeypatch.setenv("RASTEL_JOBS", "2")


def result_path(build, stage="schematic"):
    return Path(build) / "sky130A" / "results" / f"cds_swing-{stage}.json"


def only_tt(monkeypatch):
    monkeypatch.setattr(readout, "bench_points", lambda kit, which: [dict(c) for c in TT])


def pixel_info(text=PIXEL):
    return {"nodes": decks.connect_by_name(decks.subckt_ports(text), readout.pixel_nets()),
            "sn_node": pixel_roles.sn_node(text, KIT), "devices": pixel_roles.devices(text, KIT)}


# --- decks, timing, settings (no simulator) -----------------------------------------------------

def test_the_row_time_and_limits_come_from_the_specification():
    spec, row_time = readout.spec_row()
    assert spec is SPEC or spec == SPEC
    assert row_time == ROW_TIME == 3.90625e-6
    assert SPEC["min"] == 1.0 and SPEC["linearity_max_pct"] == 1.0
    t = readout.timeline(readout.load_settings(), row_time)
    assert t["row_end"] - t["row_start"] == pytest.approx(row_time, rel=1e-12)


def test_the_timeline_follows_a_changed_row_time():
    t = readout.timeline(readout.load_settings(), 5e-6)
    assert t["row_end"] - t["row_start"] == pytest.approx(5e-6, rel=1e-12)


def test_a_row_phase_past_the_row_time_cant_run():
    with pytest.raises(readout.ReadoutError, match="row_end"):
        readout.timeline(readout.load_settings(), 3.0e-6)     # ROW falls at 3.8 us


def test_overlapping_phases_cant_run(tmp_path):
    data = yaml.safe_load(readout.SETTINGS.read_text())
    data["row"]["reset"] = [1.40e-6, 1.80e-6]             # closes before SHS has opened
    with pytest.raises(readout.ReadoutError, match="reset_close"):
        readout.timeline(data, ROW_TIME)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("exposure"), lambda d: d["sweep"].update(coarse_steps=1),
    lambda d: d["sweep"].update(reltol="tight"), lambda d: d["row"].update(shs=[1e-7]),
    lambda d: d.update(edge_s=0)])
def test_garbled_settings_cant_run(tmp_path, change):
    data = yaml.safe_load(readout.SETTINGS.read_text())
    change(data)
    path = tmp_path / "readout.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(readout.ReadoutError):
        readout.load_settings(path)


def test_unreadable_settings_cant_run(tmp_path):
    path = tmp_path / "readout.yaml"
    path.write_text("edge_s: [\n")
    with pytest.raises(readout.ReadoutError):
        readout.load_settings(path)
    with pytest.raises(readout.ReadoutError):
        readout.load_settings(tmp_path / "none.yaml")


def render(levels=("0",), pass_name="coarse", corner="ss", temp_c=85, text=PIXEL):
    return readout.render_deck(KIT, "schematic", corner, temp_c, pixel_info(text),
                               readout.load_settings(), ROW_TIME, list(levels), pass_name)


def test_the_deck_holds_corner_temperature_marker_cells_and_kit_settings():
    text = render()
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$", text, re.M)
    assert "\n.temp 85\n" in text and "\n.option reltol=1e-05\n" in text
    assert "\nVMARK_COMBINED rastel_marker_combined 0 {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5}\n" in text
    for cell in ("pixel", "bias_sink", "buffer", "cds_sample_hold"):
        assert f"\n.include {cell}.spice\n" in text
    assert f"\nVRST vrst 0 {KIT['bench']['vrst_v']:g}\n" in text
    assert "\nICB vdd iref 3e-06\n" in text and "\nIBB ibp 0 3e-06\n" in text
    assert "\nXPIX vdd vrst rst sh row col pd 0 pixel\n" in text
    assert "\nXCDS out vr vs shr shr_b shs shs_b vdd 0 cds_sample_hold\n" in text
    assert "\nBPH pd 0 I = v(light) * v(win)\n" in text
    assert text.rstrip().endswith("echo rastel_done\n.endc\n.end")


def pwl(text, source):
    m = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)$", text, re.M)
    nums = [float(x) for x in m.group(1).split()]
    return list(zip(nums[::2], nums[1::2]))


def test_the_run_starts_in_reset_and_the_light_flows_only_in_the_exposure():
    text = render()
    t = readout.timeline(readout.load_settings(), ROW_TIME)
    assert pwl(text, "VRSTG")[0] == (0.0, 0.0) and pwl(text, "VSH")[0] == (0.0, 0.0)
    win = pwl(text, "VWIN")
    # The window is 0 until RST has opened and after the exposure; its area is exposure_s.
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(win, win[1:]))
    assert area == pytest.approx(readout.load_settings()["exposure"]["exposure_s"], rel=1e-9)
    assert win[1] == (pytest.approx(t["rst_open"] + 5e-9), 0.0)
    assert max(time for time, v in win if v > 0) < t["sh_open"]
    # SH opens after the light has stopped, the row starts after SH has opened.
    assert t["light_off"] < t["sh_open"] < t["row_start"]


def test_the_gates_run_the_row_in_order():
    text = render()
    t = readout.timeline(readout.load_settings(), ROW_TIME)
    order = ["row_start", "shs_close", "shs_open", "reset_close", "rst_open2", "sh_open2",
             "shr_close", "shr_open", "row_off", "row_end"]
    assert [t[k] for k in order] == sorted(t[k] for k in order)
    assert f"meas tran m_vr FIND v(vr) AT={t['row_end']:.9g}" in text
    assert f"meas tran m_sn_sig FIND v(xpix.sn) AT={t['shs_open']:.9g}" in text
    assert f"meas tran m_sn_rst FIND v(xpix.sn) AT={t['shr_open']:.9g}" in text
    # The complements of the transmission gates mirror SHS and SHR.
    for a, b in (("VSHS", "VSHSB"), ("VSHR", "VSHRB")):
        assert [(x, KIT["supply_v"] - v) for x, v in pwl(text, a)] == pwl(text, b)


def test_only_the_coarse_pass_probes():
    coarse, fine = render(pass_name="coarse"), render(levels=("1e-13",), pass_name="fine")
    assert "BPROBE" in coarse and "rastel_qmax" in coarse
    assert "BPROBE" not in fine and "rastel_qmax" not in fine
    assert readout.expected("coarse", 2)[:1] == ["qmax"]
    assert "qmax" not in readout.expected("fine", 2)


def test_levels_coarse_from_the_probe_and_fine_strictly_inside_the_bracket():
    assert readout.coarse_levels(4) == ["0", "$qmax * 1 / 4", "$qmax * 2 / 4", "$qmax * 3 / 4",
                                        "$qmax * 4 / 4"]
    fine = [float(q) for q in readout.fine_levels(1e-13, 2e-13, 3)]
    assert fine == pytest.approx([1.25e-13, 1.5e-13, 1.75e-13])


def test_the_extracted_stand_in_is_connected_by_name_and_read_at_the_followers_gate():
    text = STAND_IN.read_text()
    info = pixel_info(text)
    assert info["sn_node"] == "xpix.sn.t1"
    assert info["devices"]["sh"] == {"instance": "x1", "kind": "pmos", "gate": "sh.t0"}
    assert info["devices"]["sf"]["instance"] == "x2"
    deck = render(text=text)
    assert "FIND v(xpix.sn.t1)" in deck


def test_a_pixel_without_its_sample_switch_cant_run():
    text = PIXEL.replace("XSH sn sh pd", "XSH sn rst pd")
    with pytest.raises(decks.DeckError, match="sh none"):
        pixel_roles.devices(text, KIT)


def test_the_hand_deck_steps_sn_through_the_grid_with_the_switches_closed():
    info = pixel_info()
    text = swing_check.render_deck(KIT, "schematic", "tt", 27, info["nodes"], info["sn_node"],
                                   info["devices"])
    # The PMOS switches' gates one supply below VRST: on at every level of the grid.
    assert "\nVRSTG rst vrst_source -3.3\n" in text and "\nVSH sh vrst_source -3.3\n" in text
    # The node's capacitance: an AC current into PD, 1 kHz, after each op point.
    assert "\nIAC 0 pd DC 0 AC 1\n" in text
    assert text.count("\nac lin 1 1000 1000\n") == len(swing_check.grid(KIT["supply_v"]))
    grid = swing_check.grid(KIT["supply_v"])
    assert grid[0] == 0.6 and grid[-1] == pytest.approx(KIT["supply_v"]) and len(grid) == 55
    assert text.count("\nop\n") == len(grid) + 1
    assert "@m.xpix.xsh.msky130_fd_pr__pfet_g5v0d10v5[vth]" in text
    assert "@m.xsink.xout.msky130_fd_pr__nfet_g5v0d10v5[vdsat]" in text


# --- one real run at tt 27 C, and its logs replayed ----------------------------------------------

@pytest.fixture(scope="module")
def real_tt(tmp_path_factory):
    build = tmp_path_factory.mktemp("readout")
    mp = pytest.MonkeyPatch()
    mp.setenv("RASTEL_JOBS", "2")
    mp.setattr(readout, "bench_points", lambda kit, which: [dict(c) for c in TT])
    code = readout.main(["sky130A", "--stage", "schematic", "--points", "ci",
                         "--build", str(build)])
    mp.undo()
    return build, code


def test_the_real_run_passes_and_the_specifications_reader_takes_its_result(real_tt):
    build, code = real_tt
    assert code == readout.run.EXIT_PASS
    path = result_path(build)
    data = json.loads(path.read_text())
    assert list(data) == KEYS and data["row"] == "cds_swing" and data["unit"] == "V"
    assert data["kit_version"].startswith("sky130A: build/open_pdks ")
    read = unmet.read_result(path, TABLE, row_index(TABLE))
    (p,) = read["points"]
    assert 1.2 < p["value"] < 1.6 and p["linearity_pct"] <= 1.0
    assert data["check"]["min"] == SPEC["min"]
    assert data["check"]["linearity_max_pct"] == SPEC["linearity_max_pct"]
    assert p["sweep"]["levels"] == 25 + 32 and p["sweep"]["resolution_pct"] < 0.25
    assert p["sweep"]["top_pd_v"] > 0.0                   # never forward biased
    assert p["sn_referred"]["value"] > p["value"]        # the photodiode's C(V) costs swing
    assert p["loaded"] == {f"readout_{n}": {"section": "tt", "markers": {"combined": 0.0},
                                            "temp_c": 27.0} for n in ("coarse", "fine")} | {
        "readout_swing_op": {"section": "tt", "markers": {"combined": 0.0}, "temp_c": 27.0}}
    assert p["runs"] == {"coarse": "runs/cds_swing-schematic-tt-27-coarse",
                         "fine": "runs/cds_swing-schematic-tt-27-fine",
                         "hand": "runs/swing_op-schematic-tt-27"}
    for run_folder in p["runs"].values():
        assert (build / "sky130A" / run_folder / "ngspice.log").is_file()
    assert {"hand", "hand_end", "resolution", "section", "temperature", "fine_section",
            "fine_temperature", "hand_section", "hand_temperature", "pass"} == set(p["check"])
    verdict = judge_row("cds_swing", SPEC, data["points"], conditions=False)
    assert verdict.met


def test_the_real_run_prints_one_line_per_point(real_tt, capsys):
    build, _ = real_tt
    result = json.loads(result_path(build).read_text())
    readout.show(result)
    out = capsys.readouterr().out
    assert re.search(r"cds_swing schematic tt 27 C: bench 1\.\d+ V .*\| hand 1\.\d+ V .*\| "
                     r"SN-referred 1\.\d+ V .*\| loaded readout_coarse tt 27 C, readout_fine "
                     r"tt 27 C, readout_swing_op tt 27 C \| pass", out)
    assert "specification min 1 V: met at the 1 points run" in out


def replay(monkeypatch, build, plant=None):
    """Serve each ngspice run from the real run's log (plant(name, text) may change it)."""
    logs = {p.parent.name: p.read_text()
            for p in (build / "sky130A" / "runs").glob("*/ngspice.log")}

    def fake(cmd, cwd, log, **kw):
        name = Path(cwd).name
        text = logs[name] if plant is None else plant(name, logs[name])
        Path(log).write_text(text)
        return text

    monkeypatch.setattr(ngspice.tools, "run", fake)


def test_the_replayed_logs_give_the_same_result(real_tt, tmp_path, monkeypatch):
    build, _ = real_tt
    only_tt(monkeypatch)
    replay(monkeypatch, build)
    assert readout.run_readout("sky130A", "schematic", tmp_path) == readout.run.EXIT_PASS
    a = json.loads(result_path(build).read_text())["points"][0]
    b = json.loads(result_path(tmp_path).read_text())["points"][0]
    assert a["value"] == b["value"] and a["check"] == b["check"]


def cut(text):
    return text[:len(text) // 2]


@pytest.mark.parametrize("run_name, plant, why", [
    ("coarse", lambda t: cut(t), "before 'rastel_done'"),
    ("fine", lambda t: "", "before 'rastel_done'"),
    ("swing_op", lambda t: re.sub(r"^rastel_sh_vth_7 = .*$", "", t, flags=re.M),
     "figures missing: sh_vth_7"),
    ("coarse", lambda t: re.sub(r"^(rastel_cds_5 = ).*$", r"\1nan", t, flags=re.M),
     "figure 'cds_5'"),
    ("fine", lambda t: t.replace("rastel_done", "Error: measure  m_vr  find(AT) : out of "
                                 "interval\nrastel_done"), "ngspice reported"),
])
def test_a_garbled_cut_or_empty_log_cant_run_and_removes_a_stale_result(
        real_tt, tmp_path, monkeypatch, capsys, run_name, plant, why):
    build, _ = real_tt
    stale = result_path(tmp_path)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    only_tt(monkeypatch)
    replay(monkeypatch, build,
           lambda name, text: plant(text) if run_name in name else text)
    assert readout.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 2
    assert not stale.exists()
    assert why in capsys.readouterr().err


@pytest.mark.parametrize("run_name, check", [("coarse", "section"), ("fine", "fine_section"),
                                             ("swing_op", "hand_section")])
def test_a_log_from_the_wrong_section_is_written_and_fails_its_check(
        real_tt, tmp_path, monkeypatch, run_name, check):
    build, _ = real_tt
    only_tt(monkeypatch)
    replay(monkeypatch, build, lambda name, text: re.sub(
        r"^rastel_marker_combined = .*$", "rastel_marker_combined = 2.000000e-02", text, flags=re.M)
        if run_name in name else text)
    assert readout.run_readout("sky130A", "schematic", tmp_path) == readout.run.EXIT_DISAGREED
    data = json.loads(result_path(tmp_path).read_text())
    p = data["points"][0]
    assert p["check"][check]["loaded"] == "ss" and not p["check"]["pass"]
    assert [k for k, v in p["check"].items() if k != "pass" and not v["pass"]] == [check]
    assert data["check"]["failed"] == [f"tt 27 C: {check}: ss vs tt (combined marker 0.02 vs 0, "
                                       "tolerance 4.5e-07)"]
    unmet.read_result(result_path(tmp_path), TABLE, row_index(TABLE))   # well-formed


def test_a_log_at_the_wrong_temperature_fails_its_check(real_tt, tmp_path, monkeypatch):
    build, _ = real_tt
    only_tt(monkeypatch)
    replay(monkeypatch, build, lambda name, text: text.replace(
        "Doing analysis at TEMP = 27.000000", "Doing analysis at TEMP = 85.000000", 1)
        if "fine" in name else text)
    assert readout.run_readout("sky130A", "schematic", tmp_path) == readout.run.EXIT_DISAGREED
    p = json.loads(result_path(tmp_path).read_text())["points"][0]
    assert not p["check"]["fine_temperature"]["pass"] and p["check"]["temperature"]["pass"]


# --- real runs planted or on the stand-in; ngspice missing ---------------------------------------

def test_a_real_sweep_stopping_short_of_saturation_cant_run(tmp_path, monkeypatch, capsys):
    """The coarse pass planted to end at half the probe's charge: the output is still linear
    at its last level, so the linear range's end was not found."""
    only_tt(monkeypatch)
    settings = readout.load_settings()
    settings["sweep"]["coarse_steps"] = 4
    monkeypatch.setattr(readout, "load_settings", lambda: settings)
    monkeypatch.setattr(readout, "coarse_levels",
                        lambda steps: ["0"] + [f"$qmax * {k} / 8" for k in range(1, 5)])
    assert readout.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 2
    assert "saturation was not reached" in capsys.readouterr().err
    assert not result_path(tmp_path).exists()
    assert not (tmp_path / "sky130A" / "runs" / "cds_swing-schematic-tt-27-fine").exists()


def test_the_extracted_stage_runs_on_the_rc_stand_in(tmp_path, monkeypatch):
    """A shorter sweep (8 coarse steps, 4 fine levels) to save time: its end may be found too
    coarsely (the resolution check may fail, exit 1), but it runs and writes its result."""
    only_tt(monkeypatch)
    settings = readout.load_settings()
    settings["sweep"].update(coarse_steps=8, fine_levels=4)
    monkeypatch.setattr(readout, "load_settings", lambda: settings)
    code = readout.main(["sky130A", "--stage", "extracted", "--pixel", str(STAND_IN),
                         "--build", str(tmp_path)])
    assert code in (readout.run.EXIT_PASS, readout.run.EXIT_DISAGREED)
    data = unmet.read_result(result_path(tmp_path, "extracted"), TABLE, row_index(TABLE))
    assert data["stage"] == "extracted" and 1.2 < data["points"][0]["value"] < 1.6
    folder = tmp_path / "sky130A" / "runs" / "cds_swing-extracted-tt-27-coarse"
    assert (folder / "pixel.spice").read_text() == STAND_IN.read_text()


def test_the_extracted_stage_without_a_pixel_netlist_cant_run(tmp_path, capsys):
    assert readout.main(["sky130A", "--stage", "extracted", "--build", str(tmp_path)]) == 2
    assert "pixel netlist not found" in capsys.readouterr().err


def test_ngspice_missing_cant_run_and_writes_no_result(tmp_path, monkeypatch, capsys):
    stale = result_path(tmp_path)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert readout.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 2
    assert "ngspice" in capsys.readouterr().err and not stale.exists()


def test_an_unknown_kit_cant_run(tmp_path, capsys):
    assert readout.main(["nokit", "--stage", "schematic", "--build", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_a_linearity_error_in_a_point_is_a_point_that_cant_run():
    with pytest.raises(linearity.LinearityError):
        readout.figures_of([{"q": 0.0, "cds": 0.0, "sn_sig": 3.0, "sn_rst": 3.0, "pd": 3.0,
                             "col": 1.0}] * 3, 1.0)
