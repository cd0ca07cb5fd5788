bacsub access: back-to-back reads of rows 0 and 127 on the critical column, full-row line loads
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n
* stored bits of the critical column: row 0, row 127, every other row
.param bit0=0 bit127=1 bit_other=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {tc} 0 {tc+tr} {vdd})
* CAL sampled at edge 2; reads of row 0 registered at edge 12 and row 127 at edge 13,
* each launched one edge earlier
VCAL cal_src 0 PWL(0 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0)
VEN en_src 0 PWL(0 0 {11*tc} 0 {11*tc+tr} {vdd})
VA a_src 0 PWL(0 0 {12*tc} 0 {12*tc+tr} {vdd})
VLOW low_src 0 0

* CLK, RST_N and CAL through kit buffers; EN and A from launch flops
XBCLK clk clk_src vdd 0 sg13g2_buf_2
XBRST rst_n rst_src vdd 0 sg13g2_buf_1
XBCAL cal cal_src vdd 0 sg13g2_buf_1
XBWE we low_src vdd 0 sg13g2_buf_1
XBD low low_src vdd 0 sg13g2_buf_1
XLEN en en_src clk rst_n vdd 0 launch
XLA a a_src clk rst_n vdd 0 launch

* access periphery, decoder path, critical column, replica and mbias, as in the row
XPER clk rst_n en we cal rep_q
+ a a a a a a a
+ low low low low low low low low low low low low low low low low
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

* Q0 captured by a kit flop
XCAP0 cap0 capn0 clk q0 rst_n vdd 0 sg13g2_dfrbp_1

* stored data
.include benches/column_data.sp

.control
set num_threads=1
save vdd clk cal_done q0 cap0 rwl0 rwl127 xcol0.rbl xcol0.xs.xs
let ready = 1
let worst = 0
let missed = 0
let clk_to_rwl = 0
let rwl_to_sense = 0
let sense_to_q = 0
let before_capture = 0

* run 1: '1' after '0', every other row storing 0 (largest leakage)
* run 2: '0' after '1', every other row storing 1 (least leakage)
compose first values 0 1
compose second values 1 0
let run = 0
while run < 2
  let b0 = first[run]
  let b1 = second[run]
  alterparam bit0 = $&b0
  alterparam bit127 = $&b1
  alterparam bit_other = $&b0
  reset
  tran 5n 15u 0 20n
  let vhalf = 0.5*v(vdd)[0]
  if vecmax(time) lt 14.99u
    let ready = 0
    echo "run $&run: the transient stopped early"
  end
  meas tran done_at_access find v(cal_done) at=12.45u
  if done_at_access lt vhalf
    let ready = 0
  end

  * CLK 50% at edge 13 to Q 50%, then the bit that the flop holds after edge 14; a
  * failed measure leaves an access of a second
  meas tran t_clk when v(clk)=vhalf rise=1 from=13.3u
  let t_q = 1
  if b1 eq 1
    meas tran t_q when v(q0)=vhalf rise=1 from=13.3u
  else
    meas tran t_q when v(q0)=vhalf fall=1 from=13.3u
  end
  let t_acc = 1e9*(t_q - t_clk)

  * read budget of the '1' read: CLK to RWL127, RWL127 to the sense stage's output at
  * half supply, that to Q, and what is left before the capture edge
  if b1 eq 1
    let t_rwl = 1
    let t_x = 1
    meas tran t_rwl when v(rwl127)=vhalf rise=1 from=13.3u
    meas tran t_x when v(xcol0.xs.xs)=vhalf fall=1 from=13.3u
    let clk_to_rwl = 1e9*(t_rwl - t_clk)
    let rwl_to_sense = 1e9*(t_x - t_rwl)
    let sense_to_q = 1e9*(t_q - t_x)
    let before_capture = 1e9*(t_clk + 1u - t_q)
    echo "budget: CLK to RWL $&clk_to_rwl ns, RWL to sense $&rwl_to_sense ns, sense to Q $&sense_to_q ns, $&before_capture ns before the capture edge"
  end
  meas tran got find v(cap0) at=14.99u
  echo "run $&run: access $&t_acc ns, captured $&got V"
  * a kit flop at the next edge needs its setup time on top of the access
  if (got gt vhalf) ne b1
    let missed = missed + 1
    echo "run $&run: the capture flop missed the bit"
  end
  if t_acc gt worst
    let worst = t_acc
  end
  let run = run + 1
end

if ready eq 1
  echo "access_ns = $&worst"
  echo "capture_misses = $&missed"
  echo "clk_to_rwl_ns = $&clk_to_rwl"
  echo "rwl_to_sense_ns = $&rwl_to_sense"
  echo "sense_to_q_ns = $&sense_to_q"
  echo "before_capture_ns = $&before_capture"
else
  echo "no access figure: a transient stopped early or CAL_DONE was low at the first read"
end
.endc
.end
