bacsub power: calibrate, write/read pairs on row 0 at 1 MHz, then idle power by supply branch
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
* checkerboard as far as the lumped rows allow: row 0 holds AAAA, the inverse of the first
* write, so every write flips every cell, row 127 holds 5555, and each column's 126 lumped
* rows hold its bit of AAAA
.param row0_even=0 row0_odd=1 row127_even=1 row127_odd=0 lump_even=0 lump_odd=1

* the macro's supply branches, each with its own source: periphery, clock and row drivers
* (VDD), the 16 columns (VARRAY), the replica (VREPLICA) and mbias (VMBIAS); buffers and
* capture flops on the bench supply
VDD vdd 0 {vdd}
VARRAY vdd_array 0 {vdd}
VREPLICA vdd_replica 0 {vdd}
VMBIAS vdd_mbias 0 {vdd}
VBENCH vbench 0 {vdd}
* charge meter, 1 V a pC delivered by the four branches, from 0 at the start (.ic)
FQ charge 0 VDD 1
FQA charge 0 VARRAY 1
FQR charge 0 VREPLICA 1
FQM charge 0 VMBIAS 1
CQ charge 0 1p
RQ charge 0 1e15

VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.05*tc} 0 {0.05*tc+tr} {vdd})
* RST_N and CAL rise ahead of edge 0, so the search starts there; a code K ends it at
* edge K + 2, so the first access at edge 4 leaves room for codes up to 1, against 0 at
* tt (the bench checks CAL_DONE there)
VCAL cal_src 0 PWL(0 0 {0.1*tc} 0 {0.1*tc+tr} {vdd} {tc} {vdd} {tc+tr} 0)
* registered at edges 4 to 7: write, read, write, read; idle (EN low) from edge 8 (each
* source moves one cycle ahead, for its launch flop)
VEN en_src 0 PWL(0 0 {3*tc} 0 {3*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0)
VWE we_src 0 PWL(0 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0)
VA a_src 0 0
* data: AAAA before, then 5555 and AAAA at the writes of edges 4 and 6
VDE d_even_src 0 PWL(0 0 {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
VDO d_odd_src 0 PWL(0 {vdd} {3*tc} {vdd} {3*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd})

* inputs from the fixture's launch flops, every Q into a capture flop at the next edge,
* all on the bench supply
XIN clk_src rst_src cal_src en_src we_src a_src d_even_src d_odd_src
+ clk rst_n cal en we a d_even d_odd vbench 0 row_inputs

XROW clk rst_n en we cal a a a a a a a
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cal_done code0 code1 code2 code3 vdd vdd_array vdd_replica vdd_mbias 0 bacsub_row

XCAPT clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
+ vbench 0 row_capture

* stored data at the start
.ic v(charge)=0
.include benches/row_data.sp

.control
set num_threads=1
save vdd vdd#branch varray#branch vreplica#branch vmbias#branch charge clk cal_done
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xrow.xcol0.rbl xrow.rblr
* step cap 50 ns, as the macro bench
tran 5n 10.5u 0 50n
let vhalf = 0.5*v(vdd)[0]
let supply = v(vdd)[0]
let complete = vecmax(time) gt 10.49u

* the macro ignores EN until CAL_DONE: no figure without it at the first access
meas tran done_at_access find v(cal_done) at=4.45u

* read words: the reads of edges 5 and 7 (5555, AAAA), each Q 10 ns before the edge that
* captures it
let errors = 0
let r = 0
while r < 2
  let edge = 5 + 2*r
  let even_bit = 1 - r
  let t_check = edge*1u + 1.49u
  let b = 0
  while b < 16
    meas tran got find v(q$&b) at=$&t_check
    let odd = b - 2*floor(b/2)
    let want = even_bit*(1 - odd) + (1 - even_bit)*odd
    if (got gt vhalf) ne want
      let errors = errors + 1
      echo "bit error: read of edge $&edge, bit $&b"
    end
    let b = b + 1
  end
  let r = r + 1
end

* the supplies' charge over whole cycles, each from just before its registering edge: 4
* cycles of the pairs (edges 4 to 7) and 2 idle cycles (edges 8 and 9)
meas tran q_start find v(charge) at=4.45u
meas tran q_pairs_end find v(charge) at=8.45u
meas tran q_idle_start find v(charge) at=8.45u
meas tran q_idle_end find v(charge) at=10.45u
let power_uw = 1e6*supply*(q_pairs_end - q_start)*1e-12/4u
let leak_uw = 1e6*supply*(q_idle_end - q_idle_start)*1e-12/2u

* check: the same averages from the supplies' current samples
meas tran i_pairs avg i(vdd) from=4.45u to=8.45u
meas tran i_pairs_array avg i(varray) from=4.45u to=8.45u
meas tran i_pairs_replica avg i(vreplica) from=4.45u to=8.45u
meas tran i_pairs_mbias avg i(vmbias) from=4.45u to=8.45u
let check_pairs_uw = -1e6*supply*(i_pairs + i_pairs_array + i_pairs_replica + i_pairs_mbias)
echo "check: from current samples, pairs $&check_pairs_uw uW"

* idle power by branch
meas tran i_idle avg i(vdd) from=8.45u to=10.45u
meas tran i_idle_array avg i(varray) from=8.45u to=10.45u
meas tran i_idle_replica avg i(vreplica) from=8.45u to=10.45u
meas tran i_idle_mbias avg i(vmbias) from=8.45u to=10.45u
let idle_periph_uw = -1e6*supply*i_idle
let idle_array_uw = -1e6*supply*i_idle_array
let idle_replica_uw = -1e6*supply*i_idle_replica
let idle_mbias_uw = -1e6*supply*i_idle_mbias
let idle_uw = idle_periph_uw + idle_array_uw + idle_replica_uw + idle_mbias_uw

* RBLR in the idle window, parked
meas tran rblr_idle_mv avg v(xrow.rblr) from=8.45u to=10.45u
let rblr_idle_mv = 1e3*rblr_idle_mv

* no figure from a transient that stopped early, or before CAL_DONE
if complete and (done_at_access gt vhalf)
  echo "bit_errors = $&errors"
  echo "power_uw = $&power_uw"
  echo "leak_uw = $&leak_uw"
  echo "idle_uw = $&idle_uw"
  echo "idle_mbias_uw = $&idle_mbias_uw"
  echo "idle_replica_uw = $&idle_replica_uw"
  echo "idle_array_uw = $&idle_array_uw"
  echo "idle_periph_uw = $&idle_periph_uw"
  echo "rblr_idle_mv = $&rblr_idle_mv"
else
  echo "transient stopped early or CAL_DONE low at the first access: no figure"
end
.endc
.end
