* Rastel readout bench (CDS), kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C, {{ pass_name }}.
* The pixel, the column line with the bias sink, the buffer and the CDS sample-and-hold, run
* through an exposure and one row time ({{ row_time }} s) at each light level. Ideal timing sources
* and the photocurrent live only here. Timing: benches/readout.yaml. Every figure is printed as
* `rastel_<name> = <value>`.
{{ model_lines }}
.include pixel.spice
.include bias_sink.spice
.include buffer.spice
.include cds_sample_hold.spice
.temp {{ temp_c }}
.option reltol={{ reltol }}

* The kit's section markers (benches/loaded.py): a .param each library sets per section.
{{ marker_sources }}

VDD vdd 0 {{ kit.supply_v }}
VRST vrst 0 {{ vrst_v }}

* Gates (RST and SH close at 0 V, ROW, SHS and SHR at the supply; SHS_B and SHR_B the
* complements of the transmission gates): closed reset from t = 0 (SHS and SHR closed too, opening
* one edge later: the hold caps start from the buffer's output), the exposure, then the row.
{% for name, node, wave in gates %}
{{ name }} {{ node }} 0 {{ wave }}
{% endfor %}

* The photocurrent across PD and VSS: v(light) amperes while the window is 1 (the exposure).
VWIN win 0 {{ window }}
VLIGHT light 0 0
BPH pd 0 I = v(light) * v(win)
{% if probe %}
* The probe (only its own run uses it): a photocurrent in the same window, cut off smoothly as
* PD nears {{ probe.cutoff_v }} V so that the photodiode is never forward biased.
VPROBE probe 0 0
BPROBE pd 0 I = v(probe) * v(win) * 0.5 * (1 + tanh((v(pd) - {{ probe.cutoff_v }}) / {{ probe.width_v }}))
{% endif %}

XPIX {{ pixel_nodes }} pixel
ICB vdd iref {{ column_bias_ref_a }}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {{ buffer_bias_ref_a }}
XCDS out vr vs shr shr_b shs shs_b vdd 0 cds_sample_hold

.control
op
{{ marker_prints }}
{% if probe %}
* Probe: the charge that brings PD to {{ probe.pd_v }} V with SH closed.
alter vprobe dc = {{ probe.current_a }}
tran {{ tstep }} {{ probe.stop_s }}
meas tran probe_t WHEN v(pd)={{ probe.pd_v }} FALL=1
let rastel_qmax = {{ probe.current_a }} * (probe_t - {{ light_on_s }})
print rastel_qmax
set qmax = "$&rastel_qmax"
alter vprobe dc = 0
destroy all
{% endif %}
{% for level in levels %}
* Level {{ loop.index0 }}
let ilev = {{ level }} / {{ exposure_s }}
set ilev = "$&ilev"
alter vlight dc = $ilev
tran {{ tstep }} {{ tstop }}
meas tran m_vr FIND v(vr) AT={{ at.end }}
meas tran m_vs FIND v(vs) AT={{ at.end }}
meas tran m_sn_sig FIND v({{ sn_node }}) AT={{ at.shs }}
meas tran m_sn_rst FIND v({{ sn_node }}) AT={{ at.shr }}
meas tran m_pd FIND v(pd) AT={{ at.exposure_end }}
meas tran m_col FIND v(col) AT={{ at.shs }}
let rastel_q_{{ loop.index0 }} = $ilev * {{ exposure_s }}
let rastel_cds_{{ loop.index0 }} = m_vr - m_vs
let rastel_sn_sig_{{ loop.index0 }} = m_sn_sig
let rastel_sn_rst_{{ loop.index0 }} = m_sn_rst
let rastel_pd_{{ loop.index0 }} = m_pd
let rastel_col_{{ loop.index0 }} = m_col
print rastel_q_{{ loop.index0 }}
print rastel_cds_{{ loop.index0 }}
print rastel_sn_sig_{{ loop.index0 }}
print rastel_sn_rst_{{ loop.index0 }}
print rastel_pd_{{ loop.index0 }}
print rastel_col_{{ loop.index0 }}
destroy all
{% endfor %}
echo rastel_done
.endc
.end
