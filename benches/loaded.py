"""Which model section and temperature ngspice actually loaded, read from its own output.

ngspice does not print the `.lib` section it read. Every deck therefore prints the value of
a .param that the kit's library sets differently in each section (the kit file's
ngspice.section_marker); `section_values()` reads the library to learn each section's value,
and `section_check()` maps the printed value back to its section. The temperature is read
from ngspice's "Doing analysis at TEMP = ..." lines (benches/ngspice.py temperatures()).
"""
import ast
import math
import operator
import re
from pathlib import Path

from kits.load import model_library

# The marker is printed with 7 significant digits (ngspice `print`); the sky130A sections'
# values lie 0.02 V or more apart, so 1e-6 tells them apart and absorbs the print rounding.
MARKER_ATOL = 1e-6
# ngspice prints the analysis temperature with 6 decimals; the asked temperatures are whole
# degrees and the CI corners lie 47 C or more apart. 1e-3 C accepts only the asked one.
TEMP_ATOL_C = 1e-3

_LIB = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
_ENDL = re.compile(r"^\.endl\b", re.IGNORECASE)
_INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE)
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class LibraryError(Exception):
    """The library can't be read, or its marker does not tell the kit's sections apart."""


# Statistical functions of a library's Monte Carlo terms; with statistical=True they are taken
# at their mean (their first argument): in the corner sections they are multiplied by 0.
_STATISTICAL = {"gauss", "agauss"}


def _evaluate(expr, names, where, statistical=False):
    """A plain arithmetic .param value ({...} braces, numbers, + - * /, earlier params); with
    statistical=True also GAUSS/AGAUSS, taken at their mean. A section marker must be plain."""
    text = expr.strip().replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as err:
        raise LibraryError(f"{where}: '{expr}' is not a plain expression") from err

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](value(node.operand))
        if statistical and isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in _STATISTICAL and node.args:
            return value(node.args[0])
        raise LibraryError(f"{where}: '{expr}' is not a plain expression of known .params "
                           f"(it holds {ast.dump(node)[:60]})")
    return value(tree)


def _section_lines(library, section):
    """The lines of `.lib <section>` ... `.endl` in the library file."""
    try:
        lines = Path(library).read_text().splitlines()
    except OSError as err:
        raise LibraryError(f"model library unreadable: {library}: {err}") from err
    body, inside = [], False
    for raw in lines:
        line = raw.strip()
        m = _LIB.match(line)
        if m and not inside and m.group(1).lower() == section.lower():
            inside = True
        elif inside and _ENDL.match(line):
            return body
        elif inside:
            body.append(line)
    raise LibraryError(f"{library}: no complete section '.lib {section}'")


def section_param_lines(library, section):
    """(line, where) of `.lib <section>` in order, each included file's lines (one level deep)
    in the place of its .include."""
    library = Path(library)
    out = []
    for line in _section_lines(library, section):
        m = _INCLUDE.match(line)
        if not m:
            out.append((line, f"{library} .lib {section}"))
            continue
        path = library.parent / m.group(1)
        try:
            text = path.read_text()
        except OSError as err:
            raise LibraryError(f"{library} .lib {section}: include unreadable: {err}") from err
        out += [(included.strip(), str(path)) for included in text.splitlines()]
    return out


def section_params(library, section, wanted, statistical=False):
    """{name: value} of the .params `wanted` as the library's section sets them, a later
    definition winning, as in ngspice. Every other .param is evaluated where it can be (one
    that can't is skipped: a `wanted` one that can't is an error)."""
    names, found = {}, {}
    want = {w.lower() for w in wanted}
    for line, where in section_param_lines(library, section):
        m = _PARAM.match(line)
        if not m:
            continue
        name = m.group(1).lower()
        if name in want:
            found[name] = names[name] = _evaluate(m.group(2), names,
                                                  f"{where}: .param {m.group(1)}", statistical)
        else:
            try:
                names[name] = _evaluate(m.group(2), names, where, statistical)
            except LibraryError:
                pass
    missing = sorted(want - set(found))
    if missing:
        raise LibraryError(f"{library} .lib {section}: no .param {', '.join(missing)}")
    return {w: found[w.lower()] for w in wanted}


def section_value(library, section, marker):
    """The marker's value in one section (section_params); it must be plain arithmetic."""
    return section_params(library, section, [marker])[marker]


def section_values(kit):
    """{section: marker value} for every section of the kit file's models.sections; raise
    LibraryError when two sections share a value (the marker could not tell them apart)."""
    marker = kit.get("ngspice", {}).get("section_marker")
    if not marker:
        raise LibraryError(f"kit '{kit['kit']}' names no ngspice.section_marker")
    library = model_library(kit)
    values = {s: section_value(library, s, marker) for s in kit["models"]["sections"]}
    for a in values:
        for b in values:
            if a < b and abs(values[a] - values[b]) <= MARKER_ATOL:
                raise LibraryError(f"{marker} is {values[a]:g} in both '{a}' and '{b}': it "
                                   f"can't tell the sections apart")
    return values


def loaded_section(marker_value, values):
    """The section whose marker value equals the printed one, or None."""
    hits = [s for s, v in values.items() if abs(marker_value - v) <= MARKER_ATOL]
    return hits[0] if len(hits) == 1 else None


def section_check(asked, marker_value, values, marker):
    """The point's check that ngspice loaded the asked section."""
    if asked not in values:
        raise LibraryError(f"section '{asked}' is not one of the kit's {sorted(values)}")
    loaded = loaded_section(marker_value, values)
    reference = values[asked]
    return {"asked": asked, "loaded": loaded, "marker": marker, "value": marker_value,
            "reference": reference, "diff": marker_value - reference,
            "tolerance": MARKER_ATOL, "pass": loaded == asked}


def worst_temperature(asked, temps):
    """The analysis temperature farthest from the asked one (the first of equals)."""
    if not temps:
        raise ValueError("no analysis temperature")
    return max(temps, key=lambda t: abs(t - asked))


def temperature_check(asked, temps):
    """The point's check that every analysis in the log ran at the asked temperature."""
    value = worst_temperature(asked, temps)
    diff = value - asked
    return {"value": value, "reference": float(asked), "diff": diff,
            "tolerance": TEMP_ATOL_C, "pass": bool(math.isfinite(diff)
                                                    and abs(diff) <= TEMP_ATOL_C)}


def loaded(section, temperature):
    """What a point records of one deck's run: the section and temperature ngspice loaded."""
    return {"section": section["loaded"], "marker_value": section["value"],
            "temp_c": temperature["value"]}
