bacsub noise estimate
.include macro/wires.sp
.include macro/bacsub_column.sp

VDD vdd 0 {vdd}

* die temperature in degrees C, for kT
BTEMP temp_c 0 V=temper
RTEMP temp_c 0 1e6

* wordlines, bank lines and auto-zero, levels set by alter
VRWL rwl_src 0 0
VWWL wwl_src 0 0
VD d_src 0 0
VCMPB0 cmpb0_src 0 {vdd}
VCMPBH cmpbh_src 0 {vdd}
VMRG mrg_enb_src 0 {vdd}
VAZ az_level 0 0
* auto-zero release in the transient alone, 10 ns after its start
VAZT az_src az_level dc 0 pwl(0 {vdd} 10n {vdd} 12n 0)
VLOW low_src 0 0
XBRWL rwl rwl_src vdd 0 sg13g2_buf_1
XBWWL wwl wwl_src vdd 0 sg13g2_buf_1
XBD d d_src vdd 0 sg13g2_buf_1
XBCMPB0 cmpb0 cmpb0_src vdd 0 sg13g2_buf_1
XBCMPBH cmpbh cmpbh_src vdd 0 sg13g2_buf_1
XBMRG mrg_enb mrg_enb_src vdd 0 sg13g2_buf_1
XBAZ az az_src vdd 0 sg13g2_buf_1
XBLOW low low_src vdd 0 sg13g2_buf_1

* an ordinary column for its sense amplifier, and the critical column for the loads on
* RBLR (drawn slice with the replica's bank and eight stacks, and the wire beside it)
XCOL wwl rwl wwl rwl d cmpb0 cmpbh cmpbh cmpbh mrg_enb mbias low qo vdd 0 bacsub_column
XCRIT wwl rwl wwl rwl d cmpbh cmpbh cmpbh cmpbh cmpbh cmpbh cmpbh cmpbh mrg_enb mbias
+ low low qc rblr vdd 0 bacsub_column_critical
XREP rblr az rep_q vdd 0 bacsub_replica
XMB mbias vdd vdd 0 bacsub_mbias
CMBIAS mbias 0 {c_wordline}

* capture flops on both Q, clock held low
XFQO qo_cap qo_capn low qo vdd vdd 0 sg13g2_dfrbp_1
XFQC qc_cap qc_capn low qc vdd vdd 0 sg13g2_dfrbp_1

* bitline forcing, 1 mOhm holds and 1e15 Ohm releases
VFORCE_RBL force_rbl 0 dc 0 ac 1
RFORCE_RBL force_rbl xcol.rbl 1e15
VFORCE_RBLR force_rblr 0 dc 0 ac 1
RFORCE_RBLR force_rblr rblr 1e15
VFORCE_X force_x 0 0
RFORCE_X force_x xrep.x 1e15

* leakage balance and one LSB of code current on RBLR, 1 nA a volt of STEP, set by alter
IBALANCE vdd rblr dc 0
VSTEP step 0 dc 0 pwl(0 0 60n 0 61n 0)
GLSB vdd rblr step 0 1e-9

.control
set num_threads=1
* Keep figures in shell variables, because every analysis makes a new plot.
op
let supply = v(vdd)
set supply = $&supply
let kt = 1.380649e-23*(v(temp_c) + 273.15)
set kt = $&kt
* evaluation time, the CLK-low phase at 1 MHz
set t_eval = 500e-9

* find the column SA's trip
alter rforce_rbl = 1e-3
dc vforce_rbl 0 $supply 0.5m
meas dc trip when v(xcol.xs)=v(xcol.rbl)
set trip = $&trip
alter vforce_rbl dc = $trip

* read the first stage's bias at the trip
op
let x = abs(@n.xcol.xsa.xn1.nsg13_lv_nmos[ids])
set i_sa = $&x
let x = @n.xcol.xsa.xn1.nsg13_lv_nmos[gm] + @n.xcol.xsa.xp1.nsg13_lv_pmos[gm]
set gm_sa = $&x

* one code unit into RBL at the trip
alter vcmpb0 = 0
op
let x = abs(@n.xcol.xb.xu0.nsg13_lv_pmos[ids])
set lsb = $&x
alter vcmpb0 = $supply

* take the first stage's gain, its pole at X and C_RBL
ac dec 20 1e3 1e10
let gain = abs(v(xcol.xs))
let a0 = gain[0]
set a0 = $&a0
let half = a0/sqrt(2)
meas ac f_sa when gain=half fall=1
set f_sa = $&f_sa
ac lin 1 1e8 1e8
let x = imag(-i(vforce_rbl))/(2*pi*1e8)
set c_rbl = $&x

* integrate the SA's output noise at X and refer it to RBL through the gain at 1 kHz
noise v(xcol.xs) vforce_rbl dec 20 1e3 1e10
let x = onoise_total/$a0
set sa_noise = $&x

* find the replica's own trip with the switches open
alter rforce_rblr = 1e-3
dc vforce_rblr 0 $supply 0.5m
meas dc trip_rep when v(xrep.x)=v(rblr)
set trip_rep = $&trip_rep
alter vforce_rblr dc = $trip_rep

* capacitance that the open switches leave RBLR on, with X held so that the sense
* inverter's gain adds no Miller charge
alter vforce_x dc = $trip_rep
alter rforce_x = 1e-3
ac dec 1 1e6 1e8
let c = imag(-i(vforce_rblr))/(2*pi*frequency)
echo "check: RBLR open, X held, at 1, 10, 100 MHz C $&c F"
let x = c[1]
set c_hold = $&x
alter rforce_x = 1e15
ac dec 1 1e5 1e8
let c = imag(-i(vforce_rblr))/(2*pi*frequency)
echo "check: RBLR open, X free, at 0.1, 1, 10, 100 MHz C $&c F"

* refer the replica inverter's own noise at X to RBLR, switches open
ac dec 20 1e3 1e10
let gain = abs(v(xrep.x))
let a0 = gain[0]
set a0_rep = $&a0
let half = a0/sqrt(2)
meas ac f_rep when gain=half fall=1
set f_rep = $&f_rep
noise v(xrep.x) vforce_rblr dec 20 1e3 1e10
let x = onoise_total/$a0_rep
set rep_sa_noise = $&x

* balance the net current at the trip, so that only the LSB moves RBLR after release
op
let x = -i(vforce_rblr)
set i_balance = $&x
alter ibalance dc = $i_balance

* step one LSB either way once the switch drivers have settled, 500 ns of evaluation
alter rforce_rblr = 1e15
let x = 1e9*$lsb
set lsb_step = $&x
alter @vstep[pwl] = [ 0 0 60e-9 0 61e-9 $lsb_step ]
tran 0.5n 560n
meas tran v_up find v(rblr) at=560n
set v_up = $&v_up
alter @vstep[pwl] = [ 0 0 60e-9 0 61e-9 -$lsb_step ]
tran 0.5n 560n
meas tran v_down find v(rblr) at=560n
set v_down = $&v_down
alter @vstep[pwl] = [ 0 0 60e-9 0 61e-9 0 ]
alter rforce_rblr = 1e-3

* capacitance with the switches closed, as a check
alter vaz = $supply
op
let x = v(rblr)
set az_level = $&x
alter vforce_rblr dc = $az_level
ac dec 1 1e6 1e8
let c = imag(-i(vforce_rblr))/(2*pi*frequency)
echo "check: RBLR auto-zeroed at 1, 10, 100 MHz C $&c F"
let x = @n.xrep.xn1.nsg13_lv_nmos[gm] + @n.xrep.xp1.nsg13_lv_pmos[gm]
set gm_rep = $&x

* integrate the noise on the released RBLR while auto-zeroed, the level the switches freeze
alter rforce_rblr = 1e15
noise v(rblr) vforce_rblr dec 20 1e3 1e10
let x = onoise_total
set az_noise = $&x

* hand estimates: subthreshold shot noise of both devices over the X pole's noise band
let sa_hand = sqrt(4*1.602e-19*$i_sa/($gm_sa^2)*pi/2*$f_sa)
let release_offset_mv = 1000*(($v_up + $v_down)/2 - $trip_rep)
echo "check: SA first stage $i_sa A, gm $gm_sa S, gain $a0, pole $f_sa Hz"
echo "check: SA noise hand $&sa_hand V, .noise $sa_noise V"
echo "check: replica trip $trip_rep V, auto-zero level $az_level V, gm $gm_rep S"
echo "check: replica inverter gain $a0_rep, pole $f_rep Hz, input noise $rep_sa_noise V"
echo "check: RBLR after release and 500 ns of +-1 LSB $v_up $v_down V, offset $&release_offset_mv mV"

* figures
let trip_mv = 1000*$trip
let lsb_na = 1e9*$lsb
let c_rbl_ff = 1e15*$c_rbl
let c_rblr_ff = 1e15*$c_hold
let sa_noise_uv = 1e6*$sa_noise
let sa_band_mhz = 1e-6*$f_sa
let replica_ktc_uv = 1e6*sqrt($kt/$c_hold)
let replica_az_noise_uv = 1e6*$az_noise
let lsb_mv = 1000*$lsb*$t_eval/$c_rbl
let lsb_rblr_mv = 1000*($v_up - $v_down)/2
let c_rblr_eval_pf = 1e15*$lsb*$t_eval/lsb_rblr_mv
let replica_sa_noise_uv = 1e6*$rep_sa_noise
let replica_sampled_uv = replica_ktc_uv
if replica_az_noise_uv gt replica_ktc_uv
  let replica_sampled_uv = replica_az_noise_uv
end
let replica_noise_uv = sqrt(replica_sampled_uv^2 + replica_sa_noise_uv^2)
let lsb_to_noise_sa = 1000*lsb_mv/sa_noise_uv
let lsb_to_noise_replica = 1000*lsb_rblr_mv/replica_noise_uv
let lsb_to_noise = lsb_to_noise_sa
if lsb_to_noise_replica lt lsb_to_noise_sa
  let lsb_to_noise = lsb_to_noise_replica
end
echo "trip_mv = $&trip_mv"
echo "lsb_na = $&lsb_na"
echo "c_rbl_ff = $&c_rbl_ff"
echo "c_rblr_ff = $&c_rblr_ff"
echo "c_rblr_eval_pf = $&c_rblr_eval_pf"
echo "sa_band_mhz = $&sa_band_mhz"
echo "sa_noise_uv = $&sa_noise_uv"
echo "replica_ktc_uv = $&replica_ktc_uv"
echo "replica_az_noise_uv = $&replica_az_noise_uv"
echo "replica_sa_noise_uv = $&replica_sa_noise_uv"
echo "replica_noise_uv = $&replica_noise_uv"
echo "lsb_mv = $&lsb_mv"
echo "lsb_rblr_mv = $&lsb_rblr_mv"
echo "lsb_to_noise_sa = $&lsb_to_noise_sa"
echo "lsb_to_noise_replica = $&lsb_to_noise_replica"
echo "lsb_to_noise = $&lsb_to_noise"
.endc
.end
