* Rastel swing hand-check deck, kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C.
* DC op points of the chain (pixel follower and row select, column sink, buffer) with SN held
* at each level of a grid: RST and SH closed, their gates one supply below VRST (a PMOS stays
* on at every level: a switch that opens leaves PD and SN floating, and on ihp-sg13g2 the op
* then fails at the photodiode model's step near 0 V), so PD and SN follow VRST, which steps
* through the grid. The sample switch's limit is read from its threshold (swing_check.py),
* not from where it opens. No transient, no light, no CDS: the hand check (benches/swing_check.py)
* reads the devices' saturation margins and small-signal parameters at each op point, and the
* capacitance of PD and SN together from a small-signal .ac at {{ ac_freq_hz }} Hz (an AC current
* into PD: the imaginary part of the node's admittance over 2 pi f). VRST reaches the pixel
* through LHOLD, a short at DC and open at AC, so that the closed reset switch's path to the
* source is no large conductance in the .ac: through an extracted pixel's series resistors it
* took a bias-dependent share of the imaginary part (3.4 fF of 105 fF at 3 V). Every figure is
* printed as `rastel_<name>_<k> = <value>`, k the grid index.
{{ model_lines }}
.include pixel.spice
.include bias_sink.spice
.include buffer.spice
.temp {{ temp_c }}

* The kit's section markers (benches/loaded.py): a .param each library sets per section.
{{ marker_sources }}

VDD vdd 0 {{ kit.supply_v }}
VRST vrst_source 0 {{ grid[0] }}
LHOLD vrst_source vrst {{ hold_h }}
VRSTG rst vrst_source -{{ kit.supply_v }}
VSH sh vrst_source -{{ kit.supply_v }}
VROW row 0 {{ kit.supply_v }}
IAC 0 pd DC 0 AC 1

XPIX {{ pixel_nodes }} pixel
ICB vdd iref {{ column_bias_ref_a }}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {{ buffer_bias_ref_a }}

.control
op
{{ marker_prints }}
destroy all
{% for v in grid %}
{% set k = loop.index0 %}
alter vrst dc = {{ v }}
op
let rastel_vsn_{{ k }} = v({{ sn_node }})
let rastel_vcol_{{ k }} = v(col)
let rastel_vout_{{ k }} = v(out)
{% for name, vector in op_vectors %}
let rastel_{{ name }}_{{ k }} = {{ vector }}
{% endfor %}
print rastel_vsn_{{ k }}
print rastel_vcol_{{ k }}
print rastel_vout_{{ k }}
{% for name, vector in op_vectors %}
print rastel_{{ name }}_{{ k }}
{% endfor %}
ac lin 1 {{ ac_freq_hz }} {{ ac_freq_hz }}
let rastel_cnode_{{ k }} = imag(1 / v(pd)) / (2 * pi * {{ ac_freq_hz }})
print rastel_cnode_{{ k }}
destroy all
{% endfor %}
echo rastel_done
.endc
.end
