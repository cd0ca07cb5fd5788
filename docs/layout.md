# Slice layout

The slice (bacsub_slice) is the drawn core of the macro. It contains two columns side by
side at the column pitch that the array tiles. On the left is the critical column: eight
8T cells, its compensation bank, margin strip, sense amplifier and clamp. On the right is
the replica column: eight replica read stacks at the cell pitch, its own bank and margin
strip, and its park device. An ordinary column of the array is the critical column's
drawing. The slice is drawn by layout/bacsub_slice.py, a gdstk script that places these
devices and their wires and nothing else. The device sizes are named constants at the
top of the script, each with the schematic device it stands for, and every place follows
from them and from the kit's rules. A size change in blocks/ is therefore one edit in the
script.

    make layout        # writes build/layout/bacsub_slice.gds
    make layout-png    # redraws docs/slice_layout.png with KLayout

No GDS is committed. The configuration signoff/bacsub_slice.toml holds the slice alone,
with the locked limits of signoff/bacsub_slice.limits.toml and one row of the project's
own on the read time.

![Slice layout](slice_layout.png)

## Floorplan

Each column is one pitch wide. The cells run in y with row 0 at the bottom and row 127
at the top, and the bank, the margin strip and the sense amplifier are placed below
row 0 within the same pitch. The figures below are from the script (`make layout`
prints the pitches) and from the drawn GDS.

| Figure | Value |
|---|---|
| Cell pitch along the bitlines | 2.41 um |
| Ordinary column pitch (the critical column) | 5.375 um |
| Replica column pitch | 5.375 um |
| Code unit strip pitch | 1.075 um, five strips a column |
| Height under a column, from row 0's bottom edge to the bottom of the sense amplifier band | 37.69 um |
| Slice bounding box | 18.02 by 57.15 um, 1029.6 um2 |

The area is bacsub_slice.area_um2 of `signoff run signoff/bacsub_slice.toml -j 2`. The
bounding box also contains the dummy strips and the code line straps at both ends of the
bank row. These belong to the array's two ends, not to a column.

The column pitch is set by the cell. The cell with its substrate tie is 5.18 um wide,
from the write wordline pad at x = -0.52 um to the tie's edge at 4.66 um. The next
column's wordline pad must keep 0.18 um of Metal1 spacing from that tie. Five code unit
strips need 5.15 um, so they fit, and the pitch is rounded up to a multiple of five grid
steps so that the strips of every column lie on one 1.075 um grid. The replica column
has the same pitch because its bank is a translated copy of the column's.

| Region, from the top (y in um, x from the critical column's origin) | y | Contents |
|---|---|---|
| Cells | 0 to 19.28 | 8 cells (critical column), 8 replica stacks (replica column) |
| Upper tie | -1.1 to -0.8 | N-well tie and VDD rail over both columns |
| Banks | -1.31 to -25.25 | five strips of three code units under each column, one dummy strip at each end |
| Lower tie | -25.76 to -25.46 | N-well tie and VDD rail |
| Margin strips | -31.55 to -25.97 | margin device and switch of each column |
| Sense amplifier band | -37.69 to -31.73 | sense amplifier and clamp (critical column), park device (replica column), substrate tie |

### Cells

Each cell is the 6T latch in two diffusion rows (the NMOS row WBL, access, Q,
pull-down, VSS, pull-down, QB, access, WBLB, and the PMOS row above it) with the read
stack in y beside it and the substrate tie at the right edge. Cells are placed in
mirrored pairs. Two cells of a pair share the read stack's RBL contact, the VDD rail and
the N-well with its tie, and neighbouring pairs share the VSS rail and the read stack's
ground contact.

Four Metal2 tracks run over the column: WBL, WBLB, VDD and RBL, in that order. VDD is
placed between WBLB and RBL, so the read bitline is shielded from the write bitline's
swing. Each cell's VDD rail on Metal1 runs out to the VDD line, which replaces the line
over the middle of the cell. The write wordline of each cell is a poly bar below its
NMOS row, and the read wordline is the read stack's access gate. Rows 1 to 6 have both
wordlines tied to VSS. Rows 0 and 127 carry the ports WWL0, RWL0, WWL127 and RWL127 on
Metal1 pads. The latch nodes of every cell carry labels with their schematic names
(xc1/q and so on). The six tied cells are interchangeable, so without the labels the
extraction would give their latches placeholder names that no bench can set.

### Replica column

The replica stacks are copies of the cells' read stacks at the same x in their own
column: the same strip in y, the same gate and pad positions, and the same sharing of
the RBLR and ground contacts between mirrored neighbours. The access gate is tied to VSS
and the drive gate to the replica's VDD line. That line lies on the track of the
column's VDD line, so RBLR has the same neighbour on Metal2 as RBL. Each stack has its
own substrate tie, at the place of the cell's tie.

## Banks and matching

Each bank has five vertical strips of diffusion under its column. Each strip holds three
code units (W = 0.3 um, L = 7.5 um, L along y). From the top, a strip is an RBL drain,
a gate, a VDD source, a gate, an RBL drain, a gate and a VDD source. The middle source
and the lower drain are shared by the units above and below them. The bits of the units,
by gate row and strip, are:

    row 1:  3 3 2 3 3
    row 2:  2 1 0 1 2
    row 3:  3 3 2 3 3

The arrangement is symmetric about the bit-0 unit at the bank's centre, so every bit's
units have their centroid there. Each drain row is a Metal1 line over the five strips,
tapped by the bitline. The two source rows, the upper tie and the lower tie are VDD
rails over the whole bank row.

The replica's bank is a translated copy of the column's bank, one column pitch to the
right. Both banks have the same unit order and orientation, and the same neighbours. The
strips lie on one 1.075 um grid across both columns, so the edge strips of each bank
have a strip beside them at the same distance. A dummy strip with every node on VDD is
placed at each end of the row, as at the two ends of the array. All units, the dummies,
the margin strips and the sense amplifier's PMOS share one N-well.

The gate of each unit has a poly pad on its left with a via stack up to its bit's gate
line. The gate lines run on Metal3 over the gates, two or three a gate row. The column's
lines run west to Metal2 straps (CMPB3 to CMPB0), and the replica's lines run east to
its straps (CMPBR3 to CMPBR0). In the array, these straps would be the bank lines'
drivers at the row's ends. Between a strip's gate pads there is one free Metal2 track.
Strip 3's track carries the bitline down through the bank, strip 1's carries VSS to the
sense amplifier, and strip 2's joins the VDD rails.

The margin strip (4 margin fingers on MBIAS, 2 switch fingers on MRG_ENB) sits below
the bank with its output slot under the bitline, and its slots read VDD, MS, VDD, MS,
RBL, MS, VDD from the bottom. The replica's strip is the same with its switch gate on
VDD. MBIAS and MRG_ENB are Metal3 lines at the margin strips' pads, and MBIAS reaches
both strips.

## Sense amplifier and clamps

The sense amplifier is drawn mirrored in x, so its input (the RBL poly pad) lies under
the bitline. Its PMOS and N-well tie face the margin strip in the bank's N-well, and its
NMOS sits on a VSS rail at the bottom. The clamp (XN_CLAMP, gate CLAMP) hangs below
that rail, under the bitline. Its source contact is on the rail, and its drain is the
bitline's lowest tap. The replica column has the same rail and an identical device
(XCLAMP_R, gate PARK) at the same place, on RBLR. A substrate tie runs under both
devices. VSS reaches the rail from the cells' VSS on strip 1's Metal2 track, and VDD
from the lower bank rail through the margin strip's Metal1 line.

## Netlist form

LVS matches blocks/bacsub_slice.sp with one change of form. The replica's XRA and XRD
with m = 8 are written as eight two-device stacks (XRA0 to XRA7, XRD0 to XRD7), each with
its own middle node, as drawn. The sizes are unchanged and the netlist is electrically
the same, since all eight middle nodes are at one potential.

## Checks

    signoff run signoff/bacsub_slice.toml -j 2

| Check | Result |
|---|---|
| drc | no marker, main and extra rules of the kit's deck |
| lvs | matched |
| pex | 106.9 fF of wiring (bacsub_slice.wiring_fF, extracted) |
| spec | slice_margin and slice_rbl_trip_ss_cold met, extracted |
| faults | slice_contact caught by lvs |

The planted fault tests/faults/slice_contact.patch leaves out the drain contact that the
column bank's bit-0 unit shares with the bit-2 unit below it. LVS then finds two PMOS
drains missing from RBL.

## Slice bench

benches/slice.sp simulates the extracted slice with the column's other 120 cells as one
bacsub_cell with n = 120, the replica's other 119 stacks as kit devices with m = 119, an
mbias, and the other rows' share of the bitline wires from macro/wires.sp. CLAMP and PARK
are tied to VSS. The bench first takes the trip of the slice's own sense amplifier from a
DC sweep of the held RBL. It then trims the replica as one step of the search does. RBLR
starts at the trip, and the trimmed code is the lowest one at which RBLR has risen past
the trip after 500 ns. With the trimmed code on the column's bank and the margin switch
on, row 0 is read as a '1' from RBL at VSS with every other row storing 0, and as a '0'
from RBL at VDD with every other row storing 1. margin_mv is the worse of the two levels
against the trip, 1 us after RWL0 rises. rbl_trip_ns is the time from RWL0's rise to
RBL's crossing of the trip in the '1' read.

The deck runs through benches/slice_deck.py, which inlines blocks/bacsub_cell.sp and
blocks/bacsub_mbias.sp with their title lines made comments. Both are loads that are
never drawn. signoff judges a bench that holds a listed cell without layout on the
schematic, so they cannot be listed cells of this configuration.

The table below is extracted, from `signoff run signoff/bacsub_slice.toml -j 2` on the
drawing described here (SIGNOFF PASS).

| Corner | Trim code | Trip (mV) | '1' level (mV) | '0' level (mV) | margin_mv | rbl_trip_ns | c_rbl_ff |
|---|---|---|---|---|---|---|---|
| tt | 1 | 165.5 | 449.6 | 21.9 | 143.6 | 63.3 | 115.1 |
| ss_cold | 1 | 170.5 | 449.9 | 14.8 | 155.7 | 263.0 | 114.1 |
| ff_hot | 2 | 160.6 | 438.6 | 34.5 | 126.1 | 25.0 | 116.1 |

The slice_margin limit is 40 mV. The project's row slice_rbl_trip_ss_cold bounds
rbl_trip_ns at ss_cold to 300 ns, the share that the read budget at ss_cold gives RBL
from VSS to the sense amplifier's trip.

At ss_cold the replica's net current at the trip is close to zero near code 0, so the
trim there can be 0 or 1. The same bench on the column-end drawing that came before
this one (same C_RBL within 0.05 fF) trimmed to code 0 and gave rbl_trip_ns = 303.2 ns
at ss_cold, 3 ns over the row. The row therefore holds with little room, and a drawing
change that moves the trim to code 0 will show there first.

The banks' matching is checked by the macro's compensation_bank row (0 to 1 LSB) at
fs_hot over 20 seeds, on the extracted slice: `signoff sim -j 2 signoff/bacsub.toml margin
--corner fs_hot --samples 20 --out build/signoff/bank_fs` gave bank_residual_lsb from
0.300 to 0.514 LSB (sigma 0.049), with trim code 2 and read code 2 in every seed. The
same run gave sense margins of at least 106.4 mV ('0') and 295.9 mV ('1').

## Capacitance and coupling

The per-net figures are the sums of the capacitors on each net in
build/extracted/bacsub_slice.spice, written by `signoff extract signoff/bacsub_slice.toml
bacsub_slice --to build/extracted`.

| Figure | Extracted |
|---|---|
| Slice wiring on RBL | 12.4 fF |
| Slice wiring on RBLR | 11.5 fF |
| RBL to WBLB over the eight cells | 0.007 fF |
| RBL to WBL over the eight cells | none extracted |
| All wiring of the slice | 106.9 fF |

Before the VDD line was moved between the two bitlines, RBL ran beside WBLB on Metal2
at 0.35 um with 2.50 fF of coupling over the eight cells. RBL's wiring is now mostly
its run over the cells, its line in y through the bank (37 um down to the clamp), and
the three drain lines across the strips. c_rbl_ff (the slice bench's figure, about
115 fF) is the whole column's RBL capacitance: the imaginary part of the holding
source's current over 2 pi f at 100 MHz, the larger of RBL at VSS and at the trip, with
the slice extracted and the rest of the column as in the bench.

## Macro floorplan

The array has 16 columns and the replica column in one row of 17 pitches, with the row
drivers at one end. Every column has the drawn column's length.

| Figure | Value | Derivation |
|---|---|---|
| Column length | 346.2 um | 128 x 2.41 um of cells plus 37.69 um of bank and sense amplifier |
| Row length | 105.5 um | 17 x 5.375 um, 2 x 1.075 um of dummy strips at the ends, and 12 um of row drivers |
| Area of array, banks, sense amplifiers and row drivers | 36 500 um2 (0.0365 mm2) | column length times row length |

The row drivers' 12 um width is an estimate, since they are not drawn. The area does
not include the control logic, the registers or the bank line drivers.
