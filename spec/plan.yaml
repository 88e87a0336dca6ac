# The plan: what this project builds, per block and kit, in the terms of spec/table.yaml.
# An entry is added here once the flow builds it; `python3 -m spec.unmet` then demands a result
# for it (a missing or garbled result fails), and lists everything in spec/table.yaml that is not
# named here as not built yet.
#   rows:    binding row -> stages built (schematic, extracted); results in
#            build/<kit>/results/<row>-<stage>.json
#   stretch: stretch row -> stages measured (printed, gating nothing)
#   layout:  cell -> sign-off checks built (drc, drc_klayout, lvs, shield: build/<kit>/signoff/<cell>-<check>.json;
#            extraction: the rows at stage extracted)
#   faults:  faults applied on this kit; results in build/faults/*.json, each must be caught
#   views:   views built; results in build/<kit>/views/<view>.json
#   budgets: budgets printed beside the rows, each held to its limit (noise_budget: the
#            temporal_noise limit); results in build/<kit>/budget/<budget>-<stage>.json
# ci_minutes: true once CI writes build/ci-minutes.json (judged against signoff ci_minutes_max).

column_slice:
  kits:
    sky130A:
      rows:
        chain_gain: [schematic, extracted]
        bias_current: [schematic, extracted]
        cds_swing: [schematic, extracted]
        settling: [schematic, extracted]
      stretch:
        fill_factor: [extracted]
      layout:
        pixel: [drc, drc_klayout, lvs, shield, extraction]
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
      views: []
      budgets:
        noise_budget: [schematic, extracted]
    ihp-sg13g2:
      # Laid out with KLayout and the kit's PCells, signed off with the kit's KLayout decks (DRC,
      # LVS), Magic's DRC beside them (spec/plan.py SECOND_DRC), RC-extracted with klayout-pex.
      rows:
        chain_gain: [schematic, extracted]
        bias_current: [schematic, extracted]
        cds_swing: [schematic, extracted]
        settling: [schematic, extracted]
      stretch:
        fill_factor: [extracted]
      layout:
        pixel: [drc, drc_magic, lvs, shield, extraction]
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
      views: []
      budgets:
        noise_budget: [schematic, extracted]
  ci_minutes: true          # measured by `make test` from .ci/run's start

line_memory:
  kits: {}          # nothing built yet
  ci_minutes: false
