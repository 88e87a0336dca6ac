* Self-written: the marker of section ss (see lib.spice).
.param mark = {0.0+corner_factor*0.02}
