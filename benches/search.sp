bacsub search: one calibration search from reset, CAL launched by a processor flop
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include benches/fixture.sp
.include benches/calib_top.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n
.csparam vhalf={vdd/2}
.csparam vquarter={vdd/4}
.csparam vthreequarter={3*vdd/4}

* the supply ramps up in a tenth of a cycle, before reset rises
VDD vdd 0 PWL(0 0 {0.1*tc} {vdd})
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.2*tc} 0 {0.2*tc+tr} {vdd})
* CAL set for the launch edges 1 and 2, so the macro samples it high at edges 2 and 3
VCAL cal_src 0 PWL(0 0 {0.6*tc} 0 {0.6*tc+tr} {vdd} {2.6*tc} {vdd} {2.6*tc+tr} 0)
VLOW low_src 0 0

* CLK and RST_N through source impedances, CAL from a kit flop at the rising edge
XSCLK clk clk_src 0 source r=1k
XSRST rst_n rst_src 0 source
XCAL cal cal_src clk rst_n vdd 0 launch
XBLOW low low_src vdd 0 sg13g2_buf_1

* no access during the search
XTOP clk rst_n low low cal low low rep_q az park rblr cmpbr0 cmpbr1 cmpbr2 cmpbr3
+ cmpb0 cmpb1 cmpb2 cmpb3 cal_done code0 code1 code2 code3 vdd 0 calib_top

* No initial conditions and no operating point: the transient starts from the supply's
* ramp, as the macro powers up. With an operating point some mismatch draws at ss_cold
* found none.

.control
set num_threads=1
save clk cal cal_done rep_q code0 code1 code2 code3 cmpbr0 cmpbr1 cmpbr2 cmpbr3

* run through the power-up and reset to 1.5 us, where CAL_DONE is low and CAL not yet
* sampled; then until CAL_DONE rises, and 0.6 us more for CODE; without it, 16 cycles
* past the expected CAL edge (2.5 us) and a margin. t_goal is where the run should end,
* so a transient that ngspice stops before it gives no figure.
let t_goal = 1.5u
stop when time > 1.5u
tran 5n 19u 0 5n uic
let t_pause = time[length(time) - 1]
if t_pause gt 1.49u
  let t_goal = 19u
  delete all
  stop when v(cal_done) > $&vhalf
  resume
  let t_pause = time[length(time) - 1]
  let done_now = v(cal_done)[length(time) - 1]
  if (done_now gt vhalf) and (t_pause lt 18.99u)
    let t_end = t_pause + 0.6u
    if t_pause gt 1.6u
      let t_goal = t_end
    end
    delete all
    stop when time > $&t_end
    resume
    if t_pause le 1.6u
      * CAL_DONE high before CAL was sampled: run on to 19 us and judge the search
      delete all
      resume
    end
  end
end
let t_end = time[length(time) - 1]
echo "transient ended at $&t_end s"

* CAL edge: the first rising CLK after CAL reaches the macro
let faults = 0
let ready = 1
if t_end lt (t_goal - 10n)
  let ready = 0
  echo "the transient stopped before $&t_goal s"
end
if ready eq 1
  if vecmax(v(cal)) lt vhalf
    let ready = 0
    echo "CAL never rose at the macro: the launch flop missed it"
  end
end

if ready eq 1
  meas tran t_cal_rise when v(cal)=vhalf rise=1
  meas tran t_cal when v(clk)=vhalf rise=1 from=$&t_cal_rise
  echo "CAL sampled at the edge at $&t_cal s"

  * CAL_DONE within 16 cycles of that edge
  let done_window = (time gt t_cal) * (time lt (t_cal + 16.5u)) * (v(cal_done) gt vhalf)
  let cycles = 17
  let code = 15
  if vecmax(done_window) gt 0.5
    meas tran t_done when v(cal_done)=vhalf rise=1 from=$&t_cal
    let cycles = floor((t_done - t_cal)/1u + 0.001)
    let t_code = t_done + 0.4u
    meas tran c0 find v(code0) at=$&t_code
    meas tran c1 find v(code1) at=$&t_code
    meas tran c2 find v(code2) at=$&t_code
    meas tran c3 find v(code3) at=$&t_code
    let code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
  else
    let faults = 1
    echo "CAL_DONE did not rise within 16 cycles"
  end

  * the replica's own decisions: the code on its bank late in each cycle, and REP_Q
  * around the next edge. REP_Q settled 150 ns before the edge must be taken: a nominal
  * register takes a rising D 50 ns before CLK at ss_cold, 0.45 V and misses it at 30 ns,
  * and the rest is for its mismatch and for REP_Q's slow slope near balance. Until about
  * 100 ns after the edge the register can still take a change (its clock passes the
  * search's clock buffer, 66 ns to mid-rail at ss_cold, and the latch's own inverter).
  * A step whose REP_Q crosses within that window may be taken either way, so it
  * accepts its code and the next.
  let flip = -1
  let flip_low = -1
  let flip_high = -1
  let step = 0
  let last_step = cycles - 1
  if last_step gt 15
    let last_step = 15
  end
  while step le last_step
    let t_bank = t_cal + step*1u + 0.9u
    let t_edge = t_cal + (step + 1)*1u
    let t_early = t_edge - 0.15u
    let t_late = t_edge + 0.1u
    meas tran b0 find v(cmpbr0) at=$&t_bank
    meas tran b1 find v(cmpbr1) at=$&t_bank
    meas tran b2 find v(cmpbr2) at=$&t_bank
    meas tran b3 find v(cmpbr3) at=$&t_bank
    meas tran early find v(rep_q) at=$&t_early
    meas tran decision find v(rep_q) at=$&t_edge
    meas tran late find v(rep_q) at=$&t_late
    let bank = (b0 lt vhalf) + 2*(b1 lt vhalf) + 4*(b2 lt vhalf) + 8*(b3 lt vhalf)
    echo "step $&step: bank code $&bank, REP_Q $&early V 150 ns before the next edge, $&decision V at it, $&late V 100 ns after it"
    if (flip_low lt 0) and (late gt vquarter)
      let flip_low = bank
    end
    if (flip lt 0) and (decision gt vhalf)
      let flip = bank
    end
    if (flip_high lt 0) and (early gt vthreequarter) and (decision gt vthreequarter)
      let flip_high = bank
      let step = 16
    end
    let step = step + 1
  end
  if flip_high lt 0
    let flip_high = flip
  end
  echo "replica flipped at code $&flip (from $&flip_low to $&flip_high); search ended at code $&code after $&cycles cycles"

  * a fault: no end, full scale, or a code other than the replica's flip
  if (cycles gt 16) or (code ge 15) or (flip lt 0)
    let faults = 1
  end
  if (code lt flip_low) or (code gt flip_high)
    let faults = 1
  end
end

* figures
if ready eq 1
  echo "search_cycles = $&cycles"
  echo "search_code = $&code"
  echo "flip_code = $&flip"
  echo "search_faults = $&faults"
else
  echo "no figure"
end
.endc
.end
