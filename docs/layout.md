# Slice layout

The slice (bacsub_slice) is the drawn core of the critical read column: eight 8T cells,
the eight replica read stacks beside them, the column's and the replica's compensation
banks and the column's sense amplifier. It is drawn by layout/bacsub_slice.py, a gdstk
script that places these devices and their wires and nothing else. The device sizes are
named constants at the top of the script, each with the schematic device it stands for,
and every place in the drawing follows from them and from the kit's rules. A size change
in blocks/ is therefore one edit in the script.

    make layout        # writes build/layout/bacsub_slice.gds
    make layout-png    # redraws docs/slice_layout.png with KLayout

No GDS is committed. The configuration signoff/bacsub_slice.toml holds the slice alone,
with the locked limits of signoff/bacsub_slice.limits.toml.

![Slice layout](slice_layout.png)

## Floorplan

The column stands at the top left of the slice with its bitlines running in y. The bank
row lies below it along x, and the sense amplifier sits to the right of the column's
lower end, on the column's VSS rail.

| Region | Place (um) | Contents |
|---|---|---|
| Column | x -0.5 to 5.6, y -0.15 to 19.4 | 8 cells at a pitch of 2.41 um in y, each 6.15 um wide with its replica stack and substrate tie |
| Sense amplifier | x 5.9 to 9.1, y 0.5 to 4.8 | first stage (P1, N1) and output stage (P2, N2), own well and tie |
| Bank row | x -2.0 to 35.0, y -12.6 to -0.8 | column margin strip, 2 dummies, 30 code units, 2 dummies, replica margin strip, one N-well |
| Gate buses | y -17.2 to -12.9 | ten M3 lines: CMPB3 to CMPB0 and CMPBR3 to CMPBR0 interleaved, MBIAS, MRG_ENB |

The bounding box is 37.0 by 36.7 um, 1357 um2 (the figure bacsub_slice.area_um2 of
`signoff run signoff/bacsub_slice.toml -j 1`). The bank row sets both dimensions: its
units have L = 10 um, and 34 of them at a pitch of 0.88 um span 30 um.

### Cells

Each cell is the 6T latch in two diffusion rows (the NMOS row WBL, access, Q,
pull-down, VSS, pull-down, QB, access, WBLB, and the PMOS row above it) with the read
stack in y beside it. Cells are placed in mirrored pairs. Two cells of a pair share the
read stack's RBL contact, the VDD rail and the N-well with its tie, and neighbouring
pairs share the VSS rail and the read stack's ground contact. The read access drain is
thus half of a shared contact, as the ad and pd of Xread_access in blocks/bacsub_cell.sp
assume. The extracted drain of a read access device has ad = 0.060 um2 and pd = 0.70 um,
against 0.057 um2 and 0.68 um in the schematic.

WBL, WBLB and RBL run on Metal2 over the column, as do VDD and the replica stacks' VDD.
The write wordline of each cell is a poly bar below its NMOS row, and the read wordline
is the read stack's access gate. Rows 1 to 6 have both wordlines tied to VSS on Metal1,
and rows 0 and 127 carry the ports WWL0, RWL0, WWL127 and RWL127 on Metal1 pads. The
latch nodes of every cell carry labels with their schematic names (xc1/q and so on),
because the six tied cells are interchangeable and the extraction would otherwise give
their latches placeholder names that no bench can set.

The sense amplifier's clamp (XN_CLAMP, gate CLAMP) and the replica's park device
(XCLAMP_R, gate PARK) sit above the column's top end, on the read stack's and the
replica stack's strips. Each shares the column end's VSS contact as its source, and its
drain is the end of RBL or RBLR on Metal2. The CLAMP and PARK ports are the Metal1 pads
of their gates.

### Replica stacks

The replica stacks are copies of the cells' read stacks, 1 um to their right: the same
strip in y, the same gate and pad positions, and the same sharing of the RBLR and ground
contacts between mirrored neighbours. The access gate is tied to VSS and the drive gate
to VDD. A Metal1 substrate tie runs in y to the right of the replica stacks and joins the
VSS rails.

## Matching of the banks

The code units of both banks are vertical strips of W = 0.15 um and L = 10 um in one row.
The 15 units of each bank are interleaved pairwise, a column unit beside a replica unit
of the same bit, and the pairs follow the bit order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, which
is symmetric about the row's centre:

    d d C R C R R C C R C R R C R C C R C R C R R C R C C R R C R C d d
    - - 3 3 2 2 3 3 1 1 3 3 2 2 3 3 0 0 3 3 2 2 3 3 1 1 3 3 2 2 3 3 - -

The pairs of each bit alternate between column first and replica first, so for bits 1
to 3 the column's and the replica's units have the same centroid, and that centroid is
the row's centre. Bit 0 is a single pair, whose units lie half a pitch (0.44 um) either
side of the centre. Two dummy units at each end have gate, source and drain on VDD. The
units, the dummies and both margin strips share one N-well with a tie along the whole
VDD rail under the sources.

Each margin strip holds the margin device (4 fingers, gate MBIAS) and its switch (2
fingers) in one diffusion: VDD, MS, VDD, MS, RBL (or RBLR), MS, VDD. The column's strip
is at the left end of the row, with its switch on MRG_ENB. The replica's strip is at the
right end, with its switch gate on VDD.

RBL runs over the column units' drains on Metal2 and RBLR over the replica units on
Metal3, so neither crosses the other on its own layer. The sense amplifier's input
leaves the RBL bus through a gap between two replica units.

## Netlist form

LVS matches blocks/bacsub_slice.sp with one change of form: the replica's XRA and XRD
with m = 8 are written as eight two-device stacks (XRA0 to XRA7, XRD0 to XRD7), each with
its own middle node, as drawn. The sizes are unchanged and the netlist is electrically
the same, since all eight middle nodes sit at one potential.

## Checks

    signoff run signoff/bacsub_slice.toml -j 1

| Check | Result |
|---|---|
| drc | no marker, main and extra rules of the kit's deck |
| lvs | matched |
| pex | 136.5 fF of wiring (bacsub_slice.wiring_fF, extracted) |
| spec | slice_margin met at tt, ss_cold and ff_hot, extracted |
| faults | slice_contact caught by lvs |

The planted fault tests/faults/slice_contact.patch leaves out the drain contact of the
column bank's bit-0 unit. LVS reports a layout net with one PMOS drain that is missing
from RBL.

## Slice bench

benches/slice.sp simulates the extracted slice with the column's other 120 cells as one
bacsub_cell with n = 120, the replica's other 119 stacks as kit devices with m = 119, an
mbias, and the other rows' share of the bitline wires from macro/wires.sp. It first takes
the trip of the slice's own sense amplifier from a DC sweep of the held RBL. It then
trims the replica as one step of the search does: RBLR starts at the trip, and the
trimmed code is the lowest one at which RBLR has risen past it after 500 ns. With the
trimmed code on the column's bank and the margin switch on, row 0 is read as a '1' from
RBL at VSS with every other row storing 0, and as a '0' from RBL at VDD with every other
row storing 1. margin_mv is the worse of the two levels against the trip, 1 us after
RWL0 rises.

The deck runs through benches/slice_deck.py, which inlines blocks/bacsub_cell.sp and
blocks/bacsub_mbias.sp with their title lines made comments. Both are loads that are
never drawn, and signoff judges a bench that holds a listed cell without layout on the
schematic, so they cannot be listed cells of this configuration.

Extracted, with the code units of 0.3/7.5 um, from `signoff run signoff/bacsub_slice.toml -j 1`
(the whole configuration, SIGNOFF PASS; slice area 1433.5 um2, wiring 136.0 fF):

| Corner | Trim code | Trip (mV) | '1' level (mV) | '0' level (mV) | margin_mv | C_RBL (fF) |
|---|---|---|---|---|---|---|
| tt | 1 | 165.5 | 449.7 | 21.9 | 143.6 | 99.9 |
| ss_cold | 0 | 170.5 | 449.9 | 12.4 | 158.1 | 98.9 |
| ff_hot | 2 | 160.6 | 438.7 | 34.5 | 126.1 | 100.9 |

The rest of this page, the table below among it, was measured with the code units of
0.15/10 um that the bank had before its LSB grew (docs/failures.md, "Compensation bank
residual"): `signoff sim signoff/bacsub_slice.toml slice --corner tt,ss_cold,ff_hot -j 1`
gave

| Corner | Trim code | Trip (mV) | '1' level (mV) | '0' level (mV) | margin_mv | RWL0 to trip, '1' read (ns) |
|---|---|---|---|---|---|---|
| tt | 1 | 165.5 | 449.6 | 20.2 | 145.3 | 58 |
| ss_cold | 0 | 170.5 | 449.9 | 12.4 | 158.1 | 261 |
| ff_hot | 4 | 160.6 | 438.4 | 33.4 | 127.2 | 24 |

The limit is 40 mV. With `--schematic` the same bench gives 145.3, 157.5 and 127.2 mV,
so the drawing costs the static levels less than 1 mV. At ss_cold the replica's net
current at code 0 is within a fraction of a picoampere of zero (RBLR moves +0.14 mV
extracted and -0.15 mV on the schematic in 500 ns), so the trimmed code there is 0
extracted and 1 on the schematic. One LSB at ss_cold is 2.8 nA against the 65 nA margin
current, so the levels do not depend on it.

## Capacitance against the estimates

| Figure | Extracted | Estimate | Source of the estimate |
|---|---|---|---|
| C_RBL of the whole column, tt | 98.8 fF | 91.3 fF | docs/currents.md (schematic, 46 fF wire estimate) |
| C_RBL, ss_cold and ff_hot | 97.8 and 99.8 fF | 90.4 and 92.1 fF | docs/currents.md |
| Slice wiring on RBL | 11.4 fF | 2.9 fF | c_bitline_slice in macro/wires.sp (8/128 of 46 fF) |
| Slice wiring on RBLR | 11.0 fF | 2.9 fF | the same share of c_bitline in macro/bacsub_column.sp |
| All wiring of the slice | 136.5 fF | none | |

C_RBL is the c_rbl_ff figure of the slice bench: the imaginary part of the holding
source's current over 2 pi f at 100 MHz, the larger of RBL at VSS and at the trip, with
the slice extracted and the rest of the column as in the bench. The same bench with
`--schematic` gives 88.4 fF at tt, which is the currents figure less the slice's 2.9 fF
wire share. The slice's wiring figures are the sums of the capacitors on each net in
build/extracted/bacsub_slice.spice, written by `signoff extract signoff/bacsub_slice.toml
bacsub_slice`; the total is the pex check's bacsub_slice.wiring_fF.

The drawn RBL carries 7.5 fF more than the estimate. Most of it is the bank's RBL bus,
29 um of Metal2 from the column's margin strip to the last column unit, and the contact
heads that each 0.15 um unit needs for its contacts. The column's own run over the eight
cells is 19.3 um, against the 14.4 um that the estimate's cell pitch of 1.8 um gives.

In the '1' read at ss_cold RBL reaches the trip 261 ns after RWL0, against 222 ns on the
schematic in the same bench. The larger C_RBL accounts for about 26 ns and the trimmed
code (0 against 1, one LSB less) for about 10 ns. Each gate bus ends at its last tap:
when every bus ran the whole row, MRG_ENB alone carried 9.5 fF of wire, the bench's
buffer turned the margin switch on 40 ns later, and the same read took 287 ns.
