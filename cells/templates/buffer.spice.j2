* Rastel column output buffer, {{ kit.kit }}: PMOS source follower with its well tied to its
* source (no body effect), biased by a 1:1 PMOS mirror whose reference current leaves IBP.
.subckt buffer in out ibp vdd vss
{{ mos('ref', d='ibp', g='ibp', s='vdd', b='vdd', kind='pmos', size=sizes.ref) }}
{{ mos('src', d='out', g='ibp', s='vdd', b='vdd', kind='pmos', size=sizes.src) }}
{{ mos('sf',  d='vss', g='in',  s='out', b='out', kind='pmos', size=sizes.sf) }}
.ends buffer
