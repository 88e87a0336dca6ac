"""Turn each corner's runs into the specification row's points and checks.

Every point is checked against a hand formula from its own op point (benches/handcheck.py)
and against the independent deck (benches/templates/independent_gain.sp.j2: its .ac gain, its
column current through the sink's output device); the bias current also against the pixel's
own supply current. At the extracted stage each point is
also compared with the schematic result of the same corner. Every deck's log must show the
asked model section and temperature (benches/loaded.py).

A check that disagrees does not stop the row: the point records it (check[name]["pass"] false,
check["pass"] false) and the row's summary lists it in check["failed"].
"""
import math

from benches import decks
from benches import handcheck as hc
from benches import loaded as ld

UNITS = {"chain_gain": "V/V", "bias_current": "A"}
# The row's figure; the independent deck prints a figure of the same name.
VALUE = {"chain_gain": "gain", "bias_current": "icol"}
INDEPENDENT = "independent_gain"
INDEPENDENT_TOL = {"chain_gain": hc.INDEPENDENT_TOL, "bias_current": hc.CURRENT_INDEPENDENT_TOL}
# The chain-gain sweep is op - step, op, op + step; the gain is taken from its end points.
SWEEP_POINTS = 3
# The prefix of a deck's section and temperature checks in a point.
DECK_PREFIX = {"chain_gain": "", "bias_current": "", INDEPENDENT: "independent_"}


class CheckFailed(Exception):
    """A point can't be checked (a figure or the schematic result is missing)."""


def model_checks(deck, run, corner, temp_c, sections):
    """{section, temperature} checks of one deck's run (prefixed for the independent deck)."""
    pre = DECK_PREFIX[deck]
    return {f"{pre}section": ld.section_check(corner, run["figures"], sections),
            f"{pre}temperature": ld.temperature_check(temp_c, run["temps_c"])}


def point_check(row, stage, runs, kit, corner, temp_c, sections, schematic_value=None):
    """The check dict of one point; its 'pass' is the AND of every part.

    runs: {deck: {"figures": {...}, "temps_c": [...]}} of the row's decks at this corner;
    sections: {corner: {library: marker value}} (benches/loaded.py section_values).
    """
    missing = [deck for deck in decks.DECKS[row] if deck not in runs]
    if missing:
        raise CheckFailed(f"{row} {corner} {temp_c:g} C: no run of {missing}")
    figures = runs[row]["figures"]
    value = figures[VALUE[row]]
    parts = {}
    if row == "chain_gain":
        npts = figures["npts"]
        parts["sweep"] = {"value": npts, "reference": float(SWEEP_POINTS),
                          "diff": npts - SWEEP_POINTS, "tolerance": 0.0,
                          "pass": npts == SWEEP_POINTS}
        parts["op_point"] = hc.op_point_check(figures)
        parts["hand"] = hc.compare(value, hc.chain_gain_hand(figures), hc.GAIN_TOL)
        parts["hand"].update(pixel_stage=hc.pixel_follower_gain(figures),
                             buffer_stage=hc.buffer_gain(figures))
    else:
        sizes = kit["sizes"]["bias_sink"]
        ratio = hc.mirror_ratio(sizes)
        iref = float(kit["bench"]["column_bias_ref_a"])
        parts["hand"] = hc.compare(value, hc.bias_current_hand(figures, iref, ratio),
                                   hc.CURRENT_TOL)
        parts["hand"].update(iref=iref, mirror_ratio=ratio)
    parts["independent"] = hc.compare(value, runs[INDEPENDENT]["figures"][VALUE[row]],
                                      INDEPENDENT_TOL[row])
    if row == "bias_current":
        parts["supply"] = hc.compare(value, figures["ipix"], hc.KCL_TOL)
    if stage == "extracted":
        if schematic_value is None:
            raise CheckFailed(f"{row}: no schematic result to compare with")
        parts["schematic"] = hc.compare(value, schematic_value, hc.STAGE_TOL)
    for deck in sorted(runs):
        parts.update(model_checks(deck, runs[deck], corner, temp_c, sections))
    parts["pass"] = all(p["pass"] for p in parts.values())
    return parts


def point_loaded(runs, check):
    """{deck: {section, markers, temp_c}}: what ngspice loaded for each deck."""
    return {deck: ld.loaded(check[f"{DECK_PREFIX[deck]}section"],
                            check[f"{DECK_PREFIX[deck]}temperature"]) for deck in sorted(runs)}


def _num(x, spec):
    return format(x, spec) if isinstance(x, (int, float)) and math.isfinite(x) else str(x)


def check_text(name, c):
    """'check: value vs reference (diff, tolerance)' of one check."""
    if name.endswith("section"):
        return (f"{name}: {c['loaded'] or 'no kit corner'} vs {c['asked']} (" + "; ".join(
            f"{lib} marker {_num(m['value'], '.6g')} vs {_num(m['reference'], '.6g')}, "
            f"tolerance {m['tolerance']:.2g}" for lib, m in c["libraries"].items()) + ")")
    if name.endswith("temperature"):
        return (f"{name}: {_num(c['value'], 'g')} C vs {_num(c['reference'], 'g')} C "
                f"({_num(c['diff'], '+g')} C, tolerance {c['tolerance']:g} C)")
    if name == "op_point":
        parts = [f"{c['node']} - VRST {_num(c['offset_v'], '+.3g')} V vs 0 "
                 f"(tolerance {c['offset_max_v']:g} V)",
                 f"slope {_num(c['slope'], '.6g')} vs 1 (tolerance {c['slope_tolerance']:g})"]
        if "rst_overdrive_v" in c:
            parts.append(f"reset overdrive {_num(c['rst_overdrive_v'], '.3g')} V vs "
                         f"{c['rst_overdrive_min_v']:g} V min")
        return "op_point: " + "; ".join(parts)
    if "rel_diff" in c:
        return (f"{name}: {_num(c['value'], '.6g')} vs {_num(c['reference'], '.6g')} "
                f"({_num(100 * c['rel_diff'], '+.3f')} %, tolerance {100 * c['tolerance']:g} %)")
    return (f"{name}: {_num(c['value'], 'g')} vs {_num(c['reference'], 'g')} "
            f"({_num(c['diff'], '+g')}, tolerance {c['tolerance']:g})")


def failed_lines(points):
    """One line per failed check: 'corner temp C: check: value vs reference (diff, tol)'."""
    return [f"{p['corner']} {p['temp_c']:g} C: {check_text(name, c)}"
            for p in points for name, c in p["check"].items()
            if name != "pass" and not c["pass"]]


METHOD = {
    "chain_gain": "DC-sweep slope; hand formula from op-point gm, gmbs, gds "
                  "(benches/handcheck.py); independent deck (.ac of a chain written apart); "
                  "op point SN = VRST",
    "bias_current": "mirror hand estimate with op-point gds; independent deck (current through "
                    "the sink's output device in a chain written apart); pixel supply current",
}


def summary(row, stage, points):
    checks = [p["check"]["hand"] for p in points]
    method = METHOD[row] + ("; same-corner schematic result" if stage == "extracted" else "")
    failed = failed_lines(points)
    return {"method": method + "; model section and temperature read from each ngspice log",
            "main": "hand", "tolerance": checks[0]["tolerance"],
            "worst_rel_diff": hc.worst_rel_diff(checks),
            "pass": all(p["check"]["pass"] for p in points) and not failed,
            "failed": failed}
