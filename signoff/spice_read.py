"""Read the .subckt blocks of a SPICE netlist strictly, for the LVS gate.

Only what the extracted and rendered netlists hold is accepted: comments, blank lines, '+'
continuations, .subckt/.ends/.end/.global/.param and device or instance lines inside a
.subckt. Anything else, a .subckt without its .ends (a cut file) or a nested .subckt is an error.
"""
from pathlib import Path

from signoff.magic_run import SignoffError

DOT_OK = {".global", ".param", ".end"}
DEVICE_LETTERS = "xmdcrq"


def logical_lines(text):
    """(line number, text) with '+' continuations joined and comments dropped."""
    out = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SignoffError(f"line {number}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def read_subckts(path):
    """{name: {"ports": [...], "body": [(line number, text), ...]}} from a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"netlist missing: {path}")
    return parse_subckts(path.read_text(), path)


def parse_subckts(text, path="netlist", require=True):
    """read_subckts on a netlist's text; `path` names it in the errors. require=False returns {}
    for a netlist with no .subckt (the caller names the one it looked for)."""
    subckts, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SignoffError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise SignoffError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            if current in subckts:
                raise SignoffError(f"{path}:{number}: second .subckt {current}")
            ports = [w for w in words[2:] if "=" not in w]
            subckts[current] = {"ports": ports, "body": []}
        elif head == ".ends":
            if current is None or (len(words) > 1 and words[1] != current):
                raise SignoffError(f"{path}:{number}: '{line}' closes no open .subckt")
            current = None
        elif head in DOT_OK:
            continue
        elif head[0] in DEVICE_LETTERS and current is not None:
            subckts[current]["body"].append((number, line))
        else:
            raise SignoffError(f"{path}:{number}: cannot parse '{line}'")
    if current is not None:
        raise SignoffError(f"{path}: cut, .subckt {current} has no .ends")
    if not subckts and require:
        raise SignoffError(f"{path}: no .subckt")
    return subckts


def ports_of(path, cell):
    subckts = read_subckts(path)
    if cell not in subckts:
        raise SignoffError(f"{path}: no .subckt {cell} (found: {', '.join(subckts)})")
    if not subckts[cell]["body"]:
        raise SignoffError(f"{path}: .subckt {cell} holds no device")
    return subckts[cell]["ports"]
