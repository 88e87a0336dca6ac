"""Run the benches over the kit's CI corners and write the results.

python3 -m benches.run <kit> --stage schematic|extracted [--pixel PIXEL.spice] [--build build]
                       [--points ci|all]

Renders the cells into build/<kit>/netlists, writes one run folder per deck and corner
(build/<kit>/runs/<deck>-<stage>-<corner>-<temp>/: deck.sp, .spiceinit, netlists, ngspice.log;
a deck that two rows name, the independent deck, runs once and serves both), runs them at the
point set asked (kits.load bench_points: "ci" the kit's CI corners, the default; "all" every
corner at every temperature) with flow.tools.workers() workers, checks each point and writes build/<kit>/results/<row>-<stage>.json.

Exit codes: 0 every result written and every check passed; 1 every result written but a check
disagreed (the result records it: check["pass"] false, check["failed"] lists it); 2 a run could
not run (a missing tool or file, an ngspice error, a missing figure, an unreadable kit or model
library): no result is written for that row, and a stale one is removed.
"""
import argparse
import json
import math
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from benches import decks, loaded, ngspice, rows
from cells.render import render_cell
from flow import provenance, tools
from kits.load import CELLS, POINT_SETS, KitError, bench_points, load_kit

CELL_FILES = ("bias_sink.spice", "buffer.spice")
EXIT_PASS, EXIT_DISAGREED, EXIT_CANT_RUN = 0, 1, 2


def render_cells(kit, netlists):
    """Render the cells into build/<kit>/netlists, writing only files whose text changed (so
    make sees no newer netlist when nothing changed)."""
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        path = netlists / f"{cell}.spice"
        text = render_cell(kit, cell)
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)


def prepare(folder, kit, deck, stage, corner, temp_c, netlists, pixel_text, pixel_info):
    # The independent deck writes its chain itself: it reads no rendered cell, and the pixel
    # netlist only at the extracted stage.
    own = deck == "independent_gain"
    decks.run_folder(folder, kit, netlists,
                     pixel_text if not own or stage == "extracted" else None,
                     () if own else CELL_FILES)
    (folder / ngspice.DECK).write_text(decks.render_deck(kit, deck, stage, corner, temp_c,
                                                        pixel_info))


def _run_one(job):
    try:
        return ngspice.run(job["folder"], job["names"], job["kit"])
    except (ngspice.MeasurementError, tools.ToolError) as err:
        return err


def deck_rows(benches):
    """{deck: (rows it serves)}, decks in the order the rows name them: a deck that two rows
    name is one entry, so that it runs once per corner (two runs would share a run folder)."""
    out = {}
    for row in benches:
        for deck in decks.DECKS[row]:
            out.setdefault(deck, []).append(row)
    return {deck: tuple(served) for deck, served in out.items()}


def simulate(kit, stage, kit_build, pixel=None, corners=None, benches=decks.BENCHES):
    """Run every deck the rows name once at every corner; return [(job, run or exception)],
    job["rows"] the rows that the run serves."""
    netlists = kit_build / "netlists"
    render_cells(kit, netlists)
    if pixel is None:
        pixel = netlists / "pixel.spice" if stage == "schematic" \
            else kit_build / "signoff" / "pixel-rc.spice"
    pixel_text = decks.check_pixel(pixel, (netlists / "pixel.spice").read_text())
    info = decks.pixel_info(pixel_text, kit)
    if stage == "schematic" and info["sn_node"] is None:
        raise decks.DeckError(f"{pixel}: the schematic pixel names no storage node 'sn'")
    jobs = []
    for deck, served in deck_rows(benches).items():
        for c in corners or kit["ci_corners"]:
            name = decks.run_name(deck, stage, c["corner"], c["temp_c"])
            folder = kit_build / "runs" / name
            prepare(folder, kit, deck, stage, c["corner"], c["temp_c"], netlists,
                    pixel_text, info)
            jobs.append({"rows": served, "deck": deck, "corner": c["corner"], "kit": kit,
                         "temp_c": c["temp_c"], "folder": folder, "run": f"runs/{name}",
                         "names": decks.expected(deck, info["sn_node"])})
    with ThreadPoolExecutor(max_workers=tools.workers()) as pool:
        return list(zip(jobs, pool.map(_run_one, jobs)))


def schematic_values(kit_build, kit_name, row):
    """{(corner, temp_c): value} from the schematic result, for the extracted stage."""
    path = kit_build / "results" / f"{row}-schematic.json"
    if not path.is_file():
        raise rows.CheckFailed(f"{path} missing: run --stage schematic first")
    try:
        data = json.loads(path.read_text())
        if (data["kit"], data["row"], data["stage"]) != (kit_name, row, "schematic"):
            raise rows.CheckFailed(f"{path} is not the {kit_name} {row} schematic result")
        values = {(p["corner"], p["temp_c"]): float(p["value"]) for p in data["points"]}
    except (ValueError, KeyError, TypeError) as err:
        raise rows.CheckFailed(f"{path} unreadable: {err!r}") from err
    if not values:
        raise rows.CheckFailed(f"{path} holds no points")
    return values


def build_row(kit, stage, row, outcomes, ref, sections, stamp):
    """The result dict of one row; raise CheckFailed when a run could not run.

    ref: {(corner, temp_c): schematic value} at the extracted stage, else empty.
    A check that disagrees is recorded in the result, not raised.
    """
    mine = [(job, out) for job, out in outcomes if row in job["rows"]]
    failed = [f"{job['run']}: {out}" for job, out in mine if isinstance(out, Exception)]
    if failed:
        raise rows.CheckFailed("; ".join(failed))
    by_corner = {}
    for job, out in mine:
        point_runs = by_corner.setdefault((job["corner"], job["temp_c"]), {})
        if job["deck"] in point_runs:
            raise rows.CheckFailed(f"{row} {job['corner']} {job['temp_c']:g} C: deck "
                                   f"{job['deck']} ran twice")
        point_runs[job["deck"]] = (job, out)
    points = []
    for (corner, temp_c), decks_run in by_corner.items():
        if set(decks_run) != set(decks.DECKS[row]):
            raise rows.CheckFailed(f"{row} {corner} {temp_c:g} C: decks run "
                                   f"{sorted(decks_run)}, expected {list(decks.DECKS[row])}")
        if stage == "extracted" and (corner, temp_c) not in ref:
            raise rows.CheckFailed(f"{row}: schematic result has no point at {corner} {temp_c}")
        runs = {deck: out for deck, (job, out) in decks_run.items()}
        check = rows.point_check(row, stage, runs, kit, corner, temp_c, sections,
                                 ref.get((corner, temp_c)))
        point = {"corner": corner, "temp_c": temp_c, "value": runs[row]["figures"][rows.VALUE[row]],
                 "run": decks_run[row][0]["run"], "loaded": rows.point_loaded(runs, check)}
        value_name = rows.VALUE[row]
        point["independent"] = {value_name: runs[rows.INDEPENDENT]["figures"][value_name],
                                "run": decks_run[rows.INDEPENDENT][0]["run"]}
        point["check"] = check
        points.append(point)
    return {"kit": kit["kit"], "row": row, "stage": stage, "unit": rows.UNITS[row], **stamp,
            "points": points, "check": rows.summary(row, stage, points)}


COMPARISONS = ("hand", "independent", "supply", "schematic")


def finite_or_null(obj):
    """The result with every NaN or infinity (a check that could not compute its reference)
    written as null: JSON has no NaN, and the verdict reads null as 'not computed'."""
    if isinstance(obj, float) and not math.isfinite(obj):
        return None
    if isinstance(obj, dict):
        return {k: finite_or_null(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [finite_or_null(v) for v in obj]
    return obj


def show(result):
    """One line per point: the value, each figure it is compared with, what ngspice loaded."""
    for p in result["points"]:
        parts = [f"bench {p['value']:.6g} {result['unit']}"]
        for name in COMPARISONS:
            if name in p["check"]:
                c = p["check"][name]
                parts.append(f"{name} {c['reference']:.6g} ({100 * c['rel_diff']:+.3f} %)")
        parts.append("loaded " + ", ".join(f"{deck} {v['section']} {v['temp_c']:g} C"
                                           for deck, v in p["loaded"].items()))
        failed = [k for k, v in p["check"].items() if k != "pass" and not v["pass"]]
        parts.append("pass" if p["check"]["pass"] else "FAIL: " + ", ".join(failed))
        print(f"{result['row']} {result['stage']} {p['corner']} {p['temp_c']} C: "
              + " | ".join(parts))


def run_benches(kit_name, stage, build, pixel=None, corners=None, benches=decks.BENCHES):
    """Simulate, check and write results; return the exit code (EXIT_*).

    Errors that stop every row (kit, version, model library, pixel netlist, deck) are raised.
    """
    kit = load_kit(kit_name)
    kit_build = Path(build) / kit_name
    for row in benches:
        (kit_build / "results" / f"{row}-{stage}.json").unlink(missing_ok=True)
    stamp = provenance.stamp(kit)
    sections = loaded.section_values(kit)
    tools.need("ngspice")
    # The extracted stage is judged against the schematic results: read them before simulating.
    refs = {row: schematic_values(kit_build, kit_name, row) if stage == "extracted" else {}
            for row in benches}
    outcomes = simulate(kit, stage, kit_build, pixel, corners, benches)
    code = EXIT_PASS
    for row in benches:
        path = kit_build / "results" / f"{row}-{stage}.json"
        try:
            result = build_row(kit, stage, row, outcomes, refs[row], sections, stamp)
        except rows.CheckFailed as err:
            print(f"{row} {stage}: COULD NOT RUN: {err}", file=sys.stderr)
            code = EXIT_CANT_RUN
            continue
        show(result)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(finite_or_null(result), indent=1, allow_nan=False) + "\n")
        print(f"wrote {path}")
        if not result["check"]["pass"]:
            for line in result["check"]["failed"]:
                print(f"{row} {stage}: CHECK FAILED: {line}", file=sys.stderr)
            code = max(code, EXIT_DISAGREED)
    return code


def could_not_run(label, call, known):
    """call()'s exit code. Any exception is a run that could not run (EXIT_CANT_RUN), never a
    disagreement (exit 1): one of the `known` types is printed as its message, any other (a
    crash) with its traceback."""
    try:
        return call()
    except known as err:
        print(f"{label} error (could not run): {err}", file=sys.stderr)
    except Exception:
        traceback.print_exc()
        print(f"{label} error (could not run): crashed", file=sys.stderr)
    return EXIT_CANT_RUN


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m benches.run", description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("--stage", required=True, choices=decks.STAGES)
    ap.add_argument("--pixel", type=Path, help="netlist holding .subckt pixel (e.g. RC extracted)")
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--points", choices=POINT_SETS, default="ci",
                    help="the point set: ci (the kit's CI corners) or all (every corner at every "
                         "temperature)")
    args = ap.parse_args(argv)

    def call():
        corners = bench_points(load_kit(args.kit), args.points)
        return run_benches(args.kit, args.stage, args.build, args.pixel, corners)
    return could_not_run("bench", call, (KitError, decks.DeckError, tools.ToolError,
                                         rows.CheckFailed, loaded.LibraryError,
                                         provenance.VersionError, jinja2.TemplateError))


if __name__ == "__main__":
    sys.exit(main())
