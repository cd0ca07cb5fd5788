bacsub slice: trim the replica, then read '0' and '1' on row 0 of the slice alone
.include macro/wires.sp
.include blocks/bacsub_cell.sp
.include blocks/bacsub_mbias.sp

* replica code, column code, stored bits, bitline start levels
.param rcode=0 ccode=0 bit0=0 bit_other=0 rbl_start=0 rblr_start=0
.param rforce=1e15 vforce=0

VDD vdd 0 {vdd}

* bank lines, active low, from the codes. The column's code and margin switch turn on
* with the read, as RE does.
VR0 cmpbr0_src 0 {vdd*(1 - (rcode - 2*floor(rcode/2)))}
VR1 cmpbr1_src 0 {vdd*(1 - (floor(rcode/2) - 2*floor(rcode/4)))}
VR2 cmpbr2_src 0 {vdd*(1 - (floor(rcode/4) - 2*floor(rcode/8)))}
VR3 cmpbr3_src 0 {vdd*(1 - floor(rcode/8))}
VC0 cmpb0_src 0 PWL(0 {vdd} 90n {vdd} 110n {vdd*(1 - (ccode - 2*floor(ccode/2)))})
VC1 cmpb1_src 0 PWL(0 {vdd} 90n {vdd} 110n {vdd*(1 - (floor(ccode/2) - 2*floor(ccode/4)))})
VC2 cmpb2_src 0 PWL(0 {vdd} 90n {vdd} 110n {vdd*(1 - (floor(ccode/4) - 2*floor(ccode/8)))})
VC3 cmpb3_src 0 PWL(0 {vdd} 90n {vdd} 110n {vdd*(1 - floor(ccode/8))})
VLOW low_src 0 0
VHIGH high_src 0 {vdd}
VMRG mrg_src 0 PWL(0 {vdd} 90n {vdd} 110n 0)
* row 0's read wordline rises at 100 ns; row 127 and both write wordlines stay low
VRW0 rwl0_src 0 PWL(0 0 90n 0 110n {vdd})

* line drivers
XBR0 cmpbr0 cmpbr0_src vdd 0 sg13g2_buf_1
XBR1 cmpbr1 cmpbr1_src vdd 0 sg13g2_buf_1
XBR2 cmpbr2 cmpbr2_src vdd 0 sg13g2_buf_1
XBR3 cmpbr3 cmpbr3_src vdd 0 sg13g2_buf_1
XBC0 cmpb0 cmpb0_src vdd 0 sg13g2_buf_1
XBC1 cmpb1 cmpb1_src vdd 0 sg13g2_buf_1
XBC2 cmpb2 cmpb2_src vdd 0 sg13g2_buf_1
XBC3 cmpb3 cmpb3_src vdd 0 sg13g2_buf_1
XBM mrg_enb mrg_src vdd 0 sg13g2_buf_1
XBW0 rwl0 rwl0_src vdd 0 sg13g2_buf_2
XBW1 rwl127 low_src vdd 0 sg13g2_buf_2
XBWW0 wwl0 low_src vdd 0 sg13g2_buf_1
XBWW1 wwl127 low_src vdd 0 sg13g2_buf_1
XBL wbl low_src vdd 0 sg13g2_buf_1
XBLB wblb high_src vdd 0 sg13g2_buf_1

* the slice, the column's other 120 cells and the replica's other 119 stacks
XS wwl0 rwl0 wwl127 rwl127 wbl wblb rbl q rblr cmpb0 cmpb1 cmpb2 cmpb3
+ cmpbr0 cmpbr1 cmpbr2 cmpbr3 mrg_enb mbias low_src low_src vdd 0 bacsub_slice
XCL 0 0 wbl wblb rbl vdd 0 bacsub_cell n=120
XRA rblr 0 rmid 0 sg13_lv_nmos w=0.3u l=0.3u m=119
XRD rmid vdd 0 0 sg13_lv_nmos w=0.3u l=0.3u m=119
XMB mbias vdd vdd 0 bacsub_mbias
XCAP qcap qcapn low_src q vdd vdd 0 sg13g2_dfrbp_1

* the other rows' share of the bitline wires; the slice's own share is in its extraction
CRBL rbl 0 {c_bitline - c_bitline_slice}
CRBLR rblr 0 {c_bitline - c_bitline_slice}

* RBL held for the trip sweep and the capacitance, released otherwise
VF force 0 {vforce} ac 1
RF force rbl {rforce}

.ic v(rbl)={rbl_start} v(rblr)={rblr_start}
+ v(xs.xc0.q)={bit0*vdd} v(xs.xc0.qb)={(1-bit0)*vdd}
+ v(xs.xc1.q)={bit_other*vdd} v(xs.xc1.qb)={(1-bit_other)*vdd}
+ v(xs.xc2.q)={bit_other*vdd} v(xs.xc2.qb)={(1-bit_other)*vdd}
+ v(xs.xc3.q)={bit_other*vdd} v(xs.xc3.qb)={(1-bit_other)*vdd}
+ v(xs.xc4.q)={bit_other*vdd} v(xs.xc4.qb)={(1-bit_other)*vdd}
+ v(xs.xc5.q)={bit_other*vdd} v(xs.xc5.qb)={(1-bit_other)*vdd}
+ v(xs.xc6.q)={bit_other*vdd} v(xs.xc6.qb)={(1-bit_other)*vdd}
+ v(xs.xc7.q)={bit_other*vdd} v(xs.xc7.qb)={(1-bit_other)*vdd}
+ v(xcl.q)={bit_other*vdd} v(xcl.qb)={(1-bit_other)*vdd}
* the same data for operating points that have no .ic (the capacitance)
.nodeset v(xs.xc0.q)={bit0*vdd} v(xs.xc0.qb)={(1-bit0)*vdd}
+ v(xs.xc1.q)={bit_other*vdd} v(xs.xc1.qb)={(1-bit_other)*vdd}
+ v(xs.xc2.q)={bit_other*vdd} v(xs.xc2.qb)={(1-bit_other)*vdd}
+ v(xs.xc3.q)={bit_other*vdd} v(xs.xc3.qb)={(1-bit_other)*vdd}
+ v(xs.xc4.q)={bit_other*vdd} v(xs.xc4.qb)={(1-bit_other)*vdd}
+ v(xs.xc5.q)={bit_other*vdd} v(xs.xc5.qb)={(1-bit_other)*vdd}
+ v(xs.xc6.q)={bit_other*vdd} v(xs.xc6.qb)={(1-bit_other)*vdd}
+ v(xs.xc7.q)={bit_other*vdd} v(xs.xc7.qb)={(1-bit_other)*vdd}
+ v(xcl.q)={bit_other*vdd} v(xcl.qb)={(1-bit_other)*vdd}

.control
set num_threads=1
save vdd rbl rblr q rwl0 vf#branch

* results kept across analyses (vectors made before the first one live in const)
let complete = 1
let vsupply = 0
let vhalf = 0
let trip = 0
let trim = 15
let found = 0
let k = 0
let rblr_last = 0
let level_one = 0
let level_zero = 0
let t_level = 0
let trip_ns = 0
let c_rbl = 0

* trip of the slice's own sense amplifier: RBL held, Q at half the supply
op
let vsupply = v(vdd)
let vhalf = 0.5*vsupply
alterparam rforce = 1m
reset
dc VF 0 $&vsupply 1m
meas dc v_trip when v(q)=$&vhalf rise=1
let trip = v_trip
echo "slice: sense amplifier trip $&trip V"
alterparam rforce = 1e15

* trim: the lowest replica code whose RBLR, released at the trip, rises past it in
* 500 ns, as one step of the search
alterparam rblr_start = $&trip
while k < 15
  if found eq 0
    alterparam rcode = $&k
    reset
    tran 2n 500n 0 5n
    if time[length(time) - 1] < 499n
      let complete = 0
    end
    meas tran rblr_end find v(rblr) at=495n
    let rblr_last = rblr_end
    echo "slice: code $&k RBLR $&rblr_last V"
    if rblr_last gt trip
      let trim = k
      let found = 1
    end
  end
  let k = k + 1
end
alterparam rcode = $&trim
alterparam ccode = $&trim
alterparam rblr_start = 0

* '1' read from RBL at VSS, every other row storing 0 (largest leakage)
alterparam bit0 = 1
alterparam bit_other = 0
alterparam rbl_start = 0
reset
tran 2n 1.2u 0 5n
if time[length(time) - 1] < 1.199u
  let complete = 0
end
meas tran t_rwl when v(rwl0)=$&vhalf rise=1
let t_level = t_rwl + 1u
meas tran rbl_one find v(rbl) at=$&t_level
let level_one = rbl_one
meas tran t_trip when v(rbl)=$&trip rise=1
let trip_ns = 1e9*(t_trip - t_rwl)

* '0' read from RBL at VDD, every other row storing 1 (least leakage)
alterparam bit0 = 0
alterparam bit_other = 1
alterparam rbl_start = $&vsupply
reset
tran 2n 1.2u 0 5n
if time[length(time) - 1] < 1.199u
  let complete = 0
end
meas tran t_rwl_zero when v(rwl0)=$&vhalf rise=1
let t_level = t_rwl_zero + 1u
meas tran rbl_zero find v(rbl) at=$&t_level
let level_zero = rbl_zero

* C_RBL of the whole column: RBL held at VSS and at the trip, the larger at 100 MHz
alterparam rforce = 1m
alterparam vforce = 0
reset
ac lin 1 100meg 100meg
let c_rbl = abs(imag(i(VF)))/(2*pi*100e6)
alterparam vforce = $&trip
reset
ac lin 1 100meg 100meg
let c_trip = abs(imag(i(VF)))/(2*pi*100e6)
if c_trip gt c_rbl
  let c_rbl = c_trip
end
let c_rbl_ff = 1e15*c_rbl

let margin1 = 1000*(level_one - trip)
let margin0 = 1000*(trip - level_zero)
let margin = margin1
if margin0 lt margin1
  let margin = margin0
end
let trip_mv = 1000*trip
let one_mv = 1000*level_one
let zero_mv = 1000*level_zero
if complete eq 1
  echo "trim_code = $&trim"
  echo "v_trip_mv = $&trip_mv"
  echo "level_one_mv = $&one_mv"
  echo "level_zero_mv = $&zero_mv"
  echo "margin1_mv = $&margin1"
  echo "margin0_mv = $&margin0"
  echo "margin_mv = $&margin"
  echo "rbl_trip_ns = $&trip_ns"
  echo "c_rbl_ff = $&c_rbl_ff"
else
  echo "slice: a transient stopped early, so no figure is printed"
end
.endc
.end
