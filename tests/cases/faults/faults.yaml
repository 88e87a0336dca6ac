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
