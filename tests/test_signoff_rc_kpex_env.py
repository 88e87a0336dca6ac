"""The kpex environment (flow/kpex_env.py): Python 3.12 found or a plain failure, the pinned
klayout-pex installed once, a run with an empty HOME."""
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from flow import kpex_env
from kits.load import load_kit

RC = load_kit("ihp-sg13g2")["rc"]


def script(path, body):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return path


def test_no_python_312_fails_plainly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.delenv("PYENV_ROOT", raising=False)
    if any(os.access(f"{d}/python3.12", os.X_OK) for d in ("/usr/bin", "/bin")):
        pytest.fail("this machine has a python3.12 in /usr/bin or /bin: the case can't be made")
    with pytest.raises(kpex_env.EnvError, match=r"Python 3\.12 not found \(tried: python3\.12 "
                                                r"\(not on PATH\)\); klayout-pex needs it"):
        kpex_env.find_python()


def test_a_failing_shim_is_passed_over_for_the_pyenv_version(tmp_path, monkeypatch):
    # pyenv's shim without its folder under HOME exits 127; the version under the root runs.
    root = tmp_path / "pyenv"
    script(root / "shims" / "python3.12", "echo 'pyenv: python3.12: command not found' >&2\n"
                                          "exit 127\n")
    good = script(root / "versions" / "3.12.9" / "bin" / "python3.12", "echo 3.12\n")
    script(root / "versions" / "3.12.1" / "bin" / "python3.12", "echo 3.12\n")
    monkeypatch.setenv("PATH", f"{root / 'shims'}:/usr/bin:/bin")
    monkeypatch.delenv("PYENV_ROOT", raising=False)
    assert kpex_env.find_python() == good           # the newest 3.12.x


def test_a_python_of_another_version_is_not_taken(tmp_path, monkeypatch):
    root = tmp_path / "pyenv"
    script(root / "shims" / "python3.12", "echo 3.11\n")
    script(root / "versions" / "3.12.1" / "bin" / "python3.12", "exit 1\n")
    monkeypatch.setenv("PATH", f"{root / 'shims'}:/usr/bin:/bin")
    monkeypatch.delenv("PYENV_ROOT", raising=False)
    with pytest.raises(kpex_env.EnvError, match=r"does not run as 3\.12.*1 found, none runs"):
        kpex_env.find_python()


def test_missing_venv_has_no_version(tmp_path):
    assert kpex_env.installed_version(tmp_path / "none") is None


def test_kit_without_an_rc_section_fails(capsys):
    assert kpex_env.main(["--kit", "sky130A"]) == 1
    assert "kit 'sky130A': rc.package missing" in capsys.readouterr().err


def test_pinned_kpex_installed_once_and_found_with_an_empty_home(tmp_path):
    exe, _ = kpex_env.ensure(RC["package"], str(RC["version"]), str(RC["python"]))
    assert kpex_env.installed_version() == "0.6.12"
    home = tmp_path / "home"
    home.mkdir()
    env = {"HOME": str(home), "PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}
    proc = subprocess.run([sys.executable, "-m", "flow.kpex_env"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == f"kpex_env: {exe}: already installed"


def test_the_venv_may_be_named_by_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("RASTEL_KPEX_VENV", raising=False)
    assert kpex_env.default_venv() == ROOT / "build" / "kpex-venv"
    monkeypatch.setenv("RASTEL_KPEX_VENV", str(tmp_path / "shared-venv"))
    assert kpex_env.kpex_path() == tmp_path / "shared-venv" / "bin" / "kpex"
    assert kpex_env.installed_version() is None
