* Self-written: the pixel with its ports split over a continuation line and its devices
* renamed (X0..X4); the storage node keeps its name `sn`. The benches find its follower, row
* select and reset switch by what they connect to, not by name.
.subckt pixel vdd vrst rst sh
+ row col pd vss
X0 vrst rst pd vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X1 pd sh sn vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X2 vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X3 sfo row col vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
X4 vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
.ends pixel
