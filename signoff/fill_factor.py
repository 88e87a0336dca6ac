"""Fill factor (a stretch row): photodiode area over pixel area, in %.

    python3 -m signoff.fill_factor <kit> <cell> --layout build/<kit>/layout --rc build/<kit>/signoff/<cell>-rc.spice --build build

The figure is taken from what extraction and the GDS see: the photodiode's area on the RC-extracted
netlist (units already fixed there) over the area of the top cell's bounding box in the GDS. The
layout generator's own figure (<cell>-layout.json) must agree within 0.5 %; a disagreement, or any
missing input, fails (exit 1). Writes <build>/<kit>/results/fill_factor-extracted.json.
"""
import argparse
import json
import sys
from pathlib import Path

from flow import provenance
from kits.load import KitError, load_kit
from signoff.shield import ShieldError, read_top
from signoff.spice_read import SignoffError, read_subckts

AGREE = 0.005          # generator vs extraction + GDS, relative


def photodiode_area_um2(rc_netlist, cell, model):
    """Sum of area= over the photodiode devices of the cell on the extracted netlist."""
    body = read_subckts(rc_netlist).get(cell)
    if body is None:
        raise SignoffError(f"{rc_netlist}: no .subckt {cell}")
    areas = []
    for number, line in body["body"]:
        words = line.split()
        if model in words:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            if "area" not in params:
                raise SignoffError(f"{rc_netlist}:{number}: photodiode without area")
            areas.append(float(params["area"]))
    if not areas:
        raise SignoffError(f"{rc_netlist}: no {model} in {cell}")
    return sum(areas)


def cell_area_um2(gds, cell):
    """Area of the cell's bounding box in the GDS, um^2."""
    try:
        _, top = read_top(gds, cell)
    except ShieldError as err:
        raise SignoffError(str(err)) from err
    box = top.dbbox()
    if box.empty() or box.area() <= 0:
        raise SignoffError(f"{gds}: cell {cell} is empty")
    return box.area()


def measure(kit_name, cell, layout_dir, rc_netlist):
    kit = load_kit(kit_name)
    pd = photodiode_area_um2(rc_netlist, cell, kit["devices"]["photodiode"])
    area = cell_area_um2(Path(layout_dir) / f"{cell}.gds", cell)
    fill_pct = 100.0 * pd / area
    gen_path = Path(layout_dir) / f"{cell}-layout.json"
    if not gen_path.is_file():
        raise SignoffError(f"missing {gen_path}")
    generator = json.loads(gen_path.read_text()).get("fill_factor")
    if not isinstance(generator, (int, float)):
        raise SignoffError(f"{gen_path}: no fill_factor")
    gen_pct = 100.0 * generator
    agree = abs(gen_pct - fill_pct) <= AGREE * fill_pct
    return fill_pct, {"photodiode_area_um2": pd, "cell_area_um2": round(area, 4),
                      "generator_fill_pct": round(gen_pct, 4), "tolerance": AGREE, "pass": agree}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m signoff.fill_factor")
    ap.add_argument("kit")
    ap.add_argument("cell")
    ap.add_argument("--layout", required=True)
    ap.add_argument("--rc", required=True, help="RC-extracted netlist of the cell")
    ap.add_argument("--build", default="build")
    args = ap.parse_args(argv)
    try:
        fill_pct, check = measure(args.kit, args.cell, args.layout, args.rc)
    except (KitError, SignoffError, OSError, ValueError) as err:
        print(f"fill factor: could not measure: {err}", file=sys.stderr)
        return 1
    if not check["pass"]:
        print(f"fill factor: extraction and GDS give {fill_pct:.3f} %, the generator "
              f"{check['generator_fill_pct']:.3f} %: they disagree", file=sys.stderr)
        return 1
    result = {"kit": args.kit, "row": "fill_factor", "stage": "extracted", "unit": "%",
              "command": provenance.command(), "commit": provenance.commit(),
              # A layout figure has no device corner: one point, named 'layout', at 27 C.
              "points": [{"corner": "layout", "temp_c": 27, "value": round(fill_pct, 4),
                          "run": f"{args.kit}/layout/{args.cell}.gds"}],
              "check": check}
    out = Path(args.build) / args.kit / "results" / "fill_factor-extracted.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{args.kit} {args.cell}: fill factor {fill_pct:.2f} % "
          f"({check['photodiode_area_um2']:g} / {check['cell_area_um2']:g} um^2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
