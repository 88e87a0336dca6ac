"""A KLayout layer properties file (.lyp) read as {layer name: (GDS layer, datatype)}: the kits'
layer maps, read by the layout generator (layout/kit_layers.py) and the GDS checks
(signoff/gds_layers.py) alike, so that neither retypes a layer number.
"""
import re
import xml.etree.ElementTree as ET
from pathlib import Path


class LayerPropertiesError(Exception):
    """The file is missing, garbled or not a layer properties file."""


SOURCE = re.compile(r"^(\d+)/(\d+)(@\d+)?$")


def read_layer_properties(path, shown=None):
    """{name: (layer, datatype)} of every named entry of a KLayout layer properties file;
    `shown` names the file in the errors (default: its path)."""
    path = Path(path)
    shown = shown or str(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as err:
        detail = err.strerror if isinstance(err, OSError) and err.strerror else err
        raise LayerPropertiesError(f"layer properties file unreadable: {shown}: {detail}") from err
    if root.tag != "layer-properties":
        raise LayerPropertiesError(f"{shown}: not a KLayout layer properties file")
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name:
            continue
        found = SOURCE.match((source or "").strip())
        if not found:
            raise LayerPropertiesError(f"{shown}: layer {name!r} has no layer/datatype ({source!r})")
        pair = (int(found.group(1)), int(found.group(2)))
        if layers.get(name, pair) != pair:
            raise LayerPropertiesError(f"{shown}: layer {name!r} given twice, {layers[name]} and {pair}")
        layers[name] = pair
    if not layers:
        raise LayerPropertiesError(f"{shown}: no named layer")
    return layers
