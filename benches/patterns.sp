bacsub patterns: all-0, all-1 and checkerboard on rows 0 and 127, worst-case data elsewhere
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_row.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us; inputs move at k us, mid-way between edges
.param tc=1u tr=20n
* flip 0: the other rows store 0 (most leakage against a '1'); row 0 gets FFFF, row 127
* 0000, and each column reads row 127's '0' and then row 0's '1'; then row 0 gets 5555
* and is read again. flip 1: the other rows store 1 (least leakage helping a '0'); row 0
* gets 0000, row 127 FFFF, and each column reads row 127's '1' and then row 0's '0'.
.param flip=0
.param row0_even=0 row0_odd=0 row127_even=1 row127_odd=1 lump_even=0 lump_odd=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.05*tc} 0 {0.05*tc+tr} {vdd})
* RST_N rises 450 ns and CAL 400 ns before edge 0, more than a kit flop's recovery and
* setup at ss_cold (about 310 ns for a rising D); a search takes code + 2 cycles, so the
* first access at edge 8 leaves room for codes up to 5 (calib found 1 to 5 at 0.45 V, 2 at
* ff_hot and fs_hot 0.55 V; the bench checks CAL_DONE there)
VCAL cal_src 0 PWL(0 0 {0.1*tc} 0 {0.1*tc+tr} {vdd} {tc} {vdd} {tc+tr} 0)
* cycles 8 and 9 write, 10 and 11 read; flip 0 goes on: 12 writes and 13 reads
VEN en_src 0 PWL(0 0 {8*tc} 0 {8*tc+tr} {vdd} {(14-2*flip)*tc} {vdd} {(14-2*flip)*tc+tr} 0)
VWE we_src 0 PWL(0 0 {8*tc} 0 {8*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0)
* address: row 127 in cycles 9 and 10, row 0 in the others
VA a_src 0 PWL(0 0 {9*tc} 0 {9*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0)
* data of cycles 8, 9 and 12 (even bits 1 0 1, odd bits 1 0 0), inverted by flip
VDE d_even 0 PWL(0 {abs(flip-1)*vdd} {9*tc} {abs(flip-1)*vdd} {9*tc+tr} {abs(flip-0)*vdd}
+ {12*tc} {abs(flip-0)*vdd} {12*tc+tr} {abs(flip-1)*vdd})
VDO d_odd 0 PWL(0 {abs(flip-1)*vdd} {9*tc} {abs(flip-1)*vdd} {9*tc+tr} {abs(flip-0)*vdd})

* inputs through the fixture's drivers, every Q into a capture flop
XIN clk_src rst_src cal_src en_src we_src a_src d_even d_odd
+ clk rst_n cal en we a0 a1 a2 a3 a4 a5 a6
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd 0 row_inputs

XROW clk rst_n en we cal a0 a1 a2 a3 a4 a5 a6
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cal_done code0 code1 code2 code3 vdd 0 bacsub_row

XCAPT clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
+ vdd 0 row_capture

* stored data at the start
.include benches/row_data.sp

.control
set num_threads=1
save vdd clk cal_done
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
compose t_read values 11.49u 12.49u 14.49u
* flip 0 reads row 127, row 0 and row 0 again; flip 1 the first two, inverted
compose even_bit values 0 1 1
compose odd_bit values 0 1 0
let errors = 0
let ready = 1
let vhalf = 0
let f = 0
while f < 2
  let g = 1 - f
  alterparam flip = $&f
  alterparam row0_even = $&f
  alterparam row0_odd = $&f
  alterparam row127_even = $&g
  alterparam row127_odd = $&g
  alterparam lump_even = $&f
  alterparam lump_odd = $&f
  let reads = 3 - f
  let t_stop = 14.5e-6 - 2e-6*f
  reset
  * step cap 50 ns, as in the macro bench
  tran 5n $&t_stop 0 50n
  let vhalf = 0.5*v(vdd)[0]

  * no figure from a transient that stopped early
  if vecmax(time) lt (t_stop - 1e-8)
    let ready = 0
    echo "run $&f: the transient stopped early"
  end

  * no figure unless CAL_DONE is high at the first access
  meas tran done_at_access find v(cal_done) at=8.45u
  if done_at_access lt vhalf
    let ready = 0
    echo "run $&f: CAL_DONE low at the first access"
  end

  * Q 10 ns before the capture edges 11, 12 and 14 (each flop stays as the load: at
  * ff_hot the kit flop let its output follow D late in the high phase)
  let r = 0
  while r < reads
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
  echo "no figure"
end
.endc
.end
