* Schematic of the RC test cell rcdemo (mk_rcdemo.tcl draws it).
.subckt rcdemo d g s vss
X0 s g d vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X1 vss s sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
.ends rcdemo
