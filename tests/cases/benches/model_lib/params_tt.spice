* Self-written: the marker of section tt (see lib.spice).
.param other = {1.0+corner_factor*0.0}
.param mark = {0.0+corner_factor*0.0}
