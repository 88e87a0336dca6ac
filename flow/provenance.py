"""What made a figure: the command, kit, corner, seed and commit, for reports and docs."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """The checked-out commit, with '+dirty' when the tree has uncommitted changes, a new file
    not yet added included (build output is ignored by .gitignore, so it does not count)."""
    try:
        sha = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, text=True,
                             capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=normal"],
                               cwd=ROOT, text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no-git"
    return sha + ("+dirty" if dirty else "")


def command():
    """The command line as it was typed: `python3 -m pkg.mod args` for a module run."""
    main = sys.modules.get("__main__")
    spec = getattr(main, "__spec__", None)
    head = ["-m", spec.name] if spec and spec.name else sys.argv[:1]
    return " ".join([Path(sys.executable).name] + head + sys.argv[1:])


class VersionError(Exception):
    """The kit's version file is missing, unreadable or lacks a key the kit file names."""


def kit_version(kit):
    """The kit's version as the kit itself records it, e.g.
    'sky130A: build/open_pdks 1.0.493, commit/open_pdks 3e0e31dc..., ...'.

    kit: the loaded kit dict (kits.load). Its version_file (under $PDK_ROOT/<pdk_dir>) is read
    and each of version_keys ('a/b' walks a JSON object; a plain text file is taken whole,
    first line), or the groups of the first match of version_pattern (a regular expression,
    for a kit that records its version only in a change log). A missing file, key or match
    raises VersionError: a result without it is no result.
    """
    import json
    import os
    root = os.environ.get("PDK_ROOT")
    name, rel = kit.get("pdk_dir"), kit.get("version_file")
    if not root or not name or not rel:
        raise VersionError(f"kit {kit.get('kit')!r}: PDK_ROOT, pdk_dir or version_file not set")
    path = Path(root) / name / rel
    try:
        text = path.read_text()
    except OSError as err:
        raise VersionError(f"kit version file unreadable: {path}: {err}") from err
    pattern = kit.get("version_pattern")
    if pattern:
        import re
        found = re.search(pattern, text, re.MULTILINE)
        if not found or not found.groups() or not all(found.groups()):
            raise VersionError(f"{path}: no line matches the kit's version_pattern {pattern!r}")
        return f"{name}: {rel} " + " ".join(found.groups())
    keys = kit.get("version_keys") or []
    if not keys:
        first = text.strip().splitlines()[0].strip() if text.strip() else ""
        if not first:
            raise VersionError(f"kit version file is empty: {path}")
        return f"{name}: {first}"
    try:
        data = json.loads(text)
    except ValueError as err:
        raise VersionError(f"kit version file is not JSON: {path}: {err}") from err
    parts = []
    for key in keys:
        value = data
        for step in key.split("/"):
            if not isinstance(value, dict) or step not in value:
                raise VersionError(f"{path}: no '{key}'")
            value = value[step]
        if not isinstance(value, (str, int, float)) or not str(value).strip():
            raise VersionError(f"{path}: '{key}' is not a version string")
        parts.append(f"{key} {value}")
    return f"{name}: " + ", ".join(parts)


def stamp(kit):
    """What every result records of the run that made it: command, commit and kit version."""
    return {"command": command(), "commit": commit(), "kit_version": kit_version(kit)}
