"""The sign-off checks' exit codes: a crash (a report with 'error') is never a pass or a plain fail."""
import json

import pytest

from signoff.report import exit_code, write_report


@pytest.mark.parametrize("result, code", [
    ({"pass": True}, 0),
    ({"pass": False}, 1),
    ({"pass": False, "error": "no GDS"}, 2),
    ({"pass": True, "error": "report cut"}, 2),
])
def test_exit_code(result, code):
    assert exit_code(result) == code


def test_report_without_pass_is_an_error():
    with pytest.raises(KeyError):
        exit_code({"summary": "no verdict"})


def test_write_report_names_the_file_by_cell_and_check(tmp_path):
    path = write_report(tmp_path / "signoff", "pixel", "drc", {"pass": True})
    assert path.name == "pixel-drc.json" and json.loads(path.read_text()) == {"pass": True}
