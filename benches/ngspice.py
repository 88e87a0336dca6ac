"""Run one bench deck in batch ngspice in its run folder, and parse the figures from its log.

ngspice exits 0 after errors inside a .control block, so the log decides: an error line, a
non-convergence, a warning not listed below, a missing, repeated, NaN or unparsable figure, a
log without the closing `rastel_done`, or one without an analysis temperature line is a
MeasurementError, never a zero.
"""
import math
import re
from pathlib import Path

from benches.loaded import marker_names
from flow import tools

LOG = "ngspice.log"
DECK = "deck.sp"

FIGURE = re.compile(r"^rastel_(\w+)\s*=\s*(\S+)\s*$")
DONE = "rastel_done"
# ngspice prints this line before every analysis, with the temperature it runs at.
TEMP_LINE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM = \S+$")
FAILURE = re.compile(
    r"error|fatal|fail|abort|not converge|no convergence|timestep too small|singular|"
    r"iteration limit|too many iterations|can't|cannot|could not|unknown|undefined|"
    r"not available|not found|no such|invalid|\bnan\b|\binf\b", re.IGNORECASE)
# Warnings seen on this machine and judged harmless are listed per kit, each with its reason, in
# the kit file (ngspice.harmless_warnings: full-line regular expressions); any other warning
# fails the run.


class MeasurementError(Exception):
    """The run's log holds an error, a non-convergence, or a missing or bad figure."""


def harmless_warnings(kit):
    """The kit's harmless warnings as compiled full-line patterns."""
    entries = kit.get("ngspice", {}).get("harmless_warnings", [])
    try:
        if not isinstance(entries, list) or not all(
                isinstance(e.get("reason"), str) and e["reason"].strip() for e in entries):
            raise TypeError("each entry needs a pattern and a reason")
        return tuple(re.compile(e["pattern"]) for e in entries)
    except (TypeError, KeyError, AttributeError, re.error) as err:
        raise MeasurementError(f"kit '{kit['kit']}': ngspice.harmless_warnings unreadable: "
                               f"{err}") from err


def problems(text, harmless=()):
    """Lines of the log that mean the run can't be trusted; `harmless`: the kit's patterns of
    warnings judged harmless (harmless_warnings)."""
    bad = []
    for line in text.splitlines():
        s = line.strip()
        if FIGURE.match(s):
            continue  # a figure's value is judged by parse(); its name may hold any word
        if s.lower().startswith("warning") and not any(p.fullmatch(s) for p in harmless):
            bad.append(s)
        elif FAILURE.search(s) and not s.lower().startswith("warning"):
            bad.append(s)
    return bad


def parse(text, names, kit):
    """Return {name: float} for every expected figure (`names`, and the kit's model markers,
    benches/loaded.py marker_names); raise MeasurementError otherwise."""
    names = list(names) + marker_names(kit)
    bad = problems(text, harmless_warnings(kit))
    if bad:
        raise MeasurementError("ngspice reported: " + " | ".join(bad[:5]))
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise MeasurementError(f"log ends before '{DONE}': the control script did not finish")
    found = {}
    for line in lines:
        m = FIGURE.match(line)
        if not m:
            continue
        name, raw = m.groups()
        if name in found:
            raise MeasurementError(f"figure '{name}' printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise MeasurementError(f"figure '{name}' unparsable: {raw!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"figure '{name}' is {raw}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError("figures missing: " + ", ".join(missing))
    extra = sorted(set(found) - set(names))
    if extra:
        raise MeasurementError("figures not expected: " + ", ".join(extra))
    return found


def temperatures(text):
    """The temperature (C) of every analysis the log reports; raise if it reports none or one
    can't be read."""
    temps = []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("Doing analysis at TEMP"):
            m = TEMP_LINE.match(s)
            try:
                value = float(m.group(1)) if m else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"analysis temperature unreadable: {s!r}")
            temps.append(value)
    if not temps:
        raise MeasurementError("the log names no analysis temperature")
    return temps


def env(kit):
    """The environment a kit's ngspice runs need (kit file models.env, e.g. the PDK variable
    that the kit's own .spiceinit reads)."""
    return {k: str(v) for k, v in kit["models"].get("env", {}).items()}


def run_text(folder, kit, timeout=tools.DEFAULT_TIMEOUT_S):
    """Run deck.sp in `folder` (which holds its .spiceinit and netlists); return the log."""
    folder = Path(folder)
    return tools.run(["ngspice", "-b", DECK], cwd=folder, log=folder / LOG, env=env(kit),
                     timeout=timeout, stderr_apart=True)


def run(folder, names, kit, timeout=tools.DEFAULT_TIMEOUT_S):
    """run_text(), then {"figures": {name: float}, "temps_c": [analysis temperatures]}."""
    text = run_text(folder, kit, timeout)
    return {"figures": parse(text, names, kit), "temps_c": temperatures(text)}
