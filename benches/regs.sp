bacsub regs: access registers, write data latch and clock driver
.include macro/wires.sp

* timing: rising edge k at (k-0.5) us, falling edge of cycle k at k us
.param tc=1u tr=20n

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 0.2u 0 {0.2u+tr} {vdd})

* macro pins, driven as in the bench fixture
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_1

* processor flops on the same CLK net, each toggling at every edge
XLA in_a0 in_a1 clk in_a1 rst_n vdd 0 sg13g2_dfrbp_1
XLD in_d0 in_d0_n clk in_d0_n rst_n vdd 0 sg13g2_dfrbp_1
XLRE in_re in_re_n clk in_re_n rst_n vdd 0 sg13g2_dfrbp_1
XLWR in_wr_n in_wr clk in_wr rst_n vdd 0 sg13g2_dfrbp_1

* second data bit toggling at every other edge, so that a write cycle moves its latch;
* registered D1 is 1 0 0 1 in cycles 1 to 4 against D0's 0 1 0 1
XLD1 in_d1_n in_d1 in_d0 in_d1 rst_n vdd 0 sg13g2_dfrbp_1

* clock driver and the five registers under test; WR_Q is 1 in cycles 1 and 3
XCLKDRV clk q_wr clki clkib we_ph clamp wr_en wr_enb vdd 0 bacsub_clkdrv
Xa0 clki clkib in_a0 q_a0 vdd 0 bacsub_dff
Xa1 clki clkib in_a1 q_a1 vdd 0 bacsub_dff
Xd0 clki clkib in_d0 q_d0 vdd 0 bacsub_dff
Xre clki clkib in_re rst_n q_re vdd 0 bacsub_dffr
Xwr clki clkib in_wr rst_n q_wr vdd 0 bacsub_dffr

* write data latches into their write drivers and bitline pairs
XLATCH0 clki clkib wr_en wr_enb q_d0 dl0 vdd 0 bacsub_latch
XWDRV0 dl0 wbl0 wblb0 vdd 0 bacsub_wdrv
CWBL0 wbl0 0 100f
CWBLB0 wblb0 0 100f
XLATCH1 clki clkib wr_en wr_enb q_d1 dl1 vdd 0 bacsub_latch
XWDRV1 dl1 wbl1 wblb1 vdd 0 bacsub_wdrv
CWBL1 wbl1 0 100f
CWBLB1 wblb1 0 100f

* clamp line: the 16 sense amplifiers' clamp gates and the row's wire
XN_CLAMP_GATES 0 clamp 0 0 sg13_lv_nmos w=0.3u l=0.3u m=16
CCLAMP clamp 0 {c_wordline}

* predecoder input pairs on A, RE and WE_PH
XN_PAIR_A0 pair_a0 q_a0 0 0 sg13_lv_nmos w=0.3u l=0.3u
XP_PAIR_A0 pair_a0 q_a0 vdd vdd sg13_lv_pmos w=1.8u l=0.2u
XN_PAIR_A1 pair_a1 q_a1 0 0 sg13_lv_nmos w=0.3u l=0.3u
XP_PAIR_A1 pair_a1 q_a1 vdd vdd sg13_lv_pmos w=1.8u l=0.2u
XN_PAIR_RE pair_re q_re 0 0 sg13_lv_nmos w=0.3u l=0.3u
XP_PAIR_RE pair_re q_re vdd vdd sg13_lv_pmos w=1.8u l=0.2u
XN_PAIR_WE pair_we we_ph 0 0 sg13_lv_nmos w=0.3u l=0.3u
XP_PAIR_WE pair_we we_ph vdd vdd sg13_lv_pmos w=1.8u l=0.2u

* wires; RE also carries the line driver inputs, 40 fF with its pair
CQA0 q_a0 0 {c_wordline}
CQA1 q_a1 0 {c_wordline}
CQD0 q_d0 0 {c_wordline}
CQRE q_re 0 35f
CQWR q_wr 0 {c_wordline}
CWEPH we_ph 0 {c_wordline}
CDL0 dl0 0 {c_wordline}
CQD1 q_d1 0 {c_wordline}
CDL1 dl1 0 {c_wordline}
CCLKI clki 0 {c_clock}
CCLKIB clkib 0 {c_clock}
CWR_EN wr_en 0 {c_clock}
CWR_ENB wr_enb 0 {c_clock}

* clock load of the other 20 registers and 14 latches
Xa2 clki clkib 0 q_a2 vdd 0 bacsub_dff
Xa3 clki clkib vdd q_a3 vdd 0 bacsub_dff
Xa4 clki clkib 0 q_a4 vdd 0 bacsub_dff
Xa5 clki clkib vdd q_a5 vdd 0 bacsub_dff
Xa6 clki clkib 0 q_a6 vdd 0 bacsub_dff
Xd1 clki clkib in_d1 q_d1 vdd 0 bacsub_dff
Xd2 clki clkib 0 q_d2 vdd 0 bacsub_dff
Xd3 clki clkib vdd q_d3 vdd 0 bacsub_dff
Xd4 clki clkib 0 q_d4 vdd 0 bacsub_dff
Xd5 clki clkib vdd q_d5 vdd 0 bacsub_dff
Xd6 clki clkib 0 q_d6 vdd 0 bacsub_dff
Xd7 clki clkib vdd q_d7 vdd 0 bacsub_dff
Xd8 clki clkib 0 q_d8 vdd 0 bacsub_dff
Xd9 clki clkib vdd q_d9 vdd 0 bacsub_dff
Xd10 clki clkib 0 q_d10 vdd 0 bacsub_dff
Xd11 clki clkib vdd q_d11 vdd 0 bacsub_dff
Xd12 clki clkib 0 q_d12 vdd 0 bacsub_dff
Xd13 clki clkib vdd q_d13 vdd 0 bacsub_dff
Xd14 clki clkib 0 q_d14 vdd 0 bacsub_dff
Xd15 clki clkib vdd q_d15 vdd 0 bacsub_dff
XLATCH2 clki clkib wr_en wr_enb q_d2 dl2 vdd 0 bacsub_latch
XLATCH3 clki clkib wr_en wr_enb q_d3 dl3 vdd 0 bacsub_latch
XLATCH4 clki clkib wr_en wr_enb q_d4 dl4 vdd 0 bacsub_latch
XLATCH5 clki clkib wr_en wr_enb q_d5 dl5 vdd 0 bacsub_latch
XLATCH6 clki clkib wr_en wr_enb q_d6 dl6 vdd 0 bacsub_latch
XLATCH7 clki clkib wr_en wr_enb q_d7 dl7 vdd 0 bacsub_latch
XLATCH8 clki clkib wr_en wr_enb q_d8 dl8 vdd 0 bacsub_latch
XLATCH9 clki clkib wr_en wr_enb q_d9 dl9 vdd 0 bacsub_latch
XLATCH10 clki clkib wr_en wr_enb q_d10 dl10 vdd 0 bacsub_latch
XLATCH11 clki clkib wr_en wr_enb q_d11 dl11 vdd 0 bacsub_latch
XLATCH12 clki clkib wr_en wr_enb q_d12 dl12 vdd 0 bacsub_latch
XLATCH13 clki clkib wr_en wr_enb q_d13 dl13 vdd 0 bacsub_latch
XLATCH14 clki clkib wr_en wr_enb q_d14 dl14 vdd 0 bacsub_latch
XLATCH15 clki clkib wr_en wr_enb q_d15 dl15 vdd 0 bacsub_latch

* Definitions, all at 50% of the supply unless stated:
*   closed          the later of CLKI rising and CLKIB falling, when a master or the latch stops passing
*   clk_to_q_ns     CLK at the pin to register Q, worst register and edge
*   hold_margin_ns  closed to the launched input reaching the register's master (after its delay stage)
*   setup_slack_ns  input at the master to the next closing, less the master's pass time (CLKIB rising
*                   to MASTER_B at the falling edge) and less 200 ns of search logic for RE and WR_Q
*   we_ph_lead_ns   WE_PH falling to the earlier A register Q; _pct against that register's CLK to Q
*   latch_lead_ns   closed to the D register's Q leaving its rail by 10% of the supply
*   capture_errors  old bit not captured, Q not held until the next edge, latch output not the data
*                   in a write cycle, or latch output moved by the data in a read cycle
*   wr_en_lead_ns   closed to WR_EN or WR_ENB leaving its rail by 10%
*   wr_en_slack_ns  WR_EN and WR_ENB within 10% of their rails to CLKIB rising at the next opening
*   read_swing_mv   largest move of a latch output in the low phase of read cycle 2, while its D differs
*   clamp_fall_ns   CLK to CLAMP below 10% at the edges that end a write
*   clamp_lead_ns   CLAMP below 10% to RE's Q at 50%, which RWL follows through the row decoder
.control
set num_threads=1
save vdd clk clki clkib we_ph dl0 dl1 wr_en wr_enb clamp q_d1
+ in_a0 in_a1 in_d0 in_re in_wr q_a0 q_a1 q_d0 q_re q_wr
+ xa0.d_in xa1.d_in xd0.d_in xre.d_in xwr.d_in
+ xa0.master_b xa1.master_b xd0.master_b xre.master_b xwr.master_b
echo "regs: transient to 3.75 us, four rising edges"
tran 1n 3.75u 0 2n
let ok = 1
if vecmax(time) lt 3.74u
  let ok = 0
  echo "regs: the transient stopped early"
end
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* allow for the search logic ahead of RE and WR_Q
compose allowance values 0 0 0 200n 200n

let clk_to_q = 0
let insertion = 0
let hold = 1
let setup = 1
let errors = 0
let we_lead = 1
let we_lead_pct = 1000
let latch_lead = 1
let latch_lead_pct = 1000
let we_fall = 0
let we_rise = 0
let latch_pass = 0
let latch_glitch = 0
let en_lead = 1
let en_slack = 1
let clamp_fall = 0
let clamp_lead = 1

* measure rising edges 1 to 4
echo "regs: rising edges"
let edge = 1
while edge le 4
  let t_start = (edge - 0.5)*1u - 30n
  let t_after = t_start + 250n
  let t_end = t_start + 960n
  let t_next = t_start + 1u
  let t_fall = edge*1u - 30n
  meas tran t_clk when v(clk)=half rise=1 from=$&t_start > /dev/null
  meas tran t_clki when v(clki)=half rise=1 from=$&t_start > /dev/null
  meas tran t_clkib when v(clkib)=half fall=1 from=$&t_start > /dev/null
  let t_closed = max(t_clki, t_clkib)
  if t_closed - t_clk gt insertion
    let insertion = t_closed - t_clk
  end

  * check each register: old bit captured and held, input delayed past the closing
  let index = 0
  let t_first_a = 1
  foreach reg a0 a1 d0 re wr
    meas tran in_old find v(in_$reg) at=$&t_start > /dev/null
    meas tran q_new find v(q_$reg) at=$&t_after > /dev/null
    if (in_old gt half) ne (q_new gt half)
      let errors = errors + 1
      echo "regs: edge $&edge, register $reg did not capture the old bit"
    end
    if edge lt 4
      meas tran q_end find v(q_$reg) at=$&t_end > /dev/null
      if (q_end gt half) ne (q_new gt half)
        let errors = errors + 1
        echo "regs: cycle $&edge, register $reg did not hold its bit"
      end
      meas tran t_in when v(x{$reg}.d_in)=half cross=1 from=$&t_start > /dev/null
      if t_in - t_closed lt hold
        let hold = t_in - t_closed
      end
      meas tran t_open when v(clkib)=half rise=1 from=$&t_fall > /dev/null
      meas tran t_master when v(x{$reg}.master_b)=half cross=1 from=$&t_fall > /dev/null
      meas tran t_close when v(clki)=half rise=1 from=$&t_next > /dev/null
      let slack = t_close - t_in - (t_master - t_open) - allowance[index]
      if slack lt setup
        let setup = slack
      end
    end
    if edge gt 1
      meas tran t_q when v(q_$reg)=half cross=1 from=$&t_start > /dev/null
      if t_q - t_clk gt clk_to_q
        let clk_to_q = t_q - t_clk
      end
      if index lt 2
        if t_q lt t_first_a
          let t_first_a = t_q
        end
      end
      if index eq 2
        let t_q_d = t_q
      end
    end
    let index = index + 1
  end

  * check that the write phase closes before the address moves
  if edge eq 2 or edge eq 4
    meas tran t_we when v(we_ph)=half fall=1 from=$&t_start > /dev/null
    let lead = t_first_a - t_we
    let pct = 100*lead/(t_first_a - t_clk)
    if lead lt we_lead
      let we_lead = lead
    end
    if pct lt we_lead_pct
      let we_lead_pct = pct
    end
    if t_we - t_clk gt we_fall
      let we_fall = t_we - t_clk
    end
  end

  * check that the latch closes before the data register moves, and keeps its output
  if edge gt 1
    meas tran d_old find v(q_d0) at=$&t_start > /dev/null
    if d_old lt half
      meas tran t_move when v(q_d0)=low rise=1 from=$&t_start > /dev/null
    else
      meas tran t_move when v(q_d0)=high fall=1 from=$&t_start > /dev/null
    end
    let lead = t_move - t_closed
    let pct = 100*lead/(t_q_d - t_clk)
    if lead lt latch_lead
      let latch_lead = lead
    end
    if pct lt latch_lead_pct
      let latch_lead_pct = pct
    end
    meas tran latch_old find v(dl0) at=$&t_start > /dev/null
    meas tran latch_top max v(dl0) from=$&t_start to=$&t_after > /dev/null
    meas tran latch_bottom min v(dl0) from=$&t_start to=$&t_after > /dev/null
    let swing = max(latch_top - latch_old, latch_old - latch_bottom)
    if swing gt latch_glitch
      let latch_glitch = swing
    end
  end

  * check that the write enable moves only behind the shut latch, and settles before it opens
  meas tran en_old find v(wr_en) at=$&t_start > /dev/null
  if en_old lt half
    meas tran t_en_move when v(wr_en)=low rise=1 from=$&t_start > /dev/null
    meas tran t_enb_move when v(wr_enb)=high fall=1 from=$&t_start > /dev/null
    meas tran t_en_set when v(wr_en)=high rise=1 from=$&t_start > /dev/null
    meas tran t_enb_set when v(wr_enb)=low fall=1 from=$&t_start > /dev/null
  else
    meas tran t_en_move when v(wr_en)=high fall=1 from=$&t_start > /dev/null
    meas tran t_enb_move when v(wr_enb)=low rise=1 from=$&t_start > /dev/null
    meas tran t_en_set when v(wr_en)=low fall=1 from=$&t_start > /dev/null
    meas tran t_enb_set when v(wr_enb)=high rise=1 from=$&t_start > /dev/null
  end
  let lead = min(t_en_move, t_enb_move) - t_closed
  if lead lt en_lead
    let en_lead = lead
  end
  if edge lt 4
    meas tran t_open when v(clkib)=half rise=1 from=$&t_fall > /dev/null
    let slack = t_open - max(t_en_set, t_enb_set)
    if slack lt en_slack
      let en_slack = slack
    end
  end

  * check that the clamp lets go of RBL before the read's RE rises
  if edge eq 2 or edge eq 4
    meas tran t_clamp when v(clamp)=low fall=1 from=$&t_start > /dev/null
    meas tran t_re when v(q_re)=half rise=1 from=$&t_start > /dev/null
    if t_clamp - t_clk gt clamp_fall
      let clamp_fall = t_clamp - t_clk
    end
    if t_re - t_clamp lt clamp_lead
      let clamp_lead = t_re - t_clamp
    end
  end
  let edge = edge + 1
end

* measure falling edges: the write phase and the latches open in cycles 1 and 3; D0
* moves in read cycle 2, D1 in write cycle 3
echo "regs: falling edges"
let read_swing = 0
let cycle = 1
while cycle le 3
  let t_fall = cycle*1u - 30n
  let t_end = cycle*1u + 430n
  meas tran t_clk_fall when v(clk)=half fall=1 from=$&t_fall > /dev/null
  foreach bit 0 1
    meas tran latch_end find v(dl$bit) at=$&t_end > /dev/null
    meas tran data_end find v(q_d$bit) at=$&t_end > /dev/null
    if cycle ne 2
      if (latch_end gt half) ne (data_end gt half)
        let errors = errors + 1
        echo "regs: write cycle $&cycle, latch $bit did not pass its data"
      end
    else
      meas tran latch_start find v(dl$bit) at=$&t_fall > /dev/null
      meas tran latch_top max v(dl$bit) from=$&t_fall to=$&t_end > /dev/null
      meas tran latch_bottom min v(dl$bit) from=$&t_fall to=$&t_end > /dev/null
      let swing = max(latch_top - latch_start, latch_start - latch_bottom)
      if swing gt read_swing
        let read_swing = swing
      end
      if (latch_end gt half) eq (data_end gt half)
        let errors = errors + 1
        echo "regs: read cycle 2, latch $bit took its data"
      end
    end
  end
  if cycle ne 2
    meas tran t_we when v(we_ph)=half rise=1 from=$&t_fall > /dev/null
    if t_we - t_clk_fall gt we_rise
      let we_rise = t_we - t_clk_fall
    end
  end
  if cycle eq 3
    meas tran t_latch when v(dl1)=half cross=1 from=$&t_fall > /dev/null
    let latch_pass = t_latch - t_clk_fall
  end
  let cycle = cycle + 1
end

* check that WE_PH stays low through read cycle 2 and the high phase of cycle 3
meas tran we_top max v(we_ph) from=1.7u to=2.95u > /dev/null

if ok eq 1
  let clk_to_q_ns = clk_to_q*1e9
  let insertion_ns = insertion*1e9
  let hold_margin_ns = hold*1e9
  let setup_slack_ns = setup*1e9
  let we_ph_lead_ns = we_lead*1e9
  let latch_lead_ns = latch_lead*1e9
  let we_ph_fall_ns = we_fall*1e9
  let we_ph_rise_ns = we_rise*1e9
  let latch_pass_ns = latch_pass*1e9
  let latch_glitch_mv = latch_glitch*1e3
  let wr_en_lead_ns = en_lead*1e9
  let wr_en_slack_ns = en_slack*1e9
  let read_swing_mv = read_swing*1e3
  let clamp_fall_ns = clamp_fall*1e9
  let clamp_lead_ns = clamp_lead*1e9
  let we_ph_glitch_mv = we_top*1e3
  echo "clk_to_q_ns = $&clk_to_q_ns"
  echo "insertion_ns = $&insertion_ns"
  echo "hold_margin_ns = $&hold_margin_ns"
  echo "setup_slack_ns = $&setup_slack_ns"
  echo "capture_errors = $&errors"
  echo "we_ph_lead_ns = $&we_ph_lead_ns"
  echo "we_ph_lead_pct = $&we_lead_pct"
  echo "latch_lead_ns = $&latch_lead_ns"
  echo "latch_lead_pct = $&latch_lead_pct"
  echo "we_ph_fall_ns = $&we_ph_fall_ns"
  echo "we_ph_rise_ns = $&we_ph_rise_ns"
  echo "we_ph_glitch_mv = $&we_ph_glitch_mv"
  echo "latch_pass_ns = $&latch_pass_ns"
  echo "latch_glitch_mv = $&latch_glitch_mv"
  echo "wr_en_lead_ns = $&wr_en_lead_ns"
  echo "wr_en_slack_ns = $&wr_en_slack_ns"
  echo "read_swing_mv = $&read_swing_mv"
  echo "clamp_fall_ns = $&clamp_fall_ns"
  echo "clamp_lead_ns = $&clamp_lead_ns"
end
.endc
.end
