{# The circuit both benches share: pixel -> column line with the bias sink -> column buffer. #}
* Rastel bench {{ bench }}, kit {{ kit.kit }}, stage {{ stage }}, corner {{ corner }} at {{ temp_c }} C.
{{ model_lines }}
.include pixel.spice
.include bias_sink.spice
.include buffer.spice
.temp {{ temp_c }}

* The kit's section markers (benches/loaded.py): a .param each library sets per section.
{{ marker_sources }}

* Supplies. The pixel has a VDD source of its own so that its current can be read apart.
VDD vdd 0 {{ kit.supply_v }}
VDDPIX vddpix 0 {{ kit.supply_v }}

* Reset and sample switches closed (PMOS: gates at 0 V) and row select on (gate at the supply):
* the storage node SN follows VRST, and the DC sweep of VRST drives SN.
VRST vrst 0 {{ sn_op_v }}
VRSTG rst 0 0
VSH sh 0 0
VROW row 0 {{ kit.supply_v }}

* Photocurrent across PD and VSS: 0 A in this DC bench (PD is held by VRST through RST).
IPH pd 0 0

XPIX vddpix vrst rst sh row colp pd 0 pixel
* 0 V ammeter in the column line, pixel to sink: i(vcolm) is the column current.
VCOLM colp col 0

* Reference current into the sink's mirror, and out of the buffer's PMOS mirror.
ICB vdd iref {{ column_bias_ref_a }}
XSINK iref col 0 bias_sink
XBUF col out ibp vdd 0 buffer
IBB ibp 0 {{ buffer_bias_ref_a }}
