bacsub patterns: all-0, all-1 and checkerboard on rows 0 and 127, worst-case data elsewhere
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_row.sp

* timing: edge k at (k+0.5) us; inputs move at k us, mid-way between edges
.param tc=1u tr=20n
* flip 0: the other rows store 0 (most leakage against a '1'), row 0 gets FFFF then 5555,
* row 127 gets 0000 then AAAA; flip 1: every bit inverted (least leakage helping a '0')
.param flip=0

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
* data of cycles 12, 13, 16, 17 (even bits 1 0 1 0, odd bits 1 0 0 1), inverted by flip
VDE d_even 0 PWL(0 {abs(flip-1)*vdd} {13*tc} {abs(flip-1)*vdd} {13*tc+tr} {abs(flip-0)*vdd}
+ {16*tc} {abs(flip-0)*vdd} {16*tc+tr} {abs(flip-1)*vdd} {17*tc} {abs(flip-1)*vdd} {17*tc+tr} {abs(flip-0)*vdd})
VDO d_odd 0 PWL(0 {abs(flip-1)*vdd} {13*tc} {abs(flip-1)*vdd} {13*tc+tr} {abs(flip-0)*vdd}
+ {17*tc} {abs(flip-0)*vdd} {17*tc+tr} {abs(flip-1)*vdd})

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

* stored data at the start: rows 0 and 127 hold the inverse of their first write, the
* other rows hold 0 (flip 0) or 1 (flip 1)
.ic
+ v(xrow.xcol0.xs.xc0.q)={flip*vdd} v(xrow.xcol0.xs.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc7.q)={(1-flip)*vdd} v(xrow.xcol0.xs.xc7.qb)={flip*vdd}
+ v(xrow.xcol0.xcl.q)={flip*vdd} v(xrow.xcol0.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol1.xc0.q)={flip*vdd} v(xrow.xcol1.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol1.xc127.q)={(1-flip)*vdd} v(xrow.xcol1.xc127.qb)={flip*vdd}
+ v(xrow.xcol1.xcl.q)={flip*vdd} v(xrow.xcol1.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol2.xc0.q)={flip*vdd} v(xrow.xcol2.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol2.xc127.q)={(1-flip)*vdd} v(xrow.xcol2.xc127.qb)={flip*vdd}
+ v(xrow.xcol2.xcl.q)={flip*vdd} v(xrow.xcol2.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol3.xc0.q)={flip*vdd} v(xrow.xcol3.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol3.xc127.q)={(1-flip)*vdd} v(xrow.xcol3.xc127.qb)={flip*vdd}
+ v(xrow.xcol3.xcl.q)={flip*vdd} v(xrow.xcol3.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol4.xc0.q)={flip*vdd} v(xrow.xcol4.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol4.xc127.q)={(1-flip)*vdd} v(xrow.xcol4.xc127.qb)={flip*vdd}
+ v(xrow.xcol4.xcl.q)={flip*vdd} v(xrow.xcol4.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol5.xc0.q)={flip*vdd} v(xrow.xcol5.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol5.xc127.q)={(1-flip)*vdd} v(xrow.xcol5.xc127.qb)={flip*vdd}
+ v(xrow.xcol5.xcl.q)={flip*vdd} v(xrow.xcol5.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol6.xc0.q)={flip*vdd} v(xrow.xcol6.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol6.xc127.q)={(1-flip)*vdd} v(xrow.xcol6.xc127.qb)={flip*vdd}
+ v(xrow.xcol6.xcl.q)={flip*vdd} v(xrow.xcol6.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol7.xc0.q)={flip*vdd} v(xrow.xcol7.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol7.xc127.q)={(1-flip)*vdd} v(xrow.xcol7.xc127.qb)={flip*vdd}
+ v(xrow.xcol7.xcl.q)={flip*vdd} v(xrow.xcol7.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol8.xc0.q)={flip*vdd} v(xrow.xcol8.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol8.xc127.q)={(1-flip)*vdd} v(xrow.xcol8.xc127.qb)={flip*vdd}
+ v(xrow.xcol8.xcl.q)={flip*vdd} v(xrow.xcol8.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol9.xc0.q)={flip*vdd} v(xrow.xcol9.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol9.xc127.q)={(1-flip)*vdd} v(xrow.xcol9.xc127.qb)={flip*vdd}
+ v(xrow.xcol9.xcl.q)={flip*vdd} v(xrow.xcol9.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol10.xc0.q)={flip*vdd} v(xrow.xcol10.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol10.xc127.q)={(1-flip)*vdd} v(xrow.xcol10.xc127.qb)={flip*vdd}
+ v(xrow.xcol10.xcl.q)={flip*vdd} v(xrow.xcol10.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol11.xc0.q)={flip*vdd} v(xrow.xcol11.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol11.xc127.q)={(1-flip)*vdd} v(xrow.xcol11.xc127.qb)={flip*vdd}
+ v(xrow.xcol11.xcl.q)={flip*vdd} v(xrow.xcol11.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol12.xc0.q)={flip*vdd} v(xrow.xcol12.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol12.xc127.q)={(1-flip)*vdd} v(xrow.xcol12.xc127.qb)={flip*vdd}
+ v(xrow.xcol12.xcl.q)={flip*vdd} v(xrow.xcol12.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol13.xc0.q)={flip*vdd} v(xrow.xcol13.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol13.xc127.q)={(1-flip)*vdd} v(xrow.xcol13.xc127.qb)={flip*vdd}
+ v(xrow.xcol13.xcl.q)={flip*vdd} v(xrow.xcol13.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol14.xc0.q)={flip*vdd} v(xrow.xcol14.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol14.xc127.q)={(1-flip)*vdd} v(xrow.xcol14.xc127.qb)={flip*vdd}
+ v(xrow.xcol14.xcl.q)={flip*vdd} v(xrow.xcol14.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol15.xc0.q)={flip*vdd} v(xrow.xcol15.xc0.qb)={(1-flip)*vdd}
+ v(xrow.xcol15.xc127.q)={(1-flip)*vdd} v(xrow.xcol15.xc127.qb)={flip*vdd}
+ v(xrow.xcol15.xcl.q)={flip*vdd} v(xrow.xcol15.xcl.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc1.q)={flip*vdd} v(xrow.xcol0.xs.xc1.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc2.q)={flip*vdd} v(xrow.xcol0.xs.xc2.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc3.q)={flip*vdd} v(xrow.xcol0.xs.xc3.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc4.q)={flip*vdd} v(xrow.xcol0.xs.xc4.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc5.q)={flip*vdd} v(xrow.xcol0.xs.xc5.qb)={(1-flip)*vdd}
+ v(xrow.xcol0.xs.xc6.q)={flip*vdd} v(xrow.xcol0.xs.xc6.qb)={(1-flip)*vdd}

.control
set num_threads=1
save vdd clk cal_done
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
compose t_read values 15.49u 16.49u 19.49u 20.49u
compose even_bit values 1 0 1 0
compose odd_bit values 1 0 0 1
let errors = 0
let ready = 1
let vhalf = 0
let f = 0
while f < 2
  alterparam flip = $&f
  reset
  * step cap 50 ns, as in the macro bench
  tran 5n 21u 0 50n
  let vhalf = 0.5*v(vdd)[0]

  * no figure unless CAL_DONE is high at the first access
  meas tran done_at_access find v(cal_done) at=12.45u
  if done_at_access lt vhalf
    let ready = 0
    echo "run $&f: CAL_DONE low at the first access"
  end

  * Q 10 ns before the capture edges 15, 16, 19 and 20 (each flop stays as the load: at
  * ff_hot the kit flop let its output follow D late in the high phase)
  let r = 0
  while r < 4
    let b = 0
    while b < 16
      let t_check = t_read[r]
      meas tran got find v(q$&b) at=$&t_check
      let odd = b - 2*floor(b/2)
      let want = even_bit[r]*(1 - odd) + odd_bit[r]*odd
      let want = abs(f - want)
      if (got gt vhalf) ne want
        let errors = errors + 1
        echo "bit error: run $&f read $&r bit $&b"
      end
      let b = b + 1
    end
    let r = r + 1
  end
  let f = f + 1
end

if ready eq 1
  echo "bit_errors = $&errors"
else
  echo "CAL_DONE low at a first access: no figure"
end
.endc
.end
