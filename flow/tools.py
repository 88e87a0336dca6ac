"""Run an external tool (ngspice, magic, netgen, klayout) so that a run that can't finish fails.

A missing tool, a non-zero exit, or a run past its time-out raises ToolError; the caller never
sees a silent pass. Output goes to a log file in the run folder.
"""
import os
import shutil
import subprocess
from pathlib import Path

# A safety stop only; no result depends on it. A run that reaches it has failed.
DEFAULT_TIMEOUT_S = 900


class ToolError(Exception):
    """A tool was missing, crashed, exited non-zero or ran past its time-out."""


def need(tool):
    """Return the tool's path, or raise ToolError if it is not on PATH."""
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"tool not found on PATH: {tool}")
    return path


def run(cmd, cwd, log, timeout=DEFAULT_TIMEOUT_S, env=None, ok_codes=(0,), stderr_apart=False):
    """Run cmd (a list) in cwd, write stdout+stderr to log, return the output text.

    stderr_apart: read the two streams apart and put stderr after stdout. A tool that writes
    both at once through one pipe can land a stderr line in the middle of a stdout line (seen:
    ngspice's "Note: Starting dynamic gmin stepping" inside a printed figure); the benches'
    parsers read whole lines."""
    need(cmd[0])
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ)
    full_env.update(env or {})
    # One thread per run: no OpenMP or BLAS fan-out inside a worker.
    full_env.setdefault("OMP_NUM_THREADS", "1")
    try:
        proc = subprocess.run(cmd, cwd=cwd, env=full_env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE if stderr_apart else subprocess.STDOUT,
                              timeout=timeout, check=False)
    except subprocess.TimeoutExpired as err:
        Path(log).write_bytes((err.stdout or b"") + (err.stderr or b""))
        raise ToolError(f"{cmd[0]} ran past its {timeout} s time-out in {cwd}") from err
    text = proc.stdout.decode(errors="replace")
    if stderr_apart and proc.stderr:
        text += ("" if text.endswith("\n") or not text else "\n") + \
            proc.stderr.decode(errors="replace")
    Path(log).write_text(text)
    if proc.returncode not in ok_codes:
        raise ToolError(f"{cmd[0]} exited {proc.returncode} in {cwd} (log: {log})")
    return text


def workers():
    """How many runs go at once: RASTEL_JOBS, else the core count."""
    value = os.environ.get("RASTEL_JOBS")
    return max(1, int(value)) if value else max(1, os.cpu_count() or 1)


def version(cmd, pattern, label, run_dir):
    """'<label> <version>' from the last line of cmd's output that matches pattern (one group);
    raise ToolError when the tool prints none."""
    import re
    text = run(cmd, cwd=run_dir, log=Path(run_dir) / f"{Path(cmd[0]).name}-version.log")
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ToolError(f"`{' '.join(cmd)}` printed no version")
    return f"{label} {found[-1]}"
