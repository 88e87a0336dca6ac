* Self-written stand-in for an RC-extracted pixel (Magic ext2spice style): the same ports as
* the rendered pixel, other device names, internal nets renamed, series R and parasitic C.
* The storage node is not named `sn` here, so the benches check PD against VRST.
.subckt pixel vdd vrst rst sh row col pd vss
X0 pd rst a_10_20# vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 a_30_40# sh pd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 vdd a_30_41# a_50_60# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 a_50_61# row a_70_80# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
X5 vss a_30_40# sky130_fd_pr__cap_mim_m3_1 w=6 l=6
R0 vrst a_10_20# 12.5
R1 a_30_40# a_30_41# 40.2
R2 a_50_60# a_50_61# 8.1
R3 a_70_80# col 95.0
C0 a_30_41# vss 1.2f
C1 pd vss 3.4f
C2 col vss 0.9f
C3 a_30_40# row 0.05f
.ends pixel
