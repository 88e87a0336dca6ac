"""Build the pixel layout for one kit: write pixel.tcl and run Magic on it (the kit file's
layout.tool `magic`), or draw it with KLayout Python and the kit's PCells (`klayout`:
layout/klayout_gds.py).

    python3 -m layout.build <kit> <outdir>

Writes <outdir>/pixel.tcl, runs `magic -dnull -noconsole -rcfile <kit magicrc> pixel.tcl` there,
which saves pixel.mag and pixel.gds; writes <outdir>/pixel-layout.json (cell and photodiode area).
Exits non-zero if the kit, Magic or any expected output is missing.
"""
import json
import sys
from pathlib import Path

from flow.tools import ToolError, run
from kits.load import KitError, load_kit, pdk_root
from layout.magic_tcl import DONE, script
from layout.geometry import LayoutError
from layout.pixel import CELL, PORTS, pixel_drawing

MAGIC_TIMEOUT_S = 120   # a safety stop: the run takes seconds
# Lines Magic prints when a command in the script failed or a file could not be read.
MAGIC_FAILURES = ("Error parsing", "couldn't be read", "Unknown layer", "not a valid",
                  "No such file or directory")


def magicrc(kit):
    path = Path(pdk_root()) / kit["pdk_dir"] / "libs.tech" / "magic" / f"{kit['pdk_dir']}.magicrc"
    if not path.is_file():
        raise LayoutError(f"Magic startup file not found: {path}")
    return path


def layout_section(kit):
    lay = kit.get("layout")
    if not isinstance(lay, dict) or not isinstance(lay.get("shield"), dict):
        raise LayoutError(f"kit {kit.get('kit')}: no layout.shield section in the kit file")
    for key in ("magic", "gds", "margin_um"):
        if key not in lay["shield"]:
            raise LayoutError(f"kit {kit['kit']}: layout.shield.{key} missing")
    return lay


def pixel_tcl(kit):
    """The Magic Tcl text of the pixel for this kit."""
    layout_section(kit)
    d = pixel_drawing(kit)
    header = (f"Rastel pixel for {kit['kit']}, written by layout/pixel.py from sizes.pixel.",
              f"Pins in .subckt order: {' '.join(PORTS)}. Do not edit: regenerate.")
    return d, script(d, header)


def figures(d):
    """Cell and photodiode areas in um^2."""
    cell = d.bbox()
    pd = [s.rect for s in d.shapes if s.layer == "ndiode"]
    pd_area = sum(r.area_um2() for r in pd)
    return {"cell": d.name, "width_um": cell.w / 1000, "height_um": cell.h / 1000,
            "area_um2": round(cell.area_um2(), 4), "pd_area_um2": round(pd_area, 4),
            "fill_factor": round(pd_area / cell.area_um2(), 4)}


def layout_tool(kit):
    """The kit file's layout.tool: magic (this module) or klayout (layout/klayout_gds.py)."""
    tool = kit.get("layout", {}).get("tool") if isinstance(kit.get("layout"), dict) else None
    if tool not in ("magic", "klayout"):
        raise LayoutError(f"kit {kit.get('kit')}: layout.tool is {tool!r}, not magic or klayout")
    return tool


def build(kit_name, outdir):
    kit = load_kit(kit_name)
    if layout_tool(kit) == "klayout":
        from layout import klayout_gds
        return klayout_gds.build(kit, outdir)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    d, text = pixel_tcl(kit)
    for stale in (f"{CELL}.mag", f"{CELL}.gds", f"{CELL}-layout.json"):
        (outdir / stale).unlink(missing_ok=True)
    (outdir / f"{CELL}.tcl").write_text(text)
    log = outdir / "magic.log"
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), f"{CELL}.tcl"],
              cwd=outdir, log=log, timeout=MAGIC_TIMEOUT_S)
    bad = [line for line in out.splitlines() if any(f in line for f in MAGIC_FAILURES)]
    if bad:
        raise LayoutError(f"Magic reported errors (log: {log}): " + "; ".join(bad[:5]))
    if DONE not in out:
        raise LayoutError(f"Magic stopped before the end of {CELL}.tcl (log: {log})")
    for name in (f"{CELL}.mag", f"{CELL}.gds"):
        path = outdir / name
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"Magic wrote no {path}")
    fig = figures(d)
    report = json.dumps({"kit": kit_name, **fig}, indent=2) + "\n"
    (outdir / f"{CELL}-layout.json").write_text(report)
    return fig


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m layout.build <kit> <outdir>", file=sys.stderr)
        return 2
    try:
        fig = build(argv[1], argv[2])
    except (KitError, LayoutError, ToolError) as err:
        print(f"layout error: {err}", file=sys.stderr)
        return 1
    print(f"{argv[1]} {fig['cell']}: {fig['width_um']:.3f} x {fig['height_um']:.3f} um = "
          f"{fig['area_um2']:.2f} um^2, photodiode {fig['pd_area_um2']:.2f} um^2, "
          f"fill factor {fig['fill_factor']:.3f} ({argv[2]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
