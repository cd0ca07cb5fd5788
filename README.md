# bacsub

bacsub is a 2 kb (128 words by 16 bits) 8T SRAM hard macro for IHP SG13G2 that reads and
writes at 0.45 V on the logic supply (0.45 to 0.55 V, 0 to 70 C). It holds sample
buffers and state for an always-on biosignal processor whose logic runs near threshold,
without a separate memory supply. Reads use no precharge: each read bitline (RBL)
settles by the balance of the selected cell's read current, the leakage of the 127
unselected read stacks, a margin current mirrored from a copy of the cell's read stack,
and a compensation current from a 4-bit PMOS bank whose code a replica bitline
calibrates (marginal bitline leakage compensation, MBLC, carried from the 130 nm
design of T.-H. Kim, J. Liu and C. H. Kim, "A Voltage Scalable 0.26 V, 64 kb 8T SRAM
With Vmin Lowering Techniques and Deep Sleep Mode", IEEE JSSC 2009, Section III-B). Every
analog block, the access registers, clock driver and line drivers among them, is
hand-written SPICE on the kit's sg13_lv devices; the calibration search is
SystemVerilog synthesized to sg13g2_stdcell and simulated as the stdcells' transistors.

## Block diagram

```
 CLK RST_N EN WE A D CAL
  |    |    |  |  | |  |        +-------------------- 16 columns ---------------------+
  |  +-v----v--v--|-|--v-----+  | WWL/RWL[127:0] --> 128 x bacsub_cell (8T)            |
  |  | bacsub_ctrl (SV):      |  | WBL,WBLB <-- bacsub_wdrv <-- DQ                      |
  |  | CAL sync, search, code |  | RBL --+-- bacsub_cmp (code units + margin device)   |
  |  +--+---------+------+----+  |       +-- bacsub_sa (skewed inverter) --> Q        |
  |     | RD/WR   | CODE | CMPB_R, AZ (search only)  ----------------------------------+
  |     v  _NEXT  v      +--> RBLR bank: bacsub_replica (127 stacks) + bacsub_cmp
  |                    PARK --> RBLR clamp (parks RBLR at VSS while no search runs)
  +--> bacsub_clkdrv --> CLKI/CLKIB, WE_PH, WR_EN, CLAMP (RBL clamp in every bacsub_sa)
       bacsub_dffr (RE, WR), bacsub_dff (A, D) --> bacsub_latch (D, open while CLK is
       low in a write cycle)       REP_Q --> bacsub_ctrl (one register)
       bacsub_linedrv: CODE, RE --> CMPB[3:0], MRG_ENB (16 banks)
       bacsub_predec --> 128 x bacsub_rowdrv (NAND3 + RWL, WWL drivers)
       bacsub_mbias --> MBIAS (margin current, mirrored in every bank)
```

The critical column (bit 0) is built on bacsub_slice: eight cells of the column and
eight replica stacks, each column with its bank folded under it and the column's sense
amplifier below that, the two columns side by side at the 5.375 um pitch that the array
tiles. That slice is drawn by layout/bacsub_slice.py, DRC clean and LVS matched, and
judged alone, extracted, in signoff/bacsub_slice.toml; docs/layout.md describes it and
the macro's floorplan (a 346 um column, a 105.5 um row, about 36,500 um2 for the array,
banks, sense amplifiers and row drivers).

## Results

The figures are transistor level on the kit's models, with the synthesized search logic
as kit stdcell transistors. "Extracted" marks rows whose bench holds the critical column:
there the drawn slice is simulated from its Magic extraction (capacitance only) and the
rest of the column carries the floorplan's wire estimates (macro/wires.sp, less the
slice's share). "Schematic" rows have nothing drawn, and the model row compares the
real-number model with the extracted transistors. Unless a row says otherwise, each
figure comes from the clean-clone CI run of commit 7602d8e (`bash .ci/run` with an empty
HOME, which runs `signoff run` on both configurations). The documents in docs/ cite the
earlier CI run of d87adca; since then the search's registers became pairs of kit
latches and its logic was remapped, which moved a few figures slightly (auto-zero
settling 202.1 to 203.2 ns, active power 2.86 to 2.93 uW, model agreement 3.66 to
3.75 %). The table that signoff writes (build/signoff/bacsub/spec/table.md) holds
every value of the last run you make. docs/model.md has the model at every corner and
its full-array patterns, and docs/flow.md the flow's clock mapping.

| Row | Limit | Figure | Where | View | Status |
|---|---|---|---|---|---|
| function_tt: macro bit errors | 0 | 0 (code 0, 2 cycles, access 126.1 ns) | tt | extracted | met |
| patterns: bit errors on the captured words, 0.45 and 0.55 V | 0 | 0 in 6 runs (every corner at both supply ends, except below); ff_hot 0.45 V, sf_cold 0.45 and 0.55 V and fs_hot 0.55 V give no figure (ngspice, signoff/pending and docs/stops.md) | every corner | extracted | unmet (tool) |
| patterns_0v40 (stretch) | 0 | 0 | tt, 0.40 V | extracted | met |
| read_access, full row's line loads, bit captured | 1000 ns | 524.9 ns (`signoff sim ... access --corner ss_cold` after 7602d8e with a 25 ns step cap; in the CI run of 7602d8e ngspice stopped the bench at 8.96 us) | ss_cold | extracted | met |
| sense_margin_0, worst of 20 seeds | 40 mV | 117.6 mV | ff_hot | extracted | met |
| sense_margin_1, worst of 20 seeds | 40 mV | 268.0 mV | ff_hot | extracted | met |
| hold_snm, worst of 20 seeds | 60 mV | 144.2 mV | fs_hot, worst of all five | schematic | met |
| calibration_cycles | 16 | 4 | ff_hot, worst of all five | extracted | met |
| calibration_headroom | 14 | 2 | ff_hot, worst of all five | extracted | met |
| calibration_code_ff_hot | at least 1 | 2 | ff_hot | extracted | met |
| replica_autozero_settling | 250 ns | 203.2 ns (10.36 ns at ff_hot) | ss_cold, worst of all five | extracted | met |
| active_power | 5 uW | 2.93 uW | tt | extracted | met |
| model_access_agreement: model's read access against the transistors' | 20 % | 3.75 % ('1' read 122.6 against 122.7 ns, '0' read 93.9 against 97.5 ns) | tt | model against extracted | met |
| logic_bench: checks of the search logic around the model | 0 failed | 0 failed, on the RTL and on the synthesized netlist | no corner | Icarus | met |
| logic_reset: outputs unknown after reset | 0 bits | 0 over 46 samples | no corner | Icarus | met |
| flow_violations: DRC, antenna and unrouted nets of the routed logic | 0 | 0 | slow and fast Liberty | ORFS | met |
| flow_slack_slow, flow_slack_fast: worst setup or hold slack, 5 % derate | 0 ns | 0.0000 ns (setup, rep_sample's first latch behind two hold delay cells, borrowing 0.54 of 0.57 ns) and 0.0368 ns (setup) | slow and fast Liberty | ORFS | met |
| flow_derate | at least 5 % | 5 % | | ORFS | met |
| slice_margin (signoff/bacsub_slice.toml) | 40 mV | 126.1 mV (155.7 at ss_cold) | ff_hot | extracted | met |
| slice_rbl_trip_ss_cold (own row of the slice) | 300 ns | 263.0 ns | ss_cold | extracted | met |
| read_mismatch_ss_cold (own row), 20 seeds | 550 ns | 433.7 to 555.1 ns from RWL to Q | ss_cold | extracted | unmet |
| write_time_1, write_time_0 (own rows), 20 seeds | 500 ns | 50.4 ns and 64.2 ns | ss_cold, worst of sf_cold and ss_cold | schematic | met |
| compensation_bank (own row), 20 seeds | 0 to 1 LSB | 0.30 to 0.52 LSB | ff_hot, fs_hot | extracted | met |
| cell_to_margin (own row) | at least 3 | 3.34 (ff_hot, 0.55 V) to 3.84 | every corner, 0.45 and 0.55 V | schematic | met |
| register_clk_to_q (own row) | 80 ns | 78.1 ns | ss_cold | schematic | met |
| register_hold (own row), 20 seeds | at least 2 ns | 7.37 ns | ff_hot, 0.55 V | schematic | met |
| write_phase_lead (own row) | at least 20% | 33.9% | ss_cold, worst of every corner at 0.45 and 0.55 V | schematic | met |
| data_latch_lead (own row) | at least 20% | 22.8% | ss_cold, worst of every corner at 0.45 and 0.55 V | schematic | met |
| cal_edge_access (own row): accesses around three searches | 0 faults | 0 at ss_cold (15 accesses done, 9 dropped) and at ff_hot (12 and 12), no partial pulse | ss_cold, ff_hot | extracted | met |
| line_code_calib, line_code_access (own rows): CMPB against CODE in every read | 0 bits | 0 (access: the same run as read_access) | every corner (calib), ss_cold (access) | extracted | met |
| search_mismatch_ss_cold (own row): searches that do not end at the replica's flip, CAL from a kit flop, 20 seeds | 0 | 0 (codes 0, 1 and 2 in 2 to 4 cycles) | ss_cold | extracted | met |
| search_path_slack_ss_cold (own row): the logic alone, least time from a register's first latch settling to its close, 20 seeds | at least 65 ns | 3.11 ns at seed 19 (CODE[2], step from 7 to 8); the other 19 seeds 149.2 to 275.5 ns | ss_cold | schematic | unmet |
| search_path_errors_ss_cold (own row): the logic alone, searches to codes 0, 7 and 15 not ended, ended elsewhere or not held, 20 seeds | 0 | 0 | ss_cold | schematic | met |

The slice alone (signoff/bacsub_slice.toml) ends SIGNOFF PASS: DRC clean, LVS matched,
1029.6 um2, and the planted missing contact caught by LVS. In the macro's benches the
write data reach the bitlines only in write cycles and RBL is clamped in the write phase:
with D changing at every launch edge, the access bench at ss_cold sees no RBL kick that
it resolves and starts the read of a '1' right after its write with RBL at 27.7 mV, and
the macro at tt holds the write bitlines within 0.10 mV of the written word while WWL
closes. Idle power at tt is 2.00 uW, of which mbias takes 1.74 uW and the parked replica
13 nW (power, idle cycles after the pairs). The bitline currents at every
corner and both supply ends, the read budget at ss_cold and the power by part are in
docs/currents.md. The open rows and their reasons are in signoff/pending.

## Setting up and running

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys, Icarus Verilog, Python 3
and `signoff`, the project's sign-off command (`signoff help`). Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every check that
failed stands in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | The main job: synthesizes the logic, then simulates the whole reduced macro at tt, 0.45 V, 27 C from reset (calibrate, write rows 0 and 127, read them back) and prints bit errors, code, cycles and access time. It takes about 5 minutes alone and stops with a message if the kit or a tool is missing. |
| `make test` | The tests: pytest on the measurement scripts and the logic, then `make layout` and `signoff run` on the two configurations that the Makefile's CONFIGS names: signoff/bacsub_slice.toml (the drawn slice alone, DRC, LVS, extraction, slice_margin and the layout fault, under a minute) and signoff/bacsub.toml (every bench at every corner of its rows, the currents table at every corner and both supply ends among them). This is what CI runs (`.ci/run`). The clean-clone CI run of 7602d8e, with the model, logic, flow, search and search_paths rows and three planted faults, took 107 minutes on 8 cores (90 for the rows, 16 for the faults after them), against the 30 minutes aimed at. |
| `make layout` | Draws the slice into build/layout/bacsub_slice.gds; `make layout-png` redraws docs/slice_layout.png. |
| `make currents` | The currents table alone, at every corner and both supply ends. |
| `make patterns-stops` | The patterns cases that ngspice stops in CI, outside CI, on a copy of the deck with a 50 ns step cap (docs/stops.md). |
| `make power-reads` | 20 us of reads at tt with checkerboard stored, outside CI, power by supply branch. |
| `make crossings` | Each block's shortest bench at ss, 0 C and ff, 70 C, at 0.45 and 0.55 V, outside CI (about 23 minutes on two cores); the results are in docs/crossings.md. |
| `make sheet-runs`, `make plots` | The benches behind the datasheet's plots, outside CI (about 45 minutes on two cores, into build/sheet), then the plots themselves from those runs (doc/plots.py, needs matplotlib). |
| `make model-patterns` | The model bench at every corner, then the real-number model's full-array patterns (all-0, all-1, checkerboard and its inverse, March C-) with each corner's parameters, outside CI (about 10 minutes on five cores); writes docs/model.md. |
| `make tables` | Regenerates the 0.45 V device tables in tables/ and docs/id_vs_l.png (needs matplotlib). |

While designing, `signoff sim signoff/bacsub.toml BENCH --corner ss_cold` runs one bench
at one corner (add `--samples 20` for mismatch, `--at vdd=0.55` for the supply).

## Interface

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | one supply, 0.45 to 0.55 V, for array, periphery and logic |
| CLK | in | a rising edge starts a cycle; 1 MHz, 50% duty |
| RST_N | in | asynchronous reset of the logic: code 0, search idle, CAL_DONE 0 |
| EN, WE | in | access enable; WE = 1 writes, WE = 0 reads; registered at the rising edge |
| A[6:0], D[15:0] | in | word address and write data, registered at the rising edge |
| Q[15:0] | out | read data, valid the access time after the rising edge of a read cycle; capture it at the next rising edge |
| CAL | in | a rising CAL while idle starts one calibration search; hold it high until CLK falls after the edge that samples it (two rising edges from a processor's flop) |
| CAL_DONE, CODE[3:0] | out | search finished, and the settled code |

The processor launches A, EN, WE and D from its own flops at the rising edge that
captures Q; the macro registers them at the next rising edge. Each custom register
delays its input past the clock driver's insertion delay, so a kit flop's fastest
clock-to-output at ff_hot, 0.55 V does not break hold. A read cycle raises the addressed
RWL for the whole cycle, with the array bank's code and margin devices on. A write cycle
passes the registered data through a latch that opens while CLK is low in write cycles
only, and opens the addressed WWL in the CLK-low phase only (WE_PH), so it closes at the
next edge before the registers move. In every other cycle the latch holds the last
written word and the write drivers keep the write bitlines at it, so D may change in
any cycle. While the write phase is open, a small NMOS in each sense amplifier clamps
the read bitline to VSS against the write bitlines' swing, and it lets go before the
next read's RWL rises. The macro ignores EN until CAL_DONE is high, so you must run one
search after reset. An access offered in the cycle in which a search starts is dropped
whole, and one offered at the edge that raises CAL_DONE is done whole.

One search step takes one clock cycle. In the high phase the replica's sense amplifier
is auto-zeroed, its first inverter shorted so that the replica bitline parks at its
own trip, with the step's code on the replica's bank. In the low phase the replica
bitline moves with the sign of code current minus leakage, and one register samples the
result at the next rising edge. Between searches the replica bitline is parked at VSS
by a copy of the columns' clamp, so the replica's sense inverter draws no current at
its trip, and the first step of a search auto-zeroes it from there. The code steps ahead and backs off by one when the
replica flips, so a code K settles after K + 2 cycles (16 at K = 14); the search stops
at 15 without a flip. For a replica that first flips at code 3, counting edges from the
first one that samples CAL high, the values just after each edge are:

| Edge | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Code on the replica's bank in that cycle | 0 | 1 | 2 | 3 | 4 | off |
| Sampled REP_Q | | 0 | 0 | 0 | 1 | 1 |
| CODE | previous | 1 | 2 | 3 | 4 | 3 |
| CAL_DONE | 1 after an earlier search, 0 after reset | 0 | 0 | 0 | 0 | 1 |

## Files

| Folder | Contents |
|---|---|
| blocks/ | the leaf blocks, one SPICE subcircuit a file, with the reason for each size |
| macro/ | the levels above: the access periphery, columns, the reduced row that the benches simulate, the other rows' decoder load, and the estimated wire loads (wires.sp) |
| rtl/, flow/ | the calibration search logic, its synthesis script and its stock OpenROAD flow (flow/orfs.py) |
| model/ | the real-number SystemVerilog model of the macro, its bench (block decks, parameters, the read case against the transistors), its patterns, and the logic's bench and reset test around it |
| benches/ | the ngspice decks that signoff runs |
| measure/ | the measurement and table scripts (with tests in tests/) |
| tables/ | the generated 0.45 V device tables |
| signoff/ | the locked limits (copied unchanged), the configuration and the pending list |
| docs/ | device choice, currents, layout, review status, the patterns runs that ngspice stops, and design failures |
| doc/ | the design review table, the datasheet and its plots, and the script that draws them |

The device lengths and the changes from the published cell are in docs/devices.md, the
bitline currents in docs/currents.md, the design review in doc/design_review.rst and
its status in docs/review.md, the runs at the crossings of the ranges in docs/crossings.md, and each design failure with its cause and fix in
docs/failures.md.

## Not built yet

Every row, cell and fault not built or not met stands in signoff/pending, which CI
prints. Every row of the macro is built. The read mismatch row at ss_cold is unmet after
three recorded attempts, the search logic's path slack at ss_cold is under its 65 ns in
one seed of 20, and ngspice gives no figure in four of the patterns runs. The route of the
write bitlines below the array is not drawn, one wiring fault between the logic and the
bank lines (code bits 2 and 3 swapped) is not reached by any search, and one crossing of
the margin bench is listed there too.
