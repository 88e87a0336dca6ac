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

Packages: Magic is not served by Debian's registry here, so `.ci/run` cannot install it and fails
plainly where the image lacks it. Where the image lacks ngspice or netgen, `.ci/run` installs
Debian's `ngspice` (44) and `netgen-lvs` (1.5.133), the nearest packages served; the figures below
were made with the image's ngspice 45 and netgen 1.5.321.

## What is built, and what is not
`make unmet` prints the whole list; in short, on sky130A:
- cells: all four rendered from templates; only the pixel is laid out.
- benches: chain gain and column bias current at tt 27 C, ss 85 C and ff -20 C, with the
  rendered pixel and with the RC-extracted pixel (the other cells of the chain stay schematic
  until they are laid out).
- sign-off of the pixel: Magic DRC (full rule style), netgen LVS (sizes, pins, and the port
  order apart), light-shield coverage of the storage node, Magic RC extraction.
- planted faults: all eleven of the specification, on the pixel (tests/cases/faults/faults.yaml).

Not built yet (on the unmet list): the rows cds_swing, settling, temporal_noise and offset_sigma;
the layouts of the bias sink, CDS sample-and-hold, buffer and the whole slice; the kit
ihp-sg13g2; the views (xschem symbol, LEF, Verilog-A, datasheet); the line memory.

## Figures
All figures below were made by `bash .ci/run` (which runs `make test`) in a clean clone at
commit 765a2c9, kit sky130A, HOME empty, on 2 cores (`taskset -c 0,1`); no Monte Carlo ran, so no
seed applies. ngspice 45, Magic 8.3.629, netgen 1.5.321.

| row (specification's limit) | stage | tt 27 C | ss 85 C | ff -20 C | worst | verdict |
|---|---|---|---|---|---|---|
| chain_gain (min 0.7 V/V) | schematic | 0.8047 | 0.7937 | 0.8141 | 0.7937 (ss 85 C) | met |
| chain_gain | extracted pixel | 0.8047 | 0.7936 | 0.8141 | 0.7936 (ss 85 C) | met |
| bias_current (max 5 uA) | schematic | 2.950 uA | 2.939 uA | 2.959 uA | 2.959 uA (ff -20 C) | met |
| bias_current | extracted pixel | 2.950 uA | 2.938 uA | 2.959 uA | 2.959 uA (ff -20 C) | met |

- The chain gain is the slope of a DC sweep of the storage node (driven through the reset and
  sample switches) at 1.8 V, through the pixel follower, row select, column line with the bias
  sink, and the PMOS column buffer. A hand calculation from each device's operating point
  (benches/handcheck.py) agrees within 0.5 % at every corner (it came within 0.013 %).
- The bias current is the current in the column line; it is checked against the mirror ratio and
  against the pixel's own supply current.
- "Extracted pixel": the pixel's Magic RC netlist (16 R, 51 C, 21.5 fF in all) replaces the
  rendered pixel; the bias sink and buffer are still schematic, as they are not laid out yet.
- Pixel layout: 11.72 um x 9.10 um; photodiode 5 um x 5 um; fill factor 23.4 % (a stretch row).
  Magic DRC (full style): 0 error tiles; netgen LVS: match, no property error, port order equal;
  the storage node's 8 shapes lie under the met3 shield with 0.5 um overhang.
- Planted faults: all eleven faults of the specification are planted on the pixel (or its
  bias sink) and each is caught by its own check; see tests/cases/faults/faults.yaml.
- CI time of that run: 3.4 minutes (the specification allows 60).

## Where things are
See DEVELOPERS.md.
