#!/usr/bin/env python3
"""Measure the ihp-sg13g2 photodiode's reverse current and what it does to the pixel.

A measurement script of the design note docs/design-ihp-sg13g2.md ("Photodiode leakage"), not a
bench of the flow: it judges nothing and no row reads it.

    python3 docs/attempts/ihp_photodiode_leakage.py [RUN_ROOT]      (from the repository's top)

RUN_ROOT (default /tmp) gets a folder ihp_photodiode_leakage/ with one run folder per ngspice
run (deck.sp, the kit's own .spiceinit plus `set num_threads=1`, log.txt, out.dat); ngspice runs
with PDK=ihp-sg13g2 in its environment, at most 3 runs at once. Nothing here is random: no seed.
The tables go to stdout (and results.json beside the run folders).

Runs (the decks are written inline below):
  iv_<dio>_<T>        the kit's photodiode (kits/ihp-sg13g2.yaml devices.photodiode) at the
                      pixel's size (sizes.pixel.pd) and at 2 x 2 and 20 x 20 um, reverse bias
                      0 to 3.3 V (DC sweep, 50 mV steps), sections dio_tt / dio_ss / dio_ff,
                      -20 / 27 / 85 C, ngspice's default gmin (what the benches use);
  ivgmin_tt_<T>       the same at dio_tt with .option gmin=1e-15: ngspice puts gmin across each
                      of the subcircuit's three diodes, and this shows its share;
  dark_<corner>_<T>   the project's pixel cell (cells/templates/pixel.spice.j2 rendered for the
                      kit), reset to VRST (bench.vrst_v) with RST and SH closed, RST opening at
                      0.1 us and SH at 1.125 us as in the readout bench (benches/readout.yaml),
                      no light, row selected with a 3 uA ideal sink on the column: SN's slope
                      while PD and SN float together, and again with a known 10 nA added on PD,
                      which gives the node's capacitance (C = 10 nA / the slope's change) and so
                      the current that makes the dark slope; corners tt, ss, ff (the kit's
                      pairing of the MOS, MIM and diode sections);
  sn_<corner>_<T>     the storage node with the sample switch off (SH gate and well at the
                      supply, the kit's SH size), the follower's gate on SN with its source sunk
                      by 3 uA: the current into SN from those devices, SN held at 1.5 to 3.0 V,
                      SH's other side (PD) at 0 V or 3.0 V, and a copy with PD tied to SN (the
                      drain junction alone).
"""
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
from cells.render import device_writers, render_cell  # noqa: E402
from kits.load import library_file, load_kit, model_lines, pdk_root  # noqa: E402

KIT = load_kit("ihp-sg13g2")
TEMPS = [-20, 27, 85]
CORNERS = ["tt", "ss", "ff"]
VOLTS = [0.5, 2.4, 3.0, 3.3]
PIX = KIT["sizes"]["pixel"]
SIZES = [("pixel", PIX["pd"]["w"], PIX["pd"]["l"]), ("2x2", 2.0, 2.0), ("20x20", 20.0, 20.0)]
SUPPLY = float(KIT["supply_v"])
VRST = float(KIT["bench"]["vrst_v"])
WORKERS = 3
EXTRA_A = 10e-9                      # the known current added on PD to measure C
# The readout bench's timing (benches/readout.yaml): RST opens, the exposure, SH opens after it;
# in the row SH opens again sh_open_s - reset[1] after RST (PD and SN float together then too).
TIMING = yaml.safe_load((REPO / "benches" / "readout.yaml").read_text())
EDGE = float(TIMING["edge_s"])
_EXP = {k: float(v) for k, v in TIMING["exposure"].items()}
T_RST_OPEN = _EXP["rst_open_s"]
T_SH_OPEN = T_RST_OPEN + EDGE + _EXP["exposure_s"] + _EXP["sh_open_after_s"]
T_FLOAT_SIG = T_SH_OPEN - T_RST_OPEN                  # PD + SN float before the signal sample
T_FLOAT_RST = float(TIMING["row"]["sh_open_s"]) - float(TIMING["row"]["reset"][1])
T_A, T_B = T_RST_OPEN + 0.05e-6, T_SH_OPEN - 0.005e-6  # SN read here: PD and SN float between
Q_E = 1.602176634e-19
SN_SWING_V = 1.8                     # SN-referred swing for the bend estimate (the note's attempts)
MARKERS = [(lib["name"], lib["marker"]) for lib in KIT["models"]["libraries"]]


def dio_section(dio):
    """Model lines loading only the diode library's section `dio_<c>`."""
    lib = next(lib for lib in KIT["models"]["libraries"] if lib["name"] == "dio")
    return f".lib {library_file(KIT, lib)} dio_{dio}"


def marker_lines(names):
    src = "\n".join(f"VMK_{n.upper()} mk_{n} 0 {{{m}}}" for n, m in MARKERS if n in names)
    prints = "\n".join(f"print v(mk_{n})" for n, _ in MARKERS if n in names)
    return src, prints


def iv_deck(dio, temp, gmin=None):
    dev = device_writers(KIT)
    src, prints = marker_lines({"dio"})
    title = f"* dantenna reverse current, dio_{dio}, {temp} C" + (f", gmin {gmin}" if gmin else "")
    lines = [title,
             dio_section(dio), f".temp {temp}"] + ([f".option gmin={gmin}"] if gmin else []) + [
             src, "VK k 0 0"]
    vecs = []
    for tag, w, l in SIZES:
        node = f"k_{tag}"
        lines += [f"VM_{tag} k {node} 0", dev["diode"](f"d_{tag}", "0", node, {"w": w, "l": l})]
        vecs.append(f"i(vm_{tag})")
    lines += [".control", "op", prints, "dc VK 0 3.3 0.05", "wrdata out.dat " + " ".join(vecs),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def dark_deck(corner, temp):
    src, prints = marker_lines({n for n, _ in MARKERS})
    rst = [(0, 0), (T_RST_OPEN, 0), (T_RST_OPEN + EDGE, SUPPLY)]
    sh = [(0, 0), (T_SH_OPEN, 0), (T_SH_OPEN + EDGE, SUPPLY)]
    meas = "\n".join([
        f"meas tran sn_a find v(xpix.sn) at={T_A:g}",
        f"meas tran sn_b find v(xpix.sn) at={T_B:g}",
        f"meas tran pd_b find v(pd) at={T_B:g}"])
    return f"""* dark slope of PD + SN in the project's pixel, {corner} at {temp} C
{model_lines(KIT, corner)}
.temp {temp}
{render_cell(KIT, 'pixel')}
{src}
VDD vdd 0 {SUPPLY:g}
VRST vrst 0 {VRST:g}
VRSTG rst 0 {pwl(rst)}
VSHG sh 0 {pwl(sh)}
VROW row 0 {SUPPLY:g}
ICOL col 0 3u
XPIX vdd vrst rst sh row col pd 0 pixel
IX pd 0 0
.control
op
{prints}
tran 2n {T_SH_OPEN:g}
{meas}
echo "DARK $&sn_a $&sn_b $&pd_b"
destroy all
alter ix dc = {EXTRA_A:g}
tran 2n {T_SH_OPEN:g}
{meas}
echo "EXTRA $&sn_a $&sn_b $&pd_b"
.endc
.end
"""


def sn_deck(corner, temp):
    dev = device_writers(KIT)
    src, prints = marker_lines({"mos"})
    sh, sf = PIX["sh"], PIX["sf"]
    lines = [f"* SN leakage with SH off, {corner} at {temp} C", model_lines(KIT, corner),
             f".temp {temp}", src, f"VDD vdd 0 {SUPPLY:g}", f"VG g 0 {SUPPLY:g}",
             "VSN sn 0 2.0", "VPD pd 0 0"]
    # copy a: SH between SN and PD (held by VPD); copy b: SH's other side tied to SN.
    for c, other in (("a", "pd"), ("b", "sn")):
        lines += [f"VM{c} sn sn{c} 0",
                  dev["mos"](f"sh{c}", f"sn{c}", "g", other, "vdd", "pmos", sh),
                  dev["mos"](f"sf{c}", "vdd", f"sn{c}", f"sfo{c}", "0", "nmos", sf),
                  f"ISF{c} sfo{c} 0 3u"]
    lines += [".control", "op", prints, "dc VSN 1.5 3.0 0.5 VPD 0 3.0 3.0",
              "wrdata out.dat i(vma) i(vmb) v(pd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(root, name, deck):
    folder = root / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(pdk_root(), KIT["pdk_dir"], KIT["models"]["spiceinit_file"]).read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, **KIT["models"]["env"])
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + "\n--- stderr\n" + proc.stderr
    (folder / "log.txt").write_text(log)
    return name, proc.returncode, log


def rows(folder):
    out = []
    for line in (folder / "out.dat").read_text().splitlines():
        v = [float(x) for x in line.split()]
        if v:
            out.append([v[0]] + v[1::2])
    return out


def value(log, name):
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == name and w[1] == "=":
            return float(w[2])
    return math.nan


def messages(log):
    return sorted({ln.strip() for ln in log.splitlines()
                   if any(k in ln.lower() for k in ("warning", "error", "trouble", "too small"))})


def at(table, x, col):
    for r in table:
        if abs(r[0] - x) < 1e-6:
            return r[col]
    raise KeyError(x)


def header(title, columns):
    """A table's title and its markdown head."""
    print(f"\n## {title}")
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))


def each(res, kind):
    """(name, result) of the runs `<kind>_<corner>_<T>` that ran, corner by corner."""
    for c in CORNERS:
        for t in TEMPS:
            if f"{kind}_{c}_{t}" in res:
                yield f"{kind}_{c}_{t}", res[f"{kind}_{c}_{t}"]


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp") / "ihp_photodiode_leakage"
    root.mkdir(parents=True, exist_ok=True)
    jobs = [(f"iv_{d}_{t}", iv_deck(d, t)) for d in CORNERS for t in TEMPS]
    jobs += [(f"ivgmin_tt_{t}", iv_deck("tt", t, "1e-15")) for t in TEMPS]
    jobs += [(f"dark_{c}_{t}", dark_deck(c, t)) for c in CORNERS for t in TEMPS]
    jobs += [(f"sn_{c}_{t}", sn_deck(c, t)) for c in CORNERS for t in TEMPS]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(lambda j: run(root, *j), jobs))
    res, failed, notes = {}, [], set()
    for name, rc, log in done:
        notes.update(messages(log))
        if rc != 0:
            failed.append(f"{name} (ngspice exit {rc})")
            continue
        r = {"markers": {n: value(log, f"v(mk_{n})") for n, _ in MARKERS}}
        try:
            if name.startswith(("iv", "sn_")):
                r["rows"] = rows(root / name)
            else:
                d = [ln.split()[1:] for ln in log.splitlines() if ln.startswith(("DARK", "EXTRA"))]
                r["dark"], r["extra"] = [[float(x) for x in v] for v in d]
        except (OSError, ValueError, KeyError) as err:
            failed.append(f"{name} ({err!r})")
            continue
        res[name] = r
    (root / "results.json").write_text(json.dumps(res, indent=1))

    print(f"# runs under {root}; kit ihp-sg13g2 (PDK_ROOT {pdk_root()}), ngspice -b, "
          f"one thread per run, {WORKERS} at once")
    header("1. Photodiode reverse current (pA), default gmin; columns: size @ V",
           ["run", "dio marker"] + [f"{tag} @ {v:g} V" for tag, _, _ in SIZES for v in VOLTS])
    for n, r in each(res, "iv"):
        cells = [f"{at(r['rows'], v, k + 1) * 1e12:.4g}" for k in range(len(SIZES)) for v in VOLTS]
        print(f"| {n} | {r['markers']['dio']:g} | " + " | ".join(cells) + " |")
    header("2. gmin's share: pixel size, dio_tt, pA at default gmin / at gmin 1e-15",
           ["T (C)"] + [f"{v:g} V" for v in VOLTS])
    for t in TEMPS:
        a, b = res.get(f"iv_tt_{t}"), res.get(f"ivgmin_tt_{t}")
        if a and b:
            pair = [f"{at(a['rows'], v, 1) * 1e12:.4g} / {at(b['rows'], v, 1) * 1e12:.4g}"
                    for v in VOLTS]
            print(f"| {t} | " + " | ".join(pair) + " |")
    header("3. The model's doubling step (C) at the pixel's size, dio_tt: "
           "dT ln2 / ln(I(T2)/I(T1))", ["V", "-20 to 27 C", "27 to 85 C"])
    for v in VOLTS:
        i = [at(res[f"iv_tt_{t}"]["rows"], v, 1) for t in TEMPS]
        step = [(TEMPS[k + 1] - TEMPS[k]) * math.log(2) / math.log(i[k + 1] / i[k])
                for k in range(2)]
        print(f"| {v:g} | {step[0]:.1f} | {step[1]:.1f} |")
    t_sig, t_rst = T_FLOAT_SIG * 1e6, T_FLOAT_RST * 1e6
    header(f"4. Dark slope of PD + SN in the pixel (VRST {VRST:g} V; SN read at "
           f"{T_A * 1e6:g} and {T_B * 1e6:g} us)",
           ["run", "markers mos / cap / dio", "SN drop in 1 us (mV)", "C of PD + SN (fF)",
            "current that makes it (pA)", "photodiode alone at SN's mid level (pA)",
            f"SN-referred dark shift in VR - VS (mV; slope x ({t_sig:.4g} - {t_rst:.4g}) us)",
            f"its shot noise, SN-referred (uV rms; sqrt(q I ({t_sig:.4g} + {t_rst:.4g}) us) / C)"])
    caps = {}
    for n, r in each(res, "dark"):
        c, t = n.split("_")[1], int(n.split("_")[2])
        s0 = (r["dark"][0] - r["dark"][1]) / (T_B - T_A)
        s1 = (r["extra"][0] - r["extra"][1]) / (T_B - T_A)
        cap = caps[(c, t)] = EXTRA_A / (s1 - s0)
        mid = (r["dark"][0] + r["dark"][1]) / 2
        dio = KIT["models"]["corners"][c]["dio"].split("_")[1]
        near = min(res[f"iv_{dio}_{t}"]["rows"], key=lambda row: abs(row[0] - mid))
        m = r["markers"]
        noise = math.sqrt(Q_E * s0 * cap * (T_FLOAT_SIG + T_FLOAT_RST)) / cap
        print(f"| {n} | {m['mos']:.4g} / {m['cap']:.3g} / {m['dio']:g} | {s0 * 1e-3:.3f} | "
              f"{cap * 1e15:.1f} | {s0 * cap * 1e12:.4g} | "
              f"{near[1] * 1e12:.4g} (at {near[0]:g} V) | "
              f"{s0 * (T_FLOAT_SIG - T_FLOAT_RST) * 1e3:.3f} | {noise * 1e6:.0f} |")
    header(f"4b. Hand estimate from tables 1 and 4 (dio_tt, C of dark_tt): the leakage's "
           f"charge over the exposure ({_EXP['exposure_s'] * 1e6:g} us) for levels whose PD ramps "
           f"from VRST down to VRST - v, against the straight line through v = 0 and "
           f"v = {SN_SWING_V:g} V; in % of the swing's charge",
           ["T (C)", "leak charge at dark (fC)", "at the swing's end (fC)",
            "greatest deviation from the line (% of swing)"])
    for t in TEMPS:
        iv = sorted(res[f"iv_tt_{t}"]["rows"])
        def cur(v):
            lo = max((r for r in iv if r[0] <= v), key=lambda r: r[0])
            hi = min((r for r in iv if r[0] >= v), key=lambda r: r[0])
            f = 0 if hi[0] == lo[0] else (v - lo[0]) / (hi[0] - lo[0])
            return lo[1] + f * (hi[1] - lo[1])
        def q_leak(drop):                  # PD ramps linearly from VRST to VRST - drop
            n = 200
            return _EXP["exposure_s"] * sum(cur(VRST - drop * (k + 0.5) / n) for k in range(n)) / n
        pts = [SN_SWING_V * k / 36 for k in range(37)]
        q = [q_leak(v) for v in pts]
        dev = max(abs(q[k] - (q[0] + (q[-1] - q[0]) * k / 36)) for k in range(37))
        q_swing = caps[("tt", t)] * SN_SWING_V
        print(f"| {t} | {q[0] * 1e15:.3f} | {q[-1] * 1e15:.3f} | {100 * dev / q_swing:.3f} |")
    sns = [1.5, 2.0, 2.5, 3.0]
    header("5. Current into SN with SH off (fA; + raises SN), kit's SH and SF sizes",
           ["run", "mos marker", "PD"] + [f"SN {v:g} V" for v in sns])
    for n, r in each(res, "sn"):
        for label, col, pdv in (("0 V", 1, 0.0), ("3.0 V", 1, 3.0), ("= SN", 2, 0.0)):
            vals = [next(-row[col] for row in r["rows"] if abs(row[0] - v) < 1e-6
                         and abs(row[3] - pdv) < 1e-6) for v in sns]
            print(f"| {n} | {r['markers']['mos']:.4g} | {label} | "
                  + " | ".join(f"{x * 1e15 + 0.0:.4g}" for x in vals) + " |")
    print("\n# ngspice messages (warning / error lines, all runs):", json.dumps(sorted(notes)))
    print("# runs that failed:", ", ".join(failed) if failed else "none")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
