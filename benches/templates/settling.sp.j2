* Rastel bench settling, kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C,
* {{ line.kind }} column line ({{ line.pixels() }} pixels in {{ line.idle|length + 2 }} instances).
* The column line loaded by its pixels, with the rendered bias sink, buffer and CDS
* sample-and-hold (SHS closed: the signal side samples; SHR open). Two selectable pixels at the
* far end hold the two levels of a row change: A at SN = {{ sn_hi }} V (the reset level), B at
* SN = {{ sn_lo }} V (the bottom of the swing). Their SN levels are set through their own PD
* ports with the sample switch SH closed and the reset switch open: each PD starts at the other
* level (the operating point) and ramps to its own, so that each level must pass the switch
* within the run, not in the operating point. Then SH opens, and ROW
* switches from A to B at {{ t_edge1 }} s (the column falls) and back from B to A at
* {{ t_edge2 }} s (it rises); each level is held one row time. v(vs) (the hold cap), v(col)
* (the buffer's input) and v(cfar) (the far end) are written to {{ wave_file }}.
{{ model_lines }}
.include pixel.spice
{% if scaled %}
.include pixel_scaled.spice
{% endif %}
.include bias_sink.spice
.include buffer.spice
.include cds_sample_hold.spice
.temp {{ temp_c }}
.options {{ options }}

* The kit's section markers (benches/loaded.py): a .param each library sets per section.
{{ marker_sources }}

VDD vdd 0 {{ kit.supply_v }}
VRST vrst 0 {{ vrst_v }}
* Switch gate levels: the pixel's RST and SH devices are {{ switch_kind }}s ({{ on_v }} V closes them).
VSWON swon 0 {{ on_v }}
VSWOFF swoff 0 {{ off_v }}

{{ line_text }}
* Selectable pixels at the far end. A's PD ramps up to the reset level, B's down to its level.
XPA {{ pixel_nodes({"vdd": "vdd", "vrst": "vrst", "rst": "swoff", "sh": "sha", "row": "rowa", "col": "cfar", "pd": "pda", "vss": "0"}) }} pixel
XPB {{ pixel_nodes({"vdd": "vdd", "vrst": "vrst", "rst": "swoff", "sh": "shb", "row": "rowb", "col": "cfar", "pd": "pdb", "vss": "0"}) }} pixel
VPDA pda 0 PWL(0 {{ sn_lo }} {{ t_ramp0 }} {{ sn_lo }} {{ t_ramp1 }} {{ sn_hi }})
VPDB pdb 0 PWL(0 {{ sn_hi }} {{ t_ramp0 }} {{ sn_hi }} {{ t_ramp1 }} {{ sn_lo }})
VSHA sha 0 PWL(0 {{ on_v }} {{ t_open }} {{ on_v }} {{ t_open_end }} {{ off_v }})
VSHB shb 0 PWL(0 {{ on_v }} {{ t_open }} {{ on_v }} {{ t_open_end }} {{ off_v }})
VROWA rowa 0 PWL(0 {{ kit.supply_v }} {{ t_edge1 }} {{ kit.supply_v }} {{ t_edge1_end }} 0 {{ t_edge2 }} 0 {{ t_edge2_end }} {{ kit.supply_v }})
VROWB rowb 0 PWL(0 0 {{ t_edge1 }} 0 {{ t_edge1_end }} {{ kit.supply_v }} {{ t_edge2 }} {{ kit.supply_v }} {{ t_edge2_end }} 0)

* Column bias sink, column buffer, and the CDS hold cap: SHS closed, SHR open (SHR closed at
* t = 0 and opened one edge later: its hold cap then starts from the buffer's output in the
* operating point; open from t = 0 it has no DC path, and on ihp-sg13g2 the op fails).
ICB vdd iref {{ column_bias_ref_a }}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {{ buffer_bias_ref_a }}
XCDS out vr vs shr shr_b shs shs_b vdd 0 cds_sample_hold
VSHS shs 0 {{ kit.supply_v }}
VSHSB shs_b 0 0
VSHR shr 0 PWL(0 {{ kit.supply_v }} {{ t_shr_open }} {{ kit.supply_v }} {{ t_shr_open_end }} 0)
VSHRB shr_b 0 PWL(0 0 {{ t_shr_open }} 0 {{ t_shr_open_end }} {{ kit.supply_v }})

.control
tran {{ tstep }} {{ t_stop }} 0 {{ tmax }}
{{ marker_prints_first }}
meas tran sna_set find v({{ sn_a }}) at={{ t_open }}
meas tran snb_set find v({{ sn_b }}) at={{ t_open }}
meas tran sna_edge1 find v({{ sn_a }}) at={{ t_edge1 }}
meas tran snb_edge1 find v({{ sn_b }}) at={{ t_edge1 }}
meas tran sna_edge2 find v({{ sn_a }}) at={{ t_edge2 }}
meas tran snb_edge2 find v({{ sn_b }}) at={{ t_edge2 }}
let rastel_sna_set = sna_set
let rastel_snb_set = snb_set
let rastel_sna_edge1 = sna_edge1
let rastel_snb_edge1 = snb_edge1
let rastel_sna_edge2 = sna_edge2
let rastel_snb_edge2 = snb_edge2
print rastel_sna_set
print rastel_snb_set
print rastel_sna_edge1
print rastel_snb_edge1
print rastel_sna_edge2
print rastel_snb_edge2
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ wave_file }} v(vs) v(col) v(cfar)
echo rastel_done
.endc
.end
