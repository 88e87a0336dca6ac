"""Judge netgen's LVS report (-json output and the text report's final line).

netgen prints "Circuits match uniquely." even when device sizes are past the setup's tolerance
("Property errors were found") and pairs top-level pins by name. So every entry of the JSON is
read: any badnets, badelements, properties entry, unequal device or net count, or unpaired pin
fails. A JSON that is cut, not a list of known entries, or lacks the top cell is an error.
Each error names what failed: a property error its device ("device", the reference's instance)
and the properties that differ ("properties"), a net error the nets of each side, a pin error
the pin of each side, a device error the devices or the counts by model.
"""
import json
import re
from pathlib import Path

from signoff.magic_run import SignoffError

KNOWN_KEYS = {"name", "devices", "nets", "badnets", "badelements", "properties", "pins"}
NO_PIN = {"", "(no pin)", "(no matching pin)"}


def _pair(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise SignoffError(f"netgen JSON: '{what}' is not a [layout, reference] pair: {value!r}")
    return value


def _names(side, what):
    """Names from a list of [name, connections] items (one side of a badnets/badelements group)."""
    if not isinstance(side, list):
        raise SignoffError(f"netgen JSON: '{what}' side is not a list: {side!r}")
    names = []
    for item in side:
        if not isinstance(item, list) or not item or not isinstance(item[0], str):
            raise SignoffError(f"netgen JSON: cannot read '{what}' item {item!r}")
        names.append(item[0])
    return names


def _groups(entry, key):
    groups = entry.get(key, [])
    if not isinstance(groups, list):
        raise SignoffError(f"netgen JSON: '{key}' is not a list")
    out = []
    for group in groups:
        layout, reference = _pair(group, key)
        out.append({"layout": _names(layout, key), "reference": _names(reference, key)})
    return out


def _props(side):
    if (not isinstance(side, list) or len(side) != 2 or not isinstance(side[0], str)
            or not isinstance(side[1], list)):
        raise SignoffError(f"netgen JSON: cannot read property entry {side!r}")
    values = {}
    for item in side[1]:
        if not isinstance(item, list) or len(item) != 2:
            raise SignoffError(f"netgen JSON: cannot read property value {item!r}")
        values[str(item[0]).lower()] = item[1]
    return {"instance": side[0], "values": values}


def _properties(entry):
    groups = entry.get("properties", [])
    if not isinstance(groups, list):
        raise SignoffError("netgen JSON: 'properties' is not a list")
    out = []
    for group in groups:
        layout, reference = _pair(group, "properties")
        lay, ref = _props(layout), _props(reference)
        names = sorted(set(lay["values"]) | set(ref["values"]))
        if not names:
            raise SignoffError(f"netgen JSON: property entry names no property {group!r}")
        # device: the reference's instance name after netgen's "<model>:" prefix.
        out.append({"device": ref["instance"].rsplit(":", 1)[-1], "properties": names,
                    "layout": lay, "reference": ref})
    return out


def _pins(entry, where):
    layout, reference = _pair(entry.get("pins"), "pins")
    if not isinstance(layout, list) or not isinstance(reference, list):
        raise SignoffError(f"netgen JSON: pins of {where} are not lists")
    errors = []
    if len(layout) != len(reference):
        errors.append({"cell": where, "layout": layout, "reference": reference,
                       "why": "pin lists differ in length"})
    for lay, ref in zip(layout, reference):
        if not isinstance(lay, str) or not isinstance(ref, str):
            raise SignoffError(f"netgen JSON: pin names of {where} are not strings")
        if lay in NO_PIN or ref in NO_PIN or lay.lower() != ref.lower():
            errors.append({"cell": where, "layout": lay, "reference": ref, "why": "unpaired pin"})
    return errors


def _counts(entry, where):
    errors = []
    if "devices" in entry:
        layout, reference = _pair(entry["devices"], "devices")
        try:
            lay = {str(n).lower(): int(c) for n, c in layout}
            ref = {str(n).lower(): int(c) for n, c in reference}
        except (TypeError, ValueError) as err:
            raise SignoffError(f"netgen JSON: cannot read device counts of {where}") from err
        if lay != ref:
            errors.append({"cell": where, "layout": lay, "reference": ref,
                           "why": "device counts differ"})
    if "nets" in entry:
        layout, reference = _pair(entry["nets"], "nets")
        if layout != reference:
            errors.append({"cell": where, "layout": layout, "reference": reference,
                           "why": "net counts differ"})
    return errors


def load_entries(path):
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"netgen JSON missing: {path}")
    try:
        entries = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise SignoffError(f"netgen JSON cut or garbled: {path}: {err}") from err
    if not isinstance(entries, list) or not entries:
        raise SignoffError(f"netgen JSON: {path} is not a non-empty list")
    for entry in entries:
        if not isinstance(entry, dict) or not entry or not set(entry) <= KNOWN_KEYS:
            raise SignoffError(f"netgen JSON: {path}: entry with unknown form {entry!r:.200}")
        if "pins" not in entry:
            raise SignoffError(f"netgen JSON: {path}: entry without 'pins'")
    return entries


def judge(entries, cell):
    """Errors of every kind found in netgen's JSON entries for cell."""
    found = {"net_errors": [], "device_errors": [], "property_errors": [], "pin_errors": []}
    top = 0
    for entry in entries:
        names = entry.get("name")
        where = "device class" if names is None else "/".join(map(str, _pair(names, "name")))
        if names is not None and all(str(n).lower() == cell.lower() for n in names):
            top += 1
        found["net_errors"] += _groups(entry, "badnets")
        found["device_errors"] += [dict(g, why="unmatched devices")
                                   for g in _groups(entry, "badelements")]
        found["device_errors"] += _counts(entry, where)
        found["property_errors"] += _properties(entry)
        found["pin_errors"] += _pins(entry, where)
    if top != 1:
        raise SignoffError(f"netgen JSON: {top} comparisons of cell '{cell}' (expected 1)")
    return found


def _side(value):
    return "[" + ", ".join(value) + "]" if isinstance(value, list) else str(value)


def error_reasons(found, left="layout", right="reference"):
    """One line per bad net group, device error and pin error of judge()'s result, naming the
    nets, devices and pins; left and right name the two netlists compared."""
    out = [f"bad nets: {left} {_side(e['layout'])} vs {right} {_side(e['reference'])}"
           for e in found["net_errors"]]
    out += [f"{e['why']}: {left} {e['layout']} vs {right} {e['reference']}"
            for e in found["device_errors"]]
    out += [f"{e['why']} in {e['cell']}: {left} {e['layout']} vs {right} {e['reference']}"
            for e in found["pin_errors"]]
    return out


def property_reasons(found):
    """One line per property error of an LVS result, naming the device and each property's two
    values (the netgen and the KLayout LVS gates word them alike)."""
    out = []
    for err in found["property_errors"]:
        lay, ref = err["layout"]["values"], err["reference"]["values"]
        values = ", ".join(f"{p} layout {lay.get(p)} vs reference {ref.get(p)}"
                           for p in err["properties"])
        out.append(f"property error on {err['device']} (layout instance "
                   f"{err['layout']['instance']}): {values}")
    return out


def port_order_reason(order):
    """The port-order line of an LVS result whose port order differs."""
    where = ", ".join(f"position {d['position']} layout {d['layout'] or '(none)'} "
                      f"reference {d['reference'] or '(none)'}" for d in order["differs"])
    line = (f"port order: layout {' '.join(order['layout'])} vs reference "
            f"{' '.join(order['reference'])}")
    return line + (f" ({where})" if where else "")


FINAL = re.compile(r"^Final result:\s*(.*)$")


def final_match(report_path):
    """True when the text report's last 'Final result:' line says the circuits match."""
    path = Path(report_path)
    if not path.is_file():
        raise SignoffError(f"netgen report missing: {path}")
    finals = [m.group(1).strip() for m in map(FINAL.match, path.read_text().splitlines()) if m]
    if not finals or not finals[-1]:
        raise SignoffError(f"{path}: no 'Final result:' line")
    return finals[-1].startswith("Circuits match"), finals[-1]
