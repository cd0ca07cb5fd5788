bacsub active power: calibrate, then write/read pairs on row 0 at 1 MHz, and idle power
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include macro/bacsub_row.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n
* truncation error 30x in place of 7x the tolerance: less run time, with the power at tt
* 0.1% off the default's; larger steps stop more transients (calib, patterns), which keep
* the default
.option trtol=30
* row 0 holds AAAA, the inverse of the first write, so every write flips every cell
.param row0_even=0 row0_odd=1 row127_even=1 row127_odd=0 lump_even=0 lump_odd=0

* the macro's supply alone; buffers and capture flops on their own supply
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
* charge meter, 1 V a pC delivered by VDD, from 0 at the start (.ic)
FQ charge 0 VDD 1
CQ charge 0 1p
RQ charge 0 1e15

VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {tc} 0 {tc+tr} {vdd})
* CAL rises at 2 us, sampled at edge 2; the first access at edge 12 (CAL_DONE checked)
VCAL cal_src 0 PWL(0 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0)
* registered at edges 12 to 19: write, read, write, read, ...; idle (EN low) from edge
* 20 (each source moves one cycle ahead, for its launch flop)
VEN en_src 0 PWL(0 0 {11*tc} 0 {11*tc+tr} {vdd} {19*tc} {vdd} {19*tc+tr} 0)
VWE we_src 0 PWL(0 0 {11*tc} 0 {11*tc+tr} {vdd} {12*tc} {vdd} {12*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0
+ {17*tc} 0 {17*tc+tr} {vdd} {18*tc} {vdd} {18*tc+tr} 0)
* address: row 0 throughout
VA a_src 0 0
* data: AAAA before, then 5555, AAAA, 5555, AAAA at the writes of edges 12, 14, 16, 18
VDE d_even_src 0 PWL(0 0 {11*tc} 0 {11*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {17*tc} {vdd} {17*tc+tr} 0)
VDO d_odd_src 0 PWL(0 {vdd} {11*tc} {vdd} {11*tc+tr} 0 {13*tc} 0 {13*tc+tr} {vdd}
+ {15*tc} {vdd} {15*tc+tr} 0 {17*tc} 0 {17*tc+tr} {vdd})

* inputs from the fixture's launch flops, every Q into a capture flop at the next edge,
* all on the bench supply
XIN clk_src rst_src cal_src en_src we_src a_src d_even_src d_odd_src
+ clk rst_n cal en we a d_even d_odd vbench 0 row_inputs

XROW clk rst_n en we cal a a a a a a a
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cal_done code0 code1 code2 code3 vdd 0 bacsub_row

XCAPT clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
+ vbench 0 row_capture

* stored data at the start: row 0 holds AAAA, row 127 5555, every other row 0
.ic v(charge)=0
.include benches/row_data.sp

.control
set num_threads=1
save vdd vdd#branch charge clk cal_done code0 code1 code2 code3
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
+ q0 xrow.xcol0.rbl xrow.rwl0 xrow.wwl0
* step cap 50 ns, as the macro bench
tran 5n 23.5u 0 50n
let vhalf = 0.5*v(vdd)[0]
let complete = vecmax(time) gt 23.49u

* the macro ignores EN until CAL_DONE: no figure without it at the first access
meas tran done_at_access find v(cal_done) at=12.45u

* captured words after edges 14, 16, 18, 20 (reads of cycles 13, 15, 17, 19)
compose t_read values 14.9u 16.9u 18.9u 20.9u
compose even_bit values 1 0 1 0
let errors = 0
let r = 0
while r < 4
  let b = 0
  while b < 16
    let t_check = t_read[r]
    meas tran got find v(cap$&b) at=$&t_check
    let odd = b - 2*floor(b/2)
    let want = even_bit[r]*(1 - odd) + (1 - even_bit[r])*odd
    if (got gt vhalf) ne want
      let errors = errors + 1
      echo "bit error: read $&r bit $&b"
    end
    let b = b + 1
  end
  let r = r + 1
end

* VDD's charge over whole cycles: 8 cycles of the pairs, each from just before its
* registering edge (edges 12 to 19), and 2 idle cycles (edges 21 and 22)
meas tran q_start find v(charge) at=12.45u
meas tran q_pairs_end find v(charge) at=20.45u
meas tran q_idle_start find v(charge) at=21.45u
meas tran q_idle_end find v(charge) at=23.45u
let supply = v(vdd)[0]
let power_uw = 1e6*supply*(q_pairs_end - q_start)*1e-12/8u
let leak_uw = 1e6*supply*(q_idle_end - q_idle_start)*1e-12/2u
* check: the same averages from the supply's current samples
meas tran i_pairs avg i(vdd) from=12.45u to=20.45u
meas tran i_idle avg i(vdd) from=21.45u to=23.45u
let check_pairs_uw = -1e6*supply*i_pairs
let check_idle_uw = -1e6*supply*i_idle
echo "check: from current samples, pairs $&check_pairs_uw uW, idle $&check_idle_uw uW"

* margin bias branch: its four always-on stacks at the end of the run
let mbias_ua = 1e6*abs(@n.xrow.xmb.xra.nsg13_lv_nmos[ids])
let mbias_uw = mbias_ua*supply

* no figure from a transient that stopped early, or before CAL_DONE
if complete and (done_at_access gt vhalf)
  echo "bit_errors = $&errors"
  echo "power_uw = $&power_uw"
  echo "leak_uw = $&leak_uw"
  echo "mbias_ua = $&mbias_ua"
  echo "mbias_uw = $&mbias_uw"
else
  echo "transient stopped early or CAL_DONE low at the first access: no figure"
end
.endc
.end
