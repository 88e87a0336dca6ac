"""The CDS readout bench and the cds_swing row.

python3 -m benches.readout <kit> --stage schematic|extracted [--pixel PIXEL.spice]
                           [--points ci|all] [--build build]

At each point (corner and temperature) the pixel (the rendered one, or the RC-extracted one at
the extracted stage, connected by port name), the column line with the rendered bias sink, the
rendered buffer and the rendered CDS sample-and-hold run through an exposure and one row time
(benches/readout_deck.py renders templates/readout.sp.j2; timing in benches/readout.yaml; the
row's length the specification's conditions.row_time_s) at each light level of a sweep from dark to past the
chain's saturation. The figure is the largest CDS output swing, from dark, that is linear to
the specification's linearity_max_pct against the integrated photocharge Q = I x t_exposure
(benches/linearity.py: every window starts at dark); beside it the same search against the
storage node's own swing (VSN at reset minus VSN at the signal sample). A sweep whose window to
its last level is still linear has not found the linear range's end: the point can't run.
Each point is checked against the hand prediction of benches/swing_check.py (DC op points of a
deck of its own) and reads the model section and temperature from each ngspice log.

Run folders (one per ngspice run): build/<kit>/runs/cds_swing-<stage>-<corner>-<temp>-coarse
and -fine (the two passes of the sweep) and swing_op-<stage>-<corner>-<temp> (the hand check's
deck). Writes build/<kit>/results/cds_swing-<stage>.json.

Exit codes (as benches/run.py): 0 the result written and every check passed; 1 the result
written but a check disagreed (check["pass"] false, check["failed"] lists it); 2 a point could
not run (a missing tool or file, an ngspice error, a missing figure, a sweep that did not reach
saturation, an unreadable kit or model library): no result is written, and a stale one is
removed.
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from benches import decks, linearity, loaded, ngspice, pixel_roles, rows, run, swing_check
from benches import handcheck as hc
from benches.readout_deck import (DECK, SETTINGS, ReadoutError, coarse_levels,  # noqa: F401
                                  expected, fine_levels, load_settings, pixel_nets, read_levels,
                                  render_deck, timeline)
from flow import provenance, tools
from kits.load import KitError, bench_points, load_kit
from spec.table import SpecError, checked_table

ROW = "cds_swing"
UNIT = "V"
CELL_FILES = ("bias_sink.spice", "buffer.spice", "cds_sample_hold.spice")
PASSES = ("coarse", "fine")
# The linear range's end must be found to this fraction of the swing (percent): the step from
# the last linear level to the next one measured. The two passes gave 0.06 to 0.17 %
# on the 15 points.
RESOLUTION_MAX_PCT = 0.25


# --- the specification's row ------------------------------------------------------------------

def spec_row():
    """(the cds_swing row, row_time_s) from spec/table.yaml, compared with the specification."""
    try:
        block = checked_table()["column_slice"]
        return block["rows"][ROW], float(block["conditions"]["row_time_s"])
    except (KeyError, TypeError, ValueError) as err:
        raise SpecError(f"spec/table.yaml: no {ROW} row or conditions.row_time_s: {err}") \
            from err


# --- the figures of one point -------------------------------------------------------------------

def sn_curve(levels):
    """(x, y) of the SN-referred curve: x = VSN at reset - VSN at the signal sample, in the
    order of the charge, up to the first level where x stops rising (SN stopped following)."""
    xs, ys = [], []
    for lv in levels:
        x = lv["sn_rst"] - lv["sn_sig"]
        if xs and x <= xs[-1]:
            break
        xs.append(x)
        ys.append(lv["cds"])
    return xs, ys


def require_saturation(levels, limit_pct):
    """Raise ReadoutError when the window from dark to the last level (sorted by charge) is
    still linear: such a sweep has not found where the linear range ends."""
    qs, ys = [lv["q"] for lv in levels], [lv["cds"] for lv in levels]
    if not linearity.saturated(qs, ys, limit_pct):
        last = linearity.windows(qs, ys)[-1]
        raise ReadoutError(f"the sweep never left the linear range: the window from dark to "
                           f"its last level ({last.swing:.4g} V) deviates by only "
                           f"{last.linearity_pct:.3g} %; saturation was not reached")


def figures_of(levels, limit_pct):
    """The point's figures from its levels (sorted by charge): the swing against the charge
    (the row's value) and against SN; raise ReadoutError when the sweep never left the
    linear range or no window from dark is linear."""
    require_saturation(levels, limit_pct)
    qs, ys = [lv["q"] for lv in levels], [lv["cds"] for lv in levels]
    best = linearity.largest_linear(qs, ys, limit_pct)
    if best is None:
        raise ReadoutError("no window from dark is linear to "
                           f"{limit_pct:g} %: the first level's step is already too large")
    nxt = levels[best.end + 1]
    step_pct = 100.0 * (nxt["cds"] - levels[best.end]["cds"]) / best.swing
    sx, sy = sn_curve(levels)
    sn_best = linearity.largest_linear(sx, sy, limit_pct) if len(sx) >= 2 else None
    end = levels[best.end]
    return {
        "value": best.swing, "linearity_pct": best.linearity_pct,
        "end": {"level": best.end, "q_c": end["q"], "sn_sig_v": end["sn_sig"],
                "pd_v": end["pd"], "col_v": end["col"]},
        "resolution_pct": step_pct,
        "last_window_linearity_pct": linearity.windows(qs, ys)[-1].linearity_pct,
        "sn_referred": None if sn_best is None else {
            "value": sn_best.swing, "linearity_pct": sn_best.linearity_pct,
            "sn_span_v": sx[sn_best.end] - sx[0],
            "ends_at_last_point": sn_best.end == len(sx) - 1,
            "points": len(sx)},
    }


def bracket(levels, limit_pct):
    """(q_lo, q_hi) of pass 2: the largest linear coarse level and the next one."""
    qs, ys = [lv["q"] for lv in levels], [lv["cds"] for lv in levels]
    best = linearity.largest_linear(qs, ys, limit_pct)
    j = 0 if best is None else best.end
    return qs[j], qs[j + 1]


# --- running a point ----------------------------------------------------------------------------

def _prepare(folder, kit, netlists, pixel_text, cells, deck_text):
    decks.run_folder(folder, kit, netlists, pixel_text, cells)
    (folder / ngspice.DECK).write_text(deck_text)


def run_name(deck, stage, corner, temp_c, pass_name=None):
    return decks.run_name(deck, stage, corner, temp_c) + (f"-{pass_name}" if pass_name else "")


def sweep_point(job):
    """Run both passes of one point; return {"levels", "runs", "qmax"} or raise."""
    kit, settings, row_time_s, limit_pct = (job["kit"], job["settings"], job["row_time_s"],
                                            job["limit_pct"])
    steps, n_fine = settings["sweep"]["coarse_steps"], settings["sweep"]["fine_levels"]
    runs, levels = {}, []
    for pass_name in PASSES:
        if pass_name == "coarse":
            texts = coarse_levels(steps)
        else:
            q_lo, q_hi = bracket(sorted(levels, key=lambda lv: lv["q"]), limit_pct)
            texts = fine_levels(q_lo, q_hi, n_fine)
        name = run_name(ROW, job["stage"], job["corner"], job["temp_c"], pass_name)
        folder = job["kit_build"] / "runs" / name
        deck = render_deck(kit, job["stage"], job["corner"], job["temp_c"], job["pixel"],
                           settings, row_time_s, texts, pass_name)
        _prepare(folder, kit, job["netlists"], job["pixel_text"], CELL_FILES, deck)
        try:
            out = ngspice.run(folder, expected(pass_name, len(texts)), kit)
        except ngspice.MeasurementError as err:
            if pass_name == "coarse" and "probe_t" in str(err):
                raise ReadoutError(
                    f"{err} -- the probe's PD never fell to {settings['sweep']['probe_pd_v']} V "
                    "in the exposure window (a reset or sample switch that does not open at "
                    "the supply, or a pixel that holds PD?)") from err
            raise
        runs[pass_name] = {**out, "run": f"runs/{name}"}
        new = read_levels(out["figures"], len(texts))
        if pass_name == "coarse":
            require_saturation(sorted(new, key=lambda lv: lv["q"]), limit_pct)
        levels += new
    levels.sort(key=lambda lv: lv["q"])
    return {"levels": levels, "runs": runs, "qmax": runs["coarse"]["figures"]["qmax"]}


def hand_point(job):
    """Run the hand check's op-point deck of one point; return its run and its grid."""
    kit = job["kit"]
    name = run_name("swing_op", job["stage"], job["corner"], job["temp_c"])
    folder = job["kit_build"] / "runs" / name
    deck = swing_check.render_deck(kit, job["stage"], job["corner"], job["temp_c"],
                                   job["pixel"]["nodes"], job["pixel"]["sn_node"],
                                   job["pixel"]["devices"])
    _prepare(folder, kit, job["netlists"], job["pixel_text"], ("bias_sink.spice", "buffer.spice"),
             deck)
    levels = swing_check.grid(float(kit["supply_v"]))
    out = ngspice.run(folder, swing_check.expected(len(levels)), kit)
    return {**out, "run": f"runs/{name}", "levels": levels}


def _guarded(fn, job):
    try:
        return fn(job)
    except (ngspice.MeasurementError, tools.ToolError, ReadoutError,
            linearity.LinearityError) as err:
        return err


# --- checks and the result ----------------------------------------------------------------------

HAND_FIELDS = ("end_sn", "ended_by", "sn_referred", "gain", "top", "top_by", "bottom",
               "bottom_by", "sn_buffer", "sn_sink", "sn_switch", "lowest_sn_held",
               "buffer_below_reset", "node_c_top", "node_c_bottom")


def hand_checks(value, end_sn, hand_run, vrst, limit_pct):
    """The point's hand checks: the bench's figure against swing_check's predicted swing
    ("hand"), and SN at the bench's linear range's end against the predicted end
    ("hand_end"). When the op points can't give a prediction both fail, with the reason."""
    try:
        ops = swing_check.op_points(hand_run["figures"], hand_run["levels"])
        hand = swing_check.hand_swing(ops, vrst, limit_pct)
    except swing_check.HandError as err:
        swing = hc.compare(value, math.nan, swing_check.HAND_TOL)
        end = swing_check.end_check(end_sn, math.nan)
        for check in (swing, end):
            check["error"] = str(err)
        return {"hand": swing, "hand_end": end}
    swing = hc.compare(value, hand["swing"], swing_check.HAND_TOL)
    swing.update({k: hand[k] for k in HAND_FIELDS})
    end = swing_check.end_check(end_sn, hand["end_sn"])
    end["ended_by"] = hand["ended_by"]
    return {"hand": swing, "hand_end": end}


def resolution_check(step_pct):
    return {"value": step_pct, "reference": 0.0, "diff": step_pct,
            "tolerance": RESOLUTION_MAX_PCT, "pass": bool(0 <= step_pct <= RESOLUTION_MAX_PCT)}


DECK_PREFIX = {"coarse": "", "fine": "fine_", "hand": "hand_"}


def model_checks(name, run_out, corner, temp_c, sections):
    pre = DECK_PREFIX[name]
    return {f"{pre}section": loaded.section_check(corner, run_out["figures"], sections),
            f"{pre}temperature": loaded.temperature_check(temp_c, run_out["temps_c"])}


def point_result(kit, corner, temp_c, sweep, hand_run, sections, limit_pct):
    figs = figures_of(sweep["levels"], limit_pct)
    check = {**hand_checks(figs["value"], figs["end"]["sn_sig_v"], hand_run,
                           float(kit["bench"]["vrst_v"]), limit_pct),
             "resolution": resolution_check(figs["resolution_pct"])}
    runs = {**sweep["runs"], "hand": hand_run}
    for name in ("coarse", "fine", "hand"):
        check.update(model_checks(name, runs[name], corner, temp_c, sections))
    check["pass"] = all(c["pass"] for c in check.values())
    levels = sweep["levels"]
    return {
        "corner": corner, "temp_c": temp_c, "value": figs["value"],
        "linearity_pct": figs["linearity_pct"], "run": sweep["runs"]["coarse"]["run"],
        "runs": {name: runs[name]["run"] for name in ("coarse", "fine", "hand")},
        "loaded": {f"{DECK}_{name}" if name != "hand" else swing_check.DECK:
                   loaded.loaded(check[f"{DECK_PREFIX[name]}section"],
                                 check[f"{DECK_PREFIX[name]}temperature"])
                   for name in ("coarse", "fine", "hand")},
        "sn_referred": figs["sn_referred"],
        "sweep": {"levels": len(levels), "probe_charge_c": sweep["qmax"],
                  "top_pd_v": levels[-1]["pd"], "end": figs["end"],
                  "resolution_pct": figs["resolution_pct"],
                  "last_window_linearity_pct": figs["last_window_linearity_pct"],
                  "dark_cds_v": levels[0]["cds"]},
        "curve": {"q_c": [lv["q"] for lv in levels], "cds_v": [lv["cds"] for lv in levels],
                  "dsn_v": [lv["sn_rst"] - lv["sn_sig"] for lv in levels]},
        "check": check,
    }


def worst_point(points):
    """The point of least swing (the row's worst: cds_swing is a 'min' row); the first of
    equals."""
    if not points:
        raise ValueError("no points")
    worst = points[0]
    for p in points[1:]:
        if p["value"] < worst["value"]:
            worst = p
    return worst


METHOD = ("transient of pixel, column sink, buffer and CDS sample-and-hold over one row time "
          "per light level, in two passes (coarse from dark to past saturation, then fine "
          "around the linear range's end); largest swing from dark linear to the limit against "
          "the photocharge, windows starting at dark (benches/linearity.py); SN-referred figure "
          "beside it; hand prediction of the swing and of SN at the range's end from DC op "
          "points of a deck of its own (benches/swing_check.py); model section and temperature "
          "read from each ngspice log")


def summary(points, spec):
    checks = [p["check"]["hand"] for p in points]
    failed = rows.failed_lines(points)
    worst = worst_point(points)
    return {"method": METHOD, "main": "hand", "tolerance": swing_check.HAND_TOL,
            "worst_rel_diff": hc.worst_rel_diff(checks),
            "min": spec["min"], "linearity_max_pct": spec["linearity_max_pct"],
            "worst": {"corner": worst["corner"], "temp_c": worst["temp_c"],
                      "value": worst["value"]},
            "pass": all(p["check"]["pass"] for p in points) and not failed, "failed": failed}


def show(result):
    """One line per point: the value, the hand figure, the SN-referred figure, what ngspice
    loaded; then the worst point against the specification's limit."""
    for p in result["points"]:
        hand = p["check"]["hand"]
        sn = p["sn_referred"]
        parts = [f"bench {p['value']:.4f} V (linearity {p['linearity_pct']:.3f} %, end at SN "
                 f"{p['sweep']['end']['sn_sig_v']:.3f} V)",
                 f"hand {rows._num(hand['reference'], '.4f')} V "
                 f"({rows._num(100 * hand['rel_diff'], '+.2f')} %; from SN "
                 f"{rows._num(hand.get('top'), '.3f')} V to "
                 f"{rows._num(hand.get('end_sn'), '.3f')} V, ended by "
                 f"{hand.get('ended_by', '?')}; bench's end "
                 f"{rows._num(p['check']['hand_end']['diff'], '+.3f')} V from it)",
                 "SN-referred " + (f"{sn['value']:.4f} V" if sn else "none")
                 + f" (hand {rows._num(hand.get('sn_referred'), '.4f')} V)",
                 f"{p['sweep']['levels']} levels, end step "
                 f"{p['sweep']['resolution_pct']:.3f} %",
                 "loaded " + ", ".join(f"{deck} {v['section']} {v['temp_c']:g} C"
                                       for deck, v in p["loaded"].items())]
        failed = [k for k, v in p["check"].items() if k != "pass" and not v["pass"]]
        parts.append("pass" if p["check"]["pass"] else "FAIL: " + ", ".join(failed))
        print(f"{result['row']} {result['stage']} {p['corner']} {p['temp_c']} C: "
              + " | ".join(parts))
    w = result["check"]["worst"]
    limit = result["check"]["min"]
    print(f"{result['row']} {result['stage']}: worst {w['value']:.4f} V at {w['corner']} "
          f"{w['temp_c']} C; specification min {limit:g} V: "
          f"{'met' if w['value'] >= limit else 'NOT MET'} at the {len(result['points'])} "
          f"points run")


def prepare_pixel(kit, stage, kit_build, pixel):
    netlists = kit_build / "netlists"
    run.render_cells(kit, netlists)
    if pixel is None:
        pixel = netlists / "pixel.spice" if stage == "schematic" \
            else kit_build / "signoff" / "pixel-rc.spice"
    text = decks.check_pixel(pixel, (netlists / "pixel.spice").read_text())
    info = {"nodes": decks.connect_by_name(decks.subckt_ports(text), pixel_nets()),
            "sn_node": pixel_roles.sn_node(text, kit),
            "devices": pixel_roles.devices(text, kit)}
    return netlists, text, info


def run_readout(kit_name, stage, build, pixel=None, points="ci"):
    """Simulate, check and write the result; return the exit code (run.EXIT_*)."""
    kit = load_kit(kit_name)
    kit_build = Path(build) / kit_name
    path = kit_build / "results" / f"{ROW}-{stage}.json"
    path.unlink(missing_ok=True)
    stamp = provenance.stamp(kit)
    sections = loaded.section_values(kit)
    spec, row_time_s = spec_row()
    limit_pct = float(spec["linearity_max_pct"])
    settings = load_settings()
    timeline(settings, row_time_s)            # a bad timing stops here, before any run
    tools.need("ngspice")
    if stage not in decks.STAGES:
        raise ReadoutError(f"unknown stage {stage}")
    netlists, pixel_text, info = prepare_pixel(kit, stage, kit_build, pixel)
    jobs = [{"kit": kit, "stage": stage, "corner": c["corner"], "temp_c": c["temp_c"],
             "kit_build": kit_build, "netlists": netlists, "pixel_text": pixel_text,
             "pixel": info, "settings": settings, "row_time_s": row_time_s,
             "limit_pct": limit_pct} for c in bench_points(kit, points)]
    with ThreadPoolExecutor(max_workers=tools.workers()) as pool:
        sweeps = [pool.submit(_guarded, sweep_point, j) for j in jobs]
        hands = [pool.submit(_guarded, hand_point, j) for j in jobs]
        outcomes = [(j, s.result(), h.result()) for j, s, h in zip(jobs, sweeps, hands)]
    failed = [f"{j['corner']} {j['temp_c']:g} C: {out}" for j, s, h in outcomes
              for out in (s, h) if isinstance(out, Exception)]
    if failed:
        print(f"{ROW} {stage}: COULD NOT RUN: " + "; ".join(failed), file=sys.stderr)
        return run.EXIT_CANT_RUN
    try:
        result_points = [point_result(kit, j["corner"], j["temp_c"], s, h, sections, limit_pct)
                         for j, s, h in outcomes]
    except (ReadoutError, linearity.LinearityError) as err:
        print(f"{ROW} {stage}: COULD NOT RUN: {err}", file=sys.stderr)
        return run.EXIT_CANT_RUN
    result = {"kit": kit["kit"], "row": ROW, "stage": stage, "unit": UNIT, **stamp,
              "points": result_points, "check": summary(result_points, spec)}
    show(result)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(run.finite_or_null(result), indent=1, allow_nan=False) + "\n")
    print(f"wrote {path}")
    if not result["check"]["pass"]:
        for line in result["check"]["failed"]:
            print(f"{ROW} {stage}: CHECK FAILED: {line}", file=sys.stderr)
        return run.EXIT_DISAGREED
    return run.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m benches.readout",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("--stage", required=True, choices=decks.STAGES)
    ap.add_argument("--pixel", type=Path, help="netlist holding .subckt pixel (e.g. RC extracted)")
    ap.add_argument("--points", choices=("ci", "all"), default="ci")
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    return run.could_not_run(
        "readout bench",
        lambda: run_readout(args.kit, args.stage, args.build, args.pixel, args.points),
        (KitError, decks.DeckError, tools.ToolError, loaded.LibraryError, ReadoutError,
         provenance.VersionError, SpecError, jinja2.TemplateError))


if __name__ == "__main__":
    sys.exit(main())
