"""The specification's linearity definition as a search over a swept transfer curve.

cds_swing's linearity_definition: the greatest deviation of the CDS output from the straight
line through its two end points, as a percentage of the swing. Every window starts at the
first point (dark) and ends at a later point j; its swing is y[j] - y[0], its line runs through
(x[0], y[0]) and (x[j], y[j]), and its deviation is the greatest |y[i] - line(x[i])| over the
points i of the window. The figure is the largest swing among the windows whose deviation is
within the limit (a window of a rising swing only: the CDS output grows with light).
Pure functions: no simulator, no file.
"""
import math
from dataclasses import dataclass


class LinearityError(ValueError):
    """The curve can't be searched: too few points, unsorted or repeated x, or a NaN."""


@dataclass(frozen=True)
class Window:
    end: int             # index of the window's last point
    swing: float         # y[end] - y[0]
    deviation: float     # greatest |y - line| inside the window
    linearity_pct: float  # 100 x deviation / swing (inf for a swing <= 0)


def _checked(xs, ys):
    xs, ys = [float(x) for x in xs], [float(y) for y in ys]
    if len(xs) != len(ys):
        raise LinearityError(f"{len(xs)} x values, {len(ys)} y values")
    if len(xs) < 2:
        raise LinearityError("a curve needs at least two points")
    if not all(math.isfinite(v) for v in xs + ys):
        raise LinearityError("the curve holds a NaN or an infinity")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise LinearityError("x must rise strictly from the first (dark) point")
    return xs, ys


def windows(xs, ys):
    """Every window from the first point: [Window] for end = 1 .. len - 1."""
    xs, ys = _checked(xs, ys)
    out = []
    for j in range(1, len(xs)):
        swing = ys[j] - ys[0]
        slope = swing / (xs[j] - xs[0])
        dev = max(abs(ys[i] - (ys[0] + slope * (xs[i] - xs[0]))) for i in range(j + 1))
        pct = 100.0 * dev / swing if swing > 0 else math.inf
        out.append(Window(j, swing, dev, pct))
    return out


def largest_of(candidates, limit_pct):
    """Among Windows, the one of the largest swing whose deviation is at most limit_pct % of
    its swing (at the limit it counts as linear); None when none is. Ties go to the first."""
    best = None
    for w in candidates:
        if w.linearity_pct <= limit_pct and (best is None or w.swing > best.swing):
            best = w
    return best


def largest_linear(xs, ys, limit_pct):
    """The window from dark of the largest linear swing (largest_of over windows())."""
    return largest_of(windows(xs, ys), limit_pct)


def saturated(xs, ys, limit_pct):
    """True when the curve leaves the linear range: the window to its last point deviates by
    more than limit_pct % (a sweep that stays linear to its last point has not shown where the
    linear range ends)."""
    return windows(xs, ys)[-1].linearity_pct > limit_pct
