bacsub caledge: accesses around three calibration searches
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include macro/bacsub_row.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us; a source set at k us is registered at edge k + 1
.param tc=1u tr=20n
.param row0_even=1 row0_odd=1 row127_even=0 row127_odd=0 lump_even=0 lump_odd=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.05*tc} 0 {0.05*tc+tr} {vdd})

* CAL sampled at edges 0, 7 and 14; a search ends by the next CAL edge for codes up to
* 4, the most that ss_cold and ff_hot return
VCAL cal_src 0 PWL(0 0 {0.1*tc} 0 {0.1*tc+tr} {vdd} {tc} {vdd} {tc+tr} 0
+ {7.1*tc} 0 {7.1*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0
+ {14.1*tc} 0 {14.1*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0)

* an access at every edge from 1 to 24: writes at odd edges, reads at even ones, row 0
* at edges 1, 2, 5, 6 and so on, row 127 at 3, 4, 7, 8; so the CAL edges 7 and 14 carry
* a write and a read, and the edges after them a read and a write
VEN en_src 0 PWL(0 {vdd} {24*tc} {vdd} {24*tc+tr} 0)
VWE we_src 0 PULSE({vdd} 0 {tc} {tr} {tr} {tc-tr} {2*tc})
VA a_src 0 PULSE(0 {vdd} {2*tc} {tr} {tr} {2*tc-tr} {4*tc})
* write data: row 0 gets 5555, AAAA, 5555 and so on, row 127 AAAA, 5555; each differs
* from the row's content before it, so a dropped write shows in the next read
VDE d_even_src 0 PULSE({vdd} 0 {2*tc} {tr} {tr} {4*tc-tr} {8*tc})
VDO d_odd_src 0 PULSE(0 {vdd} {2*tc} {tr} {tr} {4*tc-tr} {8*tc})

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

* stored data at the start: row 0 FFFF, row 127 0000
.include benches/row_data.sp

.control
set num_threads=1
save vdd clk cal_done code0 code1 code2 code3
+ xrow.wwl0 xrow.wwl127 xrow.rwl0 xrow.rwl127
+ cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12 cap13 cap14 cap15
* step cap 10 ns, as in the patterns bench, so the capture flops keep their state at ff_hot
tran 5n 26u 0 10n
let vhalf = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let complete = vecmax(time) gt 25.99u

* each search must end before the next CAL edge (CAL_DONE high just before it)
let searched = 1
compose t_before values 7.45u 14.45u 21.45u
let s = 0
while s < 3
  let t_check = t_before[s]
  meas tran done_before find v(cal_done) at=$&t_check
  if done_before lt vhalf
    let searched = 0
    echo "search $&s has not ended before the next CAL edge"
  end
  meas tran c0 find v(code0) at=$&t_check
  meas tran c1 find v(code1) at=$&t_check
  meas tran c2 find v(code2) at=$&t_check
  meas tran c3 find v(code3) at=$&t_check
  let code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
  echo "search $&s code $&code"
  let s = s + 1
end

* contents tracked from the writes that were done: row 0 FFFF, row 127 0000
compose content_even values 1 0
compose content_odd values 1 0
let partial = 0
let unexpected = 0
let errors = 0
let done_count = 0
let dropped_count = 0

let r = 1
while r < 25
  let is_write = r - 2*floor(r/2)
  let row = floor((r - 1)/2) - 2*floor((r - 1)/4)
  let w = floor((r - 1)/2)
  let data_even = ((w - 4*floor(w/4)) eq 0) + ((w - 4*floor(w/4)) eq 3)

  * expected: done when CAL_DONE was high in the cycle before the edge, except in the
  * cycle that starts a search (the edge after a CAL edge)
  let t_ready = (r + 0.45)*1u
  meas tran ready_level find v(cal_done) at=$&t_ready
  let expect_done = ready_level gt vhalf
  if ((r - 1) eq 0) or ((r - 1) eq 7) or ((r - 1) eq 14)
    let expect_done = 0
  end

  * the addressed line's pulse in this cycle: absent, or the whole phase; at ss_cold WWL
  * closes about 80 ns after the next edge, so each window runs to 0.4 us past it
  if is_write
    set kind = wwl
    let t_from = (r + 0.6)*1u
    let min_width = 350n
  else
    set kind = rwl
    let t_from = (r + 0.45)*1u
    let min_width = 700n
  end
  let t_to = (r + 1.9)*1u
  if row eq 0
    set line = xrow.{$kind}0
    set other_line = xrow.{$kind}127
  else
    set line = xrow.{$kind}127
    set other_line = xrow.{$kind}0
  end
  meas tran peak max v($line) from=$&t_from to=$&t_to
  meas tran other max v($other_line) from=$&t_from to=$&t_to
  let t_up = -1
  let t_down = -2
  meas tran t_up when v($line)=vhalf rise=1 from=$&t_from to=$&t_to
  meas tran t_down when v($line)=vhalf fall=1 from=$&t_from to=$&t_to
  let width = t_down - t_up
  let absent = peak lt vlow
  let whole = (peak gt vhalf) and (width gt min_width)
  if other gt vlow
    let partial = partial + 1
    echo "edge $&r: the other row's line rose to $&other V"
  end
  if (absent eq 0) and (whole eq 0)
    let partial = partial + 1
    echo "edge $&r: partial pulse, peak $&peak V"
  end
  if whole ne expect_done
    let unexpected = unexpected + 1
    echo "edge $&r: done $&whole, expected $&expect_done"
  end
  if whole
    let done_count = done_count + 1
  else
    let dropped_count = dropped_count + 1
  end

  * a done write changes the content; a done read must capture it at the next edge
  if is_write and whole
    let content_even[row] = data_even
    let content_odd[row] = 1 - data_even
  end
  if (is_write eq 0) and whole
    let t_check = (r + 1.99)*1u
    let b = 0
    while b < 16
      meas tran got find v(cap$&b) at=$&t_check
      let odd = b - 2*floor(b/2)
      let want = content_even[row]*(1 - odd) + content_odd[row]*odd
      if (got gt vhalf) ne want
        let errors = errors + 1
        echo "bit error: edge $&r bit $&b"
      end
      let b = b + 1
    end
  end
  let r = r + 1
end

let faults = partial + unexpected + errors
if complete and searched
  echo "done_accesses = $&done_count"
  echo "dropped_accesses = $&dropped_count"
  echo "partial_pulses = $&partial"
  echo "unexpected_accesses = $&unexpected"
  echo "bit_errors = $&errors"
  echo "access_faults = $&faults"
else
  echo "transient stopped early or a search ran past the next CAL edge: no figure"
end
.endc
.end
