magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 200
rect 228 0 428 200
rect 468 0 668 200
rect 695 0 895 200
<< mcon >>
rect 66 66 134 134
rect 294 66 362 134
rect 534 66 602 134
rect 761 66 829 134
<< end >>
