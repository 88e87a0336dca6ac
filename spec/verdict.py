"""Judge one specification row over its points (one point per corner and temperature).

Terms of a row:
  min: <x>           met when every point's value >= x; the worst point is the least value
  max: <x>           met when every point's value <= x; the worst point is the greatest value
  <q>_max_<unit>     an extra term on the point field <q>_<unit> (linearity_max_pct -> linearity_pct)
  <q>_min_<unit>     the same with a lower limit
At the limit a row is met: 'min' at value == min, 'max' at value == max. Each term is judged on
its own; the row is met only when every term is. A row with no limit term (a pass/fail row such
as the line memory's pattern) is judged on each point's boolean "pass".
Garbled input (no points, a missing field, NaN, infinity, a string or a bool for a number) raises
VerdictError: it never passes. Ties for worst go to the first such point in the list.
"""
import math
import re
from dataclasses import dataclass

TERM = re.compile(r"^(?P<q>[a-z0-9_]+?)_(?P<dir>min|max)(?:_(?P<unit>[a-z0-9]+))?$")
TYPICAL = "tt"


class VerdictError(ValueError):
    """The row or its points can't be judged."""


@dataclass(frozen=True)
class Term:
    name: str        # key in the row: min, max, linearity_max_pct
    field: str       # point field judged: value, linearity_pct
    direction: str   # 'min' or 'max'
    limit: float


@dataclass(frozen=True)
class TermVerdict:
    term: Term
    worst: float
    corner: str
    temp_c: float
    met: bool


@dataclass(frozen=True)
class RowVerdict:
    row: str
    terms: tuple     # TermVerdict per limit term; empty for a pass/fail row
    met: bool
    corner: str      # worst point of the first missed term (or of the first term when met)
    temp_c: float


def number(x, what):
    """x as a float; raise on a missing value, bool, string, NaN or infinity."""
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise VerdictError(f"{what}: {x!r} is not a number")
    if not math.isfinite(x):
        raise VerdictError(f"{what}: {x!r} is not finite")
    return float(x)


def terms(row, spec):
    """The limit terms of one specification row."""
    if not isinstance(spec, dict):
        raise VerdictError(f"row {row}: specification entry is not a mapping")
    out = []
    for key, limit in spec.items():
        if key in ("min", "max"):
            out.append(Term(key, "value", key, number(limit, f"row {row} {key}")))
            continue
        m = TERM.match(key)
        if m:
            field = m["q"] + (f"_{m['unit']}" if m["unit"] else "")
            out.append(Term(key, field, m["dir"], number(limit, f"row {row} {key}")))
    return out


def _checked_points(row, points):
    if not isinstance(points, list) or not points:
        raise VerdictError(f"row {row}: no points")
    seen = set()
    for i, p in enumerate(points):
        if not isinstance(p, dict):
            raise VerdictError(f"row {row}: point {i} is not a mapping")
        corner = p.get("corner")
        if not isinstance(corner, str) or not corner:
            raise VerdictError(f"row {row}: point {i} has no corner")
        temp = number(p.get("temp_c"), f"row {row} point {i} temp_c")
        if (corner, temp) in seen:
            raise VerdictError(f"row {row}: point {corner} {temp:g} C given twice")
        seen.add((corner, temp))
    return points


def worst(points, field, direction):
    """(value, point) of the worst point: least for 'min', greatest for 'max'."""
    if direction not in ("min", "max"):
        raise VerdictError(f"direction {direction!r} is neither min nor max")
    best = None
    for p in points:
        v = number(p.get(field), f"point {p.get('corner')} {p.get('temp_c')} C {field}")
        if best is None or (v < best[0] if direction == "min" else v > best[0]):
            best = (v, p)
    if best is None:
        raise VerdictError("no points")
    return best


def met(value, direction, limit):
    return value >= limit if direction == "min" else value <= limit


def judge_term(row, term, points):
    points = _checked_points(row, points)
    value, p = worst(points, term.field, term.direction)
    return TermVerdict(term, value, p["corner"], float(p["temp_c"]),
                       met(value, term.direction, term.limit))


def check_conditions(row, points, temp_range=None):
    """The specification's CI condition: typical and at least two extreme corners, temperatures in
    range. Raise VerdictError when a result does not cover it (an incomplete check is no pass)."""
    points = _checked_points(row, points)
    corners = {p["corner"] for p in points}
    if TYPICAL not in corners:
        raise VerdictError(f"row {row}: no typical ({TYPICAL}) corner in {sorted(corners)}")
    if len(corners - {TYPICAL}) < 2:
        raise VerdictError(f"row {row}: fewer than two extreme corners in {sorted(corners)}")
    if temp_range is not None:
        lo = number(temp_range.get("min"), "temperature_c min")
        hi = number(temp_range.get("max"), "temperature_c max")
        for p in points:
            if not lo <= p["temp_c"] <= hi:
                raise VerdictError(f"row {row}: {p['corner']} at {p['temp_c']} C is outside "
                                   f"{lo:g} to {hi:g} C")


def judge_row(row, spec, points, temp_range=None, conditions=True):
    """RowVerdict of one binding row. conditions=False skips the corner condition (stretch rows)."""
    points = _checked_points(row, points)
    if conditions:
        check_conditions(row, points, temp_range)
    ts = terms(row, spec)
    if not ts:
        for i, p in enumerate(points):
            if not isinstance(p.get("pass"), bool):
                raise VerdictError(f"row {row}: point {i} has no boolean 'pass' (row has no limit)")
        failed = [p for p in points if not p["pass"]]
        p = (failed or points)[0]
        return RowVerdict(row, (), not failed, p["corner"], float(p["temp_c"]))
    verdicts = tuple(judge_term(row, t, points) for t in ts)
    missed = [v for v in verdicts if not v.met]
    first = (missed or list(verdicts))[0]
    return RowVerdict(row, verdicts, not missed, first.corner, first.temp_c)


def spread(row, points, field="value"):
    """((least, point), (greatest, point)) of a row's points; for stretch rows, which have no limit."""
    points = _checked_points(row, points)
    return worst(points, field, "min"), worst(points, field, "max")
