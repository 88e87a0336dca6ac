"""Turn each run's figures into the specification row's points and checks.

Schematic stage: each point is checked by hand from its op point. Extracted stage: the chain
gain is compared with the schematic result of the same corner (the extracted pixel's devices
carry other names); the bias current, whose sink is the same rendered cell at both stages,
is checked by hand and compared with the schematic result.
"""
from benches import handcheck as hc

UNITS = {"chain_gain": "V/V", "bias_current": "A"}
VALUE = {"chain_gain": "gain", "bias_current": "icol"}
# The chain-gain sweep is op - step, op, op + step; the gain is taken from its end points.
SWEEP_POINTS = 3


class CheckFailed(Exception):
    """A hand check, op-point check or stage comparison disagreed."""


def point_check(row, stage, figures, kit, schematic_value=None):
    """The check dict of one point; its 'pass' is the AND of every part."""
    value = figures[VALUE[row]]
    parts = {}
    if row == "chain_gain":
        parts["sweep"] = {"points": figures["npts"], "pass": figures["npts"] == SWEEP_POINTS}
        parts["op_point"] = hc.op_point_check(figures)
        if stage == "schematic":
            parts["hand"] = hc.compare(value, hc.chain_gain_hand(figures), hc.GAIN_TOL)
            parts["hand"].update(pixel_stage=hc.pixel_follower_gain(figures),
                                 buffer_stage=hc.buffer_gain(figures))
    else:
        sizes = kit["sizes"]["bias_sink"]
        ratio = hc.mirror_ratio(sizes)
        iref = float(kit["bench"]["column_bias_ref_a"])
        parts["hand"] = hc.compare(value, hc.bias_current_hand(figures, iref, ratio),
                                   hc.current_tolerance(sizes))
        parts["hand"].update(iref=iref, mirror_ratio=ratio)
        parts["supply"] = hc.compare(value, figures["ipix"], hc.KCL_TOL)
    if stage == "extracted":
        if schematic_value is None:
            raise CheckFailed(f"{row}: no schematic result to compare with")
        parts["schematic"] = hc.compare(value, schematic_value, hc.STAGE_TOL)
    parts["pass"] = all(p["pass"] for p in parts.values())
    return parts


def main_check(stage, row):
    """The name of the comparison that carries the row's worst-case summary."""
    return "schematic" if stage == "extracted" and row == "chain_gain" else "hand"


def summary(row, stage, points):
    key = main_check(stage, row)
    checks = [p["check"][key] for p in points]
    what = {
        ("chain_gain", "schematic"): "hand gain from op-point gm, gmbs, gds "
                                     "(benches/handcheck.py); op point SN = VRST",
        ("chain_gain", "extracted"): "same-corner schematic result; op point SN = VRST",
        ("bias_current", "schematic"): "mirror hand estimate with op-point gds; "
                                       "pixel supply current",
        ("bias_current", "extracted"): "mirror hand estimate; pixel supply current; "
                                       "same-corner schematic result",
    }[(row, stage)]
    return {"method": what, "main": key, "tolerance": checks[0]["tolerance"],
            "worst_rel_diff": hc.worst_rel_diff(checks),
            "pass": all(p["check"]["pass"] for p in points)}
