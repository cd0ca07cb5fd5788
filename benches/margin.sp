bacsub margin: trim the replica, then read '1' and '0' on the critical column
.include macro/wires.sp
.include macro/bacsub_column.sp

* replica code during the trim, column code during the reads, stored bits
.param rcode=0 ccode=0 bit0=0 bit127=1 bit_other=0
* read_code of 0 or more replaces the trimmed code in the reads (the cold search can
* return another code than the trim, and a warm reset code 0)
.param read_code=-1
.csparam read_code={read_code}
.param az_on=1 mrg_off=0 rforce=1e15 vforce=0

VDD vdd 0 {vdd}

* trim step: AZ from the start (the operating point is the auto-zeroed one), released
* at 500 ns, REP_Q read at the end of a 500 ns evaluation, as in one search cycle
VAZ az_src 0 PWL(0 {az_on*vdd} 490n {az_on*vdd} 510n 0)
* bank lines, active low, from the codes
VR0 cmpbr0_src 0 {vdd*(1 - (rcode - 2*floor(rcode/2)))}
VR1 cmpbr1_src 0 {vdd*(1 - (floor(rcode/2) - 2*floor(rcode/4)))}
VR2 cmpbr2_src 0 {vdd*(1 - (floor(rcode/4) - 2*floor(rcode/8)))}
VR3 cmpbr3_src 0 {vdd*(1 - floor(rcode/8))}
VC0 cmpb0_src 0 {vdd*(1 - (ccode - 2*floor(ccode/2)))}
VC1 cmpb1_src 0 {vdd*(1 - (floor(ccode/2) - 2*floor(ccode/4)))}
VC2 cmpb2_src 0 {vdd*(1 - (floor(ccode/4) - 2*floor(ccode/8)))}
VC3 cmpb3_src 0 {vdd*(1 - floor(ccode/8))}
* reads: row 0 in the first cycle, row 127 in the second; each wordline rises 250 ns
* into its cycle, and the old one closes 100 ns later; capture at 2000 ns
VRW0 rwl0_src 0 PWL(0 0 240n 0 260n {vdd} 1340n {vdd} 1360n 0)
VRW1 rwl127_src 0 PWL(0 0 1240n 0 1260n {vdd})
VLOW low_src 0 0
VMRG mrg_src 0 {mrg_off*vdd}

* line drivers
XBAZ az az_src vdd 0 sg13g2_buf_1
XBR0 cmpbr0 cmpbr0_src vdd 0 sg13g2_buf_1
XBR1 cmpbr1 cmpbr1_src vdd 0 sg13g2_buf_1
XBR2 cmpbr2 cmpbr2_src vdd 0 sg13g2_buf_1
XBR3 cmpbr3 cmpbr3_src vdd 0 sg13g2_buf_1
XBC0 cmpb0 cmpb0_src vdd 0 sg13g2_buf_1
XBC1 cmpb1 cmpb1_src vdd 0 sg13g2_buf_1
XBC2 cmpb2 cmpb2_src vdd 0 sg13g2_buf_1
XBC3 cmpb3 cmpb3_src vdd 0 sg13g2_buf_1
XBM mrg_enb mrg_src vdd 0 sg13g2_buf_1
XBD d low_src vdd 0 sg13g2_buf_1
XBW0 rwl0 rwl0_src vdd 0 sg13g2_buf_2
XBW1 rwl127 rwl127_src vdd 0 sg13g2_buf_2

* critical column, replica and mbias
XCOL0 low_src rwl0 low_src rwl127 d cmpb0 cmpb1 cmpb2 cmpb3
+ cmpbr0 cmpbr1 cmpbr2 cmpbr3 mrg_enb mbias low_src low_src q0 rblr vdd 0 bacsub_column_critical
XREP rblr az rep_q vdd 0 bacsub_replica
XMB mbias vdd vdd 0 bacsub_mbias
XCAP0 cap0 capn0 low_src q0 vdd vdd 0 sg13g2_dfrbp_1
CRWL0 rwl0 0 {c_wordline+15*0.6f}
CRWL1 rwl127 0 {c_wordline+15*0.6f}

* column RBL held for the trip sweep and the bank check, released otherwise
VF force 0 {vforce}
RF force xcol0.rbl {rforce}

.include benches/column_data.sp

.control
set num_threads=1
save vdd rblr rep_q q0 xcol0.rbl xcol0.xs.xs rwl0 rwl127

* results kept across analyses (vectors made before the first one live in const)
let level_one = 0
let level_zero = 0
let read_time = 0
let read_zero_time = 0
let net_at_code = 0
let net_lower = 0
let net_upper = 0
let lower = 0
let upper = 0
let trip = 0
let vhalf = 0
let old_ns = 0
let rbl_ns = 0
let stage1_ns = 0
let stage2_ns = 0

* trim: the search's rule, the first replica code whose evaluation flips REP_Q
let trim = 15
let found = 0
let k = 0
while k < 15
  if found eq 0
    alterparam rcode = $&k
    reset
    tran 2n 1u 0 10n
    let vhalf = 0.5*v(vdd)[0]
    meas tran rep find v(rep_q) at=995n
    if rep gt vhalf
      let trim = k
      let found = 1
    end
  end
  let k = k + 1
end
echo "trim_code = $&trim"
let code = trim
if read_code ge 0
  let code = read_code
end
echo "read_code = $&code"
alterparam rcode = 0
alterparam az_on = 0
alterparam ccode = $&code

* '1' after '0' with every other row storing 0 (largest leakage); run past the capture
* edge so that a slow Q still gives its read time. The reads cap the step at 5 ns: with
* 10 ns one seed at ss_cold stopped on "timestep too small" with RBL at rest.
alterparam bit0 = 0
alterparam bit127 = 1
alterparam bit_other = 0
reset
tran 2n 3u 0 5n
meas tran rbl_one find v(xcol0.rbl) at=1995n
let level_one = rbl_one
meas tran t_rwl when v(rwl127)=vhalf rise=1 from=1200n
meas tran t_old when v(rwl0)=vhalf fall=1 from=1200n
meas tran t_read when v(q0)=vhalf rise=1 from=1250n
let read_time = 1e9*(t_read - t_rwl)
set one_plot = $curplot

* waveform tables for measure/margins.py and the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata margin_one.txt vdd q0 rwl0 rwl127 v(xcol0.rbl)

* '0' after '1' with every other row storing 1 (least leakage)
alterparam bit0 = 1
alterparam bit127 = 0
alterparam bit_other = 1
reset
tran 2n 2u 0 5n
meas tran rbl_zero find v(xcol0.rbl) at=1995n
let level_zero = rbl_zero
meas tran t_rwl_zero when v(rwl127)=vhalf rise=1 from=1200n
meas tran t_read_zero when v(q0)=vhalf fall=1 from=1250n
let read_zero_time = 1e9*(t_read_zero - t_rwl_zero)
wrdata margin_zero.txt vdd q0 rwl0 rwl127 v(xcol0.rbl)

* trip of the same sense amplifier: RBL held, Q at half the supply
alter RF 1m
dc VF 0 0.45 1m
let vhalf_dc = 0.5*v(vdd)[0]
meas dc v_trip when v(q0)=vhalf_dc rise=1

let trip = v_trip

* split of the '1' read: old wordline closed, RBL at the trip, first stage at half supply
setplot $one_plot
meas tran t_rbl when v(xcol0.rbl)=$&trip rise=1 from=1250n
meas tran t_x when v(xcol0.xs.xs)=$&vhalf fall=1 from=1250n
let old_ns = 1e9*(t_old - t_rwl)
let rbl_ns = 1e9*(t_rbl - t_rwl)
let stage1_ns = 1e9*(t_x - t_rbl)
let stage2_ns = 1e9*(t_read - t_x)

* array bank alone: margin off, every wordline low, RBL held at the trip; the trimmed
* code on the array's own CMPB lines must cancel the leakage of 127 stacks storing 0
* to within one LSB (net current into RBL between 0 and one LSB); averaged before the
* read stimulus raises RWL0 at 240 ns
alterparam rforce = 1m
alterparam vforce = $&trip
alterparam mrg_off = 1
alterparam bit0 = 0
alterparam bit127 = 1
alterparam bit_other = 0
* one LSB from the codes on either side of the step into the trimmed code
let lower = trim - 1
if trim eq 0
  let lower = 0
end
let upper = lower + 1
alterparam ccode = $&lower
reset
tran 2n 230n 0 10n
meas tran i_lower avg i(VF) from=130n to=230n
let net_lower = i_lower
alterparam ccode = $&upper
reset
tran 2n 230n 0 10n
meas tran i_upper avg i(VF) from=130n to=230n
let net_upper = i_upper
let net_at_code = net_upper
if trim eq 0
  let net_at_code = net_lower
end

let margin1 = 1000*(level_one - trip)
let margin0 = 1000*(trip - level_zero)
let lsb = net_upper - net_lower
let residual = net_at_code/lsb
let trip_mv = 1000*trip
echo "v_trip_mv = $&trip_mv"
echo "margin1_mv = $&margin1"
echo "margin0_mv = $&margin0"
echo "read_ns = $&read_time"
echo "read0_ns = $&read_zero_time"
echo "old_rwl_ns = $&old_ns"
echo "rbl_trip_ns = $&rbl_ns"
echo "sa_stage1_ns = $&stage1_ns"
echo "sa_stage2_ns = $&stage2_ns"
let net_na = 1e9*net_at_code
echo "bank_net_na = $&net_na"
echo "bank_residual_lsb = $&residual"
.endc
.end
