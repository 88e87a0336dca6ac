"""What the pixel is on every kit, whatever draws it: its ports, its devices and their order.

    .subckt pixel vdd vrst rst sh row col pd vss
    XRST pd rst vrst vdd (PMOS) / XSH sn sh pd vdd (PMOS)
    XSF vdd sn sfo vss / XSEL sfo row col vss (NMOS)
    XCSN vss sn (MIM: top plate vss, bottom plate sn) / XPD vss pd (photodiode, anode the substrate)

The floorplan, left to right: the photodiode, then one row of transistors RST, SH (the PMOS pair
in one n-well with its n-tap), SF, SEL (NMOS); beside the row the horizontal lines (LINES, the
first nearest the row), the vdd rail on the top edge, the vss rail on the bottom edge; col one
vertical line.
"""
from layout.geometry import GeometryError, LayoutError, to_nm

CELL = "pixel"
# The pins in .subckt order.
PORTS = ("vdd", "vrst", "rst", "sh", "row", "col", "pd", "vss")
SN = "sn"                                # the storage node: internal label
DEVICES = ("rst", "sh", "sf", "sel")     # the transistors, left to right
KINDS = {"rst": "pmos", "sh": "pmos", "sf": "nmos", "sel": "nmos"}
# Each transistor's nets as drawn: (left diffusion, gate, right diffusion). Left to right the
# shared nets sit side by side: RST's right and SH's left are pd, SF's right and SEL's left sfo.
TERMINALS = {"rst": ("vrst", "rst", "pd"), "sh": ("pd", "sh", SN),
             "sf": ("vdd", SN, "sfo"), "sel": ("sfo", "row", "col")}
# The horizontal lines beside the device row, the first nearest it.
LINES = ("vrst", "rst", "sh", "row")
# The gate each line drives.
GATE_LINES = {"rst": "rst", "sh": "sh", "sel": "row"}


# --- sizes from the kit file's sizes.pixel, in nm on the drawing grid ---------------------------

def size_nm(sizes, name, key):
    """sizes.pixel.<name>.<key> in nm; LayoutError naming the entry when it can't be drawn."""
    try:
        return to_nm(sizes[name][key])
    except (GeometryError, TypeError, ValueError, KeyError) as err:
        raise LayoutError(f"sizes.pixel.{name}.{key}: {err}") from err


def wl_nm(sizes, name):
    """(W, L) in nm of one device of the size set."""
    size = sizes.get(name)
    if not isinstance(size, dict) or "w" not in size or "l" not in size:
        raise LayoutError(f"sizes.pixel.{name}: needs w and l")
    return size_nm(sizes, name, "w"), size_nm(sizes, name, "l")


def mos_size_nm(sizes, name):
    """(W, L) in nm of one pixel transistor; the generators draw one finger."""
    w, l = wl_nm(sizes, name)
    if sizes[name].get("nf", 1) != 1:
        raise LayoutError(f"sizes.pixel.{name}: nf={sizes[name]['nf']}; this generator draws one "
                          "finger")
    return w, l
