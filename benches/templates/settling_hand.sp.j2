* Rastel settling hand deck, kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C.
* Written apart from the settling transient: operating points and small-signal admittances of
* the two final states of a row change, for the hand formula (benches/settling_hand.py).
* No column line and no transient: per level (hi: SN = {{ sn_hi }} V, lo: SN = {{ sn_lo }} V)
* - the chain: the selected pixel (SN held by its PD port through the closed SH), the bias
*   sink (behind a 0 V ammeter), the buffer (on a supply of its own) and the CDS hold cap
*   (SHS closed), with a 1 A AC current into the column (copy c) or into the buffer's output
*   (copy o): the node's admittance Y = G + j w C at {{ ac_freq_hz }} Hz;
* - one idle pixel (ROW low, RST and SH closed to VRST) with its column driven at the chain's
*   column level and 1 V AC: the capacitance one idle pixel adds to the line.
{{ model_lines }}
.include pixel.spice
.include bias_sink.spice
.include buffer.spice
.include cds_sample_hold.spice
.temp {{ temp_c }}

* The kit's section markers (benches/loaded.py): a .param each library sets per section.
{{ marker_sources }}

VDD vdd 0 {{ kit.supply_v }}
VRST vrst 0 {{ vrst_v }}
* Switch gate levels: the pixel's RST and SH devices are {{ switch_kind }}s ({{ on_v }} V closes them).
VSWON swon 0 {{ on_v }}
VSWOFF swoff 0 {{ off_v }}
VSHS shs 0 {{ kit.supply_v }}
VSHSB shs_b 0 0
VSHR shr 0 0
VSHRB shr_b 0 {{ kit.supply_v }}
{% for level, sn in (("hi", sn_hi), ("lo", sn_lo)) %}
{% for copy in ("c", "o") %}

* Level {{ level }} (SN = {{ sn }} V), copy {{ copy }}: AC current into {{ "the column" if copy == "c" else "the buffer's output" }}.
XP{{ copy }}{{ level }} {{ pixel_nodes({"vdd": "vdd", "vrst": "vrst", "rst": "swoff", "sh": "swon", "row": "vdd", "col": "col" ~ copy ~ level, "pd": "pd" ~ copy ~ level, "vss": "0"}) }} pixel
VPD{{ copy }}{{ level }} pd{{ copy }}{{ level }} 0 {{ sn }}
VIS{{ copy }}{{ level }} col{{ copy }}{{ level }} sink{{ copy }}{{ level }} 0
ICB{{ copy }}{{ level }} vdd iref{{ copy }}{{ level }} {{ column_bias_ref_a }}
XSINK{{ copy }}{{ level }} iref{{ copy }}{{ level }} sink{{ copy }}{{ level }} 0 bias_sink
VDDB{{ copy }}{{ level }} vddb{{ copy }}{{ level }} 0 {{ kit.supply_v }}
XBUF{{ copy }}{{ level }} col{{ copy }}{{ level }} out{{ copy }}{{ level }} ibp{{ copy }}{{ level }} vddb{{ copy }}{{ level }} 0 buffer
IBB{{ copy }}{{ level }} ibp{{ copy }}{{ level }} 0 {{ buffer_bias_ref_a }}
XCDS{{ copy }}{{ level }} out{{ copy }}{{ level }} vr{{ copy }}{{ level }} vs{{ copy }}{{ level }} shr shr_b shs shs_b vdd 0 cds_sample_hold
* The open side's hold cap (SHR open) held at 0 V: it has no DC path of its own.
VVR{{ copy }}{{ level }} vr{{ copy }}{{ level }} 0 0
IAC{{ copy }}{{ level }} 0 {{ ("col" if copy == "c" else "out") ~ copy ~ level }} DC 0 AC 1
{% endfor %}

* Level {{ level }}: one idle pixel, its column driven by VCI{{ level }} (set to the chain's column level below).
XI{{ level }} {{ pixel_nodes({"vdd": "vdd", "vrst": "vrst", "rst": "swon", "sh": "swon", "row": "0", "col": "ci" ~ level, "pd": "pdi" ~ level, "vss": "0"}) }} pixel
VCI{{ level }} ci{{ level }} 0 DC 0 AC 0
{% endfor %}

.control
op
{{ marker_prints }}
{% for level in ("hi", "lo") %}
let rastel_vsn_{{ level }} = v({{ sn_node("XPc" ~ level) }})
let rastel_vcol_{{ level }} = v(colc{{ level }})
let rastel_vout_{{ level }} = v(outc{{ level }})
let rastel_vs_{{ level }} = v(vsc{{ level }})
let rastel_isink_{{ level }} = i(visc{{ level }})
let rastel_ibuf_{{ level }} = -i(vddbc{{ level }}) - {{ buffer_bias_ref_a }}
print rastel_vsn_{{ level }}
print rastel_vcol_{{ level }}
print rastel_vout_{{ level }}
print rastel_vs_{{ level }}
print rastel_isink_{{ level }}
print rastel_ibuf_{{ level }}
let vcol_{{ level }} = v(colc{{ level }})
alter vci{{ level }} dc = vcol_{{ level }}
alter vci{{ level }} acmag = 1
{% endfor %}
op
{% for level in ("hi", "lo") %}
let rastel_vci_{{ level }} = v(ci{{ level }})
print rastel_vci_{{ level }}
{% endfor %}
ac lin 1 {{ ac_freq_hz }} {{ ac_freq_hz }}
let omega = 2 * pi * {{ ac_freq_hz }}
{% for level in ("hi", "lo") %}
let ycol_{{ level }} = 1 / v(colc{{ level }})
let yout_{{ level }} = 1 / v(outo{{ level }})
let rastel_gcol_{{ level }} = real(ycol_{{ level }})
let rastel_ccol_{{ level }} = imag(ycol_{{ level }}) / omega
let rastel_gout_{{ level }} = real(yout_{{ level }})
let rastel_cout_{{ level }} = imag(yout_{{ level }}) / omega
let rastel_cidle_{{ level }} = imag(-i(vci{{ level }})) / omega
print rastel_gcol_{{ level }}
print rastel_ccol_{{ level }}
print rastel_gout_{{ level }}
print rastel_cout_{{ level }}
print rastel_cidle_{{ level }}
{% endfor %}
echo rastel_done
.endc
.end
