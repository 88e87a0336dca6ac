"""Render the cells' Jinja2 SPICE templates for one kit.

`python -m cells.render <kit> <outdir>` writes <outdir>/<cell>.spice for every cell.
Templates are shared by the kits; how a device line is written comes from the kit file.
"""
import sys
from pathlib import Path

import jinja2

from kits.load import CELLS, KitError, load_kit

TEMPLATES = Path(__file__).resolve().parent / "templates"


def _fmt(value):
    """A size as SPICE text: no float noise (1.0 -> 1, 0.5 -> 0.5)."""
    return f"{float(value):.6g}"


def _sizes(size):
    """The size's values as SPICE text, by the kit file's names (w, l, nf, area, perim, ...);
    nf is a whole number of fingers (1 if not given)."""
    out = {key: _fmt(value) for key, value in size.items() if key != "nf"}
    out["nf"] = int(size.get("nf", 1))
    return out


def device_writers(kit):
    """The functions the templates call to write one device line: the kit file's spice forms
    filled with the nodes, the model and the size (a form names the size keys it uses)."""
    form = kit["spice"]
    dev = kit["devices"]

    def line(kind, model, name, size, **nodes):
        try:
            return form[kind].format(name=name.upper(), model=model, **nodes, **_sizes(size))
        except KeyError as err:
            raise KitError(f"kit '{kit['kit']}': spice.{kind} needs {err}, which the size "
                           f"{size!r} of {name} does not give") from None

    def mos(name, d, g, s, b, kind, size):
        minimum = kit.get("min_l_um", {}).get(kind)
        if not isinstance(minimum, (int, float)):
            raise KitError(f"kit '{kit['kit']}': min_l_um has no least length for {kind}")
        l_um = size.get("l")
        if not isinstance(l_um, (int, float)) or isinstance(l_um, bool) \
                or l_um < minimum - 1e-9:
            raise KitError(f"kit '{kit['kit']}': {name} ({kind}) L {l_um!r} um is under the "
                           f"kit's least {minimum:g} um, or not a number")
        return line("mos", dev[kind], name, size, d=d, g=g, s=s, b=b)

    def diode(name, anode, cathode, size):
        return line("diode", dev["photodiode"], name, size, anode=anode, cathode=cathode)

    def cap(name, top, bot, size):
        return line("cap", dev["mim_cap"], name, size, top=top, bot=bot)

    return {"mos": mos, "diode": diode, "cap": cap}


def render_cell(kit, cell):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = env.get_template(f"{cell}.spice.j2")
    return template.render(kit=kit, sizes=kit["sizes"][cell], **device_writers(kit))


def render_all(kit, outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in CELLS:
        path = outdir / f"{cell}.spice"
        path.write_text(render_cell(kit, cell))
        paths.append(path)
    return paths


def main(argv):
    if len(argv) != 3:
        print("usage: python -m cells.render <kit> <outdir>", file=sys.stderr)
        return 2
    try:
        kit = load_kit(argv[1])
        for path in render_all(kit, argv[2]):
            print(path)
    except (KitError, jinja2.TemplateError) as err:
        print(f"render error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
