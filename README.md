# Rastel: a pixel column slice on open kits

Rastel designs one image-sensor pixel column slice (a shuttered voltage-readout pixel, the column
bias sink, a CDS sample-and-hold on the kit's MIM capacitor and the column buffer, all on 3.3 V
devices) and carries it from Jinja2 SPICE templates through ngspice over corners, Magic layout,
DRC, LVS, a light-shield check and RC extraction with re-simulation, judged against the written
specification (../shared/specification/column-slice.yaml; the project's copy is spec/table.yaml).

## Set-up on a fresh machine: two commands
```
make        # the main job on sky130A: render, simulate, lay out, sign off, extract, re-simulate,
            # then print the verdict table and the list of unmet figures
make test   # the main job, then the tests, the planted faults included
```
`make unmet` prints the list of unmet figures; `.ci/run` installs what is missing and calls
`make test`. Both need the machine image's tools (ngspice 45, Magic 8.3.629, netgen 1.5.321,
KLayout 0.30.8) and $PDK_ROOT with sky130A; `make` installs the Python packages of
requirements.txt with pip.

Packages: `.ci/run` installs from Debian only what the flow calls and the image lacks: make, git,
ngspice (Debian's 44, the nearest served to the image's 45) and klayout (Debian's 0.30.0, the
nearest to the image's 0.30.8). Magic is not served by Debian here, and Debian's `netgen-lvs`
(1.5.133) installs a binary named `netgen-lvs`, far older than the netgen the kit's setup was
written for: `.ci/run` does not use it, and fails plainly where the image lacks Magic or netgen.
The figures below were made with the image's tools.

## What is built, and what is not
`make unmet` prints the whole list; in short, on sky130A:
- cells: all four rendered from templates; only the pixel is laid out.
- benches: chain gain and column bias current at tt 27 C, ss 85 C and ff -20 C, with the
  rendered pixel and with the RC-extracted pixel (the other cells of the chain stay schematic
  until they are laid out). Each figure is compared per corner with a hand formula and with an
  independent deck, and each ngspice log must show the model section and temperature asked for.
- sign-off of the pixel, each reading the GDS that `make layout` delivers: Magic DRC (the kit's
  full rule style, the specification's deck) and the kit's KLayout DRC deck (feol, beol,
  offgrid, floating metal) as a second gate; netgen LVS (sizes, pins, and the port order
  apart); the light shield (the storage node covered, the shield one net tied to vss, the
  photodiode open to light); Magic RC extraction, checked against the LVS extraction's devices
  and the schematic's connectivity.
- planted faults: all eleven of the specification, on the pixel (tests/cases/faults/faults.yaml),
  each caught by its check for the reason stated there.

Not built yet (on the unmet list): the rows cds_swing, settling, temporal_noise and offset_sigma;
the stretch rows storage_droop, offset_7sigma and dark_doubling_temperature; the layouts of the
bias sink, CDS sample-and-hold, buffer and the whole slice; the kit ihp-sg13g2; the views
(xschem symbol, LEF, Verilog-A, datasheet); the line memory.

## Figures
All figures below were made by `bash .ci/run` (which runs `make test`) in a clean clone at
commit ca87b98, kit sky130A, HOME empty, on 2 cores (`taskset -c 0,1`); no Monte Carlo ran, so
no seed applies. ngspice 45, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8; kit sky130A from
open_pdks 1.0.493 (commit 3e0e31dc), sky130_fd_pr afc63d29.

| row (specification's limit) | stage | tt 27 C | ss 85 C | ff -20 C | worst | verdict |
|---|---|---|---|---|---|---|
| chain_gain (min 0.7 V/V) | schematic | 0.8047 | 0.7937 | 0.8141 | 0.7937 (ss 85 C) | met |
| chain_gain | extracted pixel | 0.8047 | 0.7936 | 0.8141 | 0.7936 (ss 85 C) | met |
| bias_current (max 5 uA) | schematic | 2.950 uA | 2.939 uA | 2.959 uA | 2.959 uA (ff -20 C) | met |
| bias_current | extracted pixel | 2.950 uA | 2.938 uA | 2.959 uA | 2.959 uA (ff -20 C) | met |

Chain gain per corner, from the bench, the hand formula and the independent deck (schematic
stage; the extracted stage agrees within 0.02 %):

| corner | bench (DC sweep) | hand formula | independent deck (.ac) |
|---|---|---|---|
| tt 27 C | 0.804749 | 0.804793 (-0.005 %) | 0.804751 (-0.000 %) |
| ss 85 C | 0.793663 | 0.793701 (-0.005 %) | 0.793666 (-0.000 %) |
| ff -20 C | 0.814097 | 0.814204 (-0.013 %) | 0.814099 (-0.000 %) |

- The chain gain is the slope of a DC sweep of the storage node (driven through the reset and
  sample switches) at 1.8 V, through the pixel follower, row select, column line with the bias
  sink, and the PMOS column buffer. It is checked against a hand formula from each device's
  operating point (benches/handcheck.py, tolerance 0.5 %) and against an independent deck
  (benches/templates/independent_gain.sp.j2: the chain written from the kit's devices and sizes
  apart from the cell templates, the follower's gate driven directly, the gain read from a 1 Hz
  `.ac`; tolerance 0.5 %). The corners' gains differ by 1.1 % or more, so a figure of one corner
  set against another's fails either check.
- The bias current is the current in the column line. It is checked against the mirror's hand
  formula (ratio x reference current plus the output-conductance term; 2 %), against the
  independent deck's current through its own sink (0.1 %: the corners differ by 0.3 % or more)
  and against the pixel's own supply current (0.1 %). The hand formula takes W/L alone: the
  project's mirrors are of equal L, where it held within 0.7 %; a mirror of unequal L fails it,
  as a check of its own, and no tolerance is loosened for it.
- Every bench point records the model section and temperature ngspice loaded, read from its
  log (benches/loaded.py); a deck that loads another corner fails its point.
- "Extracted pixel": the pixel's Magic RC netlist (228 R, 51 C, 21.46 fF in all), read from the
  GDS, replaces the rendered pixel; the bias sink and buffer are still schematic, as they are
  not laid out yet. Its devices equal the LVS extraction's, and its connectivity (resistors
  shorted) matches the schematic in netgen. (Read from the .mag the same cell gave 16 R; the
  GDS holds the tap's contact row as separate cuts, which Magic turns into a resistor ladder on
  vss; the capacitance and the figures are the same within 0.01 %.)
- Pixel layout: 11.72 um x 9.10 um; photodiode 5 um x 5 um, of which 0.211 % (its contact's li
  pad) lies under li or metal (bound 1 %); fill factor 23.39 % on the open area, 23.44 % drawn
  (a stretch row). Magic DRC (full style): 0 error boxes; KLayout DRC: 0 items in 241 rule
  categories; netgen LVS: match, no property error, port order equal; the storage node's 8
  shapes lie under the met3 shield with 0.5 um overhang, and the shield is one net tied to vss.
- Planted faults: all eleven faults of the specification are planted on the pixel (or its bias
  sink) and each is caught by its own check, for the reason tests/cases/faults/faults.yaml
  states; bias_sink_l_halved is caught by the specification's 5 uA limit (6.63 uA at ff -20 C).
  The two faults that LVS alone must catch (a W 1.2 % past the tolerance; rst and sh swapped on
  the .subckt line) pass both DRC decks, the shield check, the RC extraction and every row at
  both stages.
- CI time of that run: 11.7 minutes on 2 cores, 1363 tests (the specification allows 60).

## Where things are
See DEVELOPERS.md.
