"""What the specification asks to be built (items), and what spec/plan.yaml says is built.

Items per block (column_slice, line_memory) and kit, as this project reads the specification:
  kit        the kit itself
  row        each binding row at each stage (schematic; extracted: 'met again after RC extraction')
  stretch    each stretch row (printed, gating nothing)
  layout     each cell layout and the whole block (column slice: its four cells and the block;
             line memory: the bitcell and the block)
  signoff    per layout: drc, the kit's second DRC deck (drc_klayout on sky130A, drc_magic on
             ihp-sg13g2: the kit file's drc.second_deck), lvs, extraction, and shield on the layouts that hold the storage node
             (pixel and the column-slice block); only checks the block's signoff names
  fault      each fault of the block (column slice), per kit
  view       each view (column slice), per kit
  ci         the CI time limit (column slice signoff ci_minutes_max), once
A plan entry naming anything the specification does not hold is an error.
"""
from dataclasses import dataclass
from pathlib import Path

from spec.table import BLOCKS, SPEC_DIR, SpecError, load_yaml

PLAN = SPEC_DIR / "plan.yaml"
STAGES = ("schematic", "extracted")
# The project's second DRC deck per kit, judged beside the specification's deck (`drc`), named by
# the kit file's drc.second_deck; it answers to the specification's signoff drc. sky130A: the
# kit's KLayout deck beside Magic's full deck (both must give zero). ihp-sg13g2: Magic's DRC
# beside the kit's KLayout deck (a gate only when both are clean: signoff/drc_magic.py).
SECOND_DECKS = ("drc_klayout", "drc_magic")
CHECK_KEY = {"drc": "drc", "drc_klayout": "drc", "drc_magic": "drc", "lvs": "lvs",
             "shield": "shield_coverage", "extraction": "extraction"}
SHIELDED = ("pixel",)                 # cells that hold the storage node under the light shield
KIT_KEYS = ("rows", "stretch", "layout", "faults", "views", "budgets")
# Budgets the project prints beside the rows (not rows of the specification): name -> stages.
# noise_budget: the temporal-noise budget at the CDS output (benches/noise_budget.py), held to
# the temporal_noise row's limit until that row is built.
BUDGETS = ("noise_budget",)
VIEW_SLUG = {"xschem symbol": "xschem_symbol", "LEF": "lef",
             "Verilog-A model compiled by OpenVAF": "verilog_a", "datasheet": "datasheet"}


@dataclass(frozen=True)
class Item:
    block: str
    kit: str
    kind: str       # kit row stretch layout signoff fault view ci
    name: str = ""  # row, cell, fault or view name
    part: str = ""  # stage or sign-off check

    def __str__(self):
        where = f"{self.block} {self.kit}".rstrip()
        text = {"kit": "kit", "row": f"row {self.name} at stage {self.part}",
                "stretch": f"stretch row {self.name}", "layout": f"layout of {self.name}",
                "signoff": f"sign-off {self.part} of {self.name}", "fault": f"fault {self.name}",
                "view": f"view {self.name}", "ci": "CI time (signoff ci_minutes_max)"}[self.kind]
        return f"{where}: {text}"


def checks_of(kit):
    """The sign-off checks of one layout on this kit, in order."""
    from kits.load import KitError, load_kit
    try:
        second = (load_kit(kit).get("drc") or {}).get("second_deck")
    except KitError as err:
        raise SpecError(f"kit {kit}: {err}") from err
    if second not in SECOND_DECKS:
        raise SpecError(f"kit {kit}: drc.second_deck is {second!r}, not one of "
                        f"{', '.join(SECOND_DECKS)}")
    return ("drc", second, "lvs", "shield", "extraction")


def layouts(block, spec, kit="sky130A"):
    """{layout name: [checks]} the specification asks for in one block on one kit."""
    cells = list(spec.get("cells", {})) if block == "column_slice" else ["bitcell"]
    names = cells + [spec["block"]]
    signoff = spec.get("signoff", {})
    out = {}
    for name in names:
        shielded = name in SHIELDED or (block == "column_slice" and name == spec["block"])
        out[name] = [c for c in checks_of(kit) if CHECK_KEY[c] in signoff and (c != "shield" or shielded)]
    return out


def row_index(table):
    """{row name: (block, 'row' | 'stretch', row spec)} over both blocks; a name used twice is an error."""
    index = {}
    for block in BLOCKS:
        for kind, key in (("row", "rows"), ("stretch", "stretch")):
            for name, row in (table[block].get(key) or {}).items():
                if name in index:
                    raise SpecError(f"row name '{name}' is used twice in the table")
                index[name] = (block, kind, row)
    return index


def spec_items(table):
    """Every item the specification asks for, in a stable order."""
    items = []
    for block in BLOCKS:
        spec = table[block]
        for kit in spec["kits"]:
            items.append(Item(block, kit, "kit"))
            items += [Item(block, kit, "row", r, s) for r in spec.get("rows", {}) for s in STAGES]
            items += [Item(block, kit, "stretch", r) for r in spec.get("stretch", {})]
            for cell, checks in layouts(block, spec, kit).items():
                items.append(Item(block, kit, "layout", cell))
                items += [Item(block, kit, "signoff", cell, c) for c in checks]
            items += [Item(block, kit, "fault", f) for f in spec.get("faults", {})]
            items += [Item(block, kit, "view", v) for v in spec.get("views", [])]
        if "ci_minutes_max" in spec.get("signoff", {}):
            items.append(Item(block, "", "ci"))
    return items


def _names(value, where, allowed, what):
    if value is None:
        return []
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise SpecError(f"plan {where}: expected a list of names")
    if len(set(value)) != len(value):
        raise SpecError(f"plan {where}: a name is given twice")
    for v in value:
        if v not in allowed:
            raise SpecError(f"plan {where}: '{v}' is not a {what} of the specification")
    return value


def _stages(value, where, allowed_rows, what):
    if value is None:
        return {}
    if not isinstance(value, dict):
        raise SpecError(f"plan {where}: expected a mapping of {what} -> stages")
    out = {}
    for row, stages in value.items():
        if row not in allowed_rows:
            raise SpecError(f"plan {where}: '{row}' is not a {what} of the specification")
        out[row] = _names(stages, f"{where}.{row}", STAGES, "stage")
    return out


def load_plan(table, path=PLAN):
    """The plan as {block: {'kits': {kit: {rows, stretch, layout, faults, views}}, 'ci_minutes': bool}},
    every name checked against the table."""
    raw = load_yaml(path)
    plan = {}
    for key in raw:
        if key not in BLOCKS:
            raise SpecError(f"plan: '{key}' is not a block of the table ({', '.join(BLOCKS)})")
    for block in BLOCKS:
        spec = table[block]
        body = raw.get(block) or {}
        if not isinstance(body, dict) or set(body) - {"kits", "ci_minutes"}:
            raise SpecError(f"plan {block}: expected keys kits and ci_minutes only")
        ci = body.get("ci_minutes", False)
        if not isinstance(ci, bool) or (ci and "ci_minutes_max" not in spec.get("signoff", {})):
            raise SpecError(f"plan {block}.ci_minutes: expected true/false on a block with ci_minutes_max")
        kits = body.get("kits") or {}
        if not isinstance(kits, dict):
            raise SpecError(f"plan {block}.kits: expected a mapping")
        out = {}
        for kit, entry in kits.items():
            where = f"{block}.kits.{kit}"
            if kit not in spec["kits"]:
                raise SpecError(f"plan {where}: kit '{kit}' is not in the specification")
            entry = entry or {}
            if not isinstance(entry, dict) or set(entry) - set(KIT_KEYS):
                raise SpecError(f"plan {where}: expected keys {', '.join(KIT_KEYS)} only")
            lay = entry.get("layout") or {}
            if not isinstance(lay, dict):
                raise SpecError(f"plan {where}.layout: expected a mapping of cell -> checks")
            spec_layouts = layouts(block, spec, kit)
            layout = {}
            for cell, checks in lay.items():
                if cell not in spec_layouts:
                    raise SpecError(f"plan {where}.layout: '{cell}' is not a layout of the specification")
                layout[cell] = _names(checks, f"{where}.layout.{cell}", spec_layouts[cell], "check")
            k = {"rows": _stages(entry.get("rows"), f"{where}.rows", spec.get("rows") or {}, "binding row"),
                 "stretch": _stages(entry.get("stretch"), f"{where}.stretch", spec.get("stretch") or {},
                                    "stretch row"),
                 "layout": layout,
                 "faults": _names(entry.get("faults"), f"{where}.faults", spec.get("faults") or {}, "fault"),
                 "views": _names(entry.get("views"), f"{where}.views", spec.get("views") or [], "view"),
                 "budgets": _stages(entry.get("budgets"), f"{where}.budgets",
                                    {b: None for b in BUDGETS}, "budget")}
            extracted_rows = any("extracted" in s for s in k["rows"].values())
            extraction = any("extraction" in c for c in layout.values())
            if extraction and not extracted_rows:
                raise SpecError(f"plan {where}: extraction is planned but no binding row at stage extracted")
            if extracted_rows and not extraction:
                raise SpecError(f"plan {where}: rows at stage extracted but no layout with extraction")
            out[kit] = k
        plan[block] = {"kits": out, "ci_minutes": ci}
    return plan


def planned(plan, item):
    """True when the plan says the item is built."""
    if item.kind == "ci":
        return plan[item.block]["ci_minutes"]
    kit = plan[item.block]["kits"].get(item.kit)
    if kit is None:
        return False
    if item.kind == "kit":
        return True
    if item.kind == "row":
        return item.part in kit["rows"].get(item.name, [])
    if item.kind == "stretch":
        return bool(kit["stretch"].get(item.name))
    if item.kind == "layout":
        return item.name in kit["layout"]
    if item.kind == "signoff":
        return item.part in kit["layout"].get(item.name, [])
    if item.kind == "fault":
        return item.name in kit["faults"]
    if item.kind == "view":
        return item.name in kit["views"]
    raise SpecError(f"unknown item kind {item.kind}")


def signoff_path(build, kit, cell, check):
    return Path(build) / kit / "signoff" / f"{cell}-{check}.json"


def view_path(build, kit, view):
    return Path(build) / kit / "views" / f"{VIEW_SLUG.get(view, view)}.json"
