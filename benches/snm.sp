Hold static noise margin
* both inverter curves of one instance, so one mismatch draw gives both

vdd vdd 0 {vdd}

* hold: wordlines low, bitlines at the supply
vwwl wwl 0 0
vrwl rwl 0 0
x1 wwl rwl vdd vdd vdd vdd 0 bacsub_cell

* forcing paths to the storage nodes: 1 mOhm forces, 1e15 Ohm releases
vforce_q force_q 0 0
rforce_q force_q x1.q 1e15
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb 1e15

.control
op
let supply = v(vdd)
set supply = $&supply

* sweep Q, QB free
alter rforce_q = 1e-3
dc vforce_q 0 $supply 1m
wrdata snm_force_q.txt v(x1.q) v(x1.qb)

* sweep QB, Q free
alter rforce_q = 1e15
alter rforce_qb = 1e-3
dc vforce_qb 0 $supply 1m
wrdata snm_force_qb.txt v(x1.q) v(x1.qb)
.endc
.end
