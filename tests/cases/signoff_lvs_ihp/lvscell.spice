* Reference for the ihp-sg13g2 LVS test cell lvscell (tests/cases/signoff_lvs_ihp/lvscell.py),
* written as cells/render.py writes a cell for this kit (X lines, the kit's subcircuit names).
.subckt lvscell vdd a b y pd ct cb pg pq vss
XN1 vdd a m vss sg13_hv_nmos w=1u l=0.45u ng=1
XN2 m b y vss sg13_hv_nmos w=1u l=0.45u ng=1
XP1 pq pg vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XPD vss pd dantenna w=1u l=1u
XC1 ct cb cap_cmim w=2u l=2u
.ends lvscell
