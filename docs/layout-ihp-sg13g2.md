# The pixel laid out on ihp-sg13g2 (KLayout Python and the kit's PCells)

`python3 -m layout.build ihp-sg13g2 build/ihp-sg13g2/layout` (layout/build.py dispatches on the kit
file's `layout.tool: klayout` to layout/klayout_gds.py) draws the pixel of the schematic

```
.subckt pixel vdd vrst rst sh row col pd vss
XRST pd rst vrst vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSH sn sh pd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSF vdd sn sfo vss sg13_hv_nmos w=1u l=0.45u ng=1
XSEL sfo row col vss sg13_hv_nmos w=1u l=0.45u ng=1
XCSN vss sn cap_cmim w=7u l=7u
XPD vss pd dantenna w=5u l=5u
.ends pixel
```

(sizes read from kits/ihp-sg13g2.yaml `sizes.pixel`) and writes `pixel.gds` and
`pixel-layout.json`. Cell: 14.80 x 9.88 um = 146.22 um^2, photodiode 25.00 um^2, fill factor
0.171 (the command's own printout and JSON).

## Modules
- layout/floorplan.py: what is the same circuit on every kit (ports in .subckt order, the
  transistors left to right and each one's nets, the line order).
- layout/kit_layers.py: the layer map and the rule values, read from the kit's files.
- layout/klayout_devices.py: loading the PCell library, the rule figures (`FIGURE_RULES`),
  placing and reading back PCell variants, the project's own taps, contacts and via stacks.
- layout/klayout_pixel.py: floorplan and routing (each step a named function).
- layout/klayout_gds.py: writing the GDS and the JSON, reading the GDS back.

## What is drawn, and why
Floorplan, y up (numbers for the kit's sizes as built):
- Bottom edge: the vss rail (Metal1, 0.48 um) over a substrate tie (P+ Activ under pSD, a row of
  Conts).
- Above the rail, across the cell, the Metal1 lines row, sh, rst, vrst (0.30 um wide, 0.52 um
  pitch). They run **below** the device row, not above it as on sky130A: the photodiode is 5 um
  tall, and lines above the row would have crossed it (a first draft did that: clean on DRC and
  LVS, but 1.5 um^2 of the diode under each line).
- Left: the photodiode, N+ Activ 5 x 5 um above the lines, under its Recog.diode marker. Only
  its one contact's Metal1 pad and the start of its wire lie over it: 0.073 um^2, 0.29 % of its
  area (kit file limit 1 %; tests/test_layout_klayout_pixel.py computes it from the drawing).
- Right of it, one device row: RST and SH (pmosHV PCells) in one NWell with an n-well tie (N+
  Activ, Conts, Metal1) joined in Metal1 to SF's drain, then SF and SEL (nmosHV PCells); one
  ThickGateOx region over the row joins the PCells' own. The gates reach their lines below in
  GatPoly (a Cont on each line); SF's gate goes up to the sn wire.
- Just above the row, Metal1 wires: pd (photodiode contact to RST's drain; RST's drain to SH's
  source at mid-row) and sn (SH's drain to SF's gate contact).
- vrst: RST's source strip down to its line by a Metal2 strap; vdd: SF's drain up to the vdd
  rail (top edge) by a Metal2 strap; col: one Metal2 line over SEL's source, the cell's full
  height.
- The storage node climbs Via1..Via4 at SH's drain strip to Metal5, the bottom plate of CSN (cmim
  PCell, 7 x 7 um MIM over the transistors); the cmim's top plate joins TopMetal1 through its
  Vmim cuts.
- The light shield is TopMetal1: one plate from 0.30 um right of the photodiode to the cell's
  right edge, the cell's full height (cells stacked in a column join it into one vss strip; side
  by side, the next cell's shield starts far beyond TopMetal1's 1.64 um space). It covers every
  sn shape (the project's and the PCells' sn terminals: SH's drain diffusion and strip, SF's gate,
  the MIM's Metal5 plate) grown by `layout.shield.margin_um` (0.5 um); the generator refuses to
  draw otherwise. It is tied to the vss rail by Via1 on the rail, a Metal2 strap and Via2..Via4
  with TopVia1 left of the MIM's plate, below it. TopMetal1 is drawn nowhere else (the cmim's own
  TopMetal1 lies inside the shield).
- Labels: every port is a text on the text layer of the metal it sits on (Metal1.text 8/25;
  col on Metal2.text 10/25), the two the LVS deck connects to nets, with a 0.16 um box on the
  matching pin layer (8/2, 10/2) and GDS attribute `layout.klayout.port_index_property` (1) =
  its place on the .subckt line; sn is a text on Metal1.text (no pin box, no index) on the sn
  wire. The JSON records the port order.

## PCells and what is not a PCell
The kit's PCell library SG13_dev is loaded in-process from python3 (or $PYTHON_EXE) as the kit's
KLayout start-up macro (tech/pymacros/autorun.lym) does: its `python` and
`pycell4klayout-api/source/python` folders on sys.path, then `import sg13g2_pycell_lib`, which
registers the library (kit file `layout.klayout.pcell_paths`, `pcell_module`, `pcell_library`).
Each variant is made with string parameters (`w='1u'`, `l='0.45u'`, `ng='1'`), read back (its
Activ, gate, Metal1 strips, Metal5 plate place the wiring; a variant that did not draw the W and
L asked for is refused), and placed with `DTrans(DVector(x, y))`.
- nmosHV, pmosHV: they draw ThickGateOx over the gate (checked in the tests), so the LVS deck
  extracts sg13_hv_nmos / sg13_hv_pmos; pmosHV draws its NWell and pSD.
- cmim: MIM, Metal5 (0.6 um around), Vmim cuts and a TopMetal1 top-plate pad.
- dantenna is **not** used: its PCell covers the whole diode with Metal1 and a contact array
  (4.84 x 4.84 um of Metal1 on a 5 x 5 um diode), which would block the light. The photodiode is
  drawn from the PCell's own recipe (dantenna_code.py: N+ Activ W x L, Recog.diode grown by
  techParams dantenna_dov 0.02 um) with one Cont; the LVS deck extracts it as dantenna.
- ptap1 / ntap1 are not used: the ties are drawn without the PCells' "sub!" / "well" marker
  texts, so the LVS deck reads them as plain connections of the substrate to vss and of the
  n-well to vdd, and extracts no tap device (none is needed in the reference).
- The GDS keeps each PCell variant as a plain subcell named pixel_<pcell>_<sizes>
  (pixel_pmosHV_l0p4u_w1u, pixel_nmosHV_l0p45u_w1u, pixel_cmim_l7u_w7u), not flattened, written
  without KLayout's PCell context records (`pixel` is the only top cell) and without time stamps
  (the same drawing gives the same bytes).

## Layer map and rule sources (read, never retyped)
- Layer map: the kit's layer properties file libs.tech/klayout/tech/sg13g2.lyp (kit file
  `layout.klayout.layer_properties`): each entry's name (e.g. `Metal1.drawing`) and source
  (`8/0`). An unknown name, a missing or garbled file, an entry without a layer number is a
  LayoutError. tests/test_layout_klayout_layers.py compares every layer the generator draws
  (and the PCells' layers) with a second file of the kit, the LVS deck's
  tech/lvs/rule_decks/layers_definitions.lvs (`metal1_drw = get_polygons(8, 0)`, ...).
- Rule values: the table the kit's DRC deck checks against,
  tech/drc/rule_decks/sg13g2_tech_default.json `drc_rules` (kit file `layout.klayout.drc_rules`);
  each drawn figure is a rule plus a stated margin (`FIGURE_RULES` in layout/klayout_devices.py:
  Cont, via and TopVia1 sizes, enclosures, Metal spaces and areas, NWell, ThickGateOx and pSD
  distances), and tests/test_layout_klayout_rules.py reads the table on its own and compares
  each figure and each of the generator's spacings with it.
- Device limits: the PCells' own techParams in python/sg13g2_pycell_lib/sg13g2_tech.json (kit file
  `layout.klayout.pcell_tech`): nmosHV/pmosHV minimum W and L, cmim_minLW (1.14 um),
  dantenna_minW/minL, dantenna_dov. Sizes below them, an MIM too small to hold the sn via stack,
  more than one finger and off-grid sizes are refused with the reason.

## Sign-off runs on build/ihp-sg13g2/layout/pixel.gds (the kit's decks, run by hand)
DRC, every rule group but density (the maximal "extra rules" deck is on by default; antenna
switched on):

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
      --path=build/ihp-sg13g2/layout/pixel.gds --topcell=pixel --run_dir=<fresh folder> \
      --no_density --antenna

It wrote one report, pixel_pixel_full.lyrdb, with 893 rule categories and **0 items** (every
`<item>` of every .lyrdb in the run folder counted; the log's "Number of DRC errors for maximum
rule set: 0"). A planted copy (a 0.10 um Metal1 sliver and a Via1 without Metal2) gave 3 items
(M1.a, M2.c1, V1.c1), so the count is live. Copies with other sizes (SF W 2 um, RST 1.5/0.8 um,
SEL W 1.2 um, CSN 8 x 8 um; and SH 2.5/1.0 um, SEL W 0.3 um, SF W 0.6 um, photodiode 4 x 6 um; and
CSN 2 x 2 um) were also 0 items.

LVS, with a scratch reference written with element letters and the kit's model names (no tap
device: the ties carry no tap marker):

    * scratch LVS reference (ref.cdl)
    .SUBCKT pixel vdd vrst rst sh row col pd vss
    MRST pd rst vrst vdd sg13_hv_pmos m=1 w=1u l=0.4u ng=1
    MSH sn sh pd vdd sg13_hv_pmos m=1 w=1u l=0.4u ng=1
    MSF vdd sn sfo vss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
    MSEL sfo row col vss sg13_hv_nmos m=1 w=1u l=0.45u ng=1
    CCSN vss sn cap_cmim w=7u l=7u m=1
    DPD vss pd dantenna m=1 w=5u l=5u a=25p p=20u
    .ENDS

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
      --layout=build/ihp-sg13g2/layout/pixel.gds --netlist=ref.cdl --topcell=pixel \
      --run_dir=<fresh folder> --run_mode=deep

Exit 0; the log says "Congratulations! Netlists match." and `| Status | PASS |`. The deck
extracted: RST and SH sg13_hv_pmos W=1u L=0.4u; SF and SEL sg13_hv_nmos W=1u L=0.45u; CSN
cap_cmim w=7u l=7u (A=49p P=28u); PD dantenna A=25p P=20u; no other device. The extracted
.SUBCKT line lists sn among its pins (a labelled net of the top cell); the match is unaffected.
The same reference with SF at W=1.1u, or the diode on sn instead of pd, gave "Netlists don't
match" (status FAIL), so the verdict is live.

Not run here: density and fill (judged on a finished tile), the project's own sign-off gates
(signoff/), RC extraction.
