"""The readout bench's decks: its settings (benches/readout.yaml), the timeline of one exposure
and one row time, the ideal timing sources and light window, and the deck text
(templates/readout.sp.j2) of each pass of the light sweep. Used by benches/readout.py.
"""
from pathlib import Path

import jinja2
import yaml

from benches import decks

DECK = "readout"
SETTINGS = Path(__file__).resolve().with_name("readout.yaml")
LEVEL_FIGURES = ("q", "cds", "sn_sig", "sn_rst", "pd", "col")


class ReadoutError(Exception):
    """The bench can't run: bad settings or timing, or a sweep that did not saturate."""


def load_settings(path=SETTINGS):
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as err:
        raise ReadoutError(f"{path}: unreadable: {err}") from err
    try:
        need = {"edge_s": data["edge_s"], **{f"exposure.{k}": data["exposure"][k] for k in
                ("rst_open_s", "exposure_s", "sh_open_after_s")},
                **{f"row.{k}": data["row"][k] for k in ("row_start_after_s", "sh_open_s",
                                                        "row_off_s")},
                **{f"sweep.{k}": data["sweep"][k] for k in (
                    "probe_a", "probe_pd_v", "probe_cutoff_v", "probe_cutoff_width_v",
                    "coarse_steps", "fine_levels", "reltol", "tstep_s")}}
        pairs = {f"row.{k}": data["row"][k] for k in ("shs", "reset", "shr")}
    except (KeyError, TypeError) as err:
        raise ReadoutError(f"{path}: missing setting {err}") from err
    for name, value in need.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ReadoutError(f"{path}: {name} is {value!r}, not a positive number")
    for name, value in pairs.items():
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, (int, float)) and v > 0 for v in value)):
            raise ReadoutError(f"{path}: {name} is {value!r}, not [close, open] times")
    for name in ("sweep.coarse_steps", "sweep.fine_levels"):
        if not isinstance(need[name], int) or need[name] < 2:
            raise ReadoutError(f"{path}: {name} must be a whole number of at least 2")
    return data


def timeline(settings, row_time_s):
    """Absolute times (s) of every edge's start, and where the figures are read."""
    e = float(settings["edge_s"])
    ex, row = settings["exposure"], settings["row"]
    t = {"rst_open": float(ex["rst_open_s"])}
    t["light_on"] = t["rst_open"] + e
    t["light_off"] = t["light_on"] + float(ex["exposure_s"])
    t["sh_open"] = t["light_off"] + e + float(ex["sh_open_after_s"])
    t["row_start"] = t["sh_open"] + e + float(row["row_start_after_s"])
    rel = {"shs_close": row["shs"][0], "shs_open": row["shs"][1], "reset_close": row["reset"][0],
           "rst_open2": row["reset"][1], "sh_open2": row["sh_open_s"], "shr_close": row["shr"][0],
           "shr_open": row["shr"][1], "row_off": row["row_off_s"], "row_end": row_time_s}
    order = list(rel)
    for a, b in zip(order, order[1:]):
        if float(rel[b]) < float(rel[a]) + e:
            raise ReadoutError(f"readout timing: {b} at {rel[b]:g} s is not at least one edge "
                               f"({e:g} s) after {a} at {rel[a]:g} s")
    for name, value in rel.items():
        t[name] = t["row_start"] + float(value)
    t["stop"] = t["row_end"] + e
    return t


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")"


def _wave(start, events, edge):
    """A PWL from level `start` at t = 0 through (time, level) steps, each taking one edge."""
    pts, level = [(0.0, start)], start
    for time, new in events:
        pts += [(time, level), (time + edge, new)]
        level = new
    return _pwl(pts)


def gate_waves(t, supply, edge):
    """[(source, node, PWL)] of the bench's timing sources."""
    hi = supply
    # SHS and SHR start closed and open one edge after t = 0, inside the reset: the hold caps
    # then start charged from the buffer's output in the operating point. Open from t = 0 they
    # have no DC path, and on ihp-sg13g2 the operating point fails (ngspice falls back to a
    # transient op that drives PD through 0 V, where the kit's photodiode model has a step).
    shs = [(edge, 0), (t["shs_close"], hi), (t["shs_open"], 0)]
    shr = [(edge, 0), (t["shr_close"], hi), (t["shr_open"], 0)]
    flip = lambda ev: [(time, hi - v) for time, v in ev]   # noqa: E731
    return [
        ("VRSTG", "rst", _wave(0, [(t["rst_open"], hi), (t["reset_close"], 0),
                                   (t["rst_open2"], hi)], edge)),
        ("VSH", "sh", _wave(0, [(t["sh_open"], hi), (t["reset_close"], 0),
                                (t["sh_open2"], hi)], edge)),
        ("VROW", "row", _wave(0, [(t["row_start"], hi), (t["row_off"], 0)], edge)),
        ("VSHS", "shs", _wave(hi, shs, edge)), ("VSHSB", "shs_b", _wave(0, flip(shs), edge)),
        ("VSHR", "shr", _wave(hi, shr, edge)), ("VSHRB", "shr_b", _wave(0, flip(shr), edge)),
    ]


def light_window(t, edge):
    """0 to 1 from light_on (one edge), back to 0 from light_off: the area is exposure_s."""
    return _pwl([(0.0, 0), (t["light_on"], 0), (t["light_on"] + edge, 1), (t["light_off"], 1),
                 (t["light_off"] + edge, 0)])


def pixel_nets():
    return {"vdd": "vdd", "vrst": "vrst", "rst": "rst", "sh": "sh", "row": "row", "col": "col",
            "pd": "pd", "vss": "0"}


def coarse_levels(steps):
    """Level charges of pass 1: dark, then k / steps of the probe's charge ($qmax)."""
    return ["0"] + [f"$qmax * {k} / {steps}" for k in range(1, steps + 1)]


def fine_levels(q_lo, q_hi, n):
    """n level charges in equal steps strictly between q_lo and q_hi."""
    return [f"{q_lo + (q_hi - q_lo) * m / (n + 1):.10g}" for m in range(1, n + 1)]


def render_deck(kit, stage, corner, temp_c, pixel, settings, row_time_s, levels, pass_name):
    """The readout deck text. pixel: {"nodes": instance nodes, "sn_node": vector path}."""
    sweep = settings["sweep"]
    e = float(settings["edge_s"])
    t = timeline(settings, row_time_s)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(decks.TEMPLATES)),
                             trim_blocks=True, lstrip_blocks=True,
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    probe = None
    if pass_name == "coarse":
        probe = {"current_a": f"{float(sweep['probe_a']):g}",
                 "pd_v": f"{float(sweep['probe_pd_v']):g}",
                 "cutoff_v": f"{float(sweep['probe_cutoff_v']):g}",
                 "width_v": f"{float(sweep['probe_cutoff_width_v']):g}",
                 "stop_s": f"{t['sh_open']:.9g}"}
    return env.get_template(f"{DECK}.sp.j2").render(
        kit=kit, stage=stage, corner=corner, temp_c=temp_c, pass_name=pass_name,
        row_time=f"{row_time_s:g}", **decks.model_context(kit, corner),
        reltol=f"{float(sweep['reltol']):g}",
        vrst_v=f"{float(kit['bench']['vrst_v']):g}",
        column_bias_ref_a=f"{float(kit['bench']['column_bias_ref_a']):g}",
        buffer_bias_ref_a=f"{float(kit['bench']['buffer_bias_ref_a']):g}",
        gates=gate_waves(t, float(kit["supply_v"]), e), window=light_window(t, e),
        probe=probe, light_on_s=f"{t['light_on']:.9g}",
        exposure_s=f"{float(settings['exposure']['exposure_s']):g}",
        tstep=f"{float(sweep['tstep_s']):g}", tstop=f"{t['stop']:.9g}",
        at={"end": f"{t['row_end']:.9g}", "shs": f"{t['shs_open']:.9g}",
            "shr": f"{t['shr_open']:.9g}", "exposure_end": f"{t['sh_open']:.9g}"},
        pixel_nodes=pixel["nodes"], sn_node=pixel["sn_node"], levels=levels)


def expected(pass_name, n):
    """The figure names a pass prints for n levels."""
    names = ["qmax"] if pass_name == "coarse" else []
    return names + [f"{f}_{k}" for k in range(n) for f in LEVEL_FIGURES]


def read_levels(figures, n):
    return [{f: figures[f"{f}_{k}"] for f in LEVEL_FIGURES} for k in range(n)]
