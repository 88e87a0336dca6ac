"""A result's own checks: validated, listed beside its row, and each disagreement named.

A bench result carries, per point, point["check"] = {<name>: {...}, "pass": bool}, and for the
whole result check = {"pass": bool, "failed": [one-line texts], ...}. A named check with a
numeric 'reference' (hand: a hand formula; independent: a separately written deck; schematic:
the same-corner schematic figure; supply) also carries 'rel_diff' ((value - reference) /
reference) and a relative 'tolerance'; a check with an absolute tolerance (section: the model
section ngspice loaded, temperature, sweep) carries 'diff' instead; the others (op_point, ...)
carry 'pass' and fields of their own. A figure that could not be computed is written as null.

A check that disagrees (a well-formed pass: false) never changes the row's verdict, which is
judged on the values alone; the caller makes it an error of its own. Garbled check fields raise
CheckError: no 'pass' or a non-bool one, a reference without a finite rel_diff and tolerance, a
non-finite number anywhere, a 'pass' that its own parts or numbers contradict.
"""
import math
from dataclasses import dataclass, field


class CheckError(ValueError):
    """A result's check fields are garbled."""


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    reference: float = None      # None for a check without a numeric reference
    rel_diff: float = None
    tolerance: float = None
    fields: dict = field(default_factory=dict)   # its other fields (for a check without reference)


@dataclass(frozen=True)
class PointChecks:
    corner: str
    temp_c: float
    value: object                # the bench's value at the point (as the result holds it)
    checks: tuple                # Check per name, in the result's order


def _finite(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise CheckError(f"{what}: {x!r} is not a finite number")
    return float(x)


def _no_nonfinite(obj, what):
    """Raise on a NaN or infinite number anywhere inside obj."""
    if isinstance(obj, float) and not math.isfinite(obj):
        raise CheckError(f"{what}: {obj!r} is not finite")
    if isinstance(obj, dict):
        for k, v in obj.items():
            _no_nonfinite(v, f"{what} {k}")
    elif isinstance(obj, list):
        for i, v in enumerate(obj):
            _no_nonfinite(v, f"{what}[{i}]")


def _pass(d, what):
    if not isinstance(d, dict):
        raise CheckError(f"{what} is not a mapping")
    if not isinstance(d.get("pass"), bool):
        raise CheckError(f"{what}: 'pass' missing or not true/false: {d.get('pass')!r}")
    return d["pass"]


def _named(name, d, where):
    """One named check. With a 'reference' it carries either 'rel_diff' (relative tolerance) or
    'diff' (absolute tolerance). A check that could not compute its figure (reference or
    difference null) is a disagreement when it says pass: false, and garbled when it says pass."""
    what = f"{where} check {name}"
    passed = _pass(d, what)
    _no_nonfinite(d, what)
    if "reference" not in d:
        return Check(name, passed, fields={k: v for k, v in d.items() if k != "pass"})
    key = "rel_diff" if "rel_diff" in d else "diff"
    if not passed and (d.get("reference") is None or d.get(key) is None):
        return Check(name, False, fields={k: v for k, v in d.items() if k != "pass"})
    ref = _finite(d["reference"], f"{what} reference")
    diff = _finite(d.get(key), f"{what} {key}")
    tol = _finite(d.get("tolerance"), f"{what} tolerance")
    if tol < 0:
        raise CheckError(f"{what}: tolerance {tol!r} is negative")
    if passed and abs(diff) > tol:
        raise CheckError(f"{what}: says pass with {key} {diff:+.4g} outside tolerance {tol:g}")
    if key == "diff":
        # An absolute check (model section marker, temperature, sweep points): printed by fields.
        return Check(name, passed, fields={k: v for k, v in d.items() if k != "pass"})
    return Check(name, passed, ref, diff, tol)


def point_checks(point, required=True):
    """PointChecks of one point; None when it has no 'check' and none is required."""
    where = f"point {point.get('corner')} {point.get('temp_c')} C"
    if "check" not in point:
        if required:
            raise CheckError(f"{where}: no check")
        return None
    d = point["check"]
    passed = _pass(d, f"{where} check")
    named = tuple(_named(k, v, where) for k, v in d.items() if k != "pass")
    if not named:
        raise CheckError(f"{where}: check names no check")
    if passed != all(c.passed for c in named):
        raise CheckError(f"{where}: check pass {passed} contradicts its parts "
                         f"({', '.join(f'{c.name} {c.passed}' for c in named)})")
    return PointChecks(point.get("corner"), point.get("temp_c"), point.get("value"), named)


def result_checks(data, required=True):
    """(result pass, failed texts, [PointChecks]) of one result; raise CheckError when garbled.

    required: every point must carry a check (bench results of binding rows)."""
    top = data.get("check")
    passed = _pass(top, "check")
    _no_nonfinite(top, "check")
    failed = top.get("failed", [])
    if not isinstance(failed, list) or not all(isinstance(t, str) and t.strip() for t in failed):
        raise CheckError(f"check failed: {failed!r} is not a list of texts")
    points = [pc for pc in (point_checks(p, required) for p in data.get("points") or []) if pc]
    point_fails = [c for pc in points for c in pc.checks if not c.passed]
    if passed and (point_fails or failed):
        raise CheckError("check says pass, but "
                         + (f"point check {point_fails[0].name} failed" if point_fails
                            else f"it lists failures: {failed[0]}"))
    if not passed and not point_fails and not failed:
        raise CheckError("check says it did not pass, and names no failing check")
    return passed, failed, points


def _g(x):
    return f"{x:.6g}" if isinstance(x, (int, float)) and not isinstance(x, bool) else "?"


def _temp(t):
    return f"{t:g}" if isinstance(t, (int, float)) and not isinstance(t, bool) else str(t)


def _pct(x):
    return f"{100 * x:+.3g} %"


def describe(check):
    """One check as text: 'hand 0.804812 (-0.00763 %, tol 0.5 %) pass'."""
    verdict = "pass" if check.passed else "FAIL"
    if check.reference is None:
        extra = ", ".join(f"{k} {v}" for k, v in check.fields.items()
                          if isinstance(v, (str, int, float)))
        return f"{check.name} {verdict}" + (f" ({extra})" if extra and not check.passed else "")
    return (f"{check.name} {_g(check.reference)} ({_pct(check.rel_diff)}, "
            f"tol {100 * check.tolerance:g} %) {verdict}")


def lines(points, failed, unit=""):
    """The lines printed beside a row: per point, the bench's value and each check."""
    out = []
    for pc in points:
        numeric = [describe(c) for c in pc.checks if c.reference is not None]
        other = [describe(c) for c in pc.checks if c.reference is None]
        text = ", ".join([f"bench {_g(pc.value)}{' ' + unit if unit else ''}"] + numeric)
        out.append(f"checks at {pc.corner} {_temp(pc.temp_c)} C: {text}"
                   + (f"; {', '.join(other)}" if other else ""))
    out += [f"check FAILED: {t}" for t in failed]
    return out


def disagreements(points, failed, unit=""):
    """One text per check that disagrees: 'check hand disagrees at ss 85 C: bench ..., hand ...'.
    A result-level failure is listed by its own texts only when no point check failed."""
    out = [f"check {c.name} disagrees at {pc.corner} {_temp(pc.temp_c)} C: bench {_g(pc.value)}"
           f"{' ' + unit if unit else ''}, {describe(c)}"
           for pc in points for c in pc.checks if not c.passed]
    if not out:
        out = [f"check failed: {t}" for t in failed]
    return out
