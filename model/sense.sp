bacsub model blocks: sense delay against the bitline slope, and the cell's write time
.include @HEADER@
.include @NETLIST@
.include @ROOT@/macro/wires.sp

VDD vdd 0 {vdd}

* RBL ramps from VSS to VDD and back at 0.02 to 60 V/us; the rise starts at 0.1 us, the
* fall 1 us after the top
.param ramp0={vdd/0.02e6} ramp1={vdd/0.06e6} ramp2={vdd/0.2e6} ramp3={vdd/0.6e6}
.param ramp4={vdd/2e6} ramp5={vdd/6e6} ramp6={vdd/20e6} ramp7={vdd/60e6}
VR0 rbl0 0 PWL(0 0 0.1u 0 {0.1u+ramp0} {vdd} {1.1u+ramp0} {vdd} {1.1u+2*ramp0} 0)
VR1 rbl1 0 PWL(0 0 0.1u 0 {0.1u+ramp1} {vdd} {1.1u+ramp1} {vdd} {1.1u+2*ramp1} 0)
VR2 rbl2 0 PWL(0 0 0.1u 0 {0.1u+ramp2} {vdd} {1.1u+ramp2} {vdd} {1.1u+2*ramp2} 0)
VR3 rbl3 0 PWL(0 0 0.1u 0 {0.1u+ramp3} {vdd} {1.1u+ramp3} {vdd} {1.1u+2*ramp3} 0)
VR4 rbl4 0 PWL(0 0 0.1u 0 {0.1u+ramp4} {vdd} {1.1u+ramp4} {vdd} {1.1u+2*ramp4} 0)
VR5 rbl5 0 PWL(0 0 0.1u 0 {0.1u+ramp5} {vdd} {1.1u+ramp5} {vdd} {1.1u+2*ramp5} 0)
VR6 rbl6 0 PWL(0 0 0.1u 0 {0.1u+ramp6} {vdd} {1.1u+ramp6} {vdd} {1.1u+2*ramp6} 0)
VR7 rbl7 0 PWL(0 0 0.1u 0 {0.1u+ramp7} {vdd} {1.1u+ramp7} {vdd} {1.1u+2*ramp7} 0)

* sense amplifiers into the Q wire and a kit flop's D, as at the macro pin
XSA0 rbl0 x0 q0 0 vdd 0 bacsub_sa
XSA1 rbl1 x1 q1 0 vdd 0 bacsub_sa
XSA2 rbl2 x2 q2 0 vdd 0 bacsub_sa
XSA3 rbl3 x3 q3 0 vdd 0 bacsub_sa
XSA4 rbl4 x4 q4 0 vdd 0 bacsub_sa
XSA5 rbl5 x5 q5 0 vdd 0 bacsub_sa
XSA6 rbl6 x6 q6 0 vdd 0 bacsub_sa
XSA7 rbl7 x7 q7 0 vdd 0 bacsub_sa
CQ0 q0 0 {c_q}
CQ1 q1 0 {c_q}
CQ2 q2 0 {c_q}
CQ3 q3 0 {c_q}
CQ4 q4 0 {c_q}
CQ5 q5 0 {c_q}
CQ6 q6 0 {c_q}
CQ7 q7 0 {c_q}
XF0 f0 fn0 0 q0 vdd vdd 0 sg13g2_dfrbp_1
XF1 f1 fn1 0 q1 vdd vdd 0 sg13g2_dfrbp_1
XF2 f2 fn2 0 q2 vdd vdd 0 sg13g2_dfrbp_1
XF3 f3 fn3 0 q3 vdd vdd 0 sg13g2_dfrbp_1
XF4 f4 fn4 0 q4 vdd vdd 0 sg13g2_dfrbp_1
XF5 f5 fn5 0 q5 vdd vdd 0 sg13g2_dfrbp_1
XF6 f6 fn6 0 q6 vdd vdd 0 sg13g2_dfrbp_1
XF7 f7 fn7 0 q7 vdd vdd 0 sg13g2_dfrbp_1

* cell holding '1' written to '0' through its write driver, on the column's write bitlines;
* WWL rises in 20 ns at 0.2 us
VWWL wwl 0 PWL(0 0 0.2u 0 0.22u {vdd})
XW 0 wbl wblb vdd 0 bacsub_wdrv
XCELL wwl 0 wbl wblb 0 vdd 0 bacsub_cell
CWBL wbl 0 {c_bitline}
CWBLB wblb 0 {c_bitline}
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* two cells holding '0' and '1' on their own supply, for the array's leakage
VHOLD vdd_hold 0 {vdd}
XHOLD0 0 0 vdd 0 0 vdd_hold 0 bacsub_cell
XHOLD1 0 0 vdd 0 0 vdd_hold 0 bacsub_cell
.ic v(xhold0.q)=0 v(xhold0.qb)={vdd} v(xhold1.q)={vdd} v(xhold1.qb)=0

.control
set num_threads=1
let half = @VDD@/2
let trip = @VTRIP@
compose slopes values 0.02 0.06 0.2 0.6 2 6 20 60
tran 1n 48u 0 10n
let rise = vector(8)
let fall = vector(8)
let k = 0
while k < 8
  meas tran t_in when v(rbl$&k)=$&trip rise=1
  meas tran t_out when v(q$&k)=$&half rise=1
  let rise[k] = 1e9*(t_out - t_in)
  meas tran t_in when v(rbl$&k)=$&trip fall=1
  meas tran t_out when v(q$&k)=$&half fall=1
  let fall[k] = 1e9*(t_out - t_in)
  let k = k + 1
end
print slopes rise fall
meas tran t_wwl when v(wwl)=$&half rise=1
meas tran t_flip when v(xcell.q)=$&half fall=1
let t_write = 1e9*(t_flip - t_wwl)
print t_write
meas tran i_supply find i(VHOLD) at=47u
let i_hold = -i_supply/2
print i_hold
.endc
.end
