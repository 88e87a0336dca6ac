"""Load the project's specification table (spec/table.yaml) and compare it with the shared files.

The table has two blocks, each the whole of one shared specification file:
column_slice <- shared/specification/column-slice.yaml, line_memory <- line-memory.yaml.
Any changed value (type included), missing key or added key is a difference; a missing shared
file is an error, never a pass. `python3 -m spec.table` exits non-zero on any difference.
"""
import math
import os
import sys
from pathlib import Path

import yaml

SPEC_DIR = Path(__file__).resolve().parent
ROOT = SPEC_DIR.parent
TABLE = SPEC_DIR / "table.yaml"
# Block in spec/table.yaml -> shared specification file.
BLOCKS = {"column_slice": "column-slice.yaml", "line_memory": "line-memory.yaml"}


class SpecError(Exception):
    """A specification file is missing, garbled, or differs from the shared specification."""


class _StrictLoader(yaml.SafeLoader):
    """SafeLoader that refuses a key given twice in one mapping (PyYAML keeps the last silently)."""


def _mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=True)
        if key in seen:
            raise SpecError(f"line {key_node.start_mark.line + 1}: key '{key}' given twice")
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def load_yaml(path):
    """Parse a YAML file strictly; raise SpecError if it is missing, garbled or not a mapping."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"missing file: {path}")
    try:
        data = yaml.load(path.read_text(), Loader=_StrictLoader)
    except (yaml.YAMLError, SpecError) as err:
        raise SpecError(f"{path}: not valid YAML: {err}") from err
    if not isinstance(data, dict):
        raise SpecError(f"{path}: top level is not a mapping")
    return data


def shared_dir():
    """shared/specification: $RASTEL_SHARED/specification, else <repo>/../shared/specification."""
    base = os.environ.get("RASTEL_SHARED") or str(ROOT.parent / "shared")
    return Path(base) / "specification"


def load_shared():
    """Both shared specification files, keyed by table block."""
    return {block: load_yaml(shared_dir() / name) for block, name in BLOCKS.items()}


def load_table(path=TABLE):
    table = load_yaml(path)
    for block in BLOCKS:
        if not isinstance(table.get(block), dict):
            raise SpecError(f"{path}: block '{block}' missing or not a mapping")
    return table


def differences(shared, project, where=""):
    """Every place where project differs from shared: changed value or type, missing or added key."""
    out = []
    if isinstance(shared, dict) and isinstance(project, dict):
        for key in shared:
            if key not in project:
                out.append(f"{where}{key}: missing")
            else:
                out += differences(shared[key], project[key], f"{where}{key}.")
        out += [f"{where}{key}: added" for key in project if key not in shared]
    elif isinstance(shared, list) and isinstance(project, list):
        if len(shared) != len(project):
            out.append(f"{where.rstrip('.')}: {len(project)} items, specification has {len(shared)}")
        for i, (a, b) in enumerate(zip(shared, project)):
            out += differences(a, b, f"{where}[{i}].")
    elif type(shared) is not type(project) or shared != project or _nan(shared) or _nan(project):
        out.append(f"{where.rstrip('.')}: {project!r}, specification has {shared!r}")
    return out


def _nan(x):
    return isinstance(x, float) and math.isnan(x)


def compare(table, shared):
    """All differences between the project table and the shared files (empty list: they agree)."""
    out = differences(shared, {b: table.get(b) for b in BLOCKS} if isinstance(table, dict) else table)
    if isinstance(table, dict):
        out += [f"{key}: added block" for key in table if key not in BLOCKS]
    return out


def checked_table(path=TABLE):
    """The table, after comparing it with the shared files; raise SpecError on any difference."""
    table = load_table(path)
    diffs = compare(table, load_shared())
    if diffs:
        raise SpecError(f"{path} differs from {shared_dir()}:\n  " + "\n  ".join(diffs))
    return table


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    try:
        checked_table(args[0] if args else TABLE)
    except SpecError as err:
        print(f"FAIL: {err}")
        return 1
    print(f"table agrees with {shared_dir()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
