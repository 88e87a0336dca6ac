# Scratch exploration deck of the readout (design attempts, docs/design-readout.md): the pixel,
# sink and buffer written by hand from the kit file sizes of the time, ideal timing sources and
# photocurrent, one light level per transient. Not a bench of the flow: the flow's readout bench
# is benches/readout.py. Run by docs/attempts/readout_sweep.py.
* quick readout exploration
.param mim=6 vrst=3.0 iph=0 wsink=1 lsink=4 wbs=2 lbs=4 wsel=1 wsf=1 lsf=0.5 wbf=4
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.subckt pixel vdd vrst rst sh row col pd vss
XRST pd rst vrst vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XSH sn sh pd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XSF vdd sn sfo vss sky130_fd_pr__nfet_g5v0d10v5 W={wsf} L={lsf} nf=1
XSEL sfo row col vss sky130_fd_pr__nfet_g5v0d10v5 W={wsel} L=0.5 nf=1
XPD vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
XC vss sn sky130_fd_pr__cap_mim_m3_1 W={mim} L={mim}
.ends
VDD vdd 0 3.3
VRST vrst 0 {vrst}
VRSTG rst 0 PWL(0 0 0.5u 0 0.51u 3.3 2.5u 3.3 2.51u 0 2.7u 0 2.71u 3.3)
VSH sh 0 PWL(0 0 1.5u 0 1.51u 3.3 2.5u 3.3 2.51u 0 2.7u 0 2.71u 3.3)
VROW row 0 PWL(0 0 1.6u 0 1.61u 3.3)
IPH pd 0 PWL(0 0 0.5u 0 0.51u {iph} 1.5u {iph} 1.51u 0)
XP vdd vrst rst sh row col pd 0 pixel
ICB vdd iref 3u
XR iref iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wsink} L={lsink} nf=1
XO col iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wsink} L={lsink} nf=1
IBB ibp 0 3u
XBR ibp ibp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={wbs} L={lbs} nf=1
XBS out ibp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={wbs} L={lbs} nf=1
XBF 0 col out out sky130_fd_pr__pfet_g5v0d10v5 W={wbf} L=0.5 nf=1
Ccol col 0 0.6p
