magic
tech sky130A
magscale 1 2
timestamp 0
use met1_row_ok  row_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 896 200
use met1_row_ok  row_1
timestamp 0
transform 1 0 0 0 1 227
box 0 0 896 200
<< end >>
