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
- planted faults: see tests/cases/faults/faults.yaml.

Not built yet (on the unmet list): the rows cds_swing, settling, temporal_noise and offset_sigma;
the layouts of the bias sink, CDS sample-and-hold, buffer and the whole slice; the kit
ihp-sg13g2; the views (xschem symbol, LEF, Verilog-A, datasheet); the line memory.

## Figures
FIGURES_PLACEHOLDER

## Where things are
See DEVELOPERS.md.
