"""Render the benches' ngspice decks (Jinja2 templates in benches/templates) for one kit.

Each deck prints its figures as `rastel_<name> = <value>` lines and ends with `rastel_done`;
`expected()` lists the names the parser must find. Decks:
- chain_gain: the slope of a DC sweep through the rendered cells (the row's value);
- independent_gain: the chain written apart from the cells' templates, from the kit's devices
  and size set, biased and measured its own way (low-frequency .ac; the column current through
  the sink's output device), for both rows;
- bias_current: the column current at the chain's operating point.
Every deck also prints the kit's section marker (benches/loaded.py).
"""
import re
from pathlib import Path

import jinja2

from benches import loaded
from kits.load import model_lines, pdk_root

TEMPLATES = Path(__file__).resolve().parent / "templates"
BENCHES = ("chain_gain", "bias_current")          # the specification rows the benches write
# The decks of each row. A deck that serves two rows runs once per corner (benches/run.py).
DECKS = {"chain_gain": ("chain_gain", "independent_gain"),
         "bias_current": ("bias_current", "independent_gain")}
STAGES = ("schematic", "extracted")

# Half-width of the DC sweep around the operating point; the gain is the central difference.
STEP_V = 0.01
# The independent deck's .ac frequency. The chain's nodes are driven through at most a few
# hundred kilohms (the diode-connected mirror references) into femtofarads, so its poles lie
# many decades higher and the response at 1 Hz is the DC small-signal gain (its imaginary part
# came out 1e-9 of the real part at ss 85 C).
AC_FREQ_HZ = 1.0

# Instance paths of the rendered sink and buffer in the bench (XSINK, XBUF) and in the cells
# (XOUT, XREF, XSF, XSRC, from cells/templates): name -> (path, device kind). The pixel's
# devices are found in its netlist (pixel_devices), which may be the RC-extracted one.
CELL_DEVICES = {
    "sink_out": ("xsink.xout", "nmos"), "sink_ref": ("xsink.xref", "nmos"),
    "buf_sf": ("xbuf.xsf", "pmos"), "buf_src": ("xbuf.xsrc", "pmos"),
}
PIXEL_ROLES = ("sf", "sel", "rst")            # the devices whose op point the decks print
ALL_PIXEL_ROLES = ("rst", "sh", "sf", "sel")
# The kind of each of those devices in the pixel (cells/templates/pixel.spice.j2): the reset
# switch is a PMOS, the follower and the row select NMOS.
PIXEL_KIND = {"sf": "nmos", "sel": "nmos", "rst": "pmos"}
# The op-point figures each bench prints: (device, parameter), at both stages.
OP_POINT = {
    "chain_gain": [
        ("sf", "gm"), ("sf", "gmbs"), ("sf", "gds"), ("sel", "gm"), ("sel", "gmbs"),
        ("sel", "gds"), ("rst", "vgs"), ("rst", "vth"), ("sink_out", "gds"),
        ("buf_sf", "gm"), ("buf_sf", "gds"), ("buf_src", "gds")],
    "bias_current": [
        ("sink_out", "gds"), ("sink_out", "vds"), ("sink_ref", "gds"), ("sink_ref", "vds")],
    "independent_gain": [],
}
# Magic's RC extraction (extresist) splits a net into nodes <net>.t<k> and <net>.n<k>.
RC_NODE_SUFFIX = re.compile(r"\.[tn]\d+$")


class DeckError(Exception):
    """A deck can't be rendered: unknown bench, stage or kit form, or a bad pixel netlist."""


def run_name(deck, stage, corner, temp_c):
    return f"{deck}-{stage}-{corner}-{temp_c:g}"


def _ngspice_form(kit, key):
    value = kit.get("ngspice", {}).get(key)
    if not value:
        raise DeckError(f"kit '{kit['kit']}' has no ngspice.{key} in its kit file")
    return value


def op_vector(kit, path, kind, param):
    """The ngspice vector of one op-point figure of a MOS instance at `path`: the kit file's
    ngspice.op_vector form, with the kit's name of the project's parameter `param` (ngspice.
    op_params: BSIM4 and PSP name the body transconductance and the saturation voltage apart)."""
    names = _ngspice_form(kit, "op_params")
    if param not in names:
        raise DeckError(f"kit '{kit['kit']}': ngspice.op_params has no name for '{param}'")
    return _ngspice_form(kit, "op_vector").format(path=path, model=kit["devices"][kind],
                                                  param=names[param])


def op_vectors(kit, deck, pixel_devices):
    """[(name, ngspice vector)] of the op-point figures this deck prints.

    pixel_devices: {role: instance name in the pixel} (pixel_devices()).
    """
    if deck not in OP_POINT:
        raise DeckError(f"unknown deck {deck}")
    out = []
    for dev, param in OP_POINT[deck]:
        if dev in CELL_DEVICES:
            path, kind = CELL_DEVICES[dev]
        else:
            path, kind = f"xpix.{pixel_devices[dev]}", PIXEL_KIND[dev]
        out.append((f"{dev}_{param}", op_vector(kit, path, kind, param)))
    return out


def expected(deck, sn_node):
    """The figure names (without rastel_) the deck prints, each exactly once."""
    ops = [f"{dev}_{param}" for dev, param in OP_POINT[deck]]
    if deck == "chain_gain":
        sn = ["vsn"] if sn_node else []
        sn_slope = ["sn_slope"] if sn_node else []
        return (["vrst", "vpd"] + sn + ["vcol", "vout", "icol"] + ops
                + ["npts", "gain", "pd_slope"] + sn_slope)
    if deck == "independent_gain":
        return ["vin", "vcol", "vout", "icol", "gain"]
    return ["icol", "ipix", "vcol"] + ops


def _fmt(value):
    """A size as SPICE text, no float noise (a size written W={1} shifted figures)."""
    return f"{float(value):.6g}"


def mos_line(kit, name, d, g, s, b, kind, size):
    """One MOS line in the kit's own form (kit file spice.mos), for the independent deck."""
    return kit["spice"]["mos"].format(name=name, d=d, g=g, s=s, b=b,
                                      model=kit["devices"][kind], w=_fmt(size["w"]),
                                      l=_fmt(size["l"]), nf=int(size.get("nf", 1)))


def render_deck(kit, deck, stage, corner, temp_c, pixel):
    """The deck text. pixel: {"sn_node": path or None, "devices": {role: instance}}."""
    if deck not in OP_POINT or stage not in STAGES:
        raise DeckError(f"unknown deck/stage {deck}/{stage}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    sn_op = float(kit["bench"]["sn_op_v"])
    sizes = kit["sizes"]

    def mos(name, d, g, s, b, kind, size):
        return mos_line(kit, name, d, g, s, b, kind, size)

    return env.get_template(f"{deck}.sp.j2").render(
        bench=deck, kit=kit, stage=stage, corner=corner, temp_c=temp_c,
        **model_context(kit, corner), sn_op_v=f"{sn_op:g}",
        column_bias_ref_a=f"{float(kit['bench']['column_bias_ref_a']):g}",
        buffer_bias_ref_a=f"{float(kit['bench']['buffer_bias_ref_a']):g}",
        step_v=f"{STEP_V:g}", sweep_lo=f"{sn_op - STEP_V:.6g}", sweep_hi=f"{sn_op + STEP_V:.6g}",
        ac_freq_hz=f"{AC_FREQ_HZ:g}",
        sn_node=pixel["sn_node"], op_vectors=op_vectors(kit, deck, pixel["devices"]),
        sizes=sizes, mos=mos,
        pixel_nodes=lambda nets: connect_by_name(pixel.get("ports") or [], nets))


def model_context(kit, corner):
    """What every deck template needs of the kit's models at one corner: the .lib lines, the
    section markers' sources and their print lines (benches/loaded.py)."""
    return {"model_lines": model_lines(kit, corner), "marker_sources": loaded.marker_sources(kit),
            "marker_prints": loaded.marker_prints(kit),
            "marker_prints_first": loaded.marker_prints(kit, "[0]")}


def run_folder(folder, kit, netlists, pixel_text, cells):
    """A fresh run folder: the pixel netlist (unless pixel_text is None), the rendered cells
    named in `cells` copied from `netlists`, and the kit's .spiceinit (one thread)."""
    import shutil
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if pixel_text is not None:
        (folder / "pixel.spice").write_text(pixel_text)
    for name in cells:
        shutil.copyfile(Path(netlists) / name, folder / name)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    return folder


def spiceinit(kit):
    """The run folder's .spiceinit: the kit's own file (models.spiceinit_file, under the kit's
    folder, copied unchanged), the kit file's lines (models.spiceinit), and one thread per
    ngspice run."""
    parts = []
    own = kit["models"].get("spiceinit_file")
    if own:
        path = Path(pdk_root()) / kit["pdk_dir"] / own
        try:
            parts.append(path.read_text().rstrip("\n"))
        except OSError as err:
            raise DeckError(f"kit '{kit['kit']}': its .spiceinit is unreadable: {err}") from err
    parts += list(kit["models"].get("spiceinit", []))
    return "\n".join(parts + ["set num_threads=1"]) + "\n"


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


def _net(word):
    return RC_NODE_SUFFIX.sub("", word.lower())


def find_pixel_devices(text, kit):
    """{role: {"instance", "kind" (nmos|pmos), "gate" (net as written)}} of the pixel's reset
    switch (gate on port rst), sample switch (gate on port sh), row select (gate on port row)
    and follower (the NMOS with port vdd on its drain or source), found by what they connect
    to, so that the rendered and the RC-extracted pixel (other device names, nets split by
    series resistors into <net>.t<k> / <net>.n<k>) are read alike. Each role must be found
    exactly once.

    A device line is read as `X<name> d g s b <model> ...`, the order of the kit's spice.mos
    form (checked).
    """
    if not kit["spice"]["mos"].startswith("X{name} {d} {g} {s} {b} {model}"):
        raise DeckError(f"kit '{kit['kit']}': spice.mos is not 'X{{name}} {{d}} {{g}} {{s}} "
                        f"{{b}} {{model}} ...'; pixel_devices can't read its devices")
    kinds = {kit["devices"][k].lower(): k for k in ("nmos", "pmos")}
    found = {role: [] for role in ALL_PIXEL_ROLES}
    _, body = _subckt(text, "pixel")
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5].lower() not in kinds:
            continue
        kind = kinds[words[5].lower()]
        d, g, s = (_net(w) for w in words[1:4])
        entry = {"instance": words[0].lower(), "kind": kind, "gate": words[2].lower()}
        if g in ("rst", "sh", "row"):
            found["sel" if g == "row" else g].append(entry)
        elif kind == "nmos" and "vdd" in (d, s):
            found["sf"].append(entry)
    bad = {role: hits for role, hits in found.items() if len(hits) != 1}
    if bad:
        raise DeckError("pixel devices not found exactly once: " + ", ".join(
            f"{role} {[h['instance'] for h in hits] or 'none'}" for role, hits in bad.items()))
    return {role: hits[0] for role, hits in found.items()}


def pixel_devices(text, kit):
    """{role: instance name} of the follower, row select and reset switch
    (find_pixel_devices), each of its kind in PIXEL_KIND."""
    found = find_pixel_devices(text, kit)
    for role in PIXEL_ROLES:
        if found[role]["kind"] != PIXEL_KIND[role]:
            raise DeckError(f"pixel device {found[role]['instance']} ({role}) is a "
                            f"{found[role]['kind']}; the design's is a {PIXEL_KIND[role]}")
    return {role: found[role]["instance"] for role in PIXEL_ROLES}


def pixel_info(text, kit):
    """What the decks need of the pixel netlist: its storage node, its devices and its ports."""
    return {"sn_node": pixel_sn_node(text), "devices": pixel_devices(text, kit),
            "ports": subckt_ports(text)}


def connect_by_name(ports, nets):
    """The instance's nodes in the order of the subckt's ports, each port given by name in
    `nets` (a port missing from `nets`, or a net for no port, is an error)."""
    missing = [p for p in ports if p not in nets]
    extra = sorted(set(nets) - set(ports))
    if missing or extra:
        raise DeckError(f"pixel ports {' '.join(ports)}: no net for {missing}, "
                        f"no port for {extra}")
    return " ".join(nets[p] for p in ports)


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
