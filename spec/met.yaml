# Binding rows once met (kit/row/stage), added by `python3 -m spec.unmet --record`.
# Never removed: `--check-regressions` fails when one of them is missed.
# A missing, empty or garbled file fails every run of spec.unmet.
met:
- ihp-sg13g2/bias_current/extracted
- ihp-sg13g2/bias_current/schematic
- ihp-sg13g2/cds_swing/extracted
- ihp-sg13g2/cds_swing/schematic
- ihp-sg13g2/chain_gain/extracted
- ihp-sg13g2/chain_gain/schematic
- ihp-sg13g2/settling/extracted
- ihp-sg13g2/settling/schematic
- sky130A/bias_current/extracted
- sky130A/bias_current/schematic
- sky130A/cds_swing/extracted
- sky130A/cds_swing/schematic
- sky130A/chain_gain/extracted
- sky130A/chain_gain/schematic
- sky130A/settling/extracted
- sky130A/settling/schematic
