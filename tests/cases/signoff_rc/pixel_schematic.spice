* Schematic-like reference for the post-processing tests (same ports and devices as the pixel).
.subckt pixel vdd vrst rst sh row col pd vss
XRST pd rst vrst vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XSH sn sh pd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XSEL sfo row col vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XCSN vss sn sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XPD vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
.ends pixel
