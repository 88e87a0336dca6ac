"""The tool runner and the CI-time stamp: a missing tool, a non-zero exit or a time-out fails."""
import json
import time

import pytest

from flow import ci_minutes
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
    assert 1.9 <= json.loads(out.read_text())["minutes"] <= 2.2


def test_ci_minutes_start_in_the_future_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_minutes.main(["--start", str(int(time.time()) + 600), "--out", str(tmp_path / "x")])
