"""The noise budget at the CDS output (VR - VS), printed beside the rows and judged against the
specification's temporal_noise limit (spec/table.yaml, never copied here).

python3 -m benches.noise_budget <kit> --stage schematic|extracted [--pixel PIXEL.spice]
                                --points ci|all [--build build]

One deck per point (benches/templates/noise_budget.sp.j2, run folder
build/<kit>/runs/noise_budget-<stage>-<corner>-<temp>/) measures, in the hold state (RST and SH
open, the row selected, the follower chain biased), SN's capacitance and each hold cap's by a
small-signal .ac, the gain from SN to each hold cap by a 1 Hz .ac, and the chain's noise at each
hold cap with its switch closed by .noise. The terms, each in V^2 at the CDS output, add in power:
- sn_ktc_signal, sn_ktc_reset: kT/C of SN when the signal sample is taken (SH opening) and when
  the reset sample is taken (RST and SH opening), each times the gain squared. These are two
  different resets, so CDS does not cancel them (Marston, Solid-state imaging: a critique of the
  CMOS sensor, Appendix D Correlated Double Sampling). At SH's opening the whole of SN's noise is
  kT/C_SN: the reset of PD and SN together leaves kT/(C_PD + C_SN) on both, the closed SH adds
  kT/C_series across them, and SN's share of the two sums to kT/C_SN.
- hold_ktc_vs, hold_ktc_vr: kT/C of each hold cap when its switch opens (gain 1 to the output).
- followers_signal, followers_reset: the chain's noise (pixel follower, row select, column sink,
  buffer) integrated at the sampled hold cap, once per sample.
Assumptions (also written into the result):
- the noise floor in the dark: SN sits at the reset level (kit bench.vrst_v) at both samples;
- the two samples' follower noise is uncorrelated. CDS passes 4 sin^2(pi f dt) of the follower
  noise, dt the time between the samples: taken as 0 below 1/dt and as 2 (two samples) above.
  dt is at most the row time, so the integral starts at 1/row_time_s (the specification's
  conditions): it counts the 1/f part from a lower frequency than 1/dt, an upper bound;
- the sampling switch's own noise at the hold cap is left out of the followers' term: the hold
  cap's full kT/C stands for it (its share, with the buffer's output resistance in series, is
  smaller);
- SN is held by an ideal source in the .noise (its sampled noise is the kT/C term); one pixel
  is on the column line (the 255 others' capacitance would narrow the band: left out, an upper
  bound); photon and dark-current shot noise are not in the budget.

Checks per point: SN's and the hold caps' capacitances against the MIM that the kit's size set
and model library imply, the gains against the chain-gain hand formula from the deck's own op
point, the kT/C part of the budget against the same formula written apart
(benches/noise_hand.py), the followers' noise above the band (below), the model section and
temperature ngspice loaded (benches/loaded.py). Exit codes: 0 every point at or below the limit
and every check agreeing; 1 the result is written but a point is above the limit or a check
disagrees; 2 the budget could not be computed (no result is written, a stale one is removed).

The tail check judges the spectrum of the terms the budget takes from .noise: the followers'
groups (FOLLOWER_GROUPS). After each band the deck runs the same .noise at the band's two
highest frequencies alone and writes every device's and generator's density to noise_<tag>.raw
in the run folder (benches/noise_log.py read_spectrum; its onoise_spectrum must equal the
band's two highest points, which the log prints). The followers' power density (their devices'
generators' squares summed) is carried on above the band as a power law through those two
points; the power it adds, over the followers' band power, must be at most TAIL_MAX. A density
that does not fall faster than 1/f has no finite tail: recorded as null with its reason, and it
fails. The sample_hold group's tail and the total spectrum's are printed and recorded as
information, not judged: the budget does not take that group's noise from .noise (the hold
caps' kT/C stands for it), and on ihp-sg13g2 the group holds the MIM model's series resistor
(cap_cmim's R1, 55 mOhm in capacitors_mod.lib), whose thermal noise is flat at the hold cap up
to about 1/(2 pi R1 C), some 14 THz.
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from benches import decks, loaded, ngspice, noise_hand, noise_log
from benches import handcheck as hc
from benches.run import could_not_run, render_cells
from flow import provenance, tools
from kits.load import KitError, bench_points, load_kit
from spec import checks as spec_checks
from spec.table import SpecError, checked_table

NAME = "noise_budget"
TEMPLATE = "noise_budget.sp.j2"
UNIT = "V rms"
LIMIT_ROW = "temporal_noise"
CELL_FILES = ("bias_sink.spice", "buffer.spice", "cds_sample_hold.spice")
EXIT_PASS, EXIT_DISAGREED, EXIT_CANT_RUN = 0, 1, 2
# The spectrum file each copy's deck writes in its run folder (format with tag=).
SPECTRUM_FILE = "noise_{tag}.raw"

# The terms of the budget, each in V^2 at the CDS output; a point lacking one is not computed.
TERMS = ("sn_ktc_signal", "sn_ktc_reset", "hold_ktc_vs", "hold_ktc_vr",
         "followers_signal", "followers_reset")

# The two copies of the chain in the deck: the signal sample onto VS (VR held) and the reset
# sample onto VR (VS held).
COPIES = ({"tag": "s", "what": "signal", "sampled": "vs", "held": "vr"},
          {"tag": "r", "what": "reset", "sampled": "vr", "held": "vs"})
# .noise contributions by the cell instance that holds them; the sample_hold group is the
# sampling switch, for which the hold cap's kT/C term stands.
GROUPS = {"xpix": "pixel", "xsink": "sink", "xbuf": "buffer", "xsh": "sample_hold"}
FOLLOWER_GROUPS = ("pixel", "sink", "buffer", noise_log.OTHER)

# The op-point figures of each copy for the gain's hand formula (benches/handcheck.py).
OP_POINT = [("sf", "gm"), ("sf", "gmbs"), ("sf", "gds"), ("sel", "gm"), ("sel", "gmbs"),
            ("sel", "gds"), ("sink_out", "gds"), ("buf_sf", "gm"), ("buf_sf", "gds"),
            ("buf_src", "gds")]

# Frequencies. The gain is read at 1 Hz, where the chain's poles (tens of MHz) are far away.
# The capacitances at 100 kHz: SN's current at 1 Hz to 100 kHz gave the same C to 6 digits
# (sky130A tt 27 C), and 100 kHz keeps the conductive part (gmin, leakage) 1e-4 of it.
GAIN_FREQ_HZ = 1.0
CAP_FREQ_HZ = 1e5
# The .noise band: from 1/row_time_s to 100 GHz, 10 points per decade (ngspice integrates a
# power law between points; 40 per decade gave the followers' power 0.18 % higher and the total
# 0.05 %, CI points, sky130A schematic). The band's highest point is 81 GHz (the sweep's last
# below 100 GHz). The followers' density above the band is judged by TAIL_MAX; the runs of
# `python3 -m benches.noise_budget <kit> --stage schematic --points ci` (branch noisetail on
# main 9686ce4) gave their tail 3.0e-6 to 3.7e-6 of their band power on sky130A (power density
# f^-1.9 to f^-2.4) and 8.3e-6 to 3.1e-5 on ihp-sg13g2 (f^-2.9 to f^-3.1). The whole spectrum
# falls slower: on sky130A its tail was 0.09 % to 0.11 % (f^-1.3 to f^-1.5, the sampling
# switches), on ihp-sg13g2 it has none (f^-0.6 to f^-1.0: cap_cmim's series resistor). Earlier,
# with the tail judged on the whole spectrum: above 100 GHz the models' resistive networks keep
# a density that falls only as f^-1.06 (0.8 THz, sky130A); a band to 1 THz added 0.14 % of the
# band's power and failed that check, so the band stops at 100 GHz.
NOISE_F_HIGH_HZ = 1e11
NOISE_POINTS_PER_DECADE = 10

# Tolerances (relative unless named _V).
# - capacitances against the MIM (and, at the extracted stage, the extracted capacitors on sn,
#   10.7 fF on the laid-out pixel, summed from the netlist's C lines): the deck's SN adds the
#   follower's gate and the sample switch's junction, the hold cap its switches' junctions.
#   10 % catches a factor 2 (50 % or 100 %) while the MIM is at least ten times those parasitics.
CAP_TOL = 0.10
# - gains against the chain-gain hand formula (benches/handcheck.py) from the deck's op point.
#   With SN at the reset level the PMOS buffer runs at |Vds| about 2.7 V, where the model's
#   impact-ionization current counts (op-point isub 4.6 % of its drain current at ff -20 C);
#   the formula leaves its conductance out. The buffer stage's .ac gain there implies 4.4e-7 S
#   more at its output than gm + gds + gds_src (1 % of gm); the pixel stage agreed to 1e-5.
#   Over the 15 points (sky130A schematic) the formula came out 0.16 % to 1.02 % above the .ac
#   gain, ff and sf highest. 3 % catches a factor 2 (50 %, 100 %) and a sign with room for that
#   term; the chain_gain row's 0.5 % holds at its own operating point, SN at 1.8 V.
GAIN_TOL = 0.03
# - the kT/C part against the hand formula's: the sum of both SN samples and both hold caps.
#   One SN sample left out removes about a third of it, a hold cap about a fifth, a factor 2
#   on either capacitance 20 % or more; 10 % catches each.
KTC_TOL = 0.10
# - noise above the band: the followers' power density (FOLLOWER_GROUPS, from the spectrum
#   file) as a power law through the band's two highest points, carried on to infinity, must
#   add at most 1 % of the followers' band power (a density falling no faster than 1/f has no
#   finite tail and fails). The sample_hold group's and the whole spectrum's are recorded, not
#   judged (the module's docstring says why).
TAIL_MAX = 0.01
# - the spectrum file against the band: its two frequencies against the band's two highest
#   (the deck passes them with 6 digits) and its onoise_spectrum against the band's there
#   (7 digits printed). A density that changes as f^-2 moves by 1e-5 over a 5e-6 step in f.
SPECTRUM_TOL = 1e-4
# - op point: SN at the asked level, the held cap's node at the sampled cap's level.
OP_TOL_V = 1e-3


class BudgetError(Exception):
    """The budget can't be computed: a missing term or figure, a garbled log, a bad input."""


def spec_limit(table):
    """(limit in V rms, row_time_s) from the specification table."""
    cs = table["column_slice"]
    row = cs["rows"].get(LIMIT_ROW)
    if not isinstance(row, dict) or row.get("unit") != UNIT or "max" not in row:
        raise BudgetError(f"specification row {LIMIT_ROW} has no max in {UNIT}")
    limit, row_time = row["max"], cs["conditions"].get("row_time_s")
    for name, value in ((f"{LIMIT_ROW} max", limit), ("conditions.row_time_s", row_time)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"specification {name} {value!r} is not a positive number")
    return float(limit), float(row_time)


# ---------------------------------------------------------------------------------- deck

def follower_devices(text, kit):
    """{sf, sel}: the pixel's NMOS follower and row select (benches/decks.py
    find_pixel_devices, which finds them by what they connect to)."""
    try:
        found = decks.find_pixel_devices(text, kit)
    except decks.DeckError as err:
        raise BudgetError(str(err)) from err
    return {role: found[role]["instance"] for role in ("sf", "sel")}


def op_vectors(kit, tag, pixel_devices):
    out = []
    for dev, param in OP_POINT:
        if dev in decks.CELL_DEVICES:
            path, kind = decks.CELL_DEVICES[dev]
            top, rest = path.split(".", 1)
            path = f"{top}_{tag}.{rest}"
        else:
            path, kind = f"xpix_{tag}.{pixel_devices[dev]}", "nmos"
        out.append((f"{dev}_{param}", decks.op_vector(kit, path, kind, param)))
    return out


def copy_nodes(ports, copy):
    """Each cell's instance nodes for one copy, by port name (decks.connect_by_name)."""
    t = copy["tag"]
    closed = {"vs": ("shs", "shs_b"), "vr": ("shr", "shr_b")}
    on, on_b = closed[copy["sampled"]]
    off, off_b = closed[copy["held"]]
    return {
        "pixel_nodes": decks.connect_by_name(ports["pixel"], {
            "vdd": "vdd", "vrst": "vrst", "rst": "rst", "sh": "sh", "row": "row",
            "col": f"col_{t}", "pd": f"pd_{t}", "vss": "0"}),
        "sink_nodes": decks.connect_by_name(ports["bias_sink"], {
            "iref": f"iref_{t}", "col": f"col_{t}", "vss": "0"}),
        "buffer_nodes": decks.connect_by_name(ports["buffer"], {
            "in": f"col_{t}", "out": f"out_{t}", "ibp": f"ibp_{t}", "vdd": "vdd", "vss": "0"}),
        "sh_nodes": decks.connect_by_name(ports["cds_sample_hold"], {
            "in": f"out_{t}", "vr": f"vr_{t}", "vs": f"vs_{t}", on: "vdd", on_b: "0",
            off: "0", off_b: "vdd", "vdd": "vdd", "vss": "0"}),
    }


def render_deck(kit, stage, corner, temp_c, ports, pixel_devices, f_low_hz):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(decks.TEMPLATES)),
                             trim_blocks=True, lstrip_blocks=True,
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    copies = [dict(c, **copy_nodes(ports, c), op_vectors=op_vectors(kit, c["tag"], pixel_devices))
              for c in COPIES]
    return env.get_template(TEMPLATE).render(
        kit=kit, stage=stage, corner=corner, temp_c=temp_c, **decks.model_context(kit, corner),
        vrst_v=f"{float(kit['bench']['vrst_v']):g}", sn_v=f"{float(kit['bench']['vrst_v']):g}",
        column_bias_ref_a=f"{float(kit['bench']['column_bias_ref_a']):g}",
        buffer_bias_ref_a=f"{float(kit['bench']['buffer_bias_ref_a']):g}",
        gain_freq_hz=f"{GAIN_FREQ_HZ:g}", cap_freq_hz=f"{CAP_FREQ_HZ:g}",
        noise_f_low_hz=f"{f_low_hz:.6g}", noise_f_high_hz=f"{NOISE_F_HIGH_HZ:g}",
        noise_points_per_decade=NOISE_POINTS_PER_DECADE, spectrum_file=SPECTRUM_FILE,
        copies=copies)


def expected():
    """The figure names (without rastel_) the deck prints, each once."""
    names = []
    for c in COPIES:
        t = c["tag"]
        names += [f"vsn_{t}", f"vcol_{t}", f"vout_{t}", f"vsampled_{t}", f"vheld_{t}"]
        names += [f"{t}_{dev}_{param}" for dev, param in OP_POINT]
        names += [f"gain_{t}", f"c_sn_{t}", f"g_sn_{t}", f"c_held_{t}", f"noise_{t}",
                  f"spec_f1_{t}", f"spec_s1_{t}", f"spec_f2_{t}", f"spec_s2_{t}"]
    return names


def noise_groups():
    return {f"{inst}_{c['tag']}": group for c in COPIES for inst, group in GROUPS.items()}


def read_log(text, kit, spectra):
    """{"figures", "temps_c", "noise": {tag: noise_log.read()}, "spectra": {tag:
    noise_log.read_spectrum()}} of one deck's log and its spectrum files' texts (spectra: {tag:
    text, None when the file is missing}); raise ngspice.MeasurementError when anything is
    missing or garbled, or a spectrum file is not the band's two highest points."""
    out = {"figures": ngspice.parse(text, expected(), kit), "temps_c": ngspice.temperatures(text)}
    out["noise"] = {c["tag"]: noise_log.read(text, c["tag"], noise_groups(), kit) for c in COPIES}
    out["spectra"] = {c["tag"]: noise_log.read_spectrum(spectra.get(c["tag"]), c["tag"],
                                                        noise_groups(), kit) for c in COPIES}
    for c in COPIES:
        t = c["tag"]
        total, printed = out["noise"][t]["total"], out["figures"][f"noise_{t}"]
        if abs(total - printed) > 1e-6 * max(total, printed):
            raise ngspice.MeasurementError(f"noise {t}: block total {total:g} V rms, printed "
                                           f"{printed:g}")
        spec = out["spectra"][t]
        for name, key, label in (("f", "freq_hz", "frequency"), ("s", "total", "onoise_spectrum")):
            for j in (0, 1):
                got, want = spec[key][j], out["figures"][f"spec_{name}{j + 1}_{t}"]
                if not abs(got - want) <= SPECTRUM_TOL * abs(want):
                    raise ngspice.MeasurementError(
                        f"noise spectrum {t}: {label} {got:.7g} at its point {j}, the band's "
                        f"is {want:.7g}")
    return out


def spectrum_texts(folder):
    """{tag: the text of the copy's spectrum file, None when it is missing}."""
    out = {}
    for c in COPIES:
        path = Path(folder) / SPECTRUM_FILE.format(tag=c["tag"])
        out[c["tag"]] = path.read_text(errors="replace") if path.is_file() else None
    return out


# ----------------------------------------------------------------------------- the budget

def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{what} is {value!r}, not a positive finite number")
    return float(value)


def follower_power(noise):
    """V^2 of the follower groups at one hold cap (the sample_hold group left out)."""
    return sum(noise["groups"].get(g, 0.0) ** 2 for g in FOLLOWER_GROUPS)


def terms_of(figures, noise, temp_c):
    """{term: V^2} of one point from its deck's figures and noise blocks."""
    f = figures
    try:
        return {
            "sn_ktc_signal": f["gain_s"] ** 2 * noise_hand.ktc(temp_c, f["c_sn_s"]),
            "sn_ktc_reset": f["gain_r"] ** 2 * noise_hand.ktc(temp_c, f["c_sn_r"]),
            "hold_ktc_vs": noise_hand.ktc(temp_c, f["c_held_r"]),
            "hold_ktc_vr": noise_hand.ktc(temp_c, f["c_held_s"]),
            "followers_signal": follower_power(noise["s"]),
            "followers_reset": follower_power(noise["r"]),
        }
    except (KeyError, noise_hand.HandError) as err:
        raise BudgetError(f"a term can't be computed: {err}") from err


def total(terms):
    """The budget in V rms: the terms (V^2) summed in power. Every term of TERMS must be there,
    finite and >= 0, and no other: a missing or bad term is an error, never a zero."""
    missing = [t for t in TERMS if t not in terms]
    extra = sorted(set(terms) - set(TERMS))
    if missing or extra:
        raise BudgetError(f"terms missing {missing}, not expected {extra}")
    for name in TERMS:
        value = terms[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise BudgetError(f"term {name} is {value!r}, not a finite power >= 0")
    return math.sqrt(sum(terms[t] for t in TERMS))


def worst_point(points):
    """The point of the greatest total (the first of equals)."""
    if not points:
        raise BudgetError("no points")
    return max(points, key=lambda p: p["total_v"])


def tail_fraction(freq_hz, density_v2_per_hz, band_v2):
    """The noise power above the band over the band's: the power density (V^2/Hz) at the
    band's two highest points carried on to infinity as a power law. {"value", "slope",
    "reason"}: value None, with its reason, when there is no finite figure (a density that
    does not fall faster than 1/f, or no band power); JSON holds no inf."""
    (f1, f2), (p1, p2) = freq_hz, density_v2_per_hz
    if not (0 < f1 < f2) or not all(isinstance(p, (int, float)) and math.isfinite(p)
                                    and p >= 0 for p in (p1, p2, band_v2)):
        return {"value": None, "slope": None,
                "reason": f"no power law through {freq_hz} Hz, {density_v2_per_hz} V^2/Hz"}
    if p2 == 0:                 # nothing at the band's top: no tail
        return {"value": 0.0, "slope": None, "reason": None}
    if p1 == 0:
        return {"value": None, "slope": None,
                "reason": "the density rises from zero at the band's top: no finite tail"}
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if slope >= -1:
        return {"value": None, "slope": slope,
                "reason": f"the power density falls as f^{slope:.2f}, not faster than 1/f: "
                          f"no finite tail"}
    if band_v2 <= 0:
        return {"value": None, "slope": slope, "reason": "no band power to compare with"}
    return {"value": p2 * f2 / (-slope - 1) / band_v2, "slope": slope, "reason": None}


def group_tail(spectrum, noise, groups):
    """The tail of `groups` together at one hold cap: their power density (each group's
    devices' generators' squares) at the spectrum file's two points against their band
    power."""
    density = [sum(spectrum["groups"].get(g, [0.0, 0.0])[j] ** 2 for g in groups)
               for j in (0, 1)]
    band = sum(noise["groups"].get(g, 0.0) ** 2 for g in groups)
    return {"groups": list(groups), "freq_hz": list(spectrum["freq_hz"]),
            "density_v2_per_hz": density, "band_v2": band,
            **tail_fraction(spectrum["freq_hz"], density, band)}


# Why the tails other than the followers' are recorded but not judged.
NOT_JUDGED = {
    "sample_hold": "not judged: the budget takes this group's noise from the hold caps' kT/C "
                   "formula, not from .noise",
    "total": "not judged: it holds the sample_hold group",
}


def tails(log, tag):
    """{followers (judged), sample_hold, total (information)}: the tails of copy `tag`."""
    spectrum, noise, figures = log["spectra"][tag], log["noise"][tag], log["figures"]
    out = {"followers": dict(group_tail(spectrum, noise, FOLLOWER_GROUPS), judged=True),
           "sample_hold": dict(group_tail(spectrum, noise, ("sample_hold",)), judged=False,
                               why=NOT_JUDGED["sample_hold"])}
    freq = [figures[f"spec_f1_{tag}"], figures[f"spec_f2_{tag}"]]
    density = [figures[f"spec_s1_{tag}"] ** 2, figures[f"spec_s2_{tag}"] ** 2]
    band = figures[f"noise_{tag}"] ** 2
    out["total"] = {"groups": "all", "freq_hz": freq, "density_v2_per_hz": density,
                    "band_v2": band, **tail_fraction(freq, density, band), "judged": False,
                    "why": NOT_JUDGED["total"]}
    return out


def tail_check(tail):
    """The followers' tail as a check: a value None (no finite tail) fails, with its reason."""
    value = tail["value"]
    check = {"value": value, "limit": TAIL_MAX, "slope": tail["slope"],
             "groups": tail["groups"], "pass": value is not None and value <= TAIL_MAX}
    if tail["reason"]:
        check["reason"] = tail["reason"]
    return check


def point_checks(kit, corner, temp_c, log, terms, mim, sections):
    """The point's checks, each with 'pass'; the dict's 'pass' is the AND of them."""
    figures = log["figures"]
    c_sn_hand, c_hold_hand = mim
    op = {c["tag"]: {f"{dev}_{param}": figures[f"{c['tag']}_{dev}_{param}"]
                     for dev, param in OP_POINT} for c in COPIES}
    gain_hand = {t: noise_hand.gain_hand(op[t]) for t in op}
    checks = {
        "hand_c_sn_signal": hc.compare(figures["c_sn_s"], c_sn_hand, CAP_TOL),
        "hand_c_sn_reset": hc.compare(figures["c_sn_r"], c_sn_hand, CAP_TOL),
        "hand_c_hold_vs": hc.compare(figures["c_held_r"], c_hold_hand, CAP_TOL),
        "hand_c_hold_vr": hc.compare(figures["c_held_s"], c_hold_hand, CAP_TOL),
        "hand_gain_signal": hc.compare(figures["gain_s"], gain_hand["s"], GAIN_TOL),
        "hand_gain_reset": hc.compare(figures["gain_r"], gain_hand["r"], GAIN_TOL),
        "hand_ktc": hc.compare(sum(v for k, v in terms.items() if "_ktc_" in k),
                               noise_hand.ktc_sum_hand(temp_c, c_sn_hand, c_hold_hand,
                                                       gain_hand["s"], gain_hand["r"]),
                               KTC_TOL),
    }
    for c in COPIES:
        checks[f"tail_{c['what']}"] = tail_check(tails(log, c["tag"])["followers"])
    sn_v = float(kit["bench"]["vrst_v"])
    offsets = {f"sn_{c['tag']}": figures[f"vsn_{c['tag']}"] - sn_v for c in COPIES}
    offsets.update({f"held_{c['tag']}": figures[f"vheld_{c['tag']}"]
                    - figures[f"vsampled_{c['tag']}"] for c in COPIES})
    checks["op_point"] = {"offsets_v": offsets, "tolerance_v": OP_TOL_V,
                          "pass": all(abs(v) <= OP_TOL_V for v in offsets.values())}
    checks["section"] = loaded.section_check(corner, figures, sections)
    checks["temperature"] = loaded.temperature_check(temp_c, log["temps_c"])
    checks["pass"] = all(c["pass"] for c in checks.values())
    return checks


def build_point(kit, corner, temp_c, run, log, mim, sections, limit_v):
    """One point of the result from its deck's log (read_log()); raise BudgetError when the
    budget can't be computed. A check that disagrees is recorded, not raised."""
    figures, noise = log["figures"], log["noise"]
    terms = terms_of(figures, noise, temp_c)
    value = total(terms)
    checks = point_checks(kit, corner, temp_c, log, terms, mim, sections)
    return {
        "corner": corner, "temp_c": temp_c, "run": run,
        "loaded": {NAME: loaded.loaded(checks["section"], checks["temperature"])},
        "terms_v2": terms, "terms_v": {k: math.sqrt(v) for k, v in terms.items()},
        "total_v": value, "limit_v": limit_v, "met": bool(value <= limit_v),
        "capacitances_f": {"sn_signal": figures["c_sn_s"], "sn_reset": figures["c_sn_r"],
                           "hold_vs": figures["c_held_r"], "hold_vr": figures["c_held_s"]},
        "hand_capacitances_f": {"sn": mim[0], "hold": mim[1]},
        "gains": {"signal": figures["gain_s"], "reset": figures["gain_r"]},
        "followers_v": {c["what"]: {"groups": noise[c["tag"]]["groups"],
                                    "one_over_f": noise[c["tag"]]["one_over_f"],
                                    "band_total": noise[c["tag"]]["total"]} for c in COPIES},
        "op_v": {k: figures[k] for k in figures if k.startswith("v")},
        "tails": {c["what"]: tails(log, c["tag"]) for c in COPIES},
        "check": checks,
    }


TERM_LABELS = {"sn_ktc_signal": "SN kT/C signal", "sn_ktc_reset": "SN kT/C reset",
               "hold_ktc_vs": "hold kT/C VS", "hold_ktc_vr": "hold kT/C VR",
               "followers_signal": "followers signal", "followers_reset": "followers reset"}


def _uv(x):
    return f"{1e6 * x:.0f}" if isinstance(x, (int, float)) and math.isfinite(x) else "?"


def _tail_text(tail):
    slope = "" if tail["slope"] is None else f" (power density f^{tail['slope']:.2f})"
    if tail["value"] is None:
        return f"no finite tail{slope}"
    return f"{100 * tail['value']:.3g} %{slope}"


def tail_lines(p):
    """Per copy: the followers' tail (judged against TAIL_MAX), then the sample_hold group's
    and the total spectrum's (information, each with why it is not judged)."""
    out = []
    for what, t in p["tails"].items():
        verdict = "pass" if p["check"][f"tail_{what}"]["pass"] else "FAILS"
        out.append(f"  tail above the band, {what}: followers {_tail_text(t['followers'])} "
                   f"of their band power (limit {100 * TAIL_MAX:g} %, {verdict})")
        out += [f"    {k} {_tail_text(t[k])}, {t[k]['why']}" for k in ("sample_hold", "total")]
    return out


def point_line(stage, p):
    """One line per point: every term and the total in uV rms, the capacitances, the verdict;
    then the tails (tail_lines)."""
    terms = ", ".join(f"{TERM_LABELS[t]} {_uv(p['terms_v'][t])}" for t in TERMS)
    caps = p["capacitances_f"]
    failed = [k for k, c in p["check"].items() if k != "pass" and not c["pass"]]
    return "\n".join([
        f"{NAME} {stage} {p['corner']} {p['temp_c']:g} C: {terms}; total "
        f"{_uv(p['total_v'])} uV rms (limit {_uv(p['limit_v'])}) "
        f"{'met' if p['met'] else 'MISSED'}; C_SN {1e15 * caps['sn_signal']:.2f} fF, "
        f"C_hold {1e15 * caps['hold_vs']:.2f} fF, gain {p['gains']['signal']:.4f}; "
        + ("checks pass" if p["check"]["pass"] else "CHECK FAILED: " + ", ".join(failed))]
        + tail_lines(p))


def summary(result):
    """The text the verdict prints beside the rows: per point the terms and total in uV rms."""
    lines = [f"noise budget at the CDS output, {result['kit']} {result['stage']} (uV rms; "
             f"limit {_uv(result['limit']['max_v'])}, the specification's {LIMIT_ROW}):"]
    for p in result["points"]:
        lines.append(f"  {p['corner']} {p['temp_c']:g} C: " + ", ".join(
            f"{TERM_LABELS[t]} {_uv(p['terms_v'][t])}" for t in TERMS)
            + f"; total {_uv(p['total_v'])}")
    w = result["worst"]
    lines.append(f"  worst {w['corner']} {w['temp_c']:g} C: {_uv(w['total_v'])} uV rms, "
                 + ("at or below the limit" if result["met"] else "ABOVE THE LIMIT")
                 + ("" if result["check"]["pass"] else
                    f"; {len(result['check']['failed'])} check(s) disagree"))
    return "\n".join(lines)


ASSUMPTIONS = [
    "dark: SN at the reset level (kit bench.vrst_v) at both samples",
    "SN kT/C at each sample is kT/C_SN (C_SN by .ac in the hold state), times the gain squared",
    "follower noise integrated at the sampled hold cap (switch closed) from 1/row_time_s "
    "(<= 1/dt between the samples, so the 1/f part is over-counted) to the band's top; "
    "the two samples uncorrelated (counted twice)",
    "the sampling switch's own noise is left out of the followers' term: the hold cap's full "
    "kT/C stands for it",
    "SN held by an ideal source in .noise; one pixel on the column line (the others would "
    "narrow the band); photon and dark-current shot noise not included",
]


def build_result(kit, stage, points, limit_v, row_time_s, stamp):
    failed = [f"{p['corner']} {p['temp_c']:g} C: {k}" for p in points
              for k, c in p["check"].items() if k != "pass" and not c["pass"]]
    worst = worst_point(points)
    result = {
        "kit": kit["kit"], "budget": NAME, "stage": stage, "unit": UNIT, **stamp,
        "limit": {"row": LIMIT_ROW, "max_v": limit_v},
        "band_hz": [1.0 / row_time_s, NOISE_F_HIGH_HZ], "assumptions": ASSUMPTIONS,
        "points": points,
        "worst": {"corner": worst["corner"], "temp_c": worst["temp_c"],
                  "total_v": worst["total_v"]},
        "met": all(p["met"] for p in points),
        "check": {"pass": not failed, "failed": failed},
    }
    result["summary"] = summary(result)
    return result


# ------------------------------------------------------------- reading it for the verdict

def _no_constant(name):
    raise BudgetError(f"{name} is not a number")


def _tail_pass(check):
    """What a recorded tail check's 'pass' must be: a finite value (null: no finite tail) at or
    below its limit."""
    value, limit = check.get("value"), check.get("limit")
    numbers = all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                  for x in (value, limit))
    return numbers and value <= limit


def _point_failed(p):
    """The point's checks that disagree, as the result's check.failed names them; garbled
    checks (spec/checks.py), or a tail check whose 'pass' its value contradicts (a null value,
    no finite tail, never reads as a pass), raise BudgetError."""
    try:
        named = spec_checks.point_checks(p).checks
    except spec_checks.CheckError as err:
        raise BudgetError(str(err)) from err
    for name, c in p["check"].items():
        if name.startswith("tail_") and c["pass"] != _tail_pass(c):
            raise BudgetError(f"point {p['corner']} {p['temp_c']}: {name} says pass "
                              f"{c['pass']} with value {c.get('value')!r}, limit "
                              f"{c.get('limit')!r}")
    return [f"{p['corner']} {p['temp_c']:g} C: {c.name}" for c in named if not c.passed]


def read_result(path):
    """A written budget, checked whole: its provenance, every term of every point, each total
    equal to its terms' power sum, 'met' and 'worst' agreeing with the totals, each point's
    checks well formed and the failed list exactly the checks that disagree. Missing or
    garbled raises BudgetError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=_no_constant)
    except (OSError, ValueError, BudgetError) as err:
        raise BudgetError(f"{path}: unreadable: {err}") from err
    try:
        for key in ("kit", "stage", "command", "commit", "kit_version", "summary"):
            if not isinstance(data[key], str) or not data[key].strip():
                raise BudgetError(f"'{key}' missing or empty")
        if data["budget"] != NAME or data["unit"] != UNIT or \
                path.name != f"{NAME}-{data['stage']}.json":
            raise BudgetError("not a noise budget of this name, unit and stage")
        limit_v = _positive(data["limit"]["max_v"], "limit")
        if not data["points"]:
            raise BudgetError("no points")
        for p in data["points"]:
            value = total(p["terms_v2"])
            if abs(value - p["total_v"]) > 1e-9 * value or p["met"] != (value <= limit_v):
                raise BudgetError(f"point {p['corner']} {p['temp_c']}: total or met does not "
                                  f"follow from its terms")
        worst = worst_point(data["points"])
        if (data["worst"]["corner"], data["worst"]["temp_c"]) != \
                (worst["corner"], worst["temp_c"]):
            raise BudgetError(f"worst names {data['worst']['corner']} "
                              f"{data['worst']['temp_c']}, the greatest total is "
                              f"{worst['corner']} {worst['temp_c']}")
        if data["met"] != all(p["met"] for p in data["points"]):
            raise BudgetError("'met' does not follow from the points")
        check = data["check"]
        if not isinstance(check["pass"], bool) or not isinstance(check["failed"], list) \
                or check["pass"] == bool(check["failed"]):
            raise BudgetError("check pass and failed disagree")
        failed = [f for p in data["points"] for f in _point_failed(p)]
        if sorted(failed) != sorted(check["failed"]):
            raise BudgetError(f"check failed lists {check['failed']}, the points' checks "
                              f"that disagree are {failed}")
    except (KeyError, TypeError, AttributeError) as err:
        raise BudgetError(f"{path}: garbled: {err!r}") from err
    except BudgetError as err:
        raise BudgetError(f"{path}: {err}") from err
    return data


def summary_lines(build, kit_name, stages=decks.STAGES):
    """(lines, ok) for the verdict: each stage's summary, what made it, and the checks that
    disagree; ok is False when a point is above the limit or a check disagrees. A missing or
    garbled result raises BudgetError (the verdict must fail on it)."""
    lines, ok = [], True
    for stage in stages:
        data = read_result(result_path(Path(build) / kit_name, stage))
        lines += data["summary"].splitlines()
        lines.append(f"  made by: {data['command']} (commit {data['commit']}, kit "
                     f"{data['kit_version']})")
        lines += [f"  check FAILED: {t}" for t in data["check"]["failed"]]
        ok = ok and data["met"] and data["check"]["pass"]
    return lines, ok


# ------------------------------------------------------------------------------ running

def prepare(folder, kit, stage, corner, temp_c, netlists, pixel_text, ports, devices, f_low):
    decks.run_folder(folder, kit, netlists, pixel_text, CELL_FILES)
    (folder / ngspice.DECK).write_text(render_deck(kit, stage, corner, temp_c, ports, devices,
                                                   f_low))


def _run_one(folder, kit):
    try:
        text = ngspice.run_text(folder, kit)
        return read_log(text, kit, spectrum_texts(folder))
    except (ngspice.MeasurementError, tools.ToolError) as err:
        return err


def cell_ports(netlists, pixel_text):
    ports = {cell: decks.subckt_ports((netlists / f"{cell}.spice").read_text(), cell)
             for cell in ("bias_sink", "buffer", "cds_sample_hold")}
    ports["pixel"] = decks.subckt_ports(pixel_text)
    return ports


def result_path(kit_build, stage):
    """Beside the rows' results, not among them (results/ holds the specification's rows)."""
    return kit_build / "budget" / f"{NAME}-{stage}.json"


def run_budget(kit_name, stage, build, pixel=None, which="ci"):
    """Simulate, compute and write the budget; return the exit code (EXIT_*)."""
    kit = load_kit(kit_name)
    kit_build = Path(build) / kit_name
    path = result_path(kit_build, stage)
    path.unlink(missing_ok=True)
    stamp = provenance.stamp(kit)
    limit_v, row_time_s = spec_limit(checked_table())
    sections = loaded.section_values(kit)
    tools.need("ngspice")
    netlists = kit_build / "netlists"
    render_cells(kit, netlists)
    if pixel is None:
        pixel = netlists / "pixel.spice" if stage == "schematic" \
            else kit_build / "signoff" / "pixel-rc.spice"
    pixel = Path(pixel)
    if not pixel.is_file():
        raise BudgetError(f"pixel netlist not found: {pixel}")
    pixel_text = pixel.read_text()
    if decks.pixel_sn_node(pixel_text) is None:
        raise BudgetError(f"{pixel}: the pixel names no storage node 'sn'")
    ports = cell_ports(netlists, pixel_text)
    devices = follower_devices(pixel_text, kit)
    sizes = kit["sizes"]
    sn_parasitic = noise_hand.parasitic_on(pixel_text, "sn")
    points = bench_points(kit, which)
    jobs = []
    for pt in points:
        run = f"{NAME}-{stage}-{pt['corner']}-{pt['temp_c']:g}"
        folder = kit_build / "runs" / run
        prepare(folder, kit, stage, pt["corner"], pt["temp_c"], netlists, pixel_text, ports,
                devices, 1.0 / row_time_s)
        density = noise_hand.mim_density(kit, pt["corner"])
        # SN: the MIM, plus at the extracted stage the capacitors the extraction put on sn.
        mim = (noise_hand.mim_capacitance(sizes["pixel"]["csn"], *density) + sn_parasitic,
               noise_hand.mim_capacitance(sizes["cds_sample_hold"]["cap"], *density))
        jobs.append((pt, f"runs/{run}", folder, mim))
    with ThreadPoolExecutor(max_workers=tools.workers()) as pool:
        logs = list(pool.map(_run_one, [job[2] for job in jobs], [kit] * len(jobs)))
    failed = [f"{run}: {log}" for (_, run, _, _), log in zip(jobs, logs)
              if isinstance(log, Exception)]
    if failed:
        raise BudgetError("; ".join(failed))
    out = [build_point(kit, pt["corner"], pt["temp_c"], run, log, mim, sections, limit_v)
           for (pt, run, _, mim), log in zip(jobs, logs)]
    result = build_result(kit, stage, out, limit_v, row_time_s, stamp)
    for p in out:
        print(point_line(stage, p))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, allow_nan=False) + "\n")
    print(result["summary"])
    print(f"wrote {path}")
    code = EXIT_PASS
    if not result["check"]["pass"]:
        for line in result["check"]["failed"]:
            print(f"{NAME} {stage}: CHECK FAILED: {line}", file=sys.stderr)
        code = EXIT_DISAGREED
    if not result["met"]:
        print(f"{NAME} {stage}: worst {result['worst']['corner']} "
              f"{result['worst']['temp_c']:g} C {_uv(result['worst']['total_v'])} uV rms is "
              f"above the {LIMIT_ROW} limit {_uv(limit_v)} uV rms", file=sys.stderr)
        code = EXIT_DISAGREED
    return code


def main(argv=None):
    ap = argparse.ArgumentParser(prog=f"python3 -m benches.{NAME}",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("kit")
    ap.add_argument("--stage", required=True, choices=decks.STAGES)
    ap.add_argument("--pixel", type=Path, help="netlist holding .subckt pixel (e.g. RC extracted)")
    ap.add_argument("--points", required=True, choices=("ci", "all"))
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    # A crash is a budget that could not be computed, never a pass.
    return could_not_run(
        NAME, lambda: run_budget(args.kit, args.stage, args.build, args.pixel, args.points),
        (BudgetError, KitError, decks.DeckError, tools.ToolError, loaded.LibraryError,
         noise_hand.HandError, provenance.VersionError, SpecError, ngspice.MeasurementError,
         jinja2.TemplateError))


if __name__ == "__main__":
    sys.exit(main())
