"""Shared test set-up: the repo root on sys.path, and where shared/ and build/ are."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

SHARED = Path(os.environ.get("RASTEL_SHARED", ROOT.parent / "shared"))
BUILD = Path(os.environ.get("RASTEL_BUILD", ROOT / "build"))
CASES = ROOT / "tests" / "cases"
