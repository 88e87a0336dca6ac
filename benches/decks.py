"""Render the benches' ngspice decks (Jinja2 templates in benches/templates) for one kit.

Each deck prints its figures as `rastel_<name> = <value>` lines and ends with `rastel_done`;
`expected()` lists the names the parser must find.
"""
from pathlib import Path

import jinja2

from kits.load import model_library

TEMPLATES = Path(__file__).resolve().parent / "templates"
BENCHES = ("chain_gain", "bias_current")
STAGES = ("schematic", "extracted")

# Half-width of the DC sweep around the operating point; the gain is the central difference.
STEP_V = 0.01

# How ngspice names an op-point vector of a MOS instance, per kit (the kit file holds no such
# key yet). sky130A's devices are subcircuits holding one BSIM4 instance m<model>.
OP_VECTOR_FORM = {"sky130A": "@m.{path}.m{model}[{param}]"}

# Instance paths in the bench (XPIX, XSINK, XBUF) and in the cells (XSF, XSEL, XRST, XOUT, XREF,
# XSRC, from cells/templates): name -> (path, device kind).
DEVICES = {
    "sf": ("xpix.xsf", "nmos"), "sel": ("xpix.xsel", "nmos"), "rst": ("xpix.xrst", "nmos"),
    "sink_out": ("xsink.xout", "nmos"), "sink_ref": ("xsink.xref", "nmos"),
    "buf_sf": ("xbuf.xsf", "pmos"), "buf_src": ("xbuf.xsrc", "pmos"),
}
# The op-point figures each bench prints: (device, parameter).
OP_POINT = {
    # Pixel devices exist under these names only in the rendered (schematic) pixel.
    ("chain_gain", "schematic"): [
        ("sf", "gm"), ("sf", "gmbs"), ("sf", "gds"), ("sel", "gm"), ("sel", "gmbs"),
        ("sel", "gds"), ("rst", "vgs"), ("rst", "vth"), ("sink_out", "gds"),
        ("buf_sf", "gm"), ("buf_sf", "gds"), ("buf_src", "gds")],
    ("chain_gain", "extracted"): [],
    # The sink is the rendered cell at both stages.
    ("bias_current", "schematic"): [
        ("sink_out", "gds"), ("sink_out", "vds"), ("sink_ref", "gds"), ("sink_ref", "vds")],
}
OP_POINT[("bias_current", "extracted")] = OP_POINT[("bias_current", "schematic")]


class DeckError(Exception):
    """A deck can't be rendered: unknown bench, stage or kit form, or a bad pixel netlist."""


def run_name(bench, stage, corner, temp_c):
    return f"{bench}-{stage}-{corner}-{temp_c:g}"


def op_vectors(kit, bench, stage):
    """[(name, ngspice vector)] of the op-point figures this deck prints."""
    form = OP_VECTOR_FORM.get(kit["kit"])
    if form is None:
        raise DeckError(f"no op-point vector form for kit '{kit['kit']}' in benches/decks.py")
    if (bench, stage) not in OP_POINT:
        raise DeckError(f"unknown bench/stage {bench}/{stage}")
    return [(f"{dev}_{param}", form.format(path=DEVICES[dev][0],
                                           model=kit["devices"][DEVICES[dev][1]], param=param))
            for dev, param in OP_POINT[(bench, stage)]]


def expected(bench, stage, sn_node):
    """The figure names (without rastel_) the deck prints, each exactly once."""
    ops = [f"{dev}_{param}" for dev, param in OP_POINT[(bench, stage)]]
    if bench == "chain_gain":
        sn = ["vsn"] if sn_node else []
        sn_slope = ["sn_slope"] if sn_node else []
        return (["vrst", "vpd"] + sn + ["vcol", "vout", "icol"] + ops
                + ["npts", "gain", "pd_slope"] + sn_slope)
    return ["icol", "ipix", "vcol"] + ops


def render_deck(kit, bench, stage, corner, temp_c, sn_node):
    if bench not in BENCHES or stage not in STAGES:
        raise DeckError(f"unknown bench/stage {bench}/{stage}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    sn_op = float(kit["bench"]["sn_op_v"])
    return env.get_template(f"{bench}.sp.j2").render(
        bench=bench, kit=kit, stage=stage, corner=corner, temp_c=temp_c,
        model_library=model_library(kit), sn_op_v=f"{sn_op:g}",
        column_bias_ref_a=f"{float(kit['bench']['column_bias_ref_a']):g}",
        buffer_bias_ref_a=f"{float(kit['bench']['buffer_bias_ref_a']):g}",
        step_v=f"{STEP_V:g}", sweep_lo=f"{sn_op - STEP_V:.6g}", sweep_hi=f"{sn_op + STEP_V:.6g}",
        sn_node=sn_node, op_vectors=op_vectors(kit, bench, stage))


def spiceinit(kit):
    """The run folder's .spiceinit: the kit's lines, and one thread per ngspice run."""
    return "\n".join(list(kit["models"]["spiceinit"]) + ["set num_threads=1"]) + "\n"


def _subckt(text, name):
    """The .subckt line (continuations joined) and body lines of subckt `name`."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for i, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[0].lower() == ".ends":
                    return words, lines[i + 1:j]
            raise DeckError(f".subckt {name} has no .ends")
    raise DeckError(f"no .subckt {name}")


def subckt_ports(text, name="pixel"):
    words, _ = _subckt(text, name)
    return [w.lower() for w in words[2:] if "=" not in w]


def pixel_sn_node(text, subckt_path="xpix"):
    """The storage node's vector path if the pixel names a net `sn`, else None.

    The rendered pixel does; an extracted one may rename its internal nets.
    """
    _, body = _subckt(text, "pixel")
    for line in body:
        if "sn" in (w.lower() for w in line.split()[1:] if "=" not in w):
            return f"{subckt_path}.sn"
    return None


def check_pixel(path, reference_text):
    """Raise DeckError unless `path` holds .subckt pixel with the reference's ports in order."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"pixel netlist not found: {path}")
    text = path.read_text()
    want, got = subckt_ports(reference_text), subckt_ports(text)
    if got != want:
        raise DeckError(f"{path}: .subckt pixel ports {' '.join(got)}; the benches connect "
                        f"{' '.join(want)} by position")
    return text
