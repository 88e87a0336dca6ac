"""The pixel's devices and storage node as the readout benches see them, found by connection.

The rendered pixel and an RC-extracted one (other device names, nets split by series resistors
into <net>.t<k> / <net>.n<k>) are read alike: the sample switch's gate is port sh, the reset
switch's gate is port rst, the row select's gate is port row, the follower is the NMOS with
port vdd on its drain or source. The storage node is the follower's gate net as the netlist
writes it (sn in the rendered pixel, e.g. sn.t1 in an extracted one), so that the benches read
SN where the chain sees it. Each role must be found exactly once.
"""
from benches import decks

ROLES = decks.ALL_PIXEL_ROLES
# {role: {"instance", "kind", "gate"}}: one finder for every bench (benches/decks.py).
devices = decks.find_pixel_devices


def sn_node(text, kit, path="xpix"):
    """The storage node's vector path: the follower's gate inside the pixel instance."""
    return f"{path}.{devices(text, kit)['sf']['gate']}"
