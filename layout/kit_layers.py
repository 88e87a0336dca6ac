"""The layer map and the rule values of a kit laid out with KLayout (ihp-sg13g2), read from the
kit's own files, never retyped.

The kit file's layout.klayout section names the files, each under $PDK_ROOT/<pdk_dir>:
- layer_properties: the kit's KLayout layer properties (sg13g2.lyp): each <properties> entry
  pairs a <name> such as "Metal1.drawing" with a <source> such as "8/0". Every layer the
  generator draws is looked up here by that name; an unknown name is a LayoutError.
- drc_rules: the rule table the kit's DRC deck checks against (run_drc.py reads its
  "drc_rules"), e.g. "M1_a": 0.16 (um).
- pcell_tech: the PCell library's technology file (sg13g2_tech.json, "techParams"): the device
  limits the PCells themselves apply (cmim_minLW, nmosHV_minW, dantenna_dov, ...).
A missing, garbled or empty file is a LayoutError, as is a rule or parameter it lacks.
"""
import json
import re
from pathlib import Path

from kits import layer_properties
from kits.load import pdk_root
from layout.geometry import GRID_NM, LayoutError

# The kit file's layout.klayout keys that name a file under $PDK_ROOT/<pdk_dir>.
FILE_KEYS = ("layer_properties", "drc_rules", "pcell_tech")


def klayout_section(kit):
    """The kit file's layout.klayout section (a dict), or LayoutError."""
    lay = kit.get("layout")
    sec = lay.get("klayout") if isinstance(lay, dict) else None
    if not isinstance(sec, dict):
        raise LayoutError(f"kit {kit.get('kit')}: no layout.klayout section in the kit file")
    return sec


def kit_path(kit, key):
    """The file named by layout.klayout.<key>, under $PDK_ROOT/<pdk_dir>; it must exist."""
    rel = klayout_section(kit).get(key)
    if not isinstance(rel, str) or not rel:
        raise LayoutError(f"kit {kit.get('kit')}: layout.klayout.{key} missing")
    path = Path(pdk_root()) / kit["pdk_dir"] / rel
    if not path.is_file():
        raise LayoutError(f"kit {kit['kit']}: layout.klayout.{key} names no file: {rel}")
    return path


class LayerMap:
    """Layer name ("Metal1.drawing") -> (GDS layer, datatype), from the kit's .lyp file."""

    def __init__(self, path):
        self.path = Path(path)
        self.layers = read_layer_properties(self.path)

    def __getitem__(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise LayoutError(f"layer {name!r} is not in the kit's layer map "
                              f"{self.path.name}") from None

    def __contains__(self, name):
        return name in self.layers


def read_layer_properties(path):
    """{name: (layer, datatype)} of every named entry of a KLayout .lyp file
    (kits/layer_properties.py); its faults as LayoutError."""
    try:
        return layer_properties.read_layer_properties(path, Path(path).name)
    except layer_properties.LayerPropertiesError as err:
        raise LayoutError(f"layer map: {err}") from err


def _read_json(path, key):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise LayoutError(f"{path.name} unreadable: {err}") from err
    table = data.get(key) if isinstance(data, dict) else None
    if not isinstance(table, dict) or not table:
        raise LayoutError(f"{path.name}: no {key} table")
    return table


class Rules:
    """Rule values (um in the files) as integer nm on the kit's grid."""

    def __init__(self, drc_path, tech_path):
        self.drc_path, self.tech_path = Path(drc_path), Path(tech_path)
        self.drc = _read_json(drc_path, "drc_rules")
        self.tech = _read_json(tech_path, "techParams")
        grid = self.um("grid")
        if round(grid * 1000) != GRID_NM:
            raise LayoutError(f"{self.drc_path.name}: grid {grid} um, the generator draws on "
                              f"{GRID_NM} nm")

    def um(self, key):
        """A DRC rule value in um."""
        value = self.drc.get(key)
        if isinstance(value, str):
            try:
                value = float(value)
            except ValueError:
                value = None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LayoutError(f"{self.drc_path.name}: no numeric rule {key}")
        return float(value)

    def nm(self, key):
        """A DRC rule value in nm, rounded up to the grid (a rule is a minimum)."""
        return -(-round(self.um(key) * 1000) // GRID_NM) * GRID_NM

    def param_um(self, key):
        """A PCell techParam length ('1.14u', '0.02u' or a number) in um."""
        value = self.tech.get(key)
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return float(value)
        m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*u\s*", value or "") if isinstance(value, str) \
            else None
        if not m:
            raise LayoutError(f"{self.tech_path.name}: no length parameter {key}")
        return float(m.group(1))

    def param_nm(self, key):
        return -(-round(self.param_um(key) * 1000) // GRID_NM) * GRID_NM


def kit_layer_map(kit):
    return LayerMap(kit_path(kit, "layer_properties"))


def kit_rules(kit):
    return Rules(kit_path(kit, "drc_rules"), kit_path(kit, "pcell_tech"))
