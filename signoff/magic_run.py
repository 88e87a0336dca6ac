"""Run Magic on the GDS that make delivers, for the DRC, LVS and RC-extraction gates.

Sign-off reads <cell>.gds (written by `make layout`), never the .mag the generator saved: a
difference introduced by the GDS writer is then seen. The GDS is copied into the run folder and
read in a fresh Magic session (`gds read`), so Magic reads exactly what was checked and writes
nothing beside the layout. A missing, empty or cut GDS, a cell the GDS does not hold, a cell with no
geometry, a Tcl error, or a GDS read error Magic printed and went on from, is an error.
Extraction warnings (Magic's feedback entries) are written to a report and judged against a short
allow-list (judge_feedback): any other warning fails the run.
"""
import re
import shutil
import struct
from pathlib import Path

from flow.tools import ToolError, run, version
from kits.load import pdk_root

CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
# What Magic prints when it could not read a cell or a GDS (or read only part of it) or the script
# stopped on a Tcl error. Magic goes on after each of these, so a run that printed one fails.
MAGIC_FAILURES = ("couldn't be read", "contained format error", "Unrecognized layer",
                  "Error in loading technology", "has technology", "Creating new cell",
                  "Error parsing", "No such file or directory", "rastel-magic-error",
                  "Error while reading", "Cannot open", "Unexpected EOF")
MAGIC_TIMEOUT_S = 300
# GDS-II records: HEADER (0x0002) first, ENDLIB (0x0400) last.
GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = b"\x00\x04\x04\x00"

FEEDBACK_END = "rastel-feedback end"


class SignoffError(Exception):
    """A DRC, LVS or extraction run could not be judged: missing input, cut or garbled report."""


def check_cell_name(cell):
    if not CELL_NAME.match(cell or ""):
        raise SignoffError(f"cell name {cell!r} is not a plain identifier")
    return cell


def magicrc(kit):
    path = Path(pdk_root()) / kit["pdk_dir"] / "libs.tech" / "magic" / f"{kit['pdk_dir']}.magicrc"
    if not path.is_file():
        raise SignoffError(f"Magic startup file not found: {path}")
    return path


def gds_path(layout_dir, cell):
    return Path(layout_dir) / f"{check_cell_name(cell)}.gds"


def check_gds(path):
    """Raise SignoffError unless path is a whole GDS-II stream: HEADER first, ENDLIB last, and
    every record length walks exactly to the end of the file."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"GDS not found: {path}")
    data = path.read_bytes()
    if not data.startswith(GDS_HEADER):
        raise SignoffError(f"{path}: not a GDS-II stream (no HEADER record first)")
    pos, last = 0, b""
    while pos + 4 <= len(data):
        length = struct.unpack(">H", data[pos:pos + 2])[0]
        if length < 4:
            break
        last = data[pos:pos + 4]
        pos += length
        if last == GDS_ENDLIB:
            break
    if last != GDS_ENDLIB:
        raise SignoffError(f"{path}: cut, no ENDLIB record (read {pos} of {len(data)} bytes)")
    if any(data[pos:]):
        raise SignoffError(f"{path}: {len(data) - pos} bytes after ENDLIB that are not padding")
    return path


def stage(layout_dir, cell, run_dir):
    """Empty run_dir and copy <cell>.gds into it; return the copy's path."""
    gds = check_gds(gds_path(layout_dir, cell))
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return Path(shutil.copy2(gds, run_dir / gds.name))


def read_gds_tcl(cell):
    """Tcl that reads <cell>.gds in this (fresh) session and loads the cell; an absent cell or a
    cell without geometry (no paint and no subcell under its bounding box) is a Tcl error.
    The bounding box alone can't tell: Magic gives an empty cell the box 0 0 1 1."""
    return f"""\
gds read {cell}.gds
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    error "cell {cell} is not in {cell}.gds"
}}
load {cell}
select top cell
select area
set rastel_what [what -list]
select clear
if {{[llength [lindex $rastel_what 0]] == 0 && [llength [lindex $rastel_what 2]] == 0}} {{
    error "cell {cell} has no geometry in {cell}.gds"
}}
"""


def feedback_tcl(report):
    """Tcl that saves every feedback entry (Magic's extraction warnings) to `report`, closed by
    an end line with Magic's count of entries."""
    return f"""\
set rastel_nfb [feedback count]
feedback save {report}
set rastel_fb [open {report} a]
puts $rastel_fb "{FEEDBACK_END} $rastel_nfb"
close $rastel_fb
"""


FEEDBACK_BOX = re.compile(r"^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
FEEDBACK_ADD = re.compile(r'^feedback add "(.*)" \S+$')


def read_feedback(path):
    """[(text, box)] from a report written by feedback_tcl ('box x0 y0 x1 y1' then
    'feedback add "text" style' per entry); raise on a missing, cut or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"extraction warning report missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    end = re.match(rf"^{FEEDBACK_END} (\d+)$", lines[-1]) if lines else None
    if not end:
        raise SignoffError(f"{path}: cut, no '{FEEDBACK_END}' line")
    entries, box = [], None
    for number, line in enumerate(lines[:-1], start=1):
        if FEEDBACK_BOX.match(line) and box is None:
            box = tuple(int(v) for v in FEEDBACK_BOX.match(line).groups())
        elif FEEDBACK_ADD.match(line) and box is not None:
            entries.append((FEEDBACK_ADD.match(line).group(1).strip(), box))
            box = None
        else:
            raise SignoffError(f"{path}:{number}: cannot parse '{line}'")
    if box is not None:
        raise SignoffError(f"{path}: a box without its warning text")
    if len(entries) != int(end.group(1)):
        raise SignoffError(f"{path}: {len(entries)} warnings listed, Magic counted {end.group(1)}")
    return entries


def judge_feedback(entries, allowed):
    """Split warnings into (allowed, refused). allowed: [{"text": exact message, "max": count,
    "reason": why it is harmless}]; a message past its count, or not listed, is refused."""
    ok, refused, used = [], [], {}
    for text, box in entries:
        rule = next((a for a in allowed if a["text"] == text), None)
        if rule is not None and used.get(text, 0) < rule["max"]:
            used[text] = used.get(text, 0) + 1
            ok.append({"text": text, "box": list(box), "reason": rule["reason"]})
        else:
            refused.append({"text": text, "box": list(box)})
    return ok, refused


def magic_version(run_dir):
    """'magic 8.3.629' from `magic --version`."""
    return version(["magic", "--version"], r"^\s*(\d+\.\d+\.\d+)\s*$", "magic", run_dir)


def tcl_guard(body):
    """Wrap Tcl so a Tcl error exits Magic with code 1 instead of waiting at its prompt."""
    lines = body.splitlines()
    head = []
    while lines and lines[0].startswith("#"):
        head.append(lines.pop(0))
    body = "\n".join(lines)
    return ("\n".join(head + [""]) + "if {[catch {\n" + body.rstrip() + "\n} err]} {\n"
            "    puts stderr \"rastel-magic-error: $err\"\n    exit 1\n}\nquit -noprompt\n")


def run_magic(kit, script, run_dir, log, timeout=MAGIC_TIMEOUT_S):
    """Run a Magic Tcl script (a file in run_dir) headless; return Magic's output text."""
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), Path(script).name]
    try:
        text = run(cmd, cwd=run_dir, log=log, timeout=timeout)
    except ToolError as err:
        # Name the Tcl error tcl_guard printed, if Magic got that far.
        said = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
        why = [line.strip() for line in said.splitlines() if "rastel-magic-error" in line]
        raise ToolError(f"{err}: {why[-1]}" if why else str(err)) from err
    for sign in MAGIC_FAILURES:
        for line in text.splitlines():
            if sign in line:
                raise SignoffError(f"Magic: '{line.strip()}' (log: {log})")
    return text


def allowed_warnings(kit, reference_text):
    """The kit file's extraction-warning allow-list with each entry's count: per_device names a
    device kind of the kit (e.g. photodiode); the count is how many such devices the reference
    netlist holds."""
    from signoff.spice_read import logical_lines
    entries = ((kit.get("signoff") or {}).get("extraction_warnings_allowed")) or []
    models = [w.lower() for _, line in logical_lines(reference_text)
              for w in line.split()[1:] if "=" not in w]
    out = []
    for entry in entries:
        kind = entry.get("per_device")
        model = (kit.get("devices") or {}).get(kind)
        if not entry.get("text") or not entry.get("reason") or not model:
            raise SignoffError(f"kit file: bad extraction_warnings_allowed entry {entry!r}")
        out.append({"text": entry["text"], "reason": " ".join(entry["reason"].split()),
                    "max": models.count(model.lower())})
    return out
