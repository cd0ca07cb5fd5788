Cell write time
* row 0 written 1 then 0; row 127 and the lumped rows unselected

vdd vdd 0 {vdd}

* data through kit inverters to the write bitline pair (WBL = D)
vdata data 0 pwl(0 {vdd} 1.05u {vdd} 1.055u 0)
xdata_buffer data_b data vdd 0 sg13g2_inv_1
xdata_true data_t data_b vdd 0 sg13g2_inv_1
xdrive_wbl wbl data_b vdd 0 sg13g2_inv_2
xdrive_wblb wblb data_t vdd 0 sg13g2_inv_2

* write wordline: 500 ns pulses, each 450 ns after its data as in the macro's cycle
vwordline wordline_b 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.0u 0 1.005u {vdd}
+ 1.5u {vdd} 1.505u 0 2.0u 0 2.005u {vdd})
xdrive_wwl wwl wordline_b vdd 0 sg13g2_inv_4

* estimated wire and row load
cwire_wbl wbl 0 50f
cwire_wblb wblb 0 50f
cwire_wwl wwl 0 50f

* column: selected row 0, unselected row 127, 126 lumped rows
x0 wwl 0 wbl wblb 0 vdd 0 bacsub_cell
x127 0 0 wbl wblb 0 vdd 0 bacsub_cell
xlumped 0 0 wbl wblb 0 vdd 0 bacsub_cell n=126
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x127.q)={vdd} v(x127.qb)=0 v(xlumped.q)=0 v(xlumped.qb)={vdd}

.control
tran 0.5n 2.5u
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
set half = $&half
set high = $&high
set low = $&low

* write 1: Q above 90% and QB below 10% of the supply
meas tran write1_q trig v(wwl) val=$half rise=1 targ v(x0.q) val=$high rise=1
meas tran write1_qb trig v(wwl) val=$half rise=1 targ v(x0.qb) val=$low fall=1
let write1_ns = max(write1_q, write1_qb)*1e9
echo "write1_ns = $&write1_ns"

* write 0
meas tran write0_q trig v(wwl) val=$half rise=2 targ v(x0.q) val=$low fall=1
meas tran write0_qb trig v(wwl) val=$half rise=2 targ v(x0.qb) val=$high rise=1
let write0_ns = max(write0_q, write0_qb)*1e9
echo "write0_ns = $&write0_ns"

* data held after each wordline closes, and the unselected rows kept
meas tran q_after1 find v(x0.q) at=1.4u
meas tran q_after0 find v(x0.q) at=2.4u
meas tran q_row127 find v(x127.q) at=2.4u
meas tran q_lumped find v(xlumped.q) at=2.4u
let errors = (q_after1 lt high) + (q_after0 gt low) + (q_row127 lt high) + (q_lumped gt low)
echo "write_errors = $&errors"
.endc
.end
