bacsub patterns: all-0, all-1 and checkerboard on rows 0 and 127, worst-case data elsewhere
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include macro/bacsub_row.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n
* flip 0: the other rows store 0 (most leakage against a '1'). Writes at edges 9, 10 and
* 12 give row 0 FFFF, row 127 0000 and row 0 5555; reads at 11, 13, 14 and 15 take row
* 127, row 0, row 127 and row 0. So a '1' is read right after it was written over a
* latched '0' that followed a '0' read (11 to 13), and a '1' follows another row's '0'
* back to back (14, 15). flip 1: the other rows store 1 (least leakage helping a '0');
* writes give row 0 0000 and row 127 FFFF, and each column reads row 127's '1' and then
* row 0's '0' (11, 12). D changes at every launch edge, in read cycles too.
.param flip=0
.param row0_even=0 row0_odd=0 row127_even=1 row127_odd=1 lump_even=0 lump_odd=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.05*tc} 0 {0.05*tc+tr} {vdd})
* RST_N rises 450 ns and CAL 400 ns before edge 0, more than a kit flop's recovery and
* setup at ss_cold (about 310 ns for a rising D); a search takes code + 2 cycles, so the
* first access at edge 9 leaves room for codes up to 6 (calib found up to 6, at fs_hot;
* the bench checks CAL_DONE there)
VCAL cal_src 0 PWL(0 0 {0.1*tc} 0 {0.1*tc+tr} {vdd} {tc} {vdd} {tc+tr} 0)
* each source moves one cycle ahead of the edge that registers it, for its launch flop
VEN en_src 0 PWL(0 0 {8*tc} 0 {8*tc+tr} {vdd} {(15-3*flip)*tc} {vdd} {(15-3*flip)*tc+tr} 0)
VWE we_src 0 PWL(0 0 {8*tc} 0 {8*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0
+ {11*tc} 0 {11*tc+tr} {(1-flip)*vdd} {12*tc} {(1-flip)*vdd} {12*tc+tr} 0)
* address: row 127 registered at edges 10, 11 and 14, row 0 at the others
VA a_src 0 PWL(0 0 {9*tc} 0 {9*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0)
* data registered at edges 9 to 15: even bits 1 0 1 1 0 1 0, odd bits 1 0 1 0 1 0 1,
* inverted by flip
VDE d_even_src 0 PWL(0 {abs(flip-0)*vdd} {8*tc} {abs(flip-0)*vdd} {8*tc+tr} {abs(flip-1)*vdd}
+ {9*tc} {abs(flip-1)*vdd} {9*tc+tr} {abs(flip-0)*vdd}
+ {10*tc} {abs(flip-0)*vdd} {10*tc+tr} {abs(flip-1)*vdd}
+ {12*tc} {abs(flip-1)*vdd} {12*tc+tr} {abs(flip-0)*vdd}
+ {13*tc} {abs(flip-0)*vdd} {13*tc+tr} {abs(flip-1)*vdd}
+ {14*tc} {abs(flip-1)*vdd} {14*tc+tr} {abs(flip-0)*vdd})
VDO d_odd_src 0 PWL(0 {abs(flip-0)*vdd} {8*tc} {abs(flip-0)*vdd} {8*tc+tr} {abs(flip-1)*vdd}
+ {9*tc} {abs(flip-1)*vdd} {9*tc+tr} {abs(flip-0)*vdd}
+ {10*tc} {abs(flip-0)*vdd} {10*tc+tr} {abs(flip-1)*vdd}
+ {11*tc} {abs(flip-1)*vdd} {11*tc+tr} {abs(flip-0)*vdd}
+ {12*tc} {abs(flip-0)*vdd} {12*tc+tr} {abs(flip-1)*vdd}
+ {13*tc} {abs(flip-1)*vdd} {13*tc+tr} {abs(flip-0)*vdd}
+ {14*tc} {abs(flip-0)*vdd} {14*tc+tr} {abs(flip-1)*vdd})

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
save vdd clk cal_done xrow.xper.we_ph xrow.xper.aq0 xrow.rwl0 xrow.xcol0.rbl
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
* the words that the capture flops hold after each read, judged where CLK falls before
* the next edge, and the bits expected there
compose t_read0 values 12.99u 14.99u 15.99u 16.99u
compose even_bit0 values 0 1 0 1
compose odd_bit0 values 0 0 0 0
compose t_read1 values 12.99u 13.99u
compose even_bit1 values 1 0
compose odd_bit1 values 1 0
let errors = 0
let ready = 1
let lead = 1000
let rbl_rise = 0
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
  let reads = 4 - 2*f
  let t_stop = 17e-6 - 3e-6*f
  reset
  * Cap the step at 10 ns. With 50 ns, at ff_hot a kit capture flop that held a 1 lost
  * it in the CLK-high phase when Q fell: one implicit step carried its master latch to
  * the other state, where a 10 ns cap keeps it (7 bit errors against 0)
  tran 5n $&t_stop 0 10n
  let vhalf = 0.5*v(vdd)[0]

  * no figure from a transient that stopped early
  if vecmax(time) lt (t_stop - 1e-8)
    let ready = 0
    echo "run $&f: the transient stopped early"
  end

  * no figure unless CAL_DONE is high at the first access
  meas tran done_at_access find v(cal_done) at=9.45u
  if done_at_access lt vhalf
    let ready = 0
    echo "run $&f: CAL_DONE low at the first access"
  end

  let r = 0
  while r < reads
    let b = 0
    while b < 16
      let odd = b - 2*floor(b/2)
      if f eq 0
        let t_check = t_read0[r]
        let want = even_bit0[r]*(1 - odd) + odd_bit0[r]*odd
      else
        let t_check = t_read1[r]
        let want = even_bit1[r]*(1 - odd) + odd_bit1[r]*odd
      end
      meas tran got find v(cap$&b) at=$&t_check
      if (got gt vhalf) ne want
        let errors = errors + 1
        echo "bit error: run $&f read $&r bit $&b"
      end
      let b = b + 1
    end
    let r = r + 1
  end

  * write phase closing ahead of the address at edge 10 (row 0 written, row 127 next):
  * WE_PH 50% falling to the registered A0 50%; a failed measure leaves a negative lead
  let t_we = 1
  let t_a = -1
  meas tran t_we when v(xrow.xper.we_ph)=vhalf fall=1 from=10.3u
  meas tran t_a when v(xrow.xper.aq0)=vhalf cross=1 from=10.3u
  let gap = 1e9*(t_a - t_we)
  if gap lt lead
    let lead = gap
  end

  * the critical column's RBL where RWL0 rises for the read of row 0 right after its
  * write (edge 13); the clamp should have left it at VSS
  if f eq 0
    meas tran t_rise when v(xrow.rwl0)=vhalf rise=1 from=13.5u
    meas tran rbl_rise find v(xrow.xcol0.rbl) at=$&t_rise
  end
  let f = f + 1
end

if ready eq 1
  echo "bit_errors = $&errors"
  echo "wwl_lead_ns = $&lead"
  let rbl_rise_mv = 1000*rbl_rise
  echo "rbl_at_rwl_mv = $&rbl_rise_mv"
else
  echo "no figure"
end
.endc
.end
