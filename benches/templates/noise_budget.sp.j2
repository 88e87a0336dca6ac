* Rastel noise budget deck, kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C.
* Two copies of the readout chain (pixel -> column line with its bias sink -> buffer -> CDS
* sample-and-hold), one per sample, every cell connected by port name:
*   copy s, the signal sample: SHS closed (the buffer drives VS), SHR open (VR held);
*   copy r, the reset sample:  SHR closed (the buffer drives VR), SHS open (VS held).
* In both the pixel is in the hold state: SH open (gate at the supply), ROW selected. RST is
* closed (gate at 0 V) so that PD has a DC level: with SH open PD is not on SN, and a floating
* PD has none (on ihp-sg13g2 the op fails at the photodiode model's step near 0 V).
* The storage node SN (the pixel's internal node sn) is set to {{ sn_v }} V by VSN_<copy>, an
* ideal source that is also the AC and .noise input; the held cap's node is set by VHOLD_<copy>
* to the level the buffer gives its sampled cap (read from a first op). Every figure is printed
* as `rastel_<name> = <value>`; each .noise prints its integrated-noise plot between
* `rastel_noise_begin <copy>` and `rastel_noise_end <copy>` (benches/noise_log.py); the
* spectra at the band's two highest points go to a file per copy.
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
* RST and SH are PMOS switches: a gate at the supply holds them open, at 0 V closed. ROW high
* selects the row.
VRSTG rst 0 0
VSHG sh 0 {{ kit.supply_v }}
VROW row 0 {{ kit.supply_v }}
{% for c in copies %}

* Copy {{ c.tag }}: the {{ c.what }} sample onto {{ c.sampled | upper }}; {{ c.held | upper }} held.
XPIX_{{ c.tag | upper }} {{ c.pixel_nodes }} pixel
VSN_{{ c.tag | upper }} xpix_{{ c.tag }}.sn 0 DC {{ sn_v }} AC 1
ICB_{{ c.tag | upper }} vdd iref_{{ c.tag }} {{ column_bias_ref_a }}
XSINK_{{ c.tag | upper }} {{ c.sink_nodes }} bias_sink
XBUF_{{ c.tag | upper }} {{ c.buffer_nodes }} buffer
IBB_{{ c.tag | upper }} ibp_{{ c.tag }} 0 {{ buffer_bias_ref_a }}
XSH_{{ c.tag | upper }} {{ c.sh_nodes }} cds_sample_hold
VHOLD_{{ c.tag | upper }} {{ c.held }}_{{ c.tag }} 0 DC {{ sn_v }} AC 0
{% endfor %}

.control
op
{% for c in copies %}
let hold_{{ c.tag }} = v(out_{{ c.tag }})
alter vhold_{{ c.tag }} dc = $&hold_{{ c.tag }}
{% endfor %}
op
{{ marker_prints }}
{% for c in copies %}
let rastel_vsn_{{ c.tag }} = v(xpix_{{ c.tag }}.sn)
let rastel_vcol_{{ c.tag }} = v(col_{{ c.tag }})
let rastel_vout_{{ c.tag }} = v(out_{{ c.tag }})
let rastel_vsampled_{{ c.tag }} = v({{ c.sampled }}_{{ c.tag }})
let rastel_vheld_{{ c.tag }} = v({{ c.held }}_{{ c.tag }})
print rastel_vsn_{{ c.tag }}
print rastel_vcol_{{ c.tag }}
print rastel_vout_{{ c.tag }}
print rastel_vsampled_{{ c.tag }}
print rastel_vheld_{{ c.tag }}
{% for name, vector in c.op_vectors %}
let rastel_{{ c.tag }}_{{ name }} = {{ vector }}
print rastel_{{ c.tag }}_{{ name }}
{% endfor %}
{% endfor %}

* Gain SN -> sampled hold cap: the real part at {{ gain_freq_hz }} Hz.
ac lin 1 {{ gain_freq_hz }} {{ gain_freq_hz }}
{% for c in copies %}
let rastel_gain_{{ c.tag }} = real(v({{ c.sampled }}_{{ c.tag }}) / v(xpix_{{ c.tag }}.sn))
print rastel_gain_{{ c.tag }}
{% endfor %}

* SN's capacitance in the hold state: the imaginary part of the current VSN drives into SN
* (1 V AC), over 2 pi f, at {{ cap_freq_hz }} Hz. Then the held cap's, driven by VHOLD alone.
ac lin 1 {{ cap_freq_hz }} {{ cap_freq_hz }}
{% for c in copies %}
let rastel_c_sn_{{ c.tag }} = -imag(i(vsn_{{ c.tag }})) / (2 * pi * {{ cap_freq_hz }})
let rastel_g_sn_{{ c.tag }} = -real(i(vsn_{{ c.tag }}))
print rastel_c_sn_{{ c.tag }}
print rastel_g_sn_{{ c.tag }}
alter @vsn_{{ c.tag }}[acmag] = 0
alter @vhold_{{ c.tag }}[acmag] = 1
{% endfor %}
ac lin 1 {{ cap_freq_hz }} {{ cap_freq_hz }}
{% for c in copies %}
let rastel_c_held_{{ c.tag }} = -imag(i(vhold_{{ c.tag }})) / (2 * pi * {{ cap_freq_hz }})
print rastel_c_held_{{ c.tag }}
alter @vsn_{{ c.tag }}[acmag] = 1
alter @vhold_{{ c.tag }}[acmag] = 0
{% endfor %}
{% for c in copies %}

* The chain's noise at the sampled cap, its switch closed, {{ noise_f_low_hz }} Hz to {{ noise_f_high_hz }} Hz.
noise v({{ c.sampled }}_{{ c.tag }}) vsn_{{ c.tag }} dec {{ noise_points_per_decade }} {{ noise_f_low_hz }} {{ noise_f_high_hz }} 1
echo rastel_noise_begin {{ c.tag }}
print all
echo rastel_noise_end {{ c.tag }}
let rastel_noise_{{ c.tag }} = onoise_total
print rastel_noise_{{ c.tag }}
* The spectrum's two highest points (V/sqrt(Hz)), for the tail above the band.
setplot previous
let npts_{{ c.tag }} = length(onoise_spectrum)
let rastel_spec_f1_{{ c.tag }} = frequency[npts_{{ c.tag }} - 2]
let rastel_spec_s1_{{ c.tag }} = onoise_spectrum[npts_{{ c.tag }} - 2]
let rastel_spec_f2_{{ c.tag }} = frequency[npts_{{ c.tag }} - 1]
let rastel_spec_s2_{{ c.tag }} = onoise_spectrum[npts_{{ c.tag }} - 1]
print rastel_spec_f1_{{ c.tag }}
print rastel_spec_s1_{{ c.tag }}
print rastel_spec_f2_{{ c.tag }}
print rastel_spec_s2_{{ c.tag }}
* The same .noise at those two frequencies alone, its spectral plot (every device's and
* generator's density) written to {{ spectrum_file.format(tag=c.tag) }} (benches/noise_log.py read_spectrum) for the
* tail check; its onoise_spectrum is checked against the two points printed above.
noise v({{ c.sampled }}_{{ c.tag }}) vsn_{{ c.tag }} lin 2 $&rastel_spec_f1_{{ c.tag }} $&rastel_spec_f2_{{ c.tag }} 1
setplot previous
set filetype=ascii
write {{ spectrum_file.format(tag=c.tag) }}
{% endfor %}
echo rastel_done
.endc
.end
