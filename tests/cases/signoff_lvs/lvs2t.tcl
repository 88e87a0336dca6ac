# LVS test cell lvs2t: two 3.3 V NMOS and one pw2nd photodiode, each drawn by the kit's
# generator; metal1 straps join M1's inner diffusion to M2's (internal net m) and the
# diode's cathode to M1's outer diffusion (net a). Ports: a g1 g2 y vss (port make 1..5).
# Writes lvs2t.mag and the generated device cells into the current folder.
load lvs2t -force
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M1 w 1 l 0.5 nf 1 guard 1
box 3um 0 3um 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 M2 w 1 l 0.5 nf 1 guard 1
box -4um 0 -4um 0
magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 D1 w 2 l 2
select clear
proc pin {name layer x1 y1 x2 y2 n} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $n
}
# net m: M1 right diffusion to M2 left diffusion
box 1.35um 1.38um 3.75um 1.55um
paint metal1
# net a: diode cathode to M1 left diffusion
box -1.8um 1.38um 0.7um 1.55um
paint metal1
pin a   metal1 0.60 1.3 0.75 1.6 1
pin g1  metal1 1.00 2.2 1.10 2.3 2
pin g2  metal1 4.00 2.2 4.10 2.3 3
pin y   metal1 4.40 1.3 4.55 1.6 4
pin vss locali 0.0  1.2 0.1  1.7 5
select top cell
writeall force
quit -noprompt
