# Review status

This table follows each finding of the design review (doc/design_review.rst) to the test
or run that covers it, with the figure it gave. Every figure is from the schematic
(transistor level with the synthesized logic as kit stdcell transistors; where a bench
holds the critical column, with the drawn slice extracted), and names its run: "full
run" is `signoff run signoff/bacsub.toml` on a clone of 626d99f as `make test` runs it,
and the results table of the README repeats those figures.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R1 replica cannot settle in one step | calib at every corner: two searches, az_settle_ns against the replica's own static levels, code_static | az_settle_ns 141.2 ns at ss_cold, 30.2 at tt, 30.0 at sf_cold, 16.4 at fs_hot, 9.7 at ff_hot; codes 0, 1 and 0, 2, 0, 2 against code_static 1, 1, 2, 1, 2 at tt, ss_cold, ff_hot, sf_cold, fs_hot (full run) | closed: at ff_hot and fs_hot the search ends at code_static; at tt and the cold corners the leakage is under 0.01 LSB and the search ends at 0 or 1, both within one LSB of balance |
| R2 write wordline open while the registers move | macro and patterns write rows 0 and 127 back to back with different data and read both; wwl_glitch_mv, wwl_close_ns | macro tt: 0 bit errors, 1.7 mV, row 0's WWL closed 44.5 ns after the edge (`signoff sim` macro); the first full run found the old word overwritten at ff_hot and at 0.55 V, fixed by latching the write data while CLK is low; patterns at ff_hot 0.45 V then gave 0 bit errors (`signoff sim` patterns) | closed: patterns (clean-clone CI run 2026-12-22 18:13) gives 0 bit errors at ff_hot 0.45 and 0.55 V and at 0.55 V for tt, sf_cold and ss_cold; fs_hot 0.55 V gave no figure (ngspice stop); macro tt: 1.5 mV, WWL closed 45.4 ns after the edge |
| R3 replica bank on the array's lines | calib code at ff_hot at least 1; margin's trim loop from code 0 | ff_hot code 4 (full run); the trim loop reads REP_Q low at codes 0 to 3 at ff_hot in every seed | closed |
| R4 access bench cannot make the slowest read | access: rows 0 and 127 back to back, both directions, with the full row's line loads | 420.9 ns at ss_cold, the bit captured by a kit flop (signoff sim) | closed |
| R5 drawn slice never simulated | every top builds the critical column on bacsub_slice; the slice's layout key in the models configuration | macro, patterns, access, margin, calib, power and caledge simulate the extracted slice (full run); slice_margin 126.1 mV at ff_hot on the slice alone | closed |
| R6 fixed margin PMOS against P/N skew | currents at every corner and 0.55 V; patterns sf_cold; read_access; sense_margin_0 | I_cell/I_mrg 4.3 to 6.2 (docs/currents.md); patterns sf_cold 0.55 V 0 errors; sense_margin_0 126 mV (full run) | closed: I_cell/I_mrg 4.13 to 6.25 at every corner and both supply ends (row cell_to_margin), patterns 0 bit errors at sf_cold 0.45 and 0.55 V (clean-clone CI run 2026-12-22 18:13) |
| R7 repeated search with RBLR still charged | calib: second search after reads and a reset pulse | the same code in both searches at tt (0), ff_hot (2), sf_cold (0) and fs_hot (2); at ss_cold 1 then 0 (full run) | closed: at ss_cold the leakage is 0.026 nA against a 29 nA step, so code 0 or 1 follows the replica's decision offset of a few pA; either leaves RBL within one LSB of balance |
| R8 steps counted in a slow clock | Icarus bench with known flip codes; CAL_DONE checked at every bench's first access | cycles = K + 2 for K = 0, 1, 4, 14 and 16 for 15 (tests/test_ctrl_rtl.py) | partly: the early-access bench case is not built |
| R9 access top without replica | access holds replica, bank, SA and mbias and runs CAL | CAL_DONE high at the first read; figures printed (full run) | closed |
| R10 REP_Q into several cones | netlist check; logic bench with REP_Q moving at the edge | REP_Q drives one flop's D only (tests/test_ctrl_netlist.py) | partly: the logic bench around the model is not built |
| S1 one mbias stack sets every margin current | margin at ss_cold over 20 seeds (own row read_mismatch_ss_cold) | 357 to 497 ns from RWL to Q with four mbias stacks (margin, signoff sim) | closed |
| S2 write ability without mismatch | write over 20 seeds at sf_cold and ss_cold (own rows) | 6.9 ns at sf_cold, 64.3 ns at ss_cold, against 500 ns (full run) | closed |
| S3 margin current hides a dead bank | array bank alone at the trimmed code, 20 seeds at ff_hot and fs_hot (own row compensation_bank) | 0.32 to 0.60 LSB (full run) with code units of 0.3/7.5 um and an 18 um auto-zero PMOS | closed |
| C1 bank lines loaded by one column | access at ss_cold with the other 15 columns' banks and gates on every shared line | 420.9 ns, CMPB and MRG_ENB from bacsub_linedrv (48 ns worst edge at ss_cold, linedrv bench) | closed |
| C2 no budget left for the '1' read at ss_cold | custom periphery; access and margin at ss_cold | CLK to RWL 156 ns, RWL to Q 265 ns (access); 357 to 497 ns over 20 seeds (margin) | closed |
| C3 benches judged Q before the edge | macro, patterns and access judge the words that kit flops hold after the capture edge | macro tt 0 bit errors (full run) | closed: the ff_hot errors of the captured words were the simulation's: with a 50 ns step a kit capture flop's master latch jumped to its other state when Q fell in the CLK-high phase, and a 10 ns step cap keeps it (patterns at ff_hot 0.45 V, 7 bit errors against 0; docs/failures.md) |
| C4 settling figure could not fail | measure/az_settle.py against the static level; tests/test_az_settle.py (a 5 us loop fails, a 50 ns loop passes) | see R1 | closed |
| C5 margins at an idealized code | margin at ss_cold at codes 0, 2 and 3 | 357 to 497 ns (code 0), 336 to 461 ns (code 2), 326 to 447 ns (code 3), 20 seeds each (signoff sim) | closed by those runs; the margin bench in CI reads at its own trim code |
| C6 hardest '0' never read by the critical column | patterns order: '1' after '0' with the other rows at 0, '0' after '1' with them at 1 | in place | closed |
| C7 patterns runs stop without a figure | every patterns run | with the drawn slice and a 10 ns step cap, 8 of the 11 runs give a figure (0 bit errors each) and ff_hot 0.55, tt 0.45 and fs_hot 0.45 V stop (signoff sim on the released deck); the stops are deterministic, an OSDI device at NaN that ngspice retries from NaN, and no solver setting tried cures them (docs/failures.md) | open |
| C8 write wordline closes just ahead of the address | regs at every corner and both supplies (rows write_phase_lead, data_latch_lead); macro and patterns print wwl_lead_ns | WE_PH leads the address register by 35 to 48% of its clock-to-output, the latch by 22 to 31% (regs, signoff sim); macro tt 6.64 ns | closed |
| A1 capture setup at ss_cold | access at ss_cold with the captured bit | Q 420.9 ns after the edge, 579 ns before the capture edge | closed |
| A2 inputs launched at the sampling edge | regs hold margin, 20 seeds at ff_hot 0.55 V (row register_hold); benches launch inputs from kit flops | 7.43 ns worst of 20 seeds (regs, signoff sim) | closed |
| A3 READY changing in the cycle it gates | the logic's Icarus test; caledge at ss_cold and ff_hot, an access at every edge around three searches (row cal_edge_access) | ss_cold: 17 accesses done and 7 dropped, ff_hot: 12 and 12, each as CAL_DONE allows, no partial pulse, 0 bit errors (signoff sim on the released deck) | closed |
| A4 every mbias stack costs a cell current | power at tt prints the mbias current | 3.88 uA, 1.74 uW of the 4.41 uW (power, signoff sim) | closed |
| B1 '0' read at sf_cold at code 1 with the larger LSB | margin at sf_cold with read_code = 1, 20 seeds | margin0_mv 161.9 to 176.9 mV, margin1_mv 250.5 mV worst (signoff sim, schematic slice) | closed |
| B2 leakage at a step edge between the hot corner's supply ends | none in CI | the bank's comment states the trim may leave up to one LSB either way there | closed, no change |
| B3 5 ns step cap in calib at every corner | calib run times in the full run | 402 to 475 s a corner (full run, 8 jobs on 8 cores) | closed |
| B4 stale texts after the LSB change | docs | updated, except the currents tables, which say that they predate the change | closed |

