bacsub model blocks: the replica's flip current after one auto-zero
.include @HEADER@
.include @NETLIST@

VDD vdd 0 {vdd}

* auto-zero for the high phase, released at 0.5 us; the decision is read at 0.99 us, as
* the search flop samples it
VAZ az 0 PWL(0 0 10n 0 20n {vdd} 0.5u {vdd} 0.51u 0)

* replica blocks, each with a test current into RBLR: its own stacks' leakage at the
* trip plus 8 nA below to 8 nA above it, in 1 nA steps
.param leak=@LEAK@
XR0 rblr0 az rep_q0 vdd 0 bacsub_replica
XR1 rblr1 az rep_q1 vdd 0 bacsub_replica
XR2 rblr2 az rep_q2 vdd 0 bacsub_replica
XR3 rblr3 az rep_q3 vdd 0 bacsub_replica
XR4 rblr4 az rep_q4 vdd 0 bacsub_replica
XR5 rblr5 az rep_q5 vdd 0 bacsub_replica
XR6 rblr6 az rep_q6 vdd 0 bacsub_replica
XR7 rblr7 az rep_q7 vdd 0 bacsub_replica
XR8 rblr8 az rep_q8 vdd 0 bacsub_replica
XR9 rblr9 az rep_q9 vdd 0 bacsub_replica
XR10 rblr10 az rep_q10 vdd 0 bacsub_replica
XR11 rblr11 az rep_q11 vdd 0 bacsub_replica
XR12 rblr12 az rep_q12 vdd 0 bacsub_replica
XR13 rblr13 az rep_q13 vdd 0 bacsub_replica
XR14 rblr14 az rep_q14 vdd 0 bacsub_replica
XR15 rblr15 az rep_q15 vdd 0 bacsub_replica
XR16 rblr16 az rep_q16 vdd 0 bacsub_replica
IX0 0 rblr0 {leak + -8n}
IX1 0 rblr1 {leak + -7n}
IX2 0 rblr2 {leak + -6n}
IX3 0 rblr3 {leak + -5n}
IX4 0 rblr4 {leak + -4n}
IX5 0 rblr5 {leak + -3n}
IX6 0 rblr6 {leak + -2n}
IX7 0 rblr7 {leak + -1n}
IX8 0 rblr8 {leak + 0n}
IX9 0 rblr9 {leak + 1n}
IX10 0 rblr10 {leak + 2n}
IX11 0 rblr11 {leak + 3n}
IX12 0 rblr12 {leak + 4n}
IX13 0 rblr13 {leak + 5n}
IX14 0 rblr14 {leak + 6n}
IX15 0 rblr15 {leak + 7n}
IX16 0 rblr16 {leak + 8n}

.control
set num_threads=1
tran 2n 1u 0 5n
let half = @VDD@/2
let k = 0
while k < 17
  meas tran level find v(rep_q$&k) at=0.99u
  echo flip$&k = $&level
  let k = k + 1
end
.endc
.end
