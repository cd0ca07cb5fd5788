* bacsub wire loads
* Estimated wire capacitance, per-um figure times floorplan length. A block that is drawn
* and extracted drops its share of these estimates.

* floorplan
* cell pitch 1.8 um along the bitlines and 3.0 um along the wordlines; 128 rows give a
* 230 um column, and 16 columns plus replica and sense amplifiers a 60 um row
.param wire_f_per_um = 0.2e-15
.param column_um = 230
.param row_um = 60

* bitlines (read, write pair, replica) run the full column
.param c_bitline = {wire_f_per_um*column_um}
* wordlines, the bank's code and margin lines and MBIAS run the full row
.param c_wordline = {wire_f_per_um*row_um}
* predecoded lines run beside the row drivers, the full column
.param c_predecode = {wire_f_per_um*column_um}
* the slice's own eight cells hold 8/128 of a bitline
.param c_bitline_slice = {c_bitline*8/128}
