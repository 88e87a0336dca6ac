"""signoff/magic_run.py without Magic: the GDS check before staging, the extraction-warning report
(read_feedback) and its judgement against the allow-list (judge_feedback, allowed_warnings).

The GDS streams here are built record by record in the test (HEADER, BGNLIB, LIBNAME, UNITS, one
structure, ENDLIB); the warning reports are written in the layout feedback_tcl gives them, and
one fixture is a real report (tests/fixtures/signoff_drc/pixel-extract-warnings.txt).
"""
import struct

import pytest

from conftest import ROOT
from kits.load import load_kit
from signoff import magic_run
from signoff.magic_run import (FEEDBACK_END, SignoffError, allowed_warnings, check_gds,
                               judge_feedback, read_feedback, stage)

FIX = ROOT / "tests" / "fixtures" / "signoff_drc"
BOUNDARY_TEXT = "Could not determine device boundary"


def record(kind, payload=b""):
    return struct.pack(">HH", 4 + len(payload), kind) + payload


def gds_bytes(cell=b"c\0"):
    """A whole GDS-II stream with one structure holding one box."""
    xy = struct.pack(">10i", 0, 0, 100, 0, 100, 100, 0, 100, 0, 0)
    return b"".join([
        record(0x0002, struct.pack(">h", 600)),            # HEADER
        record(0x0102, b"\0" * 24),                        # BGNLIB
        record(0x0206, b"lib\0"),                          # LIBNAME
        record(0x0305, b"\0" * 16),                        # UNITS
        record(0x0502, b"\0" * 24),                        # BGNSTR
        record(0x0606, cell),                              # STRNAME
        record(0x0800), record(0x0D02, struct.pack(">h", 68)),
        record(0x0E02, struct.pack(">h", 20)), record(0x1003, xy), record(0x1100),
        record(0x0700),                                    # ENDSTR
        record(0x0400),                                    # ENDLIB
    ])


def write(tmp_path, data, name="c.gds"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# --- check_gds ---------------------------------------------------------------------------

@pytest.mark.parametrize("pad", [b"", b"\0" * 2048])
def test_whole_gds_passes_with_or_without_padding(tmp_path, pad):
    path = write(tmp_path, gds_bytes() + pad)
    assert check_gds(path) == path


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SignoffError, match="GDS not found"):
        check_gds(tmp_path / "none.gds")


@pytest.mark.parametrize("data", [b"", b"magic\ntech sky130A\n", gds_bytes()[4:]])
def test_file_that_is_not_gds_fails(tmp_path, data):
    with pytest.raises(SignoffError, match="not a GDS-II stream"):
        check_gds(write(tmp_path, data))


@pytest.mark.parametrize("keep", [4, 40, -4, -1])
def test_cut_gds_fails(tmp_path, keep):
    data = gds_bytes()
    with pytest.raises(SignoffError, match="cut, no ENDLIB"):
        check_gds(write(tmp_path, data[:keep]))


def test_record_length_that_does_not_walk_to_endlib_fails(tmp_path):
    data = bytearray(gds_bytes())
    data[6:8] = struct.pack(">H", 29)                      # BGNLIB's length one too long
    with pytest.raises(SignoffError, match="cut, no ENDLIB"):
        check_gds(write(tmp_path, bytes(data)))


def test_bytes_after_endlib_fail(tmp_path):
    with pytest.raises(SignoffError, match="after ENDLIB"):
        check_gds(write(tmp_path, gds_bytes() + b"\0\0garbage"))


def test_stage_copies_a_checked_gds_into_an_emptied_run_folder(tmp_path):
    layout = tmp_path / "layout"
    layout.mkdir()
    write(layout, gds_bytes(), "c.gds")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "stale.txt").write_text("from an earlier run")
    copy = stage(layout, "c", run_dir)
    assert copy == run_dir / "c.gds" and copy.read_bytes() == gds_bytes()
    assert sorted(p.name for p in run_dir.iterdir()) == ["c.gds"]


def test_stage_refuses_a_cut_gds_and_leaves_the_run_folder(tmp_path):
    layout = tmp_path / "layout"
    layout.mkdir()
    write(layout, gds_bytes()[:-4], "c.gds")
    with pytest.raises(SignoffError, match="cut"):
        stage(layout, "c", tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("cell", ["a b", "", "x;y", "1abc", "../c"])
def test_cell_name_that_is_not_an_identifier_fails(cell):
    with pytest.raises(SignoffError, match="not a plain identifier"):
        magic_run.check_cell_name(cell)


# --- read_feedback -------------------------------------------------------------------------

def feedback(tmp_path, entries, count=None, extra=""):
    lines = []
    for text, box in entries:
        lines += [f"box {' '.join(map(str, box))}", f'feedback add "{text}" pale']
    lines.append(extra) if extra else None
    lines.append(f"{FEEDBACK_END} {len(entries) if count is None else count}")
    path = tmp_path / "warnings.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_real_report_reads_its_one_warning(tmp_path):
    text = (FIX / "pixel-extract-warnings.txt").read_text().split("\n", 1)[1]
    path = tmp_path / "w.txt"
    path.write_text(text)
    assert read_feedback(path) == [(BOUNDARY_TEXT, (60, 931, 1060, 1174))]


def test_report_with_no_warning_reads_empty(tmp_path):
    assert read_feedback(feedback(tmp_path, [])) == []


def test_several_warnings_read_in_order(tmp_path):
    entries = [("b", (0, 0, 1, 1)), ("a", (-5, -5, 5, 5))]
    assert read_feedback(feedback(tmp_path, entries)) == entries


def test_missing_report_fails(tmp_path):
    with pytest.raises(SignoffError, match="missing"):
        read_feedback(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "box 0 0 1 1\n", f'box 0 0 1 1\nfeedback add "{BOUNDARY_TEXT}" pale\n'])
def test_cut_report_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(SignoffError, match="cut"):
        read_feedback(path)


@pytest.mark.parametrize("extra", [
    "box 0 0 1",                                 # a box with three numbers
    "box a b c d",
    'feedback add "text with no box" pale',      # text without its box (after a whole entry)
    "Total warnings: 0",
])
def test_garbled_line_fails(tmp_path, extra):
    path = feedback(tmp_path, [("w", (0, 0, 1, 1))], extra=extra)
    with pytest.raises(SignoffError, match="cannot parse"):
        read_feedback(path)


def test_box_without_its_text_fails(tmp_path):
    path = feedback(tmp_path, [("w", (0, 0, 1, 1))], count=1, extra="box 0 0 2 2")
    with pytest.raises(SignoffError, match="without its warning text"):
        read_feedback(path)


@pytest.mark.parametrize("count", [0, 2])
def test_count_that_does_not_match_the_entries_fails(tmp_path, count):
    with pytest.raises(SignoffError, match="Magic counted"):
        read_feedback(feedback(tmp_path, [("w", (0, 0, 1, 1))], count=count))


# --- judge_feedback and allowed_warnings ---------------------------------------------------

ALLOWED = [{"text": BOUNDARY_TEXT, "max": 2, "reason": "the photodiode"}]


def entries(n, text=BOUNDARY_TEXT):
    return [(text, (i, 0, i + 1, 1)) for i in range(n)]


@pytest.mark.parametrize("n", [0, 1, 2])
def test_allowed_warning_within_its_count_passes(n):
    ok, refused = judge_feedback(entries(n), ALLOWED)
    assert len(ok) == n and refused == []
    assert all(e["reason"] == "the photodiode" for e in ok)


def test_allowed_warning_one_past_its_count_is_refused():
    ok, refused = judge_feedback(entries(3), ALLOWED)
    assert len(ok) == 2 and refused == [{"text": BOUNDARY_TEXT, "box": [2, 0, 3, 1]}]


def test_unlisted_warning_is_refused_beside_allowed_ones():
    found = entries(1) + entries(1, text="Non-Manhattan geometry")
    ok, refused = judge_feedback(found, ALLOWED)
    assert len(ok) == 1 and [r["text"] for r in refused] == ["Non-Manhattan geometry"]


def test_warning_allowed_with_count_zero_is_refused():
    ok, refused = judge_feedback(entries(1), [dict(ALLOWED[0], max=0)])
    assert ok == [] and len(refused) == 1


def test_allowed_count_is_the_number_of_photodiodes_in_the_reference():
    kit = load_kit("sky130A")
    model = kit["devices"]["photodiode"]
    ref = f"* ref\n.subckt p a b\nXD1 a b {model} area=25 perim=20\nXD2 a b {model} area=4 perim=8\n.ends\n"
    allowed = allowed_warnings(kit, ref)
    assert [(a["text"], a["max"]) for a in allowed] == [(BOUNDARY_TEXT, 2)]
    assert allowed_warnings(kit, ".subckt p a b\n.ends\n")[0]["max"] == 0


@pytest.mark.parametrize("entry", [
    {"text": "", "per_device": "photodiode", "reason": "r"},
    {"text": "t", "per_device": "photodiode"},
    {"text": "t", "per_device": "no_such_device", "reason": "r"},
])
def test_bad_allow_list_entry_in_the_kit_file_fails(entry):
    kit = load_kit("sky130A")
    kit["signoff"]["extraction_warnings_allowed"] = [entry]
    with pytest.raises(SignoffError, match="bad extraction_warnings_allowed"):
        allowed_warnings(kit, "")
