"""Fill factor (a stretch row): the photodiode's area open to light over the pixel area, in %.

    python3 -m signoff.fill_factor <kit> <cell> --layout build/<kit>/layout --rc build/<kit>/signoff/<cell>-rc.spice --build build

Two figures, from what extraction and the GDS see:
- drawn: the photodiode's area on the RC-extracted netlist (units already fixed there) over the
  area of the top cell's bounding box in the GDS. The netlist writes the diode in the kit file's
  own form (spice.diode): its area= (sky130A, um^2 under the kit's scale 1u), or its w= and l=
  (ihp-sg13g2, `w={w}u`: metres, read back to um), their product;
- open (the row's value): the same less the part of the photodiode under an opaque layer (li or
  metal on sky130A, metal on ihp-sg13g2), traced in the GDS by the light-shield check's
  photodiode term (signoff/shield.py, with the kit's table in signoff/gds_layers.py).
Cross-checks, like with like, each within 0.5 %: the generator's own figure (<cell>-layout.json,
from the photodiode's drawn area) against the drawn fill factor, and the photodiode's area traced
in the GDS against the extracted one. A disagreement, or any missing input, fails (exit 1).
Writes <build>/<kit>/results/fill_factor-extracted.json.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from flow import provenance
from kits.load import KitError, load_kit
from signoff.rc_extract import RCError, spice_number
from signoff.shield import ShieldError, photodiode_figures
from signoff.spice_read import SignoffError, read_subckts

AGREE = 0.005          # relative, for both cross-checks
FORM_PARAM = re.compile(r"^(\w+)=\{(\w+)\}(\S*)$")      # area={area}, w={w}u
UNIT = {"": 1.0, "u": 1e-6}


def diode_form(form):
    """How the kit file's spice.diode form writes the diode's size: ({field: (parameter,
    factor)}, 'area' or 'w*l'), where a written value divided by factor is in um (area um^2)."""
    fields = {}
    for word in str(form).split():
        found = FORM_PARAM.match(word)
        if found:
            if found.group(3).lower() not in UNIT:
                raise SignoffError(f"kit file's spice.diode {form!r}: unit {found.group(3)!r} "
                                   f"of {found.group(2)} not read here")
            fields[found.group(2)] = (found.group(1).lower(), UNIT[found.group(3).lower()])
    if "area" in fields:
        return fields, "area"
    if "w" in fields and "l" in fields:
        return fields, "w*l"
    raise SignoffError(f"kit file's spice.diode {form!r} gives neither area= nor w= and l=")


def photodiode_area_um2(rc_netlist, cell, model, form):
    """Sum of the photodiode devices' areas (um^2) of the cell on the extracted netlist, each
    read as the kit file's spice.diode form writes it (area=, or w= times l=)."""
    fields, how = diode_form(form)
    body = read_subckts(rc_netlist).get(cell)
    if body is None:
        raise SignoffError(f"{rc_netlist}: no .subckt {cell}")
    areas = []
    for number, line in body["body"]:
        words = line.split()
        if model not in words:
            continue
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        values = {}
        for field in ("area",) if how == "area" else ("w", "l"):
            name, factor = fields[field]
            if name not in params:
                raise SignoffError(f"{rc_netlist}:{number}: photodiode without {name}= "
                                   f"(the kit writes its {how} so)")
            try:
                # a form without a unit writes the bare figure (sky130A: um^2 under scale 1u)
                values[field] = (float(params[name]) if factor == 1.0
                                 else spice_number(params[name]) / factor)
            except (RCError, ValueError) as err:
                raise SignoffError(f"{rc_netlist}:{number}: {name}={params[name]} is not a "
                                   f"number: {err}") from err
        areas.append(values["area"] if how == "area" else values["w"] * values["l"])
    if not areas:
        raise SignoffError(f"{rc_netlist}: no {model} in {cell}")
    return sum(areas)


def gds_figures(kit_name, gds, cell):
    """(photodiode term of the shield check, cell bounding-box area in um^2) from the GDS."""
    try:
        term, box = photodiode_figures(kit_name, cell, gds)
    except ShieldError as err:
        raise SignoffError(str(err)) from err
    area = (box[2] - box[0]) * (box[3] - box[1])
    if area <= 0:
        raise SignoffError(f"{gds}: cell {cell} is empty")
    return term, area


def agree(a, b):
    return abs(a - b) <= AGREE * abs(b)


def measure(kit_name, cell, layout_dir, rc_netlist):
    """(open fill factor in %, check dict with both figures and both cross-checks)."""
    kit = load_kit(kit_name)
    pd = photodiode_area_um2(rc_netlist, cell, kit["devices"]["photodiode"], kit["spice"]["diode"])
    term, area = gds_figures(kit_name, Path(layout_dir) / f"{cell}.gds", cell)
    drawn_pct = 100.0 * pd / area
    open_um2 = pd - term["covered_um2"]
    open_pct = 100.0 * open_um2 / area
    gen_path = Path(layout_dir) / f"{cell}-layout.json"
    if not gen_path.is_file():
        raise SignoffError(f"missing {gen_path}")
    generator = json.loads(gen_path.read_text()).get("fill_factor")
    if isinstance(generator, bool) or not isinstance(generator, (int, float)):
        raise SignoffError(f"{gen_path}: no fill_factor")
    gen_pct = 100.0 * generator
    gen_agrees, gds_agrees = agree(gen_pct, drawn_pct), agree(term["area_um2"], pd)
    return open_pct, {
        "photodiode_area_um2": pd, "photodiode_area_gds_um2": term["area_um2"],
        "covered_um2": term["covered_um2"], "open_area_um2": round(open_um2, 6),
        "cell_area_um2": round(area, 4), "drawn_fill_pct": round(drawn_pct, 4),
        "open_fill_pct": round(open_pct, 4), "generator_drawn_fill_pct": round(gen_pct, 4),
        "generator_agrees": gen_agrees, "gds_area_agrees": gds_agrees, "tolerance": AGREE,
        "pass": gen_agrees and gds_agrees}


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
        stamp = provenance.stamp(load_kit(args.kit))
    except (KitError, SignoffError, provenance.VersionError, OSError, ValueError) as err:
        print(f"fill factor: could not measure: {err}", file=sys.stderr)
        return 1
    if not check["generator_agrees"]:
        print(f"fill factor: extraction and GDS give a drawn fill factor of "
              f"{check['drawn_fill_pct']:.3f} %, the generator "
              f"{check['generator_drawn_fill_pct']:.3f} %: they disagree", file=sys.stderr)
    if not check["gds_area_agrees"]:
        print(f"fill factor: the photodiode is {check['photodiode_area_um2']:g} um^2 on the "
              f"extracted netlist, {check['photodiode_area_gds_um2']:g} um^2 in the GDS: "
              "they disagree", file=sys.stderr)
    if not check["pass"]:
        return 1
    result = {"kit": args.kit, "row": "fill_factor", "stage": "extracted", "unit": "%", **stamp,
              # A layout figure has no device corner: one point, named 'layout', at 27 C.
              "points": [{"corner": "layout", "temp_c": 27, "value": round(fill_pct, 4),
                          "run": f"{args.kit}/layout/{args.cell}.gds"}],
              "check": check}
    out = Path(args.build) / args.kit / "results" / "fill_factor-extracted.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{args.kit} {args.cell}: fill factor open {fill_pct:.2f} % "
          f"({check['open_area_um2']:g} / {check['cell_area_um2']:g} um^2), drawn "
          f"{check['drawn_fill_pct']:.2f} % ({check['photodiode_area_um2']:g} um^2; "
          f"generator {check['generator_drawn_fill_pct']:.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
