# Rastel: a pixel column slice on open kits

Rastel designs one image-sensor pixel column slice (a shuttered voltage-readout pixel, the column
bias sink, a CDS sample-and-hold on the kit's MIM capacitor and the column buffer, all on 3.3 V
devices) and carries it from Jinja2 SPICE templates through ngspice over corners, layout, DRC,
LVS, a light-shield check and RC extraction with re-simulation, judged against the written
specification (../shared/specification/column-slice.yaml; the project's copy is spec/table.yaml),
on two kits, the pixel laid out and signed off on both: sky130A (Magic layout, Magic DRC, netgen
LVS, Magic RC) and ihp-sg13g2 (KLayout Python with the kit's PCells, the kit's KLayout DRC and LVS
decks, klayout-pex RC).

## Set-up on a fresh machine: two commands
```
make        # the main job on sky130A at the 15 points (tt, ss, ff, sf, fs at -20, 27, 85 C):
            # render, simulate, lay out, sign off, extract, re-simulate, then print the verdict
            # table, the noise budget and the list of unmet figures
make test   # the main job of both kits at the CI points (tt 27, ss 85, ff -20 C), then the
            # tests, the planted faults included, and the list of unmet figures of both kits
```
`make KIT=ihp-sg13g2` runs the second kit's job at its 15 points, laid out, signed off and extracted
as on sky130A with that kit's own tools (a kit file without a layout section would run the
schematic stage only). `make unmet` prints the list of unmet figures (the other kit's items listed as not run
in this job); `.ci/run` installs what is missing and calls `make test`. `make POINTS=ci` runs the main job at the CI points only; `make settling-full` runs
the settling bench on the full 256-instance column line at every point (slow: see below). Both
need the machine image's tools (ngspice 45, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8) and
$PDK_ROOT with sky130A and ihp-sg13g2 (ihp-sg13g2's models load through ngspice's OSDI, with the
kit's own .spiceinit and PDK=ihp-sg13g2 set for each run); `make` installs the Python packages of
requirements.txt with pip.

Packages: `.ci/run` installs from Debian only what the flow calls and the image lacks: make, git,
ngspice (Debian's 44, the nearest served to the image's 45; whether its build loads the OSDI
models that ihp-sg13g2 needs was not tried: the image's ngspice 45 does) and klayout (Debian's 0.30.0, the
nearest to the image's 0.30.8). Magic is not served by Debian here, and Debian's `netgen-lvs`
(1.5.133) installs a binary named `netgen-lvs`, far older than the netgen the kit's setup was
written for: `.ci/run` does not use it, and fails plainly where the image lacks Magic or netgen.
ihp-sg13g2's RC extraction runs klayout-pex, which needs Python 3.12: `.ci/run` (and `make`, through
flow/kpex_env.py) makes a venv under build/kpex-venv with the image's pyenv Python 3.12 and installs
there from the package registry the release the kit file pins (klayout-pex 0.6.12; pip, as `uv` is
not on the image). The figures below were made with the image's tools.

## The design
The pixel (cells/templates/pixel.spice.j2) is a shuttered voltage-readout pixel: the 5 x 5 um
n+ / p-well photodiode integrates together with the storage node SN while the PMOS sample switch
SH is closed; SH opens at the end of the exposure and SN holds the level on a 6 x 6 um MIM
capacitor (about 76 fF with the node's other capacitance) whose top plate, tied to vss, and the
met4 plate over it are the light shield. PMOS reset and sample switches pass the reset level
(VRST 3.0 V) without a threshold drop; every gate stays within 0 to 3.3 V. The NMOS follower and
row select drive the column line, biased by a 1:1 NMOS sink (W 4, L 4 um, 3 uA); a PMOS follower
with its well on its source buffers the column onto the CDS sample-and-hold (two transmission
gates onto 10 x 10 um MIM hold caps). docs/design-readout.md gives the analysis and each design
attempt with its figures and the run that made it.

On ihp-sg13g2 the same four templates render with the kit's devices (sg13_hv_nmos / sg13_hv_pmos,
PSP 103; the n+ / p-substrate diode dantenna as the photodiode; cap_cmim): the sky130A design
carried over with the lengths at this kit's least (NMOS 0.45 um, PMOS 0.40 um) and the MIMs resized
for its 1.5 fF/um^2 (7 x 7 um on SN, about 74 fF; 11.5 x 11.5 um hold caps). Its device corners pair
a section of each of the kit's three model libraries (kits/ihp-sg13g2.yaml models.corners: ss with
the MIM's worst-case section, ff with its best-case one). docs/design-ihp-sg13g2.md gives the
analysis, the attempts, the convergence traps of this kit and the photodiode's leakage (about
0.24 nA at 2.4 V and 27 C whatever its size: the model's breakdown term; it shifts the dark level
by a few mV in the 1 us exposure and breaks no binding row).

The ihp-sg13g2 pixel (docs/layout-ihp-sg13g2.md) is drawn by layout/klayout_pixel.py in KLayout
Python: the kit's nmosHV, pmosHV and cmim PCells for single devices, everything else the project's
own, with the layer numbers read from the kit's layer properties file and every drawn figure
checked against the rule table of the kit's DRC deck. The photodiode is drawn from the dantenna
PCell's recipe (N+ Activ under its recognition marker) because that PCell covers the whole diode
with Metal1. The lines run below the device row, so that none crosses the photodiode; the shield
is one TopMetal1 plate over the storage node, joined to the MIM's top plate through its Vmim cuts
and tied to vss. 14.80 x 9.88 um; photodiode 5 x 5 um, 0.29 % of it under metal (its contact).

## What is built, and what is not
`make unmet` prints the whole list; in short, on sky130A:
- cells: all four rendered from templates; only the pixel is laid out.
- benches, each with the rendered pixel and with the RC-extracted pixel (the other cells of the
  chain stay schematic until they are laid out), each figure compared per point with a hand
  formula (and, for chain gain and bias current, an independent deck), each ngspice log showing
  the model section and temperature asked for:
  - chain gain and column bias current (benches/run.py);
  - cds_swing: one row time of the readout (SHS, reset, SHR) per light level, the CDS output
    against the integrated photocharge, the largest swing from dark within 1 % of the end-point
    line; the SN-referred figure beside it (benches/readout.py, hand check benches/swing_check.py);
  - settling: a row change on both edges on the column line of 256 pixels with the sink, the
    buffer and one CDS hold cap, the time to stay within 0.05 % of the swing, worst edge judged
    (benches/settling.py, hand check: slew C dV / I plus C / G x ln(2000));
  - the noise budget at the CDS output (kT/C of SN at both samples and of both hold caps, the
    followers from .noise), printed beside the rows and held to the temporal_noise limit
    (benches/noise_budget.py); the temporal_noise row itself is not built.
- sign-off of the pixel, each reading the GDS that `make layout` delivers: Magic DRC (the kit's
  full rule style, the specification's deck) and the kit's KLayout DRC deck (feol, beol,
  offgrid, floating metal) as a second gate; netgen LVS (sizes, pins, and the port order
  apart); the light shield (every storage-node shape under the met4 shield, the shield one net
  tied to vss, the photodiode open to light); Magic RC extraction, checked against the LVS
  extraction's devices and the schematic's connectivity.
- planted faults: all eleven of the specification, on the pixel (tests/cases/faults/faults.yaml),
  each caught by its check for the reason stated there; the two that LVS alone must catch pass
  both DRC decks, the shield check, the RC extraction and every row at both stages.

On ihp-sg13g2, the same rows, budget and stretch row at both stages, with the kit's own sign-off
of the pixel on the GDS that `make layout` delivers (the items of the specification's fault list
are planted on this kit too):
- DRC: the kit's KLayout deck through its run_drc.py (the specification's deck on this kit), every
  rule group on but density (judged only on a finished tile; the report says so), verdict by
  counting every item of every report database; Magic's DRC beside it as a second opinion, a gate
  only when both are clean (it reports 4 MIM.e boxes on the pixel, which it also reports on the
  kit's own cmim PCell drawn alone; the KLayout deck passes both, so Magic's count is printed as
  information).
- LVS: the kit's KLayout deck through its run_lvs.py, judged from its own log and report (it exits
  0 on a mismatch), the reference written with the deck's element letters; device sizes compared
  (the deck has no size tolerance, so "just past the tolerance" is one 5 nm drawing-grid step);
  the port order checked apart through a GDS property on each port label.
- the light shield on the kit's layers (read from its layer properties file, connectivity as its
  LVS deck joins MIM, Vmim and TopMetal1).
- RC extraction with klayout-pex (2.5D, RC): devices equal to the LVS deck's extraction,
  connectivity against the schematic in netgen, what kpex leaves out of its resistance network
  reported (the photodiode's contact), the total capacitance against Magic's C-only extraction of
  the same GDS (with the tech's sidewall coupling halved: Magic 8.3.629 counts it twice on this kit,
  docs/flow-notes.md) within x/÷1.25, each port net within x/÷1.5. Resistors below 20 ohm are merged
  (kits/ihp-sg13g2.yaml rc.min_resistance_ohm gives the reason: the settling line's operating
  point), which leaves 3 of kpex's resistors in the pixel: its extracted stage is mostly its
  capacitance.

Not built yet (on the unmet list): the rows temporal_noise and offset_sigma; the stretch rows
storage_droop, offset_7sigma and dark_doubling_temperature; the layouts of the bias sink, CDS
sample-and-hold, buffer and the whole slice, on both kits; the views (xschem symbol, LEF,
Verilog-A, datasheet); the line memory.

## Figures
The runs that made the figures below, all with the image's tools (ngspice 45, Magic 8.3.629,
netgen 1.5.321, KLayout 0.30.8; kit sky130A from open_pdks 1.0.493, commit 3e0e31dc, sky130_fd_pr
afc63d29; kit ihp-sg13g2 as its change log's first heading gives it, Unreleased 2024-10-14); no
Monte Carlo ran, so no seed applies:
- **the 15 points, sky130A**: `make` (POINTS=all, RASTEL_JOBS=4) in a clean clone of commit
  99c6aed (the results say 99c6aed+dirty: the only change in the clone was the run's own output
  file, make.out, untracked); 0 errors in the verdict. Not run again since: the CI points' figures
  of the clean-clone CI run at 63fa2bc equal those in the tables below to the printed digit, but
  cds_swing's extracted figure at tt 27 C, 1.453 V (1.452 V in the table and in the CI run at
  4d49453: the only difference found between those two runs' RC netlists is the order of Magic's
  capacitor lines);
- **the 15 points, ihp-sg13g2**: see its section;
- **CI**: see the CI line at the end of this section.

### sky130A
Worst over the 15 points (`make`), each binding row with the rendered (schematic) pixel and with
the RC-extracted pixel:

| row (specification's limit) | schematic: worst (point) | extracted pixel: worst (point) | verdict |
|---|---|---|---|
| chain_gain (min 0.7 V/V) | 0.7958 (fs 85 C) | 0.7958 (fs 85 C) | met |
| bias_current (max 5 uA) | 2.999 uA (sf 85 C) | 2.999 uA (sf 85 C) | met |
| cds_swing (min 1.0 V, linear to 1 %) | 1.286 V (fs -20 C) | 1.343 V (sf -20 C) | met |
| settling (max 1.95 us, to 0.05 %) | 119.2 ns (sf 85 C) | 418.3 ns (fs 85 C) | met |
| noise budget (this project's, held to temporal_noise's max 1 mV rms) | 584 uV (ss 85 C) | 577 uV (ss 85 C) | within |

At the CI points (tt 27 C / ss 85 C / ff -20 C):

| row | stage | tt 27 C | ss 85 C | ff -20 C |
|---|---|---|---|---|
| chain_gain | schematic | 0.8062 | 0.7964 | 0.8150 |
| chain_gain | extracted | 0.8062 | 0.7963 | 0.8147 |
| bias_current | schematic | 2.986 uA | 2.984 uA | 2.988 uA |
| bias_current | extracted | 2.986 uA | 2.984 uA | 2.988 uA |
| cds_swing | schematic | 1.416 V | 1.375 V | 1.459 V |
| cds_swing | extracted | 1.452 V | 1.429 V | 1.470 V |
| settling | schematic | 114.7 ns | 118.8 ns | 111.5 ns |
| settling | extracted | 390.6 ns | 414.2 ns | 371.7 ns |
| noise budget | schematic | 537 uV | 584 uV | 494 uV |
| noise budget | extracted | 531 uV | 577 uV | 488 uV |

- **chain gain and bias current**: as before, each against a hand formula and an independent
  deck per point (gain within 0.013 % and 0.005 %, current within 0.1 % and to the printed
  digit). The independent current's tolerance is 0.01 %: with the sink at W 4 um the CI corners'
  currents lie only 0.057 % apart. The chain gain is judged at SN = 1.8 V; at the reset level
  (3.0 V) it is 0.743 to 0.777 over the 15 points (a scratch DC sweep, docs/design-readout.md).
- **cds_swing**: 57 light levels per point; the linear range's end resolved to under 0.25 % of
  the swing. Windows start at dark. The SN-referred figure (the same search against SN's own
  swing) is printed beside it, which shows what the photodiode's junction C(V) costs. Hand
  check (benches/swing_check.py, its own DC deck: gain and node capacitance by .ac, the sink's
  and the sample switch's limits, the same linearity search on the predicted transfer): within
  +0.5 to +6.0 % at the schematic stage and +2.7 to +6.5 % at the extracted stage (tolerance
  10 %), the range's end within 0.05 V (tolerance 0.15 V). At most points the PMOS sample switch ends the range (SN 1.13 to 1.47 V);
  at fs the photodiode's C(V) ends it first.
- **settling**: the row change between a pixel at the reset level and one 1.43 V lower on SN
  (1.0 V / 0.7 at the output: the specification's least swing through its least gain),
  measured at the hold cap; swing 1.15 to 1.18 V. Schematic: the hold cap's rising edge is the
  worst (the buffer's source charges the 0.21 pF hold cap); extracted: the column's falling
  edge, slewed by the sink's 3 uA across about 0.75 pF. The judged line is the reduced one (the
  254 idle pixels as four instances with m= on every element line); the full 256-instance line
  at tt 27 C gave 114.72 ns against the reduced line's 114.72 ns (schematic) and 390.60 ns
  against 390.63 ns (extracted) in `make`. CI runs that full-line check at the schematic stage
  only: one full line of RC-extracted pixels took 28.5 min on one core (Sparse solver; KLU
  failed on RC pixels). Hand check (slew C dV / I plus C / G ln(2000) per edge, from its own
  op-point deck): -7.0 to -8.6 % schematic, -9.9 to -12.2 % extracted (tolerance 25 %). The rendered pixel carries no junction
  areas, so the schematic line is lighter than the extracted one (0.31 fF against 2.9 fF per
  idle pixel): the extracted figure is the sign-off figure.
- **noise budget**: kT/C of SN (about 76 fF schematic, 87 fF extracted) at both samples, of both
  200 fF hold caps, and the followers' noise from .noise integrated from 1 / row time upward at
  each sample (an upper bound for the 1/f part), summed in power at VR - VS. The followers give
  about 60 % of the power. Hand check: the kT/C part against the MIM's capacitance from the
  model library (plus the extracted capacitors on SN at the extracted stage).
- Pixel layout: 13.02 um x 9.10 um; photodiode 5 um x 5 um, of which 0.211 % (its contact's li
  pad) lies under li or metal (bound 1 %); fill factor 21.06 % on the open area (a stretch row).
  Magic DRC (full style): 0 error boxes; KLayout DRC: 0 items in 241 rule categories; netgen
  LVS: match with the MIM's W and L, no property error, port order equal; the storage node's 15
  shapes lie under the met4 shield with 0.5 um overhang, and the shield is one net tied to vss.
  RC extraction: 286 R, 56 C, 38.75 fF in all (10.7 fF of it on SN beside the MIM).
- Planted faults: all eleven faults of the specification are planted on the pixel (or its bias
  sink) and each is caught by its own check, for the reason tests/cases/faults/faults.yaml
  states; bias_sink_l_halved is caught by the specification's 5 uA limit (6.53 uA at ff -20 C).
  The two faults that LVS alone must catch (a W 1.2 % past the tolerance; two ports swapped on
  the .subckt line) pass both DRC decks, the shield check, the RC extraction and every row at
  both stages.

### ihp-sg13g2 (laid out, signed off and extracted)
Worst over the 15 points, with the rendered (schematic) pixel and with the RC-extracted pixel:
`make KIT=ihp-sg13g2` (POINTS=all, RASTEL_JOBS=5) in a clean clone of commit 4d49453 (the results
say 4d49453+dirty: the only change in the clone was the run's own output file, make.out,
untracked); 0 errors in the verdict, every check passing at every point. Its full 256-instance
line of RC-extracted pixels at tt 27 C took about 80 minutes on one core and agreed with the judged
reduced line within +0.005 % (245.3 ns); the schematic line's within 0.01 %.

| row (specification's limit) | schematic: worst (point) | extracted pixel: worst (point) | hand check at the extracted stage (tolerance) | verdict |
|---|---|---|---|---|
| chain_gain (min 0.7 V/V) | 0.8325 (ss 85 C) | 0.8325 (ss 85 C) | within 0.001 % (0.5 %); independent deck within 0.02 % | met |
| bias_current (max 5 uA) | 3.017 uA (ff 85 C) | 3.017 uA (ff 85 C) | within 0.002 % (2 %); independent within 0.01 % | met |
| cds_swing (min 1.0 V, linear to 1 %) | 1.461 V (ss -20 C) | 1.463 V (ss -20 C) | +8.4 to +9.7 % (10 %) | met |
| settling (max 1.95 us, to 0.05 %) | 134.0 ns (ss 85 C) | 260.7 ns (ss 85 C) | -9.7 to -7.4 % (25 %) | met |
| noise budget (held to temporal_noise's max 1 mV rms) | 539 uV (ff 85 C) | 534 uV (ff 85 C) | kT/C and gain checks pass | within |

At the CI points (tt 27 C / ss 85 C / ff -20 C; `bash .ci/run` at 63fa2bc), schematic / extracted:
chain_gain 0.8414 / 0.8325 / 0.8487 at both stages; bias_current 3.007 / 3.002 / 3.015 uA at both;
cds_swing 1.554 / 1.493 / 1.622 V and 1.556 / 1.495 / 1.624 V; settling 118.2 / 134.0 / 104.5 ns and
245.3 / 260.7 / 232.7 ns; noise budget 467 / 489 / 448 uV and 463 / 486 / 444 uV.
- Pixel layout: 14.80 um x 9.88 um; photodiode 5 um x 5 um, 0.291 % of it under metal (its
  contact pad; bound 1 %); fill factor 17.05 % on the open area (a stretch row). KLayout DRC: 0
  items in 893 rule categories; Magic DRC: 4 MIM.e boxes (information, as above); LVS: match, every
  size equal, port order equal; the storage node's 20 shapes under the TopMetal1 shield with 0.5 um,
  the shield one net tied to vss. RC: 3 R, 379 C, 15.16 fF between nets (Magic's C-only estimate
  14.83 fF).
- settling at the extracted stage is about twice the schematic figure: the laid-out pixel's
  junctions and wires load the column far more than the schematic pixel's device capacitances, and
  the column's falling edge, slewed by the sink's 3 uA, becomes the worst edge; the column wire is
  the GDS's (9.88 um of 0.29 um Metal2 a pixel, 3.0 ohm), no longer the planned 12 um wire.
- cds_swing's hand check runs close to its tolerance here: its floor is the sample switch's
  threshold, and the PMOS switch's subthreshold conduction lets SN follow 64 to 84 mV lower in the
  readout. The formula was not changed to fit the kit.
- The photodiode's leakage (docs/design-ihp-sg13g2.md): 0.24 nA at 2.4 V and 27 C at any size, 0.8
  nA at 85 C; it lowers the dark level by about 3 mV (27 C) to 10 mV (85 C) in the 1 us exposure, a
  shift every light level shares, so it does not bend the linearity window; no binding row depends
  on it otherwise.

### CI
`bash .ci/run` in a clean clone of commit 8bab2bb (the commit after it changes only this file), a
copy of shared/ beside it, HOME empty, CI=true, pinned to 2 cores (`taskset -c 0,1`): both kits'
jobs at the CI points (both laid out, signed off and extracted), 2527 tests passed, 0 errors, 102
unmet items, all 22 planted faults (11 a kit) caught for their reasons, CI time 25.1 minutes (the
specification allows 60; 25.2 minutes at faaed83, 25.9 at 63fa2bc). Each
fault copy runs only its own check (a specification fault only its row's bench), but the two
that LVS alone must catch run every check and every row; copies run side by side, sharing the
workers.

## Where things are
See DEVELOPERS.md.
