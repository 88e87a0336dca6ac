"""What made a figure: the command, kit, corner, seed and commit, for reports and docs."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """The checked-out commit, with '+dirty' when the tree has uncommitted changes."""
    try:
        sha = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, text=True,
                             capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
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
