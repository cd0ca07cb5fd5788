# Review status

This table follows each finding of the design review (doc/design_review.rst) to the test
or run that covers it, with the figure it gave. Every figure is from the schematic
(transistor level with the synthesized logic as kit stdcell transistors; where a bench
holds the critical column, with the drawn slice extracted), and names its run. "CI run
of d87adca" is `bash .ci/run` on a clean clone of that commit, which runs `signoff run`
on both configurations; "full run" is the same on 626d99f, before the clamp, the park
line, the enabled latch and the floorplan's wire loads. The README's results table
repeats the CI run's figures.

| Finding | Test or run | Figure | Status |
|---|---|---|---|
| R1 replica cannot settle in one step | calib at every corner: two searches, az_settle_ns against the replica's own static levels, code_static | az_settle_ns 202.1 ns at ss_cold (the first step now starts from the parked RBLR), 33.6 at tt, 33.4 at sf_cold, 18.7 at fs_hot, 10.4 at ff_hot; codes 0, 1, 2, 0, 2 in both searches against code_static 1, 1, 2, 1, 2 at tt, ss_cold, ff_hot, sf_cold, fs_hot (CI run of d87adca) | closed: at ff_hot and fs_hot the search ends at code_static; at tt and the cold corners the leakage is under 0.01 LSB and the search ends at 0 or 1, both within one LSB of balance |
| R2 write wordline open while the registers move | macro and patterns write rows 0 and 127 back to back with different data and read both; wwl_glitch_mv, wwl_close_ns, wwl_lead_ns | macro tt: 0 bit errors, 1.67 mV, WWL closed 34.2 ns after the edge; patterns 0 bit errors in 9 of 11 runs (CI run of d87adca) | closed |
| R3 replica bank on the array's lines | calib code at ff_hot at least 1; margin's trim loop from code 0 | ff_hot code 2 in both searches (CI run of d87adca) | closed |
| R4 access bench cannot make the slowest read | access: rows 0 and 127 back to back, both directions, and a read right after a write, with the full row's line loads | 524.7 ns at ss_cold, the bit captured by a kit flop (CI run of d87adca) | closed |
| R5 drawn slice never simulated | every top builds the critical column on bacsub_slice; the slice's layout key in the models configuration | macro, patterns, access, margin, calib, power and caledge simulate the extracted slice; slice_margin 126.1 mV at ff_hot on the slice alone (CI run of d87adca) | closed |
| R6 fixed margin PMOS against P/N skew | currents at every corner and 0.55 V; patterns sf_cold; read_access; sense_margin_0 | I_cell/I_mrg 3.34 to 3.84 at every corner and both supply ends (row cell_to_margin); patterns 0 bit errors at sf_cold 0.45 and 0.55 V; sense_margin_0 117.6 mV (CI run of d87adca) | closed |
| R7 repeated search with RBLR still charged | calib: second search after reads and a reset pulse | the same code in both searches at every corner: tt 0, ss_cold 1, ff_hot 2, sf_cold 0, fs_hot 2 (CI run of d87adca) | closed: RBLR is now parked at VSS between searches, and every step presets it by the auto-zero |
| R8 steps counted in a slow clock | Icarus bench with known flip codes; CAL_DONE checked at every bench's first access | cycles = K + 2 for K = 0, 1, 4, 14 and 16 for 15 (tests/test_ctrl_rtl.py) | yes: logic_bench (model/logic_tb.sv) offers reads and writes before the first CAL_DONE and checks that the array and Q are unchanged |
| R9 access top without replica | access holds replica, bank, SA and mbias and runs CAL | CAL_DONE high at the first read; figures printed (full run) | closed |
| R10 REP_Q into several cones | netlist check; logic bench with REP_Q moving at the edge | REP_Q drives the D of one register's first latch only (tests/test_ctrl_netlist.py) | partly: the logic bench around the model is not built |
| S1 one mbias stack sets every margin current | margin at ss_cold over 20 seeds (own row read_mismatch_ss_cold) | 433.7 to 555.1 ns from RWL to Q on the floorplan's loads, one seed over 550 ns (CI run of d87adca) | open: the row is unmet after three recorded attempts; the captured word holds with about 100 ns to spare (docs/currents.md) |
| S2 write ability without mismatch | write over 20 seeds at sf_cold and ss_cold (own rows) | 50.4 ns (write_time_1) and 64.2 ns (write_time_0) worst, at ss_cold, against 500 ns (CI run of d87adca) | closed |
| S3 margin current hides a dead bank | array bank alone at the trimmed code, 20 seeds at ff_hot and fs_hot (own row compensation_bank) | 0.30 to 0.52 LSB on the redrawn banks (CI run of d87adca) | closed |
| C1 bank lines loaded by one column | access at ss_cold with the other 15 columns' banks and gates on every shared line | 524.7 ns, CMPB and MRG_ENB from bacsub_linedrv (CI run of d87adca) | closed |
| C2 no budget left for the '1' read at ss_cold | custom periphery; access and margin at ss_cold | CLK to RWL 171.4 ns, RWL to the sense stage 295.0 ns, sense stage to Q 52.3 ns (access, `signoff sim` on d87adca); 433.7 to 555.1 ns over 20 seeds (margin, CI run) | closed for the captured word; read_mismatch_ss_cold stays open (S1) |
| C3 benches judged Q before the edge | macro, patterns and access judge the words that kit flops hold after the capture edge | macro tt 0 bit errors, access capture_misses 0, patterns 0 bit errors in 9 runs (CI run of d87adca) | closed: the ff_hot errors of the captured words were the simulation's: with a 50 ns step a kit capture flop's master latch jumped to its other state when Q fell in the CLK-high phase, and a 10 ns step cap keeps it (docs/failures.md) |
| C4 settling figure could not fail | measure/az_settle.py against the static level; tests/test_az_settle.py (a 5 us loop fails, a 50 ns loop passes) | see R1 | closed |
| C5 margins at an idealized code | margin at ss_cold at codes 0, 2 and 3 | 357 to 497 ns (code 0), 336 to 461 ns (code 2), 326 to 447 ns (code 3), 20 seeds each (signoff sim, before the floorplan's wire loads; not run again) | closed by those runs; the margin bench in CI reads at its own trim code (0 or 1 at ss_cold) |
| C6 hardest '0' never read by the critical column | patterns order: '1' after '0' with the other rows at 0, '0' after '1' with them at 1 | the second transient reads row 127's '1' and then row 0's '0' on every column; patterns at fs_hot 0.45 and 0.55 V give 0 bit errors (CI run of d87adca) | closed |
| C7 patterns runs stop without a figure | every patterns run | 9 of the 11 runs give 0 bit errors; ss_cold 0.45 V and ff_hot 0.55 V stop in ngspice (CI run of d87adca); see D6 | open (tool) |
| C8 write wordline closes just ahead of the address | regs at every corner and both supplies (rows write_phase_lead, data_latch_lead); macro and patterns print wwl_lead_ns | write_phase_lead 33.9%, data_latch_lead 22.8% at ss_cold, the worst of every corner at both supplies; macro tt wwl_lead_ns 5.85 (CI run of d87adca) | closed |
| A1 capture setup at ss_cold | access at ss_cold with the captured bit | Q 524.7 ns after the edge, 481 ns before the capture edge at the nominal seed; about 410 ns at the worst seed (estimate from margin's spread) | closed |
| A2 inputs launched at the sampling edge | regs hold margin, 20 seeds at ff_hot 0.55 V (row register_hold); benches launch inputs from kit flops | 7.37 ns worst of 20 seeds (CI run of d87adca) | closed |
| A3 READY changing in the cycle it gates | the logic's Icarus test; caledge at ss_cold and ff_hot, an access at every edge around three searches (row cal_edge_access) | ss_cold: 15 accesses done and 9 dropped, ff_hot: 12 and 12, each as CAL_DONE allows, no partial pulse, 0 bit errors (CI run of d87adca) | closed |
| A4 every mbias stack costs a cell current | power at tt prints the mbias branch | 3.88 uA, 1.74 uW of the 2.86 uW (power, CI run of d87adca) | closed |
| B1 '0' read at sf_cold at code 1 with the larger LSB | margin at sf_cold with read_code = 1, 20 seeds | margin0_mv 161.9 to 176.9 mV, margin1_mv 250.5 mV worst (signoff sim, schematic slice) | closed |
| B2 leakage at a step edge between the hot corner's supply ends | none in CI | the bank's comment states the trim may leave up to one LSB either way there | closed, no change |
| B3 5 ns step cap in calib at every corner | calib run times | kept at every corner; the CI run of d87adca took 54 minutes in all | closed |
| B4 stale texts after the LSB change | docs | updated, except the currents tables, which say that they predate the change | closed |
| D1 wire estimates at a 1.8 um cell pitch; slice does not tile | slice redrawn at the 5.375 um column pitch; wires.sp from the floorplan; access, margin and patterns at ss_cold | C_RBL 114.1 fF at ss_cold (slice bench), 115.7 fF (currents); access 524.7 ns; margin 433.7 to 555.1 ns; patterns at ss_cold 0.45 V stops in ngspice, 0.55 V gives 0 bit errors (CI run of d87adca) | closed for the floorplan; read_mismatch_ss_cold open (S1) |
| D2 write bitlines swing in a read | write data latch enabled by WR_Q; RBL shielded from WBLB by a VDD line; access and patterns with D changing at every launch edge | rbl_kick_mv 0 in access at ss_cold; macro at tt: write bitlines move 0.41 mV in reads, RBL 0.73 mV (CI run); RBL-to-WBLB coupling 7 aF over eight cells (extraction) | closed |
| D3 code never checked at the bank | line_code_calib and line_code_access (own rows); linedrv codes 5 and 10 | 0 bits at every corner and at ss_cold (CI run); linedrv 0 mismatches at tt, ss_cold, ff_hot for codes 15, 5 and 10 (`signoff sim`, outside CI) | closed |
| D4 slice row blind to its capacitance | slice_rbl_trip_ss_cold (own row of the slice, 300 ns) | 263.0 ns at code 1 (CI run); 303.2 ns at code 0 on an earlier drawing | closed, with little room at code 0 |
| D5 no clock or Q wire at the row level | c_clock, c_periph and c_q in wires.sp, on CLKI, CLKIB, WE_PH, AZ, PARK, REP_Q and Q | CLK to RWL 171.4 ns (was 156.1), sense stage to Q 52.3 ns (was 26.3) in access at ss_cold; register_clk_to_q 78.1 ns against 80 (CI run) | closed |
| D6 patterns runs stop in ngspice | pending row with a 'tool:' reason; make patterns-stops with a 50 ns step cap | the stops moved with the circuit: tt and fs_hot 0.45 V now give 0 bit errors in CI, ss_cold 0.45 V and ff_hot 0.55 V stop; stand-ins in docs/stops.md (ff_hot 0.55 V: 7 bit errors at the 50 ns cap) | open (tool) |
| E1 write kicks the floating RBL | clamp NMOS in every sense amplifier on CLAMP, from WE_PH; access and patterns at ss_cold read a '1' right after writing it over a latched '0' after a '0' read | RBL at RWL's rise 27.7 mV (access, ss_cold), 28.1 mV (macro, tt); under the clamp at ss_cold RBL dips 61 mV below VSS and is back within 0.6 mV when the clamp lets go (macro, `signoff sim`) | closed |
| E2 write enable moves while the row's WWL is open | WR_EN and WR_ENB in series with the latch's clocked pass gates; regs at every corner and both supplies; macro with write-write-read and write-read-write while D changes every cycle | data_latch_lead 22.8%, write_phase_lead 33.9% (ss_cold, worst of all); latch output moves at most 0.16 mV in a read cycle (regs); wbl_hold_mv 0.10 at tt (CI run) | closed |
| E3 floating write bitlines and crowbar current | the latch keeps the bitlines at the held word; power with 20 us of reads (make power-reads, outside CI) | 3.310 uW over the 20 us, 3.323 uW in the last two cycles, columns 1.246 uW (`make power-reads` on 298dab0) | closed |
| E4 interleaved bank does not fit a pitch | replica column with its own pitch and a translated copy of the column's folded bank | slice SIGNOFF PASS (1029.6 um2); compensation_bank 0.30 to 0.52 LSB at ff_hot and fs_hot (CI run) | closed |
| P1 one-cycle CAL leaves PARK released | interface: CAL high until CLK falls after the sampling edge | benches hold CAL so | closed by the interface rule |
| P2 held CAL kept the replica auto-zeroed | AZ and PARK take CAL and not cal_last | the logic's Icarus bench holds CAL through a search; a copy with the old term fails it (pytest) | closed |
| L1 kit flops with mismatch miss a rising D at ss_cold | search: 20 seeds at ss_cold, CAL from a kit flop, the logic as kit stdcell transistors (row search_mismatch_ss_cold) | 0 of 20 searches missed the replica's flip; codes 0 to 2 in 2 to 4 cycles (CI run of 7602d8e); on the kit-flop netlist seed 13 never ended | closed |
| L2 latch-pair paths run past the cycle at ss_cold with mismatch | search_paths: the logic alone, 20 seeds at ss_cold, three searches (rows search_path_slack_ss_cold, search_path_errors_ss_cold) | every search ended at the code asked for and held it; slack 149.2 to 275.5 ns in 19 seeds and 3.11 ns in seed 19, under the 65 ns asked (CI run of 7602d8e); the logic before the mend gave 0.27 to 217.9 ns, 7 seeds under 65 ns | open: slack row pending as unmet |
