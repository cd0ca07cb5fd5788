Design review
=============

The plan was reviewed twice before and during the first transistor-level build, and
once more when the compensation bank's LSB grew, by reading it against the
specification and working concrete cases through it (B1 to B4 are that review). D1 to D6
come from a review of the corners and the drawn slice, E1 to E4 from a review of the
revised floorplan and write data before they were built, and P1 and P2 from a review of
the clamp and the replica's park line, which differ from that plan. Each
failing case below led to a change of the plan or the circuit, and each has the test
or run that covers it. The status of every test, with its figure, is kept in
docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A replica bitline that starts each search step from VSS cannot reach the sense
       amplifier's trip near the balance point, so the search overshoots at ff_hot and
       runs to code 15 at tt.
     - high
     - Every step auto-zeroes the replica's sense amplifier (first inverter shorted) in
       the clock-high phase and decides the sign of code current minus leakage in the
       low phase; the code units are weak long-L PMOS.
     - calib at every corner (code, cycles, az_settle_ns); the three calibration rows
   * - R2
     - A write wordline opened at the edge that moves the address and data registers
       writes the old word with new data.
     - high
     - Writes happen in the clock-low phase (WE_PH = WE_q and not CLK, gated in the last
       predecode stage).
     - macro and patterns write rows 0 and 127 back to back with different data and read
       both; macro prints wwl_glitch_mv and wwl_close_ns
   * - R3
     - The replica bank on the array's RE-gated lines sees no code during a search, or
       with its margin device on reads '1' at code 0 at ff_hot.
     - high
     - The replica bank has its own lines (CMPB_R), driven only during a search, and its
       margin device is held off.
     - calib code at ff_hot at least 1; the margin bench's trim loop reads REP_Q at
       every code from 0 up
   * - R4
     - With one real row the access bench cannot make a '1' read right after a '0' read
       of another row, whose wordline stays on until the new address decodes.
     - medium
     - Every top has two real rows, 0 and 127, differing in every predecoder group.
     - access: back-to-back reads of rows 0 and 127, both directions
   * - R5
     - A drawn slice that no bench instantiates is never simulated.
     - medium
     - bacsub_slice is a block from the start and the critical column of every top is
       built on it.
     - every bench top; the extracted rows once the slice is drawn
   * - R6
     - A fixed margin PMOS cannot give a fast '1' at ss_cold and keep a '0' at sf_cold,
       because the P/N ratio spreads 5x over the corners.
     - high
     - The margin devices mirror bacsub_mbias, a copy of the cell's read stack into a
       diode PMOS, at a quarter of its current.
     - currents at every corner and 0.55 V; patterns at sf_cold; read_access;
       sense_margin_0
   * - R7
     - A repeated search or a warm reset starts with the replica bitline still charged
       and stops at code 0.
     - medium
     - Each step presets the replica by the auto-zero; a search starts only on a rising
       CAL while idle.
     - calib: two searches in one transient, from reset and after reads and a reset
       pulse
   * - R8
     - Steps counted in their own slow clock hide a long search, and fixed stimulus then
       accesses a macro that still ignores EN.
     - medium
     - Cycles count CLK periods from the CAL edge to CAL_DONE; every bench checks
       CAL_DONE at its first access and prints no figure otherwise.
     - the logic's Icarus test with known flip codes; every bench's CAL_DONE check
   * - R9
     - An access top without a replica cannot finish a search, so it never reads.
     - medium
     - The access top holds the replica, its bank and sense amplifier and mbias, and runs
       CAL first.
     - access prints its figures only with CAL_DONE high at the first read
   * - R10
     - REP_Q can sit mid-rail at the sampling edge; gates with different thresholds then
       tear the code.
     - high
     - REP_Q enters exactly one register, and every decision comes from that register.
     - tests/test_ctrl_netlist.py on the synthesized netlist; the logic bench (not built)
   * - S1
     - One cell-like mbias stack sets the margin current of all 16 columns; a stack
       2 sigma slow at ss_cold cuts that current to about 0.64 and pushes every '1' read
       past its budget, while the nominal benches pass.
     - high
     - Open. The '1' read of the critical column is now run over 20 seeds at ss_cold
       (own row read_mismatch_ss_cold, 550 ns from RWL to Q, the plan's RBL and SA
       budgets). A series-parallel mbias of equal current and lower spread is the fix to
       try next.
     - margin at ss_cold, 20 seeds (read_ns)
   * - S2
     - Write ability had no mismatch run; at sf_cold a fast pull-up against a 3.5 sigma
       weak access device could keep a cell from flipping.
     - high
     - The cell uses a 0.39 um write access (near its RSCE peak) against a 0.5 um
       pull-up, and write is run over 20 seeds at sf_cold and ss_cold within the 500 ns
       write phase.
     - write, 20 seeds (own rows write_time_1, write_time_0)
   * - S3
     - The margin current exceeds the ff_hot leakage, so a dead or miswired array bank
       passes every read row and calibration still reports a good code from the
       replica's own lines.
     - high
     - The margin bench checks the array bank alone: margin off, the trimmed code on the
       array's CMPB lines, RBL held at the trip; the net current must lie between 0 and
       one LSB.
     - margin at ff_hot and fs_hot, 20 seeds (own row compensation_bank)
   * - C1
     - Read access was measured with the bank and margin lines loaded by one column. On
       the full row at ss_cold, 0.45 V one stdcell nand2_1 took 850 ns to switch CMPB0
       over 16 banks and the '1' read reached Q 1303 ns after the edge, while the access
       bench passed at 895 ns.
     - high
     - Custom line drivers (bacsub_linedrv) sized for 16 banks; the access bench carries
       the other 15 columns' banks and access gates on every shared line.
     - access at ss_cold with the full loads; patterns at ss_cold, 0.45 V
   * - C2
     - The '1' read at ss_cold had no budget left: stdcell registers put RWL 548 ns after
       the edge, RBL took 505 ns on 95 fF and the sense amplifier about 250 ns.
     - high
     - The access registers, RE, WE_PH and the line drivers leave the stdcells for custom
       periphery at L near 0.3 um (bacsub_dff, bacsub_dffr, bacsub_latch,
       bacsub_clkdrv, bacsub_linedrv); the search stays in the synthesized logic.
     - access at ss_cold; margin at ss_cold over 20 seeds (read_mismatch_ss_cold)
   * - C3
     - Macro and patterns judged Q 10 ns before the capture edge, which hid the cause of
       the bit errors that the captured words showed at ff_hot.
     - high
     - Macro, patterns and access judge the words that kit flops hold after the capture
       edge.
     - patterns at every corner and both supply ends, captured words
   * - C4
     - The auto-zero settling figure could not fail a loop that never settles: an RC loop
       of 5 us reported 78 ns.
     - medium
     - Settling is measured against the static level of a long auto-zero at the same
       code, and the error at the end of the phase is printed.
     - calib at every corner; a known-answer test of the measurement
   * - C5
     - The margins were taken at a code trimmed in the bench, while the real search
       returns other codes cold (ss_cold 3, then 0 after reads and a reset).
     - medium
     - Reads are run at every code that the search returns at that corner.
     - margin at ss_cold with the column code at 0 and at the search's code
   * - C6
     - With the first pattern order the critical column never read a '0' right after a
       '1' with the least leakage.
     - medium
     - Every column reads '1' after '0' with the other rows at 0, and '0' after '1' with
       them at 1.
     - patterns at every corner
   * - C7
     - Two patterns runs stopped with "timestep too small" and gave no figure.
     - medium
     - Open. The stop is a Newton iterate where a PSP device returns NaN, which ngspice
       does not leave; no solver setting tried cures it. A deck whose transient stops
       prints no figure.
     - every patterns run prints bit_errors
   * - C8
     - The write wordline closed only 1 to 3 ns ahead of the registered address at
       ff_hot, and an address 10 ns early wrote the new row.
     - medium
     - WE_PH is formed in the custom clock driver from the clock's first stage, ahead of
       the registers' clock-to-output delay.
     - macro and patterns print wwl_lead_ns at every corner; the register bench over
       mismatch
   * - A1
     - A kit flop at ss_cold, 0.45 V needs about 300 ns of setup for a rising D, so Q must
       be valid 700 ns after the edge; at code 0 RBL and the sense amplifier took more.
     - high
     - The read budget reserves 300 ns for the capture; I_cell over I_mrg aimed near 4 at
       every corner.
     - access at ss_cold with the captured bit; margin at ss_cold at codes 0 and 3
   * - A2
     - A processor launches A, EN, WE and D at the rising edge that the macro's
       registers sample; at ff_hot, 0.55 V a kit flop moves them about as soon as the
       custom clock driver reaches the registers.
     - high
     - Each custom register delays its input past the clock driver's insertion delay.
     - the register bench's hold margin at ff_hot 0.45 and 0.55 V and tt, 20 seeds; the
       benches launch inputs from kit flops
   * - A3
     - READY, moved by a kit flop late in the cycle, cut a write or a read issued at the
       CAL edge short.
     - high
     - EN and WE are gated with READY ahead of the command registers, which take RST_N,
       so RE and WE_PH change only at clock edges.
     - the logic's Icarus test (no access offered while a search starts or runs);
       caledge at ss_cold and ff_hot, an access at every edge around three searches
       (row cal_edge_access)
   * - A4
     - Every always-on mbias stack costs one cell current; four stacks of one that holds
       its VDS would take 1.86 uW at tt.
     - medium
     - The mbias is budgeted at no more than four stacks.
     - power at tt with the mbias current
   * - B1
     - With code units of 0.3/7.5 um the leakage at sf_cold is 0.002 LSB, so the code (0
       or 1) follows the replica's decision offset; at code 1 a '0' read must sink the
       margin current plus a 45 to 59 nA LSB, I_cell over that sum 2.5 to 2.7, where no
       row reads a '0' at sf_cold.
     - medium
     - Judge the '0' read at sf_cold at code 1; move the replica's decision earlier only
       if it fails.
     - margin at sf_cold with read_code = 1, 20 seeds (margin0_mv)
   * - B2
     - Between the hot corner's 0.45 and 0.55 V ends (near 0.51 V at ff, 70 C) the leakage
       sits at a step edge, where replica-to-column mismatch chooses code 1 or 2 and the
       array bank leaves -0.09 or 1.09 LSB.
     - low
     - None: the error is about 11 nA against about 1 uA of margin current there.
     - none in CI; the bank comment no longer claims the trim holds across the range
   * - B3
     - The 5 ns step cap that calib needs at ff_hot with the larger units lengthens calib
       at every corner.
     - low
     - Kept for every corner, because the stop it avoids is not understood; run times are
       recorded from the full run.
     - calib run times in the full run
   * - B4
     - Texts that still give the 9 um switch, the 106 ns settling, codes near 4 and the
       first-cut rule of code 3 to 5 at ff_hot.
     - low
     - Updated with the full run's figures.
     - none
   * - D1
     - The wire estimates assume a 1.8 um cell pitch where the drawn cell is 2.41 um, so
       C_RBL at ss_cold is about 114 fF, not 99 fF, and the worst seed's '1' read lands
       inside the capture flop's setup; the drawn slice does not tile at the column
       pitch.
     - high
     - The slice is drawn at the column pitch (critical and replica columns side by side,
       each bank folded under its column); the wire estimates take their lengths from
       that floorplan.
     - access, margin over 20 seeds (read_mismatch_ss_cold) and patterns at ss_cold on
       the new loads; the floorplan and the macro's area in docs/layout.md
   * - D2
     - D changing in a read cycle swings the write bitlines, which kick RBL by about
       160 mV through their coupling; every bench held D in reads and put the other rows'
       RBL wire to VSS.
     - high
     - The write data reach the bitlines only in write cycles; the column model couples
       RBL to both write bitlines along the rows not drawn.
     - access and patterns with D changing at every launch edge; access prints the RBL
       kick
   * - D3
     - No bench checks that the calibrated code reaches the array's banks; a swapped or
       inverted line passes every row.
     - medium
     - access and calib compare CMPB[3:0] with CODE in every read; linedrv runs codes 5
       and 10.
     - line_code_errors (own row, 0); linedrv's line check
   * - D4
     - The slice's one row takes static levels, so a 15% larger C_RBL leaves it
       unchanged.
     - medium
     - An own row of the slice's configuration on the extracted RWL-to-trip time at
       ss_cold, bounded from the read budget.
     - slice bench rbl_trip_ns (own row of the slice)
   * - D5
     - No clock or output wire at the row level, so CLK-to-RWL is optimistic.
     - low
     - The clock, write-phase, auto-zero and park wire estimates sit in the periphery
       level, and Q carries a pin-and-route estimate.
     - access, patterns and caledge on those loads
   * - D6
     - Three patterns runs stop in ngspice: a PSP device at NaN that ngspice-45 retries
       from the failed iterate.
     - tool
     - None in the project; the three runs stand in the pending list with a 'tool:'
       reason.
     - make patterns-stops: the same three cases outside CI with the 50 ns step cap,
       recorded in docs/stops.md
   * - E1
     - A write still kicks the floating RBL below VSS, so the next '1' read needs almost
       twice the charge.
     - high
     - Each RBL is clamped to VSS by a small NMOS while the write phase is open, driven
       from WE_PH through its own stages; RBLR carries the same device, off during a
       search and parking RBLR at VSS while the search is idle.
     - access and patterns at ss_cold read a '1' right after writing it over a latched
       '0' after a '0' read, and print RBL at RWL's rise
   * - E2
     - A write enable on the latch moves while the written row's wordline is still open.
     - high
     - WR_Q is in series with the latch's clocked pass devices, whose closing stays on
       the clock; the keeper holds whenever the pass path is off.
     - regs at every corner and both supplies; macro and patterns with write-write-read
       and write-read-write while D changes every cycle, the write bitline level printed
       when WWL falls
   * - E3
     - Floating write bitlines settle near mid-rail and the write driver draws crowbar
       current.
     - medium
     - The latch keeps the bitlines driven at the held word.
     - power at tt with 20 us of reads and checkerboard stored
   * - E4
     - The interleaved critical bank does not fit one column pitch.
     - medium
     - The replica column has its own pitch and a bank folded exactly like a column's.
     - the redrawn slice: DRC, LVS, C_RBL of both columns; compensation_bank at fs_hot
   * - P1
     - A CAL pulse of one cycle from a processor's flop falls one clock-to-output after
       the sampling edge, before start rises, so PARK is released for that gap (133 ns
       at ss_cold, where the weak nor3 pull-up held it at 0.174 V); a stronger driver
       or a longer gap would empty RBLR in the code-0 step.
     - low
     - CAL must stay high until the clock falls after the edge that samples it; a
       processor's flop holds it across two rising edges (stated in the interface).
     - calib, macro, patterns and caledge raise CAL across the falling edge after the
       sampling edge
   * - P2
     - PARK and AZ took CAL itself, so a CAL held high after the search kept the replica
       auto-zeroed every high phase, with its sense inverter at its trip, and brought
       back the idle current that the park removes.
     - low
     - AZ and PARK take CAL only until the synchronizer has passed it on
       (CAL and not cal_last).
     - the logic's Icarus bench holds CAL through and after a search and checks that
       the replica is parked and not auto-zeroed (and a copy of the logic with the old
       term fails it)
   * - L1
     - Kit flops' minimum-length masters at ss_cold, 0.45 V with mismatch miss a rising D
       500 ns early; the search loses state.
     - high
     - Each register is two kit latches.
     - search: 20 seeds at ss_cold, CAL from a kit flop; on the mended logic (CI run of
       7602d8e) each ended at the replica's flip, codes 0 to 2 in 2 to 4 cycles
   * - L2
     - Latch-pair paths ran past the cycle at ss_cold with mismatch; searches ended off
       the flip.
     - high
     - Back-off from prev; choices held through a stop; armed; no long stacks.
     - search_paths: 20 seeds, slack at least 65 ns
