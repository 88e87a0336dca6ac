# Synthetic case: the build tree of "everything built and met", written out by
# tests/test_spec_unmet.py (write_tree) into a temporary build folder. Values are made up, each
# inside its limit of spec/table.yaml; every sign-off and view passes, every fault is caught.
points: [{corner: tt, temp_c: 27}, {corner: ss, temp_c: 85}, {corner: ff, temp_c: -20}]
rows:                      # point field -> one value per point above, both kits, both stages
  chain_gain: {value: [0.81, 0.78, 0.84]}
  cds_swing: {value: [1.25, 1.10, 1.30], linearity_pct: [0.40, 0.70, 0.30]}
  settling: {value: [1.2e-6, 1.6e-6, 1.0e-6]}
  temporal_noise: {value: [6.0e-4, 8.0e-4, 5.0e-4]}
  offset_sigma: {value: [1.2e-3, 1.5e-3, 1.1e-3]}
  bias_current: {value: [3.0e-6, 2.8e-6, 3.2e-6]}
  pattern_16x10: {pass: [true, true, true]}
  liberty_per_corner: {pass: [true, true, true]}
stretch:
  storage_droop: {value: [2.0e-3, 9.0e-3, 1.0e-3]}
  offset_7sigma: {value: [8.4e-3, 9.1e-3, 8.0e-3]}
  fill_factor: {value: [31.0, 31.0, 31.0]}
  dark_doubling_temperature: {value: [7.5, 7.2, 7.9]}
  read_bitline_swing: {value: [0.6, 0.5, 0.7]}
  write_trip: {value: [0.55, 0.6, 0.5]}
  retention_voltage: {value: [0.35, 0.4, 0.3]}
  leakage: {value: [1.0e-12, 9.0e-12, 2.0e-13]}
ci_minutes: 25
