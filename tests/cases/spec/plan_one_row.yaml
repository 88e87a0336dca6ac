# Synthetic case: a plan naming only chain_gain at stage schematic on sky130A.
column_slice:
  kits:
    sky130A:
      rows:
        chain_gain: [schematic]
