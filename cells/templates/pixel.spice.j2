* Rastel pixel, {{ kit.kit }}: shuttered voltage-readout pixel (3.3 V devices).
* The photodiode PD integrates together with the storage node SN while the sample switch SH is
* closed; SH opens at the end of the exposure and SN holds the level under the metal light
* shield. SF buffers SN and SEL puts it on the column line COL. SN is reset to VRST through RST
* and SH together.
* RST and SH are PMOS switches (wells on VDD): they pass the reset level VRST without a
* threshold drop, and their gates stay within 0 to VDD. Low on RST or SH closes the switch.
* CSN, the kit's MIM capacitor, is SN's capacitance: its bottom plate is SN, its top plate is
* tied to VSS (the kit's layers). The photocurrent source lives in the benches, across PD and
* VSS; nothing ideal is in this cell.
.subckt pixel vdd vrst rst sh row col pd vss
{{ mos('rst', d='pd',   g='rst', s='vrst', b='vdd', kind='pmos', size=sizes.rst) }}
{{ mos('sh',  d='sn',   g='sh',  s='pd',   b='vdd', kind='pmos', size=sizes.sh) }}
{{ mos('sf',  d='vdd',  g='sn',  s='sfo',  b='vss', kind='nmos', size=sizes.sf) }}
{{ mos('sel', d='sfo',  g='row', s='col',  b='vss', kind='nmos', size=sizes.sel) }}
{{ cap('csn', top='vss', bot='sn', size=sizes.csn) }}
{{ diode('pd', anode='vss', cathode='pd', size=sizes.pd) }}
.ends pixel
