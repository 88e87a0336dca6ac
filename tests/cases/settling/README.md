# Self-written cases of the settling bench (tests/test_benches_settling*.py)

Waveform files in the layout ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames`
(a header of names, time first, then one row of numbers per time point), each an excerpt
written by hand with one fault that benches/settling_time.py read_wave must refuse:

| file | fault |
|---|---|
| wave_header_garbled.txt | the header's first name is not `time` |
| wave_line_cut.txt | the third row lost its last number |
| wave_not_a_number.txt | a number holds letters |
| wave_nan.txt | a number is `nan` |
| wave_time_back.txt | time goes back on the third row |
| wave_empty.txt | a header and no rows |

tech_extract.txt: an excerpt in the form of a Magic tech file's extract section (two styles,
variants), written by hand, for benches/column_line.py magic_sheet_resistance.
