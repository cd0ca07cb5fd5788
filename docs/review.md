# Review status

This table follows each finding of the design review (doc/design_review.rst) to the test
or run that covers it, with the figure it gave. Every figure is from the schematic
(transistor level with the synthesized logic as kit stdcell transistors), and names
its run: "full run" is `signoff run signoff/bacsub.toml` as `make test` runs it, and
the results table of the README repeats those figures.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R1 replica cannot settle in one step | calib at every corner: two searches, az_settle_ns; code_static from a slow sweep | codes 1, 3, 4, 1, 5 at tt, ss_cold, ff_hot, sf_cold, fs_hot, at most 7 cycles (full run); az_settle_ns 356 to 449 ns at tt, ss_cold, sf_cold (45 and 132 ns hot; clean-clone CI run) | open: the auto-zero settles too slowly cold; code_static not built |
| R2 write wordline open while the registers move | macro and patterns write rows 0 and 127 back to back with different data and read both; wwl_glitch_mv, wwl_close_ns | macro tt: 0 bit errors, 1.7 mV, row 0's WWL closed 44.5 ns after the edge (`signoff sim` macro); the first full run found the old word overwritten at ff_hot and at 0.55 V, fixed by latching the write data while CLK is low; patterns at ff_hot 0.45 V then gave 0 bit errors (`signoff sim` patterns) | closed: patterns (clean-clone CI run 2026-12-22 18:13) gives 0 bit errors at ff_hot 0.45 and 0.55 V and at 0.55 V for tt, sf_cold and ss_cold; fs_hot 0.55 V gave no figure (ngspice stop); macro tt: 1.5 mV, WWL closed 45.4 ns after the edge |
| R3 replica bank on the array's lines | calib code at ff_hot at least 1; margin's trim loop from code 0 | ff_hot code 4 (full run); the trim loop reads REP_Q low at codes 0 to 3 at ff_hot in every seed | closed |
| R4 access bench cannot make the slowest read | access: rows 0 and 127 back to back, both directions | 895 ns at ss_cold (full run) | closed; the full row's '1' reads at ss_cold 0.45 V are not valid at the capture edge (patterns, 32 bit errors, clean-clone CI run 2026-12-22 18:13) |
| R5 drawn slice never simulated | every top builds the critical column on bacsub_slice | in place; extracted rows wait for the drawing | open until the slice is drawn |
| R6 fixed margin PMOS against P/N skew | currents at every corner and 0.55 V; patterns sf_cold; read_access; sense_margin_0 | I_cell/I_mrg 4.3 to 6.2 (docs/currents.md); patterns sf_cold 0.55 V 0 errors; sense_margin_0 126 mV (full run) | closed: I_cell/I_mrg 4.13 to 6.25 at every corner and both supply ends (row cell_to_margin), patterns 0 bit errors at sf_cold 0.45 and 0.55 V (clean-clone CI run 2026-12-22 18:13) |
| R7 repeated search with RBLR still charged | calib: second search after reads and a reset pulse | tt and ff_hot and fs_hot: same code both times; ss_cold 3 then 0, sf_cold 1 then 0 (full run) | open: cold, the unsettled auto-zero gives different codes |
| R8 steps counted in a slow clock | Icarus bench with known flip codes; CAL_DONE checked at every bench's first access | cycles = K + 2 for K = 0, 1, 4, 14 and 16 for 15 (tests/test_ctrl_rtl.py) | partly: the early-access bench case is not built |
| R9 access top without replica | access holds replica, bank, SA and mbias and runs CAL | CAL_DONE high at the first read; figures printed (full run) | closed |
| R10 REP_Q into several cones | netlist check; logic bench with REP_Q moving at the edge | REP_Q drives one flop's D only (tests/test_ctrl_netlist.py) | partly: the logic bench around the model is not built |
| S1 one mbias stack sets every margin current | margin at ss_cold over 20 seeds (own row read_mismatch_ss_cold) | 679 to 1121 ns from RWL to Q; the slowest seed is 11.6 mV short of the trip at the capture edge (full run) | open: the case holds; a lower-spread mbias is the next step |
| S2 write ability without mismatch | write over 20 seeds at sf_cold and ss_cold (own rows) | 6.9 ns at sf_cold, 64.3 ns at ss_cold, against 500 ns (full run) | closed |
| S3 margin current hides a dead bank | array bank alone at the trimmed code, 20 seeds at ff_hot and fs_hot (own row compensation_bank) | 0.05 to 0.62 LSB at ff_hot; -0.34 to 1.26 LSB at fs_hot (full run) | open: the row catches a dead bank, and fs_hot misses the one-LSB bound |
