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

## Stand-in runs

The same cases run outside CI on a copy of the deck whose only change is the step cap
of 50 ns, the setting under which they finished before the 10 ns cap was set for the
capture flops at ff_hot (docs/failures.md, "Stops and run time with the drawn slice").
You run them with

    make patterns-stops

which writes the copy and its configuration to build/stops/ and runs `signoff sim` on
the cases that stop in CI today. In the clean-clone CI run of commit d87adca those are
ss_cold at 0.45 V (stopped at 10.05 us) and ff_hot at 0.55 V (stopped at 0.50 us). Before
the clamp, the park line, the enabled write-data latch and the floorplan's wire loads,
tt and fs_hot at 0.45 V stopped as well, and ss_cold at 0.45 V did not; in that CI run
both give 0 bit errors. The stand-ins below ran on the circuits of d87adca (commits
1b7de23 and 298dab0, whose circuits are the same), extracted slice, 12 to 14 minutes a
run with up to seven runs on the 8 cores.

| Case | Stops in CI's deck (d87adca) | Stand-in (50 ns cap) | rbl_at_rwl_mv | wwl_lead_ns |
|---|---|---|---|---|
| ss_cold, 0.45 V | yes, at 10.05 us | 0 bit errors | 27.5 | 22.33 |
| ff_hot, 0.55 V | yes, at 0.50 us | 7 bit errors | 19.8 | 1.49 |
| tt, 0.45 V | no (0 bit errors) | 0 bit errors | 26.9 | 5.63 |
| fs_hot, 0.45 V | no (0 bit errors) | 0 bit errors | 28.9 | 4.97 |

The ff_hot, 0.55 V stand-in misses the even bits of row 0's last read (the '1's of 5555,
bits 2 to 14). The same bits failed at ff_hot, 0.45 V with a 50 ns cap before, where
one implicit step carried a kit capture flop's master latch to its other state while Q
fell in the CLK-high phase, and a 10 ns cap gave 0 errors (docs/failures.md, "Cause of
the ff_hot errors in the captured words"). That cause has not been confirmed on this
run's waveforms, so this stand-in counts as a failure: the smallest own check does not
show the case met, and ff_hot at 0.55 V has no passing patterns figure.
