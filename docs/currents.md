# Read bitline currents and active power

The read bitline (RBL) idles at VSS. In a read, the margin device and the code units
of the column's bank charge RBL, and a selected cell that stores 0 pulls it back down,
so the sense amplifier (SA) trips only for a stored 1. The currents on this page set
both outcomes. They are measured with RBL held at the trip of the column's own SA,
because that is the level where the read is decided.

## Currents bench

benches/currents.sp is a DC and AC deck on the blocks themselves: the critical column
(bacsub_column_critical, built on the slice), one ordinary bacsub_column, bacsub_replica
and bacsub_mbias, as they are connected in the row. Wordlines and bank lines come from
bench sources through sg13g2_buf_1. RBL is held by a bench resistor to a DC source
that is switched between 1 mOhm (held) and 1e15 Ohm (released). The latch nodes of
every cell are held the same way, so the stored data are fixed in every operating point.

| Figure | How it is taken |
|---|---|
| trip_mv | DC sweep of the held RBL, where the SA's first stage output equals its input |
| i_cell_na | drain current of row 0's read-access device, RWL0 high, row 0 storing 0 |
| i_mrg_na | current of the margin switch into RBL, MRG_ENB low, every code unit off |
| lsb_na | current of code unit 0 into RBL, CMPB0 low alone, margin off |
| i_leak_max_na, i_leak_min_na | sum over the 127 unselected read stacks, every RWL low, the other rows storing 0 (max) or 1 (min) |
| c_rbl_ff | imaginary part of the holding source's current over 2 pi f at 100 MHz, the larger of RBL at VSS and at the trip |
| cell_to_margin | i_cell_na / i_mrg_na |
| i_leak_max_vdd_na | i_leak_max_na with RBL at VDD, the bias of the device tables |
| i_rep_na | the replica's 127 stacks (119 in bacsub_replica, 8 in the slice) at the trip |

The deck also prints i_cell_ordinary_na and i_leak_ordinary_na for the ordinary
column. They equal the critical column's figures at every corner, so the lumped cell and
the slice give the same currents.

`signoff run signoff/bacsub.toml` runs it at every corner and at both supply ends (0.45
and 0.55 V), because the project's own row cell_to_margin (I_cell / I_mrg at least 3)
uses its figure. Alone, at the same ten points:

    make currents

Each point takes a few seconds. The table below was made with `signoff sim` on the
same bench at the five corners and at tt, 0.55 V, on a configuration equal to
signoff/bacsub.toml with the currents and power benches added.

## Results

Every figure below is from the schematic, with estimated wire loads (macro/wires.sp).
Currents are in nA, C_RBL in fF.

| Corner | V_trip (mV) | I_cell | I_mrg | LSB | I_leak,max | I_leak,min | C_RBL | I_cell/I_mrg |
|---|---|---|---|---|---|---|---|---|
| tt | 171.2 | 1033 | 203.8 | 11.95 | 2.147 | 0.996 | 94.6 | 5.07 |
| ss_cold | 180.5 | 244.5 | 39.14 | 2.780 | 0.0264 | 0.0121 | 94.6 | 6.25 |
| ff_hot | 160.7 | 2432 | 559.9 | 33.42 | 120.2 | 56.52 | 94.6 | 4.34 |
| sf_cold | 203.6 | 496.1 | 111.8 | 19.02 | 0.114 | 0.0514 | 94.9 | 4.44 |
| fs_hot | 139.0 | 1730 | 292.5 | 9.304 | 44.66 | 21.29 | 94.6 | 5.91 |
| tt, 0.55 V | 218.4 | 2970 | 631.4 | 36.63 | 2.287 | 1.027 | 94.9 | 4.70 |

I_cell/I_mrg at 0.55 V, from the clean-clone CI run (row cell_to_margin): 4.70 at tt,
5.14 at ss_cold, 4.13 at ff_hot, 4.43 at sf_cold and 4.89 at fs_hot.

| Corner | I_leak,max at RBL = VDD | I_rep |
|---|---|---|
| tt | 2.942 | 2.147 |
| ss_cold | 0.0359 | 0.0264 |
| ff_hot | 165.4 | 120.2 |
| sf_cold | 0.150 | 0.114 |
| fs_hot | 63.70 | 44.66 |
| tt, 0.55 V | 3.206 | 2.287 |

C_RBL agrees within 0.1% between 100 MHz and 1 GHz at every corner, and the imaginary
part is at least 9 times the real part at 100 MHz (ff_hot is the lowest). At 10 MHz with
RBL at the trip the SA's gain still adds Miller charge (110 fF at ff_hot), so 10 MHz is
not used. A one-off AC run of the parts alone at tt splits the 94.6 fF into the 46 fF
wire estimate, 41 fF for the 128 cells, 4.9 fF for the SA input and 2.7 fF for the bank.

## Against the budgets

**I_leak,max.** The plan budgets 10 to 20 nA at ff_hot. The read stack was later set
to L = 0.3 um for both devices, which gives the best ratio of read current at ss_cold to
leakage at ff_hot, and that stack leaks more. The 127 stacks carry 120 nA at ff_hot with
RBL at the trip and 165 nA with RBL at VDD. The replica is built from the same stack and
matches the column (I_rep equals I_leak,max at every corner), so the code search sees
this leakage. At ff_hot, 120 nA against a 33.4 nA LSB asks for a code of about 4.

**C_RBL.** The budget is 60 fF or less, and the column has 94.6 fF. The wire estimate
alone takes 46 fF. This is over budget, and it is listed in docs/failures.md.

**I_cell/I_mrg.** The budget asks for about 3 or more at every corner. The ratio is
4.34 to 6.25 over the corners and 4.70 at 0.55 V. With the code current added, at the
code that the replica's leakage asks for (I_rep/LSB rounded up, a static estimate;
the calib bench gives the real code), I_cell / (I_mrg + I_code) is 3.51 at ff_hot
(code 4), 5.10 at fs_hot (code 5) and 3.79 or more elsewhere.

**'1' read after '0' at ss_cold.** The budget asks for
(I_mrg + I_code - I_leak) x 400 ns >= C_RBL x V_trip. With C_RBL x V_trip =
94.6 fF x 0.1805 V = 17.1 fC, the left side is 15.6 fC at code 0 and 16.8 fC at code 1
(I_leak,max is 0.026 nA there). This fails by 2 to 9%. RBL reaches the trip in 408 to
437 ns instead of 400 ns. With C_RBL at the budgeted 60 fF the right side would be
10.8 fC and the read would pass. The other corners pass with a factor of 2.3 (sf_cold,
code 0) or more.

## Active power

benches/power.sp runs the reduced macro (bacsub_row with the synthesized control) at
1 MHz. It applies a reset, CAL at 2 us and, after the check that CAL_DONE is high at the
first access, four write and read pairs on row 0 (cycles 12 to 19). The writes alternate
5555 and AAAA, and row 0 starts at AAAA, so every write flips every cell. The macro's VDD
is a source of its own, and the input buffers and capture flops run from a second one.
A charge meter on VDD's current gives power_uw over the 8 cycles of the pairs (12.45 to
20.45 us) and leak_uw over 2 idle cycles with EN low (21.45 to 23.45 us). The clock runs
in the idle cycles, so leak_uw holds the clock and control power as well as leakage.
The deck also prints the same averages from VDD's current samples as a check.

| Figure (tt, 0.45 V, 27 C, schematic) | Value | Limit |
|---|---|---|
| power_uw | 1.354 uW | 5 uW (active_power) |
| leak_uw | 0.588 uW | none |
| bit_errors | 0 | |

The run (`signoff sim signoff/bacsub.toml power --corner tt`) took 5.7 minutes on one
core. The check from current samples agrees within 0.3%.
