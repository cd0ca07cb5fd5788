# Devices at 0.45 V and the 8T cell

The cell and the periphery are sized from device tables simulated at the operating
supply of 0.45 V. At this supply the sg13_lv devices run near or below threshold, and
the NMOS shows a strong reverse short channel effect (RSCE): its drive current rises
with channel length up to about 0.3 to 0.5 um before it falls. The PMOS shows no such
rise. Every figure on this page comes from the kit's transistor models (schematic), at
the five corners of the specification, all at 0.45 V.

![Drive current against L](id_vs_l.png)

## Device tables

You regenerate the tables and the plot above with `make tables` (about 25 s). The target
runs benches/devsweep.sp at every corner through
`signoff sim build/scratch/devices.toml devsweep --corner C`, and measure/devtables.py
parses the printed figures into these files:

| File | Contents |
|---|---|
| tables/sg13_lv_nmos_C.csv, tables/sg13_lv_pmos_C.csv | W = 1 um, \|Vds\| = 0.45 V, \|Vgs\| from 0 to 0.45 V in 25 mV steps at L = 0.13 to 2 um: drain current per um and gm/ID. The row at vgs_v = 0.45 is the on-current, the row at vgs_v = 0 the off-current. |
| tables/read_stack.csv | Two NMOS in series, W = 0.3 um each, at every L: on-current (both gates high) and leakage of an unselected stack (RWL low, RD on) |
| tables/delay_fo4.csv | FO4 inverter delay (Wn = 0.74 um, Wp = 1.12 um, the sg13g2_inv_1 sizes) at L = 0.13 to 0.5 um, and of sg13g2_inv_1 itself |

The generator stops with a non-zero exit when a figure is missing or unreadable, and it
writes nothing in that case.

Drive current per um at |Vgs| = |Vds| = 0.45 V (uA/um, devsweep):

| Corner | NMOS 0.13 | NMOS 0.3 | NMOS 0.39 | NMOS 0.5 | NMOS 1 | PMOS 0.13 | PMOS 0.5 | PMOS 1 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.90 | 8.49 | 9.03 | 8.80 | 6.47 | 1.61 | 1.03 | 0.63 |
| ss_cold | 0.23 | 2.90 | 3.57 | 3.86 | 3.43 | 0.16 | 0.33 | 0.22 |
| ff_hot | 7.79 | 17.9 | 17.2 | 15.6 | 10.0 | 6.81 | 2.50 | 1.45 |
| sf_cold | 0.58 | 4.73 | 5.48 | 5.69 | 4.67 | 2.14 | 1.27 | 0.79 |
| fs_hot | 5.16 | 13.9 | 13.6 | 12.6 | 8.36 | 1.48 | 1.00 | 0.60 |

The NMOS peak lies at 0.5 um at the cold corners, 0.39 um at tt and 0.3 um at the hot
corners. Between
0.13 and 0.39 um the NMOS gains 4.8x at tt, 9.4x at sf_cold and 16x at ss_cold. Its
leakage rises with L too (at ff_hot, 0.53 nA/um at 0.13 um and 3.1 nA/um at 0.3 um).
The tables are for W = 1 um. The 0.3 um wide devices of the cell carry more current per
um (an unselected read stack at ff_hot leaks 1.3 nA, against 0.94 nA scaled from the
1 um table), so take the read-stack table for the cell's currents.

The FO4 delay shows the same effect in logic. At ss_cold an inverter with L = 0.26 um
takes 13 ns, and sg13g2_inv_1 (L = 0.13 um) takes 63 ns. At ff_hot both take about
1.3 to 1.6 ns.

## The 8T cell

blocks/bacsub_cell.sp holds one subcircuit, `bacsub_cell WWL RWL WBL WBLB RBL VDD VSS
n=1`. Q high stores a 1. The read stack pulls RBL low when Q = 0, so a 0 is read as RBL
low. Every device carries m={n}, so one instance with n = 126 stands for the 126
unselected cells of a column, with the mismatch of a single draw scaled by the kit.

| Device | Nodes (d g s) | W (um) | L (um) | Chosen for |
|---|---|---|---|---|
| pullup_q, pullup_qb | Q QB VDD, QB Q VDD | 0.15 | 0.5 | weak against the write access at sf_cold |
| pulldown_q, pulldown_qb | Q QB VSS, QB Q VSS | 0.3 | 0.13 | a weak NMOS, so the trip stays near mid-supply |
| access_q, access_qb | WBL WWL Q, WBLB WWL QB | 0.3 | 0.39 | drive within 4% of the peak at sf_cold |
| read_access | RBL RWL RS | 0.3 | 0.3 | read-stack on/off ratio |
| read_drive | RS QB VSS | 0.3 | 0.3 | read-stack on/off ratio |

No device is wider than 0.3 um, and the longest is 0.5 um.

### Read-stack length

The read bitline settles on the balance of one cell's current against the leakage of
the unselected stacks, so the stack is chosen for I_on at ss_cold over I_off at ff_hot.
From tables/read_stack.csv that ratio is 73 at 0.13 um, 215 at 0.3 um, 213 at 0.39 um
and 204 at 0.5 um. The stack uses L = 0.3 um. Note that an unselected stack at ff_hot
leaks 1.3 nA at this length, so 127 of them leak about 165 nA (21 nA at 0.13 um).

### Write-access length

A write is a fight of the access NMOS against the pull-up PMOS that holds the old 1, and
it is hardest at sf_cold (slow NMOS, fast PMOS, 0 C). The access uses L = 0.39 um,
which gives 5.48 uA/um at sf_cold, within 4% of the 0.5 um peak and 9.4x the current at
0.13 um. Against 0.5 um it keeps more current at the hot corners, leaks less onto the
write bitline and gives a shorter cell.

The pull-up PMOS is lengthened instead of left at minimum, because the PMOS has no RSCE
and its current falls with L. At sf_cold the access (0.3/0.39) drives about 1.64 uA and
the pull-up (0.15/0.5) about 0.19 uA, a ratio of 8.6 from the 1 um tables. With the
kit's sigma Vth (3.9 mV um/sqrt(WL) NMOS, 2.2 PMOS) the two devices have 11.4 and
8.0 mV, and with gm/ID of 14.0 and 14.6 /V at this bias a 4 sigma shift moves the ratio
by a factor of 2.2. The ratio keeps 3.9 after it.

### Latch

The pull-down stays at L = 0.13 um, where the RSCE makes the NMOS weakest below 1 um. That
balances it against the long, narrow pull-up and keeps the inverter trip near
mid-supply at fs_hot (fast NMOS, slow PMOS), where the hold margin is smallest. Trial
sizes of the latch, run on the same snm bench with scratch copies of the cell and the
pull-up at 0.5 um, gave a nominal fs_hot margin of 108 mV with the pull-down at 0.5 um
and 105 mV at 1 um, against 161 mV at 0.13 um. The pull-down is 0.3 um wide rather than minimum to lower its mismatch
(19.7 mV instead of 27.9 mV sigma Vth).

## Results

Hold static noise margin: bench snm (benches/snm.sp, measure/snm.py) on the schematic
of blocks/bacsub_cell.sp, 0.45 V. The bench forces Q and then QB of one instance
through a 1 mOhm path and records both inverter curves in one run, so one mismatch draw
gives both. The figure is the side of the largest square in the smaller lobe.

| Corner | Nominal (mV) | Worst of 20 seeds (mV) |
|---|---|---|
| tt | 186.7 | 167.9 |
| ss_cold | 192.8 | 169.2 |
| ff_hot | 178.0 | 156.9 |
| sf_cold | 176.5 | 145.2 |
| fs_hot | 161.1 | 144.2 |

The specification's limit is 60 mV, worst of 20 seeds at every corner.

Write time: bench write (benches/write.sp) on the schematic, with WBL and WBLB driven by
sg13g2_inv_2, WWL by sg13g2_inv_4, 50 fF of estimated wire on each line, one
unselected real cell and one lumped cell with n = 126. The time runs from WWL at 50% to
both storage nodes within 10% of their new rails.

| Corner | write 1, nominal (ns) | write 0, nominal (ns) | worst of 20 seeds (ns) |
|---|---|---|---|
| tt | 5.6 | 6.8 | not run |
| ss_cold | 41.7 | 46.6 | 61.9 |
| ff_hot | 1.7 | 2.1 | not run |
| sf_cold | 5.3 | 5.9 | 6.7 |
| fs_hot | 4.8 | 6.3 | not run |

Every run, nominal and with mismatch, held its data after the wordline closed, and the
unselected cells kept theirs. ss_cold is the slowest write, because the slow PMOS then
has to pull the new high node up. At 0.55 V the nominal hold margin is 210 mV or more
and every write takes 6.3 ns or less.

## Changes from the published cell

The published cell (T.-H. Kim, J. Liu, C. H. Kim, "A Voltage Scalable 0.26 V, 64 kb 8T
SRAM With Vmin Lowering Techniques and Deep Sleep Mode", IEEE JSSC 2009, Section III-A)
keeps a minimum 6T latch and lengthens the write access 3x and the read stack 2x, for
about 2.4x more write drive. This cell differs as follows.

- The write access is 3x longer as well (0.39 um), but the effect is much stronger in
  this kit, with 4.8x the current at tt and 9.4x at sf_cold.
- The read stack is 2.3x longer (0.3 um). It is placed at the best on/off ratio of the
  stack, not at the drive peak (0.5 um), because the unselected stacks' leakage grows
  with L as well and sets the read margin with leakage compensation.
- The pull-up is 0.5 um long instead of minimum. The kit's PMOS gets weaker with L,
  which helps the write at sf_cold at no cost in hold margin.
- The pull-down stays at minimum length but is 0.3 um wide. At this length it is the
  weakest NMOS, which balances the latch against the weak pull-up.
