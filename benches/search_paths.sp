bacsub search paths: the search logic alone through three searches, each register timed
.include macro/wires.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us; CLK from 20 ns edges through a kit buffer
.param tc=1u tr=20n
.csparam vhalf={vdd/2}
.csparam vfull={vdd}

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.2*tc} 0 {0.2*tc+tr} {vdd})
XBCLK clk clk_src vdd 0 sg13g2_buf_4
XBRST rst_n rst_src vdd 0 sg13g2_buf_1

* CAL set for two launch edges a search, launched by a kit flop at the rising edge:
* searches from the edges at 2.5, 9.5 and 22.5 us
VCAL cal_src 0 PWL(0 0 0.6u 0 0.62u {vdd} 2.6u {vdd} 2.62u 0
+ 7.6u 0 7.62u {vdd} 9.6u {vdd} 9.62u 0
+ 20.6u 0 20.62u {vdd} 22.6u {vdd} 22.62u 0)
XCAL cal cal_src clk rst_n vdd 0 launch
VLOW low 0 0

* The replica as a behavioural flip: REP_Q is high while the search runs (PARK low) and
* the bank code is at or above KSET, the code that search should end at; it follows
* in about 30 ns, as the replica's inverters drive it.
* KSET 0 ends the first search at once (its flip at code 0), 7 carries into CODE[3]
* and backs off from 8 to 7, and 16 never flips, so the search stops at 15.
VKSET kset 0 PWL(0 0 7u 0 7.02u 7 20u 7 20.02u 16)
BBANK bank 0 V = (v(cmpbr0) < {vdd/2} ? 1 : 0) + (v(cmpbr1) < {vdd/2} ? 2 : 0)
+ + (v(cmpbr2) < {vdd/2} ? 4 : 0) + (v(cmpbr3) < {vdd/2} ? 8 : 0)
BREP rep_src 0 V = (v(park) < {vdd/2}) && (v(bank) > v(kset) - 0.5) ? {vdd} : 0
RREP rep_src rep_q 100k
CREP rep_q 0 0.3p

* the logic, with its loads: the bank line drivers on CODE, the periphery's wires on
* AZ, PARK and REP_Q, and a processor flop on CAL_DONE
XCTRL clk rst_n low low cal rep_q rd_next wr_next az park cal_done
+ cmpbr0 cmpbr1 cmpbr2 cmpbr3 code0 code1 code2 code3 vdd 0 bacsub_ctrl
XLINE code0 code1 code2 code3 low cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb vdd 0 bacsub_linedrv
CAZ az 0 {c_periph}
CPARK park 0 {c_periph}
CREPQ rep_q 0 {c_periph}
CCMPBR0 cmpbr0 0 {c_periph}
CCMPBR1 cmpbr1 0 {c_periph}
CCMPBR2 cmpbr2 0 {c_periph}
CCMPBR3 cmpbr3 0 {c_periph}
CDONE cal_done 0 {c_periph}
XDONE done_q done_qn clk cal_done rst_n vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save clk cal cal_done code0 code1 code2 code3 rep_q xctrl.clk_buf
+ xctrl.xcode_0_m.qint_b xctrl.xcode_0_m.gnb xctrl.xcode_1_m.qint_b xctrl.xcode_1_m.gnb
+ xctrl.xcode_2_m.qint_b xctrl.xcode_2_m.gnb xctrl.xcode_3_m.qint_b xctrl.xcode_3_m.gnb
+ xctrl.xprev_0_m.qint_b xctrl.xprev_0_m.gnb xctrl.xprev_1_m.qint_b xctrl.xprev_1_m.gnb
+ xctrl.xprev_2_m.qint_b xctrl.xprev_2_m.gnb xctrl.xprev_3_m.qint_b xctrl.xprev_3_m.gnb
+ xctrl.xtop_m.qint_b xctrl.xtop_m.gnb xctrl.xrunning_m.qint_b xctrl.xrunning_m.gnb
+ xctrl.xarmed_m.qint_b xctrl.xarmed_m.gnb
+ xctrl.xcal_done_m.qint_b xctrl.xcal_done_m.gnb xctrl.xstart_m.qint_b
+ xctrl.xstart_m.gnb xctrl.xready_m.qint_b xctrl.xready_m.gnb xctrl.xcal_last_m.qint_b
+ xctrl.xcal_last_m.gnb
tran 5n 41u
let t_end = time[length(time) - 1]
echo "transient ended at $&t_end s"

let ready = 1
if t_end lt 40.99u
  let ready = 0
  echo "the transient stopped before 41 us"
end

* Each search: CAL_DONE within 16 cycles of the edge that samples CAL, at the code
* asked for, and that code held with CAL_DONE until the next search's CAL
let errors = 0
let cycles_max = 0
if ready eq 1
  compose s_from values 1.5u 8.5u 21.5u
  compose s_until values 9.4u 22.4u 41u
  compose s_code values 0 7 15
  let s = 0
  while s lt 3
    let t_from = s_from[s]
    let t_until = s_until[s]
    let want = s_code[s]
    let t_cal = 0
    let t_done = 0
    let cycles = 17
    let cal_high = vecmax(v(cal) * (time gt t_from))
    if cal_high gt vhalf
      meas tran t_cal_rise when v(cal)=vhalf rise=1 from=$&t_from
      meas tran t_cal when v(clk)=vhalf rise=1 from=$&t_cal_rise
      let done_high = vecmax(v(cal_done) * (time gt t_cal) * (time lt t_until))
      if done_high gt vhalf
        meas tran t_done when v(cal_done)=vhalf rise=1 from=$&t_cal
        let cycles = floor((t_done - t_cal)/1u + 0.001)
      end
    else
      echo "CAL never rose at the logic: the launch flop missed it"
    end
    if cycles gt cycles_max
      let cycles_max = cycles
    end
    * the code at each later edge until the next search, and CAL_DONE with it
    let held = 1
    let t_check = t_done + 0.9u
    let code = -1
    while t_check lt t_until
      meas tran c0 find v(code0) at=$&t_check
      meas tran c1 find v(code1) at=$&t_check
      meas tran c2 find v(code2) at=$&t_check
      meas tran c3 find v(code3) at=$&t_check
      meas tran cd find v(cal_done) at=$&t_check
      let now = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
      if code lt 0
        let code = now
      end
      if (now ne want) or (cd lt vhalf)
        let held = 0
      end
      let t_check = t_check + 1u
    end
    echo "search $&s: CAL sampled at $&t_cal s, ended at code $&code after $&cycles cycles (asked $&want), held $&held"
    if (cycles gt 16) or (code ne want) or (held eq 0)
      let errors = errors + 1
    end
    let s = s + 1
  end
end

* Each register against the cycle: the last time the storage node of its master latch
* (qint_b, which drives the latch's feedback) crosses mid-rail before that latch closes,
* when its own clock inverter's output (gnb) falls and shuts the latch's input. A path
* that fits has flipped the loop by then; a node still moving leaves the latch to
* resolve on its own. REP_Q and CAL enter their registers straight from the pins, and
* their timing is the replica's and the interface's: their registers are not timed here.
let slack_min = 1
if ready eq 1
  let t_close = 0
  meas tran t_close when v(xctrl.clk_buf)=vhalf rise=1
  while t_close lt 40.4u
    let t_open = t_close + 0.5u
    let t_next = 0
    let clock_high = vecmax(v(xctrl.clk_buf) * (time gt t_open))
    if clock_high lt vhalf
      break
    end
    meas tran t_next when v(xctrl.clk_buf)=vhalf rise=1 from=$&t_open
    let t_to = t_next + 0.3u
    let t_near = t_next - 0.2u
    foreach reg code_0 code_1 code_2 code_3 prev_0 prev_1 prev_2 prev_3 top running armed cal_done start ready cal_last
      set storage = xctrl.x{$reg}_m.qint_b
      set shut = xctrl.x{$reg}_m.gnb
      meas tran t_shut when v({$shut})=vhalf fall=1 from=$&t_near
      let window = (time ge (t_close + 2n)) * (time le (t_to - 2n))
      let high = vecmax(v({$storage}) * window)
      let low = vecmin(v({$storage}) * window + vfull * (1 - window))
      let t_last = 0
      if (high gt vhalf) and (low lt vhalf)
        meas tran t_last when v({$storage})=vhalf cross=LAST from=$&t_close to=$&t_to
      end
      if t_last gt t_close
        let slack = t_shut - t_last
        if slack lt slack_min
          let slack_min = slack
          echo "edge at $&t_next s: $reg settles $&slack s ahead of its latch's close"
        end
      end
    end
    let t_close = t_next
  end
end

if ready eq 1
  let slack_ns = slack_min*1e9
  echo "path_errors = $&errors"
  echo "path_cycles = $&cycles_max"
  echo "path_slack_ns = $&slack_ns"
else
  echo "no figure"
end
.endc
.end
