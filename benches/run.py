"""Run the benches over the kit's CI corners and write the results.

python3 -m benches.run <kit> --stage schematic|extracted [--pixel PIXEL.spice] [--build build]

Renders the cells into build/<kit>/netlists, writes one run folder per deck
(build/<kit>/runs/<bench>-<stage>-<corner>-<temp>/: deck.sp, .spiceinit, netlists, ngspice.log),
runs them with flow.tools.workers() workers, checks each point and writes
build/<kit>/results/<row>-<stage>.json. A failed run or check writes no result (a stale one is
removed) and the exit code is 1.
"""
import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from benches import decks, ngspice, rows
from cells.render import render_cell
from flow import provenance, tools
from kits.load import CELLS, KitError, load_kit

CELL_FILES = ("bias_sink.spice", "buffer.spice")


def render_cells(kit, netlists):
    """Render the cells into build/<kit>/netlists, writing only files whose text changed (so
    make sees no newer netlist when nothing changed)."""
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        path = netlists / f"{cell}.spice"
        text = render_cell(kit, cell)
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)


def prepare(folder, kit, bench, stage, corner, temp_c, netlists, pixel_text, sn_node):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "pixel.spice").write_text(pixel_text)
    for name in CELL_FILES:
        shutil.copyfile(netlists / name, folder / name)
    (folder / ".spiceinit").write_text(decks.spiceinit(kit))
    (folder / ngspice.DECK).write_text(decks.render_deck(kit, bench, stage, corner, temp_c,
                                                        sn_node))


def _run_one(job):
    try:
        return ngspice.run(job["folder"], job["names"])
    except (ngspice.MeasurementError, tools.ToolError) as err:
        return err


def simulate(kit, stage, kit_build, pixel=None, corners=None, benches=decks.BENCHES):
    """Run every (bench, corner); return [(job, figures or exception)]."""
    netlists = kit_build / "netlists"
    render_cells(kit, netlists)
    if pixel is None:
        pixel = netlists / "pixel.spice" if stage == "schematic" \
            else kit_build / "signoff" / "pixel-rc.spice"
    pixel_text = decks.check_pixel(pixel, (netlists / "pixel.spice").read_text())
    sn_node = decks.pixel_sn_node(pixel_text)
    if stage == "schematic" and sn_node is None:
        raise decks.DeckError(f"{pixel}: the schematic pixel names no storage node 'sn'")
    jobs = []
    for bench in benches:
        for c in corners or kit["ci_corners"]:
            name = decks.run_name(bench, stage, c["corner"], c["temp_c"])
            folder = kit_build / "runs" / name
            prepare(folder, kit, bench, stage, c["corner"], c["temp_c"], netlists, pixel_text,
                    sn_node)
            jobs.append({"bench": bench, "corner": c["corner"], "temp_c": c["temp_c"],
                         "folder": folder, "run": f"runs/{name}",
                         "names": decks.expected(bench, stage, sn_node)})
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


def build_row(kit, stage, row, outcomes, ref):
    """The result dict of one row; raise on a failed run or check.

    ref: {(corner, temp_c): schematic value} at the extracted stage, else empty.
    """
    mine = [(job, out) for job, out in outcomes if job["bench"] == row]
    failed = [f"{job['run']}: {out}" for job, out in mine if isinstance(out, Exception)]
    if failed:
        raise rows.CheckFailed("; ".join(failed))
    points = []
    for job, figures in mine:
        key = (job["corner"], job["temp_c"])
        if stage == "extracted" and key not in ref:
            raise rows.CheckFailed(f"{row}: schematic result has no point at {key}")
        points.append({"corner": job["corner"], "temp_c": job["temp_c"],
                       "value": figures[rows.VALUE[row]], "run": job["run"],
                       "check": rows.point_check(row, stage, figures, kit, ref.get(key))})
    return {"kit": kit["kit"], "row": row, "stage": stage, "unit": rows.UNITS[row],
            "command": provenance.command(), "commit": provenance.commit(),
            "points": points, "check": rows.summary(row, stage, points)}


def show(result):
    main = result["check"]["main"]
    for p in result["points"]:
        c = p["check"][main]
        failed = [k for k, v in p["check"].items() if k != "pass" and not v["pass"]]
        verdict = "pass" if p["check"]["pass"] else "FAIL: " + ", ".join(failed)
        print(f"{result['row']} {result['stage']} {p['corner']} {p['temp_c']} C: "
              f"{p['value']:.6g} {result['unit']} ({main} {c['reference']:.6g}, "
              f"diff {100 * c['rel_diff']:+.3f} %, {verdict})")


def run_benches(kit_name, stage, build, pixel=None, corners=None, benches=decks.BENCHES):
    """Simulate, check and write results; return the number of rows that failed."""
    kit = load_kit(kit_name)
    kit_build = Path(build) / kit_name
    for row in benches:
        (kit_build / "results" / f"{row}-{stage}.json").unlink(missing_ok=True)
    # The extracted stage is judged against the schematic results: read them before simulating.
    refs = {row: schematic_values(kit_build, kit_name, row) if stage == "extracted" else {}
            for row in benches}
    outcomes = simulate(kit, stage, kit_build, pixel, corners, benches)
    failures = 0
    for row in benches:
        path = kit_build / "results" / f"{row}-{stage}.json"
        try:
            result = build_row(kit, stage, row, outcomes, refs[row])
        except rows.CheckFailed as err:
            print(f"{row} {stage}: FAILED: {err}", file=sys.stderr)
            failures += 1
            continue
        show(result)
        if not result["check"]["pass"]:
            print(f"{row} {stage}: FAILED: a check disagreed (see above)", file=sys.stderr)
            failures += 1
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        print(f"wrote {path}")
    return failures


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m benches.run", description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("--stage", required=True, choices=decks.STAGES)
    ap.add_argument("--pixel", type=Path, help="netlist holding .subckt pixel (e.g. RC extracted)")
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    try:
        failures = run_benches(args.kit, args.stage, args.build, args.pixel)
    except (KitError, decks.DeckError, tools.ToolError, rows.CheckFailed,
            jinja2.TemplateError) as err:
        print(f"bench error: {err}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
