bacsub read bitline currents
.include macro/wires.sp
.include macro/bacsub_column.sp

VDD vdd 0 {vdd}

* wordlines and bank lines, levels set by alter
VRWL0 rwl0_src 0 0
VRWL127 rwl127_src 0 0
VWWL0 wwl0_src 0 0
VWWL127 wwl127_src 0 0
VD d_src 0 0
VCMPB0 cmpb0_src 0 {vdd}
VCMPB1 cmpb1_src 0 {vdd}
VCMPB2 cmpb2_src 0 {vdd}
VCMPB3 cmpb3_src 0 {vdd}
VCMPBR rep_code_src 0 {vdd}
VMRG mrg_enb_src 0 {vdd}
VAZ az_src 0 0
XBRWL0 rwl0 rwl0_src vdd 0 sg13g2_buf_1
XBRWL127 rwl127 rwl127_src vdd 0 sg13g2_buf_1
XBWWL0 wwl0 wwl0_src vdd 0 sg13g2_buf_1
XBWWL127 wwl127 wwl127_src vdd 0 sg13g2_buf_1
XBD d d_src vdd 0 sg13g2_buf_1
XBCMPB0 cmpb0 cmpb0_src vdd 0 sg13g2_buf_1
XBCMPB1 cmpb1 cmpb1_src vdd 0 sg13g2_buf_1
XBCMPB2 cmpb2 cmpb2_src vdd 0 sg13g2_buf_1
XBCMPB3 cmpb3 cmpb3_src vdd 0 sg13g2_buf_1
XBCMPBR0 cmpbr0 rep_code_src vdd 0 sg13g2_buf_1
XBCMPBR1 cmpbr1 rep_code_src vdd 0 sg13g2_buf_1
XBCMPBR2 cmpbr2 rep_code_src vdd 0 sg13g2_buf_1
XBCMPBR3 cmpbr3 rep_code_src vdd 0 sg13g2_buf_1
XBMRG mrg_enb mrg_enb_src vdd 0 sg13g2_buf_1
XBAZ az az_src vdd 0 sg13g2_buf_1

* one column, replica, margin bias; the critical column's slice holds the same cells,
* bank and sense amplifier, and the extraction adds capacitance only, so its currents
* are the column's
XCOL wwl0 rwl0 wwl127 rwl127 d cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 qo vdd 0 bacsub_column
XREP rblr az rep_q vdd 0 bacsub_replica
XMB mbias vdd vdd 0 bacsub_mbias
CMBIAS mbias 0 {c_wordline}

* bitline forcing, 1 mOhm forces and 1e15 Ohm releases
VFORCE_RBL force_rbl 0 dc 0 ac 1
RFORCE_RBL force_rbl xcol.rbl 1e15
VFORCE_RBLR force_rblr 0 0
RFORCE_RBLR force_rblr rblr 1e15

* stored data, row 0 and every other row
VROW0_Q row0_q 0 0
VROW0_QB row0_qb 0 {vdd}
VOTHER_Q other_q 0 0
VOTHER_QB other_qb 0 {vdd}
RO0Q row0_q xcol.xc0.q 1e-3
RO0QB row0_qb xcol.xc0.qb 1e-3
RO127Q other_q xcol.xc127.q 1e-3
RO127QB other_qb xcol.xc127.qb 1e-3
ROLQ other_q xcol.xcl.q 1e-3
ROLQB other_qb xcol.xcl.qb 1e-3

.control
set num_threads=1
* Keep figures in shell variables, because every analysis makes a new plot.
op
let supply = v(vdd)
set supply = $&supply

* find the trip of the column SA
alter rforce_rbl = 1e-3
dc vforce_rbl 0 $supply 0.5m
meas dc trip when v(xcol.xs)=v(xcol.rbl)
set trip = $&trip

* hold every bitline at the trip
alter vforce_rbl dc = $trip
alter vforce_rblr = $trip
alter rforce_rblr = 1e-3

* read a 0 on row 0
alter vrwl0 = $supply
op
let x = @n.xcol.xc0.xread_access.nsg13_lv_nmos[ids]
set i_cell = $&x
let x = -i(vforce_rbl)
set i_force_read = $&x
alter vrwl0 = 0

* mbias branch current, the four always-on stacks
let x = @n.xmb.xra.nsg13_lv_nmos[ids]
set i_mbias = $&x

* margin alone, codes off
alter vmrg = 0
op
let x = abs(@n.xcol.xb.xs1.nsg13_lv_pmos[ids])
set i_mrg = $&x
let x = i(vforce_rbl)
set i_force_mrg = $&x
alter vmrg = $supply

* one code unit
alter vcmpb0 = 0
op
let x = abs(@n.xcol.xb.xu0.nsg13_lv_pmos[ids])
set lsb = $&x
alter vcmpb0 = $supply

* leakage, every other row storing 0
op
let x = @n.xcol.xc127.xread_access.nsg13_lv_nmos[ids]
+ + @n.xcol.xcl.xread_access.nsg13_lv_nmos[ids]
set i_leak_max = $&x
* the replica's 119 stacks and the slice's 8, all at the same bias
let x = @n.xrep.xra.nsg13_lv_nmos[ids]*127/119
set i_rep = $&x
let x = -i(vforce_rbl)
set i_force_leak = $&x

* same leakage with RBL at VDD
alter vforce_rbl dc = $supply
op
let x = @n.xcol.xc127.xread_access.nsg13_lv_nmos[ids]
+ + @n.xcol.xcl.xread_access.nsg13_lv_nmos[ids]
set i_leak_max_vdd = $&x
alter vforce_rbl dc = $trip

* leakage, every other row storing 1
alter vother_q = $supply
alter vother_qb = 0
op
let x = @n.xcol.xc127.xread_access.nsg13_lv_nmos[ids]
+ + @n.xcol.xcl.xread_access.nsg13_lv_nmos[ids]
set i_leak_min = $&x
alter vother_q = 0
alter vother_qb = $supply

* Take C_RBL at 100 MHz, where it agrees with 1 GHz and Im/Re is 9 or more at every
* corner. At 10 MHz the SA's gain near the trip still adds Miller charge at ff_hot.
ac lin 3 1e7 1e8 1e9
let c = imag(-i(vforce_rbl))/(2*pi*frequency)
let ratio = imag(-i(vforce_rbl))/real(-i(vforce_rbl))
echo "check: at the trip C $&c F, Im/Re $&ratio"
let x = c[1]
set c_trip = $&x
alter vforce_rbl dc = 0
ac lin 3 1e7 1e8 1e9
let c = imag(-i(vforce_rbl))/(2*pi*frequency)
let ratio = imag(-i(vforce_rbl))/real(-i(vforce_rbl))
echo "check: at VSS C $&c F, Im/Re $&ratio"
let x = c[1]
set c_vss = $&x
echo "check: forced RBL current read $i_force_read, margin $i_force_mrg, leak $i_force_leak A"
echo "check: C_RBL at the trip $c_trip F, at VSS $c_vss F"

let trip_mv = 1000*$trip
let i_cell_na = 1e9*$i_cell
let i_mrg_na = 1e9*$i_mrg
let lsb_na = 1e9*$lsb
let i_leak_max_na = 1e9*$i_leak_max
let i_leak_min_na = 1e9*$i_leak_min
let c_rbl_ff = 1e15*$c_vss
if $c_trip gt $c_vss
  let c_rbl_ff = 1e15*$c_trip
end
let cell_to_margin = $i_cell/$i_mrg
let i_rep_na = 1e9*$i_rep
let i_mbias_na = 1e9*$i_mbias
let i_leak_max_vdd_na = 1e9*$i_leak_max_vdd
echo "trip_mv = $&trip_mv"
echo "i_cell_na = $&i_cell_na"
echo "i_mrg_na = $&i_mrg_na"
echo "lsb_na = $&lsb_na"
echo "i_leak_max_na = $&i_leak_max_na"
echo "i_leak_min_na = $&i_leak_min_na"
echo "c_rbl_ff = $&c_rbl_ff"
echo "cell_to_margin = $&cell_to_margin"
echo "i_leak_max_vdd_na = $&i_leak_max_vdd_na"
echo "i_rep_na = $&i_rep_na"
echo "i_mbias_na = $&i_mbias_na"
.endc
.end
