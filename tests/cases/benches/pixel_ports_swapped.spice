* Self-written: the pixel with ROW and COL swapped on its .subckt line (devices unchanged).
.subckt pixel vdd vrst rst sh col row pd vss
XRST pd rst vrst vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XSH sn sh pd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XSEL sfo row col vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XPD vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
.ends pixel
