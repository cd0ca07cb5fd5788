bacsub access: reads of rows 0 and 127 on the critical column with D moving, a write then read, full-row line loads
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n
* stored bits of the critical column: row 0, row 127, every other row
.param bit0=0 bit127=0 bit_other=0
* accesses, by the edge that registers them, in run 1:
*   10 read row 0, 11 write '1' to row 127, 12 read row 127, 13 idle, 14 read row 0,
*   15 read row 127
* and in run 2: 10 read row 0, 11 read row 127. Run 2 pushes the write and the accesses
* after edge 11 past the end of its transient.
.param write_edge=11 idle_edge=13 last_edge=15
* D moves at every edge from edge 8; d_start is the start of its first high cycle
.param d_start=8u

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {0.05*tc} 0 {0.05*tc+tr} {vdd})
* RST_N and CAL rise ahead of edge 0, so the search starts there; a search takes code + 2
* cycles, so the first read at edge 10 leaves room for codes up to 7 (the bench checks
* CAL_DONE there). Each source below moves one cycle ahead of the edge that registers
* it, for its launch flop.
VCAL cal_src 0 PWL(0 0 {0.1*tc} 0 {0.1*tc+tr} {vdd} {tc} {vdd} {tc+tr} 0)
VEN en_src 0 PWL(0 0 {9*tc} 0 {9*tc+tr} {vdd} {(idle_edge-1)*tc} {vdd} {(idle_edge-1)*tc+tr} 0
+ {idle_edge*tc} 0 {idle_edge*tc+tr} {vdd} {last_edge*tc} {vdd} {last_edge*tc+tr} 0)
VWE we_src 0 PWL(0 0 {(write_edge-1)*tc} 0 {(write_edge-1)*tc+tr} {vdd}
+ {write_edge*tc} {vdd} {write_edge*tc+tr} 0)
VA a_src 0 PWL(0 0 {10*tc} 0 {10*tc+tr} {vdd} {idle_edge*tc} {vdd} {idle_edge*tc+tr} 0
+ {(idle_edge+1)*tc} 0 {(idle_edge+1)*tc+tr} {vdd})
VD d_src 0 PULSE(0 {vdd} {d_start} {tr} {tr} {tc-tr} {2*tc})

* CLK, RST_N and CAL through kit buffers; EN, WE, A and D from launch flops, one for the
* even and one for the odd data bits
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_1
XBCAL cal cal_src vdd 0 sg13g2_buf_1
XLEN en en_src clk rst_n vdd 0 launch
XLWE we we_src clk rst_n vdd 0 launch
XLA a a_src clk rst_n vdd 0 launch
XLDE d_even d_src clk rst_n vdd 0 launch
XLDO d_odd d_src clk rst_n vdd 0 launch

* access periphery, decoder path, critical column, replica and mbias, as in the row
XPER clk rst_n en we cal rep_q
+ a a a a a a a
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ d_even d_odd d_even d_odd d_even d_odd d_even d_odd
+ par0 par1 par2 par3 paw0 paw1 paw2 paw3 pb0 pb1 pb2 pb3
+ pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpbr0 cmpbr1 cmpbr2 cmpbr3 mrg_enb az clamp park
+ cal_done code0 code1 code2 code3 vdd 0 bacsub_periph
XROW0 par0 paw0 pb0 pc0 rwl0 wwl0 vdd 0 bacsub_rowdrv
XROW127 par3 paw3 pb3 pc7 rwl127 wwl127 vdd 0 bacsub_rowdrv
XLOADR000 par0 pb0 pc0 vdd 0 bacsub_rowload
XLOADW000 paw0 pb0 pc0 vdd 0 bacsub_rowload
XLOADR337 par3 pb3 pc7 vdd 0 bacsub_rowload
XLOADW337 paw3 pb3 pc7 vdd 0 bacsub_rowload
XLOADR111 par1 pb1 pc1 vdd 0 bacsub_rowload
XLOADW111 paw1 pb1 pc1 vdd 0 bacsub_rowload
XLOADR222 par2 pb2 pc2 vdd 0 bacsub_rowload
XLOADW222 paw2 pb2 pc2 vdd 0 bacsub_rowload
XCOL0 wwl0 rwl0 wwl127 rwl127 dq0 cmpb0 cmpb1 cmpb2 cmpb3
+ cmpbr0 cmpbr1 cmpbr2 cmpbr3 mrg_enb mbias clamp park q0 rblr vdd 0 bacsub_column_critical
XREP rblr az rep_q vdd 0 bacsub_replica
XMB mbias vdd vdd 0 bacsub_mbias

* the other 15 columns' loads on the shared lines: their banks (bitlines at VSS, so
* their code and margin currents flow as in a read), the read and write access gates
* on the two real rows' wordlines
XBANK1 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK2 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK3 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK4 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK5 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK6 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK7 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK8 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK9 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK10 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK11 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK12 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK13 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK14 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XBANK15 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XRWL0 0 rwl0 0 0 sg13_lv_nmos w=0.3u l=0.3u m=15
XRWL127 0 rwl127 0 0 sg13_lv_nmos w=0.3u l=0.3u m=15
XWWL0 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.39u m=30
XWWL127 0 wwl127 0 0 sg13_lv_nmos w=0.3u l=0.39u m=30

* wire loads of the row level
CRWL0 rwl0 0 {c_wordline}
CRWL127 rwl127 0 {c_wordline}
CWWL0 wwl0 0 {c_wordline}
CWWL127 wwl127 0 {c_wordline}
CPAR0 par0 0 {c_predecode}
CPAR1 par1 0 {c_predecode}
CPAR2 par2 0 {c_predecode}
CPAR3 par3 0 {c_predecode}
CPAW0 paw0 0 {c_predecode}
CPAW1 paw1 0 {c_predecode}
CPAW2 paw2 0 {c_predecode}
CPAW3 paw3 0 {c_predecode}
CPB0 pb0 0 {c_predecode}
CPB1 pb1 0 {c_predecode}
CPB2 pb2 0 {c_predecode}
CPB3 pb3 0 {c_predecode}
CPC0 pc0 0 {c_predecode}
CPC1 pc1 0 {c_predecode}
CPC2 pc2 0 {c_predecode}
CPC3 pc3 0 {c_predecode}
CPC4 pc4 0 {c_predecode}
CPC5 pc5 0 {c_predecode}
CPC6 pc6 0 {c_predecode}
CPC7 pc7 0 {c_predecode}
CCMPB0 cmpb0 0 {c_wordline}
CCMPB1 cmpb1 0 {c_wordline}
CCMPB2 cmpb2 0 {c_wordline}
CCMPB3 cmpb3 0 {c_wordline}
CMRG mrg_enb 0 {c_wordline}
CCLAMP clamp 0 {c_wordline}
CMB mbias 0 {c_wordline}
CDQ0 dq0 0 {c_wordline}

* Q0 captured by a kit flop
XCAP0 cap0 capn0 clk q0 rst_n vdd 0 sg13g2_dfrbp_1

* stored data
.include benches/column_data.sp

.control
set num_threads=1
save vdd clk cal_done q0 cap0 rwl0 rwl127 xcol0.rbl xcol0.xs.xs xcol0.wblb
+ code0 code1 code2 code3 cmpb0 cmpb1 cmpb2 cmpb3
let ready = 1
let worst = 0
let missed = 0
let kick = 0
let line_errors = 0
let clk_to_rwl = 0
let rwl_to_sense = 0
let sense_to_q = 0
let before_capture = 0
let rbl_at_rwl = 0
let after_write = 0

* run 1: every other row 0 (largest leakage); D rises at edges 11 and 15, so the latch
* holds '0' when the write of edge 11 comes and WBLB falls during the '1' read of edge 15
* run 2: every other row 1 (least leakage); D falls at edge 11, so WBLB rises during the
* '0' read
compose bit0_run values 0 1
compose bit127_run values 0 0
compose other_run values 0 1
compose d_start_run values 8u 7u
compose write_run values 11 40
compose idle_run values 13 12
compose last_run values 15 14
compose stop_run values 17u 13u
let run = 0
while run < 2
  let b0 = bit0_run[run]
  let b127 = bit127_run[run]
  let bo = other_run[run]
  let ds = d_start_run[run]
  let we_edge = write_run[run]
  let idle = idle_run[run]
  let last = last_run[run]
  let stop = stop_run[run]
  alterparam bit0 = $&b0
  alterparam bit127 = $&b127
  alterparam bit_other = $&bo
  alterparam d_start = $&ds
  alterparam write_edge = $&we_edge
  alterparam idle_edge = $&idle
  alterparam last_edge = $&last
  reset
  * step cap 25 ns: ngspice's "timestep too small" stops move with the circuit. With the
  * latch-pair registers 10, 15, 20 and 50 ns stopped run 0 at ss_cold and 30 ns finished;
  * with the remapped search logic 30 ns stopped at 8.96 us, and 25, 35 and 40 ns finish
  tran 5n $&stop 0 25n
  let vhalf = 0.5*v(vdd)[0]
  if vecmax(time) lt (stop - 10n)
    let ready = 0
    echo "run $&run: the transient stopped early"
  end

  * waveform table for measure/access.py and the datasheet's plots
  set wr_singlescale
  set wr_vecnames
  if run eq 0
    wrdata access_run0.txt vdd clk q0 rwl0 rwl127 v(xcol0.rbl)
  else
    wrdata access_run1.txt vdd clk q0 rwl0 rwl127 v(xcol0.rbl)
  end
  meas tran done_at_access find v(cal_done) at=10.45u

  if done_at_access lt vhalf
    let ready = 0
  end

  * the reads of this run, by registering edge, and the bit of each
  if run eq 0
    compose read_edge values 10 12 14 15
    compose read_bit values 0 1 0 1
  else
    compose read_edge values 10 11
    compose read_bit values 1 0
  end
  let reads = length(read_edge)
  let r = 0
  while r < reads
    let edge = read_edge[r]
    let bit = read_bit[r]
    let t_edge = edge*1u + 0.5u
    let t_from = t_edge - 0.2u
    let t_next = t_edge + 1u

    * CLK 50% to Q 50%, where Q has to move; the capture flop's bit just before the
    * edge after the one that captures it
    meas tran q_before find v(q0) at=$&t_from
    if (q_before gt vhalf) ne bit
      meas tran t_clk when v(clk)=vhalf rise=1 from=$&t_from
      let t_q = 1
      if bit eq 1
        meas tran t_q when v(q0)=vhalf rise=1 from=$&t_from
      else
        meas tran t_q when v(q0)=vhalf fall=1 from=$&t_from
      end
      let t_acc = 1e9*(t_q - t_clk)
      if t_acc gt worst
        let worst = t_acc
      end
    else
      let t_acc = 0
    end
    let t_got = t_next + 0.49u
    meas tran got find v(cap0) at=$&t_got
    echo "run $&run, edge $&edge: read '$&bit', access $&t_acc ns, captured $&got V"
    if (got gt vhalf) ne bit
      let missed = missed + 1
      echo "run $&run, edge $&edge: the capture flop missed the bit"
    end

    * code at the array bank: CMPB[k] is low exactly where CODE[k] is high, late in the
    * read's high phase
    let t_line = t_edge + 0.45u
    let k = 0
    while k < 4
      meas tran line find v(cmpb$&k) at=$&t_line
      meas tran code_bit find v(code$&k) at=$&t_line
      if (line lt vhalf) ne (code_bit gt vhalf)
        let line_errors = line_errors + 1
        echo "run $&run, edge $&edge: CMPB$&k at $&line V against CODE$&k at $&code_bit V"
      end
      let k = k + 1
    end

    * RBL kick: RBL's move across WBLB's edge in this read cycle (10% to 90% of the
    * supply, whichever comes first, to 10 ns after the other), less the drift that RBL
    * had in the 40 ns before the edge carried over the same span
    let in_cycle = (time gt t_edge) * (time lt t_next)
    let wblb_high = vecmax(v(xcol0.wblb)*in_cycle)
    let wblb_low = vecmin(v(xcol0.wblb)*in_cycle + v(vdd)*(1 - in_cycle))
    if wblb_high - wblb_low gt vhalf
      let v10 = 0.1*v(vdd)[0]
      let v90 = 0.9*v(vdd)[0]
      meas tran t10 when v(xcol0.wblb)=$&v10 cross=1 from=$&t_edge
      meas tran t90 when v(xcol0.wblb)=$&v90 cross=1 from=$&t_edge
      let t_start = t10
      let t_end = t90
      if t90 lt t10
        let t_start = t90
        let t_end = t10
      end
      let t_end = t_end + 10n
      let t_before = t_start - 40n
      meas tran rbl_before find v(xcol0.rbl) at=$&t_before
      meas tran rbl_start find v(xcol0.rbl) at=$&t_start
      meas tran rbl_end find v(xcol0.rbl) at=$&t_end
      let drift = (rbl_start - rbl_before)*(t_end - t_start)/40n
      let step = 1e3*(rbl_end - rbl_start - drift)
      echo "run $&run, edge $&edge: RBL kick $&step mV as WBLB moves"
      if abs(step) gt kick
        let kick = abs(step)
      end
    end
    let r = r + 1
  end

  * run 1, the '1' read right after the write: RBL as RWL127 rises, and the access
  if run eq 0
    meas tran t_rwl when v(rwl127)=vhalf rise=1 from=12.3u
    meas tran rbl_rise find v(xcol0.rbl) at=$&t_rwl
    let rbl_at_rwl = 1e3*rbl_rise
    meas tran t_clk when v(clk)=vhalf rise=1 from=12.3u
    meas tran t_q when v(q0)=vhalf rise=1 from=12.3u
    let after_write = 1e9*(t_q - t_clk)

    * read budget of the '1' read after a '0' (edge 15): CLK to RWL127, RWL127 to the
    * sense stage's output at half supply, that to Q, and what is left before the
    * capture edge
    meas tran t_clk when v(clk)=vhalf rise=1 from=15.3u
    meas tran t_rwl when v(rwl127)=vhalf rise=1 from=15.3u
    meas tran t_x when v(xcol0.xs.xs)=vhalf fall=1 from=15.3u
    meas tran t_q when v(q0)=vhalf rise=1 from=15.3u
    let clk_to_rwl = 1e9*(t_rwl - t_clk)
    let rwl_to_sense = 1e9*(t_x - t_rwl)
    let sense_to_q = 1e9*(t_q - t_x)
    let before_capture = 1e9*(t_clk + 1u - t_q)
    echo "budget: CLK to RWL $&clk_to_rwl ns, RWL to sense $&rwl_to_sense ns, sense to Q $&sense_to_q ns, $&before_capture ns before the capture edge"
  end
  let run = run + 1
end

if ready eq 1
  echo "access_ns = $&worst"
  echo "capture_misses = $&missed"
  echo "rbl_kick_mv = $&kick"
  echo "rbl_at_rwl_mv = $&rbl_at_rwl"
  echo "access_after_write_ns = $&after_write"
  echo "line_code_errors = $&line_errors"
  echo "clk_to_rwl_ns = $&clk_to_rwl"
  echo "rwl_to_sense_ns = $&rwl_to_sense"
  echo "sense_to_q_ns = $&sense_to_q"
  echo "before_capture_ns = $&before_capture"
else
  echo "no access figure: a transient stopped early or CAL_DONE was low at the first read"
end
.endc
.end
