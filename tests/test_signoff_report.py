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


def test_check_parser_takes_the_common_arguments():
    from signoff.report import check_parser
    args = check_parser("drc", "drc", "DRC gate").parse_args(
        ["sky130A", "pixel", "--layout", "L", "--out", "O"])
    assert (args.kit, args.cell, args.layout, args.out, args.run_dir) == ("sky130A", "pixel", "L", "O", None)


def test_check_parser_refuses_a_missing_layout():
    from signoff.report import check_parser
    with pytest.raises(SystemExit):
        check_parser("drc", "drc", "DRC gate").parse_args(["sky130A", "pixel", "--out", "O"])
