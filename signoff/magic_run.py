"""Run Magic on a snapshot of one cell's hierarchy, for the DRC and LVS gates.

The cell and every subcell it uses (`use` lines, resolved in the layout folder) are copied into
the run folder, so Magic reads exactly what was checked and writes nothing beside the layout.
A missing subcell, an empty layout, a Tcl error or a cell Magic could not read is an error.
"""
import re
import shutil
from pathlib import Path

from flow.tools import run
from kits.load import pdk_root

CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
USE_LINE = re.compile(r"^use\s+(\S+)\s+(\S+)(\s+\S+)?\s*$")
# Paint sections whose rectangles are not drawn geometry.
NOT_PAINT = {"checkpaint", "properties", "labels", "end"}
# What Magic prints when it could not read a cell (or read only part of it) or the script
# stopped on a Tcl error. Magic goes on after each of these, so a run that printed one fails.
MAGIC_FAILURES = ("couldn't be read", "contained format error", "Unrecognized layer",
                  "Error in loading technology", "has technology", "Creating new cell",
                  "Error parsing", "No such file or directory", "rastel-magic-error")
MAGIC_TIMEOUT_S = 300


class SignoffError(Exception):
    """A DRC or LVS run could not be judged: missing input, cut or garbled report."""


def check_cell_name(cell):
    if not CELL_NAME.match(cell or ""):
        raise SignoffError(f"cell name {cell!r} is not a plain identifier")
    return cell


def magicrc(kit):
    path = Path(pdk_root()) / kit["pdk_dir"] / "libs.tech" / "magic" / f"{kit['pdk_dir']}.magicrc"
    if not path.is_file():
        raise SignoffError(f"Magic startup file not found: {path}")
    return path


def hierarchy(layout_dir, cell, tech=None):
    """The .mag files of cell and all its subcells; raise on a missing, cut or (given tech)
    foreign file, or an empty layout."""
    layout_dir = Path(layout_dir)
    check_cell_name(cell)
    todo, seen, files, rects = [cell], set(), [], 0
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        path = layout_dir / f"{name}.mag"
        if not path.is_file():
            raise SignoffError(f"layout of cell '{name}' not found: {path}")
        files.append(path)
        lines = path.read_text().splitlines()
        if not lines or lines[0].strip() != "magic":
            raise SignoffError(f"{path}: not a Magic layout (first line is not 'magic')")
        techs = [line.split()[1] for line in lines[:4]
                 if line.startswith("tech ") and len(line.split()) == 2]
        if not techs or (tech is not None and techs[0] != tech):
            raise SignoffError(f"{path}: tech line {techs} is not 'tech {tech or '<name>'}'")
        if lines[-1].strip() != "<< end >>":
            raise SignoffError(f"{path}: cut, last line is not '<< end >>'")
        section = None
        for line in lines:
            if line.startswith("<< ") and line.endswith(" >>"):
                section = line[3:-3]
            elif line.startswith("use "):
                match = USE_LINE.match(line)
                if not match:
                    raise SignoffError(f"{path}: cannot parse '{line}'")
                if match.group(3):
                    raise SignoffError(f"{path}: '{line}' reads a cell from another folder; "
                                       "the gates check one layout folder")
                todo.append(check_cell_name(match.group(1)))
            elif line.startswith("rect ") and section not in NOT_PAINT:
                rects += 1
    if rects == 0:
        raise SignoffError(f"layout of '{cell}' has no drawn geometry in {layout_dir}")
    return files


def stage(layout_dir, cell, run_dir, tech=None):
    """Empty run_dir and copy the cell's hierarchy into it; return the copied paths.
    With tech (the kit's Magic tech name) a cell drawn for another tech is refused here;
    without it Magic's 'has technology' message fails the run later."""
    files = hierarchy(layout_dir, cell, tech)
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return [Path(shutil.copy2(f, run_dir / f.name)) for f in files]


def magic_version(run_dir):
    """'magic 8.3.629' from `magic --version`."""
    text = run(["magic", "--version"], cwd=run_dir, log=Path(run_dir) / "magic-version.log")
    found = re.findall(r"^\s*(\d+\.\d+\.\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise SignoffError("`magic --version` printed no version")
    return f"magic {found[-1]}"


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
    text = run(cmd, cwd=run_dir, log=log, timeout=timeout)
    for sign in MAGIC_FAILURES:
        for line in text.splitlines():
            if sign in line:
                raise SignoffError(f"Magic: '{line.strip()}' (log: {log})")
    return text
