* Self-written: the marker of section ff (see lib.spice).
.param mark = {0.0+corner_factor*-0.02}
