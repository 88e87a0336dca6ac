* Self-written stand-in for an RC-extracted pixel of the PMOS-switch circuit (Magic ext2spice
* style), not taken from a layout: the rendered pixel's ports and sizes, other device names,
* nets split by series resistors into <net>.t<k> / <net>.n<k> (the storage node is sn.t0 at
* the sample switch, sn.t1 at the follower's gate, sn.t2 at the MIM capacitor), and parasitic C.
.subckt pixel vdd vrst rst sh row col pd vss
X0 pd.t0 rst.t0 vrst.t0 vdd.t0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 sn.t0 sh.t0 pd.t1 vdd.t0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 vdd.t1 sn.t1 a_1930_974# vss.t0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 a_1930_974# row.t0 col.t0 vss.t0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 vss.t1 sn.t2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
X5 vss.t1 pd.t2 sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
R0 vdd vdd.t0 104.4
R1 vdd vdd.t1 61.2
R2 vrst vrst.t0 103.3
R3 rst rst.t0 257.9
R4 sh sh.t0 316.4
R5 row row.t0 375.5
R6 col col.t0 97.8
R7 pd pd.t0 76.1
R8 pd pd.t1 140.5
R9 pd pd.t2 185.0
R10 sn.t0 sn.n0 21.7
R11 sn.n0 sn.t1 14.9
R12 sn.n0 sn.t2 4.8
R13 vss vss.t0 750.9
R14 vss vss.t1 12.0
C0 sn.n0 vss 0.84f
C1 pd vss 1.52f
C2 col vss 0.93f
C3 sn.t1 vdd 0.21f
C4 a_1930_974# row 0.05f
.ends pixel
