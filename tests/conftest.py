"""Shared test set-up: the repo root on sys.path, and where shared/ and build/ are."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SHARED = Path(os.environ.get("RASTEL_SHARED", ROOT.parent / "shared"))
BUILD = Path(os.environ.get("RASTEL_BUILD", ROOT / "build"))
CASES = ROOT / "tests" / "cases"


def path_without(tmp_path, tool, keep=("netgen", "magic")):
    """A PATH that lacks `tool` but still finds the others of `keep` (and /usr/bin, /bin)."""
    import os
    import shutil
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    for other in set(keep) - {tool}:
        os.symlink(shutil.which(other), bindir / other)
    path = f"{bindir}:/usr/bin:/bin"
    assert shutil.which(tool, path=path) is None
    return path
