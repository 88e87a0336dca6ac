"""The Makefile's job per kit: a kit whose kit file has a layout section (both kits now) is laid
out, signed off with the kit's decks and extracted before its verdict; one without runs its rows
and budget at the schematic stage only; `make test` runs both kits' jobs. Read from `make -n`
(a dry run: nothing is built) and from the Makefile's text."""
import subprocess

from conftest import ROOT


def dry_run(tmp_path, *args):
    proc = subprocess.run(["make", "-n", "-C", str(ROOT), f"BUILD={tmp_path / 'build'}", *args],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout


def test_sky130A_job_lays_out_signs_off_and_extracts(tmp_path):
    out = dry_run(tmp_path, "KIT=sky130A", "POINTS=ci", "all")
    for step in ("-m layout.build sky130A", "-m signoff.drc sky130A", "-m signoff.lvs sky130A",
                 "-m signoff.shield sky130A", "-m signoff.rc_extract sky130A",
                 "--stage extracted", "-m spec.unmet", "--kits sky130A"):
        assert step in out, step


def test_ihp_job_lays_out_signs_off_with_its_decks_and_extracts(tmp_path):
    out = dry_run(tmp_path, "KIT=ihp-sg13g2", "POINTS=ci", "all")
    for step in ("-m layout.build ihp-sg13g2", "-m signoff.drc ihp-sg13g2",
                 "-m signoff.drc_magic ihp-sg13g2", "-m signoff.lvs ihp-sg13g2",
                 "-m signoff.shield ihp-sg13g2", "-m signoff.rc_extract ihp-sg13g2",
                 "-m benches.run ihp-sg13g2 --stage extracted", "--kits ihp-sg13g2"):
        assert step in out, step
    # Its second DRC deck is Magic's, not a KLayout deck beside a KLayout deck.
    assert "signoff.klayout_drc ihp-sg13g2" not in out


def test_a_kit_without_a_layout_section_runs_the_schematic_stage_only(tmp_path):
    from fault_harness import copy_repo
    copy = copy_repo(tmp_path / "copy")
    kit_file = copy / "kits" / "ihp-sg13g2.yaml"
    text = kit_file.read_text()
    kit_file.write_text(text[:text.index("\nlayout:")] + "\n")
    proc = subprocess.run(["make", "-n", "-C", str(copy), "KIT=ihp-sg13g2", "POINTS=ci", "all"],
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout
    for step in ("-m benches.run ihp-sg13g2 --stage schematic",
                 "-m benches.noise_budget ihp-sg13g2 --stage schematic", "--kits ihp-sg13g2"):
        assert step in out, step
    for step in ("layout.build", "signoff.", "--stage extracted", "pixel.gds"):
        assert step not in out, step


def test_make_test_runs_both_kits_jobs():
    # Read from the recipe: `make -n test` would run it (its line calls $(MAKE)).
    text = (ROOT / "Makefile").read_text()
    assert "KITS := sky130A ihp-sg13g2" in text
    recipe = text[text.index("\ntest:"):]
    assert "for kit in $(KITS); do $(MAKE) all POINTS=ci KIT=$$kit; done" in recipe
    assert "-m spec.unmet --build $(BUILD) --points ci --check-regressions" in recipe


def test_fault_copies_leave_the_full_line_check_out(tmp_path):
    out = dry_run(tmp_path, "KIT=sky130A", "POINTS=ci", "SETTLING_FULL_CHECK=no",
                  f"{tmp_path / 'build'}/sky130A/results/settling-schematic.json")
    assert "--full-check no" in out and "--full-check yes" not in out
    out = dry_run(tmp_path, "KIT=sky130A", "POINTS=ci",
                  f"{tmp_path / 'build'}/sky130A/results/settling-schematic.json")
    assert "--full-check yes" in out
