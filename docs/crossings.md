# Crossings

The locked corners hold the supply at 0.45 V. The specification's ranges also allow the
far ends of process, temperature and supply together, so each block's shortest bench is
run once at the crossings of those ranges: slow and cold (ss, 0 C) and fast and hot
(ff, 70 C), each at 0.45 V and at 0.55 V. The corners ss_cold and ff_hot of the
configuration are exactly ss at 0 C and ff at 70 C, and `--at vdd` sets the supply.

The kit's passive corners do not apply. The macro contains no resistor, MIM capacitor or
HBT: every block is sg13_lv_nmos and sg13_lv_pmos, the logic is kit stdcells, and the
only capacitors are the ideal wire estimates of macro/wires.sp. The res, cap and hbt
settings (wcs at ss_cold, bcs at ff_hot) therefore change nothing in these runs, and no
crossing of passives against transistors exists to run.

## Running the crossings

    make crossings

runs every bench below at the four points, two simulations at a time, outside CI (the
test target does not call it). For each bench it runs

    signoff sim -j 2 signoff/bacsub.toml BENCH --corner ss_cold,ff_hot --at vdd=0.45,0.55 --samples 0 --out build/crossings/BENCH

and keeps the run folders in build/crossings/BENCH/spec/BENCH/ and the command's output
in build/crossings/BENCH.log. A bench whose runs fail does not stop the others. At the
end, measure/crossings.py reads every run's run.log and post.log and writes
build/crossings/summary.md: one line a run with every figure it printed, and a status
that says whether ngspice stopped, printed errors or gave no figure. The rows that
signoff sim judged follow the table. `make crossings-summary` rewrites the table alone.

`--samples 0` makes one nominal run at each point, without mismatch. The rows with
samples stay judged over their seeds at their own corners by `make test`. At 0.45 V the
two points are the locked corners ss_cold and ff_hot themselves, so only the 0.55 V
points are new. The whole set took about 23 minutes on two cores, with other jobs on
the machine; a calib run is the longest, about 7 minutes.

## Benches

| Block | Bench | What the bench exercises |
|---|---|---|
| bacsub_cell | snm | hold static noise margin, both inverter curves of one cell |
| bacsub_cell | write | write of 1 and of 0 into row 0 of a column, unselected rows kept |
| bacsub_predec, bacsub_rowdrv | decode | address to RWL and WE_PH to WWL on rows 0 and 127 with the other rows' load |
| bacsub_wdrv | wdrv | write bitline pair against a cell that never flips, and a real cell's flip |
| bacsub_linedrv | linedrv | RE to CMPB[3:0] and MRG_ENB over 16 banks |
| bacsub_dff, bacsub_dffr, bacsub_latch, bacsub_clkdrv | regs | clock-to-output, hold, WE_PH and data latch lead, on the full clock load |
| bacsub_cmp, bacsub_mbias | currents | cell, margin, code unit and leakage currents on the held bitline |
| bacsub_sa | margin | trim, then '1' and '0' reads of the critical column against the SA's own trip |
| bacsub_replica, bacsub_ctrl | calib | two searches on the access periphery, auto-zero settling |

The full-row benches (macro, patterns, access, power) are not block benches and are left
out.

## Results

Every figure is from the schematic, one nominal run a point. A row is applied at every
crossing, also where its own corners or supplies do not name that point, which the
row column then gives in parentheses. The full list of figures is in
build/crossings/summary.md after a run.

| Block | Bench | Corner | Supply (V) | Figures | Row or check, limit | Met |
|---|---|---|---|---|---|---|
| cell | snm | ss_cold | 0.45 | hold_snm_mv 192.8 | hold_snm, at least 60 mV | yes |
| cell | snm | ss_cold | 0.55 | hold_snm_mv 242.0 | hold_snm (0.45 V row) | yes |
| cell | snm | ff_hot | 0.45 | hold_snm_mv 178.0 | hold_snm | yes |
| cell | snm | ff_hot | 0.55 | hold_snm_mv 221.5 | hold_snm (0.45 V row) | yes |
| cell | write | ss_cold | 0.45 | write1_ns 43.3, write0_ns 48.2, write_errors 0 | write_time_1, write_time_0, at most 500 ns | yes |
| cell | write | ss_cold | 0.55 | write1_ns 5.65, write0_ns 6.52, write_errors 0 | write_time_1, write_time_0 (0.45 V rows) | yes |
| cell | write | ff_hot | 0.45 | write1_ns 1.75, write0_ns 2.18, write_errors 0 | write_time_1, write_time_0 (sf_cold, ss_cold rows) | yes |
| cell | write | ff_hot | 0.55 | write1_ns 1.16, write0_ns 1.46, write_errors 0 | write_time_1, write_time_0 (sf_cold, ss_cold rows) | yes |
| predecoder, row driver | decode | ss_cold | 0.45 | rwl_rise_ns 100.5, rwl_close_ns 71.0, wwl_rise_ns 83.1, wwl_close_ns 76.0, wwl_glitch_mv 0.056 | no row | works |
| predecoder, row driver | decode | ss_cold | 0.55 | rwl_rise_ns 19.3, rwl_close_ns 14.2, wwl_rise_ns 15.1, wwl_close_ns 13.4, wwl_glitch_mv 0.073 | no row | works |
| predecoder, row driver | decode | ff_hot | 0.45 | rwl_rise_ns 9.63, rwl_close_ns 7.26, wwl_rise_ns 7.60, wwl_close_ns 8.05, wwl_glitch_mv 0.089 | no row | works |
| predecoder, row driver | decode | ff_hot | 0.55 | rwl_rise_ns 5.46, rwl_close_ns 4.27, wwl_rise_ns 4.23, wwl_close_ns 4.79, wwl_glitch_mv 0.109 | no row | works |
| write driver | wdrv | ss_cold | 0.45 | wbl_ns 111.8, wblb_ns 109.9, flip_ns 109.8, offset_mv 4.73 | no row; offset under 20 mV, flip inside the 500 ns write phase | yes |
| write driver | wdrv | ss_cold | 0.55 | wbl_ns 11.6, wblb_ns 9.63, flip_ns 11.0, offset_mv 4.70 | as above | yes |
| write driver | wdrv | ff_hot | 0.45 | wbl_ns 4.80, wblb_ns 3.64, flip_ns 3.98, offset_mv 6.53 | as above | yes |
| write driver | wdrv | ff_hot | 0.55 | wbl_ns 2.54, wblb_ns 2.23, flip_ns 1.97, offset_mv 8.70 | as above | yes |
| line driver | linedrv | ss_cold | 0.45 | line_on_ns 41.6, line_off_ns 47.9, re_load_ff 23.0, idle_re_low_na 0.49 | no row | works |
| line driver | linedrv | ss_cold | 0.55 | line_on_ns 8.14, line_off_ns 9.89, re_load_ff 25.0, idle_re_low_na 0.53 | no row | works |
| line driver | linedrv | ff_hot | 0.45 | line_on_ns 4.41, line_off_ns 5.59, re_load_ff 29.0, idle_re_low_na 250.7 | no row | works |
| line driver | linedrv | ff_hot | 0.55 | line_on_ns 2.43, line_off_ns 3.09, re_load_ff 31.1, idle_re_low_na 277.2 | no row | works |
| registers, latch, clock driver | regs | ss_cold | 0.45 | clk_to_q_ns 74.9, hold_margin_ns 196.8, we_ph_lead_pct 35.6, latch_lead_pct 22.3, capture_errors 0 | register_clk_to_q at most 80 ns; register_hold at least 2 ns (ff_hot 0.55 V row); write_phase_lead and data_latch_lead at least 20% | yes |
| registers, latch, clock driver | regs | ss_cold | 0.55 | clk_to_q_ns 12.6, hold_margin_ns 26.1, we_ph_lead_pct 43.4, latch_lead_pct 29.1, capture_errors 0 | as above | yes |
| registers, latch, clock driver | regs | ff_hot | 0.45 | clk_to_q_ns 6.28, hold_margin_ns 12.2, we_ph_lead_pct 47.6, latch_lead_pct 27.8, capture_errors 0 | as above | yes |
| registers, latch, clock driver | regs | ff_hot | 0.55 | clk_to_q_ns 3.60, hold_margin_ns 7.73, we_ph_lead_pct 44.9, latch_lead_pct 25.8, capture_errors 0 | as above | yes |
| bank, mbias | currents | ss_cold | 0.45 | cell_to_margin 3.76, i_cell_na 243.0, i_mrg_na 64.7, lsb_na 2.78, i_leak_max_na 0.026, c_rbl_ff 90.4, i_mbias_na 906 | cell_to_margin, at least 3 | yes |
| bank, mbias | currents | ss_cold | 0.55 | cell_to_margin 3.70, i_cell_na 1277, i_mrg_na 345.2, lsb_na 16.6, i_leak_max_na 0.028, c_rbl_ff 91.8, i_mbias_na 4835 | cell_to_margin | yes |
| bank, mbias | currents | ff_hot | 0.45 | cell_to_margin 3.42, i_cell_na 2436, i_mrg_na 712.2, lsb_na 33.4, i_leak_max_na 120.3, c_rbl_ff 92.1, i_mbias_na 9968 | cell_to_margin | yes |
| bank, mbias | currents | ff_hot | 0.55 | cell_to_margin 3.34, i_cell_na 5000, i_mrg_na 1495, lsb_na 68.3, i_leak_max_na 127.8, c_rbl_ff 97.5, i_mbias_na 20920 | cell_to_margin | yes |
| sense amplifier | margin | ss_cold | 0.45 | trim_code 0, read_ns 416.6, margin1_mv 256.2, margin0_mv 158.1, bank_residual_lsb -0.0093 | read_mismatch_ss_cold at most 550 ns; sense_margin_0 and _1 at least 40 mV (ff_hot rows); compensation_bank 0 to 1 LSB (ff_hot, fs_hot row) | no: bank_residual_lsb under 0, outside the row's corners |
| sense amplifier | margin | ss_cold | 0.55 | trim_code 1, read_ns 171.8, margin1_mv 330.8, margin0_mv 197.6, bank_residual_lsb 0.998 | as above | yes |
| sense amplifier | margin | ff_hot | 0.45 | trim_code 4, read_ns 118.8, margin1_mv 277.8, margin0_mv 127.2, bank_residual_lsb 0.401 | as above | yes |
| sense amplifier | margin | ff_hot | 0.55 | trim_code 2, read_ns 111.1, margin1_mv 337.1, margin0_mv 163.2, bank_residual_lsb 0.129 | as above | yes |
| replica, search logic | calib | ss_cold | 0.45 | cycles 5 and 5, code 3 and 3, az_settle_ns 106.2, code_static 1 | calibration_cycles at most 16; calibration_headroom at most 14; replica_autozero_settling at most 250 ns | yes |
| replica, search logic | calib | ss_cold | 0.55 | cycles 3 and 3, code 1 and 1, az_settle_ns 45.9, code_static 1 | as above | yes |
| replica, search logic | calib | ff_hot | 0.45 | cycles 6 and 6, code 4 and 4, az_settle_ns 9.7, code_static 4 | as above; calibration_code_ff_hot at least 1 | yes |
| replica, search logic | calib | ff_hot | 0.55 | cycles 3, code 1, az_settle_ns 6.15, code_static 1 (the first run stopped at 3.50 us, below) | as above | yes |

Every block works at every crossing that gave figures. Two points need a word.

- margin at ss_cold, 0.45 V: the trim ends at code 0, and the array bank alone then
  leaves -0.0093 LSB (-0.026 nA, the 127 stacks' leakage) on RBL, under the row
  compensation_bank's lower bound of 0. At code 0 no code current offsets the leakage,
  so the figure is negative by construction. The trim takes the first code whose
  evaluation raises REP_Q, which is code 1 wherever leakage is present. Here REP_Q rose
  at code 0, where the leakage moves RBLR only about 0.14 mV in the 500 ns evaluation
  (0.026 nA on about 95 fF), so that decision is not set by the leakage. Either code
  leaves the bitline within one LSB of balance, and at 0.55 V the trim took code 1
  (0.998 LSB). The row names only ff_hot and fs_hot, where leakage sets the code, and
  is met at both ff_hot points (0.401 and 0.129 LSB).
- calib at ff_hot, 0.55 V: the transient stopped on the rising clock edge at 3.5 us,
  inside the clock's kit buffer (timestep 1.25e-20 s), the numerical stop that the
  [spice] options work around at 0.45 V. A copy of the deck with the step capped at
  5 ns in place of 10 ns (run with `signoff sim` on a scratch configuration that
  includes signoff/bacsub.toml) finished in 8.4 minutes: cycles 4 and 4, code 2 and 2 against
  code_static 2, az_settle_ns 5.94, so every calib row is met there. The same code 2
  came from the margin trim at this point. A copy with 10 kOhm and 10 fF between the
  clock source and its buffer stopped at 5.31 us, and one with 1 fF of shunt
  capacitance in place of 0.1 fF stopped at the same 3.50 us. With the deck's own 5 ns
  cap at ff_hot, the bench as committed now finishes there (`signoff sim -j 1
  signoff/bacsub.toml calib --corner ff_hot --at vdd=0.55`, commit 45ff299, extracted
  slice): cycles 3, code 1 against code_static 1, az_settle_ns 6.15, no line code
  error, so every calib row is met at this crossing.

The cell's two benches are short enough to run with their rows' 20 seeds as well (the
same command without `--samples 0`). The worst hold SNM is 169.2 mV at ss_cold and
156.9 mV at ff_hot at 0.45 V, 218.7 and 201.0 mV at 0.55 V. The worst write of a 1 and
of a 0 takes 50.4 and 64.2 ns at ss_cold, 0.45 V, and at most 7.6 ns at the other three
points, with no write error in the 80 runs.

At ss_cold, 0.45 V the search ends at code 3 against a static code of 1, as at the
locked corner (docs/review.md, R1). The margin current plus three LSB still leaves
I_cell 3.3 times the current that a '0' read must sink (243 nA against 64.7 + 8.3 nA).

Note that mbias draws 20.9 uA at ff_hot, 0.55 V (11.5 uW) against 3.9 uA at tt. The
active power row is judged at tt alone, so this is recorded and not judged.
