bacsub macro: calibrate, write and read rows 0 and 127 at 1 MHz
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include macro/bacsub_row.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n
.param row0_even=0 row0_odd=1 row127_even=1 row127_odd=0 lump_even=0 lump_odd=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.05*tc} 0 {0.05*tc+tr} {vdd})
* RST_N rises 450 ns and CAL 400 ns before edge 0, more than a kit flop's recovery and
* setup at ss_cold (about 310 ns for a rising D); a search takes code + 2 cycles, so the
* first access at edge 6 leaves room for codes up to 3, against 1 at tt (the bench checks
* CAL_DONE there)
VCAL cal_src 0 PWL(0 0 {0.1*tc} 0 {0.1*tc+tr} {vdd} {tc} {vdd} {tc+tr} 0)
* cycles registered at edges 6 to 13: write row 0, write row 127, read row 0, write row
* 127, read row 0, write row 127, read row 127, read row 0 (each source moves one cycle
* ahead, for its launch flop)
VEN en_src 0 PWL(0 0 {5*tc} 0 {5*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0)
VWE we_src 0 PWL(0 0 {5*tc} 0 {5*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {10*tc} 0 {10*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0)
VA a_src 0 PWL(0 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {10*tc} 0 {10*tc+tr} {vdd} {12*tc} {vdd} {12*tc+tr} 0)
* data change at every edge, as a processor's bus: 5555 in even-numbered cycles, AAAA in
* odd ones, so row 0 takes 5555 at edge 6 and row 127 AAAA at edges 7, 9 and 11
VDE d_even_src 0 PULSE(0 {vdd} {tc} {tr} {tr} {tc-tr} {2*tc})
VDO d_odd_src 0 PULSE({vdd} 0 {tc} {tr} {tr} {tc-tr} {2*tc})

* inputs from the fixture's launch flops, every Q into a capture flop
XIN clk_src rst_src cal_src en_src we_src a_src d_even_src d_odd_src
+ clk rst_n cal en we a d_even d_odd vdd 0 row_inputs

XROW clk rst_n en we cal a a a a a a a
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cal_done code0 code1 code2 code3 vdd vdd vdd vdd 0 bacsub_row

XCAPT clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
+ vdd 0 row_capture

* stored data at the start
.include benches/row_data.sp

.control
set num_threads=1
save vdd clk cal_done code0 code1 code2 code3 xrow.wwl0 xrow.wwl127
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
+ xrow.xcol0.rbl xrow.rblr xrow.rep_q xrow.az xrow.rwl0 xrow.rwl127
+ xrow.xper.we_ph xrow.xper.aq0 xrow.dq0 xrow.clamp xrow.xcol0.wbl xrow.xcol0.wblb
* step cap 20 ns: a 1 ns cap gave 1000 points a microsecond and a 20-minute run, and
* with the latch-pair registers the 50 ns cap stopped at 4.03 us on "timestep too small"
tran 5n 15u 0 20n
let vhalf = 0.5*v(vdd)[0]
let complete = vecmax(time) gt 14.99u

* the macro ignores EN until CAL_DONE: no figure without it at the first access
meas tran done_at_access find v(cal_done) at=6.45u
meas tran t_done when v(cal_done)=vhalf rise=1
let cycles = floor((t_done - 0.5u)/1u + 0.001)
meas tran c0 find v(code0) at=6.4u
meas tran c1 find v(code1) at=6.4u
meas tran c2 find v(code2) at=6.4u
meas tran c3 find v(code3) at=6.4u
let code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)

* the words that the capture flops hold after edges 9, 11, 13 and 14, judged where CLK
* falls before the next edge; expected even bits 1 1 0 1
compose t_read values 9.99u 11.99u 13.99u 14.99u
compose even_bit values 1 1 0 1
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

* access, the worst of the reads in cycles 12 (row 127 just after a write: Q1 rises)
* and 13 (row 0 after row 127: Q0 rises, Q1 falls); each Q is timed at its first
* crossing, so that a wrong word still gives a time and bit_errors stands
meas tran t_clk when v(clk)=vhalf rise=1 from=12.3u
meas tran t_rise when v(q1)=vhalf cross=1 from=12.3u
let t_acc = t_rise - t_clk
meas tran t_clk when v(clk)=vhalf rise=1 from=13.3u
meas tran t_rise when v(q0)=vhalf cross=1 from=13.3u
meas tran t_fall when v(q1)=vhalf cross=1 from=13.3u
let t_acc = 1e9*max(t_acc, max(t_rise, t_fall) - t_clk)

* unaddressed write wordline: row 127 through cycle 6 and the high phase of cycle 7,
* where the address moves while WE_PH falls; row 0 once its write has closed; row 127
* between its writes and after the last
meas tran g1 max v(xrow.wwl127) from=6.5u to=7.95u
meas tran g2 max v(xrow.wwl0) from=7.8u to=11.95u
meas tran g3 max v(xrow.wwl127) from=8.8u to=9.95u
meas tran g4 max v(xrow.wwl127) from=10.8u to=11.95u
meas tran g5 max v(xrow.wwl0) from=12.8u to=15u
meas tran g6 max v(xrow.wwl127) from=12.8u to=15u
* row 0's write wordline closing at edge 7, while the new data reach the bitlines
meas tran t_edge when v(clk)=vhalf rise=1 from=7.3u
meas tran t_closed when v(xrow.wwl0)=0.1*v(vdd)[0] fall=1 from=7.3u
let wwl_close = 1e9*(t_closed - t_edge)
let glitch = g1
if g2 gt glitch
  let glitch = g2
end
if g3 gt glitch
  let glitch = g3
end
if g4 gt glitch
  let glitch = g4
end
let glitch = 1000*max(glitch, max(g5, g6))

* held word on the critical column's write bitlines as each write wordline falls below
* 10% after its edge; even bit 1 in cycle 6's write, 0 in the others
compose t_write_close values 7.3u 8.3u 10.3u 12.3u
compose written values 1 0 0 0
let wbl_hold = 0
let w = 0
while w < 4
  let t_from = t_write_close[w]
  if w eq 0
    meas tran t_low when v(xrow.wwl0)=0.1*v(vdd)[0] fall=1 from=$&t_from
  else
    meas tran t_low when v(xrow.wwl127)=0.1*v(vdd)[0] fall=1 from=$&t_from
  end
  meas tran wbl_at find v(xrow.xcol0.wbl) at=$&t_low
  meas tran wblb_at find v(xrow.xcol0.wblb) at=$&t_low
  let off_wbl = abs(wbl_at - written[w]*v(vdd)[0])
  let off_wblb = abs(wblb_at - (1 - written[w])*v(vdd)[0])
  let wbl_hold = max(wbl_hold, max(off_wbl, off_wblb))
  let w = w + 1
end
let wbl_hold = 1000*wbl_hold

* write bitline swing in the read cycles 8, 10, 12 and 13, while D moves
compose t_read_from values 8.5u 10.5u 12.5u
compose t_read_to values 9.5u 11.5u 14.5u
let wbl_read = 0
let r = 0
while r < 3
  let t_from = t_read_from[r]
  let t_to = t_read_to[r]
  meas tran top max v(xrow.xcol0.wbl) from=$&t_from to=$&t_to
  meas tran bottom min v(xrow.xcol0.wbl) from=$&t_from to=$&t_to
  let wbl_read = max(wbl_read, top - bottom)
  meas tran top max v(xrow.xcol0.wblb) from=$&t_from to=$&t_to
  meas tran bottom min v(xrow.xcol0.wblb) from=$&t_from to=$&t_to
  let wbl_read = max(wbl_read, top - bottom)
  let r = r + 1
end
let wbl_read = 1000*wbl_read

* RBL of the critical column under the clamp: how far below VSS the write bitlines kick
* it while CLAMP is above 90%, and its level as CLAMP falls through 50% at the end of
* each write phase; a read of '1' leaves RBL high, and the clamp pulls it down
compose t_phase values 7.0u 8.0u 10.0u 12.0u
let rbl_kick = 0
let rbl_release = 0
let w = 0
while w < 4
  let t_from = t_phase[w] - 30n
  meas tran t_on when v(xrow.clamp)=0.9*v(vdd)[0] rise=1 from=$&t_from
  meas tran t_off when v(xrow.clamp)=vhalf fall=1 from=$&t_on
  meas tran bottom min v(xrow.xcol0.rbl) from=$&t_on to=$&t_off
  meas tran rbl_off find v(xrow.xcol0.rbl) at=$&t_off
  let rbl_kick = max(rbl_kick, -bottom)
  let rbl_release = max(rbl_release, abs(rbl_off))
  let w = w + 1
end
let rbl_kick = 1000*rbl_kick
let rbl_release = 1000*rbl_release
compose t_read_edge values 8.3u 10.3u 12.3u
let rbl_start = 0
let clamp_lead = 1
let r = 0
while r < 3
  let t_from = t_read_edge[r]
  if r lt 2
    meas tran t_rwl when v(xrow.rwl0)=vhalf rise=1 from=$&t_from
  else
    meas tran t_rwl when v(xrow.rwl127)=vhalf rise=1 from=$&t_from
  end
  meas tran t_clamp when v(xrow.clamp)=0.1*v(vdd)[0] fall=1 from=$&t_from
  meas tran rbl_at find v(xrow.xcol0.rbl) at=$&t_rwl
  let rbl_start = max(rbl_start, abs(rbl_at))
  let clamp_lead = min(clamp_lead, t_rwl - t_clamp)
  let r = r + 1
end
let rbl_start = 1000*rbl_start
let clamp_lead = 1e9*clamp_lead

* write phase closing ahead of the address at the edges that end a write and move it
* (7, 8 and 10): WE_PH 50% falling to the registered A0 50%; a failed measure leaves a
* negative lead
compose t_write_end values 7.3u 8.3u 10.3u
let lead = 1
let w = 0
while w < 3
  let t_from = t_write_end[w]
  let t_we = 1
  let t_a = -1
  meas tran t_we when v(xrow.xper.we_ph)=vhalf fall=1 from=$&t_from
  meas tran t_a when v(xrow.xper.aq0)=vhalf cross=1 from=$&t_from
  let gap = t_a - t_we
  if gap lt lead
    let lead = gap
  end
  let w = w + 1
end
let lead = 1e9*lead

* no figure from a transient that stopped early, or before CAL_DONE
if complete and (done_at_access gt vhalf)
  echo "cycles = $&cycles"
  echo "code = $&code"
  echo "bit_errors = $&errors"
  echo "wwl_glitch_mv = $&glitch"
  echo "wbl_hold_mv = $&wbl_hold"
  echo "wbl_read_swing_mv = $&wbl_read"
  echo "rbl_kick_mv = $&rbl_kick"
  echo "rbl_release_mv = $&rbl_release"
  echo "rbl_at_rwl_mv = $&rbl_start"
  echo "clamp_lead_ns = $&clamp_lead"
  echo "access_ns = $&t_acc"
  echo "wwl_close_ns = $&wwl_close"
  echo "wwl_lead_ns = $&lead"
else
  echo "transient stopped early or CAL_DONE low at the first access: no figure"
end
.endc
.end
