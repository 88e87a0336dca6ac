"""The pixel's devices and storage node as the readout benches see them, found by connection.

The rendered pixel and an RC-extracted one (other device names, nets split by series resistors
into <net>.t<k> / <net>.n<k>) are read alike: the sample switch's gate is port sh, the reset
switch's gate is port rst, the row select's gate is port row, the follower is the NMOS with
port vdd on its drain or source. The storage node is the follower's gate net as the netlist
writes it (sn in the rendered pixel, e.g. sn.t1 in an extracted one), so that the benches read
SN where the chain sees it. Each role must be found exactly once.
"""
from benches import decks

ROLES = ("rst", "sh", "sf", "sel")


def devices(text, kit):
    """{role: {"instance", "kind" (nmos|pmos), "gate" (net as written)}} of the pixel."""
    if not kit["spice"]["mos"].startswith("X{name} {d} {g} {s} {b} {model}"):
        raise decks.DeckError(f"kit '{kit['kit']}': spice.mos is not 'X{{name}} {{d}} {{g}} "
                              f"{{s}} {{b}} {{model}} ...'; the pixel's devices can't be read")
    kinds = {kit["devices"][k].lower(): k for k in ("nmos", "pmos")}
    found = {role: [] for role in ROLES}
    _, body = decks._subckt(text, "pixel")
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5].lower() not in kinds:
            continue
        kind = kinds[words[5].lower()]
        d, g, s = (decks._net(w) for w in words[1:4])
        entry = {"instance": words[0].lower(), "kind": kind, "gate": words[2].lower()}
        if g in ("rst", "sh", "row"):
            found["sel" if g == "row" else g].append(entry)
        elif kind == "nmos" and "vdd" in (d, s):
            found["sf"].append(entry)
    bad = {role: hits for role, hits in found.items() if len(hits) != 1}
    if bad:
        raise decks.DeckError("pixel devices not found exactly once: " + ", ".join(
            f"{role} {[h['instance'] for h in hits] or 'none'}" for role, hits in bad.items()))
    return {role: hits[0] for role, hits in found.items()}


def sn_node(text, kit, path="xpix"):
    """The storage node's vector path: the follower's gate inside the pixel instance."""
    return f"{path}.{devices(text, kit)['sf']['gate']}"
