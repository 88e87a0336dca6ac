* Reference for the LVS test cell lvs2t
.subckt lvs2t a g1 g2 y vss
XM1 a g1 m vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XM2 m g2 y vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XD1 vss a sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
.ends lvs2t
