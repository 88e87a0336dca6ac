#!/usr/bin/env python3
"""Scratch sizing sweeps of the Rastel column slice on ihp-sg13g2 (not a bench of the flow).

Copied from the scratch folder it ran in on 2026-12-17 so that the attempts of
docs/design-ihp-sg13g2.md can be run again; it writes the four cells by hand from its own
DEFAULTS (not the project's templates) and its run folders under runs/ beside it.

python3 ihp_sweep.py MODE '{"key": value, ...}' [POINTS]
  MODE: gain (DC chain gain + column current), readout (CDS swing vs photocharge),
        noise (.noise + kT/C budget), settle (column-node C, idle-pixel C, hand settling)
  POINTS: all (15, default) | ci (tt 27, ss 85, ff -20) | corner:temp,...
Sizes in um; defaults in DEFAULTS; a JSON object on the command line overrides them.
Runs at most 3 ngspice processes at once, PDK=ihp-sg13g2, one run folder per deck under runs/.
Changed since the copy: only the decks' title line, which named the scratch folder.
"""
import json, math, os, subprocess, sys, hashlib
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
LIB = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")   # was the
# machine's PDK_ROOT written out in the copy that ran
PAIR = {"tt": ("mos_tt", "cap_typ", "dio_tt"), "ss": ("mos_ss", "cap_wcs", "dio_ss"),
        "ff": ("mos_ff", "cap_bcs", "dio_ff"), "sf": ("mos_sf", "cap_typ", "dio_tt"),
        "fs": ("mos_fs", "cap_typ", "dio_tt")}
DEFAULTS = dict(
    rst_w=1.0, rst_l=0.4, sh_w=1.0, sh_l=0.4, sf_w=1.0, sf_l=0.45, sel_w=1.0, sel_l=0.45,
    csn_w=7.0, csn_l=7.0, pd_w=5.0, pd_l=5.0,
    sink_w=4.0, sink_l=4.0, bref_w=8.0, bref_l=4.0, bsf_w=4.0, bsf_l=0.4,
    swn_w=1.0, swn_l=0.45, swp_w=2.0, swp_l=0.4, hold_w=11.5, hold_l=11.5,
    icb=3e-6, ibb=3e-6, vrst=3.0, sn_op=1.8, reltol=1e-4, nlev=49, qmax=288e-15, rshunt=0)
ALL = [(c, t) for c in ["tt", "ss", "ff", "sf", "fs"] for t in [-20, 27, 85]]
CI = [("tt", 27), ("ss", 85), ("ff", -20)]


def cells(p):
    m = lambda n, d, g, s, b, k, w, l: f"X{n} {d} {g} {s} {b} sg13_hv_{k} w={w}u l={l}u ng=1"
    return "\n".join([
        ".subckt pixel vdd vrst rst sh row col pd vss",
        m("rst", "pd", "rst", "vrst", "vdd", "pmos", p["rst_w"], p["rst_l"]),
        m("sh", "sn", "sh", "pd", "vdd", "pmos", p["sh_w"], p["sh_l"]),
        m("sf", "vdd", "sn", "sfo", "vss", "nmos", p["sf_w"], p["sf_l"]),
        m("sel", "sfo", "row", "col", "vss", "nmos", p["sel_w"], p["sel_l"]),
        f"Xcsn vss sn cap_cmim w={p['csn_w']}u l={p['csn_l']}u",
        f"Xpd vss pd dantenna w={p['pd_w']}u l={p['pd_l']}u",
        ".ends pixel",
        ".subckt bias_sink iref col vss",
        m("ref", "iref", "iref", "vss", "vss", "nmos", p["sink_w"], p["sink_l"]),
        m("out", "col", "iref", "vss", "vss", "nmos", p["sink_w"], p["sink_l"]),
        ".ends bias_sink",
        ".subckt buffer in out ibp vdd vss",
        m("ref", "ibp", "ibp", "vdd", "vdd", "pmos", p["bref_w"], p["bref_l"]),
        m("src", "out", "ibp", "vdd", "vdd", "pmos", p["bref_w"], p["bref_l"]),
        m("sf", "vss", "in", "out", "out", "pmos", p["bsf_w"], p["bsf_l"]),
        ".ends buffer",
        ".subckt cds_sample_hold in vr vs shr shr_b shs shs_b vdd vss",
        m("nr", "in", "shr", "vr", "vss", "nmos", p["swn_w"], p["swn_l"]),
        m("pr", "in", "shr_b", "vr", "vdd", "pmos", p["swp_w"], p["swp_l"]),
        f"Xcr vr vss cap_cmim w={p['hold_w']}u l={p['hold_l']}u",
        m("ns", "in", "shs", "vs", "vss", "nmos", p["swn_w"], p["swn_l"]),
        m("ps", "in", "shs_b", "vs", "vdd", "pmos", p["swp_w"], p["swp_l"]),
        f"Xcs vs vss cap_cmim w={p['hold_w']}u l={p['hold_l']}u",
        ".ends cds_sample_hold"])


def head(p, corner, temp):
    mos, cap, dio = PAIR[corner]
    return (f"* ihp-sg13g2 sizing sweep, {corner} {temp} C\n"
            f".lib {LIB}/cornerMOShv.lib {mos}\n.lib {LIB}/cornerCAP.lib {cap}\n"
            f".lib {LIB}/cornerDIO.lib {dio}\n.temp {temp}\n.option reltol={p['reltol']}\n"
            + (f".option rshunt={p['rshunt']:g}\n" if p['rshunt'] else "") +
            "VMK1 mk_mos 0 {sg13g2_hv_nmos_mueo}\nVMK2 mk_cap 0 {cap_carea*1e15}\n"
            "VMK3 mk_dio 0 {schottky_nbl1_is}\n" + cells(p) + "\n")

MARK = "print v(mk_mos) v(mk_cap) v(mk_dio)\n"

def gain_deck(p):
    return f"""VDD vdd 0 3.3
VDDPIX vddpix 0 3.3
VRST vrst 0 {p['sn_op']}
VRSTG rst 0 0
VSH sh 0 0
VROW row 0 3.3
XPIX vddpix vrst rst sh row colp pd 0 pixel
VCOLM colp col 0
ICB vdd iref {p['icb']}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {p['ibb']}
.control
op
{MARK}print i(vcolm) v(col) v(out) v(xpix.sfo)
print @n.xpix.xsf.nsg13_hv_nmos[gm] @n.xpix.xsf.nsg13_hv_nmos[gmb] @n.xpix.xsf.nsg13_hv_nmos[gds]
print @n.xsink.xout.nsg13_hv_nmos[vds] @n.xsink.xout.nsg13_hv_nmos[vdss]
dc vrst 1.3 3.3 0.01
let g = deriv(v(out))
let gc = deriv(v(col))
wrdata dc.txt v(out) g gc v(col) i(vcolm) i(vddpix)
.endc
.end
"""


def readout_deck(p):
    # timing of benches/readout.yaml: RST opens 0.1u, light 0.105u..1.105u, SH opens 1.125u,
    # row starts 1.23u (SH opened +0.1u); SHS 0.05-1.45u, reset 1.50-1.80, SH open 1.90,
    # SHR 1.95-3.75, row off 3.80, read at 3.90625u (all from the row's start).
    e = 5e-9
    t0 = 1.13e-6 + 0.1e-6
    def pwl(pairs):
        return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in pairs) + ")"
    def pulse(lo, hi, ton, toff):  # level hi between ton and toff
        return [(0, lo), (ton, lo), (ton + e, hi), (toff, hi), (toff + e, lo)]
    rst = [(0, 0), (0.1e-6, 0), (0.1e-6 + e, 3.3), (t0 + 1.5e-6, 3.3), (t0 + 1.5e-6 + e, 0),
           (t0 + 1.8e-6, 0), (t0 + 1.8e-6 + e, 3.3)]
    sh = [(0, 0), (1.125e-6, 0), (1.125e-6 + e, 3.3), (t0 + 1.5e-6, 3.3), (t0 + 1.5e-6 + e, 0),
          (t0 + 1.9e-6, 0), (t0 + 1.9e-6 + e, 3.3)]
    row = pulse(0, 3.3, t0, t0 + 3.8e-6)
    shs = pulse(0, 3.3, t0 + 0.05e-6, t0 + 1.45e-6)
    shr = pulse(0, 3.3, t0 + 1.95e-6, t0 + 3.75e-6)
    inv = lambda w: [(t, 3.3 - v) for t, v in w]
    win = pulse(0, 1, 0.105e-6, 1.105e-6)
    tend = t0 + 3.90625e-6
    levels = [p["qmax"] * i / (p["nlev"] - 1) for i in range(p["nlev"])]
    return f"""VDD vdd 0 3.3
VRST vrst 0 {p['vrst']}
VRSTG rst 0 {pwl(rst)}
VSHG sh 0 {pwl(sh)}
VROW row 0 {pwl(row)}
VSHS shs 0 {pwl(shs)}
VSHSB shs_b 0 {pwl(inv(shs))}
VSHR shr 0 {pwl(shr)}
VSHRB shr_b 0 {pwl(inv(shr))}
VWIN win 0 {pwl(win)}
VLIGHT light 0 0
* photocurrent, cut off smoothly as PD nears 0.2 V (never forward biased)
BPH pd 0 I = v(light) * v(win) * 0.5 * (1 + tanh((v(pd) - 0.2) / 0.02))
XPIX vdd vrst rst sh row col pd 0 pixel
ICB vdd iref {p['icb']}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {p['ibb']}
XCDS out vr vs shr shr_b shs shs_b vdd 0 cds_sample_hold
.control
op
{MARK}foreach q {' '.join(f'{q:.6g}' for q in levels)}
  let il = $q / 1e-6
  alter vlight dc = il
  tran 10n {tend:.6g}
  meas tran m_vr find v(vr) at={tend-2e-9:.6g}
  meas tran m_vs find v(vs) at={tend-2e-9:.6g}
  meas tran m_sns find v(xpix.sn) at={t0 + 1.4e-6:.6g}
  meas tran m_snr find v(xpix.sn) at={t0 + 3.7e-6:.6g}
  meas tran m_col find v(col) at={t0 + 1.4e-6:.6g}
  meas tran m_pd find v(pd) at=1.105e-6
  echo "LEV $q $&m_vr $&m_vs $&m_sns $&m_snr $&m_col $&m_pd"
  destroy all
end
.endc
.end
"""


def noise_deck(p):
    # hold state, SN held at VRST by an ideal source (AC input), signal sample onto VS
    # PD floats in the hold state (RST and SH open): its op failed at tt 27 C (gmin, source
    # stepping and transient op all failed); a 1 Tohm shunt on every node lets it converge.
    return f""".option rshunt=1e12
VDD vdd 0 3.3
VRST vrst 0 {p['vrst']}
VRSTG rst 0 3.3
VSHG sh 0 3.3
VROW row 0 3.3
XPIX vdd vrst rst sh row col pd 0 pixel
VSN xpix.sn 0 DC {p['vrst']} AC 1
ICB vdd iref {p['icb']}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {p['ibb']}
VSHS shs 0 3.3
VSHSB shs_b 0 0
VSHR shr 0 0
VSHRB shr_b 0 3.3
XCDS out vr vs shr shr_b shs shs_b vdd 0 cds_sample_hold
VHOLD vr 0 {p['vrst'] - 1.0}
.control
op
{MARK}print v(col) v(out)
ac lin 1 1 1
let gain = real(v(vs))
print gain
ac lin 1 1e5 1e5
let csn = -imag(i(vsn)) / (2*pi*1e5)
print csn
alter @vsn[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 1e5 1e5
let chold = -imag(i(vhold)) / (2*pi*1e5)
print chold
alter @vsn[acmag] = 1
alter @vhold[acmag] = 0
noise v(vs) vsn dec 10 256000 1e11 1
print onoise_total
.endc
.end
"""


def settle_deck(p):
    # column node admittance with the selected pixel (SN held by PD through closed SH), sink,
    # buffer and hold cap (SHS closed); one idle pixel's C at the column level; at two SN levels
    out = "VDD vdd 0 3.3\nVRST vrst 0 %g\nVON on 0 0\nVOFF off 0 3.3\n" % p["vrst"]
    out += "VSHS shs 0 3.3\nVSHSB shs_b 0 0\nVSHR shr 0 0\nVSHRB shr_b 0 3.3\n"
    lv = {"hi": p["vrst"], "lo": p["vrst"] - 1.35}
    for n, sn in lv.items():
        out += f"""XP{n} vdd vrst off on vdd col{n} pd{n} 0 pixel
VPD{n} pd{n} 0 {sn}
ICB{n} vdd iref{n} {p['icb']}
XSINK{n} iref{n} col{n} 0 bias_sink
XBUF{n} col{n} out{n} ibp{n} vdd 0 buffer
IBB{n} ibp{n} 0 {p['ibb']}
XCDS{n} out{n} vr{n} vs{n} shr shr_b shs shs_b vdd 0 cds_sample_hold
IAC{n} 0 col{n} DC 0 AC 1
XPO{n} vdd vrst off on vdd colo{n} pdo{n} 0 pixel
VPDO{n} pdo{n} 0 {sn}
ICBO{n} vdd irefo{n} {p['icb']}
XSINKO{n} irefo{n} colo{n} 0 bias_sink
XBUFO{n} colo{n} outo{n} ibpo{n} vdd 0 buffer
IBBO{n} ibpo{n} 0 {p['ibb']}
XCDSO{n} outo{n} vro{n} vso{n} shr shr_b shs shs_b vdd 0 cds_sample_hold
IACO{n} 0 outo{n} DC 0 AC 1
XI{n} vdd vrst on on 0 ci{n} pdi{n} 0 pixel
VCI{n} ci{n} 0 DC 1 AC 0
"""
    out += f""".control
op
{MARK}let vchi = v(colhi)
let vclo = v(collo)
let vohi = v(outhi)
let volo = v(outlo)
print vchi vclo vohi volo
alter vcihi dc = vchi
alter vcilo dc = vclo
alter vcihi acmag = 1
alter vcilo acmag = 1
op
ac lin 1 1e5 1e5
let w = 2*pi*1e5
let ycol_hi = 1/v(colhi)
let ycol_lo = 1/v(collo)
let gcol_hi = real(ycol_hi)
let ccol_hi = imag(ycol_hi)/w
let gcol_lo = real(ycol_lo)
let ccol_lo = imag(ycol_lo)/w
let cidle_hi = imag(-i(vcihi))/w
let cidle_lo = imag(-i(vcilo))/w
let yout_hi = 1/v(outohi)
let yout_lo = 1/v(outolo)
let gout_hi = real(yout_hi)
let cout_hi = imag(yout_hi)/w
let gout_lo = real(yout_lo)
let cout_lo = imag(yout_lo)/w
print gcol_hi ccol_hi cidle_hi gcol_lo ccol_lo cidle_lo
print gout_hi cout_hi gout_lo cout_lo
.endc
.end
"""
    return out


DECKS = {"gain": gain_deck, "readout": readout_deck, "noise": noise_deck, "settle": settle_deck}


def run(mode, p, corner, temp):
    tag = hashlib.sha1(json.dumps(p, sort_keys=True).encode()).hexdigest()[:8]
    d = os.path.join(HERE, "runs", f"{mode}_{tag}_{corner}_{temp}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(HERE, ".spiceinit")) as f, open(os.path.join(d, ".spiceinit"), "w") as g:
        g.write(f.read())
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(head(p, corner, temp) + DECKS[mode](p))
    with open(os.path.join(d, "params.json"), "w") as f:
        json.dump(p, f, sort_keys=True)
    env = dict(os.environ, PDK="ihp-sg13g2")     # PDK_ROOT from the environment (was written out)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "log.txt"), "w") as f:
        f.write(r.stdout + "\n--- stderr\n" + r.stderr)
    return d, r.stdout, r.stderr


def val(out, name):
    for l in out.splitlines():
        w = l.split()
        if len(w) >= 3 and w[0] == name and w[1] == "=":
            return float(w[2])
    return math.nan


def markers(out):
    return (val(out, "v(mk_mos)"), val(out, "v(mk_cap)"), val(out, "v(mk_dio)"))


def lin_swing(q, y):
    best = (0.0, 0.0)
    for j in range(1, len(q)):
        s = y[j] - y[0]
        dev = max(abs(y[i] - (y[0] + s * (q[i] - q[0]) / (q[j] - q[0]))) for i in range(j + 1))
        if dev <= 0.01 * abs(s) and abs(s) > best[0]:
            best = (abs(s), q[j])
    return best


def analyse(mode, p, d, out, err):
    r = {"markers": markers(out)}
    if mode == "gain":
        rows = [list(map(float, l.split())) for l in open(os.path.join(d, "dc.txt")) if l.strip()]
        # wrdata writes pairs: x y for each vector
        vr = [row[0] for row in rows]; g = [row[3] for row in rows]; col = [row[7] for row in rows]
        icol = [row[9] for row in rows]
        def at(x, arr):
            i = min(range(len(vr)), key=lambda k: abs(vr[k] - x)); return arr[i]
        r.update(g_op=at(p["sn_op"], g), g_rst=at(p["vrst"], g), icol=at(p["sn_op"], icol),
                 icol_rst=at(p["vrst"], icol), col_op=at(p["sn_op"], col), col_rst=at(p["vrst"], col))
        # SN range where the gain stays >= 0.7
        ok = [vr[k] for k in range(len(vr)) if g[k] >= 0.7]
        r["g07_lo"], r["g07_hi"] = (min(ok), max(ok)) if ok else (math.nan, math.nan)
    elif mode == "readout":
        rows = [list(map(float, l.split()[1:])) for l in out.splitlines() if l.startswith("LEV")]
        q = [x[0] for x in rows]
        cds = [x[1] - x[2] for x in rows]
        snd = [x[4] - x[3] for x in rows]
        r["nlev"] = len(rows)
        r["swing"], r["q_end"] = lin_swing(q, cds)
        r["sn_swing"], _ = lin_swing(q, snd)
        r["dark_cds"] = cds[0] if cds else math.nan
        r["sn_dark"] = rows[0][3] if rows else math.nan
        r["max_cds"] = max(cds) if cds else math.nan
        r["col_min"] = min(x[5] for x in rows) if rows else math.nan
    elif mode == "noise":
        k, T = 1.380649e-23, p["_temp"] + 273.15
        g, csn, ch, fol = (val(out, n) for n in ("gain", "csn", "chold", "onoise_total"))
        r.update(gain=g, csn=csn, chold=ch, fol_one=fol)
        sn2 = 2 * k * T / csn * g * g
        hold2 = 2 * k * T / ch
        fol2 = 2 * fol * fol
        r.update(sn_uv=math.sqrt(sn2) * 1e6, hold_uv=math.sqrt(hold2) * 1e6,
                 fol_uv=math.sqrt(fol2) * 1e6, total_uv=math.sqrt(sn2 + hold2 + fol2) * 1e6)
    elif mode == "settle":
        f = {n: val(out, n) for n in ("gcol_hi", "ccol_hi", "cidle_hi", "gcol_lo", "ccol_lo",
                                      "cidle_lo", "vchi", "vclo", "gout_hi", "cout_hi",
                                      "gout_lo", "cout_lo", "vohi", "volo")}
        r.update(f)
        ln = math.log(2000)
        cl = {lv: 255 * f[f"cidle_{lv}"] + f[f"ccol_{lv}"] for lv in ("hi", "lo")}
        dv = f["vchi"] - f["vclo"]
        slew = (cl["hi"] + cl["lo"]) / 2 * dv / p["icb"]
        r.update(cline_hi=cl["hi"], cline_lo=cl["lo"], slew=slew,
                 fall=slew + cl["lo"] / f["gcol_lo"] * ln, rise=cl["hi"] / f["gcol_hi"] * ln)
        # the hold cap (benches/settling_hand.py's form): falling = column slew + the slower
        # pole's tail; rising = the later of the column's tail and the output's own slew + tail
        tcol = {lv: cl[lv] / f[f"gcol_{lv}"] for lv in ("hi", "lo")}
        tout = {lv: f[f"cout_{lv}"] / f[f"gout_{lv}"] for lv in ("hi", "lo")}
        oslew = (f["cout_hi"] + f["cout_lo"]) / 2 * (f["vohi"] - f["volo"]) / p["ibb"]
        r.update(hold_fall=slew + max(tcol["lo"], tout["lo"]) * ln,
                 hold_rise=max(r["rise"], oslew + tout["hi"] * ln))
    r["warn"] = sorted(set(l.strip() for l in (out + err).splitlines()
                           if "warn" in l.lower() or "error" in l.lower()))
    return r


def main():
    mode = sys.argv[1]
    p = dict(DEFAULTS); p.update(json.loads(sys.argv[2]) if len(sys.argv) > 2 else {})
    sel = sys.argv[3] if len(sys.argv) > 3 else "all"
    pts = ALL if sel == "all" else CI if sel == "ci" else [(c, int(t)) for c, t in (x.split(":") for x in sel.split(","))]
    def job(ct):
        c, t = ct
        pp = dict(p, _temp=t)
        d, out, err = run(mode, pp, c, t)
        try:
            return c, t, analyse(mode, pp, d, out, err), d
        except Exception as e:
            return c, t, {"error": repr(e), "markers": markers(out)}, d
    with ThreadPoolExecutor(3) as ex:
        res = list(ex.map(job, pts))
    print("# mode", mode, "params", json.dumps({k: v for k, v in p.items() if DEFAULTS.get(k) != v}))
    warns = set()
    for c, t, r, d in res:
        warns.update(r.pop("warn", []))
        print(f"{c:2s} {t:4d}", json.dumps({k: (float("%.5g" % v) if isinstance(v, float) else v) for k, v in r.items()}),
              os.path.relpath(d, HERE))
    print("# messages:", json.dumps(sorted(warns)))
    key = {"gain": [("g_op", min), ("g_rst", min), ("icol", max), ("icol_rst", max), ("g07_hi", min)],
           "readout": [("swing", min), ("sn_swing", min), ("sn_dark", max), ("col_min", min)],
           "noise": [("total_uv", max), ("gain", min), ("csn", min)],
           "settle": [("fall", max), ("rise", max), ("hold_fall", max), ("hold_rise", max), ("cidle_lo", max), ("cline_lo", max)]}[mode]
    for k, f in key:
        good = [(r[k], c, t) for c, t, r, d in res if isinstance(r.get(k), float) and not math.isnan(r[k])]
        bad = [f"{c} {t}" for c, t, r, d in res if not (isinstance(r.get(k), float) and not math.isnan(r[k]))]
        w = f(good) if good else None
        print(f"# worst {k}: {w[0]:.5g} at {w[1]} {w[2]}" if w else f"# worst {k}: none", "(failed: %s)" % ", ".join(bad) if bad else "")


if __name__ == "__main__":
    main()
