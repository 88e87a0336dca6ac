# Design note: the column slice on ihp-sg13g2 (pixel, sink, buffer, CDS)

What the design must meet, at every corner and temperature run (the specification's binding rows;
`make KIT=ihp-sg13g2` runs 15 points: tt, ss, ff, sf, fs at -20, 27 and 85 C, each corner pairing
a MOS, a MIM and a diode section as kits/ihp-sg13g2.yaml models.corners says): cds_swing at least
1.0 V linear to 1 %, settling at most 1.95 us, chain_gain at least 0.7, bias_current at most 5 uA;
and the project's noise budget at the CDS output at or below the temporal_noise limit of 1 mV rms.
The pixel is not laid out on this kit yet: everything here is at the schematic stage.

## The design carried over from sky130A, and why it works here
The topology and most sizes are sky130A's (docs/design-readout.md, design 6), with the lengths
moved to this kit's minimum for its 3.3 V devices and the MIM resized for this kit's density
(kits/ihp-sg13g2.yaml): PMOS reset and sample switches W 1 L 0.4 um; NMOS follower and row select
W 1 L 0.45 um; a 7 x 7 um MIM on SN; the 5 x 5 um photodiode (dantenna, n+ / p-substrate); the
column sink W 4 L 4 um (1:1, 3 uA); the buffer's PMOS mirror W 8 L 4 um and its PMOS follower
W 4 L 0.4 um with its well on its source; transmission gates NMOS 1/0.45, PMOS 2/0.4 um; 11.5 x
11.5 um MIM hold caps; VRST 3.0 V.

- **Follower gain and body effect (PSP 103 devices).** The pixel follower's gain is about
  gm / (gm + gmb + gds), the body effect the main loss, as on sky130A. At SN 1.8 V the scratch sweep's
  op points gave gm 40.5 uS, gmb 5.95 uS, gds 1.13 uS at tt 27 C (0.851) and 33.8 / 5.33 / 0.94 uS
  at ss 85 C (0.843) (scratch runs `gain_dc44efd8_tt_27`, `gain_d0b7e677_ss_85` of attempt 1
  below; PSP names the body transconductance `gmb` and the saturation voltage `vdss`). The PMOS
  buffer follower, its well on its source, has no body effect, so the chain keeps about 0.83-0.85
  at SN 1.8 V (chain_gain limit 0.7) and 0.79-0.82 at the reset level.
- **The swing's floor: the PMOS sample switch.** Its gate at 0 V and its well on VDD, SH stops
  passing PD's level to SN once PD falls to about |Vtp| (with body effect) above 0 V: SN stopped
  following near 1.35 V in the scratch sweep's level tables, leaving an SN-referred swing of 1.69-1.89 V.
  The column was then at 0.29-0.48 V, above the sink's vdss (0.23 V at 3 uA, tt 27 C), so the
  sink is not the floor here (attempts 4 and 5 did not move the swing). The top is SN's dark
  level: VRST plus the switches' gate feedthrough (SN 3.036-3.073 V for VRST 3.0 V); the chain's
  gain falls below 0.7 only above SN 3.15-3.19 V.
- **SN's capacitance.** The kit's MIM (cap_cmim) is about 1.5 fF/um^2 (cornerCAP.lib cap_carea:
  1.5 typical, 1.65 worst, 1.35 best): 7 x 7 um gives about 74 fF (73.5 fF of area plus the
  model's sidewall term, 1.5 % of it). With the follower's gate and the sample switch's junction
  the scratch sweep's .ac read 75.9 fF on SN at tt, 68.6 fF at ff (cap_bcs) to 83.3 fF at ss (cap_wcs);
  with PD and SN together (exposure) this note's script reads 86-102 fF (Table 4 below). sky130A's
  6 x 6 um MIM (about 2 fF/um^2) gave about 76 fF with the node's other capacitance; 7 x 7 um
  keeps SN's kT/C term where it was.
- **The noise budget** (the project's form, benches/noise_budget.py: sqrt(2 kT/C_SN g^2 + 2 kT/C_hold
  + 2 x the followers' noise^2)). Worst 546 uV at ff 85 C (scratch, attempt 1): SN's kT/C x 2
  303 uV, the hold caps' 233 uV (182-222 fF), the followers' 390 uV. 6 x 6 um on SN (about 56 fF)
  raised it to 575 uV (attempt 6). The photodiode's leakage adds its shot noise (section
  "Photodiode leakage").

## Attempts
Scratch sweeps with their own decks, not the project's benches: the script
docs/attempts/ihp_sweep.py (copied from the scratch folder it ran in; its notes `attempts.md` and run
folders stayed there and are not in the repository), which writes the pixel, sink, buffer and CDS cells by hand from the sizes
above and runs four modes: `gain` (the column_chain circuit, a DC sweep of VRST with RST and SH
closed, gain d v(out) / d v(vrst)), `readout` (benches/readout.yaml's timing, 49 light levels
0-288 fC in 6 fC steps, photocurrent cut off smoothly as PD nears 0.2 V, reltol 1e-4, tstep 10 ns;
swing = the largest CDS output from dark within 1 % of its end-point line, to one step, about
50 mV), `noise` (the budget's form above; `.option rshunt=1e12` in every attempt, without it the op
failed at tt 27 C) and `settle` (hand settling of the column node from .op/.ac, 255 idle pixels,
no wire). Kit ihp-sg13g2 under $PDK_ROOT, ngspice-45, PDK=ihp-sg13g2, the kit's .spiceinit plus
`set num_threads=1`, at most 3 ngspice at once, the 15 points, no Monte Carlo (no seed); the
repository read at commit 2bc4a4f. Each deck printed the three section markers
(sg13g2_hv_nmos_mueo, cap_carea, schottky_nbl1_is) and they were checked against the section asked
for at every run. Commands from that folder: `python3 ihp_sweep.py <mode> '<json>' all`, outputs
`out/<mode>_a<N>.txt` (attempts 2-6 by its `batch1.sh`).

| # | design (differences from attempt 1) | worst cds_swing (at) | SN-referred worst | chain gain SN 1.8 V worst | chain gain at VRST worst | noise worst | verdict | command (`'<json>'`) |
|---|---|---|---|---|---|---|---|---|
| 1 | the sizes above (sky130A's design carried over) | 1.441 V (ss -20 C) | 1.690 V | 0.8325 (ss 85 C) | 0.7884 (ss 85 C) | 546 uV (ff 85 C) | met at all 15 points; every readout op converged only through ngspice's transient-op fallback | `'{}'` |
| 2 | VRST 3.1 V | 1.533 V (ss -20 C); ss 27 C did not run | 1.806 V | 0.8325 | 0.7451 (ss 85 C) | 541 uV | op failed at ss 27 C; the top 0.05 V from the gain knee | `'{"vrst": 3.1}'` |
| 3 | VRST 2.9 V | 1.341 V (ss -20 C) | 1.569 V | 0.8325 | 0.8102 | 548 uV | met, 0.1 V less swing | `'{"vrst": 2.9}'` |
| 4 | buffer mirror W 4 (was 8) | 1.439 V (ss -20 C); tt -20 C did not run | 1.688 V | 0.8325 | 0.7883 | 540 uV | no gain from W 8 here (unlike sky130A); op failed at tt -20 C | `'{"bref_w": 4.0}'` |
| 5 | sink W 2 (was 4) | 1.440 V (ss -20 C) | 1.688 V | 0.8326 | 0.7887 | 540 uV | the same: the sink is not the floor | `'{"sink_w": 2.0}'` |
| 6 | MIM 6 x 6 um on SN | 1.444 V (ss -20 C); ss 27 C and ff -20 C did not run | 1.694 V | 0.8325 | 0.7884 | 575 uV | SN about 56 fF; op failed at two points | `'{"csn_w": 6.0, "csn_l": 6.0}'` |
| 7 | attempt 1, readout with `.option rshunt=1e12` | 1.441 V (ss -20 C) | 1.690 V | - | - | - | no warning at any point; swing within 2 mV of attempt 1 at every point | `readout '{"rshunt": 1e12}'` |

Which point failed moved with the sizes: the failures were the operating point at t = 0, not the
design (next section). Settling (attempt 1, hand, column node only, no wire): one idle pixel adds
0.57-0.68 fF to the column, the line 152-182 fF, the slowest edge the hold cap rising, 143 ns at
ss 85 C, against the 1.95 us row. Bias current: 3.0-3.07 uA (the 3 uA mirror).

**The design taken: attempt 1**, the kit file's size set. The 1 Tohm shunt of attempt 7 is not in
the project's decks: it leaks 3 pA at 3 V and would enter any leakage-based row; the benches were
changed instead (next section).

## Convergence traps on this kit, and the bench changes they led to
Copies of the project's readout deck were run on this kit (in a scratch folder,
tt 27, ss 85, ff -20 C, the coarse pass, 25 light levels). At tt 27 C every level's operating point
failed and nothing ran:
`Error: Transient op failed, timestep too small`,
`doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with darea-instance d.xpix.xpd.d1`,
`Error: The operating point could not be simulated successfully.`; at ff -20 C the ops converged
only after `Warning: Dynamic gmin stepping failed`, `Warning: True gmin stepping failed`,
`Warning: source stepping failed`. Two causes, found by changing one thing at a time:
- **No DC path for the hold caps at t = 0.** With SHS and SHR open from t = 0, VR and VS hang
  behind open transmission gates. Closing the gates at t = 0 removed every warning (run
  `tt_tgon`); `.nodeset` on them let the run finish but kept the stepping warnings at every level
  (`tt_nodeset`); `.ic v(vr)=0 v(vs)=0` left them at one op (`tt_icvrvs`).
- **The photodiode model's step near 0 V.** When gmin and source stepping fail, ngspice's
  transient op drives PD through 0 V, where dantenna's current jumps from 3e-25 A at 0 V to 38 pA
  at 0.1 V reverse (dio_tt 27 C; ngspice's level-1 diode switches to its breakdown branch below
  -3 n kT/q, and this model's breakdown terms are the whole of its reverse current, section
  "Photodiode leakage"): the fallback then stops at darea. With the photodiode taken out
  (`tt_nopd`) or replaced by a plain diode of the same area terms (`tt_plaindiode`) the run
  completed, still with the stepping warnings.

What the benches do since (commit 9686ce4):
- **readout (CDS):** SHS and SHR start closed and open one edge after t = 0, inside the reset:
  the hold caps start charged from the buffer's output in the operating point
  (benches/readout_deck.py gate_waves). On the scratch copies this gave no warning at tt 27,
  ss 85 and ff -20 C, and the top level's CDS output moved by at most 0.2 mV against closing the
  gates for 0.1 us (`fix2_*` against `fix_*`, `tt_tgon`).
- **readout swing hand deck** (readout_swing_op.sp.j2): RST's and SH's gates are held one supply
  below VRST, so both PMOS stay on at every grid level and PD and SN never float.
- **noise budget deck:** PD is held through RST (closed) while SH is open; a floating PD has no DC
  level.
- **settling:** the transient deck's second hold cap (SHR) is closed at t = 0 and opens one edge
  later, so it starts charged; the hand deck holds the open side's hold cap at 0 V.

## Photodiode leakage
Measured by docs/attempts/ihp_photodiode_leakage.py (its decks are inline in the script):
`python3 docs/attempts/ihp_photodiode_leakage.py <scratch folder>` from the repository's top at
commit ef10a80, kit ihp-sg13g2 under $PDK_ROOT, ngspice-45, PDK=ihp-sg13g2, the kit's .spiceinit
plus `set num_threads=1`, 3 runs at once, 30 runs, no random part (no seed), no warning or error
line printed by any run. Every run prints its sections' markers (the dio marker 1.28 / 0.85 / 1.92
for dio_tt / ss / ff; mos 1.078 / 1.167 / 0.9662; cap 1.5 / 1.65 / 1.35 fF/um^2).

**Table 1. Photodiode reverse current (pA), default gmin; columns: size @ V**

| run | dio marker | pixel @ 0.5 V | pixel @ 2.4 V | pixel @ 3 V | pixel @ 3.3 V | 2x2 @ 0.5 V | 2x2 @ 2.4 V | 2x2 @ 3 V | 2x2 @ 3.3 V | 20x20 @ 0.5 V | 20x20 @ 2.4 V | 20x20 @ 3 V | 20x20 @ 3.3 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| iv_tt_-20 | 1.28 | 11.14 | 64.4 | 109.4 | 142.9 | 11.14 | 64.4 | 109.4 | 142.9 | 11.14 | 64.4 | 109.4 | 142.9 |
| iv_tt_27 | 1.28 | 53.18 | 239.3 | 382 | 482.8 | 53.18 | 239.3 | 382 | 482.8 | 53.18 | 239.3 | 382 | 482.8 |
| iv_tt_85 | 1.28 | 225.2 | 794.9 | 1181 | 1440 | 225.2 | 794.8 | 1181 | 1440 | 225.2 | 795 | 1181 | 1440 |
| iv_ss_-20 | 0.85 | 11.14 | 64.4 | 109.4 | 142.9 | 11.14 | 64.4 | 109.4 | 142.9 | 11.14 | 64.4 | 109.4 | 142.9 |
| iv_ss_27 | 0.85 | 53.18 | 239.3 | 382 | 482.8 | 53.18 | 239.3 | 382 | 482.8 | 53.18 | 239.3 | 382 | 482.8 |
| iv_ss_85 | 0.85 | 225.2 | 794.9 | 1181 | 1440 | 225.2 | 794.8 | 1181 | 1440 | 225.2 | 795 | 1181 | 1440 |
| iv_ff_-20 | 1.92 | 11.14 | 64.4 | 109.4 | 142.9 | 11.14 | 64.4 | 109.4 | 142.9 | 11.14 | 64.4 | 109.4 | 142.9 |
| iv_ff_27 | 1.92 | 53.18 | 239.3 | 382 | 482.8 | 53.18 | 239.3 | 382 | 482.8 | 53.18 | 239.3 | 382 | 482.8 |
| iv_ff_85 | 1.92 | 225.2 | 794.9 | 1181 | 1440 | 225.2 | 794.8 | 1181 | 1440 | 225.2 | 795 | 1181 | 1440 |

Columns: the pixel's photodiode (5 x 5 um, kits/ihp-sg13g2.yaml sizes.pixel.pd), 2 x 2 um and
20 x 20 um, each at 0.5 / 2.4 / 3.0 / 3.3 V reverse; runs `iv_<dio>_<T>`. The three sizes give the
same current to four digits, and so do the three diode sections: cornerDIO.lib's dio sections set
only the Schottky diode's parameters (the markers above differ, the currents do not), and the
model file says of dantenna `NO statistics` and `initial model`.

**Why it does not scale with size.** dantenna is three level-1 diodes (darea, dperim, dcorner;
diodes.lib). darea's breakdown terms (`bv=11.64 ibv=3.458E-007 nbv = 48.9`, diodes.lib line 19)
make the whole reverse current: ngspice's level-1 diode does not scale ibv by the instance's area,
so I = ibv exp(-(bv - V) / (nbv kT/q)) whatever the size: 0.232 nA at 2.4 V, 27 C by hand, against
232.1 pA measured with gmin 1e-15 (Table 2). nbv = 48.9 makes the knee 1.26 V wide at 27 C, so
the tail reaches down to 0.1 V; the area-scaled saturation current gives about 1e-17 A. (The
leakage study, reading the model and ngspice's diode code, found the same, and in a what-if with
`level=3` added to a renamed copy of darea, which scales ibv by area, 5.8 nA at 5 x 5 um and 93 nA
at 20 x 20 um at 2.4 V, 27 C: whether the kit's fit meant ibv per device or per um^2 is not
settled here. The benches use the kit's model as it is.)

ngspice puts gmin across each of the subcircuit's three diodes; the benches run at the default
gmin (1e-12 S), which adds 2-9 pA (runs `iv_tt_<T>` / `ivgmin_tt_<T>`):

**Table 2. gmin's share: pixel size, dio_tt, pA at default gmin / at gmin 1e-15**

| T (C) | 0.5 V | 2.4 V | 3 V | 3.3 V |
|---|---|---|---|---|
| -20 | 11.14 / 9.637 | 64.4 / 57.21 | 109.4 / 100.4 | 142.9 / 133 |
| 27 | 53.18 / 51.68 | 239.3 / 232.1 | 382 / 373.1 | 482.8 / 472.9 |
| 85 | 225.2 / 223.7 | 794.9 / 787.7 | 1181 / 1172 | 1440 / 1430 |

**In the pixel.** The project's pixel cell (cells/templates/pixel.spice.j2 rendered for the kit),
reset to VRST 3.0 V, RST opening at 0.1 us and SH at 1.125 us as in the readout bench, no light,
the row selected onto a 3 uA sink; SN read at 0.15 and 1.12 us, and again with a known 10 nA on
PD, which gives the node's capacitance. The current that makes the dark slope is the photodiode's
own reverse current at 3 V to within 1 % (the switches' junctions and gmin add the rest). The last
two columns: the dark shift this puts into VR - VS referred to SN (the signal sample's PD + SN
float for 1.025 us before SH opens, the reset sample's for 0.1 us between RST and SH opening in
the row), and the shot noise of that current over both floats.

**Table 4. Dark slope of PD + SN in the pixel (VRST 3 V; SN read at 0.15 and 1.12 us)**

| run | markers mos / cap / dio | SN drop in 1 us (mV) | C of PD + SN (fF) | current that makes it (pA) | photodiode alone at SN's mid level (pA) | SN-referred dark shift in VR - VS (mV; slope x (1.025 - 0.1) us) | its shot noise, SN-referred (uV rms; sqrt(q I (1.025 + 0.1) us) / C) |
|---|---|---|---|---|---|---|---|
| dark_tt_-20 | 1.078 / 1.5e-15 / 1.28 | 1.175 | 93.5 | 109.9 | 109.4 (at 3 V) | 1.087 | 48 |
| dark_tt_27 | 1.078 / 1.5e-15 / 1.28 | 4.093 | 94.1 | 385 | 382 (at 3 V) | 3.786 | 89 |
| dark_tt_85 | 1.078 / 1.5e-15 / 1.28 | 12.536 | 94.8 | 1189 | 1181 (at 3 V) | 11.596 | 154 |
| dark_ss_-20 | 1.167 / 1.65e-15 / 0.85 | 1.093 | 100.9 | 110.2 | 109.4 (at 3 V) | 1.011 | 44 |
| dark_ss_27 | 1.167 / 1.65e-15 / 0.85 | 3.804 | 101.4 | 385.7 | 382 (at 3 V) | 3.519 | 82 |
| dark_ss_85 | 1.167 / 1.65e-15 / 0.85 | 11.629 | 102.2 | 1188 | 1181 (at 3 V) | 10.757 | 143 |
| dark_ff_-20 | 0.9662 / 1.35e-15 / 1.92 | 1.278 | 86.2 | 110.2 | 109.4 (at 3 V) | 1.182 | 52 |
| dark_ff_27 | 0.9662 / 1.35e-15 / 1.92 | 4.433 | 86.7 | 384.4 | 382 (at 3 V) | 4.101 | 96 |
| dark_ff_85 | 0.9662 / 1.35e-15 / 1.92 | 13.588 | 87.5 | 1189 | 1181 (at 3 V) | 12.569 | 167 |

The leakage's dependence on PD's level, against the linearity line (the script's hand step, from
Tables 1 and 4; 1.8 V is the SN-referred swing of the attempts):

**Table 4b. Hand estimate from tables 1 and 4 (dio_tt, C of dark_tt): the leakage's charge over the exposure (1 us) for levels whose PD ramps from VRST down to VRST - v, against the straight line through v = 0 and v = 1.8 V; in % of the swing's charge**

| T (C) | leak charge at dark (fC) | at the swing's end (fC) | greatest deviation from the line (% of swing) |
|---|---|---|---|
| -20 | 0.109 | 0.055 | 0.004 |
| 27 | 0.382 | 0.205 | 0.011 |
| 85 | 1.181 | 0.691 | 0.027 |

**Against the photocurrent.** Full scale is about 1.8 V on about 94 fF in 1 us, near 170 nA: the
leakage at 3 V is 0.06 % of it at -20 C, 0.23 % at 27 C and 0.7 % at 85 C. A photocurrent below
0.38 nA (27 C) or 1.2 nA (85 C) is smaller than the model's leakage; left integrating in the dark,
PD and SN would lose the whole swing in about 0.45 ms at 27 C (1.8 V x 94 fF / 0.38 nA, hand).

### The binding rows built so far, and how each treats the leakage
- **cds_swing.** The readout bench simulates the kit's model as it is, so the leakage runs through
  its exposure. In the dark it shifts VR - VS up by the chain gain at the reset level (0.79-0.82,
  attempt 1) times the SN-referred shift above (hand): at tt 0.89 mV (-20 C), 3.05 mV (27 C),
  9.2 mV (85 C); the largest of the nine points is 10.0 mV at ff 85 C, the least 0.82 mV at ss
  -20 C. (The convergence study's scratch copies of the bench deck with the gate fix read a dark
  output of 6.0 mV at tt 27, 11.3 mV at ss 85 and 4.0 mV at ff -20 C, coarse pass; less the
  estimates, 2.9-3.1 mV remain at all three, which points to the switches' feedthrough.) The
  linearity window starts at dark: the line is drawn through the dark level and the window's end,
  so a charge that every level receives alike moves both ends and bends nothing. What differs
  between levels is the leakage's dependence on PD's level, which only changes the charge per volt
  slightly (1.18 fC at dark against 0.69 fC at the swing's end, 85 C); its deviation from the line
  is 0.027 % of the swing at 85 C and 0.011 % at 27 C (Table 4b), against the 1 % limit. The
  leakage does not break cds_swing.
- **chain_gain, bias_current, settling: not leakage-dependent.** chain_gain and bias_current are
  op / DC decks with SN driven through closed switches or by a source: picoamps against the 3 uA
  bias. In settling the SN levels are set through closed switches and then held by SN alone with
  SH open; SN's own leakage (Table 5, at most 359 fA, ff 85 C) moves it by about 20 uV in 4 us on
  69 fF (hand), against a 0.05 % tolerance of about 0.7 mV.
- **temporal_noise** (the project's budget until the row is built): the budget's decks hold PD
  through RST, so the leakage's shot noise is not in them. Its estimate at the CDS output, the
  SN-referred column above times the chain gain at the reset level: 39 / 72 / 122 uV rms at tt
  -20 / 27 / 85 C, at most 133 uV (ff 85 C). Added in power to the budget at the same point
  (attempt 1): 546 -> 562 uV at ff 85 C, 520 -> 534 uV at tt 85 C, 473 -> 478 uV at tt 27 C: inside
  the 1 mV limit. The row, when built, should carry this term: the specification's row asks for
  the kT/C of the reset and sample nodes and the .noise sources, and the photodiode's shot noise is
  neither.

### Stretch rows that depend on it (another issue's: the measured inputs only)
- **storage_droop** (1/30 s at 27 C, operating-point leakage times the frame time): SN's own
  leakage with SH off, at the kit's SH (PMOS 1/0.4 um) and SF (NMOS 1/0.45 um) sizes, SH's gate and
  well at 3.3 V, the follower's source sunk by 3 uA; current into SN in fA (+ raises SN), PD (SH's
  other side) at 0 V, at 3.0 V, or tied to SN (the drain junction alone); runs `sn_<corner>_<T>`.
  SN's capacitance with SH open is 75.9 fF at tt (68.6 ff, 83.3 ss; the design sweep's noise
  deck). The follower's gate current was below 1e-17 A in the leakage study's runs. At -20 and 27 C a term of (PD - SN) x 1 pS
  dominates (e.g. -20 C, PD 0 V, SN 3.0 V: -3.0 fA); the leakage study found `.options gmin`
  1e-10 / 1e-12 / 1e-15 leave it unchanged and did not find its origin. At 85 C the drain-well
  junction dominates. Values of about 0.01 fA and below (-20 C) are at the limit of what the
  DC sweep resolves.

**Table 5. Current into SN with SH off (fA; + raises SN), kit's SH and SF sizes**

| run | mos marker | PD | SN 1.5 V | SN 2 V | SN 2.5 V | SN 3 V |
|---|---|---|---|---|---|---|
| sn_tt_-20 | 1.078 | 0 V | -1.478 | -2.005 | -2.498 | -2.998 |
| sn_tt_-20 | 1.078 | 3.0 V | 1.527 | 0.9923 | 0.4996 | 0 |
| sn_tt_-20 | 1.078 | = SN | 0.02082 | -0.006939 | 0 | 0 |
| sn_tt_27 | 1.078 | 0 V | -0.791 | -1.631 | -2.248 | -2.887 |
| sn_tt_27 | 1.078 | 3.0 V | 2.214 | 1.374 | 0.7563 | 0.111 |
| sn_tt_27 | 1.078 | = SN | 0.7078 | 0.3678 | 0.2498 | 0.111 |
| sn_tt_85 | 1.078 | 0 V | 178.4 | 134.5 | 90.89 | 44.35 |
| sn_tt_85 | 1.078 | 3.0 V | 181.7 | 137.8 | 94.14 | 47.57 |
| sn_tt_85 | 1.078 | = SN | 179.9 | 136.5 | 93.38 | 47.35 |
| sn_ss_-20 | 1.167 | 0 V | -1.506 | -1.998 | -2.498 | -2.998 |
| sn_ss_-20 | 1.167 | 3.0 V | 1.492 | 0.9992 | 0.4996 | 0 |
| sn_ss_-20 | 1.167 | = SN | -0.006939 | 0 | 0 | 0 |
| sn_ss_27 | 1.167 | 0 V | -1.048 | -1.645 | -2.262 | -2.9 |
| sn_ss_27 | 1.167 | 3.0 V | 1.964 | 1.353 | 0.7425 | 0.09714 |
| sn_ss_27 | 1.167 | = SN | 0.451 | 0.3539 | 0.2359 | 0.09714 |
| sn_ss_85 | 1.167 | 0 V | 162.7 | 125.8 | 84.89 | 41.24 |
| sn_ss_85 | 1.167 | 3.0 V | 165.7 | 128.9 | 87.96 | 44.3 |
| sn_ss_85 | 1.167 | = SN | 164.2 | 127.8 | 87.4 | 44.24 |
| sn_ff_-20 | 0.9662 | 0 V | 6.8 | -1.804 | -2.498 | -3.011 |
| sn_ff_-20 | 0.9662 | 3.0 V | 9.805 | 1.2 | 0.4996 | -0.01388 |
| sn_ff_-20 | 0.9662 | = SN | 8.299 | 0.1943 | 0 | -0.01388 |
| sn_ff_27 | 0.9662 | 0 V | 30.85 | -0.3261 | -2.234 | -2.9 |
| sn_ff_27 | 0.9662 | 3.0 V | 33.85 | 2.685 | 0.7633 | 0.1249 |
| sn_ff_27 | 0.9662 | = SN | 32.35 | 1.679 | 0.2637 | 0.111 |
| sn_ff_85 | 0.9662 | 0 V | 354.5 | 157.5 | 98.01 | 47.43 |
| sn_ff_85 | 0.9662 | 3.0 V | 358.8 | 161.7 | 102.1 | 51.38 |
| sn_ff_85 | 0.9662 | = SN | 356 | 159.5 | 100.5 | 50.43 |

- **dark_doubling_temperature:** the temperature step over which the model's reverse current
  doubles, dT ln 2 / ln(I(T2) / I(T1)), at the pixel's size, dio_tt (the same at every size and
  section):

**Table 3. The model's doubling step (C) at the pixel's size, dio_tt: dT ln2 / ln(I(T2)/I(T1))**

| V | -20 to 27 C | 27 to 85 C |
|---|---|---|
| 0.5 | 20.8 | 27.9 |
| 2.4 | 24.8 | 33.5 |
| 3 | 26.0 | 35.6 |
| 3.3 | 26.8 | 36.8 |

  21-27 C between -20 and 27 C and 28-37 C between 27 and 85 C, depending on the bias, beside the
  8 C that the reference documents state (Marston, *Solid-state imaging: a critique of the CMOS
  sensor*, §2.3.1 Dark current). In this current the model's temperature terms are kT/q in
  nbv kT/q and tcv (a reading of the model line): the figure says what the
  kit's breakdown fit does with temperature, not what a generation-current law would give.

## Figures from the project's benches
Run: `make KIT=ihp-sg13g2` (POINTS=all, RASTEL_JOBS=3) in a clean clone of commit 99c6aed, kit
ihp-sg13g2 (its change log's first heading: Unreleased 2024-10-14), ngspice 45; no Monte Carlo, so
no seed. The results record the commit as 99c6aed+dirty: the only change in the clone was the
run's own output file (make.out, untracked, in the clone's root). Every row was met at all 15
points with every check passing (0 errors in the verdict); about 17 minutes on 3 workers.

| row (specification's limit) | worst (point) | best (point) | hand check (tolerance) |
|---|---|---|---|
| chain_gain (min 0.7 V/V) | 0.8325 (ss 85 C) | 0.8487 (ff -20 C) | +0.001 to +0.022 % (0.5 %); independent deck -0.018 to +0.0001 % |
| bias_current (max 5 uA) | 3.017 uA (ff 85 C) | 2.997 uA (ss -20 C) | within 0.0015 % (2 %); independent within 3.4e-5 % (0.01 %); supply -0.089 to -0.042 % (0.1 %) |
| cds_swing (min 1.0 V, linear to 1 %) | 1.461 V (ss -20 C) | 1.650 V (ff 85 C) | +8.3 to +9.6 % (10 %): the hand check's floor, the sample switch's threshold, leaves out the switch's subthreshold conduction, which lets SN follow 64 to 84 mV lower; the range's end within 0.09 V (0.15 V) |
| settling (max 1.95 us, to 0.05 %) | 134.0 ns (ss 85 C) | 104.5 ns (ff -20 C) | -10.0 to -9.6 % (25 %); full 256-instance line at tt 27 C -0.0009 % from the reduced line (2 %) |
| noise budget (held to temporal_noise's 1 mV rms) | 539 uV (ff 85 C) | 407 uV (ss -20 C) | kT/C and gain checks pass at every point; the followers' tail above 100 GHz judged (the MIM's series resistor's flat noise at the hold node is not: it is the hold cap's kT/C, taken from the formula) |

- The linearity of cds_swing's window came out 0.93 to 1.00 % (limit 1 %) at its end, as the search
  places it.
- settling's line is the schematic one, as the verdict's note under the row says: "column load
  from the schematic pixel: 256 pixels with their device capacitances and a planned wire of 2.11
  ohm a pixel (pitch 12 um, 0.5 um wide, 0.088 ohm/sq): the pixel is not laid out on this kit, so
  this is not the specification's line of extracted pixels". The hold cap's rising edge is the
  worst at every point (the buffer's source charging the hold cap, about 0.2 pF).
- The noise budget's terms at its worst point (ff 85 C): SN's kT/C 214 uV at each sample, the hold
  caps' 165 uV each, the followers' 269 uV at each sample; total 539 uV. It leaves out the
  photodiode leakage's shot noise (section "Photodiode leakage": at most 133 uV by hand), which
  the temporal_noise row, when built, must carry.

## The pixel laid out, signed off and extracted
The layout and its sign-off are described in docs/layout-ihp-sg13g2.md (KLayout Python with the
kit's nmosHV, pmosHV and cmim PCells; the photodiode drawn from the dantenna PCell's recipe; the
lines below the device row; a TopMetal1 shield). The circuit and its sizes are those above: the
layout changed no size.

CI points, `bash .ci/run` in a clean clone of commit 4d49453 (HOME empty, CI=true, pinned to 2
cores), kit ihp-sg13g2 (Unreleased 2024-10-14), ngspice 45, klayout-pex 0.6.12; no Monte Carlo, so
no seed:

| row (limit) | stage | tt 27 C | ss 85 C | ff -20 C |
|---|---|---|---|---|
| chain_gain (min 0.7 V/V) | schematic | 0.8414 | 0.8325 | 0.8487 |
| chain_gain | extracted | 0.8414 | 0.8325 | 0.8487 |
| bias_current (max 5 uA) | schematic / extracted | 3.007 uA | 3.002 uA | 3.015 uA |
| cds_swing (min 1.0 V) | schematic | 1.554 V | 1.493 V | 1.622 V |
| cds_swing | extracted | 1.556 V | 1.495 V | 1.624 V |
| settling (max 1.95 us) | schematic | 118.2 ns | 134.0 ns | 104.5 ns |
| settling | extracted | 245.3 ns | 260.7 ns | 232.7 ns |
| noise budget (1 mV) | schematic | 467 uV | 489 uV | 448 uV |
| noise budget | extracted | 463 uV | 486 uV | 444 uV |

- Sign-off on the delivered GDS: the kit's KLayout DRC deck 0 items in 893 rule categories
  (density off); Magic's DRC 4 MIM.e boxes, the 4 it also gives on the kit's cmim PCell alone
  (information: the specification's deck is the KLayout one); LVS "Netlists match" with every
  size equal and the port order equal; the shield covers sn's 20 shapes with 0.5 um, one net tied
  to vss, 0.29 % of the photodiode under metal; RC: 3 R, 379 C, 15.16 fF between nets against
  14.83 fF from Magic's C-only extraction with the sidewall coupling halved.
- What moved at the extracted stage, and why: settling doubles (118-134 ns to 233-261 ns) because
  the laid-out pixel's junctions and wires load the column far more than the schematic pixel's
  device capacitances did (the column's falling edge, slewed by the sink's 3 uA, becomes the
  worst; on the schematic line it was the hold cap's rising edge); the column line is now the
  GDS's pitch (9.88 um of Metal2 a pixel), no longer the planned 12 um wire. cds_swing rises by
  0.1 to 0.2 %; SN's kT/C falls by 2 to 3 % (about 4 fF more on SN); chain gain and bias current
  are unchanged to the printed digit.
- The RC netlist keeps only kpex's resistors of 20 ohm and more (3 in the pixel): kits/ihp-sg13g2.yaml
  rc.min_resistance_ohm gives the reason (the settling line's operating point), and
  docs/flow-notes.md the runs.
