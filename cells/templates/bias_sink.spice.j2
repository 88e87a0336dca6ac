* Rastel column bias sink, {{ kit.kit }}: a 1:1 NMOS mirror. The reference current enters
* IREF (from the bench, or later from a shared reference); OUT sinks the column current.
.subckt bias_sink iref col vss
{{ mos('ref', d='iref', g='iref', s='vss', b='vss', kind='nmos', size=sizes.ref) }}
{{ mos('out', d='col',  g='iref', s='vss', b='vss', kind='nmos', size=sizes.out) }}
.ends bias_sink
