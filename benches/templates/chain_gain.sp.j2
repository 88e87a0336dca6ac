{% include "column_chain.sp.j2" %}
* Chain gain: slope d v(out) / d v(vrst) of a DC sweep of VRST, central difference over
* {{ sn_op_v }} V +- {{ step_v }} V. Every figure is printed as `rastel_<name> = <value>`.
.control
op
let rastel_vrst = v(vrst)
let rastel_vpd = v(pd)
{% if sn_node %}
let rastel_vsn = v({{ sn_node }})
{% endif %}
let rastel_vcol = v(col)
let rastel_vout = v(out)
let rastel_icol = i(vcolm)
{{ marker_prints }}
{% for name, vector in op_vectors %}
let rastel_{{ name }} = {{ vector }}
{% endfor %}
print rastel_vrst
print rastel_vpd
{% if sn_node %}
print rastel_vsn
{% endif %}
print rastel_vcol
print rastel_vout
print rastel_icol
{% for name, vector in op_vectors %}
print rastel_{{ name }}
{% endfor %}
dc vrst {{ sweep_lo }} {{ sweep_hi }} {{ step_v }}
let rastel_npts = length(v(out))
let rastel_gain = (v(out)[2] - v(out)[0]) / (v(vrst)[2] - v(vrst)[0])
let rastel_pd_slope = (v(pd)[2] - v(pd)[0]) / (v(vrst)[2] - v(vrst)[0])
{% if sn_node %}
let rastel_sn_slope = (v({{ sn_node }})[2] - v({{ sn_node }})[0]) / (v(vrst)[2] - v(vrst)[0])
{% endif %}
print rastel_npts
print rastel_gain
print rastel_pd_slope
{% if sn_node %}
print rastel_sn_slope
{% endif %}
echo rastel_done
.endc
.end
