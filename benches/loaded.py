"""Which model sections and temperature ngspice actually loaded, read from its own output.

ngspice does not print the `.lib` section it read. A device corner loads one section of each of
the kit's model libraries (kit file models.libraries, paired per corner in models.corners); each
library names a .param (its marker) that it sets differently in each section. Every deck prints
each library's marker as `rastel_marker_<library>` (marker_sources, marker_prints);
`section_values()` reads the libraries to learn each corner's values, and `section_check()` maps
the printed values back to the corner whose sections set them all. The temperature is read from
ngspice's "Doing analysis at TEMP = ..." lines (benches/ngspice.py temperatures()).
"""
import ast
import math
import operator
import re
from pathlib import Path

from kits.load import KitError, corner_sections, corner_names, library_file

# A marker is printed with 7 significant digits (ngspice `print`): a rounding of at most 5e-7 of
# its value. A library's markers are compared within MARKER_RTOL of the greatest magnitude among
# its sections (marker_tolerance): 20 times the rounding, and far below the steps between
# sections (sky130A's threshold shift 0.02 V apart around 0.045 at most; ihp-sg13g2's MIM
# density 10 % apart, its NMOS mobility factor 5 % or more).
MARKER_RTOL = 1e-5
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
    try:
        return value(tree)
    except (ZeroDivisionError, OverflowError) as err:
        raise LibraryError(f"{where}: '{expr}' can't be evaluated: {err}") from err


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


def marker_names(kit):
    """The figure names (without rastel_) of the kit's markers, one per model library."""
    return [f"marker_{lib['name']}" for lib in kit["models"]["libraries"]]


def marker_sources(kit):
    """Deck lines: one voltage source per library, its value the library's marker .param."""
    return "\n".join(f"VMARK_{lib['name'].upper()} rastel_marker_{lib['name']} 0 "
                     f"{{{lib['marker']}}}" for lib in kit["models"]["libraries"])


def marker_prints(kit, index=""):
    """.control lines that print every marker (index "[0]" for a transient's first point)."""
    return "\n".join(f"let rastel_{n} = v(rastel_{n}){index}\nprint rastel_{n}"
                     for n in marker_names(kit))


def section_values(kit):
    """{corner: {library: marker value}} for every corner of the kit file, read from the
    libraries; raise LibraryError when two sections of one library share a value (its marker
    could not tell them apart)."""
    try:
        corners = {c: corner_sections(kit, c) for c in corner_names(kit)}
    except (KitError, KeyError) as err:
        raise LibraryError(f"kit '{kit['kit']}': models.corners unreadable: {err}") from err
    values = {c: {} for c in corners}
    for lib in kit["models"]["libraries"]:
        library, marker = library_file(kit, lib), lib["marker"]
        per_section = {}
        for corner, pairs in corners.items():
            section = dict((entry["name"], sec) for entry, sec in pairs)[lib["name"]]
            if section not in per_section:
                per_section[section] = section_value(library, section, marker)
            values[corner][lib["name"]] = per_section[section]
        tol = _relative_tolerance(per_section.values())
        for a in per_section:
            for b in per_section:
                if a < b and abs(per_section[a] - per_section[b]) <= 2 * tol:
                    raise LibraryError(f"{marker} is {per_section[a]:g} in both '{a}' and "
                                       f"'{b}': it can't tell {lib['name']}'s sections apart")
    return values


def marker_tolerance(values, lib):
    """The tolerance on one library's printed marker: MARKER_RTOL of the greatest magnitude
    among its values in `values` (section_values)."""
    return _relative_tolerance(v[lib] for v in values.values())


def _relative_tolerance(values):
    """MARKER_RTOL of the greatest magnitude among one library's marker values."""
    return MARKER_RTOL * max(abs(v) for v in values)


def loaded_section(printed, values):
    """The corner all of whose library markers equal the printed ones, or None."""
    hits = [c for c, v in values.items()
            if all(abs(printed[lib] - v[lib]) <= marker_tolerance(values, lib) for lib in v)]
    return hits[0] if len(hits) == 1 else None


def section_check(asked, figures, values):
    """The point's check that ngspice loaded the asked corner's section of every library.
    figures: the deck's parsed figures (marker_<library> each); values: section_values()."""
    if asked not in values:
        raise LibraryError(f"corner '{asked}' is not one of the kit's {sorted(values)}")
    try:
        printed = {lib: float(figures[f"marker_{lib}"]) for lib in values[asked]}
    except KeyError as err:
        raise LibraryError(f"the deck printed no marker {err}") from None
    libraries = {}
    for lib, reference in values[asked].items():
        diff, tol = printed[lib] - reference, marker_tolerance(values, lib)
        libraries[lib] = {"value": printed[lib], "reference": reference, "diff": diff,
                          "tolerance": tol, "pass": bool(math.isfinite(diff) and abs(diff) <= tol)}
    loaded = loaded_section(printed, values)
    return {"asked": asked, "loaded": loaded, "libraries": libraries,
            "pass": loaded == asked}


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
    return {"section": section["loaded"],
            "markers": {lib: c["value"] for lib, c in section["libraries"].items()},
            "temp_c": temperature["value"]}
