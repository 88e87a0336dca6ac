"""The settling row: the column line loaded by its pixels, a full-swing row change on both
edges, and the time the hold cap takes to stay within the specification's band.

python3 -m benches.settling <kit> --stage schematic|extracted [--pixel PIXEL.spice]
    --points ci|all --line full|reduced [--full-check yes|no] [--solver klu|sparse]
    [--gds GDS] [--build build]

The bench (benches/templates/settling.sp.j2): the column line (benches/column_line.py: 256
pixels of the pixel netlist, the rendered one or the RC-extracted one, with the met2 wire's
resistance between them), the rendered bias sink and buffer and one CDS hold cap sampling.
Two selectable pixels at the far end hold the two levels of a row change: SN at the kit's
reset level (bench.vrst_v) and SN at that level less cds_swing.min / chain_gain.min (the SN
swing that gives the specification's least CDS swing through a chain of the least gain it
allows). Each SN is set through the pixel's PD port with its sample switch closed (checked
within SN_SET_TOL_V before the switch opens), then ROW switches from one to the other: the
column falls, one row time later it rises, and one row time later the run ends.
The row's value at a point is the worst edge's settling time at the hold cap
(benches/settling_time.py: the last exit from +-tolerance x full swing around the final
value); the column at the buffer's input and at the far end are reported beside it.

Checks per point, each recorded in the result (a check that disagrees does not stop the row):
- hand, hand_falling, hand_rising: the hold cap's worst edge and each edge against the hand
  formula (benches/settling_hand.py) on the hand deck's operating points;
- worst_edge: the bench and the hand formula name the same worst edge (when the hand's two
  edges lie further apart than its tolerance);
- settled: every edge of the hold cap and the column settled within its window;
- swing: the hold cap's full swing is at least the specification's cds_swing minimum;
- sn_set: both SN levels reached before the sample switches open;
- section, temperature (and hand_, line_, numerics_): what each ngspice log shows it loaded;
- at the first CI point only: line (the reduced line's figure against the full line's, both
  run here) and numerics (the reduced line run again with reltol / 10 and the time step / 2).
The line each point ran is recorded (result "line"; point "line") and printed.

Exit codes as benches/run.py: 0 the result written and every check passed; 1 written but a
check disagreed; 2 could not run (a missing tool, file or figure, an ngspice error, a
waveform that can't be read): no result is written, and a stale one is removed.
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from benches import column_line as cl
from benches import decks, loaded, ngspice, rows
from benches import settling_hand as sh
from benches import settling_time as st
from benches.handcheck import compare
from benches.run import could_not_run, finite_or_null, render_cells
from flow import provenance, tools
from kits.load import KitError, bench_points, load_kit
from spec.table import SpecError, checked_table

ROW = "settling"
UNIT = "s"
DECK, HAND_DECK = "settling", "settling_hand"
WAVE_FILE = "wave.txt"
CELL_FILES = ("bias_sink.spice", "buffer.spice", "cds_sample_hold.spice")
EXIT_PASS, EXIT_DISAGREED, EXIT_CANT_RUN = 0, 1, 2

# The transient's timing (s). Each selectable pixel's PD ramps from the other level to its
# own, the sample switches open, then ROW changes twice, each level held one row time (the
# specification's row_time_s), the run ending one row time after the second change.
T_RAMP = (20e-9, 120e-9)
T_OPEN = 400e-9
T_EDGE1 = 800e-9
EDGE_S = 1e-9           # every gate edge of the bench's ideal sources
# Numerics. The band is 0.05 % of a swing of about 1.16 V, 0.58 mV. With gear integration,
# reltol 1e-5 and a time step of at most 1 ns, the hold cap's figures at tt 27 C (rendered
# pixel, reduced line) moved by 0.003 % or less when reltol went to 1e-6 alone; by 0.4 %
# (falling) and 0.1 % (rising) when the step went to 0.5 ns, 0.5 % and 0.15 % at 0.2 ns; a 5 ns
# step moved them by 6 %. The numerics check runs the reduced line again with reltol / 10 and
# the step / 2 at the first point of every run, and allows 1 %.
RELTOL = 1e-5
TMAX_S = 1e-9
TIGHTEN_RELTOL, TIGHTEN_TMAX = 10, 2
NUMERICS_TOL = 0.01
# The linear solver per pixel netlist. KLU ran the full line of rendered pixels in 2.5 min at
# tt 27 C with the same figures as Sparse to 1e-9 on the reduced line. On RC-extracted pixels
# (the RC netlist of the spine's layout, NMOS switches, and a stand-in made from it with PMOS
# switches) KLU failed where Sparse ran: "Timestep too small" at the sample switches' edge, and
# gmin stepping for the operating point of any line holding an idle pixel (ngspice 45).
SOLVER = {"schematic": "klu", "extracted": "sparse"}
SOLVERS = ("klu", "sparse")
# The reduced line against the full line at the same point: the two differ only in where the
# idle pixels' load sits along the wire (tt 27 C, the hold cap's worst edge: 0.012 % with the
# rendered pixel, 0.008 % with the RC pixel of the spine's layout, whose full line took 28 min
# with Sparse). 2 % catches a reduced line that lost or doubled a share of the load (a factor 2
# is 100 %), with room for a layout whose wire resistance matters more.
LINE_TOL = 0.02
# SN reached its level before the sample switch opens (within 1 uV seen at the CI points).
SN_SET_TOL_V = 1e-3
# The hand deck's admittance frequency: the nodes' time constants came out 23 ns or less (poles
# above 6 MHz), and 10 kHz and 100 kHz gave the same G and C within 1e-5: the admittance is
# read as G + j w C where the circuit is quasi-static.
AC_FREQ_HZ = 1e5
DECK_TIMEOUT_S = {"reduced": 1800, "full": 4 * 3600}   # safety stops only
KINDS = ("main", "hand", "line", "numerics")
PREFIX = {"main": "", "hand": "hand_", "line": "line_", "numerics": "numerics_"}


class CheckFailed(Exception):
    """A point can't be checked: a run failed, a figure or the waveform is missing."""


# --- specification, levels, switches ----------------------------------------------------------

def spec_terms(table=None):
    """The figures the bench reads from the specification table (never retyped here)."""
    table = checked_table() if table is None else table
    block = table["column_slice"]
    spec_rows = block["rows"]
    return {"max_s": float(spec_rows[ROW]["max"]),
            "tolerance": float(spec_rows[ROW]["tolerance_pct_of_full_swing"]) / 100,
            "row_time_s": float(block["conditions"]["row_time_s"]),
            "rows": int(block["conditions"]["array"]["rows"]),
            "cds_swing_min_v": float(spec_rows["cds_swing"]["min"]),
            "chain_gain_min": float(spec_rows["chain_gain"]["min"])}


def sn_levels(kit, spec):
    """(hi, lo) SN levels: the kit's reset level, and that less the SN swing that gives the
    specification's least CDS swing through a chain of the least gain it allows."""
    hi = float(kit["bench"]["vrst_v"])
    return hi, hi - spec["cds_swing_min_v"] / spec["chain_gain_min"]


def switch_levels(pixel_text, kit):
    """(device kind, closing gate level, opening gate level) of the pixel's RST and SH, read
    from the devices whose gates are those ports: 0 V closes a PMOS switch, the supply an NMOS."""
    _, body = decks._subckt(pixel_text, "pixel")
    models = {kit["devices"][k].lower(): k for k in ("nmos", "pmos")}
    kinds = {}
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() == "x" and words[5].lower() in models:
            gate = decks.RC_NODE_SUFFIX.sub("", words[2].lower())
            if gate in ("rst", "sh"):
                kinds.setdefault(gate, set()).add(models[words[5].lower()])
    if set(kinds) != {"rst", "sh"} or any(len(k) != 1 for k in kinds.values()) \
            or kinds["rst"] != kinds["sh"]:
        raise decks.DeckError(f"pixel switches not found as one kind on gates rst and sh: "
                              f"{ {g: sorted(k) for g, k in kinds.items()} }")
    kind = next(iter(kinds["sh"]))
    supply = float(kit["supply_v"])
    return (kind, 0.0, supply) if kind == "pmos" else (kind, supply, 0.0)


# --- decks and run folders ---------------------------------------------------------------------

def _g(x):
    return f"{x:.9g}"


def timing(spec):
    window = spec["row_time_s"]
    edge2 = T_EDGE1 + window
    return {"window": window, "edge1": T_EDGE1, "edge2": edge2, "stop": edge2 + window}


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(decks.TEMPLATES)),
                              trim_blocks=True, lstrip_blocks=True,
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _common(kit, stage, corner, temp_c, setup):
    kind, on_v, off_v = setup["switch"]
    ports = setup["ports"]
    return dict(kit=kit, stage=stage, corner=corner, temp_c=temp_c,
                **decks.model_context(kit, corner),
                vrst_v=_g(float(kit["bench"]["vrst_v"])), sn_hi=_g(setup["levels"][0]),
                sn_lo=_g(setup["levels"][1]), switch_kind=kind, on_v=_g(on_v), off_v=_g(off_v),
                column_bias_ref_a=_g(float(kit["bench"]["column_bias_ref_a"])),
                buffer_bias_ref_a=_g(float(kit["bench"]["buffer_bias_ref_a"])),
                pixel_nodes=lambda nets: decks.connect_by_name(ports, nets))


def options(solver, tighten=False):
    reltol = RELTOL / (TIGHTEN_RELTOL if tighten else 1)
    return f"reltol={reltol:g} method=gear" + (" klu" if solver == "klu" else "")


def render_settling(kit, stage, corner, temp_c, setup, line, tighten=False):
    t = setup["timing"]
    tmax = TMAX_S / (TIGHTEN_TMAX if tighten else 1)
    text = cl.line_netlist(line, setup["ports"], setup["wire"]["r_segment_ohm"],
                           {"vdd": "vdd", "vrst": "vrst", "rst": "swon", "sh": "swon",
                            "row": "0", "pd": "pdi", "vss": "0"})
    return _env().get_template(f"{DECK}.sp.j2").render(
        **_common(kit, stage, corner, temp_c, setup), line=line, line_text=text,
        scaled=line.kind == "reduced", options=options(setup["solver"], tighten),
        t_ramp0=_g(T_RAMP[0]), t_ramp1=_g(T_RAMP[1]), t_open=_g(T_OPEN),
        t_open_end=_g(T_OPEN + EDGE_S), t_shr_open=_g(EDGE_S), t_shr_open_end=_g(2 * EDGE_S),
        t_edge1=_g(t["edge1"]),
        t_edge1_end=_g(t["edge1"] + EDGE_S), t_edge2=_g(t["edge2"]),
        t_edge2_end=_g(t["edge2"] + EDGE_S), t_stop=_g(t["stop"]), tstep=_g(tmax),
        tmax=_g(tmax), wave_file=WAVE_FILE, sn_a=setup["sn_path"]("xpa"),
        sn_b=setup["sn_path"]("xpb"))


def render_hand(kit, stage, corner, temp_c, setup):
    return _env().get_template(f"{HAND_DECK}.sp.j2").render(
        **_common(kit, stage, corner, temp_c, setup), ac_freq_hz=_g(AC_FREQ_HZ),
        sn_node=setup["sn_path"])


SETTLING_FIGURES = ["sna_set", "snb_set", "sna_edge1", "snb_edge1", "sna_edge2",
                    "snb_edge2"]


def prepare(job, kit, stage, setup, netlists):
    folder = decks.run_folder(job["folder"], kit, netlists, setup["pixel_text"], CELL_FILES)
    if job["deck"] == HAND_DECK:
        text = render_hand(kit, stage, job["corner"], job["temp_c"], setup)
    else:
        line = cl.build_line(job["line"], setup["spec"]["rows"])
        if line.kind == "reduced":
            (folder / "pixel_scaled.spice").write_text(
                cl.scaled_pixels(setup["pixel_text"], line))
        text = render_settling(kit, stage, job["corner"], job["temp_c"], setup, line,
                               tighten=job["kind"] == "numerics")
    (folder / ngspice.DECK).write_text(text)


def analyse(folder, spec):
    """Per node {swing, edges} of a settling run's waveform."""
    wave = st.read_wave(Path(folder) / WAVE_FILE)
    t = timing(spec)
    out = {}
    for node, vector in (("hold", "v(vs)"), ("column", "v(col)"), ("far_end", "v(cfar)")):
        if vector not in wave:
            raise st.WaveError(f"{folder}/{WAVE_FILE}: no {vector}")
        swing, edges = st.node_edges(wave["time"], wave[vector], [t["edge1"], t["edge2"]],
                                     t["stop"], spec["tolerance"])
        out[node] = {"swing_v": swing, "edges": edges}
    return out


def execute(job):
    try:
        if job["deck"] == HAND_DECK:
            return ngspice.run(job["folder"], sh.FIGURES, job["kit"], DECK_TIMEOUT_S["reduced"])
        run = ngspice.run(job["folder"], SETTLING_FIGURES, job["kit"], DECK_TIMEOUT_S[job["line"]])
        run["nodes"] = analyse(job["folder"], job["spec"])
        return run
    except (ngspice.MeasurementError, tools.ToolError, st.WaveError) as err:
        return err


def jobs_for(points, stage, line_kind, full_check, kit_build, spec, kit):
    """Every run: the line and the hand deck at each point; at the first point the other line
    (the full line only when full_check; the reduced line always, it is cheap) and the reduced
    line again with tightened numerics."""
    first = points[0]
    jobs = []

    def add(kind, deck, p, line=None):
        tag = "-".join([deck, stage] + ([line] if line else [])
                       + (["tight"] if kind == "numerics" else []))
        name = f"{tag}-{p['corner']}-{p['temp_c']:g}"
        jobs.append({"kind": kind, "deck": deck, "corner": p["corner"], "temp_c": p["temp_c"],
                     "line": line, "folder": kit_build / "runs" / name, "run": f"runs/{name}",
                     "spec": spec, "kit": kit})
    for p in points:
        add("main", DECK, p, line_kind)
        add("hand", HAND_DECK, p)
    if line_kind == "full" or full_check:
        add("line", DECK, first, "full" if line_kind == "reduced" else "reduced")
    add("numerics", DECK, first, "reduced")
    # Longest first, so that two workers finish together.
    jobs.sort(key=lambda j: j["line"] != "full")
    return jobs


# --- checks ------------------------------------------------------------------------------------

def edge_figure(node, window):
    """{edge name: seconds} of a node; an edge that never settled counts as its whole window
    (a lower bound)."""
    return {e.name: (e.settling_s if e.settling_s is not None else window)
            for e in node["edges"]}


def worst_of(node, window):
    e = st.worst(node["edges"])
    return e.name, (e.settling_s if e.settling_s is not None else window)


def worst_edge_check(bench_edge, hand_edges):
    names = list(hand_edges)
    a, b = (hand_edges[n] for n in names)
    apart = max(a, b) / min(a, b) - 1 if min(a, b) > 0 else math.inf
    hand_edge = sh.worst_edge(hand_edges)[0]
    decided = apart > sh.HAND_TOL
    return {"bench": bench_edge, "hand": hand_edge, "hand_apart": apart,
            "apart_min": sh.HAND_TOL, "pass": bool(bench_edge == hand_edge or not decided)}


def settled_check(nodes):
    bad = [f"{node} {e.name}: {e.reason}" for node in ("hold", "column")
           for e in nodes[node]["edges"] if e.settling_s is None]
    return {"unsettled": bad, "pass": not bad}


def edge_order_check(nodes):
    """The deck's first row change moves the column down, the second up (benches/settling.py
    docstring); a waveform whose edges run the other way is not the bench described."""
    got = {node: [e.name for e in nodes[node]["edges"]] for node in ("hold", "column")}
    return {"edges": got, "expected": list(st.EDGES),
            "pass": all(names == list(st.EDGES) for names in got.values())}


def sn_check(fig, levels):
    errors = {"hi": fig["sna_set"] - levels[0], "lo": fig["snb_set"] - levels[1]}
    return {"sn_hi_v": fig["sna_set"], "sn_lo_v": fig["snb_set"], "target_hi_v": levels[0],
            "target_lo_v": levels[1], "tolerance_v": SN_SET_TOL_V,
            "pass": all(abs(e) <= SN_SET_TOL_V for e in errors.values())}


def point_check(runs, spec, levels, corner, temp_c, sections):
    """The point's checks; runs: {kind: run} (main and hand always)."""
    window = spec["row_time_s"]
    nodes = runs["main"]["nodes"]
    hand = sh.hand_edges(runs["hand"]["figures"], spec["rows"], spec["tolerance"])
    bench_edges = edge_figure(nodes["hold"], window)
    bench_worst, value = worst_of(nodes["hold"], window)
    _, hand_worst = sh.worst_edge(hand["hold"])
    parts = {"hand": compare(value, hand_worst, sh.HAND_TOL)}
    for edge in st.EDGES:
        parts[f"hand_{edge}"] = compare(bench_edges.get(edge, math.nan),
                                        hand["hold"][edge], sh.HAND_TOL)
    parts["worst_edge"] = worst_edge_check(bench_worst, hand["hold"])
    parts["settled"] = settled_check(nodes)
    parts["edge_order"] = edge_order_check(nodes)
    parts["swing"] = {"value": nodes["hold"]["swing_v"], "min": spec["cds_swing_min_v"],
                      "pass": nodes["hold"]["swing_v"] >= spec["cds_swing_min_v"]}
    parts["sn_set"] = sn_check(runs["main"]["figures"], levels)
    if "line" in runs:
        other = worst_of(runs["line"]["nodes"]["hold"], window)[1]
        reduced, full = (value, other) if "reduced" == runs["main"]["line"] else (other, value)
        parts["line"] = compare(reduced, full, LINE_TOL)
        parts["line"].update(reduced=reduced, full=full)
    if "numerics" in runs:
        ref = runs["main"] if runs["main"]["line"] == "reduced" else runs["line"]
        reduced = worst_of(ref["nodes"]["hold"], window)[1]
        tight = worst_of(runs["numerics"]["nodes"]["hold"], window)[1]
        parts["numerics"] = compare(reduced, tight, NUMERICS_TOL)
        parts["numerics"].update(reltol=RELTOL / TIGHTEN_RELTOL, tmax_s=TMAX_S / TIGHTEN_TMAX)
    for kind in sorted(runs, key=KINDS.index):
        pre = PREFIX[kind]
        parts[f"{pre}section"] = loaded.section_check(corner, runs[kind]["figures"], sections)
        parts[f"{pre}temperature"] = loaded.temperature_check(temp_c, runs[kind]["temps_c"])
    parts["pass"] = all(p["pass"] for p in parts.values())
    return parts, hand


def _edges_json(node):
    return {"swing_v": node["swing_v"],
            "edges": {e.name: {"settling_s": e.settling_s, "initial_v": e.initial,
                               "final_v": e.final, "band_v": e.band, "drift_v": e.drift,
                               "settled": e.settling_s is not None, "reason": e.reason}
                      for e in node["edges"]}}


def build_point(p, runs, spec, levels, sections, kit):
    window = spec["row_time_s"]
    check, hand = point_check(runs, spec, levels, p["corner"], p["temp_c"], sections)
    main = runs["main"]
    edge, value = worst_of(main["nodes"]["hold"], window)
    fig = main["figures"]
    return {"corner": p["corner"], "temp_c": p["temp_c"], "value": value,
            "run": main["run"], "line": main["line"], "worst_edge": edge,
            "settled": all(e.settling_s is not None for e in main["nodes"]["hold"]["edges"]),
            "loaded": {r["deck_run"]: loaded.loaded(check[f"{PREFIX[k]}section"],
                                                    check[f"{PREFIX[k]}temperature"])
                       for k, r in sorted(runs.items(), key=lambda kv: KINDS.index(kv[0]))},
            "nodes": {n: _edges_json(main["nodes"][n]) for n in ("hold", "column", "far_end")},
            "sn_v": {"hi": {"set": fig["sna_set"], "edge1": fig["sna_edge1"],
                            "edge2": fig["sna_edge2"]},
                     "lo": {"set": fig["snb_set"], "edge1": fig["snb_edge1"],
                            "edge2": fig["snb_edge2"]}},
            "hand": {"hold": hand["hold"], "column": hand["column"], "terms": hand["terms"],
                     "run": runs["hand"]["run"]},
            "runs": {k: r["run"] for k, r in runs.items()},
            "check": check}


def _num(x, spec):
    return format(x, spec) if isinstance(x, (int, float)) and math.isfinite(x) else str(x)


def check_text(name, c):
    """'name: value vs reference (...)' of one check, for the result's failed list."""
    if name == "worst_edge":
        return (f"worst_edge: bench {c['bench']} vs hand {c['hand']} (the hand's edges "
                f"{_num(100 * c['hand_apart'], '.3g')} % apart, decided above "
                f"{100 * c['apart_min']:g} %)")
    if name == "settled":
        return "settled: " + "; ".join(c["unsettled"])
    if name == "edge_order":
        return "edge_order: " + "; ".join(f"{node} {' then '.join(names)}"
                                          for node, names in c["edges"].items()) \
            + f" (expected {' then '.join(c['expected'])})"
    if name == "swing":
        return f"swing: {_num(c['value'], '.4g')} V vs {c['min']:g} V min"
    if name == "sn_set":
        return (f"sn_set: SN {_num(c['sn_hi_v'], '.6g')} V / {_num(c['sn_lo_v'], '.6g')} V vs "
                f"{c['target_hi_v']:.6g} V / {c['target_lo_v']:.6g} V (tolerance "
                f"{c['tolerance_v']:g} V)")
    return rows.check_text(name, c)


def failed_lines(points):
    return [f"{p['corner']} {p['temp_c']:g} C: {check_text(name, c)}"
            for p in points for name, c in p["check"].items()
            if name != "pass" and not c["pass"]]


METHOD = ("transient row change on the column line (benches/settling.py), settling to "
          "+-tolerance x full swing at the hold cap, worst edge; hand formula per edge: slew "
          "C dV / I plus C / G x ln(1 / tolerance) from the hand deck's op points and "
          "admittances (benches/settling_hand.py); {line} line judged; {full}; tightened "
          "numerics at the first CI point; model section and temperature read from each "
          "ngspice log")


def summary(points, spec, line_kind="reduced", full_check=True):
    hands = [p["check"]["hand"] for p in points]
    rels = [abs(h["rel_diff"]) for h in hands]
    failed = failed_lines(points)
    full = ("the full 256-instance line judged" if line_kind == "full" else
            "checked against the full line at the first CI point" if full_check else
            "NOT checked against the full line in this run (CI runs the full-line check at the "
            "schematic stage only; `make` runs it at both stages)")
    return {"method": METHOD.format(line=line_kind, full=full), "main": "hand",
            "tolerance": sh.HAND_TOL,
            "worst_rel_diff": math.inf if any(math.isnan(r) for r in rels) else max(rels),
            "max": spec["max_s"],
            "pass": all(p["check"]["pass"] for p in points) and not failed, "failed": failed}


# --- the run -----------------------------------------------------------------------------------

def setup_for(kit, stage, kit_build, pixel, gds, spec, solver=None):
    netlists = kit_build / "netlists"
    render_cells(kit, netlists)
    if pixel is None:
        pixel = netlists / "pixel.spice" if stage == "schematic" \
            else kit_build / "signoff" / "pixel-rc.spice"
    text = decks.check_pixel(pixel, (netlists / "pixel.spice").read_text())
    if decks.pixel_sn_node(text) is None:
        raise decks.DeckError(f"{pixel}: the pixel names no storage node 'sn': the bench "
                              "can't check the SN levels it sets")
    gds = Path(gds) if gds else kit_build / "layout" / "pixel.gds"
    return {"pixel": str(pixel), "pixel_text": text, "ports": cl.pixel_ports(text),
            "switch": switch_levels(text, kit), "levels": sn_levels(kit, spec),
            "wire": cl.wire(kit, gds), "spec": spec, "timing": timing(spec),
            "solver": solver or SOLVER[stage], "sn_path": lambda inst: f"{inst.lower()}.sn"}


def simulate(kit, stage, kit_build, setup, points, line_kind, full_check):
    jobs = jobs_for(points, stage, line_kind, full_check, kit_build, setup["spec"], kit)
    for job in jobs:
        prepare(job, kit, stage, setup, kit_build / "netlists")
    with ThreadPoolExecutor(max_workers=tools.workers()) as pool:
        return list(zip(jobs, pool.map(execute, jobs)))


def collect(outcomes):
    """{(corner, temp_c): {kind: run}}; raise CheckFailed on any run that failed."""
    failed = [f"{job['run']}: {out}" for job, out in outcomes if isinstance(out, Exception)]
    if failed:
        raise CheckFailed("; ".join(failed))
    by_point = {}
    for job, out in outcomes:
        runs = by_point.setdefault((job["corner"], job["temp_c"]), {})
        if job["kind"] in runs:
            raise CheckFailed(f"{job['corner']} {job['temp_c']:g} C: {job['kind']} ran twice")
        runs[job["kind"]] = dict(out, run=job["run"], line=job["line"],
                                 deck_run=job["run"].split("/", 1)[1])
    return by_point


def build_result(kit, stage, outcomes, setup, points, line_kind, full_check, point_set, stamp,
                 sections):
    by_point = collect(outcomes)
    out = []
    for p in points:
        runs = by_point.get((p["corner"], p["temp_c"]), {})
        if not {"main", "hand"} <= set(runs):
            raise CheckFailed(f"{p['corner']} {p['temp_c']:g} C: runs {sorted(runs)}")
        out.append(build_point(p, runs, setup["spec"], setup["levels"], sections, kit))
    spec = setup["spec"]
    conditions = {
        "pixel": setup["pixel"], "rows": spec["rows"], "line": line_kind,
        "full_line_check": f"{points[0]['corner']} {points[0]['temp_c']:g} C"
                           if full_check or line_kind == "full" else "none in this run",
        "points": point_set, "sn_hi_v": setup["levels"][0], "sn_lo_v": setup["levels"][1],
        "switches": setup["switch"][0], "wire": setup["wire"], "window_s": spec["row_time_s"],
        "tolerance_of_swing": spec["tolerance"], "solver": setup["solver"],
        "reltol": RELTOL, "tmax_s": TMAX_S, "method": "gear"}
    result = {"kit": kit["kit"], "row": ROW, "stage": stage, "unit": UNIT, **stamp,
              "line": line_kind, "conditions": conditions, "points": out,
              "check": summary(out, spec, line_kind, full_check)}
    if setup["wire"]["planned"]:
        result["note"] = planned_note(setup["wire"], spec["rows"])
    return result


def planned_note(wire, rows):
    """What the verdict prints beside a line whose pixel is not laid out."""
    return (f"column load from the schematic pixel: {rows} pixels with their device "
            f"capacitances and a planned wire of {wire['r_segment_ohm']:.3g} ohm a pixel "
            f"(pitch {wire['pitch_um']:g} um, {wire['mean_width_um']:g} um wide, "
            f"{wire['sheet_ohm_per_sq']:g} ohm/sq): the pixel is not laid out on this kit, "
            f"so this is not the specification's line of extracted pixels")


def _s(x):
    return f"{x * 1e9:.4g} ns"


def show(result):
    """One line per point: which line ran, the hold cap's edges, the column's, the checks."""
    lines = []
    for p in result["points"]:
        c, hold, col = p["check"], p["nodes"]["hold"], p["nodes"]["column"]
        edges = ", ".join(f"{n} {_s(e['settling_s']) if e['settled'] else 'NOT SETTLED'}"
                          for n, e in hold["edges"].items())
        cols = ", ".join(f"{n} {_s(e['settling_s']) if e['settled'] else 'NOT SETTLED'}"
                         for n, e in col["edges"].items())
        parts = [f"{p['line']} line: hold {_s(p['value'])} ({p['worst_edge']} worst; {edges}; "
                 f"swing {hold['swing_v']:.4g} V)", f"column {cols}",
                 f"hand {_s(c['hand']['reference'])} ({100 * c['hand']['rel_diff']:+.1f} %)"]
        if "line" in c:
            parts.append(f"reduced {_s(c['line']['reduced'])} vs full {_s(c['line']['full'])} "
                         f"({100 * c['line']['rel_diff']:+.3f} %)")
        if "numerics" in c:
            parts.append(f"reltol/10 step/2 {_s(c['numerics']['reference'])} "
                         f"({100 * c['numerics']['rel_diff']:+.3f} %)")
        parts.append(f"SN {p['sn_v']['hi']['edge1']:.4g} / {p['sn_v']['lo']['edge1']:.4g} V")
        parts.append("loaded " + ", ".join(f"{v['section']} {v['temp_c']:g} C"
                                           for v in p["loaded"].values()))
        failed = [k for k, v in c.items() if k != "pass" and not v["pass"]]
        parts.append("pass" if c["pass"] else "FAIL: " + ", ".join(failed))
        lines.append(f"settling {result['stage']} {p['corner']} {p['temp_c']} C: "
                     + " | ".join(parts))
    for line in lines:
        print(line)
    return lines


def run_bench(kit_name, stage, build, pixel=None, point_set="ci", line_kind="reduced",
              full_check=True, gds=None, table=None, solver=None):
    """Simulate, check and write the result; return the exit code (EXIT_*)."""
    kit = load_kit(kit_name)
    kit_build = Path(build) / kit_name
    path = kit_build / "results" / f"{ROW}-{stage}.json"
    path.unlink(missing_ok=True)
    stamp = provenance.stamp(kit)
    sections = loaded.section_values(kit)
    spec = spec_terms(table)
    tools.need("ngspice")
    points = bench_points(kit, point_set)
    first = dict(kit["ci_corners"][0])
    points = [first] + [p for p in points if p != first] if first in points else points
    setup = setup_for(kit, stage, kit_build, pixel, gds, spec, solver)
    outcomes = simulate(kit, stage, kit_build, setup, points, line_kind, full_check)
    try:
        result = build_result(kit, stage, outcomes, setup, points, line_kind, full_check,
                              point_set, stamp, sections)
    except (CheckFailed, sh.HandError) as err:
        print(f"{ROW} {stage}: COULD NOT RUN: {err}", file=sys.stderr)
        return EXIT_CANT_RUN
    show(result)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(finite_or_null(result), indent=1, allow_nan=False) + "\n")
    print(f"wrote {path}")
    if not result["check"]["pass"]:
        for line in result["check"]["failed"]:
            print(f"{ROW} {stage}: CHECK FAILED: {line}", file=sys.stderr)
        return EXIT_DISAGREED
    return EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m benches.settling",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("--stage", required=True, choices=decks.STAGES)
    ap.add_argument("--pixel", type=Path, help="netlist holding .subckt pixel (e.g. RC extracted)")
    ap.add_argument("--points", required=True, choices=("ci", "all"))
    ap.add_argument("--line", required=True, choices=cl.LINE_KINDS)
    ap.add_argument("--full-check", choices=("yes", "no"), default="yes",
                    help="run the other line at the first CI point and compare (default yes)")
    ap.add_argument("--solver", choices=SOLVERS,
                    help="ngspice's linear solver (default: klu at the schematic stage, sparse "
                         "at the extracted stage)")
    ap.add_argument("--gds", type=Path, help="the pixel's GDS (default build/<kit>/layout)")
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    return could_not_run(
        "bench",
        lambda: run_bench(args.kit, args.stage, args.build, args.pixel, args.points, args.line,
                          args.full_check == "yes", args.gds, solver=args.solver),
        (KitError, decks.DeckError, tools.ToolError, loaded.LibraryError, SpecError,
         provenance.VersionError, jinja2.TemplateError))


if __name__ == "__main__":
    sys.exit(main())
