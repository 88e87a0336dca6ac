* Self-written model library for tests/test_benches_loaded.py, laid out like sky130A's combined
* library: each section sets corner_factor and includes a parameter file defining the marker.
.lib tt
.param corner_factor=1
.include params_tt.spice
.endl tt

.lib ss
.param corner_factor=1
.include params_ss.spice
.endl ss

.lib ff
.param corner_factor=1
.include "params_ff.spice"
.endl ff

* Same marker value as tt: the marker can't tell the two apart.
.lib same_as_tt
.param corner_factor=1
.include params_tt.spice
.endl same_as_tt

.lib no_marker
.param corner_factor=1
.endl no_marker

* A statistical term: not a plain expression.
.lib gauss
.param corner_factor=1
.param mark = {0.0+corner_factor*0.01} + AGAUSS(0,1,1)
.endl gauss

.lib missing_include
.param corner_factor=1
.include params_none.spice
.endl missing_include

* Defined in the include, then again in the section: the later one holds.
.lib redefined
.param corner_factor=1
.include params_tt.spice
.param mark = {corner_factor*0.03}
.endl redefined

* Never closed by .endl.
.lib open
.param corner_factor=1
.include params_tt.spice
