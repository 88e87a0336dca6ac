"""The settling time of each edge from a hand formula, on figures of the hand deck
(benches/templates/settling_hand.sp.j2: operating points and small-signal admittances of the
two final states, no column line and no transient).

Slew, then a small-signal tail (Marston, Solid-state imaging: a critique of the CMOS sensor,
§2.5.2.2 Minimum column current, eq. 2.21 to 2.23: the load C_L = n C_sf + C_sample slewed by
the column current, T = C_L dV / I):
- the line's capacitance at a level is C_line = (rows - 1) C_idle + C_chain: one idle pixel's
  capacitance at that column level times the idle pixels on the line, plus the rest of the
  column node (the selected pixel, the sink, the buffer's input), read from the imaginary part
  of the node's admittance;
- a node that a current source must move slews: the column falling (the new pixel's follower
  is cut off and the sink's current discharges the line), and the hold cap rising (the
  buffer's PMOS follower is cut off and its current source charges the hold cap). The slew
  time is C dV / I, with C and I the mean of the two levels' and dV the node's swing between
  the two operating points;
- then the node settles as a single pole: tau = C / G, G the real part of the node's
  admittance at the final level (the driving follower's conductance with everything at the
  node), for ln(1 / tolerance) time constants (ln 2000 for 0.05 %);
- the hold cap follows the column through the buffer: after the column's slew its tail is set
  by the slower of the column's and the output's poles, and on the rising edge (the column
  itself does not slew) it is the later of the column's settling and the output's own slew and
  tail.
Per edge:
  column falling  = C_line dV_col / I_sink + tau_col(lo) ln(1/tol)
  column rising   = tau_col(hi) ln(1/tol)
  hold falling    = C_line dV_col / I_sink + max(tau_col(lo), tau_out(lo)) ln(1/tol)
  hold rising     = max(column rising, C_out dV_out / I_buf + tau_out(hi) ln(1/tol))
The column's rising figure leaves out what holds the column off its final value while the
hold cap slews (the output pulls on the column through the buffer follower's gate
capacitance), so only the hold cap's edges are compared with the bench; the column's are
printed beside them.
"""
import math

# The hand formula against the bench, per edge at the hold cap. On the design's runs (sky130A,
# ngspice 45, CI points tt 27 C / ss 85 C / ff -20 C; rendered pixel, reduced and full line;
# two RC-extracted stand-ins, reduced line) the bench lay 6.8 % to 12.6 % below the hand
# figure: the slew and a full ln(2000) tail are added, where the tail really starts from the
# error left at the end of the slew. The two edges differ by a factor of 1.6 or more (1.68 with
# the rendered pixel, 2.6 or more with the RC stand-ins), so 25 % catches one edge's figure set
# against the other edge's (-40 % and +68 % at 1.68), the least edge taken for the worst, and a
# factor 2 either way (-50 %, +100 %).
HAND_TOL = 0.25

LEVELS = ("hi", "lo")
FIGURES = [f"{name}_{level}" for level in LEVELS for name in (
    "vsn", "vcol", "vout", "vs", "isink", "ibuf", "vci", "gcol", "ccol", "gout", "cout",
    "cidle")]


class HandError(ValueError):
    """A hand-deck figure is missing or out of the range the formula needs."""


def _positive(fig, name):
    value = fig.get(name)
    if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
        raise HandError(f"hand deck figure {name} = {value!r}: not a positive number")
    return value


def line_capacitance(fig, level, rows):
    return (rows - 1) * _positive(fig, f"cidle_{level}") + _positive(fig, f"ccol_{level}")


def hand_edges(fig, rows, tolerance):
    """{"column": {edge: s}, "hold": {edge: s}, "terms": {...}} from the hand deck's figures.

    The edges are named by the direction the column moves between the two operating points:
    falling from the level with the higher column voltage to the other. The deck calls them
    hi and lo (SN levels); a deck whose levels came out the other way round is read the same.
    """
    if fig.get("vcol_hi", math.nan) < fig.get("vcol_lo", math.nan):
        fig = {k.replace("_hi", "_tmp").replace("_lo", "_hi").replace("_tmp", "_lo"): v
               for k, v in fig.items()}
    ln = math.log(1 / tolerance)
    c_line = {lv: line_capacitance(fig, lv, rows) for lv in LEVELS}
    tau_col = {lv: c_line[lv] / _positive(fig, f"gcol_{lv}") for lv in LEVELS}
    tau_out = {lv: _positive(fig, f"cout_{lv}") / _positive(fig, f"gout_{lv}") for lv in LEVELS}
    dv_col = fig["vcol_hi"] - fig["vcol_lo"]
    dv_out = fig["vout_hi"] - fig["vout_lo"]
    if not dv_col > 0 or not dv_out > 0:
        raise HandError(f"the column ({dv_col:+.4g} V) or the output ({dv_out:+.4g} V) does "
                        "not fall from the hi level to the lo level")
    i_sink = (_positive(fig, "isink_hi") + _positive(fig, "isink_lo")) / 2
    i_buf = (_positive(fig, "ibuf_hi") + _positive(fig, "ibuf_lo")) / 2
    slew_col = (c_line["hi"] + c_line["lo"]) / 2 * dv_col / i_sink
    slew_out = (fig["cout_hi"] + fig["cout_lo"]) / 2 * dv_out / i_buf
    column = {"falling": slew_col + tau_col["lo"] * ln, "rising": tau_col["hi"] * ln}
    hold = {"falling": slew_col + max(tau_col["lo"], tau_out["lo"]) * ln,
            "rising": max(column["rising"], slew_out + tau_out["hi"] * ln)}
    terms = {"ln": ln, "c_line_hi": c_line["hi"], "c_line_lo": c_line["lo"],
             "tau_col_hi": tau_col["hi"], "tau_col_lo": tau_col["lo"],
             "tau_out_hi": tau_out["hi"], "tau_out_lo": tau_out["lo"],
             "slew_col": slew_col, "slew_out": slew_out, "i_sink": i_sink, "i_buf": i_buf,
             "dv_col": dv_col, "dv_out": dv_out}
    return {"column": column, "hold": hold, "terms": terms}


def worst_edge(edges):
    """(name, seconds) of the greatest of {edge: seconds}; ties go to the first."""
    if not edges:
        raise HandError("no edges")
    name = None
    for edge, value in edges.items():
        if name is None or value > edges[name]:
            name = edge
    return name, edges[name]
