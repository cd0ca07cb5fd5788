bacsub access: back-to-back reads of rows 0 and 127 on the critical column
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include benches/fixture.sp

* timing: edge k at (k+0.5) us; inputs move at k us, mid-way between edges
.param tc=1u tr=20n
* stored bits of the critical column: row 0, row 127, every other row
.param bit0=0 bit127=1 bit_other=0

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
VRST rst_src 0 PWL(0 0 {tc} 0 {tc+tr} {vdd})
* CAL at 2 us; reads of row 0 in cycle 12 and row 127 in cycle 13
VCAL cal_src 0 PWL(0 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0)
VEN en_src 0 PWL(0 0 {12*tc} 0 {12*tc+tr} {vdd})
VA a_src 0 PWL(0 0 {13*tc} 0 {13*tc+tr} {vdd})
VLOW low_src 0 0

* input buffers
XBCLK clk clk_src vdd 0 drive_strong
XBRST rst_n rst_src vdd 0 drive
XBCAL cal cal_src vdd 0 drive
XBEN en en_src vdd 0 drive
XBWE we low_src vdd 0 drive
XBD d low_src vdd 0 drive
XBA0 a0 a_src vdd 0 drive
XBA1 a1 a_src vdd 0 drive
XBA2 a2 a_src vdd 0 drive
XBA3 a3 a_src vdd 0 drive
XBA4 a4 a_src vdd 0 drive
XBA5 a5 a_src vdd 0 drive
XBA6 a6 a_src vdd 0 drive

* logic, decoder path, critical column, replica and mbias, wired as in the row level
XCTRL clk rst_n en we cal rep_q a0 a1 a2 a3 a4 a5 a6
+ d d d d d d d d d d d d d d d d
+ aq0 aq1 aq2 aq3 aq4 aq5 aq6
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ re we_ph mrg_enb az cal_done cmpb0 cmpb1 cmpb2 cmpb3 cmpbr0 cmpbr1 cmpbr2 cmpbr3
+ code0 code1 code2 code3 vdd 0 bacsub_ctrl
XPRE aq0 aq1 aq2 aq3 aq4 aq5 aq6 re we_ph
+ par0 par1 par2 par3 paw0 paw1 paw2 paw3 pb0 pb1 pb2 pb3
+ pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 vdd 0 bacsub_predec
XROW0 par0 paw0 pb0 pc0 rwl0 wwl0 vdd 0 bacsub_rowdrv
XROW127 par3 paw3 pb3 pc7 rwl127 wwl127 vdd 0 bacsub_rowdrv
XLOADR000 par0 pb0 pc0 vdd 0 bacsub_rowload
XLOADW000 paw0 pb0 pc0 vdd 0 bacsub_rowload
XLOADR337 par3 pb3 pc7 vdd 0 bacsub_rowload
XLOADW337 paw3 pb3 pc7 vdd 0 bacsub_rowload
XCOL0 wwl0 rwl0 wwl127 rwl127 dq0 cmpb0 cmpb1 cmpb2 cmpb3
+ cmpbr0 cmpbr1 cmpbr2 cmpbr3 mrg_enb mbias q0 rblr vdd 0 bacsub_column_critical
XREP rblr az rep_q vdd 0 bacsub_replica
XMB mbias vdd vdd 0 bacsub_mbias

* the other 15 columns on the shared lines: one read gate (0.6 fF) or two write
* access gates (0.8 fF each) a column, estimated from their sizes
CRWL0 rwl0 0 {c_wordline+15*0.6f}
CRWL127 rwl127 0 {c_wordline+15*0.6f}
CWWL0 wwl0 0 {c_wordline+30*0.8f}
CWWL127 wwl127 0 {c_wordline+30*0.8f}
CPAR0 par0 0 {c_predecode}
CPAR3 par3 0 {c_predecode}
CPB0 pb0 0 {c_predecode}
CPB3 pb3 0 {c_predecode}
CPC0 pc0 0 {c_predecode}
CPC7 pc7 0 {c_predecode}
CMRG mrg_enb 0 {c_wordline}
CMB mbias 0 {c_wordline}

* Q0 captured by a kit flop
XCAP0 cap0 capn0 clk q0 vdd vdd 0 sg13g2_dfrbp_1

* stored data
.ic v(xcol0.xs.xc0.q)={bit0*vdd} v(xcol0.xs.xc0.qb)={(1-bit0)*vdd}
+ v(xcol0.xs.xc7.q)={bit127*vdd} v(xcol0.xs.xc7.qb)={(1-bit127)*vdd}
+ v(xcol0.xcl.q)={bit_other*vdd} v(xcol0.xcl.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc1.q)={bit_other*vdd} v(xcol0.xs.xc1.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc2.q)={bit_other*vdd} v(xcol0.xs.xc2.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc3.q)={bit_other*vdd} v(xcol0.xs.xc3.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc4.q)={bit_other*vdd} v(xcol0.xs.xc4.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc5.q)={bit_other*vdd} v(xcol0.xs.xc5.qb)={(1-bit_other)*vdd}
+ v(xcol0.xs.xc6.q)={bit_other*vdd} v(xcol0.xs.xc6.qb)={(1-bit_other)*vdd}

.control
set num_threads=1
save vdd clk cal_done q0 cap0
let ready = 1
let worst = 0
let missed = 0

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
  tran 5n 14.6u 0 20n
  let vhalf = 0.5*v(vdd)[0]
  if vecmax(time) lt 14.59u
    let ready = 0
    echo "run $&run: the transient stopped early"
  end
  meas tran done_at_access find v(cal_done) at=12.45u
  if done_at_access lt vhalf
    let ready = 0
  end

  * CLK 50% at edge 13 to Q 50%, then the captured bit at edge 14
  meas tran t_clk when v(clk)=vhalf rise=1 from=13.3u
  let t_q = 0
  if b1 eq 1
    meas tran t_q when v(q0)=vhalf rise=1 from=13.3u
  else
    meas tran t_q when v(q0)=vhalf fall=1 from=13.3u
  end
  let t_acc = 1e9*(t_q - t_clk)
  meas tran got find v(cap0) at=14.55u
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
else
  echo "no access figure: a transient stopped early or CAL_DONE was low at the first read"
end
.endc
.end
