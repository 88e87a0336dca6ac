# The fixed list of planted faults. CI applies every one, every run, each to its own copy of
# the repository; the named check must fail on it FOR THE REASON under `expect`
# (tests/fault_harness.py reason_given):
#   drc            rule: a text in the name of a rule with error boxes (Magic's full deck)
#   lvs            property: {device, param} with unequal values; port_order: the ports whose
#                  places differ; nets: names that must appear among the net, pin or device errors
#   shield         uncovered_net: the net whose shapes lie outside the shield
#   specification  row, stage, term (min or max) and limit: that term of the row NOT MET
# alone: true -> every other check must still pass: both DRC decks, the shield check, the RC
# extraction, and every row at the schematic and the extracted stage.
# Names are the specification's faults; the patches are in this folder.
- fault: bias_sink_l_halved
  kit: sky130A
  patch: bias_sink_l_halved.patch
  check: specification
  expect: {row: bias_current, stage: schematic, term: max, limit: 5.0e-6}
- fault: device_w_or_l_just_past_tolerance
  kit: sky130A
  patch: device_w_just_past_tolerance.patch
  check: lvs
  alone: true
  expect: {property: {device: sf, param: w}}
- fault: two_ports_swapped_in_subckt_line
  kit: sky130A
  patch: two_ports_swapped_in_subckt_line.patch
  check: lvs
  alone: true
  expect: {port_order: [rst, sh]}
- fault: sample_switch_opened_in_layout
  kit: sky130A
  patch: sample_switch_opened_in_layout.patch
  check: lvs
  expect: {nets: [pd]}
- fault: row_select_shorted_to_column
  kit: sky130A
  patch: row_select_shorted_to_column.patch
  check: lvs
  expect: {nets: [row, col]}
- fault: photodiode_to_reset_spacing_cut
  kit: sky130A
  patch: photodiode_to_reset_spacing_cut.patch
  check: drc
  expect: {rule: diff/tap.9}
- fault: light_shield_removed
  kit: sky130A
  patch: light_shield_removed.patch
  check: shield
  expect: {uncovered_net: sn}
- fault: key_device_missized
  kit: sky130A
  patch: key_device_missized.patch
  check: lvs
  expect: {property: {device: sf, param: w}}
- fault: net_shorted_in_layout
  kit: sky130A
  patch: net_shorted_in_layout.patch
  check: lvs
  expect: {nets: [vrst, rst]}
- fault: net_opened_in_layout
  kit: sky130A
  patch: net_opened_in_layout.patch
  check: lvs
  expect: {nets: [vdd]}
- fault: spacing_cut
  kit: sky130A
  patch: spacing_cut.patch
  check: drc
  expect: {rule: diff/tap.15a}
# ihp-sg13g2: the same eleven faults on the second kit (its DRC check is the kit's KLayout deck
# through run_drc.py; rule names as that deck writes them). The ports-swapped patch is kit-neutral.
- fault: bias_sink_l_halved
  kit: ihp-sg13g2
  patch: ihp_bias_sink_l_halved.patch
  check: specification
  expect: {row: bias_current, stage: schematic, term: max, limit: 5.0e-6}
- fault: device_w_or_l_just_past_tolerance
  kit: ihp-sg13g2
  patch: ihp_device_w_one_grid_step_past.patch
  check: lvs
  alone: true
  expect: {property: {device: sf, param: w}}
- fault: two_ports_swapped_in_subckt_line
  kit: ihp-sg13g2
  patch: two_ports_swapped_in_subckt_line.patch
  check: lvs
  alone: true
  expect: {port_order: [rst, sh]}
- fault: sample_switch_opened_in_layout
  kit: ihp-sg13g2
  patch: ihp_sample_switch_opened_in_layout.patch
  check: lvs
  expect: {nets: [pd]}
- fault: row_select_shorted_to_column
  kit: ihp-sg13g2
  patch: ihp_row_select_shorted_to_column.patch
  check: lvs
  expect: {nets: [row, col]}
- fault: photodiode_to_reset_spacing_cut
  kit: ihp-sg13g2
  patch: ihp_photodiode_to_reset_spacing_cut.patch
  check: drc
  expect: {rule: NW.d}
- fault: light_shield_removed
  kit: ihp-sg13g2
  patch: ihp_light_shield_removed.patch
  check: shield
  expect: {uncovered_net: sn}
- fault: key_device_missized
  kit: ihp-sg13g2
  patch: ihp_key_device_missized.patch
  check: lvs
  expect: {property: {device: sf, param: w}}
- fault: net_shorted_in_layout
  kit: ihp-sg13g2
  patch: ihp_net_shorted_in_layout.patch
  check: lvs
  expect: {nets: [vrst, rst]}
- fault: net_opened_in_layout
  kit: ihp-sg13g2
  patch: ihp_net_opened_in_layout.patch
  check: lvs
  expect: {nets: [vdd]}
- fault: spacing_cut
  kit: ihp-sg13g2
  patch: ihp_spacing_cut.patch
  check: drc
  expect: {rule: Act.b}
