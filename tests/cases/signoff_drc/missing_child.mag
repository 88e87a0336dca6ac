magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 200
use no_such_cell  x_0
timestamp 0
transform 1 0 0 0 1 400
box 0 0 200 200
<< end >>
