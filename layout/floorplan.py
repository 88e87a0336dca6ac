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
