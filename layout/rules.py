"""sky130A design-rule figures the pixel generator draws to, in nm.

Taken from the drc section of the kit's Magic tech file (sky130A.tech, style drc(full)); the rule
name is the one Magic prints. Magic contact layers (mvndiffc, polycont, viali, via1, via2) are
drawn as the contact area: Magic places the cuts. A figure here is the drawn value, which may be
above the rule's minimum to leave room.
"""

# Contacts drawn as Magic contact areas.
LICON = 170               # licon.1: diffusion / poly contact 0.17 x 0.17
MCON = 170                # mcon.1
VIA1 = 260                # via.1a + 2 * via.4a: Magic's via1 area (cut 0.15 + 0.055 each side)
VIA2 = 280                # via2.1a + 2 * via2.4: Magic's via2 area (cut 0.20 + 0.04 each side)

# Diffusion (3.3 V devices are Magic's mv* types).
MV_DIFF_SPACE = 300       # diff/tap.15a: MV diffusion spacing 0.30
LV_MV_DIFF_SPACE = 270    # diff/tap.3: LV to MV diffusion spacing 0.27 (photodiode to nfets)
DIFF_SPACE = 270          # diff/tap.3: diffusion spacing 0.27 (photodiode to tap)
LICON_TO_GATE = 60        # licon.11: diffusion contact to gate 0.055
DIFF_ENC_LICON = 60       # licon.5c: diffusion overlap of contact 0.06 (0.04 all round, licon.5a)
TAP_ENC_LICON = 120       # licon.7: tap overlap of tap contact 0.12 in one direction
TAP_ENC_LICON_SIDE = 85   # licon.5a-like overlap on the other two sides (drawn)
TAP_W = LICON + 2 * TAP_ENC_LICON_SIDE   # a tap column 0.34 wide

# Poly.
POLY_ENDCAP = 130         # poly.8: poly overhang of transistor 0.13
POLY_ENC_PC = 50          # licon.8: poly overlap of poly contact 0.05
POLY_ENC_PC_DIR = 80      # licon.8a: 0.08 in one direction
PC_TO_DIFF = 190          # licon.14: poly contact to diffusion 0.19
POLY_PAD_W = LICON + 2 * POLY_ENC_PC_DIR   # 0.33: poly pad across the gate under a contact
POLY_PAD_H = LICON + 2 * POLY_ENC_PC       # 0.27

# Local interconnect.
LI_W = 170                # li.1
LI_SPACE = 170            # li.3
LI_ENC_LICON_DIR = 80     # li.5: li overlap of licon 0.08 in one direction

# Metal 1, 2, 3.
M1_ENC_MCON = 30          # met1.4
M1_ENC_MCON_DIR = 60      # met1.5: 0.06 in one direction
M1_ENC_VIA1_DIR = 30      # via.5a - via.4a: beyond Magic's via1 area in one direction
M2_ENC_VIA1_DIR = 30      # met2.5 - met2.4
M2_ENC_VIA2_DIR = 45      # via2.4a - via2.4
M3_ENC_VIA2 = 25          # met3.4
M1_SPACE = 140            # met1.2
M2_SPACE = 140            # met2.2
M3_W = 300                # met3.1

# 3.3 V PMOS in an n-well, and the n-well's tap (Magic mvpdiff / mvpfet / mvnsubdiff).
NWELL_ENC_MV_PDIFF = 330  # diff/tap.17: n-well overlap of MV p-diffusion 0.33
NWELL_ENC_MV_NTAP = 330   # diff/tap.19: n-well overlap of MV n-tap 0.33
NDIFF_TO_NWELL = 340      # diff/tap.9: n-diffusion (photodiode, nfets) to n-well 0.34
MV_DIFF_TO_TAP = 270      # diff/tap.3: MV diffusion to MV tap 0.27
NWELL_W = 840             # nwell.1

# Via 3 and metal 4.
VIA3 = 320                # via3.1 + 2 * via3.4: Magic's via3 area (cut 0.20 + 0.06 each side)
M3_ENC_VIA3_DIR = 30      # via3.5 - via3.4: met3 beyond Magic's via3 area in one direction
M4_ENC_VIA3 = 5           # met4.3 - via3.4
M4_W = 300                # met4.1
M4_WIDE_SPACE = 400       # met4.5b: metal 4 wider than 3 um to other metal 4
M3_AREA_NM2 = 240000      # met3.6: metal 3 minimum area 0.24 um^2

# MIM capacitor (Magic mimcap on metal3, its top-plate contact mimcc to metal4).
CAPM_W = 1000             # capm.1: MiM cap width 1.0
M3_ENC_CAPM = 140         # capm.3: metal3 (bottom plate) overlap of the MiM cap 0.14
CAPM_ENC_MIMCC = 80       # capm.4 - via3.4: MiM cap overlap of its contact area
VIA2_TO_CAPM = 100        # capm.8 - via2.4: via2 area to the MiM cap 0.10
M3_TO_CAPM = 1340         # capm.11: MiM cap to unrelated metal3 1.34
