* Self-written stand-in for an RC-extracted pixel of the PMOS-switch design (Magic ext2spice
* style): the rendered pixel's ports in reversed order (the noise deck connects them by name),
* other device names, nets split by series resistors (sn.t0, sn.t1 around the node sn), a
* 6 um x 6 um MIM on sn and small parasitic capacitors.
.subckt pixel vss pd col row sh rst vrst vdd
X0 pd.t0 rst vrst.t0 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 sn.t0 sh pd.t1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 a_50_60# sn.t1 vdd.t0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 col.t0 row a_50_61# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 vss sn.t2 sky130_fd_pr__cap_mim_m3_1 W=6 L=6
X5 vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
R0 vrst vrst.t0 12.5
R1 pd pd.t0 20.1
R2 pd pd.t1 18.4
R3 sn.t0 sn 150.2
R4 sn sn.t1 270.5
R5 sn sn.t2 4.3
R6 a_50_60# a_50_61# 8.1
R7 col.t0 col 95.0
R8 vdd vdd.t0 3.2
C0 sn vdd 0.10f
C1 sn pd 0.04f
C2 sn sh 0.03f
C3 pd vss 0.8f
C4 col vss 0.9f
.ends pixel
