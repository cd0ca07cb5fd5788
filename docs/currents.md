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

Each point takes a few seconds. The tables below were made with
`signoff sim signoff/bacsub.toml currents --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.45,0.55`
on the read path of the branch wt-readpath (shared RBL contacts, the four-stack mbias
with its copied margin switch, the long-L sense amplifier). They predate the code units
of 0.3/7.5 um: with those, lsb_na is about 79 nA at ff_hot and 29 nA at fs_hot, and the
search ends at code 2 there and at 0 or 1 at tt and the cold corners (calib, full run
of 626d99f); the other currents are unchanged.

## Results

Every figure below is from the schematic, with estimated wire loads (macro/wires.sp).
Currents are in nA, C_RBL in fF.

| Corner | V_trip (mV) | I_cell | I_mrg | LSB | I_leak,max | I_leak,min | C_RBL | I_cell/I_mrg |
|---|---|---|---|---|---|---|---|---|
| tt | 166.4 | 1029 | 276.7 | 11.95 | 2.133 | 0.993 | 91.3 | 3.72 |
| ss_cold | 171.4 | 243.0 | 64.70 | 2.781 | 0.0261 | 0.0120 | 90.4 | 3.76 |
| ff_hot | 161.4 | 2436 | 712.2 | 33.42 | 120.3 | 56.56 | 92.1 | 3.42 |
| sf_cold | 194.5 | 493.4 | 137.1 | 19.02 | 0.112 | 0.0511 | 91.6 | 3.60 |
| fs_hot | 138.8 | 1729 | 450.7 | 9.304 | 44.65 | 21.28 | 91.3 | 3.84 |
| tt, 0.55 V | 214.0 | 2960 | 816.8 | 36.64 | 2.274 | 1.024 | 92.0 | 3.62 |

I_cell/I_mrg at 0.55 V from the same run (row cell_to_margin): 3.62 at tt, 3.70 at
ss_cold, 3.34 at ff_hot, 3.57 at sf_cold and 3.59 at fs_hot.

| Corner | I_leak,max at RBL = VDD | I_rep | I_mbias |
|---|---|---|---|
| tt | 2.942 | 2.133 | 3877 |
| ss_cold | 0.0359 | 0.0261 | 906.3 |
| ff_hot | 165.4 | 120.3 | 9968 |
| sf_cold | 0.150 | 0.112 | 1920 |
| fs_hot | 63.70 | 44.65 | 6315 |
| tt, 0.55 V | 3.206 | 2.274 | 11439 |

C_RBL agrees within 0.1% between 100 MHz and 1 GHz at every corner, and the imaginary
part is at least 9 times the real part at 100 MHz (ff_hot is the lowest). At 10 MHz with
RBL at the trip the SA's gain still adds Miller charge (110 fF at ff_hot), so 10 MHz is
not used. The first circuit's 94.6 fF at tt split into the 46 fF wire estimate, 41 fF
for the 128 cells, 4.9 fF for the SA input and 2.7 fF for the bank. Against it, the
shared RBL contacts remove 7.8 fF, the larger margin switch adds 0.6 fF and the new SA
input adds 3.9 fF, which gives the 91.3 fF above.

## Against the budgets

**I_leak,max.** The plan budgets 10 to 20 nA at ff_hot. The read stack was later set
to L = 0.3 um for both devices, which gives the best ratio of read current at ss_cold to
leakage at ff_hot, and that stack leaks more. The 127 stacks carry 120 nA at ff_hot with
RBL at the trip and 165 nA with RBL at VDD. The replica is built from the same stack and
matches the column (I_rep equals I_leak,max at every corner), so the code search sees
this leakage. At ff_hot, 120 nA against a 33.4 nA LSB asks for a code of about 4.

**C_RBL.** The budget is 60 fF or less, and the column has 90 to 92 fF (98 fF at
ff_hot, 0.55 V, where the SA's gain adds Miller charge). The wire estimate alone takes
46 fF. This is over budget, and it is listed in docs/failures.md.

**I_cell/I_mrg.** The budget asks for about 3 or more at every corner. The ratio is
3.42 to 3.84 over the corners at 0.45 V and 3.34 to 3.70 at 0.55 V. The mbias stacks sit
below the trip at the cold corners (MBIAS at 0.10 V at ss_cold) and near it at ff_hot,
so the ratio is about 10% higher at ss_cold than at ff_hot. With the code current added,
at the code that the replica's leakage asks for (I_rep/LSB rounded up, a static
estimate; the calib bench gives the real code), I_cell / (I_mrg + I_code) is 2.88 at
ff_hot (code 4), 3.16 at sf_cold (code 1), 3.33 at ss_cold (code 3), 3.48 at fs_hot
(code 5) and 3.56 at tt (code 1). The ff_hot figure is under the planned 3, and the
margin bench judges it: the '0' read at ff_hot keeps 123.7 mV below the trip over 20
seeds.

**'1' read after '0' at ss_cold.** The budget asks for
(I_mrg + I_code - I_leak) x 400 ns >= C_RBL x V_trip. With C_RBL x V_trip =
90.4 fF x 0.1714 V = 15.5 fC, the left side is 25.9 fC at code 0, so RBL charges to the
trip in about 240 ns of margin current alone. The margin bench gives 417 ns from RWL to
Q at code 0 (nominal) with the old wordline open for the first 91 ns, and 497 ns over
20 seeds.

## Read access at ss_cold

The access bench reads row 0 and then row 127 back to back on the critical column, with
the other 15 columns' banks and access gates on every shared line, the inputs launched
by kit flops and Q0 captured by a kit flop at the next edge. The '1' read after a '0'
with the other rows at 0 is the slowest read. Each part below was measured in that
run (`signoff sim signoff/bacsub.toml access --corner ss_cold`, schematic, code 3 from
the search), from 50% to 50%; the capture setup is the kit flop's, from the design
review's check of sg13g2_dfrbp_1 at ss_cold, 0.45 V.

| Part | Planned (ns) | Measured (ns) |
|---|---|---|
| CLK to RWL127: clock driver, address register, predecoder, row driver | 200 | 156.1 |
| RWL127 to the sense stage's output: RBL to the trip, then the first stage | 300 + part of 150 | 238.5 |
| sense stage to Q | rest of 150 | 26.3 |
| CLK to Q (access_ns) | 650 | 420.9 |
| setup of the capturing kit flop for a rising D | 300 | about 312 |
| reserve | 50 | about 267 |

The capture flop held the right bit in both reads. The margin bench gives the spread
of the part from RWL to Q over 20 seeds (read_mismatch_ss_cold).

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
| power_uw | 2.879 uW | 5 uW (active_power) |
| leak_uw | 1.961 uW | none |
| bit_errors | 0 | |

The four always-on mbias stacks take 3.88 uA of it at tt (1.74 uW, the currents bench's
i_mbias_na), against 0.37 uW for the single stack of the first circuit, whose run gave
1.354 uW and 0.588 uW. The run (`signoff sim signoff/bacsub.toml power --corner tt`)
takes about 6 minutes on one core. The check from current samples agrees within 0.3%.
