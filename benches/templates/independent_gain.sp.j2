* Rastel independent chain deck, kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C.
* Written apart from the cells' templates and from the chain_gain and bias_current benches: the
* chain (pixel follower + row select + column bias sink + PMOS buffer) is written here from the
* kit's devices and size set, SN is driven by a source of its own, the gain is read from a
* low-frequency .ac, not from a DC sweep, and the column current from an ammeter at the sink's
* output device, not in the column line.
{{ model_lines }}
.temp {{ temp_c }}
{% if stage == "extracted" %}
.include pixel.spice
{% endif %}

* The kit's section markers (benches/loaded.py): a .param each library sets per section.
{{ marker_sources }}

VDD vdd 0 {{ kit.supply_v }}
VROW row 0 {{ kit.supply_v }}
{% if stage == "schematic" %}
* Pixel follower and row select, driven by VIN directly on the follower's gate.
VIN in 0 DC {{ sn_op_v }} AC 1
{{ mos("SF", "vdd", "in", "sfo", "0", "nmos", sizes.pixel.sf) }}
{{ mos("SEL", "sfo", "row", "col", "0", "nmos", sizes.pixel.sel) }}
{% else %}
* The RC-extracted pixel, connected by port name (its .subckt line gives the order). Its follower's gate is
* internal: VIN drives PD, the sample switch SH is on (PMOS, gate at 0 V) and the reset switch
* off (gate at the supply, VRST at the same DC level as PD, so it carries no current); no DC
* current flows into the follower's gate, so SN sits at VIN.
VIN in 0 DC {{ sn_op_v }} AC 1
VRST vrst 0 {{ sn_op_v }}
XPIX {{ pixel_nodes({"vdd": "vdd", "vrst": "vrst", "rst": "vdd", "sh": "0", "row": "row", "col": "col", "pd": "in", "vss": "0"}) }} pixel
{% endif %}

* Column bias sink: NMOS mirror fed by its reference current. The 0 V ammeter VICOL in series
* with the output device's drain reads the column current (col into the sink: positive).
ICB vdd iref {{ column_bias_ref_a }}
{{ mos("CBREF", "iref", "iref", "0", "0", "nmos", sizes.bias_sink.ref) }}
VICOL col cbd 0
{{ mos("CBOUT", "cbd", "iref", "0", "0", "nmos", sizes.bias_sink.out) }}

* Column buffer: PMOS follower, well tied to its source, biased by a PMOS mirror.
IBB ibp 0 {{ buffer_bias_ref_a }}
{{ mos("BREF", "ibp", "ibp", "vdd", "vdd", "pmos", sizes.buffer.ref) }}
{{ mos("BSRC", "out", "ibp", "vdd", "vdd", "pmos", sizes.buffer.src) }}
{{ mos("BSF", "0", "col", "out", "out", "pmos", sizes.buffer.sf) }}

* Column current at the operating point (SN = {{ sn_op_v }} V), then the gain: the real part of
* v(out) / v(in) at {{ ac_freq_hz }} Hz (a swapped sign stays negative).
.control
op
{{ marker_prints }}
let rastel_vin = v(in)
let rastel_vcol = v(col)
let rastel_vout = v(out)
let rastel_icol = i(vicol)
print rastel_vin
print rastel_vcol
print rastel_vout
print rastel_icol
ac lin 1 {{ ac_freq_hz }} {{ ac_freq_hz }}
let rastel_gain = real(v(out) / v(in))
print rastel_gain
echo rastel_done
.endc
.end
