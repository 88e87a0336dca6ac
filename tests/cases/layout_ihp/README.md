Self-written inputs for the ihp-sg13g2 layout tests (tests/test_layout_klayout_*.py): layer
properties files that the layer-map reader must refuse (cut off, an entry without a GDS
layer/datatype, another kind of XML). Planted copies of the kit's own files (a layer or a rule
taken out, a rule changed) are made from the kit's files inside the tests.
