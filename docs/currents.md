# Read bitline currents and active power

The read bitline (RBL) idles at VSS. In a read, the margin device and the code units
of the column's bank charge RBL, and a selected cell that stores 0 pulls it back down,
so the sense amplifier (SA) trips only for a stored 1. The currents on this page set
both outcomes. They are measured with RBL held at the trip of the column's own SA,
because that is the level where the read is decided.

## Currents bench

benches/currents.sp is a DC and AC deck on the blocks themselves: one bacsub_column,
bacsub_replica and bacsub_mbias, as they are connected in the row. The critical column's
slice holds the same cell, bank and sense amplifier, and its extraction adds
capacitance only, so its currents are the column's; the extracted C_RBL of the critical
column is printed by the slice bench (docs/layout.md). Wordlines and bank lines come from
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
| i_rep_na | the replica's 127 stacks at the trip: bacsub_replica's 119, scaled by 127/119 for the slice's 8 at the same bias |
| i_mbias_na | current of the four always-on stacks in bacsub_mbias |

Before the slice was drawn, the deck also measured the critical column on the
schematic slice, and its figures equalled the ordinary column's at every corner.

`signoff run signoff/bacsub.toml` runs it at every corner and at both supply ends (0.45
and 0.55 V), because the project's own row cell_to_margin (I_cell / I_mrg at least 3)
uses its figure. Alone, at the same ten points:

    make currents

Each point takes a few seconds. The tables below are the currents bench of the
clean-clone CI run of commit d87adca, which runs the same ten points.

## Against the budgets

**I_leak,max.** The plan budgets 10 to 20 nA at ff_hot. The read stack was later set
to L = 0.3 um for both devices, which gives the best ratio of read current at ss_cold to
leakage at ff_hot, and that stack leaks more. The 127 stacks carry 120 nA at ff_hot with
RBL at the trip and 165 nA with RBL at VDD. The replica is built from the same stack and
matches the column (I_rep equals I_leak,max at every corner), so the code search sees
this leakage. At ff_hot, 120 nA against a 79.5 nA LSB asks for a code of 2, which the
search returns.

**C_RBL.** The budget is 60 fF or less, and the column has 115.7 to 117.3 fF at
0.45 V (124.9 fF at ff_hot, 0.55 V, where the SA's gain adds Miller charge). The wire
estimate of the drawn 308.5 um column and the 37.7 um bank run alone takes 69 fF. This
is over budget, and it is listed in docs/failures.md.

**I_cell/I_mrg.** The budget asks for about 3 or more at every corner. The ratio is
3.42 to 3.84 over the corners at 0.45 V and 3.34 to 3.70 at 0.55 V. The mbias stacks sit
below the trip at the cold corners (MBIAS at 0.10 V at ss_cold) and near it at ff_hot,
so the ratio is about 10% higher at ss_cold than at ff_hot. With the code current added,
at the codes that the search returns in the CI run (calib), I_cell / (I_mrg + I_code) is
2.80 at ff_hot (code 2), 3.23 at ss_cold (code 1), 3.40 at fs_hot (code 2), 3.60 at
sf_cold and 3.72 at tt (code 0). The ff_hot figure is under the planned 3, and the
margin bench judges it: the '0' read at ff_hot keeps 117.6 mV below the trip over 20
seeds (sense_margin_0).

**'1' read after '0' at ss_cold.** The budget asks for
(I_mrg + I_code - I_leak) x 400 ns >= C_RBL x V_trip. With C_RBL x V_trip =
115.7 fF x 0.1713 V = 19.8 fC, the left side is 30.1 fC at code 1 and 25.9 fC at code 0,
so RBL charges to the trip in about 263 ns at code 1 and 306 ns at code 0. The slice
bench gives 263.0 ns at code 1 (slice_rbl_trip_ss_cold), and the margin bench 433.7 to
555.1 ns from RWL to Q over 20 seeds.

## Read access at ss_cold

The access bench reads the critical column on the full row's line loads (the other 15
columns' banks and access gates on every shared line, the floorplan's wire estimates of
macro/wires.sp, the extracted slice), with the inputs launched by kit flops, D changing
at every launch edge and Q0 captured by a kit flop at the next edge. It runs a read of
row 0, a write of '1' to row 127 over a latched '0', the read of that '1' at once, and
back-to-back reads of the two rows in both directions. The '1' read right after its
write is the slowest, 6 ns slower than the '1' read after another row's '0'. The parts
below are from that read, 50% to 50%, measured in `signoff sim signoff/bacsub.toml
access --corner ss_cold` on commit d87adca (code 1 from the search); the capture setup
is the kit flop's, from a separate check of sg13g2_dfrbp_1 at ss_cold, 0.45 V.

| Part | Planned (ns) | Measured (ns) |
|---|---|---|
| CLK to RWL: clock driver, address register, predecoder, row driver | 200 | 171.4 |
| RWL to the sense stage's output: RBL to the trip, then the first stage | 300 + part of 150 | 295.0 |
| sense stage to Q, into the pin-and-route estimate and the capture flop | rest of 150 | 52.3 |
| CLK to Q (access_ns, from the CLK pin) | 650 | 524.7 |
| setup of the capturing kit flop for a rising D | 300 | about 312 |
| reserve at the nominal seed | 50 | about 169 |

The capture flop held the right bit in every read (capture_misses 0), RBL stood at
27.7 mV when RWL rose for the read after the write (the clamp held it at VSS through the
write phase, and the margin current lifts it once the clamp lets go), and D changing in
the read cycles moved RBL by less than the bench resolves (rbl_kick_mv 0). The CLK to RWL
part grew by 15 ns and the sense stage to Q by 26 ns against the run before the
floorplan's loads, from the clock wires and the Q estimate now at the periphery level.

The margin bench gives the spread from RWL to Q over 20 seeds: 433.7 to 555.1 ns, mean
493 ns (`signoff sim -j 2 signoff/bacsub.toml margin --corner ss_cold --samples 20`,
commit d066872). Adding the worst seed's 62 ns over the mean to the access run puts Q
about 590 ns after the edge, about 410 ns ahead of the capture edge, against the 312 ns
setup. The own row read_mismatch_ss_cold (550 ns) is missed by 5 ns (docs/failures.md).

## Active power

benches/power.sp runs the reduced macro (bacsub_row with the synthesized control) at
1 MHz. It applies a reset and CAL at the first edge and, after the check that CAL_DONE
is high at the first access, two write and read pairs on row 0 (edges 4 to 7). The
writes alternate 5555 and AAAA, and row 0 starts at AAAA, so every write flips every
cell. The macro's supply branches each have a source of their own: the periphery, clock
and row drivers, the 16 columns, the replica and mbias; the input buffers and capture
flops run from another. A charge meter on the four branches gives power_uw over the 4
cycles of the pairs and leak_uw over the 2 idle cycles after them (EN low, clock
running), and each branch's average current gives the idle power by part.

| Figure (tt, 0.45 V, 27 C, extracted slice, CI run of d87adca) | Value | Limit |
|---|---|---|
| power_uw | 2.857 uW | 5 uW (active_power) |
| leak_uw (idle, every branch) | 1.936 uW | none |
| mbias, idle | 1.744 uW | |
| replica, idle (RBLR parked at 0.09 mV) | 0.013 uW | |
| columns, idle | 0.029 uW | |
| periphery, clock and row drivers, idle | 0.138 uW | |
| bit_errors | 0 | |

The four always-on mbias stacks take 3.88 uA at tt, nine tenths of the idle power.
Before the replica bitline was parked after the search, the idle figure was 3.41 uW,
because RBLR sat near the 120-finger sense inverter's trip for tens of microseconds.

20 us of reads with checkerboard stored run outside CI (`make power-reads`, about 7.5
minutes of a core). On commit 298dab0 (the circuits of d87adca, with the write data
latched in write cycles only) it gave 3.310 uW over the reads, of which the columns took
1.246 uW, mbias 1.744 uW, the periphery 0.304 uW and the replica 0.013 uW, 0 read errors,
and 3.323 uW in the last two cycles, so the held write bitlines draw no crowbar current
as the reads go on.
