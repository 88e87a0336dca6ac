"""The Python 3.12 environment that runs klayout-pex (kpex), the RC extractor of ihp-sg13g2.

`python3 -m flow.kpex_env [--kit ihp-sg13g2] [--venv V]`

klayout-pex needs Python 3.12; the project runs on python3 (3.11). This makes a venv, by default
build/kpex-venv (outside git; $RASTEL_KPEX_VENV names another, e.g. one that the repository's
copies share), and installs there the klayout-pex release pinned in the kit file
(rc.package, rc.version) from the package registry, with `uv` when it is on PATH, else pip.
A venv whose kpex already prints the pinned version is left as it is (a second run installs
nothing). Python 3.12 is looked for as `python3.12` on PATH (the pyenv shim fails without the
pyenv folder under HOME, so it is run, not trusted), then under the pyenv root ($PYENV_ROOT, else
the folder the `pyenv` or `python3.12` command lives in). None found, an install that fails or a
kpex that prints another version is an error (exit 1), never a pass.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_ENV = "RASTEL_KPEX_VENV"
INSTALL_TIMEOUT_S = 900          # a hang guard only: the install took about 30 s here


def default_venv():
    """$RASTEL_KPEX_VENV when set (copies of the repository can share one venv), else
    build/kpex-venv in this repository."""
    return Path(os.environ.get(VENV_ENV) or ROOT / "build" / "kpex-venv")


class EnvError(Exception):
    """Python 3.12 is missing, or the venv or kpex could not be made."""


def _runs_as(python, want):
    """True when `python` runs and is version `want` ('3.12')."""
    try:
        proc = subprocess.run([str(python), "-c",
                               "import sys; print('%d.%d' % sys.version_info[:2])"],
                              capture_output=True, text=True, timeout=60, check=False)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return proc.returncode == 0 and proc.stdout.strip() == want


def _version_key(path):
    return tuple(int(n) for n in re.findall(r"\d+", path.parent.parent.name))


def pyenv_roots():
    """Folders that may hold pyenv's versions/: $PYENV_ROOT, then the root above the `pyenv`
    and `python3.12` commands found on PATH (<root>/bin/pyenv, <root>/shims/python3.12)."""
    roots = []
    if os.environ.get("PYENV_ROOT"):
        roots.append(Path(os.environ["PYENV_ROOT"]))
    for cmd in ("pyenv", "python3.12"):
        found = shutil.which(cmd)
        if found:
            for path in (Path(found), Path(found).resolve()):
                roots.append(path.parent.parent)
    unique = []
    for root in roots:
        if root not in unique:
            unique.append(root)
    return unique


def find_python(want="3.12"):
    """The path of a Python `want` that runs; raise EnvError naming what was tried."""
    tried = []
    on_path = shutil.which(f"python{want}")
    if on_path:
        if _runs_as(on_path, want):
            return Path(on_path)
        tried.append(f"{on_path} (does not run as {want})")
    else:
        tried.append(f"python{want} (not on PATH)")
    for root in pyenv_roots():
        candidates = sorted((root / "versions").glob(f"{want}.*/bin/python{want}"),
                            key=_version_key, reverse=True)
        for candidate in candidates:
            if _runs_as(candidate, want):
                return candidate
        tried.append(f"{root}/versions/{want}.* ({len(candidates)} found, none runs)")
    raise EnvError(f"Python {want} not found (tried: {'; '.join(tried)}); klayout-pex needs it")


def kpex_path(venv=None):
    return Path(venv or default_venv()) / "bin" / "kpex"


def installed_version(venv=None):
    """The version `kpex --version` prints in the venv, or None when it is missing or fails."""
    exe = kpex_path(venv)
    if not exe.is_file():
        return None
    try:
        proc = subprocess.run([str(exe), "--version"], capture_output=True, text=True,
                              timeout=120, check=False)
    except (OSError, subprocess.TimeoutExpired):
        return None
    found = re.search(r"^kpex (\S+)$", proc.stdout, re.MULTILINE)
    return found.group(1) if proc.returncode == 0 and found else None


def _run(cmd, log):
    try:
        proc = subprocess.run([str(c) for c in cmd], capture_output=True, text=True,
                              timeout=INSTALL_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired as err:
        raise EnvError(f"`{' '.join(map(str, cmd))}` ran past {INSTALL_TIMEOUT_S} s") from err
    with open(log, "a") as out:
        out.write(f"$ {' '.join(map(str, cmd))}\n{proc.stdout}{proc.stderr}")
    if proc.returncode != 0:
        raise EnvError(f"`{' '.join(map(str, cmd))}` exited {proc.returncode} (log: {log})")


def ensure(package, version, python="3.12", venv=None):
    """Make the venv with package==version unless its kpex already prints version; return
    (kpex path, what was done)."""
    venv = Path(venv or default_venv())
    if installed_version(venv) == version:
        return kpex_path(venv), "already installed"
    interpreter = find_python(python)
    venv.parent.mkdir(parents=True, exist_ok=True)
    log = venv.parent / f"{venv.name}-install.log"
    log.write_text("")
    _run([interpreter, "-m", "venv", "--clear", venv], log)
    uv = shutil.which("uv")
    if uv:
        _run([uv, "pip", "install", "--python", venv / "bin" / "python",
              f"{package}=={version}"], log)
    else:
        _run([venv / "bin" / "python", "-m", "pip", "install", "--quiet",
              "--disable-pip-version-check", f"{package}=={version}"], log)
    got = installed_version(venv)
    if got != version:
        raise EnvError(f"kpex in {venv} prints version {got!r} after installing "
                       f"{package}=={version} (log: {log})")
    return kpex_path(venv), f"installed {package}=={version} with {'uv' if uv else 'pip'} " \
                            f"({interpreter})"


def rc_section(kit_name):
    """The kit file's rc: section (tool, package, version, python)."""
    from kits.load import load_kit
    rc = load_kit(kit_name).get("rc") or {}
    for key in ("package", "version", "python"):
        if not rc.get(key):
            raise EnvError(f"kit '{kit_name}': rc.{key} missing from the kit file")
    return rc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.kpex_env",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--venv", help=f"the venv (default: ${VENV_ENV}, else build/kpex-venv)")
    args = parser.parse_args(argv)
    from kits.load import KitError
    try:
        rc = rc_section(args.kit)
        exe, done = ensure(rc["package"], str(rc["version"]), str(rc["python"]), args.venv)
    except (EnvError, KitError, OSError) as err:
        print(f"kpex_env: {err}", file=sys.stderr)
        return 1
    print(f"kpex_env: {exe}: {done}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
