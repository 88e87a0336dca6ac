"""The batch runner: real ngspice runs at tt 27 C (a few seconds each, two at a time) for the
schematic stage, the extracted stage with a stand-in RC pixel, and a deck planted to load the
wrong section and temperature; exit codes 0 / 1 / 2 on recorded runs; ngspice missing."""
import copy
import json

import pytest
import yaml

from benches import decks, run
from conftest import CASES, ROOT
from kits.load import load_kit

TT = [{"corner": "tt", "temp_c": 27}]
KEYS = ["kit", "row", "stage", "unit", "command", "commit", "kit_version", "points", "check"]
POINT_KEYS = ["corner", "temp_c", "value", "run", "loaded", "independent", "check"]
OPS = yaml.safe_load((ROOT / "tests" / "fixtures" / "benches" / "op_points.yaml").read_text())


@pytest.fixture(autouse=True)
def two_workers(monkeypatch):
    monkeypatch.setenv("RASTEL_JOBS", "2")


def result_path(build, row, stage):
    return build / "sky130A" / "results" / f"{row}-{stage}.json"


def result(build, row, stage):
    return json.loads(result_path(build, row, stage).read_text())


def one_corner_kit(monkeypatch):
    kit = load_kit("sky130A")
    kit["ci_corners"] = TT
    monkeypatch.setattr(run, "load_kit", lambda name: kit)


# --- real ngspice runs -------------------------------------------------------------------------

def test_tt_schematic_then_extracted(tmp_path, capsys):
    # The extracted stage needs the schematic results: without them it can't run (exit 2).
    assert run.main(["sky130A", "--stage", "extracted", "--pixel",
                     str(CASES / "benches" / "pixel_rc.spice"), "--build", str(tmp_path)]) == 2
    assert run.run_benches("sky130A", "schematic", tmp_path, corners=TT) == run.EXIT_PASS
    gain, current = (result(tmp_path, "chain_gain", "schematic"),
                     result(tmp_path, "bias_current", "schematic"))
    assert list(gain) == KEYS and list(gain["points"][0]) == POINT_KEYS
    assert list(current) == KEYS and list(current["points"][0]) == POINT_KEYS
    assert gain["kit_version"].startswith("sky130A: build/open_pdks ")
    assert gain["unit"] == "V/V" and current["unit"] == "A"
    (point,) = gain["points"]
    assert point["run"] == "runs/chain_gain-schematic-tt-27"
    assert point["independent"]["run"] == "runs/independent_gain-schematic-tt-27"
    assert 0.78 < point["value"] < 0.83 and point["check"]["pass"] and gain["check"]["pass"]
    assert gain["check"]["failed"] == []
    for name in ("hand", "independent"):
        assert abs(point["check"][name]["rel_diff"]) < 0.005
    assert point["loaded"] == {
        "chain_gain": {"section": "tt", "markers": {"combined": 0.0}, "temp_c": 27.0},
        "independent_gain": {"section": "tt", "markers": {"combined": 0.0}, "temp_c": 27.0}}
    assert (tmp_path / "sky130A" / point["run"] / "ngspice.log").is_file()
    # The independent deck reads no rendered cell.
    folder = tmp_path / "sky130A" / point["independent"]["run"]
    assert sorted(p.name for p in folder.iterdir()) == [".spiceinit", "deck.sp", "ngspice.log"]
    (cpoint,) = current["points"]
    assert 2.8e-6 < cpoint["value"] < 3.1e-6 and cpoint["check"]["pass"]
    # One run of the independent deck serves both rows.
    assert cpoint["independent"]["run"] == point["independent"]["run"]
    assert abs(cpoint["check"]["independent"]["rel_diff"]) < 1e-3
    assert cpoint["loaded"] == {
        "bias_current": {"section": "tt", "markers": {"combined": 0.0}, "temp_c": 27.0},
        "independent_gain": {"section": "tt", "markers": {"combined": 0.0}, "temp_c": 27.0}}
    assert sorted(p.name for p in (tmp_path / "sky130A" / "runs").iterdir()) == [
        "bias_current-schematic-tt-27", "chain_gain-schematic-tt-27",
        "independent_gain-schematic-tt-27"]
    out = capsys.readouterr().out
    assert "chain_gain schematic tt 27 C: bench 0.80" in out and "| independent 0.80" in out
    assert "bias_current schematic tt 27 C: bench 2.9" in out and "| independent 2.9" in out

    pixel = CASES / "benches" / "pixel_rc.spice"
    assert run.run_benches("sky130A", "extracted", tmp_path, pixel=pixel,
                           corners=TT) == run.EXIT_PASS
    ext = result(tmp_path, "chain_gain", "extracted")["points"][0]
    assert ext["check"]["schematic"]["reference"] == point["value"]
    assert ext["check"]["op_point"]["node"] == "pd"
    assert ext["check"]["hand"]["pass"] and ext["check"]["independent"]["pass"]
    assert (tmp_path / "sky130A" / ext["independent"]["run"] / "pixel.spice").is_file()


def test_deck_loading_the_wrong_section_or_temperature_fails_its_check(tmp_path, monkeypatch):
    """A real run whose chain_gain deck loads ss for the tt point and whose independent deck
    runs at 85 C: the results are written, those checks fail (the independent deck's in both
    rows, which it serves), and the exit code is 1."""
    one_corner_kit(monkeypatch)
    render = decks.render_deck

    def planted(kit, deck, stage, corner, temp_c, pixel):
        text = render(kit, deck, stage, corner, temp_c, pixel)
        if deck == "chain_gain":
            return text.replace("sky130.lib.spice tt\n", "sky130.lib.spice ss\n")
        if deck == "independent_gain":
            return text.replace("\n.temp 27\n", "\n.temp 85\n")
        return text

    monkeypatch.setattr(decks, "render_deck", planted)
    assert run.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 1
    gain = result(tmp_path, "chain_gain", "schematic")
    (point,) = gain["points"]
    failed = [k for k, v in point["check"].items() if k != "pass" and not v["pass"]]
    assert sorted(failed)[:2] == ["independent_temperature", "section"]
    assert point["loaded"]["chain_gain"]["section"] == "ss"
    assert point["loaded"]["independent_gain"]["temp_c"] == 85.0
    assert gain["check"]["pass"] is False
    assert any(line.startswith("tt 27 C: section: ss vs tt") for line in gain["check"]["failed"])
    assert any(line.startswith("tt 27 C: independent_temperature: 85 C vs 27 C")
               for line in gain["check"]["failed"])
    current = result(tmp_path, "bias_current", "schematic")
    assert current["check"]["pass"] is False
    # The temperature check names the fault; the column current at tt 85 C (0.11 % off tt 27 C)
    # may or may not pass the 0.1 % independent check too: nothing else fails.
    names = [line.split(":")[1].strip() for line in current["check"]["failed"]]
    assert "independent_temperature" in names
    assert set(names) <= {"independent_temperature", "independent"}
    assert current["points"][0]["loaded"]["independent_gain"]["temp_c"] == 85.0


def test_missing_measurement_cant_run_and_removes_a_stale_result(tmp_path, monkeypatch):
    stale = result_path(tmp_path, "chain_gain", "schematic")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    kit = load_kit("sky130A")
    kit["ngspice"]["op_vector"] = "@m.{path}.mnone[{param}]"     # names no device: no figure
    monkeypatch.setattr(run, "load_kit", lambda name: kit)
    code = run.run_benches("sky130A", "schematic", tmp_path, corners=TT, benches=("chain_gain",))
    assert code == run.EXIT_CANT_RUN and not stale.exists()
    log = (tmp_path / "sky130A" / "runs" / "chain_gain-schematic-tt-27" / "ngspice.log").read_text()
    assert "no such device" in log.lower()


def test_ngspice_missing_cant_run_and_writes_no_result(tmp_path, monkeypatch, capsys):
    stale = result_path(tmp_path, "bias_current", "schematic")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert run.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 2
    assert "ngspice" in capsys.readouterr().err
    assert not list((tmp_path / "sky130A" / "results").iterdir())


def test_cli_errors_cant_run(tmp_path):
    assert run.main(["nokit", "--stage", "schematic", "--build", str(tmp_path)]) == 2
    swapped = CASES / "benches" / "pixel_ports_swapped.spice"
    assert run.main(["sky130A", "--stage", "schematic", "--pixel", str(swapped),
                     "--build", str(tmp_path)]) == 2
    with pytest.raises(SystemExit):
        run.main(["sky130A", "--stage", "layout", "--build", str(tmp_path)])


def test_kit_version_missing_cant_run(tmp_path, monkeypatch):
    kit = load_kit("sky130A")
    kit["version_file"] = "no/such/version.json"
    monkeypatch.setattr(run, "load_kit", lambda name: kit)
    assert run.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 2


def test_crash_cant_run(tmp_path, monkeypatch):
    def crash(*args, **kwargs):
        raise RuntimeError("planted crash")
    monkeypatch.setattr(run, "simulate", crash)
    assert run.main(["sky130A", "--stage", "schematic", "--build", str(tmp_path)]) == 2


# --- exit codes and written results on recorded runs (no simulator) ----------------------------

def recorded_outcomes(stage, spoil=None):
    """A stand-in for simulate(): the recorded runs of op_points.yaml, one may be spoiled."""
    def simulate(kit, stage_, kit_build, pixel=None, corners=None, benches=decks.BENCHES):
        out = []
        for deck, served in run.deck_rows(benches).items():
            for c in kit["ci_corners"]:
                job = {"rows": served, "deck": deck, "corner": c["corner"],
                       "temp_c": c["temp_c"],
                       "run": f"runs/{decks.run_name(deck, stage, c['corner'], c['temp_c'])}"}
                outcome = copy.deepcopy(OPS[stage][c["corner"]][deck])
                if spoil:
                    outcome = spoil(job, outcome)
                out.append((job, outcome))
        return out
    return simulate


def test_recorded_runs_pass_and_write_both_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "simulate", recorded_outcomes("schematic"))
    assert run.run_benches("sky130A", "schematic", tmp_path) == run.EXIT_PASS
    for row in decks.BENCHES:
        data = result(tmp_path, row, "schematic")
        assert data["check"]["pass"] is True
        assert [p["corner"] for p in data["points"]] == ["tt", "ss", "ff"]


@pytest.mark.parametrize("bad", ["tt", "ss", "ff"])
def test_a_disagreeing_check_still_writes_the_result_and_exits_1(tmp_path, monkeypatch, bad):
    def factor_two(job, outcome):
        if job["deck"] == "chain_gain" and job["corner"] == bad:
            outcome["figures"]["gain"] *= 2
        return outcome
    monkeypatch.setattr(run, "simulate", recorded_outcomes("schematic", factor_two))
    assert run.run_benches("sky130A", "schematic", tmp_path) == run.EXIT_DISAGREED
    data = result(tmp_path, "chain_gain", "schematic")
    assert [p["check"]["pass"] for p in data["points"]] == [c != bad for c in ("tt", "ss", "ff")]
    bad_point = [p for p in data["points"] if p["corner"] == bad][0]
    assert not bad_point["check"]["hand"]["pass"] and not bad_point["check"]["independent"]["pass"]
    assert data["check"]["pass"] is False
    assert data["check"]["failed"] and all(line.startswith(f"{bad} ")
                                           for line in data["check"]["failed"])
    assert result(tmp_path, "bias_current", "schematic")["check"]["pass"] is True


def test_a_run_that_could_not_run_writes_no_result_for_its_row_and_exits_2(tmp_path,
                                                                          monkeypatch):
    from benches.ngspice import MeasurementError
    stale = result_path(tmp_path, "bias_current", "schematic")
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")

    def ngspice_error(job, outcome):
        if job["deck"] == "bias_current" and job["corner"] == "ss":
            return MeasurementError("ngspice reported: Error: planted")
        return outcome
    monkeypatch.setattr(run, "simulate", recorded_outcomes("schematic", ngspice_error))
    assert run.run_benches("sky130A", "schematic", tmp_path) == run.EXIT_CANT_RUN
    assert not stale.exists()
    assert result(tmp_path, "chain_gain", "schematic")["check"]["pass"] is True


def test_cells_rendered_only_when_changed(tmp_path):
    kit = load_kit("sky130A")
    run.render_cells(kit, tmp_path)
    pixel = tmp_path / "pixel.spice"
    stamp = pixel.stat().st_mtime_ns
    run.render_cells(kit, tmp_path)
    assert pixel.stat().st_mtime_ns == stamp
    pixel.write_text("* stale\n")
    run.render_cells(kit, tmp_path)
    assert ".subckt pixel" in pixel.read_text()


# --- one run of a deck that two rows name -----------------------------------------------------

def test_deck_rows_name_each_deck_once():
    assert run.deck_rows(decks.BENCHES) == {
        "chain_gain": ("chain_gain",), "independent_gain": ("chain_gain", "bias_current"),
        "bias_current": ("bias_current",)}
    assert run.deck_rows(("bias_current",)) == {
        "bias_current": ("bias_current",), "independent_gain": ("bias_current",)}


def test_simulate_runs_a_shared_deck_once_per_corner(tmp_path, monkeypatch):
    """No simulator: each job's run returns its own folder. One job, one folder per deck and
    corner; the independent deck's job serves both rows."""
    monkeypatch.setattr(run, "_run_one", lambda job: job["folder"])
    out = run.simulate(load_kit("sky130A"), "schematic", tmp_path / "sky130A")
    jobs = [job for job, _ in out]
    assert len(jobs) == 9 and len({job["folder"] for job in jobs}) == 9
    assert all(outcome == job["folder"] for job, outcome in out)
    assert sorted((job["deck"], job["corner"]) for job in jobs) == sorted(
        (deck, c) for deck in ("bias_current", "chain_gain", "independent_gain")
        for c in ("tt", "ss", "ff"))
    for job in jobs:
        want = {"chain_gain": ("chain_gain",), "bias_current": ("bias_current",),
                "independent_gain": ("chain_gain", "bias_current")}[job["deck"]]
        assert job["rows"] == want and (job["folder"] / "deck.sp").is_file()


def test_a_deck_run_twice_for_one_point_cant_run(tmp_path, monkeypatch):
    outcomes = recorded_outcomes("schematic")(load_kit("sky130A"), "schematic", tmp_path)
    twice = outcomes + [o for o in outcomes if o[0]["deck"] == "independent_gain"][:1]
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: twice)
    assert run.run_benches("sky130A", "schematic", tmp_path) == run.EXIT_CANT_RUN
    assert not (tmp_path / "sky130A" / "results" / "chain_gain-schematic.json").exists()


@pytest.mark.parametrize("bad", ["tt", "ss", "ff"])
def test_an_independent_current_off_fails_bias_current_alone(tmp_path, monkeypatch, bad):
    """The independent deck's column current at a factor 2 at one corner: the bias_current row
    is written with that corner's independent check failed; chain_gain, served by the same
    run, still passes (its gain is untouched)."""
    def factor_two(job, outcome):
        if job["deck"] == "independent_gain" and job["corner"] == bad:
            outcome["figures"]["icol"] *= 2
        return outcome
    monkeypatch.setattr(run, "simulate", recorded_outcomes("schematic", factor_two))
    assert run.run_benches("sky130A", "schematic", tmp_path) == run.EXIT_DISAGREED
    data = result(tmp_path, "bias_current", "schematic")
    assert [p["check"]["independent"]["pass"] for p in data["points"]] == \
        [c != bad for c in ("tt", "ss", "ff")]
    bad_point = [p for p in data["points"] if p["corner"] == bad][0]
    assert bad_point["independent"]["icol"] == 2 * OPS["schematic"][bad]["independent_gain"][
        "figures"]["icol"]
    assert bad_point["independent"]["run"] == f"runs/independent_gain-schematic-{bad}-" \
        f"{OPS['schematic'][bad]['temp_c']:g}"
    assert all(line.startswith(f"{bad} ") and ": independent: " in line
               for line in data["check"]["failed"])
    assert result(tmp_path, "chain_gain", "schematic")["check"]["pass"] is True


def test_independent_deck_that_could_not_run_stops_both_rows(tmp_path, monkeypatch):
    from benches.ngspice import MeasurementError

    def ngspice_error(job, outcome):
        if job["deck"] == "independent_gain" and job["corner"] == "ff":
            return MeasurementError("ngspice reported: Error: planted")
        return outcome
    monkeypatch.setattr(run, "simulate", recorded_outcomes("schematic", ngspice_error))
    assert run.run_benches("sky130A", "schematic", tmp_path) == run.EXIT_CANT_RUN
    assert not list((tmp_path / "sky130A" / "results").glob("*.json"))
