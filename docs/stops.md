# Patterns runs that stop in ngspice

Some patterns runs of the macro stop with "Timestep too small" and give no figure. The
cause is in ngspice-45, not in the circuit. A Newton step drives a small node far off,
where a PSP device returns NaN. ngspice keeps that failed iterate after it rejects the
time point, and with the predictor of this build every device, its own capacitors
included, starts each retry from it, so the step falls to its floor. Restoring the last
accepted solution before a retry finishes such runs, and no option, tolerance, step cap
or parasitic does that. A setting only moves the stop to another run. The stops are
deterministic for a deck and its circuit, so a run that stops in one place stops there
every time, and a change of circuit can move the stop to another corner.

These runs stand in signoff/pending under the patterns row with a reason that starts
with 'tool:'. The other runs of the row are judged in CI as usual.

The same stops hit the macro bench at tt and the access bench at ss_cold when the
search's registers became latch pairs, and the access bench again when the search logic
was remapped (30 ns stopped at 8.96 us in the CI run of 7602d8e). Their step caps are
now 20 and 25 ns, under which both finish on that netlist (docs/failures.md, "Search
registers with mismatch at ss_cold" and "Search paths with mismatch at ss_cold").

## Stand-in runs

The same cases run outside CI on a copy of the deck whose only change is the step cap
of 50 ns, the setting under which they finished before the 10 ns cap was set for the
capture flops at ff_hot (docs/failures.md, "Stops and run time with the drawn slice").
You run them with

    make patterns-stops

which writes the copy and its configuration to build/stops/ and runs `signoff sim` on
the case that stops in CI today. In the clean-clone CI run of commit 7602d8e that is
ff_hot at 0.45 V, which stopped at 15.5 us (at 8.01 us in the CI run of 66fec4c). Before
the search's registers became pairs of kit latches, ss_cold at 0.45 V and ff_hot at
0.55 V stopped instead (clean-clone CI run of d87adca); in the CI runs of 66fec4c and
7602d8e both give 0 bit errors. Three more runs of the CI run of 7602d8e gave no figure
without a stop: the logs of sf_cold at 0.45 and 0.55 V (where gmin and source stepping
failed at the operating point) and of fs_hot at 0.55 V end with neither a figure nor an
error message. None of them has a stand-in yet. The stand-in below ran on the tree of
ef64308, with the slice extracted, in about 25 minutes beside other runs; the search
logic of 7602d8e differs from it.

| Case | Stops in CI's deck (66fec4c and 7602d8e) | Stand-in (50 ns cap) | rbl_at_rwl_mv | wwl_lead_ns |
|---|---|---|---|---|
| ff_hot, 0.45 V | yes, at 8.01 and at 15.5 us | 0 bit errors | 13.4 | 2.50 |

On the circuit of d87adca the ff_hot, 0.55 V stand-in missed the even bits of row 0's
last read, so a 50 ns cap can lose a captured bit at ff_hot (docs/failures.md, "Cause of
the ff_hot errors in the captured words"). This stand-in's 0 bit errors show the case
with its words read right under that cap; the row stays pending, since the CI deck
itself gives no figure.
