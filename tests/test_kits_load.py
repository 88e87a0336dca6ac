"""The kit loader: the real kit loads; an unknown kit or a garbled file is an error."""
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from kits.load import KitError, load_kit


def test_sky130A_loads_with_spec_devices():
    kit = load_kit("sky130A")
    assert kit["supply_v"] == 3.3
    assert kit["devices"]["nmos"] == "sky130_fd_pr__nfet_g5v0d10v5"
    assert [c["corner"] for c in kit["ci_corners"]] == ["tt", "ss", "ff"]


def test_unknown_kit_is_an_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_unknown_kit_cli_exits_nonzero():
    proc = subprocess.run([sys.executable, "-m", "kits.load", "nokit"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "unknown kit" in proc.stderr


def test_garbled_file_is_an_error():
    with pytest.raises(KitError, match="not valid YAML"):
        load_kit("nokit", CASES / "kits" / "garbled.yaml")


def test_missing_key_is_an_error():
    with pytest.raises(KitError, match="missing key 'sizes'"):
        load_kit("nokit", CASES / "kits" / "missing_sizes.yaml")


def test_corner_not_in_library_is_an_error(tmp_path):
    text = (ROOT / "kits" / "sky130A.yaml").read_text().replace(
        "{corner: ff, temp_c: -20}", "{corner: xx, temp_c: -20}")
    path = tmp_path / "sky130A.yaml"
    path.write_text(text)
    with pytest.raises(KitError, match="bad ci_corners"):
        load_kit("sky130A", path)


def test_section_without_rc_corner_is_an_error(tmp_path):
    text = (ROOT / "kits" / "sky130A.yaml").read_text().replace(", fs: nominal}", "}")
    path = tmp_path / "sky130A.yaml"
    path.write_text(text)
    with pytest.raises(KitError, match="no extraction corner for 'fs'"):
        load_kit("sky130A", path)
