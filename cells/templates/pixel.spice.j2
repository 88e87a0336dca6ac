* Rastel pixel, {{ kit.kit }}: shuttered voltage-readout pixel (3.3 V devices).
* The photodiode PD integrates; SH samples it onto the storage node SN, which lies under the
* metal light shield; SF buffers SN and SEL puts it on the column line COL.
* SN is reset through SH and RST together. The photocurrent source lives in the benches,
* across PD and VSS; nothing ideal is in this cell.
.subckt pixel vdd vrst rst sh row col pd vss
{{ mos('rst', d='vrst', g='rst', s='pd',  b='vss', kind='nmos', size=sizes.rst) }}
{{ mos('sh',  d='pd',   g='sh',  s='sn',  b='vss', kind='nmos', size=sizes.sh) }}
{{ mos('sf',  d='vdd',  g='sn',  s='sfo', b='vss', kind='nmos', size=sizes.sf) }}
{{ mos('sel', d='sfo',  g='row', s='col', b='vss', kind='nmos', size=sizes.sel) }}
{{ diode('pd', anode='vss', cathode='pd', size=sizes.pd) }}
.ends pixel
