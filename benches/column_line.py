"""The column line of the settling bench: the column wire's resistance per pixel, and the pixel
instances that load the line, written as SPICE.

The wire: the `col` net's met2 line crosses the pixel along its height, so one pixel pitch of
the column is the wire through one cell. `wire()` reads that line from the pixel's GDS (the
cell's bounding box gives the pitch; the net's met2 shapes, cut into horizontal slices, give
the number of squares in series from the bottom edge to the top edge) and multiplies by the
met2 sheet resistance read from the kit's Magic tech file, in the extraction style the RC
extraction uses (sky130A: extract style ngspice, variant (), `resist (allm2)/metal2 125`, in
milliohms per square). The kit's model library says the same for its typical r+c corner
(rescap/res_typical__cap_typical.spice, rm2 = 0.125 ohm/sq), which every device section of
the kit file loads; the kit file maps every device corner to the nominal extraction corner.

The line: position 0 is the column's end at the bias sink and the buffer (node `col`); pixel
row k (k = 1 .. n) sits at position k, one wire segment further. The two selectable pixels
(the row change's two rows) both sit at the far end, position n; the other n - 2 pixels are
idle (ROW low) at positions 1 .. n - 2, and position n - 1 is a bare wire node. The full line
writes one instance per idle pixel; the reduced line splits the idle pixels into a few
contiguous groups, each one instance of the pixel with every element multiplied by the
group's size (ngspice's instance multiplier m= on each element line: m= on the pixel's own
instance line does not reach the kit's device subcircuits, see `scaled_subckt`), placed at
the group's mean position, with the wire's resistance between positions kept in proportion.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from benches.decks import DeckError, connect_by_name, subckt_ports
from kits.load import pdk_root

# Magic's extract section gives `resist` in milliohms per square.
MAGIC_RESIST_UNIT_OHM = 1e-3


class LineError(DeckError):
    """The column line can't be built: no wire data for the kit, a GDS or tech file that can't
    be read, a column wire that does not cross the cell."""


WIRE_KEYS = ("layer", "net", "tech_file", "resist_types")


def wire_spec(kit):
    """The kit file's column_wire entry: the column wire's GDS layer (a name of
    signoff/gds_layers.py), its net, and where its sheet resistance is read in the kit's files."""
    spec = kit.get("column_wire")
    if not isinstance(spec, dict):
        raise LineError(f"kit '{kit['kit']}': no column_wire entry in its kit file")
    missing = [k for k in WIRE_KEYS if not isinstance(spec.get(k), str) or not spec[k].strip()]
    if missing:
        raise LineError(f"kit '{kit['kit']}': column_wire lacks {', '.join(missing)}")
    return spec


def magic_sheet_resistance(tech_text, types):
    """Ohms per square of `resist <types> <value>` in the extract section's default variant
    `()` (the first style); raise LineError if it is not there exactly once."""
    inside, active, found, styles = False, True, [], 0
    for raw in tech_text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not inside:
            inside = line == "extract"
            continue
        if line == "end":
            break
        words = line.split()
        if not words:
            continue
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break                   # only the first (default) style
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or "()" in listed
        elif words[0] == "resist" and active and len(words) >= 3 and words[1] == types:
            try:
                found.append(float(words[2]) * MAGIC_RESIST_UNIT_OHM)
            except ValueError as err:
                raise LineError(f"resist {types}: '{words[2]}' is not a number") from err
    if len(found) != 1:
        raise LineError(f"the tech file's extract section gives `resist {types}` "
                        f"{len(found)} times in its default variant, expected once")
    return found[0]


def sheet_resistance(kit):
    """(ohm per square, where it was read) of the column wire's layer."""
    spec = wire_spec(kit)
    path = Path(pdk_root()) / kit["pdk_dir"] / spec["tech_file"]
    try:
        text = path.read_text()
    except OSError as err:
        raise LineError(f"tech file unreadable: {path}: {err}") from err
    value = magic_sheet_resistance(text, spec["resist_types"])
    return value, f"{path}: extract, default variant, resist {spec['resist_types']}"


def wire_squares(kit, gds, cell="pixel"):
    """(pitch um, squares in series) of the column wire through the cell in the GDS.

    The cell's height is the pitch (the column runs along it). The net's shapes on the wire's
    layer are cut at every vertex height into horizontal slices; each slice's squares are its
    height over its width (area / height), summed in series. A slice with no wire (the line
    does not run from the bottom edge to the top edge) is an error.
    """
    from signoff.gds_layers import LayerError, kit_layers
    from signoff.shield import ShieldError, Traced, _db, read_top
    spec = wire_spec(kit)
    try:
        layers = kit_layers(kit["kit"])
        layout, top = read_top(gds, cell)
        traced = Traced(layout, top, layers)
        net = traced.net_named(spec["net"])
        shapes = traced.shapes(net, [spec["layer"]]).get(spec["layer"])
    except (ShieldError, LayerError) as err:
        raise LineError(f"column wire not read from {gds}: {err}") from err
    if shapes is None:
        raise LineError(f"{gds}: net {spec['net']} has no {spec['layer']} shape")
    db = _db()
    box = top.bbox()
    wire = shapes.merged()
    ys = sorted({box.bottom, box.top} | {p.y for poly in wire.each()
                                         for p in poly.each_point_hull()
                                         if box.bottom < p.y < box.top})
    squares = 0.0
    for y0, y1 in zip(ys, ys[1:]):
        area = (wire & db.Region(db.Box(box.left, y0, box.right, y1))).area()
        if area <= 0:
            raise LineError(f"{gds}: the {spec['net']} {spec['layer']} line does not cross the "
                            f"cell from its bottom to its top edge (nothing at y = "
                            f"{y0 * layout.dbu:.3f} to {y1 * layout.dbu:.3f} um)")
        height = y1 - y0
        squares += height * height / area
    return box.height() * layout.dbu, squares


def wire(kit, gds, cell="pixel"):
    """The column wire through one pixel: pitch, squares, sheet resistance, resistance; read
    from the GDS, or for a kit whose pixel is not laid out (no layout section in its kit file)
    the kit file's planned wire (planned_wire)."""
    if "layout" not in kit:
        return planned_wire(kit)
    pitch, squares = wire_squares(kit, gds, cell)
    sheet, source = sheet_resistance(kit)
    return {"gds": str(gds), "planned": False, "pitch_um": pitch, "squares": squares,
            "mean_width_um": pitch / squares, "sheet_ohm_per_sq": sheet,
            "sheet_source": source, "r_segment_ohm": sheet * squares}


def planned_wire(kit):
    """The column wire of a pixel not yet laid out: the kit file's column_wire.planned pitch and
    width (um), the sheet resistance read as for a drawn wire."""
    planned = wire_spec(kit).get("planned")
    try:
        pitch, width = float(planned["pitch_um"]), float(planned["width_um"])
    except (TypeError, KeyError, ValueError):
        raise LineError(f"kit '{kit['kit']}': the pixel is not laid out and column_wire has no "
                        f"planned pitch_um and width_um") from None
    if not (pitch > 0 and width > 0):
        raise LineError(f"kit '{kit['kit']}': planned wire {pitch} x {width} um is not positive")
    sheet, source = sheet_resistance(kit)
    return {"gds": None, "planned": True, "pitch_um": pitch, "squares": pitch / width,
            "mean_width_um": width, "sheet_ohm_per_sq": sheet, "sheet_source": source,
            "r_segment_ohm": sheet * pitch / width}


# --- the pixel, scaled -------------------------------------------------------------------------

_ELEMENT = re.compile(r"^[xrcmdXRCMD]")
_HAS_M = re.compile(r"(^|\s)m\s*=", re.IGNORECASE)


def scaled_subckt(text, name, new_name, k):
    """The subckt `name` of a netlist as `new_name`, each element line multiplied by k (m=k).

    ngspice applies m= on an element line (a device subcircuit X, R, C, M, D), but m= on the
    instance line of a subcircuit that holds device subcircuits does not reach those devices
    (seen with ngspice 45: a pixel instance with m=2 drew the current and capacitance of one).
    An element that already carries m= is refused rather than multiplied twice.
    """
    out, inside, done = [], False, False
    lines = text.splitlines()
    for i, raw in enumerate(lines):
        line = raw.strip()
        words = line.split()
        if not inside:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
                inside = True
                out.append(" ".join([words[0], new_name] + words[2:]))
            continue
        if words and words[0].lower().startswith(".ends"):
            out.append(f".ends {new_name}")
            done = True
            break
        if line.startswith("+"):
            raise LineError(f"subckt {name}: continuation lines are not read here "
                            f"(line {i + 1})")
        if _ELEMENT.match(line):
            if _HAS_M.search(line):
                raise LineError(f"subckt {name}: line {i + 1} already carries m=: {line}")
            out.append(f"{line} m={int(k)}")
        elif line and not line.startswith("*"):
            raise LineError(f"subckt {name}: line {i + 1} is not an element: {line}")
    if not done:
        raise LineError(f"no complete .subckt {name} in the pixel netlist")
    return "\n".join(out) + "\n"


# --- the line ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    """Pixel instances on the column: idle groups [(position, count)] and the far end."""
    kind: str               # "full" or "reduced"
    rows: int               # pixels on the column (n)
    idle: tuple             # ((position, count), ...) in increasing position

    @property
    def far_end(self):
        return float(self.rows)

    def positions(self):
        """Every position that carries a node, from the sink's end to the far end."""
        return [0.0] + [p for p, _ in self.idle] + [self.far_end]

    def pixels(self):
        return sum(c for _, c in self.idle) + 2

    def counts(self):
        return sorted({c for _, c in self.idle})


LINE_KINDS = ("full", "reduced")
REDUCED_GROUPS = 4


def build_line(kind, rows, groups=REDUCED_GROUPS):
    """The full line (one instance per idle pixel at positions 1 .. rows - 2) or the reduced
    one (`groups` contiguous groups of as equal size as can be, each at its mean position)."""
    idle = list(range(1, rows - 1))
    if rows < 3:
        raise LineError(f"a column of {rows} pixels has no idle pixel")
    if kind == "full":
        return Line(kind, rows, tuple((float(p), 1) for p in idle))
    if kind != "reduced":
        raise LineError(f"unknown line '{kind}' (known: {', '.join(LINE_KINDS)})")
    if not 1 <= groups <= len(idle):
        raise LineError(f"{groups} groups for {len(idle)} idle pixels")
    size, extra = divmod(len(idle), groups)
    out, start = [], 0
    for g in range(groups):
        n = size + (1 if g < extra else 0)
        members = idle[start:start + n]
        out.append((sum(members) / n, n))
        start += n
    return Line(kind, rows, tuple(out))


def _node(i, last):
    return "col" if i == 0 else ("cfar" if i == last else f"c{i}")


def line_netlist(line, ports, r_segment, idle_nets):
    """SPICE lines of the column: the wire's resistors from `col` (position 0) to `cfar` (the
    far end) and one instance per idle group (subckt pixel, or pixel_m<k> for k > 1).

    idle_nets: {port: net} of an idle pixel except col (its own pd node gets a suffix)."""
    positions = line.positions()
    last = len(positions) - 1
    out = [f"* Column wire: {line.rows} segments of {r_segment:.6g} ohm from col (the sink's "
           f"end) to cfar (the far end)"]
    for i in range(1, len(positions)):
        r = r_segment * (positions[i] - positions[i - 1])
        if r <= 0:
            raise LineError(f"positions {positions[i - 1]} and {positions[i]} out of order")
        out.append(f"RW{i} {_node(i - 1, last)} {_node(i, last)} {r:.6g}")
    out.append(f"* {sum(c for _, c in line.idle)} idle pixels (ROW low) in {len(line.idle)} "
               "instances")
    for i, (pos, count) in enumerate(line.idle, start=1):
        nets = dict(idle_nets, col=_node(i, last), pd=f"{idle_nets['pd']}{i}")
        sub = "pixel" if count == 1 else f"pixel_m{count}"
        out.append(f"XI{i} {connect_by_name(ports, nets)} {sub}")
    return "\n".join(out) + "\n"


def scaled_pixels(pixel_text, line):
    """The scaled pixel subckts the line's groups need (empty for the full line)."""
    return "".join(scaled_subckt(pixel_text, "pixel", f"pixel_m{k}", k)
                   for k in line.counts() if k > 1)


def pixel_ports(pixel_text):
    return subckt_ports(pixel_text)
