* rcihp: the schematic of the small test cell that mk_rcihp.py draws (tests/test_signoff_rc_kpex*.py).
* The HV NMOS's body and the photodiode's anode sit on vss (the layout ties the substrate to vss
* with a ptap1); the MIM's top plate is ct, its bottom plate cb.
.subckt rcihp d g s vss pd cb ct
XM1 d g s vss sg13_hv_nmos w=1u l=0.45u ng=1
XPD vss pd dantenna w=2u l=2u
XC1 ct cb cap_cmim w=3u l=3u
.ends rcihp
