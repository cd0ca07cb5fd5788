# bacsub datasheet

bacsub is a 2 kb SRAM hard macro (128 words by 16 bits) for IHP SG13G2. It reads and
writes at 0.45 V on the same supply as near-threshold logic, so you need no separate
memory supply. The array is 8T: a 6T latch with a two-NMOS read stack on its own read
wordline (RWL) and read bitline (RBL). RBL is not precharged. In a read it settles by
the balance of the selected cell's read current, the leakage of the 127 unselected read
stacks, a margin current and a compensation current from a 4-bit PMOS bank. The bank's
code is set by a calibration search on a replica bitline that is built for the largest
leakage (marginal bitline leakage compensation, after T.-H. Kim, J. Liu and C. H. Kim,
"A Voltage Scalable 0.26 V, 64 kb 8T SRAM With Vmin Lowering Techniques and Deep Sleep
Mode", IEEE JSSC 2009, Section III-B). A skewed inverter senses each column.

The macro is synchronous to the rising edge of CLK at 1 MHz. You must run one
calibration search after reset before the first access, and the macro ignores EN until
the search has finished.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| VDD, VSS | supply | | one supply for array, periphery and logic |
| CLK | in | 1 | a rising edge starts a cycle |
| RST_N | in | 1 | asynchronous reset of the search logic, active low: code 0, search idle, CAL_DONE low |
| EN | in | 1 | access enable, registered at the rising edge; ignored while CAL_DONE is low |
| WE | in | 1 | 1 writes, 0 reads; registered at the rising edge |
| A | in | 7 | word address, registered at the rising edge |
| D | in | 16 | write data, registered at the rising edge; may change in any cycle |
| Q | out | 16 | read data, valid the access time after the rising edge of a read cycle |
| CAL | in | 1 | a rising CAL while no search runs starts one search |
| CAL_DONE | out | 1 | high once a search has finished |
| CODE | out | 4 | the settled compensation code |

## Timing

Drive A, EN, WE and D from flops clocked by the rising edge of CLK, the edge at which
you also capture Q. The macro registers them at the next rising edge. A read cycle keeps
the addressed RWL high for the whole cycle, and Q settles the access time after the
edge. Capture Q at the following rising edge. A write cycle passes the registered data
through a latch that opens while CLK is low, and raises the addressed write wordline
(WWL) in the CLK-low phase only, so the write ends at the next edge before the
registers move. While a write is open, every RBL is clamped to VSS. Q is defined only
in read cycles, from the access time to the next rising edge, so do not rely on it
holding the last read word through other cycles.

```
                   edge k                         edge k+1                        edge k+2
CLK       ____________/---------------\_______________/---------------\_______________/---------------\___
A EN WE   == read of a =X========= write of b ==========X============ next =============X=================
D         ==============X========== data of b ==========X===============================X=================
RWL[a]    _________________/----------------------------\_________________________________________________
WWL[b]    _____________________________________________________________/---------------\__________________
Q         ======= earlier word ========X==== word a ======X================= not a read ==================
                      |<-------------->|
                            t_acc
```

| Parameter | Value | Condition | View | Run |
|---|---|---|---|---|
| CLK period, duty | 1 us, 50% | every bench | | |
| Read access t_acc, CLK 50% to Q 50% | 524.9 ns (limit 1000 ns) | ss_cold, 0.45 V, nominal | extracted | `signoff sim ... access --corner ss_cold` after 7602d8e, 25 ns step cap |
| CLK to RWL | 171.4 ns | ss_cold, 0.45 V | extracted | `signoff sim ... access --corner ss_cold`, commit d87adca |
| RWL to the sense stage's output | 295.0 ns | ss_cold, 0.45 V | extracted | same run |
| Sense stage to Q | 52.3 ns | ss_cold, 0.45 V | extracted | same run |
| RWL to Q of a '1' read after a '0', 20 seeds | 433.7 to 555.1 ns (own limit 550 ns, unmet) | ss_cold, 0.45 V | extracted | CI run of d87adca |
| Register clock to output | 78.1 ns (limit 80 ns) | ss_cold, 0.45 V | schematic | CI run of d87adca |
| Input hold margin, 20 seeds | 7.37 ns (at least 2 ns) | ff_hot, 0.55 V | schematic | CI run of d87adca |
| Write of a 1, of a 0, worst of 20 seeds | 50.4 ns, 64.2 ns (limit 500 ns) | ss_cold, 0.45 V | schematic | CI run of d87adca |
| WE_PH lead over the address register | 33.9% (at least 20%) | ss_cold, worst of every corner at 0.45 and 0.55 V | schematic | CI run of d87adca |
| Data latch lead over the data register | 22.8% (at least 20%) | ss_cold, worst of every corner at 0.45 and 0.55 V | schematic | CI run of d87adca |

The access time includes the input registers, the decoder on the full row's line loads
and a kit flop's input capacitance on Q. The capturing flop needs about 312 ns of setup
for a rising Q at ss_cold, 0.45 V (a separate check of sg13g2_dfrbp_1), so at the
nominal seed about 169 ns are left over. The worst of 20 seeds at ss_cold is 555.1 ns
from RWL to Q, 5 ns over the project's own 550 ns row, and puts Q about 590 ns after
the edge, still ahead of the setup of a nominal capture flop. A kit flop with its own
mismatch at ss_cold, 0.45 V can miss a rising Q that arrives this early. That row stays
unmet and listed.

Each custom input register delays its input past the clock driver's insertion delay,
so a kit flop's fastest clock-to-output at ff_hot, 0.55 V does not break hold. No other
setup or hold time of the inputs has been characterized.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 0.45 | 0.45 | 0.55 | V |
| Temperature | 0 | 27 | 70 | C |
| CLK frequency | | 1 | | MHz |
| CLK duty cycle | | 50 | | % |

The benches use five corners: tt (27 C), ss_cold (ss, 0 C), ff_hot (ff,
70 C), sf_cold (sf, 0 C) and fs_hot (fs, 70 C), at 0.45 V unless a row says otherwise.
The benches feed every input through kit stdcell buffers or flops with 20 ns edges. The
macro has no sleep mode and no retention supply.

## Calibration

A rising CAL while no search runs starts one search. Hold CAL high until CLK falls after
the rising edge that samples it, which two rising edges from one of your flops give.
The search steps the code on the replica's bank one step a cycle. In the high phase the
replica's sense amplifier is auto-zeroed with the step's code applied. In the low phase
the replica bitline moves with the sign of code current minus leakage, and one register
samples the result at the next rising edge. The code steps ahead and backs off by one
when the replica flips, so a code K settles after K + 2 cycles. The search stops at 15
without a flip. For a replica that first flips at code 3, counting edges from the first
one that samples CAL high:

| Edge | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Code on the replica's bank in that cycle | 0 | 1 | 2 | 3 | 4 | off |
| Sampled replica output | | 0 | 0 | 0 | 1 | 1 |
| CODE | previous | 1 | 2 | 3 | 4 | 3 |
| CAL_DONE | 1 after an earlier search, 0 after reset | 0 | 0 | 0 | 0 | 1 |

CODE holds the settled code from the edge that raises CAL_DONE, and every column's bank
uses it in every read. An access that you offer in the cycle in which a search starts is
dropped whole, and one offered at the edge that raises CAL_DONE is done whole. Between
searches the replica bitline is parked at VSS, so the replica draws no current at its
trip.

The code grows with leakage, so it is highest at the fast and hot corners. The
static code in the table is the first code at which the released replica flips, from
its operating points at each code, as a check on the search.

| Corner | Code | Static code | Cycles | Auto-zero settling |
|---|---|---|---|---|
| tt, 27 C | 0 | 1 | 2 | 33.6 ns |
| ss_cold | 1 | 1 | 3 | 202.1 ns |
| ff_hot | 2 | 2 | 4 | 10.4 ns |
| sf_cold | 0 | 1 | 2 | 33.4 ns |
| fs_hot | 2 | 2 | 4 | 18.7 ns |
| tt, 0 C | 0 | 1 | 2 | 51.8 ns |
| tt, 70 C | 1 | 1 | 3 | 19.9 ns |

The table is from `signoff sim signoff/bacsub.toml calib` at each corner and at tt with
`--at temp=0,27,70`, on commit 78258a9 with the slice extracted. Both searches of each
run ended at the same code. The five corners give the same codes and settling as the
CI run of d87adca. The limits are 16 cycles, a code of 14 or less, a code of at least 1
at ff_hot and 250 ns of auto-zero settling, and every run meets them. The table's
codes and cycles are for CAL rising while CLK is low. At ss_cold the leakage is a small
fraction of one LSB, so the search can end at code 0 or 1 depending on where in the
cycle CAL rises. With CAL from a kit flop at the rising edge and the kit's mismatch at
ss_cold, 20 seeds end at code 0 (10), 1 (7) or 2 (3) after 2 to 4 cycles, each at the
replica's flip; in 6 of them REP_Q crossed mid-rail within 150 ns of an edge, where
either neighbouring code is the flip (search bench, CI run of 7602d8e, extracted
slice).

![Code against corner and temperature](code.png)

The code at tt moves from 0 to 1 between 27 C and 70 C. The margins below are taken at
the code of a search at the same corner and temperature, so run a search again after
the die temperature has changed.

## Results

Unless a row says otherwise, each figure comes from the clean-clone CI run of commit
7602d8e, which runs `signoff run` on both configurations. "Extracted" means that the critical column's drawn slice
is simulated from its Magic extraction (capacitance only) with the rest of the column
on the floorplan's wire estimates. "Schematic" means that nothing of the bench is drawn.
No figure here comes from a model.

| Figure | Limit | Value | Where | View |
|---|---|---|---|---|
| Bit errors, whole macro from reset | 0 | 0 (code 0, access 126.1 ns) | tt | extracted |
| Bit errors, all-0, all-1 and checkerboard on the full row | 0 | 0 in 6 runs; ff_hot at 0.45 V, sf_cold at 0.45 and 0.55 V and fs_hot at 0.55 V give no figure in ngspice (docs/stops.md) | every corner, 0.45 and 0.55 V | extracted |
| Bit errors at 0.40 V (stretch) | 0 | 0 | tt | extracted |
| Read access | 1000 ns | 524.9 ns (the access run above; ngspice stopped it in the CI run) | ss_cold | extracted |
| Sensing margin of a '0' read, worst of 20 seeds | 40 mV | 117.6 mV | ff_hot | extracted |
| Sensing margin of a '1' read, worst of 20 seeds | 40 mV | 268.0 mV | ff_hot | extracted |
| Hold static noise margin, worst of 20 seeds | 60 mV | 144.2 mV | fs_hot, worst of all five | schematic |
| Calibration cycles | 16 | 4 | ff_hot, worst of all five | extracted |
| Calibration code | at most 14, at least 1 at ff_hot | 2 | ff_hot | extracted |
| Replica auto-zero settling | 250 ns | 203.2 ns | ss_cold, worst of all five | extracted |
| Active power, write and read pairs at 1 MHz | 5 uW | 2.93 uW | tt | extracted |
| Idle power, clock running | | 2.00 uW (mbias 1.74 uW) | tt | extracted |
| Array bank alone at the trimmed code, 20 seeds | 0 to 1 LSB | 0.30 to 0.52 LSB | ff_hot, fs_hot | extracted |
| Cell read current over margin current | at least 3 | 3.34 to 3.84 | every corner, 0.45 and 0.55 V | schematic |
| CMPB lines against CODE in every read | 0 bits | 0 | every corner (calib), ss_cold (access) | extracted |

The margin of a '0' read is the SA's own trip less RBL at the capture edge, and that of
a '1' read is RBL less the trip. The bench takes both in the same seed after the same
search. The '0' margin is the smaller one because the cell must sink the margin current
and the code current together. At ff_hot the cell carries 2.8 times their sum.

### Reads at the worst corners

![RBL and Q in reads at ss_cold](read_ss_cold.png)

The slowest corner for a read is ss_cold. The plot shows the access bench's run with
every other row storing 0: a read of row 0 storing 0 after a '1', then a read of row
127 storing 1. RBL charges from VSS through the margin and code currents once RWL127
rises, and Q rises 518.7 ns after the edge. The slowest read of the run, 524.7 ns, is
the '1' read right after its write. These times come from measure/access.py on the
bench's written waveforms, and equal the bench's own figures (`signoff sim
signoff/bacsub.toml access --corner ss_cold`, commit 78258a9, extracted).

![RBL and Q in the margin bench](margins.png)

The fastest and hottest corner is where leakage threatens a '0' read. The left plot
shows the seeds with the smallest '0' and '1' margins at ff_hot out of 20 (seeds 17 and
5, 117.6 mV and 268.0 mV), each against its own trip (dashed). The right plot is the
nominal run at ss_cold, where the '0' margin is 158.1 mV and the '1' margin 185.1 mV.
These are `signoff sim signoff/bacsub.toml margin --corner ff_hot --samples 20` and
`--corner ss_cold --samples 0` on commit 78258a9, extracted. measure/margins.py takes the
margins from the written RBL and agrees with the bench's printed figures to 0.05 mV.

### Supply

![Read access and power against supply at tt](supply.png)

| Supply | Read access | Active power | Idle power | mbias, idle |
|---|---|---|---|---|
| 0.45 V | 122.8 ns | 2.86 uW | 1.92 uW | 1.74 uW |
| 0.50 V | 73.5 ns | 5.28 uW | 3.77 uW | 3.51 uW |
| 0.52 V | | 6.59 uW | 4.74 uW | 4.49 uW |
| 0.54 V | | 8.14 uW | 5.94 uW | 5.64 uW |

The table is from `signoff sim signoff/bacsub.toml access` and `power` at tt with
`--at vdd=...` on commit 78258a9, extracted, with no bit error in any power run. The
access transients at 0.52, 0.54 and 0.55 V stopped with "timestep too small" in the
bench's clock buffer (xbclk.net1), and the power transient at 0.55 V on the bench's
charge meter node, so those points are missing. These stops have not been analysed
further; the one that ngspice makes in the patterns runs is described in docs/stops.md. Power rises much faster than the supply because mbias, nine tenths of the idle
power at 0.45 V, nearly doubles its current by 0.50 V. The active power limit of 5 uW
applies at 0.45 V. At ff_hot, 0.55 V mbias alone draws 20.9 uA (docs/crossings.md).

### Hold

![Hold butterfly at fs_hot](butterfly.png)

The hold static noise margin is the smaller lobe of the cell's butterfly with both
wordlines low and the write bitlines at VDD. The plot is the worst of 20 seeds at fs_hot
(144.2 mV, the lobe that holds a '1'), from `signoff sim signoff/bacsub.toml snm
--corner fs_hot` on commit 78258a9, schematic. It equals the CI figure. At 0.55 V the
nominal margin is 221.5 mV at ff_hot and 242.0 mV at ss_cold (docs/crossings.md).

## Layout

![The drawn slice](../docs/slice_layout.png)

The drawn core is an eight-cell slice of the critical column beside eight replica read
stacks, each column with its compensation bank folded under it and the column's sense
amplifier below that. It is 18.02 by 57.15 um (1029.6 um2), DRC clean and LVS matched
in signoff/bacsub_slice.toml. The cell pitch is 2.41 um and the column pitch 5.375 um.
The floorplan of the whole macro (a 346.2 um column and a 105.5 um row) takes about
36,500 um2 for the array, banks, sense amplifiers and row drivers, without the control
logic, registers and bank line drivers. docs/layout.md describes both.

## Real-number model

model/bacsub_model.sv is a real-number SystemVerilog model of the whole macro for
system simulation in Icarus. It holds the 128 words, registers the access at the rising
edge and runs the search logic of rtl/ on a replica that follows the same currents as
the transistors. Each read bitline is a real node on C_RBL, charged by the margin and
code currents less the leakage of its column's 128 stacks and discharged by the
selected cell for a '0'. Q follows the bitline across the sense amplifier's trip after a
delay that depends on the bitline's slope. The model reads its figures from a parameter
file (`+parameters=FILE`), which the model bench writes from block simulations at one
corner: the bitline currents against voltage, C_RBL, the trip, the sense delay curves,
the replica's flip current, the cell's write time and the periphery's delays and
energies.

The model bench also simulates the access bench's read case on the transistors, with
the drawn slice extracted, and compares CLK to Q. The specification asks for 20 % at
tt. The figures below come from `make model-patterns` (docs/model.md): the model bench
at commit fd2dc79, at ff_hot at d3f55f7 once its check of the sense delay allowed the
slightly negative delay of a slow falling edge there, and the patterns at 708ce3e. They
are model against extracted.

| Corner | '1' read, model | '1' read, transistors | '0' read, model | '0' read, transistors | Error |
|---|---|---|---|---|---|
| tt | 122.7 ns | 122.8 ns | 94.0 ns | 97.5 ns | 3.7 % |
| ss_cold | 534.1 ns | 523.7 ns | 381.0 ns | 443.0 ns | 14.0 % |
| ff_hot | 47.4 ns | 42.9 ns | 43.1 ns | 39.3 ns | 10.6 % |
| sf_cold | 241.1 ns | 240.5 ns | 156.4 ns | 163.2 ns | 4.2 % |
| fs_hot | 71.6 ns | 72.6 ns | 65.3 ns | 66.7 ns | 2.2 % |

With each corner's parameters the model writes and reads every word with all-0, all-1,
checkerboard and inverse checkerboard data and one March C- pass, and gives no bit
error at any corner. Its search ends at the transistors' code at tt, ff_hot, sf_cold
and fs_hot. At ss_cold it ends at code 0 where the transistors' calib bench, with CAL rising while
CLK is low, ends at 1.
There the model bench finds the replica's flip within its 1 nA test step of the leakage
(a tenth of an LSB at ss_cold), so the model cannot tell code 0 from code 1. Use the
transistors' code when you judge margins at ss_cold.

## Plots

doc/plots.py made every PNG of this datasheet except the slice's picture, which `make
layout-png` draws from the slice's GDS. To redraw them, run the benches (`make
sheet-runs`, about 45 minutes on two cores, outside CI) and then `make plots`, which
needs matplotlib. The script reads the run folders under build/sheet, prints every
figure that it plots, and stops with an error if a run is missing or stopped.
