"""DRC gate where the specification's deck is the kit's KLayout deck run by the kit's own script
(ihp-sg13g2: libs.tech/klayout/tech/drc/run_drc.py); writes <out>/<cell>-drc.json.

Run through `python3 -m signoff.drc <kit> <cell> ...` (signoff/drc.py dispatches on the kit
file's drc.deck). The kit file's drc.run_drc_script names the script, the Python that runs it
(by an environment variable), the options, the decks it runs, the groups left off (density: the
specification judges density and fill only on a finished tile) and one rule category per rule
group that only that group writes.

The script runs each deck as its own KLayout process, merges their report databases (.lyrdb)
into one and deletes the parts; it skips a part it cannot parse with only a log line, and exits 1
both on violations (judged by an element's position in the report) and on a crash. So the exit
code is not the verdict: every item of every .lyrdb the run leaves is counted; zero passes. The
run could not be judged (exit 2) when: the script, its Python or KLayout is missing; it exits
other than 0 or 1, prints a traceback or an ERROR line other than its violation banner, or does
not reach its closing line; its log does not name exactly the decks the kit file expects (so a
density run shows); no .lyrdb is left, or one is empty, cut, garbled or for another top
cell; a rule group's category is missing (the group did not run); or its own verdict disagrees
with the item count.
"""
import hashlib
import os
import re
import sys
from pathlib import Path

from flow.provenance import VersionError, command, commit, stamp
from flow.tools import ToolError, run
from kits.load import KitError, load_kit, pdk_root
from signoff.klayout_drc import check_cell_in_gds, check_log, klayout_version, parse_lyrdb
from signoff.magic_run import SignoffError, check_cell_name, stage
from signoff.report import write_report

CHECK = "drc"
SCRIPT_TIMEOUT_S = 600          # a hang guard: about 20 s on a small cell
ROLE = "the specification's DRC deck (the kit's KLayout deck, run by the kit's run_drc.py)"
# Options that would switch a rule group off or narrow the run: refused in the kit file.
REFUSED = ("--disable_extra_rules", "--no_feol", "--no_beol", "--no_offgrid", "--no_angle",
           "--no_recommended", "--precheck_drc", "--table", "--density_only", "--antenna_only",
           "--path", "--topcell", "--run_dir")
REQUIRED = ("--no_density", "--mp=1")
# run_drc.py's log lines: "<date> <time> | LEVEL   | message".
LOG_LINE = re.compile(r"^\d\d-\w{3}-\d{4} \d\d:\d\d:\d\d \| (\w+)\s*\| (.*)$")
RUNNING = re.compile(r"^Running IHP-SG13G2 (\S+) checks on design (.+), topcell: (\S+)$")
PASSED = "KLayout DRC Check Passed"
FAILED = "KLayout DRC Check Failed"
BANNER = re.compile(r"^(=+|❌ --- KLayout DRC Check Failed: .* --- ❌|Violated rules are : .*)$")
END = "Total DRC Run time:"
# flow/tools.py run()'s message on a non-zero exit.
EXITED = re.compile(r" exited (-?\d+) in ")


def script_settings(kit):
    """The kit file's drc.run_drc_script, checked: {script, python, options, runs, groups,
    left_off}."""
    entry = (kit.get("drc") or {}).get("run_drc_script")
    if not isinstance(entry, dict):
        raise SignoffError(f"kit file of '{kit.get('kit')}' has no drc.run_drc_script entry")
    options, runs, groups = entry.get("options"), entry.get("runs"), entry.get("groups")
    left_off = entry.get("left_off")
    if not entry.get("script") or not entry.get("python_env") \
            or not isinstance(options, list) or not all(isinstance(o, str) for o in options) \
            or not isinstance(runs, list) or not runs or not all(isinstance(r, str) for r in runs) \
            or not isinstance(groups, dict) or not groups \
            or not all(isinstance(c, str) and c for c in groups.values()) \
            or not isinstance(left_off, dict) or not left_off:
        raise SignoffError(f"kit file: bad drc.run_drc_script entry {entry!r}")
    refused = [o for o in options if o.split("=", 1)[0] in REFUSED]
    if refused:
        raise SignoffError(f"kit file: drc.run_drc_script.options {', '.join(refused)} would switch "
                           "a rule group off or narrow the run")
    missing = [o for o in REQUIRED if o not in options]
    if missing:
        raise SignoffError(f"kit file: drc.run_drc_script.options lack {', '.join(missing)}")
    script = Path(pdk_root()) / kit["pdk_dir"] / entry["script"]
    if not script.is_file():
        raise SignoffError(f"the kit's DRC script not found: {script}")
    python = os.environ.get(entry["python_env"], "").strip()
    if not python:
        raise SignoffError(f"${entry['python_env']} is not set: no Python to run {script.name}")
    return {"script": script, "python": python, "options": list(options), "runs": list(runs),
            "groups": dict(groups), "left_off": dict(left_off),
            "script_name": f"$PDK_ROOT/{kit['pdk_dir']}/{entry['script']}"}


def script_command(python, script, gds, cell, run_dir, options):
    """The script's command line; every path absolute."""
    return [python, str(script), f"--path={Path(gds).resolve()}", f"--topcell={cell}",
            f"--run_dir={Path(run_dir).resolve()}", *options]


def read_script_log(text, exit_code, cell, runs):
    """Check the script's output; return its own verdict ('passed' or 'failed').

    Raise SignoffError on a traceback, an ERROR line that is not the violation banner, a deck run
    for another top cell, decks run other than `runs`, no closing line, no verdict banner, or a
    verdict that disagrees with the exit code."""
    if "Traceback (most recent call last)" in text:
        raise SignoffError("run_drc.py crashed (a Python traceback in its output)")
    check_log(text, "run_drc.py output")       # KLayout's own "ERROR: ..." lines
    ran, said = [], set()
    for line in text.splitlines():
        match = LOG_LINE.match(line.strip())
        if not match:
            continue
        level, message = match.group(1), match.group(2).strip()
        if level in ("ERROR", "CRITICAL") and not BANNER.match(message):
            raise SignoffError(f"run_drc.py: '{message}'")
        running = RUNNING.match(message)
        if running:
            if running.group(3) != cell:
                raise SignoffError(f"run_drc.py ran {running.group(1)} on top cell "
                                   f"'{running.group(3)}', not '{cell}'")
            ran.append(running.group(1))
        said |= {v for v in (PASSED, FAILED) if v in message}
        if message.startswith(END):
            said.add(END)
    if sorted(ran) != sorted(runs):
        raise SignoffError(f"run_drc.py ran the decks {ran}, not {runs}")
    if END not in said:
        raise SignoffError(f"run_drc.py stopped before its closing line ('{END}')")
    verdicts = said & {PASSED, FAILED}
    if len(verdicts) != 1:
        raise SignoffError(f"run_drc.py printed {'both verdicts' if verdicts else 'no verdict'}")
    verdict = "passed" if PASSED in verdicts else "failed"
    if (verdict == "failed") != (exit_code == 1):
        raise SignoffError(f"run_drc.py said the check {verdict} but exited {exit_code}")
    return verdict


def read_reports(run_dir, cell, groups):
    """({category: items} summed over every .lyrdb in run_dir, [report names]); raise
    SignoffError on none, on any that can't be read, or on a group whose category is missing."""
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if not reports:
        raise SignoffError(f"run_drc.py left no report database (.lyrdb) in {run_dir}")
    counts = {}
    for path in reports:
        if path.stat().st_size == 0:
            raise SignoffError(f"{path}: empty report database")
        for name, n in parse_lyrdb(path, cell).items():
            counts[name] = counts.get(name, 0) + n
    missing = [f"{group} ({category})" for group, category in groups.items()
               if category not in counts]
    if missing:
        raise SignoffError(f"no category of the rule group {', '.join(missing)} in "
                           f"{', '.join(p.name for p in reports)}: the group did not run")
    return counts, [p.name for p in reports]


def verdict(counts, left_off):
    """(pass, errors, summary): errors is the number of items over every category."""
    errors = sum(counts.values())
    off = "; ".join(f"{group} off: {why}" for group, why in left_off.items())
    if errors == 0:
        return True, 0, f"KLayout DRC clean: 0 items in {len(counts)} rule categories ({off})"
    failing = sorted(((n, c) for c, n in counts.items() if n), key=lambda r: -r[0])
    return False, errors, (f"KLayout DRC FAIL: {errors} items; items by rule: "
                           + ", ".join(f"{c}: {n}" for n, c in failing) + f" ({off})")


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_script_drc(settings, cell, layout_dir, run_dir):
    """Stage the GDS into a fresh run folder, run the script; return (tool, gds sha256, counts,
    report names)."""
    gds = stage(layout_dir, cell, run_dir)
    check_cell_in_gds(gds, cell)
    tool = klayout_version(run_dir)             # the script calls `klayout` from PATH
    cmd = script_command(settings["python"], settings["script"], gds, cell, run_dir,
                         settings["options"])
    log = Path(run_dir) / f"{cell}-drc-run_drc.txt"
    try:
        text, exit_code = run(cmd, cwd=run_dir, log=log, timeout=SCRIPT_TIMEOUT_S), 0
    except ToolError as err:
        # Exit 1 is the script's "violations" and also its crash: read on, and judge below.
        exited = EXITED.search(str(err))
        if not exited or exited.group(1) != "1" or not log.is_file():
            said = log.read_text(errors="replace") if log.is_file() else ""
            why = [m.group(2) for m in map(LOG_LINE.match, said.splitlines())
                   if m and m.group(1) == "ERROR" and not BANNER.match(m.group(2))]
            raise ToolError(f"{err}: {why[0]}" if why else str(err)) from err
        text, exit_code = log.read_text(errors="replace"), 1
    said = read_script_log(text, exit_code, cell, settings["runs"])
    counts, reports = read_reports(run_dir, cell, settings["groups"])
    errors = sum(counts.values())
    if (said == "failed") != (errors > 0):
        raise SignoffError(f"run_drc.py said the check {said} but its reports hold {errors} "
                           "items")
    return tool, sha256(gds), counts, reports


def check(kit_name, cell, layout_dir, out_dir, run_dir=None):
    """Run the gate; return the result dict (also written as <out>/<cell>-drc.json)."""
    out_dir = Path(out_dir)
    result = {"kit": kit_name, "cell": cell, "check": CHECK, "role": ROLE, "tool": None,
              "deck": None, "options": None, "left_off": None, "errors": None, "rules": {},
              "categories": None, "reports": None, "pass": False, "summary": "",
              "command": command(), "commit": commit(), "kit_version": None}
    try:
        check_cell_name(cell)
        kit = load_kit(kit_name)
        result.update(stamp(kit))
        settings = script_settings(kit)
        result.update(deck=settings["script_name"], options=settings["options"],
                      left_off=settings["left_off"], groups=settings["groups"])
        run_dir = Path(run_dir) if run_dir else out_dir.parent / "runs" / f"{cell}-{CHECK}"
        result["run_dir"] = str(run_dir)
        tool, digest, counts, reports = run_script_drc(settings, cell, Path(layout_dir), run_dir)
        result.update(tool=tool, gds_sha256=digest, categories=len(counts), reports=reports,
                      rules={c: n for c, n in counts.items() if n})
        result["pass"], result["errors"], result["summary"] = verdict(counts, settings["left_off"])
    except (KitError, VersionError, ToolError, SignoffError, OSError) as err:
        result["summary"] = f"DRC could not run: {err}"
        result["error"] = str(err)
    write_report(out_dir, cell, CHECK, result)
    return result


if __name__ == "__main__":
    sys.exit("run through: python3 -m signoff.drc <kit> <cell> --layout ... --out ...")
