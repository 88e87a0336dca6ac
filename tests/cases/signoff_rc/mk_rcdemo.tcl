load rcdemo -force
proc pb {x1 y1 x2 y2 t} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $t }
# Each port label is a 0.01 um box: a point label comes back from the GDS as a plain label,
# not a port.
proc lab {x y name layer idx} {
    box ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    label $name c $layer
    port make $idx
}
# One nfet (d g s vss), a 5 um x 5 um diode and a substrate tap, wired in li and met1:
# the RC extraction test cell. Run: magic -dnull -noconsole -rcfile <sky130A.magicrc> mk_rcdemo.tcl
# It saves rcdemo.mag (kept beside this file; tests/test_signoff_rc.py checks that it is what
# this script draws, and writes rcdemo.gds from it).
pb -1 -1 14 9 pwell
# transistor
pb 0 0 3 1 mvndiff
pb 1.25 -0.3 1.75 1.3 poly
pb 1.25 0 1.75 1 mvnfet
pb 0.3 0.3 0.6 0.6 mvndiffc
pb 2.4 0.3 2.7 0.6 mvndiffc
pb 0.2 0.2 0.7 8 li
pb 2.3 0.2 2.8 0.7 li
pb 1.25 1.3 1.75 2.2 poly
pb 1.35 1.7 1.65 2.0 polycont
pb 1.3 1.65 1.7 6 li
# photodiode-like n+ / p-well diode on node s, joined by met1
pb 5 0 10 5 ndiode
pb 7 2 7.3 2.3 ndiodec
pb 6.9 1.9 7.4 2.4 li
pb 7.0 2.0 7.2 2.2 mcon
pb 2.45 0.35 2.65 0.55 mcon
pb 2.35 0.25 7.5 0.65 m1
pb 6.9 0.25 7.5 2.4 m1
# substrate tap
pb 12 0 13 1 mvpsubdiff
pb 12.3 0.3 12.6 0.6 mvpsubdiffcont
pb 12.2 0.2 12.7 3 li
lab 0.45 7.5 d li 1
lab 1.5 5.5 g li 2
lab 7.2 1.0 s m1 3
lab 12.45 2.5 vss li 4
save rcdemo
quit -noprompt
