* Self-written second model library for tests/test_benches_loaded.py, laid out like
* ihp-sg13g2's cornerCAP.lib: sections that several device corners share, each setting its marker.
.LIB cap_typ
.param cap_mark = 1.5E-15
.ENDL cap_typ

.LIB cap_wcs
.param cap_mark = 1.1*1.5E-15
.ENDL cap_wcs

.LIB cap_bcs
.param cap_mark = 0.9*1.5E-15
.ENDL cap_bcs
