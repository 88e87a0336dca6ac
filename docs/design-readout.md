# Design note: the readout on sky130A (pixel, sink, buffer)

What the design must meet, at every corner and temperature run (the specification's binding rows;
`make` runs 15 points: tt, ss, ff, sf, fs at -20, 27 and 85 C): cds_swing at least 1.0 V linear to
1 %, settling at most 1.95 us with 256 extracted pixels on the column, chain_gain at least 0.7,
bias_current at most 5 uA; and the noise budget at the CDS output (this project's, until the
temporal_noise row is built) at or below the temporal_noise limit of 1 mV rms.

## Analysis: what limits the swing
- The CDS output is the chain gain (about 0.8) times the storage node's (SN) swing below its reset
  level, so 1.0 V needs at least 1.25 V on SN, linear to 1 % against the photocharge.
- **Top of the range.** SN may not start above the level where the chain leaves its linear range:
  the row select (NMOS, gate at VDD, its source at the column near 2 V, with body effect) runs
  out of overdrive, and the PMOS buffer's current source (its drain near VDD - 0.4 V) leaves
  saturation. Both gates stay within 0 to 3.3 V (no boosted gates: the second kit's devices are
  3.3 V devices too).
- **Bottom of the range.** The column sink leaves saturation when the column falls below its
  saturation voltage; the PMOS sample switch (gate at 0 V, well on VDD) stops passing PD's level
  to SN once PD falls within about |Vtp| (with body effect) of 0 V.
- **Against the photocharge.** During the exposure PD and SN integrate together: the photodiode's
  junction capacitance (27.5 fF at 0.5 V down to 16.6 fF at 3.3 V for the 5 x 5 um n+ / p-well
  diode, tt 27 C, a scratch .ac) makes V(Q) curved; the larger the linear MIM on SN, the smaller
  that share.
- **Reset level.** With NMOS reset and sample switches (the spine) SN was reset to about 2.4 V and
  fell to 1.73-1.83 V when the switches opened; PMOS switches pass VRST without a threshold drop,
  and their gates' feedthrough on a MIM of tens of fF is a few tens of mV.

## Attempts
Runs of the scratch deck docs/attempts/readout_scratch.sp by docs/attempts/readout_sweep.py (the
pixel, sink and buffer written by hand from the kit file's sizes; ideal timing and photocurrent;
one light level per transient, 61 levels from 0 to 240 nA over a 1 us exposure; the CDS output
sampled after SHS and SHR; the largest swing from dark within 1 % of the end-point line). Kit
sky130A, the 15 points, commit e3a708d to a912122 (the deck is the same at each; a
configuration's sizes are given on its command line), no Monte Carlo (no seed). "Worst" is the
least swing over the 15 points; "SN-referred" the same search against SN's own swing.

| # | design (differences from the spine's sizes) | worst cds_swing vs photocharge | at | SN-referred worst | verdict |
|---|---|---|---|---|---|
| 0 | spine: NMOS reset and sample switches, no capacitor on SN (the issue's review, its own decks, tt 27 / ss 85 / ff -20) | 0.36-0.43 V | - | - | out of reach: the reset level is the limit |
| 1 | PMOS switches, MIM 6 x 6 um, VRST 3.3 V, sink W 4, buffer mirror W 8 | 0.011 V | sf -20 C | 1.856 V | chain saturated at the top: the dark end is not linear |
| 2 | as 1 with VRST 3.2 V | 0.022 V | sf -20 C | 1.736 V | the same |
| 3 | as 1 with VRST 3.1 V | 1.325 V | ss -20 C | 1.684 V | met, but 0.1 V from the top knee (3.2 V fails); with the buffer mirror at W 2 it failed at sf 85 C (0.027 V) |
| 4 | MIM 6 x 6, VRST 3.0 V, sink W 1 (the spine's) | 1.191 V | fs -20 C | 1.558 V | met; the sink's saturation sets the floor |
| 5 | MIM 6 x 6, VRST 3.0 V, sink W 4 | 1.235 V | ss -20 C | 1.558 V | met |
| 6 | as 5, buffer mirror W 8 | 1.236 V | ss -20 C | 1.558 V | met; chosen (the buffer's width keeps the chain's gain at the reset level above 0.74, below) |
| 7 | as 6, row select W 2 | 1.142 V | fs -20 C | 1.559 V | met, less swing: the more linear chain no longer offsets part of the photodiode's C(V) |
| 8 | as 5, MIM 4 x 4 | 1.071 V | ss -20 C | 1.355 V | met by 7 % only |
| 9 | as 5, MIM 5 x 5 | 1.169 V | fs -20 C | 1.517 V | met |

Chain gain at SN = 3.0 V (the reset level) with design 6, a scratch DC sweep of the chain: 0.743 (sf
85 C) to 0.777 (tt -20 C) over the 15 points; with the buffer mirror at W 2 it fell to 0.696 at
sf 85 C (found by the noise budget's own .ac, which runs at the reset level). The chain_gain row is
judged at SN = 1.8 V.

Noise budget against the MIM size (benches/noise_budget.py on scratch copies of the kit file,
schematic, tt 27 C): 2 x 2 um 806 uV, 3 x 3 um 641 uV, 4 x 4 um 563 uV, 6 x 6 um 494 uV, 8 x 8 um
467 uV. Without SN's terms the budget's floor is about 430 uV (the pixel follower's 1/f noise
dominates).

## The design taken
Design 6: PMOS reset and sample switches (W 1, L 0.5), NMOS follower and row select (W 1, L 0.5),
a 6 x 6 um MIM on SN (about 76 fF with the node's other capacitance), VRST 3.0 V, the column sink
W 4 L 4 (1:1, 3 uA), the buffer's PMOS mirror W 8 L 4. Its figures from the flow's own benches
(`make` at commit 30813eb, the 15 points, sky130A, no Monte Carlo): cds_swing worst 1.283 V (fs
-20 C) with the schematic pixel and 1.343 V (sf -20 C) with the RC-extracted pixel; settling worst
119.2 ns and 418.3 ns; chain gain worst 0.7958; bias current worst 2.999 uA; the noise budget at
most 584 uV. The README gives them per point. The flow's readout bench found the sample switch
ending the range at most points and the photodiode's C(V) at fs, as the analysis above expects;
the scratch deck's worst (1.236 V at ss -20 C) and the bench's (1.283 V at fs -20 C) differ by
the bench's finer light steps (57 levels against 61 coarse ones) and its exposure from reset.
