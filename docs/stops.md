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
search's registers became latch pairs. Their step caps are now 20 and 30 ns, under
which both finish (docs/failures.md, "Search registers with mismatch at ss_cold").

## Stand-in runs

The same cases run outside CI on a copy of the deck whose only change is the step cap
of 50 ns, the setting under which they finished before the 10 ns cap was set for the
capture flops at ff_hot (docs/failures.md, "Stops and run time with the drawn slice").
You run them with

    make patterns-stops

which writes the copy and its configuration to build/stops/ and runs `signoff sim` on
the case that stops in CI today. In the clean-clone CI run of commit 66fec4c that is
ff_hot at 0.45 V, whose second transient stopped at 8.01 us. Before the search's
registers became pairs of kit latches, ss_cold at 0.45 V and ff_hot at 0.55 V stopped
instead (clean-clone CI run of d87adca); in the CI run of 66fec4c both give 0 bit
errors. Two more runs of that CI run gave no figure without a stop: at sf_cold, 0.45 V
an operating point of one transient failed with an ngspice error although the run
printed 0 bit errors, and the log of fs_hot, 0.55 V ends after an operating point with
neither a figure nor an error message. Neither has a stand-in yet. The stand-in below
ran on the tree of ef64308, whose circuit 66fec4c keeps,
with the slice extracted, in about 25 minutes beside other runs.

| Case | Stops in CI's deck (66fec4c) | Stand-in (50 ns cap) | rbl_at_rwl_mv | wwl_lead_ns |
|---|---|---|---|---|
| ff_hot, 0.45 V | yes, at 8.01 us | 0 bit errors | 13.4 | 2.50 |

On the circuit of d87adca the ff_hot, 0.55 V stand-in missed the even bits of row 0's
last read, so a 50 ns cap can lose a captured bit at ff_hot (docs/failures.md, "Cause of
the ff_hot errors in the captured words"). This stand-in's 0 bit errors show the case
with its words read right under that cap; the row stays pending, since the CI deck
itself gives no figure.
