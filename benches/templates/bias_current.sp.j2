{% include "column_chain.sp.j2" %}
* Column bias current at the chain's operating point (SN = {{ sn_op_v }} V): the current in the
* column line, read by the ammeter VCOLM. Every figure is printed as `rastel_<name> = <value>`.
.control
op
let rastel_icol = i(vcolm)
{{ marker_prints }}
let rastel_ipix = -i(vddpix)
let rastel_vcol = v(col)
{% for name, vector in op_vectors %}
let rastel_{{ name }} = {{ vector }}
{% endfor %}
print rastel_icol
print rastel_ipix
print rastel_vcol
{% for name, vector in op_vectors %}
print rastel_{{ name }}
{% endfor %}
echo rastel_done
.endc
.end
