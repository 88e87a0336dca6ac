"""The tool runner, the CI-time stamp and the kit version: a missing tool, a non-zero exit, a
time-out, or a missing or garbled version file fails."""
import json
import sys
import time
from pathlib import Path

import pytest

from flow import ci_minutes
from flow.provenance import VersionError, kit_version, stamp
from flow.tools import ToolError, run


def test_missing_tool_fails(tmp_path):
    with pytest.raises(ToolError, match="not found"):
        run(["no-such-tool-nokit"], tmp_path, tmp_path / "log")


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(ToolError, match="exited 3"):
        run(["sh", "-c", "exit 3"], tmp_path, tmp_path / "log")


def test_time_out_fails(tmp_path):
    with pytest.raises(ToolError, match="time-out"):
        run(["sleep", "5"], tmp_path, tmp_path / "log", timeout=0.5)


def test_output_goes_to_the_log(tmp_path):
    assert run(["sh", "-c", "echo hello"], tmp_path, tmp_path / "log").strip() == "hello"
    assert (tmp_path / "log").read_text().strip() == "hello"


def test_ci_minutes_written(tmp_path):
    out = tmp_path / "ci-minutes.json"
    assert ci_minutes.main(["--start", str(int(time.time()) - 120), "--out", str(out)]) == 0
    data = json.loads(out.read_text())
    assert 1.9 <= data["minutes"] <= 2.2
    assert data["command"].strip() and data["commit"].strip()     # no kit: no kit_version


def test_ci_minutes_start_in_the_future_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_minutes.main(["--start", str(int(time.time()) + 600), "--out", str(tmp_path / "x")])


# kit_version: the kit's own version file under $PDK_ROOT/<pdk_dir> (a test kit, not a real one).
KEYS = ["build/open_pdks", "commit/open_pdks"]
NODEINFO = {"build": {"open_pdks": "1.0.493"}, "commit": {"open_pdks": "3e0e31dc"}}


def fake_kit(tmp_path, monkeypatch, text, keys=KEYS):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    if text is not None:
        path = tmp_path / "nokit" / ".config" / "nodeinfo.json"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return {"kit": "nokit", "pdk_dir": "nokit", "version_file": ".config/nodeinfo.json",
            "version_keys": keys}


def test_kit_version_reads_each_named_key(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, json.dumps(NODEINFO))
    assert kit_version(kit) == "nokit: build/open_pdks 1.0.493, commit/open_pdks 3e0e31dc"
    assert stamp(kit)["kit_version"] == kit_version(kit)


def test_kit_version_of_a_plain_text_file_is_its_first_line(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, "v2.1\nmore\n", keys=[])
    assert kit_version(kit) == "nokit: v2.1"


@pytest.mark.parametrize("text, keys, match", [
    (None, KEYS, "unreadable"),                                              # no version file
    (json.dumps({"build": {"open_pdks": "1.0.493"}}), KEYS, "commit/open_pdks"),   # a named key missing
    (json.dumps({"build": "1.0.493", "commit": {"open_pdks": "x"}}), KEYS, "build/open_pdks"),
    (json.dumps({"build": {"open_pdks": ""}, "commit": {"open_pdks": "x"}}), KEYS, "not a version"),
    ('{"build": {"open_pdks": "1.0.4', KEYS, "not JSON"),                    # cut in the middle
    ("open_pdks 1.0.493\n", KEYS, "not JSON"),
    ("", [], "empty"),
])
def test_kit_version_missing_or_garbled_raises(tmp_path, monkeypatch, text, keys, match):
    kit = fake_kit(tmp_path, monkeypatch, text, keys)
    with pytest.raises(VersionError, match=match):
        kit_version(kit)
    with pytest.raises(VersionError):
        stamp(kit)


def test_kit_version_without_pdk_root_raises(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, json.dumps(NODEINFO))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(VersionError, match="PDK_ROOT"):
        kit_version(kit)


def test_tool_version_read_and_missing_version_fails(tmp_path):
    from flow.tools import version
    assert version(["sh", "-c", "echo x; echo 'Tool 1.2.3'"], r"^Tool (\S+)$", "tool",
                   tmp_path) == "tool 1.2.3"
    with pytest.raises(ToolError, match="printed no version"):
        version(["sh", "-c", "echo nothing"], r"^Tool (\S+)$", "tool", tmp_path)


def test_stderr_apart_keeps_stdout_lines_whole_and_puts_stderr_after(tmp_path):
    script = ("import sys\nsys.stdout.write('rastel_a = ')\nsys.stdout.flush()\n"
              "sys.stderr.write('Note: a stderr line\\n')\nsys.stderr.flush()\n"
              "sys.stdout.write('1.5\\n')\n")
    merged = run([sys.executable, "-c", script], cwd=tmp_path, log=tmp_path / "m.log")
    assert "rastel_a = 1.5" not in merged                   # one pipe: the line is cut
    text = run([sys.executable, "-c", script], cwd=tmp_path, log=tmp_path / "a.log",
                     stderr_apart=True)
    assert text == "rastel_a = 1.5\nNote: a stderr line\n"
    assert (tmp_path / "a.log").read_text() == text


def test_commit_is_dirty_with_a_change_or_a_new_file_not_yet_added(tmp_path, monkeypatch):
    import subprocess
    from flow import provenance
    git = ["git", "-c", "user.name=t", "-c", "user.email=t@t", "-C", str(tmp_path)]
    subprocess.run(git + ["init", "-q"], check=True)
    (tmp_path / ".gitignore").write_text("build/\n")
    (tmp_path / "a.py").write_text("x = 1\n")
    subprocess.run(git + ["add", "."], check=True)
    subprocess.run(git + ["commit", "-qm", "one"], check=True)
    monkeypatch.setattr(provenance, "ROOT", tmp_path)
    assert not provenance.commit().endswith("+dirty")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "out.json").write_text("{}")          # ignored build output
    assert not provenance.commit().endswith("+dirty")
    (tmp_path / "new.py").write_text("y = 2\n")                 # a module not yet added
    assert provenance.commit().endswith("+dirty")
    (tmp_path / "new.py").unlink()
    (tmp_path / "a.py").write_text("x = 2\n")                   # a change
    assert provenance.commit().endswith("+dirty")


# kit_version from a change log (ihp-sg13g2: version_file CHANGELOG.md, version_pattern).

def ihp_kit_in(tmp_path, monkeypatch, text):
    """The real ihp-sg13g2 kit file's version entries, reading a change log under tmp_path."""
    from kits.load import load_kit
    kit = load_kit("ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    if text is not None:
        path = tmp_path / kit["pdk_dir"] / kit["version_file"]
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return kit


def test_ihp_kit_version_is_its_change_logs_first_release_heading():
    import os
    import re
    from kits.load import load_kit
    kit = load_kit("ihp-sg13g2")
    assert kit["version_file"] == "CHANGELOG.md" and "version_keys" not in kit
    log = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "CHANGELOG.md").read_text()
    first = next(line for line in log.splitlines() if line.startswith("## ["))
    name, date = re.fullmatch(r"## \[(.+)\] - (\S+)\s*", first).groups()
    assert kit_version(kit) == f"ihp-sg13g2: CHANGELOG.md {name} {date}"


LOG_HEAD = "# Changelog\n\nAll notable changes.\n\n"


@pytest.mark.parametrize("text, want", [
    (LOG_HEAD + "## [1.2.0] - 2025-03-01\n### Added\n- x\n## [1.1.0] - 2024-01-02\n",
     "1.2.0 2025-03-01"),                                            # the first heading, not the last
    (LOG_HEAD + "## [Unreleased] - 2024-10-14\n\n## [0.9] - 2023-05-06\n", "Unreleased 2024-10-14"),
    (LOG_HEAD + "- mentions ## [2.0] - 2026-01-01 inside a line\n## [1.0] - 2020-02-03\n",
     "1.0 2020-02-03"),                                              # only a heading at line start
])
def test_ihp_kit_version_reads_the_first_heading(tmp_path, monkeypatch, text, want):
    kit = ihp_kit_in(tmp_path, monkeypatch, text)
    assert kit_version(kit) == f"ihp-sg13g2: CHANGELOG.md {want}"
    assert stamp(kit)["kit_version"] == kit_version(kit)


@pytest.mark.parametrize("text, match", [
    (None, "unreadable"),                                            # no change log
    ("", "version_pattern"),                                         # empty
    (LOG_HEAD + "### Added\n- x\n", "version_pattern"),              # no release heading
    (LOG_HEAD + "## [1.2.0]\n", "version_pattern"),                  # no date
    (LOG_HEAD + "## [1.2.0] - 2025-3-1\n", "version_pattern"),       # a garbled date
    (LOG_HEAD + "## 1.2.0 - 2025-03-01\n", "version_pattern"),       # no brackets
    (LOG_HEAD + "## [] - 2025-03-01\n", "version_pattern"),          # no name
    (LOG_HEAD + "### [1.2.0] - 2025-03-01\n", "version_pattern"),    # a sub-heading
])
def test_ihp_change_log_without_a_release_heading_fails(tmp_path, monkeypatch, text, match):
    kit = ihp_kit_in(tmp_path, monkeypatch, text)
    with pytest.raises(VersionError, match=match):
        kit_version(kit)
    with pytest.raises(VersionError):
        stamp(kit)


def test_a_change_log_that_is_a_folder_fails(tmp_path, monkeypatch):
    kit = ihp_kit_in(tmp_path, monkeypatch, None)
    (tmp_path / "ihp-sg13g2" / "CHANGELOG.md").mkdir(parents=True)
    with pytest.raises(VersionError, match="unreadable"):
        kit_version(kit)
