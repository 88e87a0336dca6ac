"""Load and check a kit file (kits/<kit>.yaml).

A garbled file, a missing key or an unknown kit is an error, never a default:
`python -m kits.load <kit>` exits non-zero with the reason.
"""
import os
import re
import sys
from pathlib import Path

import yaml

KITS_DIR = Path(__file__).resolve().parent

# Every key a kit file must have, and the type of its value.
REQUIRED = {
    "kit": str, "pdk_dir": str, "supply_v": (int, float), "devices": dict, "spice": dict,
    "models": dict, "ci_corners": list, "rc_corners": dict, "sizes": dict, "bench": dict,
}
DEVICES = ("nmos", "pmos", "photodiode", "mim_cap")
SPICE_FORMS = ("mos", "diode", "cap")
CELLS = ("pixel", "bias_sink", "buffer", "cds_sample_hold")
LIBRARY_KEYS = ("name", "file", "marker")


class KitError(Exception):
    """The kit file is missing, unknown or malformed."""


def known_kits():
    return sorted(p.stem for p in KITS_DIR.glob("*.yaml"))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return root


def load_kit(name, path=None):
    """Return the kit as a dict; raise KitError on any fault in the file."""
    path = Path(path) if path else KITS_DIR / f"{name}.yaml"
    if not path.is_file():
        raise KitError(f"unknown kit '{name}': no {path.name} in {path.parent} "
                       f"(known: {', '.join(known_kits())})")
    try:
        kit = yaml.safe_load(path.read_text())
    except yaml.YAMLError as err:
        raise KitError(f"{path}: not valid YAML: {err}") from err
    if not isinstance(kit, dict):
        raise KitError(f"{path}: top level is not a mapping")
    for key, kind in REQUIRED.items():
        if key not in kit:
            raise KitError(f"{path}: missing key '{key}'")
        if not isinstance(kit[key], kind):
            raise KitError(f"{path}: key '{key}' has the wrong type")
    if kit["kit"] != name:
        raise KitError(f"{path}: names kit '{kit['kit']}', expected '{name}'")
    for key in DEVICES:
        if not kit["devices"].get(key):
            raise KitError(f"{path}: devices.{key} missing")
    for key in SPICE_FORMS:
        if not kit["spice"].get(key):
            raise KitError(f"{path}: spice.{key} missing")
    for cell in CELLS:
        if not isinstance(kit["sizes"].get(cell), dict):
            raise KitError(f"{path}: sizes.{cell} missing")
    corners = _check_models(kit, path)
    for corner in corners:
        if not isinstance(kit["rc_corners"].get(corner), str):
            raise KitError(f"{path}: rc_corners has no extraction corner for '{corner}'")
    for c in kit["ci_corners"]:
        if not isinstance(c, dict) or c.get("corner") not in corners \
                or not isinstance(c.get("temp_c"), (int, float)):
            raise KitError(f"{path}: bad ci_corners entry {c!r}")
    points = kit.get("all_points")
    if not isinstance(points, dict) or not isinstance(points.get("corners"), list) \
            or not isinstance(points.get("temps_c"), list) or not points["corners"] \
            or not points["temps_c"]:
        raise KitError(f"{path}: all_points needs lists corners and temps_c")
    for corner in points["corners"]:
        if corner not in corners:
            raise KitError(f"{path}: all_points corner '{corner}' is not one of models.corners")
    for temp in points["temps_c"]:
        if not isinstance(temp, (int, float)) or isinstance(temp, bool):
            raise KitError(f"{path}: all_points temperature {temp!r} is not a number")
    return kit


POINT_SETS = ("ci", "all")


def bench_points(kit, which):
    """The (corner, temperature) points a bench runs: "ci" the kit's ci_corners, "all" every
    corner of all_points at each of its temperatures. [{"corner", "temp_c"}]."""
    if which == "ci":
        return [dict(c) for c in kit["ci_corners"]]
    if which == "all":
        pts = kit["all_points"]
        return [{"corner": c, "temp_c": t} for c in pts["corners"] for t in pts["temps_c"]]
    raise KitError(f"unknown point set '{which}' (known: {', '.join(POINT_SETS)})")


def _check_models(kit, path):
    """Check the model libraries and the corner pairing; return the corner names in order.

    models.libraries: [{name, file, marker}], each library a file of `.lib <section>` blocks
    and the .param (marker) whose value tells its sections apart (benches/loaded.py);
    models.corners: {corner: {library name: section}}, every library paired in every corner,
    no two corners with the same sections."""
    models = kit["models"]
    libs = models.get("libraries")
    if not isinstance(libs, list) or not libs:
        raise KitError(f"{path}: models.libraries must be a non-empty list")
    names = []
    for lib in libs:
        if not isinstance(lib, dict) or not all(isinstance(lib.get(k), str) and lib[k]
                                                for k in LIBRARY_KEYS):
            raise KitError(f"{path}: models.libraries entry {lib!r} needs "
                           f"{', '.join(LIBRARY_KEYS)}")
        if not re.fullmatch(r"[a-z][a-z0-9]*", lib["name"]) or lib["name"] in names:
            raise KitError(f"{path}: library name '{lib['name']}' is not a lower-case word "
                           f"or is used twice")
        names.append(lib["name"])
    corners = models.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise KitError(f"{path}: models.corners must map each corner to its sections")
    seen = {}
    for corner, sections in corners.items():
        if not isinstance(sections, dict) or sorted(sections) != sorted(names) \
                or not all(isinstance(v, str) and v for v in sections.values()):
            raise KitError(f"{path}: corner '{corner}' must name one section of each library "
                           f"({', '.join(names)}), got {sections!r}")
        key = tuple(sections[n] for n in names)
        if key in seen:
            raise KitError(f"{path}: corners '{seen[key]}' and '{corner}' load the same "
                           f"sections")
        seen[key] = corner
    for key in ("spiceinit", "env"):
        if key in models and not isinstance(models[key], (list if key == "spiceinit" else dict)):
            raise KitError(f"{path}: models.{key} has the wrong type")
    return list(corners)


def corner_names(kit):
    """The kit's device corners, in the kit file's order."""
    return list(kit["models"]["corners"])


def library_file(kit, lib):
    return lib["file"].format(pdk_root=pdk_root())


def corner_sections(kit, corner):
    """[(library entry, section)] that the decks load for one device corner."""
    try:
        sections = kit["models"]["corners"][corner]
    except KeyError:
        raise KitError(f"kit '{kit['kit']}' has no corner '{corner}' "
                       f"(known: {', '.join(corner_names(kit))})") from None
    return [(lib, sections[lib["name"]]) for lib in kit["models"]["libraries"]]


def model_lines(kit, corner):
    """The `.lib <file> <section>` lines of one device corner, one per library."""
    return "\n".join(f".lib {library_file(kit, lib)} {section}"
                     for lib, section in corner_sections(kit, corner))


def main(argv):
    if len(argv) != 2:
        print("usage: python -m kits.load <kit>", file=sys.stderr)
        return 2
    try:
        kit = load_kit(argv[1])
    except KitError as err:
        print(f"kit error: {err}", file=sys.stderr)
        return 1
    print(f"{kit['kit']}: supply {kit['supply_v']} V, corners "
          + ", ".join(f"{c['corner']} {c['temp_c']} C" for c in kit["ci_corners"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
