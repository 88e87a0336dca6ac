* Self-written: the pixel with its ports split over a continuation line and its devices
* renamed (X0..X5); the storage node keeps its name `sn`. The benches find its follower, row
* select and reset switch by what they connect to, not by name.
.subckt pixel vdd vrst rst sh
+ row col pd vss
X0 pd rst vrst vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
X1 sn sh pd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
X2 vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X3 sfo row col vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X4 vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
X5 vss sn sky130_fd_pr__cap_mim_m3_1 W=6 L=6
.ends pixel
