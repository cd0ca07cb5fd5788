# Design failures

## Cell and devices

- Write bench, ss_cold: with mismatch a write of 0 took up to 228 ns (target 250 ns). The
  bench changed the data 200 ns before the wordline opened, through sg13g2_inv_1 and
  sg13g2_inv_2, whose FO4 delay at ss_cold is about 63 ns, so WBL was still at 0.22 V
  when WWL rose. The data now lead the wordline by 450 ns, as in the macro cycle (data
  at the clock edge, WWL in the low phase). The worst of 20 seeds is now 62 ns.
- First latch (pull-down 0.3/0.5 um, pull-up 0.15/1 um): nominal hold SNM at fs_hot was
  100 mV, at the edge of the 100 mV nominal target. At 0.5 um the NMOS sits at its RSCE
  drive peak and overpowers the long pull-up, so the trip moves low. The pull-down went
  to L = 0.13 um, its weakest length, and the pull-up to 0.5 um: 161 mV nominal, 144 mV
  worst of 20 seeds.
- measure/snm.py first took the largest gap of each sign between the rotated curves as
  the two lobes. A monostable pair (gain below 1) then gave 45 mV instead of 0, because
  the regions outside its single crossing look like lobes. A lobe now has to be closed
  by the curves meeting at both ends; tests/test_snm.py keeps that case.

## Row periphery and write driver

- Write driver, first cut with 4 um PMOS: against a cell held in the opposite state (its
  pull-down on behind the access device), the high bitline sat 38 mV below VDD at fs_hot
  and 18 mV at tt, over the 20 mV allowed. At fs_hot the slow PMOS faces the fast NMOS
  path of the cell. Both PMOS went to 12 um, and the worst offset is now 10.5 mV, at
  fs_hot.
- macro/bacsub_rowload.sp began with a plain title line. Included in a deck, ngspice read
  that line as a resistor and stopped. The title is now a comment line.
- A skewed WE_PH input pair (PMOS 3.6 um, NMOS 1.2 um), meant to close the write
  wordlines early, changed wwl_close_ns at ss_cold by 3 ns and did not widen the address
  lead that a write survives (5 ns at ff_hot either way), while it cost 9 ns of
  wwl_rise_ns at ss_cold. WE_PH went back to the address pins' inverter pair.
- Open: an address that moves 10 ns before WE_PH falls writes the new row at ff_hot
  (PAW3 and WWL127 rose to the rail; at tt PAW3 reached 99 mV). A 5 ns lead passes at
  ff_hot and tt, and with the address and WE_PH moving together the unaddressed WWL
  stays within 0.1 mV at every corner. The address
  and WE_PH paths through the predecoder have the same depth, so the fix belongs to the
  control timing: WE_PH must fall before the registered address moves.

## Compensation core, sense amplifier and macro benches

- Sense amplifier, first cut (input NMOS 0.6/0.3 um, PMOS 0.15/0.5 um): the DC trip ran
  from 0.118 V (fs_hot) to 0.200 V (sf_cold), under the 0.15 V that the plan allows at
  fs_hot. Halving the input NMOS moved it to 0.127 to 0.212 V. Any sizing keeps about
  +-45 mV between sf and fs, which is the P/N skew itself, so fs_hot stays at 0.127 V
  and its '0' margin is judged by the margin bench.
- '1' read at ss_cold, column bench with the code held at 4: 667 ns from RWL to Q, against
  the 350 ns + 200 ns budgeted. C_RBL is about 100 fF, not 60 fF: the wire estimate is
  46 fF and the 128 read-access drains add about 55 fF. The sense amplifier's input
  stage carries about 1 nA near its trip at ss_cold, so it needs some 80 mV of overdrive
  on a bitline rising at 0.56 V/us. Widening the input stage 4x at the same ratio gained
  50 ns (620 ns). The access bench at ss_cold gives 847 ns from the clock edge, inside
  the 1000 ns row, but the kit flop that captures Q at the next edge misses it (its setup
  time at 0.45 V, ss_cold, is longer than the 150 ns left). Open for the corner work:
  fewer junctions on RBL (shared drains) and a faster first stage.
- Replica auto-zero: the skewed inverter carries 2 to 3 nA at its own trip at tt and
  about 0.3 nA at ss_cold, so in unity feedback on the replica bitline (about 100 fF) its
  time constant is microseconds. The calib bench at tt gives az_settle_ns = 400 ns (first
  phase after reset; later phases 315 and 235 ns) against the 250 ns row, and the
  auto-zero level rises with the code (0.165, 0.186, 0.202 V) because the inverter must
  sink the code current. A scratch run at ss_cold left 10 to 30 mV of drift in the last
  250 ns of each phase and stopped the search at code 3 where the leakage asks for 1.
  Open: the row replica_autozero_settling stays pending.
- Macro bench, first run: `tran 1n` capped the step at 1 ns (1,000 points a microsecond,
  17 ms each), and the run hit its 20-minute limit. A 50 ns cap, leaving the step to the
  truncation error, took the same run to about 4.5 minutes.
- Macro bench: the half-supply level was taken from v(vdd), which the deck did not save,
  so the CAL_DONE check failed and the bench printed no figure although the search had
  finished at edge 5. vdd is saved now.
- Macro bench: the first wwl_glitch_mv window began at the clock edge and caught row 0's
  own write wordline closing (458 mV). The windows now cover each unaddressed wordline
  where it must stay low, and wwl_close_ns reports the closing separately.
- Margin bench: the trip sweep compared Q with a half-supply level made in the transient
  plot, which the DC plot does not see, so every sample failed. The levels are now kept
  in vectors made before the first analysis.

## Currents and power

- C_RBL is 94.6 fF at every corner (currents bench, 100 MHz), against the 60 fF budget.
  The wire estimate alone is 46 fF, the 128 cells add 41 fF, the SA input 4.9 fF and the
  bank 2.7 fF. With it, the '1' read after '0' at ss_cold misses its charge budget:
  (I_mrg + I_code - I_leak) x 400 ns is 15.6 fC at code 0 and 16.8 fC at code 1,
  against C_RBL x V_trip = 17.1 fC, so RBL needs 408 to 437 ns to reach the trip. With
  60 fF it would pass. Open: fewer drain junctions on RBL or a shorter bitline wire. A
  larger margin current has little room, because the '0' read at ff_hot is already at
  I_cell / (I_mrg + I_code) = 3.51 with the estimated code 4.
- I_leak,max at ff_hot is 120 nA with RBL at the trip and 165 nA at VDD, against the
  plan's 10 to 20 nA, because the read stack uses L = 0.3 um for its on-current at
  ss_cold. The replica matches it at every corner, so only the code (about 4 at ff_hot)
  and the bank's range pay for it.
- Power bench, first run: the charge meter on VDD (a current-controlled source into
  1 pF) had only a 1e15 Ohm path at DC, so the operating point put it at 9.5e8 V and
  the differences over the window were lost in the solver's tolerance. The meter now
  starts from 0 V by .ic, and a second average taken from VDD's current samples agrees
  with it within 0.3%.
- Currents bench, first run: every figure was made with let after its analysis and was
  lost when the next analysis made a new plot. The figures are now kept in shell
  variables.

## Logic

- Synthesized control, first transistor run at ss_cold: no flop ever changed state. The
  34 flops' clock pins hung on the one sg13g2_buf_1 that drives CLK, whose edges then
  took about 300 ns, and each flop's own clock inverter switched so late that its master
  latch never opened. The flow now puts a sg13g2_buf_8 on CLK and on RST_N inside the
  netlist (clkbufmap), and ctrl_smoke settles at code 3 in 5 cycles at every corner.
- Start cycle at ss_cold: AZ rose 428 ns after the CAL edge, because it waited for
  cal_sync and three gates, which left code 0 about 70 ns of the 500 ns auto-zero
  phase. AZ now also follows CAL itself (only as a gate on the switch, never into the
  search state) and rises 191 ns after the edge, with the buffered clock like every
  later step.
- read_slang put the module's ports in another order (A, CLK, D, EN, RST_N, WE, ...),
  so the subcircuit's pins no longer matched the RTL. The flow reads the RTL with
  read_verilog -sv, and tests/test_ctrl_netlist.py compares the pin order with the RTL.
- write_spice wrote each kit cell's pins in the order it found them, not the kit's. The
  flow declares every cell with the pin order of the kit's SPICE before writing.
- ctrl_smoke at ff_hot stopped on "timestep too small" a few ns into a source edge,
  with the step grown to 5 ns. Sources through 10 kOhm and 10 fF and the kit's
  wire-load estimate on every net of the netlist (0_5k for 2137 um2) did not cure it:
  three of the ten corner and supply runs still stopped at 0.55 V. With the step capped
  at 2 ns all ten finish, at about twice the run time.
- The testbench's reset check used $isunknown on a concatenation, which Icarus 13 gives
  as 1 for known values. The check reduces the outputs with XOR instead.
- Transients at ff_hot and at 0.55 V stopped with "timestep too small" at clock edges (3
  of 10 patterns runs, and calib at ff_hot at 17.5 us), on nodes inside the stdcells. A
  tolerance of 1e-3, trapezoidal integration, maxord 2, a 20 ns step cap, gmin 1e-10 and
  rshunt each still stopped in the first 4.5 us of patterns at tt, 0.55 V; itl4 = 100 and
  the SPARSE solver in place of KLU still stopped calib at ff_hot.
  Shunt capacitance on every node did it: 10 aF got the patterns run past its first stop
  but not calib at ff_hot, and 0.1 fF (cshunt=1e-16) finished calib at ff_hot with the
  same code, cycles and settling as 1 fF. The configuration keeps 0.1 fF, below the
  wiring of any real node, and the SPARSE solver.
- Patterns at ff_hot (0.45 V) and at 0.55 V (tt, sf_cold): row 0 read back the data of
  row 127, written in the next cycle. At that rising edge the new data reached the write
  bitlines through one flop and the write driver before row 0's write wordline had
  closed through WE_PH, the predecoder and the row driver, and the cell flips in about
  5 ns there. The write data now pass a latch that is open only while CLK is low, so the
  bitlines keep the old word's data across the rising edge and take the new data when
  the write phase opens. The macro at tt keeps 0 bit errors, with row 0's wordline
  closed 44.5 ns after the edge.
- Open: even with 0.1 fF of shunt capacitance, the full run's patterns benches at ff_hot
  (0.45 and 0.55 V) and sf_cold 0.45 V stopped with "timestep too small" on clock edges.
  At sf_cold the first transient stopped at 16.1 us, and the second and third, started
  after `alterparam` and `reset` in the same deck, both at 3.82 us. The same deck cut to
  its first 4.5 us ran clean with this configuration, with 1 fF, with a 1e-3 tolerance,
  with a 0.1 ns first step and with trapezoidal integration. So the stops follow long
  transients and transients after a reset, not one setting. The patterns bench now
  runs two transients instead of three, and the row stays pending with these runs
  named.
- Patterns at ff_hot, 0.45 V, after the benches were regrouped: 8 bit errors, all the '1'
  bits of row 127 read right after row 0 with every other row storing 0. The macro was
  right: Q1 rose 50 ns into the read, and the kit flop captured it at the edge. After the
  read cycle RBL leaks down under the largest leakage, Q1 fell 290 ns after the edge, and
  the sg13g2_dfrbp_1 output fell with it while CLK was still high; the bench read the
  flop 400 ns after the edge. The benches now judge Q itself 10 ns before each capture
  edge (the specification's valid data at the next rising edge) and keep the flops as the
  loads. The access bench still reports whether a kit flop captures the read at ss_cold
  (capture_misses).

## Simulation time and stops

- CI took 41 minutes on 8 cores (252 core-minutes), most of them in the 11 patterns runs,
  against 30 minutes. One run of each bench with 7 to 8 jobs on the 8 cores: macro at tt
  6.6 minutes, power 7.6, calib 4.0 to 5.1 a corner, access 4.9, margin (60 samples)
  10.6, write (40 samples) 1.3, snm (100 samples) 0.8, currents (10 runs) 0.6.
- Where a full-row run spends its time (`rusage all` after the first 6 us of the patterns
  deck at sf_cold, 0.45 V): 1228 time points, 5250 Newton iterations, 145 s, of which
  130 s load the matrix (the 3335 PSP devices), 9 s factor it and 2 s solve it. The time
  is the device count times the iterations; the solver is not the cost.
- Raising the 50 ns step cap to 200 ns, 500 ns and 1 us gained nothing: the edges set
  the steps. The same 6 us with a 1e-3 tolerance took 462 time points and 88 s; with
  trtol = 30 at 1e-4, 654 points and 102 s, and the macro at tt 275 s in place of 398 s
  with access 141.9 ns against 141.45 ns and the write wordline closed after 45.4 ns
  against 44.7 ns. Both make larger steps and more runs stop (below): with trtol = 30,
  4 of the first 9 patterns runs of a full run stopped (ff_hot 0.45 and 0.55 V, fs_hot
  0.45 V, tt 0.55 V), and with 1e-3 patterns at ff_hot 0.45 V stopped or ended its
  search at another code. Neither is used.
- 10 kOhm and 10 fF between each source and its kit buffer changed nothing in speed
  (1228 time points against 1154 with the buffer on the source) and calib at ff_hot
  stopped at 4.0 us with them; the fixture keeps the buffer on the source.
- What is kept: macro and patterns release RST_N at 50 ns and raise CAL at 100 ns, so
  the search starts at the first edge (0.5 us), and the macro's transient is 18.5 us in
  place of 21 us. Patterns keeps one case of each kind: the first transient (other rows
  0) writes FFFF to row 0 and 0000 to row 127, reads row 127 and then row 0, so every
  column reads a '1' after a '0' with the most leakage, then writes 5555 to row 0 and
  reads it; the second (other rows 1) writes 0000 and FFFF and reads row 127 and then
  row 0, a '0' after a '1' with the least leakage. Accesses start at edge 8 (calib found
  codes 1 to 5 at 0.45 V and 2 at ff_hot and fs_hot 0.55 V, and a code K ends the
  search at edge K + 2): 14.5 and 12.5 us in place of two transients of 21 us with
  eight accesses each. The decks of
  macro and power take trtol = 30: at tt the macro gave the same bit errors, code and
  cycles, access 143.7 ns against 142.7 ns, and power 1.428 uW against 1.427 uW. calib with trtol = 30 stopped at tt
  (23.5 us) and ff_hot (21.5 us), and access moved 9 ns (904 against 895 ns) for no time
  saved, so both keep the default.

- With these, the clean-clone CI run took 34 minutes on 8 cores (213 core-minutes)
  against 41: the rows' runs 27.4 minutes, then the planted fault's macro run 6.5
  minutes alone. The patterns runs took 12 to 15 minutes each with 8 jobs on the
  machine, so their two waves fill 26 minutes. signoff starts the runs in the order of
  the rows, so power (7 minutes) starts after calib, near the end. Open: 30 minutes
  needs about 180 core-minutes and a shorter fault run; only faster patterns runs
  give that much, and the larger time steps that make them faster stop more of them.

- The stops explained: with `set ngdebug`, calib at ff_hot printed "non-convergence,
  node xbclk.in is nan" ten times before "Timestep too small" at 3.9979 us. A Newton
  iterate reached a bias where a PSP device returns NaN. ngspice-45 keeps that failed
  iterate after the rejected time point, and in this build (predictor on) every device,
  ngspice's own capacitors included, starts each retry from it; none uses a predicted
  value. So every retry at a step cut by 8 starts again from NaN, and the step falls to
  its floor. An earlier version of this note said that ngspice's own devices use
  predicted values after a rejection; they do not. The node that
  the message names is the first node in the matrix, not the device at fault. The same
  warnings come in the first Newton iterations of each operating point, where gmin
  stepping starts afresh and recovers. A large Newton step on a node of small
  capacitance is what reaches such a bias, so larger time steps stop more runs, and a
  2 ns step cap finished all ten ctrl runs (above) at twice the time.
- Settings tried on calib at ff_hot, which stopped at 3.9979 us: itl4 = 100 stopped at
  the same time; rshunt = 1e12, abstol = 1e-15 and vntol = 1e-7 stopped at 5.5 to 6.0 us;
  trapezoidal integration at 5.02 us; a buf_8 clock driver at 8.6 us. gmin = 1e-10
  finished it (and three of those variants), but not patterns at ff_hot 0.55 V (0.50 us)
  or sf_cold 0.45 V (1.82 us); the KLU solver (NaN in its operating point too) and a
  clock driven through 1 kOhm without a buffer each finished it once. None of these is
  a cure: each only moves the Newton steps. Open: a step cap small enough to keep the Newton steps away
  from the NaN costs about twice the run time, past the CI budget.

- With the custom periphery and the 120-finger replica, 4 of the 11 patterns runs of a
  full run stopped with "timestep too small" (fs_hot 0.45 V at 8.13 us, fs_hot 0.55 V at
  4.07 us, ss_cold 0.55 V at 2.16 us, tt 0.55 V at 2.50 us), each during the search,
  where the replica's large sense inverter and switches move every cycle. calib needed
  a 10 ns step cap for the same replica. patterns at fs_hot 0.45 V with a 20 ns cap in
  place of 50 ns finished with 0 bit errors in about 17 minutes on a loaded machine.
  Open: the 20 ns cap is not yet in the deck, because its effect on the other ten runs
  and on CI time is not measured.
- The planted fault's macro run (read stack gated by Q) stopped with "timestep too small"
  at 10.6 us in the full run, so the fault gave no value and the faults check failed.
  With trtol = 30 and a 20 ns step cap it stopped at 10.0 us; with the default trtol
  (50 ns cap, as the other decks) it ran through with 64 bit errors and the unfaulted
  macro with 0. The macro deck now keeps the default trtol.
- Active power at tt rose from 2.85 to 4.41 uW with the 120-finger replica, and the idle
  figure (leak_uw) from 1.89 to 3.41 uW, in a window that starts 10 cycles after the
  search ends. The likely cause, not yet checked on the waveform: RBLR is left near the
  inverter's trip after the last auto-zero and decays only by the stacks' nA of
  leakage, so the 120 fingers conduct through their trip for tens of microseconds.
  RBLR is now parked at VSS by XCLAMP_R whenever no search can be stepping, and the
  power bench meters the replica, mbias, the columns and the periphery on their own
  supply branches (figures below).

## Stops and run time with the drawn slice

- Every patterns stop of the last full run named the bench's own clock or CAL buffer
  (clk, xin.xclk.net1, xin.xcal.net1). The fixture now drives CLK through 1 kOhm and
  10 fF and every other input through 10 kOhm and 10 fF, with no kit buffer between a
  source and the macro or a launch flop. The stops went on (below), so the change is
  kept for its own sake: the inputs see a real source impedance, and 8 kit cells fewer
  are simulated.
- The stops are deterministic: the same deck and settings stop at the same time to
  the picosecond (caledge at ss_cold at 2.74405 us with and without itl4 = 100, patterns
  at ss_cold 0.55 V at 2.16 us with two different step caps). With `set ngdebug` the
  caledge stop printed "non-convergence, node clk is nan" ten times, as the calib stop
  before it. ngspice passes the last Newton iterate to the OSDI devices as their
  operating point, and after a failed time point that iterate is not reset, so once a
  PSP device returns NaN every retry at a smaller step starts from NaN.
- Settings tried on runs that stop (signoff sim, schematic before the slice was
  extracted), none a cure: a relative tolerance of 1e-3 in place of 1e-4 (patterns at tt
  and fs_hot 0.45 V stopped with the buffered sources and ran through with the resistive
  ones; macro at tt and caledge at ss_cold stopped), step caps of 20, 10 and 5 ns with
  1e-3 (patterns at ss_cold 0.55 V stopped at 1.57, 2.16 and 12.58 us; the 5 ns cap took
  785 s to get there), and itl4 = 100 (patterns at ss_cold 0.55 V ran through, the macro
  at tt stopped at 2.21 us). Every stop came 60 to 250 ns after a clock edge, during a
  search or the accesses that follow it.
- The runs that did finish agree across tolerances: patterns at fs_hot 0.45 V gave 0 bit
  errors and a write-phase lead of 5.13 ns at 1e-3 (485 s) and 5.17 ns at 1e-4 (860 s),
  and at tt 0 bit errors at both. An `option reltol=1e-3` line in a deck's control
  section was tried to run patterns and caledge at 1e-3, and changed nothing: ngspice
  keeps the netlist's options for a circuit already parsed (a test deck took 393 time
  points either way, and 208 with a second `.option` line in the netlist). The full run
  with that line therefore ran every bench at 1e-4, and 10 of the 11 patterns runs
  finished (fs_hot 0.55 V stopped at 1.63 us). Every bench keeps 1e-4, because that is
  the setting whose stops are measured.
- The macro's accesses start at edge 6 in place of 10: at tt the search ends at edge 3
  (code 1), and the bench checks CAL_DONE at its first access. The transient is 15 us
  in place of 19 us, for the row and for the planted fault's run alike.
- caledge, the bench of the design review's A3, first ran three searches 9 edges apart
  over 30 us; at 1e-4 one corner took more than 20 minutes of a core. The searches are
  now 7 edges apart, enough for the codes up to 4 that ss_cold and ff_hot return, over
  26 us (599 s at ff_hot in the full run).
- calib at ff_hot stopped at 17.5 us with the 0.3/7.5 um code units at the 10 ns step
  cap; the deck now caps the step at 5 ns, which finished it with code 2 in both
  searches (section "Compensation bank residual").
- With the 10 ns step cap (which the capture flops need at ff_hot, below), patterns on
  the released deck (signoff sim, extracted slice) gave 0 bit errors in 8 runs and
  stopped at ff_hot 0.55 V (2.03 us), tt 0.45 V (15.02 us) and fs_hot 0.45 V (11.56 us),
  where the 50 ns cap had stopped only at fs_hot 0.55 V. The smaller step does not
  avoid the NaN; it moves it.
- caledge at ss_cold counted 8 writes as partial and then 64 bit errors: its window for
  a write's wordline ended 0.1 us after the next edge, and at ss_cold WWL closes later,
  so the fall was not found and the whole write was judged partial; the tracked data
  then missed those writes. The window now runs 0.4 us past the edge. At ff_hot the same
  bench gave 12 accesses done and 12 dropped as CAL_DONE allows, no partial pulse and no
  bit error.

- Cause of the ff_hot errors in the captured words (design review C3). In the full run
  on the extracted slice, patterns at ff_hot, 0.45 V gave 7 bit errors: the even columns'
  1 of row 0, read after the write of 5555. Q2 was 0.45 V at the capture edge and the
  kit flop took it, then the flop's output fell with Q2 236 ns into the CLK-high phase.
  The flop's own nodes show its clocks right (clkneg at 0, clkpos at 0.45 V) while its
  master node followed the input stage through the closed transmission gate, within one
  time step, to the other state. The same flop alone with that input edge holds its 1
  until the next edge. The run again with the step capped at 10 ns and at 5 ns gave 0 bit
  errors (553 and 649 s for the first transient, against about 420 s at 50 ns). The
  master latch holds through a three-transistor keeper, and with a 50 ns step the
  implicit step's capacitor conductance is far below the keeper's, so the Newton solution
  of the step that moves the input lands on the latch's other state. The errors are of
  the simulation, not of the circuit: patterns and caledge now cap the step at 10 ns.

- With the clamp, the park line, the enabled write-data latch and the floorplan's wire
  loads (commit d87adca), patterns at ss_cold, 0.45 V stopped at 10.05 us with
  "Timestep too small" (trouble with node clk), where the run before these changes
  (1e4ad94, old latch) gave 0 bit errors and RBL 28.3 mV at RWL's rise. ff_hot 0.45 V
  gave 0 bit errors on d87adca. The stop is the ngspice defect above, which moves with
  the circuit; the case joins the 'tool:' runs of the patterns row (docs/stops.md).
- The stand-in for the stopping patterns runs (`make patterns-stops`, a 50 ns step cap)
  gave 0 bit errors at ss_cold, tt and fs_hot, 0.45 V and 7 bit errors at ff_hot, 0.55 V: the even
  bits of row 0's last read of 5555. That is the signature of the capture flop's latch
  carried over in one implicit step at a 50 ns cap (above), not confirmed on this run's
  waveforms, so the stand-in is recorded as a failure.

## Attempts at missed limits

- Read speed at ss_cold (patterns at ss_cold 0.45 V, read_mismatch_ss_cold). Attempt 1:
  the sense amplifier's input stage widened 4x at the same ratio, which gained 50 ns of
  the 670 ns from RWL to Q in the column bench. Attempt 2: the custom access periphery
  (registers, write-data latches, clock driver and line drivers at L near 0.3 um), the
  four-stack mbias with its copied margin switch, the long-L sense amplifier and shared
  RBL contacts (sections below). read_mismatch_ss_cold went from 679 to 1121 ns to 357
  to 497 ns over 20 seeds (margin, signoff sim), the access bench with the full row's
  line loads gives 420.9 ns with the bit captured, and patterns at ss_cold gives 0 bit
  errors at 0.45 and 0.55 V on the captured words (signoff sim). The row was met (477.2
  ns) until the slice was extracted and the code units grew: the full run of 626d99f
  (extracted slice, C_RBL 98.9 fF against 91 fF estimated, code 0 at ss_cold) gave 356.6
  to 566.3 ns, one seed over 550 ns. Attempt 3: the slice's RBL on Metal4 at minimum
  width (bank bus over the gates, via stacks at each tap, the column line and the SA's
  input stub on Metal4) and RBLR on Metal3 took the slice's RBL wiring from 11.7 to
  8.7 fF and RBLR's from 11.3 to 8.0 fF, C_RBL at ss_cold from 98.9 to 96.1 fF and the
  nominal RWL-to-trip time at ss_cold from 263.1 to 255.3 ns (slice bench, extracted,
  `signoff run signoff/bacsub_slice.toml` SIGNOFF PASS). The same 3% on the worst seed
  gives about 549 ns, at the limit. It is in the history (merge 3dbfc5d) and was taken
  back out (9ccb989), because the full configuration could not be run again on it in
  the time left; the row stays unmet.
- Read speed at ss_cold on the drawn floorplan's loads. The wire estimates now take
  the drawn cell pitch (a 308.5 um column, a 37.7 um bank run under it), C_RBL at
  ss_cold is 114.1 fF in the slice bench against 98.9 fF before, and the clock, phase
  and Q wires sit at the periphery level. `signoff sim -j 2 signoff/bacsub.toml margin
  --corner ss_cold --samples 20` (commit d066872, extracted slice) gave 433.7 to
  555.1 ns from RWL to Q, one seed over 550 ns, mean 493 ns. The access bench at the
  nominal seed on the merged circuits (d87adca) gives Q 524.7 ns after the edge (CLK to
  RWL 171.4, RWL to the sense stage 295.0, sense stage to Q 52.3 ns), and adding the
  worst seed's 62 ns over the mean puts Q about 590 ns after the edge, about 410 ns
  before the capture edge against the kit flop's 312 ns setup. So the captured word
  holds with about 100 ns to spare on this estimate, while read_mismatch_ss_cold stays
  unmet by 5 ns. The row has its three attempts above; it stays in signoff/pending
  with this figure, and no fourth attempt was made.
- replica_autozero_settling. Attempt 1: 40 fingers of the column's first stage, 514 ns
  at ss_cold. Attempt 2: 120 fingers with 8 um switches, 397 ns. Attempt 3: the
  three-stage switch driver, 169 ns, and with the column's new first stage 106 ns at
  ss_cold, 30.2 ns at sf_cold, 16.1 ns at fs_hot and 9.7 ns at ff_hot (calib, signoff
  sim). Details under "Replica auto-zero".
- compensation_bank (margin.bank_residual_lsb, 20 seeds at ff_hot and fs_hot). Before
  the attempts: 0.26 to 1.59 LSB at ff_hot (3 outside) and 0.07 to 1.54 LSB at fs_hot
  (13 outside). Each attempt was run with `signoff sim -j 2 signoff/bacsub.toml margin
  --corner ff_hot --samples 20 --out build/signoff/aN_ff` and the same with fs_hot
  (aN_fs). The causes are under "Compensation bank residual".
  1. The replica's auto-zero PMOS switch from 9 to 22 um, which moves the decision point
     from 4 nA above the replica's leakage to 2 nA below it. ff_hot 0.26 to 0.65 LSB
     (met), fs_hot -0.77 to 1.54 LSB (6 outside).
  2. Code units from 0.15/10 um to 0.15/7.2 um (LSB 33 to 46 nA at ff_hot, 9.3 to
     12.8 nA at fs_hot), so that the leakage sits mid-step (2.6 and 3.5 LSB), and the
     switch at 18 um, which puts the flip at the leakage. ff_hot 0.25 to 0.64 LSB (met),
     fs_hot -0.61 to 1.49 LSB (2 outside). In one outside seed the replica's m = 4 unit
     was 4 nA weaker than the column's, in the other the replica leaked 3.7 nA less
     and its bank gave 3.7 nA more.
  3. Code units of 0.3/7.5 um with the 18 um switch: LSB 79 nA at ff_hot and 29 nA at
     fs_hot, 1.5 LSB of leakage at both, code 2. ff_hot 0.43 to 0.61 LSB and fs_hot
     0.40 to 0.60 LSB: met. This design is kept.
- patterns runs that give no figure (ngspice stop): the solver settings above are
  attempts at the simulation, not at the limit. With the custom periphery, patterns at
  fs_hot 0.45 V stopped at 8.13 us, 126 ns after a falling CLK edge (signoff sim), where
  the run before it had finished.
- CI time (30 minutes on 8 cores), three attempts: the shared fixture with the search at
  the first edge (37.5 minutes in a full run), then patterns cut to one case of each
  kind from edge 8 with trtol 30 in macro and power (34 minutes, clean-clone CI run),
  then the macro from edge 6 and a relative tolerance of 1e-3 for patterns and caledge
  in the decks' control sections, which ngspice ignored (above). With the drawn slice,
  caledge and the 5 ns step cap of calib, the full run took 50 minutes (spec 2555 s,
  faults 462 s). The patterns runs are about 60% of it; a tolerance of 1e-3 in the
  netlist would roughly halve them, and the stops it brings are not measured yet.
  The clean-clone CI run of d87adca (clamp, park line, enabled latch, floorplan's wire
  loads, a patterns transient 1 us longer, regs at every corner) took 54 minutes (rows
  2684 s, the planted fault's macro run 537 s), against 56 minutes before, and a second
  clean-clone run of 74a892f, with the same circuits and figures, 58 minutes (rows
  3007 s, fault 446 s); no fourth attempt at 30 minutes was made. With the model, the
  logic's bench and reset test, the flow and two more planted faults, the clean-clone CI
  run of 253daad took 64 minutes (rows 3300 s, the three faults 509 s). The model bench
  adds about 6.5 minutes of one core and its fault the same again, the flow about 70 s.

## Read path at ss_cold

- Read time, first measured: 679 to 1121 ns over 20 seeds (790 ns nominal at code 0),
  against 550 and 450 ns. The bench took the time from the wordline source, 66 ns
  ahead of RWL127 itself (the kit buffer at ss_cold); read_ns now starts at RWL127's
  50% point, and the bench prints the split: old wordline closed (93 ns in), RBL at the
  trip, first stage at half supply, Q at half supply. Nominal from RWL: 724 ns, of which
  476 ns to the trip, 170 ns in the first stage and 78 ns in the output stage.
- Margin current at ss_cold: the margin switch (1/0.13 um) dropped 0.24 V at 39 nA,
  which left the mirror device 33 mV and cost 28% of its current (ratio 6.25 where the
  mirror alone gives 4.48). A 2/0.5 um switch in two fingers and a copy of it in the
  mbias diode's branch (14 switches at the same current density) make the diode and the
  margin device see the same VSD, so the switch no longer sets the ratio.
- The mbias stack sits at 87 mV at ss_cold and 151 mV at ff_hot against trips of 180 and
  161 mV, so the margin current follows the cell less at ss_cold. A wider diode lifts
  the stack but lifts ff_hot past its trip faster: with the copied switch, diode 13, 28
  and 56 units gave ss_cold/ff_hot ratios of 1.01, 1.07 and 1.09, while the narrow
  diode spread the corners from 3.56 (sf_cold) to 5.35 (fs_hot). 56 units with a 4-unit margin
  device keeps every corner between 3.36 and 3.83 at both supplies. A loop that holds
  the stack at the trip was rejected: an NMOS cascode needs MBIAS above the 0.17 V stack
  node, where the diode leaves 0.10 V at ss_cold, and a follower-driven PMOS puts a pole
  of tens of microseconds on MBIAS that the margin switches' coupling would upset.
- Four mbias stacks (m = 4) in place of one, at 3.9 uA at tt (1.7 uW), halve the stack's
  mismatch, which sets the spread of every column's margin current at once.
- Shared RBL contact of mirrored cell pairs (the read access drain at half the kit's
  two-finger drain): C_RBL 95.2 to 87.4 fF at tt.
- Sense amplifier: three skewed inverters after the first stage gained nothing (466
  against 465 ns), because each stage is slow at ss_cold. A 0.6/0.3 um output PMOS took
  the output stage from 52 to 31 ns, and a 1.2/0.3 um one slowed the first stage more
  than it gained. The first-stage NMOS at L = 0.5, 0.7 and 1.0 um (PMOS 1.2/0.5 um to
  hold the trip) gave 429, 417 and 410 ns: the long NMOS carries about 3x the current of
  L = 0.3 um at the trip at ss_cold (RSCE), which lowers the trip and shortens the first
  stage from 116 to 92 ns. Widths 0.6 and 0.9 um were slower. L = 1.0 um stopped the
  power bench at tt on "timestep too small" at 3.7 us, in the search; L = 0.5 and 0.7 um
  ran it through (2.88 uW), so the NMOS is 1.2/0.7 um. The input adds 3.9 fF to RBL. The
  trip spans 139 to 195 mV over the corners, inside 130 to 210 mV.
- Margin bench with the new read path: one seed at ss_cold (code 3) stopped on
  "timestep too small" at 555 ns of the '1' read, with RBL at rest. The two read
  transients now cap the step at 5 ns in place of 10 ns; every run of 20 seeds at
  ss_cold (codes 0, 2 and 3), ff_hot and fs_hot finishes.
- Result at ss_cold, 0.45 V: 417 ns nominal and 357 to 497 ns over 20 seeds at code 0,
  379 ns nominal and 326 to 447 ns at code 3, 336 to 461 ns at code 2 (the code the
  calib bench's search now returns there). The ratio is 3.42 at ff_hot, under the 3.8
  first aimed for, because the timing needs I_mrg near 65 nA at ss_cold and the ratio
  follows the corners only within 10%. The '0' read at ff_hot keeps 123.7 mV of margin
  over 20 seeds.
- Line drivers: a NAND and four inverters a line, tapered from 4 fF of RE load to the
  line. With RE from a kit sg13g2_buf_2 (RE edges of 50 ns at ss_cold) CMPB3 took 60 ns
  on and 86 ns off. The bench now drives RE through a two-inverter stand-in for the
  custom register's output stage (11 and 8 ns edges): 42 and 48 ns. NAND devices of
  1/1.2 um in place of 0.6/0.6 um took the off edge from 54 to 48 ns at 23 fF of RE
  load.

## Access registers and clock driver

- First clock driver, one large inverter on the pin for CLKIB and CLKI as its inverse:
  at ss_cold CLK to Q was 84 to 87 ns against 80 ns, and the data latch closed after the
  data register's Q started to move (lead -9 ns). The register's slave pass gate opens
  on CLKIB, a whole stage before CLKI closes the latch. CLKIB now has three stages and
  CLKI two, sized so that the phases cross within 2 ns, and every closing is taken at
  the later phase.
- The kit buf_2 drives the CLK pin slowly at ss_cold (10-90% in 26 ns with the four
  launching flops alone), and each 0.6 um2 of gate on the pin adds about 10 ns to its
  fall from 50% to 10%. With the large inverter and the WE_PH gate on the pin the latch
  passed new data 124 ns after CLK fell. The pin now sees two small receiving gates (N
  at L 0.5, P at L 0.2), and WE_PH is gated from the first CLKIB stage.
- The falling edge stays about 12 ns slower than the rising one, because the receiving
  PMOS conducts only once the pin is below about 10%. With a pass gate and two inverters
  the latch took 92 to 100 ns. The data are now inverted ahead of the pass gate, so the
  output stage follows it directly, and that inverter supplies the pass gate's current:
  77 ns. The CLKI driver's PMOS trades the two edges (9 um gave 2.5 ns less CLK to Q and
  2.5 ns more latch time than the 6 um kept).
- Hold: two long-L inverters in front of the master gave 2.2 ns of hold margin at
  ff_hot, 0.55 V (the kit flop moves its Q 1.8 ns after CLK, the clock closes 2.2 ns
  after it). Four stages give 7.7 ns (7.4 ns worst of 20 seeds) and cost 35 ns of setup
  slack at ss_cold, where 464 ns remain.
- Reset registers: the output stage for RE's 40 fF sits on the slave node, and through
  the dff's 0.9 um slave pass gate RE's Q fell 76 ns after CLK at ss_cold. The two reset
  registers have a 1.8/0.9 um slave pass gate, which adds little clock load, and every
  register's Q now follows CLK within 75 ns.
- Bench: a failed meas keeps its last value, so at ss_cold the hold margin at edge 4,
  whose launched input arrives after the transient ends, printed -815 ns from edge 3's
  value. Hold and setup are now taken at edges 1 to 3 only. Q sampled 150 ns after
  the edge flagged false capture errors once CLK to Q passed 90 ns; it is now sampled
  220 ns after the edge.
- The ff_hot 0.55 V run stopped with "timestep too small" at 2.0 us (xbclk.net1) with a
  5 ns step cap; with 2 ns every run finishes, in about 40 s.
- Note: with the delay stage bypassed the register still captured the old bit at
  ff_hot, 0.55 V, so its own hold time is below zero and hold_margin_ns, taken from the
  clock's 50% point, is conservative.
- Open: benches/fixture.sp puts 16 capture flops and the control logic's flops on the
  same buf_2 CLK net, against four launching flops here, so the pin edge there is slower
  and CLK to Q and the latch time at ss_cold will be longer in the row benches.

## Write data path

- After the wire estimates moved to the drawn pitch, the row is 116.6 um and
  c_wordline 23.3 fF. The regs bench still put 2*c_wordline (46.6 fF) on each clock
  phase and gave 84.5 ns of CLK to Q and a data_latch_lead of 20.1% at ss_cold, 0.45 V
  (signoff sim regs, schematic). The clock phases now carry c_clock (23.3 fF), the
  periphery's own estimate: 79.5 ns and 22.6%. The slowest register is D0, whose Q
  drives the latch input and a c_wordline wire. Its margin to the 80 ns row is 0.5 ns,
  and any load added on CLKI, CLKIB or a register's Q will use it up.
- The latch's pass path is a clocked transmission gate on D_B in series with one on
  WR_EN and WR_ENB. Each enable device is twice its clock device, so the clock load did
  not change. The series pair raised the pass time from CLK falling to the latch
  output from 81.9 to 90.4 ns at ss_cold, 0.45 V, well within the 500 ns write phase.
- The regs bench toggles D0 at every edge, and WR_Q is 1 in cycles 1 and 3, so D0 wrote
  the same bit in both write cycles and no write moved the latch. A second data bit
  (D1 = 1 0 0 1 in cycles 1 to 4, from a kit flop toggled by D0) now shows the pass in
  cycle 3. D0 and D1 both change in read cycle 2, in opposite directions, and neither
  latch output moves by more than 0.15 mV at ss_cold or ff_hot, at either supply.
- macro bench, first cut of the clamp figure: the highest RBL from CLAMP reaching 90%
  to its fall gave 429 mV at tt, because a read of '1' leaves RBL high and the clamp
  starts from there. The bench now prints how far the write bitlines kick RBL below VSS
  under the clamp (0.8 mV at tt) and RBL as the clamp lets go (0.8 mV).
- macro with the planted read_stack_gate fault at tt: 60 bit errors (the 15 columns of
  schematic cells, four reads each), but the access measure waited for Q1 to fall in
  the last read, which the inverted word never does. signoff voided the run, and the
  fault would have given no figure. Each Q is now timed at its first crossing after
  the edge.
- Clamp driver, first cut (P 1.2 um in the first stage, N 0.6 um in the second): at
  ss_cold, 0.45 V, CLAMP fell below 10% 73.8 ns after CLK, which is 0.9 ns after RE's
  Q reached 50% (0.6 ns after at ff_hot, 0.55 V). RWL follows RE through the row
  decoder, about 156 ns after the edge at ss_cold, so RBL was still released in time,
  but with no margin against RE. The release is timed by the first stage's P and the
  second stage's N. With 2.4 and 1.8 um, CLAMP fell 63.9 ns after CLK at ss_cold, 9.0
  ns before RE's Q, but 0.7 ns after it at sf_cold, 0.45 V, where the slow NMOS sets
  both WE_PH's fall and CLAMP's. A 3.6 um N gained 0.7 ns there: CLAMP now falls with
  RE's Q at sf_cold (0.015 ns after it) and 0.15 to 9.1 ns ahead of it at every other
  corner and supply (signoff sim regs, schematic). In the macro at tt it falls 23.4 ns
  before RWL rises. Releasing earlier would mean taking CLAMP from PHASE_B and loading
  WE_PH's own path. The clamp device in the sense amplifier is unchanged.
- Note: in the macro bench (signoff sim macro, extracted slice) CLAMP falls below 10%
  90.9 ns before RWL reaches 50% at ss_cold and 9.5 ns before it at ff_hot, and RBL
  starts the read after a write at 29.5 and 14.9 mV. At ss_cold the falling WBLB still
  pulls RBL 61 mV below VSS under the clamp (1.0 mV at ff_hot), and RBL is back within
  0.6 mV of VSS when the clamp lets go. The dip is set by the drawn 0.3/0.3 um clamp
  device and ends inside the write phase, so it was left.

## Replica auto-zero

- The old settling figure could not fail: it took the last time RBLR was 2 mV from its
  own value at the end of the pulse. measure/az_settle.py now judges each auto-zero
  phase against the static auto-zero level of the same replica at the applied code
  and prints the error at the end of the phase. On the one-finger replica the first
  run of it gave 678 ns at ss_cold, with phases ending 2 to 4 mV from their level.
- The first runs of the new measurement also counted two pulses that are not preset
  phases. CAL rises as CLK falls, so AZ (gated by CAL) pulses for 12 to 116 ns before
  the search. At the stop edge AZ stays high until the running flop falls, which at
  ss_cold is 360 ns, past the fall of CLK. A phase now has to start while CLK is high,
  contain the fall of CLK and contain no rise of CAL_DONE; the others are listed.
- 40 fingers of the column's first stage, with the old switch (0.5 um at L = 0.13 um)
  and its one-inverter driver: 514 ns at ss_cold, 33 ns at tt, 113 ns at sf_cold and
  15 ns at fs_hot. At ss_cold a finger carries 0.68 nA at the trip, and its own gate
  and drain capacitance set a time constant of about 40 ns that more fingers cannot
  beat; with the 46 fF wire the loop's time constant was 100 ns.
- 120 fingers with 8 um switches at L = 0.5 um: 397 ns at ss_cold. Three causes showed
  on the internal nodes. X sits at a rail after an evaluation and its charge reached
  RBLR only slowly, because the switch has 0.27 V of gate drive at the trip, so RBLR
  overshot by 7 to 12 mV. The driver of the PMOS switch (L = 0.13 um) took about
  200 ns at ss_cold, so the PMOS's charge arrived in the middle of the phase. The
  switch gates on AZ slowed the control's nor2b_1 from 92 to 150 ns (10 to 90%).
  Three driver stages at L = 0.3 and 0.5 um with 10 ns edges, opening the NMOS before
  the PMOS, gave 169 ns at ss_cold.
- Kept: 120 fingers (shared drains), 8 and 9 um switches, the three-stage driver and
  three output stages. calib gives az_settle_ns 28 (tt), 150 (ss_cold), 8.3 (ff_hot),
  84 (sf_cold) and 16 ns (fs_hot), every phase within 0.62 mV of its static level at
  its end; codes 1, 4 then 3, 4, 1 and 6 against code_static 1, 1, 4, 1 and 5. The
  sense inverter draws 120 times a finger's current while AZ is high, 19 uA at
  ff_hot, during a search only.
- Decision at ss_cold: with one output stage both searches ended at code 6 against a
  static code of 1. AZ falls 240 ns before the sampling edge there and the search
  flop's clock comes 143 ns after it, while a kit flop needs a rising D 312 ns before
  its clock. REP_Q therefore has to be high within about 70 ns of the release, and
  X moves only a few mV a code in that time. Three output stages (the first of four
  first-stage fingers) make REP_Q a logic level and bring the searches to codes 4 and
  3. The rest needs a longer evaluation from the control timing, which is not in the
  replica.
- Open: the two searches at ss_cold end at codes 4 and 3. RBLR and X follow the same
  traces in both to 0.01 mV; REP_Q does not. For code 3 it rose 295 ns before the
  search flop's clock in the first search (too late for the 312 ns it needs) and in
  the auto-zero phase, 594 ns before, in the second. While AZ is high X sits within
  1 mV of the output stages' trip, where their internal nodes move slowly at ss_cold
  and still carry the previous cycles, and at ss_cold the flop captures that state
  rather than the evaluation. A longer evaluation in the control timing removes both
  effects.
- 16 reference copies held in auto-zero and 16 released, each a whole replica with
  the slice's stacks and a bank, added about 830 transistors and took the ss_cold run
  to 10.5 minutes. They were replaced by DC sweeps of the same replica after the
  transient, with its AZ and code lines forced through 1 mOhm paths that stay at
  1e15 Ohm in the transient. The reference is then the very instance that settles,
  with its own mismatch.
- With the larger replica calib at ff_hot stopped on "timestep too small" in three of
  four runs with the 20 ns step cap (at 3.5, 7.1 and 8.1 us). A 10 ns cap finished it
  in 7.8 minutes with the machine loaded; 5 ns took 10.5 minutes at ss_cold.
- RBLR's wire: macro/bacsub_column.sp puts a full bitline (46 fF) on RBLR. The replica
  needs the column's leakage and junctions, which its 127 stacks bring, and not the
  column's length: 119 of its stacks sit in bacsub_replica beside its sense amplifier,
  and only the slice's eight stacks are in the array. Its wire is the run from the
  slice to the replica block. The figures above carry the full 46 fF. Without it, in
  a scratch bench of the kept replica with the ss_cold timing of calib, the worst phase
  settled in 166 against 170 ns and the decisions did not change, because the
  inverter's own 120 fingers now hold most of RBLR's capacitance.

## Crossings

- calib at ff_hot, 0.55 V (`make crossings`) stopped on "timestep too small" at 3.50 us,
  on the rising clock edge inside the clock's sg13g2_buf_2 (xbclk.net1), and gave no
  figure. It is the same numerical stop as the others at ff_hot and 0.55 V, not a
  circuit fault. Capping the step at 5 ns in place of 10 ns finished the run (code 2
  in both searches, code_static 2, 4 cycles, az_settle_ns 5.94) in 8.4 minutes. 10 kOhm
  and 10 fF on the clock source only moved the stop to 5.31 us, and 1 fF of cshunt
  stopped at the same 3.50 us. Fix: the 5 ns cap in the calib deck, at the cost of run
  time at the cold corners.
- margin at ss_cold, 0.45 V: the trim ended at code 0 and the array bank alone left
  -0.0093 LSB on RBL, under the 0 that the row compensation_bank asks at its hot
  corners. At code 0 the residual is minus the leakage (0.026 nA against a 2.78 nA
  LSB), and REP_Q rose at code 0 on about 0.14 mV of leakage signal, so the trim's
  choice between code 0 and 1 is arbitrary there. Both leave RBL within one LSB of
  balance. No fix in the circuit; the row stays at ff_hot and fs_hot, where leakage
  sets the code.

## Slice layout

- First DRC of the column: the shared RBL and RBLR contact pads (0.21 by 0.29 um) and the
  replica's drive-gate pad were under the 0.09 um2 minimum Metal1 area (M1.d). The pads
  were widened, and the replica's VDD line moved 10 nm so that its via keeps 0.01 um of
  Metal1 around it.
- Margin strip: the first slot's contacts sat 0.09 um from the first gate (Cnt.f, 0.11).
  End-slot contacts are now placed 0.15 um from the diffusion's end, which leaves 0.11 um.
- Wires that ended on a via (the RBLR bus on the replica's margin riser, the column's VDD
  line on the bank rail) broke the endcap rules M3.c1, M2.c1 and V2.c1. Each such wire
  now runs 0.05 um past its via.
- Sense amplifier: the RBL poly contact sat 0.12 um from P1's diffusion (Cnt.e, 0.14). It
  moved 50 nm down, and its Metal1 pad was widened in x to keep 0.21 um from the X wire.
- The six cells with tied wordlines are interchangeable, so the extraction named their
  latch nodes by position and a bench could not set them with .ic. Each latch node now
  carries a label with its schematic name (xc1/q), which the extraction keeps.
- Slice bench: a figure computed after the first analysis was lost when the next
  analysis made a new plot ("no such variable"). Every kept vector is now made before
  the first analysis.
- With bacsub_cell and bacsub_mbias listed as cells, signoff judged slice_margin "on the
  schematic" and failed it, because neither block is drawn. Including their files in the
  deck instead failed in ngspice: a block file opens with a plain title line, and
  bacsub_mbias's title was read as a B source. The deck now runs through
  benches/slice_deck.py, which inlines both blocks with their titles made comments.
- Bank interleave, first order: the pairs alternated column-first and replica-first by
  pair index, so every pair of bit 3 was column-first and each bit's two centroids were
  one pitch (0.88 um) apart. The order now alternates within each bit, and bits 1 to 3
  have one centroid for both banks.
- After that reordering the sense amplifier's RBL riser came 0.02 um from a replica
  unit's Metal2 pad (M2.b). The riser now passes the replica stacks in a gap found from
  the unit positions and turns under the column's bottom edge.
- Extracted '1' read at ss_cold: RBL reached the trip 287 ns after RWL0, against 222 ns
  on the schematic, though C_RBL grew only 12%. MRG_ENB fell 40 ns later than on the
  schematic, because its M3 bus ran the whole 37 um row (9.5 fF) while only the column's
  margin strip at the left end uses it. Each gate bus now ends at its last tap: MRG_ENB
  carries 2.7 fF, the slice's wiring fell from 157.5 to 136.5 fF and the read takes 261 ns.
- Open: the extracted C_RBL is 98.8 fF at tt against 91.3 fF estimated, mostly from the
  bank's 29 um RBL bus. Two rows of units that face one RBL bus would halve that bus.
- Writing the replica as eight stacks (XRA0 to XRA7) removed the device xs.xra that
  benches/currents.sp probed for i_rep, and the extraction renumbers every device of the
  slice. The currents bench now measures one ordinary column, whose cell, bank and sense
  amplifier are the slice's, and scales the replica's 119 stacks by 127/119 for the
  slice's 8 at the same bias; a C-only extraction leaves the DC currents unchanged.
- In a scratch copy of signoff/bacsub.toml with the slice's layout key, the margin
  bench stopped at ff_hot on ".ic syntax error". signoff renames a probe into an
  extracted cell (xs.xc0.q to xs.xc0_q) only where the deck instantiates that cell
  itself, and benches reach the slice through xcol0 in macro/bacsub_column.sp, so
  v(xcol0.xs.xc0.q) named no node. access, calib, margin and row_data now name the
  slice's latch nodes as the extraction does (xcol0.xs.xc0_q), so these benches need
  the extracted slice and no longer run with --schematic.
- Clamps at the column's top end, first DRC: the gate pads' Metal1 was under the area
  minimum (M1.d) and 0.09 um from the drain pad (M1.b), then met the drain pad at a
  corner with no endcap (M1.c1). The pads were made 0.21 by 0.43 um, the drain pad
  narrowed to 0.21 um, and the gate pad kept 0.05 um below its contact.
- Slice at the column pitch, first DRC: the n-well ties had 0.1 um of N-well around
  them (NW.e, 0.24), pSD came 0.18 um past the units' and margin strips' diffusion where
  a PFET gate needs 0.30 (pSD.i), and the column ends' Metal1 bar was 0.10 um wide
  between the two columns (M1.a). The well, the implant and the bar were widened.
- The clamp under the sense amplifier sat with its source contact 0.10 um and its
  diffusion 0.03 um from N1's gate (Cnt.f, Gat.d). It moved 90 nm down.
- The sense amplifier and clamps, 36 um below the cells' ties, broke the latch-up rule
  LU.b (an NMOS at most 20 um from a substrate tie). A substrate tie now runs under the
  clamps on both columns' VSS lines.
- The bit 1 and bit 0 straps, which serve one gate line each, were below the Metal2 area
  minimum (M2.d). Each strap is now at least 0.6 um long.

## Compensation bank residual

- The residual stays between 0 and 1 LSB exactly when the replica and the column need
  the same code, that is when the column's leakage over its LSB and the replica's
  (with its decision offset) fall in the same step. The split below comes from the
  margin deck's own samples, rerun with both bitlines held at the column SA's trip.
- Before the changes the column needed 3.60 LSB at ff_hot and 4.81 LSB at fs_hot
  (120.3 and 44.7 nA of leakage, LSB 33.4 and 9.3 nA). The replica flipped only 4.2 nA
  (ff_hot) and 4.6 nA (fs_hot) above its leakage. The auto-zero switches left -0.4 mV
  on RBLR at release, and the sense inverter's Miller load makes RBLR about 5 pF in the
  evaluation (1.26 mV in 465 ns on 13.8 nA at ff_hot), so the 2 fC needed 4 nA over
  the evaluation. At fs_hot that is half an LSB, and even the nominal replica chose
  code 6 where the column needed 5 (1.19 LSB).
- Over seeds the replica's and the column's leakage differed by up to 10.6 nA at ff_hot
  (125.4 against 114.8 nA) and the two banks by up to 8 nA at the trimmed code. The
  kit draws one width and one length for a device with m, so an m = 4 unit of 0.15 um
  carries the whole 4 nm width error (2.7%). At fs_hot each term was 2 to 4 nA against
  the 9.3 nA LSB. The column's trip against the replica's auto-zero level (160.6
  against 161.5 mV at ff_hot) moved the currents by less than 1 nA.
- The unit width sets the ratio of the two corners: at 0.15 um the narrow PMOS gives a
  quarter less current at fs_hot, relative to ff_hot, than at 0.3 um (LSB 9.3 against
  33.4 nA at 0.15/10 um, 21.9 against 59.8 nA at 0.3/10 um). Only with the wider unit
  can one LSB place both corners mid-step. 0.2/9.6 um put fs_hot at 3.09 LSB.
- With the kept units the trimmed code is 2 at ff_hot and fs_hot, and 0 or 1 at the
  cold corners and tt, where the leakage is a small part of an LSB (2.1 nA against
  33 nA at tt). The decision point moves with the corner, and at tt the replica now
  flips at code 0 with 2.1 nA of leakage left, which the 277 nA margin current covers.
- The other rows with the kept units and the 18 um switch (signoff sim, schematic):
  sense_margin_0 at ff_hot 119.5 mV and sense_margin_1 270.9 mV worst of 20 seeds,
  read_mismatch_ss_cold 308 to 484 ns (293 to 477 ns before, codes 0 and 1 in place of
  0 to 5), cell_to_margin 3.34 to 3.84 at both supply ends. calib gives cycles 2 to 4
  and codes 0 to 2 at tt, ss_cold, sf_cold and fs_hot, with az_settle_ns 30.2, 139.6,
  29.9 and 16.3 (106 ns at ss_cold before, from the wider switch's load). CMPB3 takes
  42 ns on and 51 ns off at ss_cold on 16 of the larger banks (linedrv).
- calib at ff_hot with the kept design stopped with "timestep too small" at a clock
  edge of the second search (17.5 us, xbclk.net1). The 9 um switch stopped at 19.0 us
  and 0.3/7.6 um units at 4.0 us, while the design before the attempts runs through.
  The same deck with the step capped at 5 ns in place of 10 ns finished: cycles 4 and
  code 2 in both searches, code_static 2, az_settle_ns 9.7. Open: calib needs the 5 ns
  cap at ff_hot, as the other stops in "Simulation time and stops".


## Clamp, park and write bitline kick

- calib, first run with RBLR parked (tt, `signoff sim signoff/bacsub.toml calib --corner
  tt`, extracted slice): az_settle_ns 706730 (extrapolated) with every phase 10.5 mV above
  its static level, and no static flip up to code 15. The transient was right. The
  static operating points after it ran with the idle search logic holding PARK high, so
  XCLAMP_R pulled the auto-zero level 10.5 mV low and held the released RBLR at VSS.
  calib now forces PARK low through its own 1 mOhm path in the operating points (1e15 Ohm
  in the transient), as it forces AZ and the code lines. The same run then gave 33.6 ns
  and code_static 1.
- The first step of a search now starts RBLR from VSS, and at ss_cold its phase is the
  slowest: 201.8 ns against 158 and 176 ns for the later ones (139.6 ns before the park,
  when RBLR was left near the trip). calib, extracted slice, searches from reset and
  after a reset pulse:

  | Corner | Codes | Cycles | az_settle_ns | code_static | line_code_errors |
  |---|---|---|---|---|---|
  | tt | 0, 0 | 2, 2 | 33.6 | 1 | 0 |
  | ss_cold | 1, 1 | 3, 3 | 201.8 | 1 | 0 |
  | ff_hot | 2, 2 | 4, 4 | 10.35 | 2 | 0 |
  | sf_cold | 0, 0 | 2, 2 | 33.4 | 1 | 0 |

  The replica and the timing of PARK are unchanged, because every row holds. The slew
  from VSS leaves 48 ns of the 250 ns at ss_cold.
- access with D launched at every edge (ss_cold, extracted slice): the first deck, with
  the search at edge 2 and 34 us of transient over its two runs, took 8.6 minutes of one
  core. The toggling data registers, latches and write driver cost about half as much
  again for each microsecond. The search now starts at edge 0, as in the macro bench,
  and the reads at edge 10. That gives 30 us and 7.6 minutes.
- The write bitlines still swing in read cycles, about 670 ns after the edge at
  ss_cold, because the write data latch opens at every CLK fall. access at ss_cold gives
  an RBL kick of -129.7 mV where WBLB falls during the '1' read after a '0', and +94 to
  +101 mV where it rises. The falling kick comes about 150 ns after Q has risen (520.9 ns)
  with RBL near 0.42 V, so RBL stays above the trip and the capture flop takes every
  bit. A read still short of the trip at that time would lose it. Open until the latch
  passes data in write cycles only.
- Write of a '1' over a latched '0', then the read of that '1' at once (access,
  ss_cold): the clamp holds RBL through the write, and RBL is at +28.5 mV when RWL127
  rises, lifted by the bank's current after the clamp lets go. That read is the slowest
  of the deck at 526.8 ns from CLK to Q, against 520.9 ns for the '1' read after a '0'.
  Both were captured.
- power with the 20 us of reads in the same deck: 39 us of transient took 10.7 minutes of
  one core, and cut to the search from edge 0, two write and read pairs and the reads
  right after the idle cycles, 8.9 minutes. One pair in place of two took 8.2 minutes
  and gave 2.54 uW against 2.91 uW, because its read follows no other read, so only half
  of the columns' RBLs move. The reads now run in their own deck (power_reads), outside
  the rows, and power keeps the two pairs and the idle cycles.
- Power with RBLR parked, at tt, extracted slice (`signoff sim signoff/bacsub.toml power
  --corner tt`, 3.5 minutes, and `... power_reads --corner tt`, 7.5 minutes). The idle
  cycles follow the last read at once, and RBLR sits at 0.09 mV in them.

  | Branch | Idle (uW) | 20 us of reads (uW) |
  |---|---|---|
  | mbias | 1.744 | 1.744 |
  | replica (sense inverter and stacks) | 0.013 | 0.013 |
  | columns (cells, write drivers, banks, sense amplifiers) | 0.042 | 1.213 |
  | periphery, clock and row drivers | 0.139 | 0.304 |
  | total | 1.939 | 3.276 |

  power_uw is 2.912 uW over the two pairs (2.942 uW over four pairs in the first run of
  the split deck). The last two cycles of the reads take 3.291 uW, so the write
  bitlines, still driven in every cycle, draw no crowbar current after 18 us.

## Control logic on the stock flow

- With a fifth of the 1.486 ns period as output budget, the slow corner's setup slack
  was -0.27 ns, and with a tenth it was -0.06 ns, on the path from cal_last through the
  ready gating to WR_NEXT. The flow's repair could not shorten it. The path starts
  behind 0.36 ns of clock tree (three sg13g2_buf_2 levels for 12 registers under the
  fanout limit of 8), and neither sg13g2_buf_8 in the tree, a tighter ABC period nor a
  larger setup margin helped. The registers that capture RD_NEXT and WR_NEXT are clocked
  by CLKI, after the custom clock driver, so the outputs now keep 5 % of the period, and
  the worst slack is 0.034 ns (docs/flow.md).
- The first command bench simulated its FO4 chain on the kit's stdcell netlist, and
  signoff rejected its figures because the command never read $SIGNOFF_NETLIST. The
  chain now takes sg13g2_inv_1 from that netlist, and from the kit only when run by hand.

## Search registers with mismatch at ss_cold

- The search lost state with mismatch at ss_cold, 0.45 V. Its registers were kit flops
  (sg13g2_dfrbpq_1), whose master passes a rising D through a transmission gate and a
  two-NMOS stack at L = 0.13 um, the kit's weakest devices there. In a separate run of
  192 such flops with the kit's mismatch at ss_cold, 3 missed a rising D 500 ns before
  the edge and 53 missed it 300 ns before. Nominal, behind the search's sg13g2_buf_8, the
  flop took a D 250 ns before CLK and missed it at 200 ns.
- The search bench (benches/search.sp, row search_mismatch_ss_cold) runs one search from
  power-up at ss_cold over 20 seeds, with the logic as kit stdcell transistors and CAL
  from a kit flop at the rising edge. With the kit-flop netlist of the previous design
  in the same deck, seed 13 never ended: REP_Q was high 150 ns before the first edge, and
  CAL_DONE was still low 16 cycles later. Seeds 1 to 5, 10 and 18 to 20 ended at the
  replica's flip.
- Fix: each register is two kit latches, sg13g2_dllrq_1 open while CLK is low and
  sg13g2_dlhrq_1 open while it is high (flow/latch_pair.v, mapped by flow/synth.tcl). In
  the same run of 192 draws no pair missed a D 500 or 300 ns before the edge, and nominal
  a pair takes a D 50 ns before CLK and misses it at 30 ns. The stop at code 15, start
  and READY are now registered terms, so that the flow's paths through the open latches
  stay short.
- With initial conditions on the column's cells, one seed of each design found no
  operating point. The bench now starts from a supply ramp without one. In the first
  such run the latches came up with CAL_DONE high in one seed and ended the run at
  0.14 us, so the run now passes 1.5 us before it waits for CAL_DONE.
- Judged by REP_Q at the edge alone, seeds 5 and 18 of the latch pairs and seeds 19 and
  20 of the kit flops ended one code off. In each, REP_Q crossed mid-rail from 150 ns
  before the edge to 100 ns after it: near balance it ramps over about 400 ns (seed 5
  crossed 90 ns before the edge), and the register's clock reaches mid-rail 66 ns after
  CLK (seed 18 crossed about 20 ns after the edge and was taken). The bench accepts
  either code for such a step.
- Flow, first attempt: with latch pairs the stock repair left -0.131 ns of hold at the
  first latch of rep_sample, behind 0.33 ns of clock tree with REP_Q 0 ns early. The
  latch lends its open time to later paths, so the resizer found no setup room for a
  delay on REP_Q or CAL.
- Second attempt: a further hold repair on the REP_Q and CAL nets alone, with 0.15 ns of
  margin, put a sg13g2_dlygate4sd3_1 on each (0.41 ns of hold slack after the tree). The
  setup repair after global routing sized both down to sg13g2_buf_1, since CAL's also
  sat on its path to AZ, and the final hold slack was -0.048 ns (slow) and -0.027 ns
  (fast).
- Third attempt, kept: the delay only on the nets into those latches' D pins, and the
  cells marked so that later repairs keep them. Final slack: setup 0.0000 and hold
  0.2849 ns slow, 0.1254 and 0.1186 ns fast (docs/flow.md).
- With the latch-pair netlist ngspice stopped two benches on "timestep too small" that
  finished before (docs/stops.md): macro at tt at 4.03 us with its 50 ns step cap, and
  access at ss_cold in its first run at 8.24 us with its 20 ns cap. Macro finishes with
  20 and 10 ns caps (0 bit errors, access 126.1 and 126.2 ns) and keeps 20 ns. Access
  stopped with 10, 15 and 50 ns caps as well and finishes with 30 ns (524.8 ns, no
  capture miss), which it keeps.
- In the clean-clone CI run of 66fec4c the search row met 0 faults over 20 seeds, at codes
  0 (14 seeds) and 1 (6), in 2 or 3 cycles. The patterns row then gave no figure at
  ff_hot 0.45 V (stop at 8.01 us), sf_cold 0.45 V (an operating point failed) and
  fs_hot 0.55 V (the log ends without a figure), where before ss_cold 0.45 V and ff_hot
  0.55 V stopped (docs/stops.md); the row stays pending with 'tool:'. CI took 89 minutes
  on 8 cores against 64 before; each of the search's 20 seeds runs 3.5 to 5 minutes on
  one core.

## Search paths with mismatch at ss_cold

- With the registers as latch pairs, a full-macro search deck outside the project, with
  20 other mismatch draws at ss_cold, 0.45 V, saw 2 searches end at a code that the
  replica never called for (8 and 1 after a flip at code 0). A register-to-register path (a pair's second latch, the
  next-state logic, the next pair's first latch) ran past the 1 us cycle. After the
  stop, running's second latch took 451 ns to fall; while it still read high with
  rep_sample high, the logic formed code - 1 = 15 from code 0, and CODE[3]'s first
  latch closed on the pulse. The search row's 20 other draws had not shown it.
- Nominal at ss_cold, 0.45 V the kit's gates take 60 to 150 ns each with a fanout of
  three (a separate deck of kit gates; sg13g2_inv_1 FO4 65.07 ns in the flow bench). A
  pair's second latch takes about 230 ns from its clock to CODE, and its first latch
  about 190 ns from opening to output with its input already there (nominal run of the
  bench's first form on the logic of 8852ed8). So a path has about 580 ns for its logic,
  and the old logic used up to five gate levels, with NOR4 and OR4 stacks, and pulsed in
  the cycle after a stop.
- Bench (benches/search_paths.sp, rows search_path_slack_ss_cold and
  search_path_errors_ss_cold): the logic alone with its loads at ss_cold, 20 seeds,
  through searches ending at codes 0, 7 and 15. It times each register fed by another
  register at every edge: from the last mid-rail crossing of its first latch's storage
  node (qint_b) to that latch's own clock (gnb) shutting its input. With the old logic
  it gave 0.27 to 217.9 ns over 20 seeds (7 under 65 ns) and no search error; the row
  asks 65 ns, one FO4 delay, and the old logic misses it. In its first form it timed the
  first latch's output against the buffered clock: 16 seeds from -107.8 to 156.2 ns.
- Attempt 1: prev registers, so a flip backs off by choosing a register, with the
  stock ABC mapping: 132.2 ns nominal (first form), a NOR4 on CODE[2]'s path.
- Attempt 2: ABC mapped without the cells that stack three PMOS or four NMOS and
  without MUX cells (its delay target, tried as well, left the netlist the same): 212.0 ns nominal (storage node against the buffered clock),
  but 8 seeds went down to -78.8 ns: the code's logic pulsed in the cycle after a stop,
  while running fell, and the first latches followed. A mapping to NAND and inverters
  alone was deeper (six levels) and was not run; one with the kit's _2 cells gave
  138.8 ns nominal, as the latches then drive twice the gate load.
- Attempt 3: top held until the next start, the step held at 15 by itself: 237.1 ns
  nominal (storage node against its own close), 15 seeds down to -44.2 ns, at prev[0]
  in the cycle after a stop at 15, where prev's choice still moved with running; seed
  11 also lost the code of two searches (not examined).
- Attempt 4: the step and the hold chosen so that the choice made at a stop holds in the
  next cycle whenever running falls (step = not rep_sample and (running or top); hold =
  prev, which equals the code while no search runs): 301.5 ns nominal, 14 seeds from
  78.4 to 258.4 ns, no error. A copy of running for the bank's gates gave 147.7 ns
  nominal and 7 seeds down to -32.1 ns, since ABC then mapped the code's logic deeper;
  a mapping to one-stage cells alone gave 195.3 ns nominal. Neither was kept.
- Kept: armed (start or running) as a register of its own, so running's rise is not on
  the first step's paths: 8 seeds from 180.6 to 275.5 ns. In the clean-clone CI run of
  7602d8e the 20 seeds gave 3.11 to 275.46 ns, 19 of them 149.2 ns or more. Seed 19 left
  3.11 ns on CODE[2] at the step from 7 to 8 (and 47.3 ns on CODE[1] at the step from 3
  to 4): the increment's carry in that draw. Every search of every seed ended at the code
  asked for and held it (search_path_errors_ss_cold 0). The slack row misses its 65 ns and
  stands in signoff/pending as unmet; its next step is the carry path into CODE[1] and
  CODE[2].
- Two runs of the old logic were rejected by signoff though they printed a figure: a
  crossing right at an edge made ngspice's measure fail. The window in which the bench
  looks for a crossing now leaves out 2 ns at each end, and a window reaches 300 ns past
  the edge.
- The search row in the same CI run: 0 faults over 20 seeds, at code 0 (10 seeds), 1 (7)
  and 2 (3), in 2 to 4 cycles; in 6 seeds REP_Q crossed in the window that takes either
  code.
- Flow: post_cts.tcl first stopped, finding one of its two nets: placement had put a
  buffer between CAL's input buffer and its first latch. It now follows buffers from the
  port. In the CI run: setup 0.0000 and hold 0.2841 ns slow, 0.0368 and 0.1181 ns fast.
  The hold repair now puts two sg13g2_dlygate4sd3_1 in series on REP_Q (1.23 ns in the
  slow Liberty, about 830 ns at ss_cold by the flow's ratio); they exist only in the
  routed block, and the benches' netlist has none (docs/flow.md).
- The clean-clone CI run of 7602d8e (8 cores, 107 minutes against 89 before; the
  search_paths row adds 20 runs of about 4 minutes) ended SIGNOFF FAIL: the slack row
  above, and the access bench at ss_cold, which ngspice stopped on "timestep too small" at
  8.96 us under its 30 ns step cap, so read_access and line_code_access had no figure.
  The slice passed and the three planted faults were caught. The access bench at ss_cold
  finishes with 25, 35 and 40 ns caps on 7602d8e's netlist (`signoff sim ... access
  --corner ss_cold`: 524.89, 524.97 and 524.95 ns, no capture miss) and keeps 25 ns.
  The whole CI was not run again after that change and the pending rows that followed.

## Real-number model

- The first model ended the search at code 1 at tt, where the transistors end at code 0.
  Its replica was auto-zeroed to the trip exactly, so code 0 (2 nA of stack leakage
  against 10 pA of bank leakage) never flipped it. The replica block flips 3.5 nA below
  its own leakage at tt, because the auto-zero switches leave charge on RBLR at release.
  The model bench now simulates the replica block with test currents from -8 to +8 nA
  about its leakage after one auto-zero, and the model shifts the flip by that current
  (i_az_offset). The search then ends at code 0, as in the transistors.
- Icarus would not compare a string read by $fscanf with a string literal in a case
  statement, and would not scan into an element of a two-dimensional real array. The
  parameter reader now reads into a packed vector and into scalars first.
- The explicit bitline step rang around the level where a cell holds RBL against the
  bank in a '0' read, so the step fell to its floor of 0.1 ns, and a full-array pattern
  run took over 16 minutes for a quarter of its cycles. The step is now semi-implicit in
  the bitline's own conductance, waits on the lines rather than stepping past a moving
  wordline, takes about 1 mV near the trip and 5 mV elsewhere, and reads the bank and
  stack currents from tables rebuilt only when the lines move. The read case then runs
  in 0.7 s in place of 2.6 s, and its access times moved by less than 0.1 ns.

## Logic bench on the model

- A reset asserted in the low phase of a write cycle left the model's write wordline
  open and its read bitline clamp on, because both closed only in the next edge's write
  block, which the cleared write register skipped. Every later read returned 0 until the
  next write. In the circuit the write register is reset asynchronously and WE_PH, and
  with it the wordline and the clamp, falls at once. The model now closes the wordline
  and releases the clamp when RST_N falls, and the cell keeps the word only if the
  wordline was open for t_write. The logic bench (model/logic_tb.sv) found it with a
  reset in a write cycle followed by a search and a read of a row of ones.
- The first command bench ran only the RTL, and signoff rejected its figures because it
  never read $SIGNOFF_NETLIST. The script now also turns the synthesized logic's SPICE
  netlist from signoff into Verilog on the kit's stdcell models, after checking its pins
  against the RTL's ports, and runs every case on both.

## Noise estimate

- The first cut of benches/noise.sp took the replica's kT/C on the smaller of two AC
  capacitances of RBLR, switches open or closed. With the switches closed, the loop's
  gm (1.45 mS at ff_hot) swamps the admittance, and its phase made RBLR read 0.16 pF at
  1 MHz and 0.38 pF at 10 MHz, against 0.99 pF of real capacitance, so kT/C read 111 uV.
  With the switches open and X free, the inverter's Miller charge makes the reading run
  from 6 pF to 0.6 pF over frequency. The deck now holds X at the trip with a bench
  source and reads RBLR with the switches open, which is flat from 1 to 100 MHz, and it
  checks that figure against .noise on the closed loop (69 against 83 uV at ff_hot).
- The same Miller charge makes the LSB step on RBLR depend on the frequency that the
  capacitance is read at (3.3 mV at 1 MHz, tt). The deck now takes it from a transient
  of plus and minus one LSB after a real release: 3.6 mV at tt and 1.9 mV at ss_cold,
  under the plan's 15 mV a LSB. One LSB is still 25 times the rms noise at ss_cold
  (docs/noise.md), so the search's decision is not at risk, and no circuit changed.
- ngspice refused `alter` on the gain of a G source ("no default parameter"). The LSB
  step is now a fixed 1 nA/V G source driven by a PWL source whose vector is altered.
