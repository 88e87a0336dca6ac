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

## ihp-sg13g2 DRC: run_drc.py, and Magic beside it (2026-12-17, KLayout 0.30.8, Magic 8.3.629)
- run_drc.py with `--mp=1` runs the main deck, then the antenna deck (only with `--antenna`), the
  density deck (unless `--no_density`) and sg13g2_maximal.drc (the extra rules, unless
  `--disable_extra_rules`), each as its own KLayout process; it merges their report databases
  into `<gds>_<top>_full.lyrdb` and deletes the parts. A part it cannot parse is skipped with one
  log line ("Error parsing ... Skipping.") and deleted all the same; a KLayout process that fails
  crashes the script with exit 1, the exit it also gives on violations, which it judges by the
  report's eighth element. signoff/klayout_drc_script.py counts every item itself, fails on any
  other ERROR line or a traceback, wants the closing "Total DRC Run time" line, the decks named
  in the kit file (main, antenna, sg13g2_maximal: a density run shows) and, per rule group, a
  category only that group writes (kit file drc.run_drc_script.groups).
- `--density_thr` (default: every core) is passed as `threads` to every deck, not only density:
  the kit file passes `--density_thr=1`. Pin and forbidden rules are always on; filler-shape
  rules (AFil, GFil, M1Fil ...) stay on with density off.
- With density off the merged report lists 893 categories on a small cell (main 590, of which
  offgrid 193, angle 210, recommended 11; antenna 31; sg13g2_maximal 272, no name in two decks),
  found by running the script with `--no_density --mp=1 --density_thr=1 --disable_extra_rules`
  and each `--no_<group>` in turn on the strip m1_ok of tests/cases/signoff_drc_ihp/cells.py.
  A run takes 12 to 20 s (`python3 -m signoff.drc ihp-sg13g2 m1_ok ...`).
- Magic on ihp-sg13g2 reads a GDS that KLayout wrote (PCells included) and has the styles
  drc(fast), drc(full), drc(routing). drc(full) gives the same width errors as the KLayout deck
  on the cells of tests/cases/signoff_drc_ihp (M1.a, M2.a; tests/test_signoff_drc_ihp_tools.py).
- Magic trap (both kits): the error area of a too-narrow shape lies beside it, so on a shape at
  the cell's edge it lies outside the cell's bounding box, and `drc listall why` lists only the
  errors under the box: after `select top cell` it listed nothing beside 1 error tile (ihp M1.a on
  a 0.155 um strip; sky130A met1.1 on a 0.135 um strip), and signoff/drc.py reported the cell as
  could-not-run. It now checks and lists over the box grown by 100 um.
- The pixel (the first build/ihp-sg13g2/layout/pixel.gds, 2026-12-17): `python3 -m signoff.drc
  ihp-sg13g2 pixel --layout build/ihp-sg13g2/layout --out <out>` gave 0 items in 893 categories
  (21 s); `python3 -m signoff.drc_magic ihp-sg13g2 pixel ...` gave 4 error boxes of Magic's MIM.e
  ("MiM cap spacing to unrelated metal6 < 0.6um"), a ring 0.41 um wide just inside the MIM edge.
  The kit's own cmim PCell (w = l = 7u) alone in a GDS written with klayout.db gives the same 4
  boxes in Magic and 0 items in the KLayout deck (whose MIM.e measures TopMetal1 outside the MIM
  only). With the KLayout deck clean, Magic's count is the gate (signoff/drc_magic.py), so this
  fails the pixel's second DRC until it is settled.

### ihp-sg13g2 LVS with the kit's KLayout deck (found 2026-12-17 building signoff/klayout_lvs.py)
Runs of `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=x.gds
--netlist=x.cdl --topcell=x --run_dir=D --run_mode=deep` (KLayout 0.30.8) on small cells drawn
with the kit's PCells (tests/cases/signoff_lvs_ihp/lvscell.py), and reads of its .lvsdb with
klayout.db 0.30.12 in python3; tests/test_signoff_lvs_klayout_*.py hold each case.
- The extracted .SUBCKT pin order is KLayout's own: labels written vdd a b y pd ct cb pg pq vss
  came out `a b vss pg vdd y pd pq cb ct`; a two-NMOS cell gave `a b vss vdd y` with a plain tap
  and `a b vdd y vss` with a ptap1. Top-level pins are paired by net, so two ports swapped on the
  reference's .subckt line pass the deck. The gate reads the layout's order from the port labels'
  GDS property 1 (their place on the .subckt line) and compares it apart.
- No MOS size tolerance: W 1.005 um against 1 um (one 5 nm grid step) fails, W 1.0000001 um
  passes (float noise only). cap_cmim w 2.005 against 2 um fails. The diode class (dantenna)
  allows 1 % on A and P: w 1.009 / 0.991 um on a 1 x 1 um diode pass, 1.011 / 0.989 um fail.
- A size mismatch is often not a paired "property error": KLayout left the device and the nets
  only it joins unpaired (layout $5 / reference N2 each alone; nets b, y alone on both sides).
  A tap with other A/P was paired with status "match with warning". The gate pairs lone devices
  itself (same class, every terminal on corresponding nets) and names the differing parameter.
- Pin pairs report status Match even when one side is missing; the gate judges them by the sides
  and names. Labels of two ports exchanged in the layout: the compare passes (every pair Match)
  and only the deck's flag_missing_ports step fails the run, with "Port mismatch 'a' vs. 'B'"
  messages in the .lvsdb. A label on an internal net (sn, for the shield check) becomes an extra
  layout pin; the deck passes it.
- The SPICE reader strips the element letter from instance names (MSF is device SF) and upper-
  cases net and model names (VDD, PTAP1). Model -> letter: the deck's PREFIX_MAP
  (rule_decks/globals.lvs); taps are R elements, `R1 vss sub ptap1 A=0.6084p P=3.12u` (or w=/l=).
- The ptap1 / ntap1 PCells (their TEXT 'sub!' / 'well' on 63/0) are extracted as two-terminal
  devices and the NMOS bulks (ptap1) or PMOS bulks (ntap1) land on a separate, unnamed substrate
  or well net (`R$1 vss $3 ptap1`, `M$2 ... $3 sg13_hv_nmos`); plain taps are connections.
- klayout.db 0.30.12 (python3): `each_net()` on a circuit taken from a NetlistCrossReference
  circuit pair corrupted the heap; the process aborted later in malloc ("unaligned fastbin
  chunk"). The gate takes the circuits from `lvs.netlist()` / `lvs.reference` and lets every
  object from the database go before the LayoutVsSchematic. `DeviceClass.equivalent_terminal_id`
  is a setter only in Python.
- run_lvs.py resolves a relative --run_dir against its working folder: started inside the run
  folder with the same relative path it wrote into a nested copy. The gate passes an absolute one.
- The pixel (build/ihp-sg13g2/layout/pixel.gds of 2026-12-17 21:40): `python3 -m signoff.lvs
  ihp-sg13g2 pixel --layout build/ihp-sg13g2/layout --reference
  build/ihp-sg13g2/netlists/pixel.spice --out <out>` gave "Congratulations! Netlists match." with
  every device's extracted size equal to the reference (RST, SH W 1 L 0.4; SF, SEL W 1 L 0.45;
  CSN w = l = 7, A 49, P 28; PD A 25, P 20), no net, pin or device error, the internal label sn
  accepted, no tap device (plain taps); it failed (exit 1) on the port-order term only: that GDS's
  port labels carried no index property yet (6 s). The GDS of 21:44 (port labels with property
  1) passed (exit 0, 6 s). Against copies of the rendered reference: rst and sh swapped on the
  .subckt line failed on the port order alone (positions 3 and 4); SF at w=1.005u failed with the
  property error "SF w layout 1.0 vs reference 1.005"; tests/fault_harness.py reason_given read
  both reasons.

## ihp-sg13g2 RC extraction with klayout-pex (found 2026-12-17 building signoff/rc_kpex.py)
klayout-pex 0.6.12 (kpex) in build/kpex-venv (`python3 -m flow.kpex_env`), KLayout 0.30.8 for its
LVS step, Magic 8.3.629 for the second C estimate; runs of `build/kpex-venv/bin/kpex extract --pdk
ihp-sg13g2 --gds x.gds --schematic x.cdl --cell x --2.5D --mode RC --threads 1 --blackbox true
--cache-lvs false --out-dir D -o x_pex.spice` on the test cells of tests/cases/signoff_rc_ihp and on
the pixel. tests/test_signoff_rc_kpex*.py hold each case.
- Python 3.12: the pyenv shim `python3.12` fails under an empty HOME ("pyenv: python3.12: command
  not found"; `pyenv root` then names $HOME/.pyenv). flow/kpex_env.py runs the command it finds and
  falls back to <root>/versions/3.12.*/bin/python3.12 under the folder that holds the `pyenv` and
  shim commands. `uv` is not on this machine: pip installed klayout-pex 0.6.12 and its dependencies
  (klayout 0.30.12, numpy, matplotlib ...) in 24 s under an empty HOME.
- This release writes resistor lines `Rext_<n> a b value` without the stray ' R' reported for later
  ones; nodes are `<net>.$<k>.<layer>`, `<net>.P<k>.<layer>` and unnamed nets `\$<k>` (a backslash
  in the netlist). signoff/rc_kpex.py renames them <net>.n<k> / unnamed<k>, the form the benches
  read for Magic's split nets, and fails on any line of another form.
- kpex places a port where a pin shape (datatype 2, e.g. Metal1.pin 8/2) lies under the label.
  Without one the port node is a device terminal: on rcihp the 10 um drain wire to the label d
  carried no resistance in series until an 8/2 box was drawn under the label (then 5.36 ohm, about
  48 squares at 110 mohm). The check lists such ports (`ports_without_pin_shape`); the pixel's GDS
  has a pin under every port label.
- A label without a port index (the pixel's sn) is a port in kpex's netlist (`.SUBCKT pixel col vrst
  rst row sh sn vdd pd vss`); the check keeps it an internal node named sn and has netgen pair it by
  name. Two labels on one net without pins give one port named `d|s`.
- Taps: the kit's ptap1 PCell is extracted as a device between its tie and the global substrate net
  `sub!`, which becomes a port; the NMOS bodies and the dantenna anode sit on sub!. The check drops
  the tap and joins its two nodes. With plain taps (the pixel) the substrate is the vss net's own
  node: kpex then writes capacitors between two nodes of vss (1.91 fF on the pixel), which the C
  comparison leaves out.
- Warnings of this release (kpex.log `[WARNING]` entries, judged against the kit file's
  rc.allowed_warnings): contacts outside the MOS, poly and tap contact layers are left out of the
  resistance network ("cont_drw (Cont): 25 of 36 shapes are not within ...": all of the dantenna
  PCell's cathode contacts on rcihp; 1 of 52, the photodiode's contact, on the pixel); the n-well
  has no sheet resistance (PMOS bulks ideally on vdd); the diode's anode and the tap's body terminal
  have no node. The left-out contacts are counted per net from kpex's .lvsdb.gz (klayout.db), and
  the count must equal kpex's.
- kpex's own LVS step prints "Netlists don't match" when the layout holds a ptap1 and the reference
  no tap, and goes on to extract: its verdict is recorded, not judged. On the pixel (plain taps) it
  matched.
- Test trap: `pytest.approx` has an absolute tolerance of 1e-12 by default, also when `rel=` is
  given, so any two capacitances in farads compare equal (1.69e-15 == approx(1.76e-15, rel=0.01) is
  true). tests/test_signoff_rc_kpex*.py compare farads with `abs=0` or in fF;
  tests/test_signoff_rc.py compares its totals in farads with the default.
- Coupling counted once: on two stacked 10 x 10 um plates (Metal1 a under Metal2 b) kpex gave a-b
  6.7225 fF, a-substrate 5.0849 fF, b-substrate 1.3919 fF, the same three figures as Magic's C-only
  extraction; b's C to the substrate is its fringe alone.
- Magic 8.3.629 on this kit counts the sidewall coupling of two wires on one layer twice: two Metal1
  lines 10 um long, 0.22 um apart gave 1.690 fF in Magic (the tech's rule in full, 28.735 aF/um /
  (0.22 - 0.057) um, is 1.763 fF), 0.845 fF with the rule halved, 0.881 fF in kpex; Sakurai's
  closed-form estimate for two lines over a ground plane gives about 0.83 fF. kpex's
  ihp-sg13g2_tech.pb.json carries the Magic tech's Metal1 area, fringe and sidewall coefficients.
  signoff/rc_kpex.py runs its second estimate in Magic with every `defaultsidewall` coefficient
  halved (a copy of the kit's tech files in the run folder) and records Magic's figure as shipped
  beside it.
- The pixel's first GDS (2026-12-17 21:46), `python3 -m signoff.rc_extract ihp-sg13g2 pixel --layout
  build/ihp-sg13g2/layout --reference build/ihp-sg13g2/netlists/pixel.spice --out
  build/ihp-sg13g2/rc-kpex --run-dir build/ihp-sg13g2/rc-kpex/run` (16 s): pass, 112 R, 391 C, 17.07
  fF of C elements of which 15.16 fF between nets; Magic with the halved rule 14.83 fF, as shipped
  20.44 fF (the parallel Metal1 lines row, sh, rst: 3.4 to 3.6 fF each in kpex, 5.8 to 5.9 fF in
  Magic as shipped; vrst 2.6 against 4.0 fF); per net kpex / halved Magic 0.98 (sn 3.66 fF) to 1.07
  (col), pd 0.52 against 0.81 fF. Devices equal the kit's LVS extraction (run_lvs.py --net_only);
  netgen "Circuits match uniquely." with sn paired by name. In `ngspice -b` (the deck of
  tests/test_signoff_rc_kpex_run.py test_pixel_rc_netlist_runs_like_the_schematic_pixel: tt 27 C,
  VDD 3.3 V, VRST 3.0 V, RST and SH low, ROW high, 3 uA out of col) the RC netlist gave v(col)
  1.954467 V against 1.954548 V for the schematic pixel, sn 3.000 V in both.
- Resistors merged below the kit file's rc.min_resistance_ohm (20 ohm): with kpex's milliohm via
  resistors kept, the settling bench's reduced line (64 idle pixels in one instance, m= on every
  element) made ngspice's matrix singular ("check node xi3.sn"). With only those below 1 ohm
  merged, the operating point still failed at tt 27 C and ff -20 C (gmin and source stepping gave
  up): the idle pixels' follower source node, split by three 17 ohm resistors between the follower
  and the off row select, is held only by subthreshold currents. Taking out the resistors of that
  net alone made it converge; taking out any other net's did not matter. ngspice's fallback
  transient op did find an op there, but left that node off its equilibrium: the column then
  drifted 0.16 to 0.30 mV per microsecond during the row (pA into fF, a time constant of ms) and
  neither edge settled. benches/ngspice.py keeps failing such logs. With 20 ohm every CI point
  converged by plain iteration; ss 85 C, which converged both ways, gave the same figure (260.7 ns)
  with 1 ohm and with 20 ohm (`python3 -m benches.settling ihp-sg13g2 --stage extracted ... --points
  ci`, 2026-12-17).
