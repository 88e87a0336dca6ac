# Rastel project specification table.
#
# Two blocks, each holding every key and value of one shared specification file:
#   column_slice: shared/specification/column-slice.yaml (release 1)
#   line_memory:  shared/specification/line-memory.yaml (release 2)
# tests/test_spec_table.py (and every run of `python3 -m spec.unmet`) compares each block with
# its shared file and fails on any changed value, missing key or added key. A limit never changes:
# project notes go in comments only, never as keys. What the project has built is in spec/plan.yaml.

column_slice:
  # Rastel specification: pixel column slice (release 1).
  # Read-only for the project. The project's own specification table must hold every
  # row, limit, condition and fault below with the same values; a test compares them.
  # No limit here is ever revised.

  block: pixel-column-slice
  supply_v: 3.3
  kits:
    sky130A:
      nmos: sky130_fd_pr__nfet_g5v0d10v5
      pmos: sky130_fd_pr__pfet_g5v0d10v5
      photodiode: sky130_fd_pr__diode_pw2nd_05v5
      mim_cap: sky130_fd_pr__cap_mim_m3_1
      drc: Magic, the kit's full rule deck
      lvs: netgen, the kit's setup
    ihp-sg13g2:
      nmos: sg13_hv_nmos
      pmos: sg13_hv_pmos
      photodiode: the kit's n+ / p-substrate junction diode
      mim_cap: cap_cmim
      drc: the kit's KLayout deck
      lvs: the kit's KLayout deck
      magic: used only where the kit's Magic tech file loads

  cells:
    pixel: shuttered voltage-readout pixel; photodiode with a photocurrent source, reset, source follower, row select, and a sample switch onto a storage node under a metal light shield
    bias_sink: column bias current sink
    cds_sample_hold: CDS sample-and-hold on the kit's MIM cap
    buffer: column output buffer

  conditions:
    temperature_c: {min: -20, max: 85}
    ci_corners: typical and at least two extreme corners, every bench
    monte_carlo_runs_ci: {min: 20, max: 60}   # fixed seeds; more runs by a make target
    array: {rows: 256, columns: 256, frames_per_s: 1000}
    row_time_s: 3.90625e-6                     # 1 / (256 rows x 1000 frames/s)
    column_line_load: 256 extracted pixels
    # Device corner -> extraction (RC) corner. The extraction set-ups on this machine give one nominal RC per kit.
    rc_corner_pairs: {tt: nominal, ss: nominal, ff: nominal, sf: nominal, fs: nominal}

  # Binding rows: the same on both kits at 3.3 V, over every corner and temperature run.
  # project: judged by spec/verdict.py. A 'min' is met at value >= min (worst = least point), a 'max'
  # at value <= max (worst = greatest point); an extra term <q>_max_<unit> (linearity_max_pct) is
  # judged on the point field <q>_<unit> (linearity_pct), each term on its own.
  rows:
    chain_gain:
      what: small-signal gain of the pixel and column follower chain
      min: 0.7
      unit: V/V
      hand_check: gm/(gm+gmb) of each follower; the documents give 0.7 to 0.9
    cds_swing:
      what: CDS output swing, linear to 1 %
      min: 1.0
      unit: V
      linearity_max_pct: 1.0
      linearity_definition: greatest deviation of the CDS output from the straight line through its two end points, as a percentage of the swing
    settling:
      what: column settles to 0.05 % of full swing, column line loaded by 256 extracted pixels
      max: 1.95e-6
      unit: s
      tolerance_pct_of_full_swing: 0.05
      note: half the row time of a 256-row array at 1000 frames/s
    temporal_noise:
      what: temporal noise at the output, from trnoise sources sized from .noise and the kT/C of the reset and sample nodes
      max: 1.0e-3
      unit: V rms
      note: reset CDS does not cancel pixel kT/C, and the model must keep that
    offset_sigma:
      what: Monte Carlo column offset sigma after CDS
      max: 2.0e-3
      unit: V
    bias_current:
      what: column bias current
      max: 5.0e-6
      unit: A

  # Stretch rows: measured and printed, gating nothing.
  stretch:
    storage_droop:
      what: storage-node droop over a 1/30 s frame at 27 C, taken as operating-point leakage times the frame time, checked by a short .tran
      frame_s: 0.0333333333
      unit: V
    offset_7sigma:
      what: 7-sigma column offset spread
      unit: V
    fill_factor:
      what: photodiode area over pixel area
      unit: '%'
    dark_doubling_temperature:
      what: temperature step over which dark leakage doubles
      unit: C
      compare_with: 8   # the value the reference documents state

  # Proof: each fault is applied to a copy, and the named check must fail on it.
  # project: results in build/faults/*.json; spec/unmet.py lists each fault per kit until planned and caught.
  faults:
    bias_sink_l_halved: {check: specification, expect: bias_current over 5 uA}
    sample_switch_opened_in_layout: {check: lvs}
    row_select_shorted_to_column: {check: lvs}
    photodiode_to_reset_spacing_cut: {check: drc}
    light_shield_removed: {check: shield_coverage}
    device_w_or_l_just_past_tolerance: {check: lvs, alone: true}
    two_ports_swapped_in_subckt_line: {check: lvs, alone: true}
    key_device_missized: {check: specification or lvs}
    net_shorted_in_layout: {check: lvs}
    net_opened_in_layout: {check: lvs}
    spacing_cut: {check: drc}

  signoff:
    layout: the central block is laid out whole
    drc: zero errors on the kit's full deck; density and fill only on a finished tile
    lvs: matches its schematic with pins and device sizes; no property errors; no black box of own cells
    shield_coverage: the storage node is fully covered by the light shield (extraction cannot see a missing shield)
    extraction: every binding row is met again after RC extraction
    ci_minutes_max: 60

  views: [xschem symbol, LEF, Verilog-A model compiled by OpenVAF, datasheet]

line_memory:
  # Rastel specification: 8T SRAM offset line memory (release 2, beside the column).
  # Read-only for the project; the project's own table must hold the same values.

  block: offset-line-memory
  role: holds a 10-bit digital offset per column (the frame-memory role the reference documents describe)
  supply_v: 1.2
  word_bits: 10
  kits:
    sky130A: {nmos: sky130_fd_pr__nfet_01v8, pmos: sky130_fd_pr__pfet_01v8}
    ihp-sg13g2: {nmos: sg13_lv_nmos, pmos: sg13_lv_pmos}
  bitcell: 8T (separate read port), drawn under logic rules; the kits' SRAM macros and bitcells serve only as peers and are never copied
  conditions:
    temperature_c: {min: -20, max: 85}
    ci_corners: typical and at least two extreme corners
    row_time_s: 3.90625e-6   # the column's row time; one read per row and column

  # Binding rows
  rows:
    pattern_16x10:
      what: transistor-level write-and-read pattern, 16 words of 10 bits over 16 cycles, on an array of at most 16x16, every bit read back as written
    liberty_per_corner:
      what: Liberty view for each characterised corner, each entry type compared with an independent simulation

  # Stretch rows: measured and printed, gating nothing.
  stretch:
    read_bitline_swing: {unit: V}
    write_trip: {unit: V}
    retention_voltage: {unit: V}
    leakage: {unit: A}

  signoff:
    drc: zero errors on the kit's full deck
    lvs: matches with pins and device sizes
    extraction: the pattern passes again after RC extraction
