# Noise estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient,
so no bench of the macro sees noise. The figures on this page are small-signal estimates
from .noise and AC analyses on the schematic, at the operating point where each decision
is made. They are not transient noise. Two decisions matter. The column sense amplifier
(SA) decides a read as RBL crosses its trip, and the replica's sense inverter decides
each step of the code search after the auto-zero switches release RBLR. Each noise is
compared with what one LSB of code current moves the decision node by in the 500 ns
CLK-low phase.

## Noise bench

benches/noise.sp instantiates an ordinary column (for its SA, with the capture flop on
Q), the critical column on the drawn slice (for the loads on RBLR: the replica's bank,
its eight stacks and the wire beside the column), bacsub_replica and bacsub_mbias. Bank
and auto-zero lines come from bench sources through sg13g2_buf_1. A run takes about
30 s of one core.

| Figure | How it is taken |
|---|---|
| trip_mv | DC sweep of the held RBL, where the column SA's first stage output equals its input |
| lsb_na | current of code unit 0 into RBL at the trip |
| c_rbl_ff | C_RBL at the trip, imaginary part of the holding source's current at 100 MHz |
| sa_band_mhz | pole of the first stage at X, where its gain from RBL falls by 3 dB |
| sa_noise_uv | .noise output at X, 1 kHz to 10 GHz, over the gain at 1 kHz |
| lsb_mv | lsb_na x 500 ns / c_rbl_ff, the step of one LSB on RBL at the trip |
| c_rblr_ff | AC on RBLR at 10 MHz, switches open, X held at the trip by a bench source |
| replica_ktc_uv | sqrt(kT / c_rblr_ff) |
| replica_az_noise_uv | .noise on the released RBLR with the switches closed, 1 kHz to 10 GHz |
| replica_sa_noise_uv | .noise of the replica inverter, output at X over its gain, switches open |
| replica_noise_uv | larger of replica_ktc_uv and replica_az_noise_uv, added in rms to replica_sa_noise_uv |
| lsb_rblr_mv | transient, see below |
| c_rblr_eval_pf | lsb_na x 500 ns / lsb_rblr_mv, the capacitance RBLR shows in the evaluation |
| lsb_to_noise_sa, lsb_to_noise_replica | lsb_mv over sa_noise_uv, lsb_rblr_mv over replica_noise_uv |
| lsb_to_noise | the smaller of the two |

The SA's noise band is the noise bandwidth of the pole at X, which the first stage's
output conductance sets against its load (the output stage's gates). Its output noise is
integrated well past that pole and divided by the low-frequency gain. Flicker noise is
counted from 1 kHz, a thousand cycles, because the column SA has no auto-zero.

The replica's sampled noise is taken two ways. The kT/C figure is a formula on a
capacitance that the deck measures, with X held so that the inverter's gain adds no
Miller charge to it. The .noise figure is the noise on RBLR while the loop is closed,
which is what the switches freeze when they open, and it includes the switches' and the
inverter's own noise. The two agree within 20% at every corner, so the kit's switches
show no false thermal noise in .noise here.

The LSB on RBLR cannot be taken from one capacitance, because the sense inverter's
Miller charge makes RBLR 5 to 6 pF at 100 kHz and 0.6 to 1.3 pF at 100 MHz. The deck
runs it instead.
An ideal current source cancels the net current of the stacks and bank at the trip, the
auto-zero is released through the replica's own switch drivers, and an ideal step of
plus or minus one LSB then runs for 500 ns. lsb_rblr_mv is half the difference of RBLR
at the end of the two runs.

Alone, at one corner:

    make ctrl layout
    signoff sim -j 1 signoff/bacsub.toml noise --corner ss_cold

The bench has no row, and its figures are recorded here. Lines that begin with "check:"
in the run's log give the capacitance at other frequencies, the first stage's bias and a
hand estimate of the SA's noise.

## Results

These are runs of `signoff sim -j 1 signoff/bacsub.toml noise --corner CORNER` on the
commit that added the bench, at 0.45 V.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip_mv | 166.4 | 171.3 | 161.4 |
| lsb_na | 33.2 | 10.6 | 79.5 |
| c_rbl_ff | 111.6 | 111.4 | 114.8 |
| sa_band_mhz | 1.75 | 0.136 | 12.5 |
| sa_noise_uv | 167.0 | 151.4 | 190.0 |
| lsb_mv | 148.9 | 47.5 | 346.2 |
| lsb_to_noise_sa | 892 | 314 | 1822 |
| c_rblr_ff | 727.7 | 669.6 | 988.2 |
| replica_ktc_uv | 75.5 | 75.0 | 69.2 |
| replica_az_noise_uv | 77.1 | 71.8 | 82.7 |
| replica_sa_noise_uv | 18.6 | 16.5 | 23.7 |
| replica_noise_uv | 79.4 | 76.8 | 86.0 |
| lsb_rblr_mv | 3.58 | 1.94 | 12.0 |
| c_rblr_eval_pf | 4.65 | 2.72 | 3.31 |
| lsb_to_noise | 45.1 | 25.3 | 139.7 |

The first stage of the SA runs in weak inversion at its trip (1.9 nA at ss_cold, 280 nA
at ff_hot). The hand estimate, shot noise of both devices (4 q I / gm^2) over the noise
bandwidth of the pole at X, gives 135, 123 and 155 uV. The .noise figures are about 20%
higher, as expected, because the hand estimate leaves out flicker noise.

## Against the plan

The plan expected 0.3 mV of kT/C on 60 fF of RBLR and at least 15 mV a LSB. RBLR holds
0.67 to 0.99 pF, most of it the 120 fingers of the sense inverter and the auto-zero
switches (the wire takes 62 fF), so its kT/C is 69 to 75 uV. On the column, one LSB moves RBL by
47.5 mV or more in 500 ns. On the replica, one LSB moves RBLR by only 1.9 mV at ss_cold,
because the inverter's Miller charge makes RBLR about 2.7 pF over the evaluation, so the
plan's 15 mV does not hold there. What matters for the search is the ratio, and one LSB
is 25 times the rms noise at ss_cold. The noise therefore blurs the code's flip point by
0.04 LSB rms at ss_cold and by less at the other corners, which is small against the
0.30 to 0.52 LSB of bank residual that the compensation_bank row gives over 20 seeds.

With no net current, RBLR ends 0.3 mV (ss_cold), 0.9 mV (tt) and 3.1 mV (ff_hot) above
the trip 500 ns after release. That is the switches' charge, not noise, and it is part
of the flip point that the margin bench judges.
