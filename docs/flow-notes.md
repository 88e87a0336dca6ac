# Traps found while building Rastel on this machine

../shared/notes/flow-on-this-machine.md (read-only) holds the traps found before the repository
existed. These were found on 2026-12-17 while building the sky130A spine (ngspice 45, Magic
8.3.629, netgen 1.5.321, KLayout 0.30.12 in python3). Each line says what was run; each is
handled where the named module says.

## ngspice
- ngspice exits 0 after errors inside `.control` ("no such device", "Can't evaluate"); those go to
  stderr. benches/ngspice.py parses the log and fails on them.
- When gmin stepping and source stepping both fail, ngspice 45 falls back to "Transient op" and
  reports "finished successfully"; only the Warning lines show it. benches/ngspice.py fails on any
  warning not on its short allow-list.
- Every sky130A deck with the photodiode prints `Warning: <inst>:ndiode: IKR too small - model
  effect disabled!`: the one allowed warning.
- ngspice prints nothing about which `.lib` section it read. The benches print, for each of the
  kit's model libraries, a parameter that its sections set differently (sky130A:
  `sw_vth0_sky130_fd_pr__nfet_g5v0d10v5`; ihp-sg13g2: `sg13g2_hv_nmos_mueo`, `cap_carea`,
  `schottky_nbl1_is`), through sources `VMARK_<LIB> rastel_marker_<lib> 0 {...}`, and map them
  back to the corner by reading the libraries (benches/loaded.py); the temperature is read from
  the "Doing analysis at TEMP" lines. ihp-sg13g2's MIM density is 1.5e-15: an absolute tolerance
  of 1e-6 (the first one, fit for sky130A's 0.02 V steps) took every cap section for every other;
  each library's tolerance is now relative to its values.
- `@m...[vds]` and `[vgs]` are the internal device voltages; they differ from node voltages by
  about 0.4 mV on the sink.

- ngspice writes its notes ("Note: Starting dynamic gmin stepping") to stderr while figures go
  to stdout; read through one pipe, a note landed inside a printed figure line. The benches read
  the two streams apart (flow/tools.py run(stderr_apart=True)).
- `m=` on a subcircuit instance line (X... pixel m=2) did not reach the kit's devices, which are
  subcircuits themselves: the pixel drew one pixel's current and capacitance. The settling
  bench's reduced line writes `m=` on every element line of a scaled copy of the pixel
  (benches/column_line.py).
- KLU (the default solver) failed on lines of RC-extracted pixels ("Timestep too small" at the
  sample switches' edge; gmin stepping for the operating point); Sparse ran them. One full line
  of 256 RC-extracted pixels took 28.5 min on one core with Sparse, the reduced line about
  1 min; lines of rendered pixels ran with KLU in 2.3 min (full).
- sky130A's photodiode stops a transient ("Timestep too small", node pd) once PD is about 0.1 V
  forward biased at photocurrents below about 1 uA: the readout bench's brightest level keeps PD
  at 0.3 V or above.
- A node's capacitance read by .ac through an extracted pixel's series resistors loses a
  bias-dependent share to a closed switch (3.4 fF of 105 fF); the readout's hand deck holds
  VRST through a 1e9 H inductor instead.
- The rendered pixel carries no junction areas (ad, as, pd, ps): its drains load the column
  with about 0.31 fF per pixel, the RC-extracted pixel with about 2.9 fF. The settling figure
  at the schematic stage is the optimistic one.

### ihp-sg13g2 (found 2026-12-17 building the second kit, ngspice 45, PSP 103 by OSDI)
- The kit's own `.spiceinit` loads the OSDI models from `$PDK_ROOT/$PDK`: every run folder gets
  that file unchanged and ngspice runs with PDK=ihp-sg13g2 (kit file models.spiceinit_file, env).
- PSP's op-point names differ from BSIM4's: `gmb` (not gmbs), `vdss` (not vdsat); `gmbs`, `id`
  and `vdsat` give "no such parameter". The vector is `@n.<path>.nsg13_hv_nmos[<name>]` (kit file
  ngspice.op_vector, op_params). PMOS vds, vth, ids and gm print as positive magnitudes.
- A node with no DC path (a hold cap behind an open transmission gate, a photodiode behind open
  switches) fails the operating point on this kit ("gmin stepping failed", "source stepping
  failed"); ngspice's fallback transient op then ramps the supplies, drives PD through 0 V and
  stops at the photodiode model's step there ("Timestep too small ... trouble with
  darea-instance d.xpix.xpd.d1"). dantenna's reverse current jumps from 0.23 pA at 76 mV to
  37.5 pA at 84 mV (its breakdown branch). The benches give every such node a DC path: the CDS
  gates start closed and open one edge after t = 0 (readout, settling), the swing hand deck holds
  the PMOS switches' gates one supply below VRST, the noise deck holds PD through a closed RST.
  `.option rshunt=1e12` also cleared the warnings but leaks 3 pA at 3 V from every node: not used.
- dantenna's reverse current is about 0.24 nA at 2.4 V (27 C) whatever its size: the model's
  breakdown term (`ibv`, not scaled by area) makes all of it; the dio corner sections change only
  the Schottky diode, so dantenna is the same in every corner. docs/design-ihp-sg13g2.md.
- In `.noise`, an OSDI device's own entry in the integrated-noise plot (`onoise_total_n.<path>`)
  is far above the sum of its generators (0.011 V rms beside 1.3e-4), and PSP prints the
  generator name `flicker` twice per device (channel and edge transistor); the generators add up
  to onoise_total. benches/noise_log.py sums the generators; the kit file names the repeated one.
- cap_cmim holds a 55 milliohm series resistor whose thermal noise reaches the hold node flat up
  to about 14 THz: the total output spectrum has no tail that falls faster than 1/f.

## Magic
- Magic goes on after a bad `.mag` line ("contained format error"), an unknown layer
  ("Unrecognized layer") or a cell of another tech (it makes an empty cell); each gave a clean DRC
  until signoff/magic_run.py failed the run on those messages.
- A Tcl error stops the script, but Magic exits 0 at the end of its input: scripts are wrapped in
  `catch` with `exit 1`.
- DRC on the hierarchy counts a subcell's errors in the parent too; signoff/drc.py checks a
  flattened copy.
- `gds write` then `extract all` in one session dropped an nfet of a freshly painted cell; a fresh
  session that loads the `.mag` extracts every device. The extraction steps load the saved `.mag`.
- Hand-painted `mvnmos` becomes `sky130_fd_pr__nfet_g5v0d10v5` only with `pwell` under it;
  otherwise it is silently not extracted.
- The diode's area and perimeter come out 1e12 and 1e6 too large (`parameters ... a=area*1e+12
  p=perim*1e+06` on the .ext file); signoff/lvs.py and signoff/rc_extract.py scale them back.
  `extract style ngspice(si)` gets the diode right but writes MOS sizes in metres.
- Every ndiode gives "Could not determine device boundary"; its area and perimeter are right.
- A label in a parent over a subcell's paint does not connect when extraction keeps the
  hierarchy (the pixel is flat, so it is not affected).
- Magic's wrapper starts with `#!/usr/bin/env bash`: a PATH without bash gives exit 127.
- `gds read` of a cut or garbled file prints "Error while reading cell ..." (or "Cannot open
  ...") and goes on: the script still exits 0 with a cell of box 0 0 1 1. signoff/magic_run.py
  checks the GDS records before Magic and fails on those lines after it.
- A GDS that Magic wrote and reads back in a fresh session keeps the .subckt port order of the
  `port make` indices (seen on the pixel: vdd vrst rst sh row col pd vss).
- On a GDS cell with no shapes `select top cell` gives the box 0 0 1 1, so a bounding-box test
  passes an empty cell: signoff/magic_run.py asks `select area; what -list` for paint.
- A point label (zero-size) made a port with `port make` comes back from Magic's GDS as a plain
  label, not a port: the test cells use labels of 0.01 um.
- `feedback why` and `feedback find` print the warning text but return nothing to Tcl;
  `feedback save FILE` writes each entry as `box x0 y0 x1 y1` and `feedback add "text" style`.
- Magic's RC extraction of the pixel read from GDS gave 228 resistors where the same cell read
  from its .mag gave 16 (total C 21.46 fF both ways; chain gain within 0.01 %): the GDS holds
  contact arrays as separate cuts.

- Magic saves the MIM's contact (`mimcc`) in the .mag as `mimcapcontact`.
- Magic's `extresist` crashed (signal 11) on the planted copies net_shorted_in_layout and
  row_select_shorted_to_column: the RC extraction can't run there; LVS is those faults' check.
- The MIM's extracted `w` is its horizontal side and `l` its vertical one; netgen compares both
  (W 6.07 against 6 failed, 6.05 passed).

## netgen
- Without its setup file netgen only prints "Setup file ... does not exist" and goes on.
- The MOS W/L tolerance is 1 % of the mean of the two values (1.0 vs 1.0101 fails, 1.0100
  passes); the "delta" it prints is relative to the smaller value.
- On a symmetric cell, a W change on one device paired the wrong devices and gave "Top level cell
  failed pin matching" instead of a property error.

## KLayout
- sky130A_mr.drc spells the floating-metal switch `floating_met`; with feol, beol, offgrid and
  floating_met on it writes 241 rule categories on the pixel, with floating_met off 236 (so a
  run that shows 236 had that switch off). An unknown `-rd` name is ignored without a word:
  signoff/klayout_drc.py checks that the deck reads `$<name>` for each switch it passes.
- sky130A_mr.drc has no n-well to n+ diffusion spacing rule (Magic's diff/tap.9): the
  photodiode-to-n-well spacing fault is caught by Magic's deck only.
- The deck's report quotes a category name that holds a dot in each item (`'m1.2'`).
- A `Region` built from a shape iterator reads its `Layout` lazily: once the `Layout` object is
  garbage-collected the region reads as empty, without an error (the shield looked missing and
  the photodiode's covered area came out 0). signoff/shield.py keeps the layout alive.
- The sky130A DRC deck writes its report beside the input GDS when given a relative report name.
- Magic writes port labels as texts on the label layers (67/5, 68/5, 69/5), not on pin layers.

## Python
- PyYAML keeps the last of two duplicate keys and reads `1e-6` (no point) as a string;
  spec/table.py refuses duplicate keys and every limit in spec/table.yaml has a point.
- Python's json accepts NaN and Infinity by default; spec/unmet.py refuses them.
- `.gitignore`'s `*.log` hides the bench log cases in tests/cases/benches: they are added with
  `git add -f`.
