# Synthetic case: a plan naming everything the specification holds (tests/test_spec_unmet.py).
column_slice:
  kits:
    sky130A:
      rows:
        chain_gain: [schematic, extracted]
        cds_swing: [schematic, extracted]
        settling: [schematic, extracted]
        temporal_noise: [schematic, extracted]
        offset_sigma: [schematic, extracted]
        bias_current: [schematic, extracted]
      stretch:
        storage_droop: [schematic]
        offset_7sigma: [schematic]
        fill_factor: [extracted]
        dark_doubling_temperature: [schematic]
      layout:
        pixel: [drc, drc_klayout, lvs, shield, extraction]
        bias_sink: [drc, drc_klayout, lvs, extraction]
        cds_sample_hold: [drc, drc_klayout, lvs, extraction]
        buffer: [drc, drc_klayout, lvs, extraction]
        pixel-column-slice: [drc, drc_klayout, lvs, shield, extraction]
      faults:
        - bias_sink_l_halved
        - sample_switch_opened_in_layout
        - row_select_shorted_to_column
        - photodiode_to_reset_spacing_cut
        - light_shield_removed
        - device_w_or_l_just_past_tolerance
        - two_ports_swapped_in_subckt_line
        - key_device_missized
        - net_shorted_in_layout
        - net_opened_in_layout
        - spacing_cut
      views: [xschem symbol, LEF, Verilog-A model compiled by OpenVAF, datasheet]
    ihp-sg13g2:   # as sky130A, with Magic as the second DRC deck (spec/plan.py SECOND_DRC)
      rows:
        chain_gain: [schematic, extracted]
        cds_swing: [schematic, extracted]
        settling: [schematic, extracted]
        temporal_noise: [schematic, extracted]
        offset_sigma: [schematic, extracted]
        bias_current: [schematic, extracted]
      stretch:
        storage_droop: [schematic]
        offset_7sigma: [schematic]
        fill_factor: [extracted]
        dark_doubling_temperature: [schematic]
      layout:
        pixel: [drc, drc_magic, lvs, shield, extraction]
        bias_sink: [drc, drc_magic, lvs, extraction]
        cds_sample_hold: [drc, drc_magic, lvs, extraction]
        buffer: [drc, drc_magic, lvs, extraction]
        pixel-column-slice: [drc, drc_magic, lvs, shield, extraction]
      faults:
        - bias_sink_l_halved
        - sample_switch_opened_in_layout
        - row_select_shorted_to_column
        - photodiode_to_reset_spacing_cut
        - light_shield_removed
        - device_w_or_l_just_past_tolerance
        - two_ports_swapped_in_subckt_line
        - key_device_missized
        - net_shorted_in_layout
        - net_opened_in_layout
        - spacing_cut
      views: [xschem symbol, LEF, Verilog-A model compiled by OpenVAF, datasheet]
  ci_minutes: true

line_memory:
  kits:
    sky130A:
      rows:
        pattern_16x10: [schematic, extracted]
        liberty_per_corner: [schematic, extracted]
      stretch:
        read_bitline_swing: [schematic]
        write_trip: [schematic]
        retention_voltage: [schematic]
        leakage: [schematic]
      layout:
        bitcell: [drc, drc_klayout, lvs, extraction]
        offset-line-memory: [drc, drc_klayout, lvs, extraction]
    ihp-sg13g2:
      rows:
        pattern_16x10: [schematic, extracted]
        liberty_per_corner: [schematic, extracted]
      stretch:
        read_bitline_swing: [schematic]
        write_trip: [schematic]
        retention_voltage: [schematic]
        leakage: [schematic]
      layout:
        bitcell: [drc, drc_magic, lvs, extraction]
        offset-line-memory: [drc, drc_magic, lvs, extraction]
  ci_minutes: false
