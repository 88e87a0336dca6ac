"""Rectangles in integer nanometres on the kit's manufacturing grid, and a drawing that collects
them with the net each one belongs to (so tests can ask "which shapes are on net sn?").
"""
from dataclasses import dataclass

GRID_NM = 5  # sky130A: 0.005 um, Magic's internal unit with magscale 1 2


class LayoutError(Exception):
    """The layout cannot be drawn as asked (sizes, kit entries or geometry)."""


class GeometryError(LayoutError):
    """An off-grid or empty shape: the layout is never rounded silently."""


def to_nm(um):
    """A length in um as integer nm; raise if it is not on the grid."""
    value = round(float(um) * 1000)
    if abs(value - float(um) * 1000) > 1e-6 or value % GRID_NM:
        raise GeometryError(f"{um} um is not on the {GRID_NM} nm grid")
    return value


def snap_up(nm):
    """Round a length in nm up to the grid."""
    return -(-int(nm) // GRID_NM) * GRID_NM


def fmt_um(nm):
    """nm as Magic's micron text, e.g. 1205 -> '1.205um'."""
    return f"{nm / 1000:.3f}um"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(v, int) or v % GRID_NM:
                raise GeometryError(f"rectangle corner {v} nm is not on the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"empty rectangle {self}")

    @staticmethod
    def around(cx, cy, w, h):
        """The w x h rectangle centred on (cx, cy)."""
        if w % (2 * GRID_NM) or h % (2 * GRID_NM):
            raise GeometryError(f"{w} x {h} nm cannot be centred on the grid")
        return Rect(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        """Centre x, rounded down to the grid."""
        return (self.x0 + self.x1) // 2 // GRID_NM * GRID_NM

    @property
    def cy(self):
        """Centre y, rounded down to the grid."""
        return (self.y0 + self.y1) // 2 // GRID_NM * GRID_NM

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    def area_um2(self):
        return self.w * self.h / 1e6


def span(a, b, lo, hi):
    """The rectangle between coordinates a and b on x, lo and hi on y (either order)."""
    return Rect(min(a, b), min(lo, hi), max(a, b), max(lo, hi))


@dataclass(frozen=True)
class Shape:
    layer: str      # Magic layer name
    rect: Rect
    net: str        # the net the shape belongs to (shield: the net it is tied to)
    role: str       # what it is, for messages and tests


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    at: Rect
    port: int = 0   # 0: plain label; N: `port make N`


class Drawing:
    """Shapes and labels of one cell, in drawing order."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.labels = []

    def paint(self, layer, rect, net, role):
        self.shapes.append(Shape(layer, rect, net, role))
        return rect

    def label(self, text, layer, at, port=0):
        self.labels.append(Label(text, layer, at, port))

    def on_net(self, net):
        return [s for s in self.shapes if s.net == net]

    def on_layer(self, layer):
        return [s for s in self.shapes if s.layer == layer]

    def bbox(self):
        box = None
        for s in self.shapes:
            box = s.rect if box is None else box.union(s.rect)
        if box is None:
            raise GeometryError(f"cell {self.name} has no shapes")
        return box
