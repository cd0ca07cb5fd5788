bacsub macro: calibrate, write and read rows 0 and 127 at 1 MHz
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_row.sp

* timing: edge k at (k+0.5) us; inputs move at k us, mid-way between edges
.param tc=1u tr=20n
.param row0_even=0 row0_odd=1 row127_even=1 row127_odd=0 lump_even=0 lump_odd=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {tc} 0 {tc+tr} {vdd})
* CAL rises at 2 us, sampled at edge 2; a search takes code + 2 cycles, so the first
* access at edge 12 leaves room for codes up to 7 (the bench checks CAL_DONE there)
VCAL cal_src 0 PWL(0 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0)
* cycles 12 and 13 write, 14 and 15 read, 16 and 17 write, 18 and 19 read
VEN en_src 0 PWL(0 0 {12*tc} 0 {12*tc+tr} {vdd} {20*tc} {vdd} {20*tc+tr} 0)
VWE we_src 0 PWL(0 0 {12*tc} 0 {12*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {16*tc} 0 {16*tc+tr} {vdd} {18*tc} {vdd} {18*tc+tr} 0)
* address: row 0 in even-numbered cycles, row 127 in odd-numbered ones
VA a_src 0 PWL(0 0 {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0
+ {17*tc} 0 {17*tc+tr} {vdd} {18*tc} {vdd} {18*tc+tr} 0
+ {19*tc} 0 {19*tc+tr} {vdd} {20*tc} {vdd} {20*tc+tr} 0)
* data: 5555 to row 0, AAAA to row 127, then the inverse
VDE d_even 0 PWL(0 {vdd} {13*tc} {vdd} {13*tc+tr} 0 {17*tc} 0 {17*tc+tr} {vdd})
VDO d_odd 0 PWL(0 0 {13*tc} 0 {13*tc+tr} {vdd} {17*tc} {vdd} {17*tc+tr} 0)

* input buffers
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_1
XBCAL cal cal_src vdd 0 sg13g2_buf_1
XBEN en en_src vdd 0 sg13g2_buf_1
XBWE we we_src vdd 0 sg13g2_buf_1
XBA0 a0 a_src vdd 0 sg13g2_buf_1
XBA1 a1 a_src vdd 0 sg13g2_buf_1
XBA2 a2 a_src vdd 0 sg13g2_buf_1
XBA3 a3 a_src vdd 0 sg13g2_buf_1
XBA4 a4 a_src vdd 0 sg13g2_buf_1
XBA5 a5 a_src vdd 0 sg13g2_buf_1
XBA6 a6 a_src vdd 0 sg13g2_buf_1
XBD0 d0 d_even vdd 0 sg13g2_buf_1
XBD1 d1 d_odd vdd 0 sg13g2_buf_1
XBD2 d2 d_even vdd 0 sg13g2_buf_1
XBD3 d3 d_odd vdd 0 sg13g2_buf_1
XBD4 d4 d_even vdd 0 sg13g2_buf_1
XBD5 d5 d_odd vdd 0 sg13g2_buf_1
XBD6 d6 d_even vdd 0 sg13g2_buf_1
XBD7 d7 d_odd vdd 0 sg13g2_buf_1
XBD8 d8 d_even vdd 0 sg13g2_buf_1
XBD9 d9 d_odd vdd 0 sg13g2_buf_1
XBD10 d10 d_even vdd 0 sg13g2_buf_1
XBD11 d11 d_odd vdd 0 sg13g2_buf_1
XBD12 d12 d_even vdd 0 sg13g2_buf_1
XBD13 d13 d_odd vdd 0 sg13g2_buf_1
XBD14 d14 d_even vdd 0 sg13g2_buf_1
XBD15 d15 d_odd vdd 0 sg13g2_buf_1

XROW clk rst_n en we cal a0 a1 a2 a3 a4 a5 a6
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cal_done code0 code1 code2 code3 vdd 0 bacsub_row

* each Q loaded with a kit flop clocked at the next rising edge
XCAP0 cap0 capn0 clk q0 vdd vdd 0 sg13g2_dfrbp_1
XCAP1 cap1 capn1 clk q1 vdd vdd 0 sg13g2_dfrbp_1
XCAP2 cap2 capn2 clk q2 vdd vdd 0 sg13g2_dfrbp_1
XCAP3 cap3 capn3 clk q3 vdd vdd 0 sg13g2_dfrbp_1
XCAP4 cap4 capn4 clk q4 vdd vdd 0 sg13g2_dfrbp_1
XCAP5 cap5 capn5 clk q5 vdd vdd 0 sg13g2_dfrbp_1
XCAP6 cap6 capn6 clk q6 vdd vdd 0 sg13g2_dfrbp_1
XCAP7 cap7 capn7 clk q7 vdd vdd 0 sg13g2_dfrbp_1
XCAP8 cap8 capn8 clk q8 vdd vdd 0 sg13g2_dfrbp_1
XCAP9 cap9 capn9 clk q9 vdd vdd 0 sg13g2_dfrbp_1
XCAP10 cap10 capn10 clk q10 vdd vdd 0 sg13g2_dfrbp_1
XCAP11 cap11 capn11 clk q11 vdd vdd 0 sg13g2_dfrbp_1
XCAP12 cap12 capn12 clk q12 vdd vdd 0 sg13g2_dfrbp_1
XCAP13 cap13 capn13 clk q13 vdd vdd 0 sg13g2_dfrbp_1
XCAP14 cap14 capn14 clk q14 vdd vdd 0 sg13g2_dfrbp_1
XCAP15 cap15 capn15 clk q15 vdd vdd 0 sg13g2_dfrbp_1

* stored data at the start: rows 0 and 127 hold the inverse of their first write,
* every other row holds 0 (largest leakage against a '1' read)
.ic
+ v(xrow.xcol0.xs.xc0.q)={row0_even*vdd} v(xrow.xcol0.xs.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol0.xs.xc7.q)={row127_even*vdd} v(xrow.xcol0.xs.xc7.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol0.xcl.q)={lump_even*vdd} v(xrow.xcol0.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol1.xc0.q)={row0_odd*vdd} v(xrow.xcol1.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol1.xc127.q)={row127_odd*vdd} v(xrow.xcol1.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol1.xcl.q)={lump_odd*vdd} v(xrow.xcol1.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol2.xc0.q)={row0_even*vdd} v(xrow.xcol2.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol2.xc127.q)={row127_even*vdd} v(xrow.xcol2.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol2.xcl.q)={lump_even*vdd} v(xrow.xcol2.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol3.xc0.q)={row0_odd*vdd} v(xrow.xcol3.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol3.xc127.q)={row127_odd*vdd} v(xrow.xcol3.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol3.xcl.q)={lump_odd*vdd} v(xrow.xcol3.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol4.xc0.q)={row0_even*vdd} v(xrow.xcol4.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol4.xc127.q)={row127_even*vdd} v(xrow.xcol4.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol4.xcl.q)={lump_even*vdd} v(xrow.xcol4.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol5.xc0.q)={row0_odd*vdd} v(xrow.xcol5.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol5.xc127.q)={row127_odd*vdd} v(xrow.xcol5.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol5.xcl.q)={lump_odd*vdd} v(xrow.xcol5.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol6.xc0.q)={row0_even*vdd} v(xrow.xcol6.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol6.xc127.q)={row127_even*vdd} v(xrow.xcol6.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol6.xcl.q)={lump_even*vdd} v(xrow.xcol6.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol7.xc0.q)={row0_odd*vdd} v(xrow.xcol7.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol7.xc127.q)={row127_odd*vdd} v(xrow.xcol7.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol7.xcl.q)={lump_odd*vdd} v(xrow.xcol7.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol8.xc0.q)={row0_even*vdd} v(xrow.xcol8.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol8.xc127.q)={row127_even*vdd} v(xrow.xcol8.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol8.xcl.q)={lump_even*vdd} v(xrow.xcol8.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol9.xc0.q)={row0_odd*vdd} v(xrow.xcol9.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol9.xc127.q)={row127_odd*vdd} v(xrow.xcol9.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol9.xcl.q)={lump_odd*vdd} v(xrow.xcol9.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol10.xc0.q)={row0_even*vdd} v(xrow.xcol10.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol10.xc127.q)={row127_even*vdd} v(xrow.xcol10.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol10.xcl.q)={lump_even*vdd} v(xrow.xcol10.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol11.xc0.q)={row0_odd*vdd} v(xrow.xcol11.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol11.xc127.q)={row127_odd*vdd} v(xrow.xcol11.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol11.xcl.q)={lump_odd*vdd} v(xrow.xcol11.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol12.xc0.q)={row0_even*vdd} v(xrow.xcol12.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol12.xc127.q)={row127_even*vdd} v(xrow.xcol12.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol12.xcl.q)={lump_even*vdd} v(xrow.xcol12.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol13.xc0.q)={row0_odd*vdd} v(xrow.xcol13.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol13.xc127.q)={row127_odd*vdd} v(xrow.xcol13.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol13.xcl.q)={lump_odd*vdd} v(xrow.xcol13.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol14.xc0.q)={row0_even*vdd} v(xrow.xcol14.xc0.qb)={(1-row0_even)*vdd}
+ v(xrow.xcol14.xc127.q)={row127_even*vdd} v(xrow.xcol14.xc127.qb)={(1-row127_even)*vdd}
+ v(xrow.xcol14.xcl.q)={lump_even*vdd} v(xrow.xcol14.xcl.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol15.xc0.q)={row0_odd*vdd} v(xrow.xcol15.xc0.qb)={(1-row0_odd)*vdd}
+ v(xrow.xcol15.xc127.q)={row127_odd*vdd} v(xrow.xcol15.xc127.qb)={(1-row127_odd)*vdd}
+ v(xrow.xcol15.xcl.q)={lump_odd*vdd} v(xrow.xcol15.xcl.qb)={(1-lump_odd)*vdd}
+ v(xrow.xcol0.xs.xc1.q)={lump_even*vdd} v(xrow.xcol0.xs.xc1.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc2.q)={lump_even*vdd} v(xrow.xcol0.xs.xc2.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc3.q)={lump_even*vdd} v(xrow.xcol0.xs.xc3.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc4.q)={lump_even*vdd} v(xrow.xcol0.xs.xc4.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc5.q)={lump_even*vdd} v(xrow.xcol0.xs.xc5.qb)={(1-lump_even)*vdd}
+ v(xrow.xcol0.xs.xc6.q)={lump_even*vdd} v(xrow.xcol0.xs.xc6.qb)={(1-lump_even)*vdd}

.control
set num_threads=1
save vdd clk cal_done code0 code1 code2 code3 xrow.wwl0 xrow.wwl127
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xrow.xcol0.rbl xrow.rblr xrow.rep_q xrow.az xrow.rwl0 xrow.rwl127
* step cap 50 ns: a 1 ns cap gave 1000 points a microsecond and a 20-minute run
tran 5n 21u 0 50n
let vhalf = 0.5*v(vdd)[0]

* the macro ignores EN until CAL_DONE: no figure without it at the first access
meas tran done_at_access find v(cal_done) at=12.45u
meas tran t_done when v(cal_done)=vhalf rise=1
let cycles = floor((t_done - 2.5u)/1u + 0.001)
meas tran c0 find v(code0) at=12.4u
meas tran c1 find v(code1) at=12.4u
meas tran c2 find v(code2) at=12.4u
meas tran c3 find v(code3) at=12.4u
let code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)

* Q 10 ns before the capture edges 15, 16, 19 and 20; expected even bits 1 0 0 1 (each
* flop stays as the load: at ff_hot the kit flop let its output follow D late in the
* high phase)
compose t_read values 15.49u 16.49u 19.49u 20.49u
compose even_bit values 1 0 0 1
let errors = 0
let r = 0
while r < 4
  let b = 0
  while b < 16
    let t_check = t_read[r]
    meas tran got find v(q$&b) at=$&t_check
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

* access of the read in cycle 15 (row 127 after row 0): Q1 rises, Q0 falls
meas tran t_clk when v(clk)=vhalf rise=1 from=15.3u
meas tran t_rise when v(q1)=vhalf rise=1 from=15.3u
meas tran t_fall when v(q0)=vhalf fall=1 from=15.3u
let t_acc = t_rise
if t_fall gt t_acc
  let t_acc = t_fall
end
let t_acc = 1e9*(t_acc - t_clk)

* unaddressed write wordline: row 127 through cycle 12 and the high phase of cycle 13,
* where the address moves while WE_PH falls; row 0 in the write phase of cycle 13
meas tran g1 max v(xrow.wwl127) from=12.5u to=13.95u
meas tran g2 max v(xrow.wwl0) from=14.0u to=14.5u
meas tran g3 max v(xrow.wwl127) from=16.5u to=17.95u
meas tran g4 max v(xrow.wwl0) from=18.0u to=18.5u
* row 0's write wordline closing at edge 13, while the new data reach the bitlines
meas tran t_edge when v(clk)=vhalf rise=1 from=13.3u
meas tran t_closed when v(xrow.wwl0)=0.1*v(vdd)[0] fall=1 from=13.3u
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
let glitch = 1000*glitch

if done_at_access gt vhalf
  echo "cycles = $&cycles"
  echo "code = $&code"
  echo "bit_errors = $&errors"
  echo "wwl_glitch_mv = $&glitch"
  echo "access_ns = $&t_acc"
  echo "wwl_close_ns = $&wwl_close"
else
  echo "CAL_DONE low at the first access: no figure"
end
.endc
.end
