* bacsub wire loads
* Estimated wire capacitance, per-um figure times floorplan length. A block that is drawn
* and extracted drops its share of these estimates.

* floorplan
* Lengths follow the drawn slice (docs/layout.md): 128 cells at the drawn pitch make the
* column, and 16 column pitches, the replica column, the dummy strips at both ends and
* the row drivers (12 um, an estimate) make the row. Each column's bank and sense
* amplifier sit under it within its pitch, 37.69 um.
.param wire_f_per_um = 0.2e-15
.param cell_pitch_um = 2.41
.param column_pitch_um = 5.375
.param end_dummy_um = 1.075
.param bank_um = 37.69
.param rowdrv_um = 12
.param periph_um = 60
.param column_um = {128*cell_pitch_um}
.param row_um = {17*column_pitch_um + 2*end_dummy_um + rowdrv_um}

* bitlines run the full column; RBL goes on through the bank to its sense amplifier
.param c_bitline = {wire_f_per_um*column_um}
.param c_bank_rbl = {wire_f_per_um*bank_um}

* RBL's share of its wire that couples to each write bitline, a cell's worth from the
* extracted slice (the VDD line between WBLB and RBL leaves 7 aF over eight cells, and
* none to WBL); the rest of its wire goes to VSS
.param c_rbl_wbl_row = 0
.param c_rbl_wblb_row = 0.001e-15
.param c_rbl_wbl = {128*c_rbl_wbl_row}
.param c_rbl_wblb = {128*c_rbl_wblb_row}

* wordlines, the bank's code and margin lines, MBIAS and the clamp line run the full row
.param c_wordline = {wire_f_per_um*row_um}
* predecoded lines run beside the row drivers, the full column
.param c_predecode = {wire_f_per_um*column_um}

* the access periphery under the array: the register clocks run the full row, the
* write phase, auto-zero, park and replica output lines the periphery's width
.param c_clock = {wire_f_per_um*row_um}
.param c_periph = {wire_f_per_um*periph_um}
* Q from its sense amplifier to the macro pin, routed across the periphery, and the pin
.param c_q = {wire_f_per_um*periph_um + 2e-15}

* the slice's own eight cells hold 8/128 of a bitline, and its drawn bank the whole bank run
.param c_bitline_slice = {c_bitline*8/128}
