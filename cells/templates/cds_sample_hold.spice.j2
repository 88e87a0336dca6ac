* Rastel CDS sample-and-hold, {{ kit.kit }}: two transmission gates sample the buffered column
* onto two MIM capacitors, the reset level on VR (SHR) and the signal level on VS (SHS).
* The difference VR - VS is the CDS output.
.subckt cds_sample_hold in vr vs shr shr_b shs shs_b vdd vss
{{ mos('nr', d='in', g='shr',   s='vr', b='vss', kind='nmos', size=sizes.swn) }}
{{ mos('pr', d='in', g='shr_b', s='vr', b='vdd', kind='pmos', size=sizes.swp) }}
{{ cap('cr', top='vr', bot='vss', size=sizes.cap) }}
{{ mos('ns', d='in', g='shs',   s='vs', b='vss', kind='nmos', size=sizes.swn) }}
{{ mos('ps', d='in', g='shs_b', s='vs', b='vdd', kind='pmos', size=sizes.swp) }}
{{ cap('cs', top='vs', bot='vss', size=sizes.cap) }}
.ends cds_sample_hold
