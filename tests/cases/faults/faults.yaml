# The fixed list of planted faults. CI applies every one, every run, each to its own copy of
# the repository, and the named check must fail on it. Names are the specification's faults.
# check: drc | lvs | shield | specification (then `row` names the row that must fail).
# alone: true -> every other check (DRC, shield, the specification's rows) must still pass.
- fault: bias_sink_l_halved
  kit: sky130A
  patch: bias_sink_l_halved.patch
  check: specification
  row: bias_current
- fault: device_w_or_l_just_past_tolerance
  kit: sky130A
  patch: device_w_just_past_tolerance.patch
  check: lvs
  alone: true
- fault: two_ports_swapped_in_subckt_line
  kit: sky130A
  patch: two_ports_swapped_in_subckt_line.patch
  check: lvs
  alone: true
- fault: sample_switch_opened_in_layout
  kit: sky130A
  patch: sample_switch_opened_in_layout.patch
  check: lvs
- fault: row_select_shorted_to_column
  kit: sky130A
  patch: row_select_shorted_to_column.patch
  check: lvs
- fault: photodiode_to_reset_spacing_cut
  kit: sky130A
  patch: photodiode_to_reset_spacing_cut.patch
  check: drc
- fault: light_shield_removed
  kit: sky130A
  patch: light_shield_removed.patch
  check: shield
- fault: key_device_missized
  kit: sky130A
  patch: key_device_missized.patch
  check: lvs
- fault: net_shorted_in_layout
  kit: sky130A
  patch: net_shorted_in_layout.patch
  check: lvs
- fault: net_opened_in_layout
  kit: sky130A
  patch: net_opened_in_layout.patch
  check: lvs
- fault: spacing_cut
  kit: sky130A
  patch: spacing_cut.patch
  check: drc
