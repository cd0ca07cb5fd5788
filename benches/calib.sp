bacsub calib: two searches, from reset and after reads and a reset pulse
.include macro/wires.sp
.include macro/bacsub_column.sp
.include macro/bacsub_rowload.sp
.include macro/bacsub_periph.sp
.include benches/fixture.sp
.include benches/calib_top.sp

* timing: edge k at (k+0.5) us
.param tc=1u tr=20n

VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tc-tr/2} {tr} {tr} {0.5*tc-tr} {tc})
* reset, then a 200 ns reset pulse at 15 us
VRST rst_src 0 PWL(0 0 {tc} 0 {tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0 {15.2*tc} 0 {15.2*tc+tr} {vdd})
* CAL sampled at edges 2 and 16; each search has 10 cycles (codes up to 7)
VCAL cal_src 0 PWL(0 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {16*tc} 0 {16*tc+tr} {vdd} {17*tc} {vdd} {17*tc+tr} 0)
* reads of rows 0 and 127 registered at edges 13 and 14, each launched one edge earlier
VEN en_src 0 PWL(0 0 {12*tc} 0 {12*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0)
VA a_src 0 PWL(0 0 {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0)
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
XTOP clk rst_n en we cal a low rep_q az park rblr cmpbr0 cmpbr1 cmpbr2 cmpbr3
+ cmpb0 cmpb1 cmpb2 cmpb3 cal_done code0 code1 code2 code3 vdd 0 calib_top

* forcing paths to the replica's AZ, PARK and code lines: open (1e15 Ohm) in the
* transient, 1 mOhm for the static operating points after it. PARK is forced low there,
* because the idle search logic would park RBLR at VSS.
VFAZ force_az 0 0
RFAZ force_az az 1e15
RFPARK park 0 1e15
* bank lines of code k (active low) from one swept level
VCODE force_code 0 0
BC0 force_c0 0 V={vdd}*(1 - floor(v(force_code) + 0.5) + 2*floor(v(force_code)/2 + 0.25))
BC1 force_c1 0 V={vdd}*(1 - floor(v(force_code)/2 + 0.25) + 2*floor(v(force_code)/4 + 0.125))
BC2 force_c2 0 V={vdd}*(1 - floor(v(force_code)/4 + 0.125) + 2*floor(v(force_code)/8 + 0.0625))
BC3 force_c3 0 V={vdd}*(1 - floor(v(force_code)/8 + 0.0625))
RFC0 force_c0 cmpbr0 1e15
RFC1 force_c1 cmpbr1 1e15
RFC2 force_c2 cmpbr2 1e15
RFC3 force_c3 cmpbr3 1e15

* every cell of the critical column stores 0
.ic v(xtop.xcol0.xs.xc0_q)=0 v(xtop.xcol0.xs.xc0_qb)={vdd} v(xtop.xcol0.xs.xc7_q)=0 v(xtop.xcol0.xs.xc7_qb)={vdd}
+ v(xtop.xcol0.xcl.q)=0 v(xtop.xcol0.xcl.qb)={vdd}

.control
set num_threads=1
save vdd clk cal_done az rblr rep_q code0 code1 code2 code3 cmpbr0 cmpbr1 cmpbr2 cmpbr3
+ cmpb0 cmpb1 cmpb2 cmpb3

* results kept across analyses (vectors made before the first one live in const)
let az_levels = vector(16)
let released = vector(16)
let vhalf = 0
let supply = 0
let ready = 1
let cycles_first = 0
let code_first = 0
let cycles_second = 0
let code_second = 0
let line_errors = 0

* cap the step at 5 ns: with 20 ns, and with 10 ns after the bank's units grew to
* 0.3/7.5 um, the run at ff_hot stopped on "timestep too small" at a clock edge
tran 5n 26.6u 0 5n
let supply = v(vdd)[0]
let vhalf = 0.5*supply
if vecmax(time) lt 26.59u
  let ready = 0
  echo "the transient stopped early"
end

* each search: CAL edge, CAL_DONE and CODE after it
compose cal_edge values 2.5u 16.5u
compose code_at values 12.9u 26.5u
let search = 0
while search < 2
  let t_cal = cal_edge[search]
  let t_code = code_at[search]
  let high = (time gt t_cal) * (time lt t_code) * (v(cal_done) gt vhalf)
  if vecmax(high) lt 0.5
    let ready = 0
    echo "search $&search: CAL_DONE did not rise in 10 cycles"
  else
    meas tran t_done when v(cal_done)=$&vhalf rise=1 from=$&t_cal
    let cycles = floor((t_done - t_cal)/1u + 0.001)
    meas tran c0 find v(code0) at=$&t_code
    meas tran c1 find v(code1) at=$&t_code
    meas tran c2 find v(code2) at=$&t_code
    meas tran c3 find v(code3) at=$&t_code
    let code = (c0 gt vhalf) + 2*(c1 gt vhalf) + 4*(c2 gt vhalf) + 8*(c3 gt vhalf)
    echo "search $&search: cycles $&cycles code $&code"
    if search eq 0
      let cycles_first = cycles
      let code_first = code
    else
      let cycles_second = cycles
      let code_second = code
    end
  end
  let search = search + 1
end

* code at the array bank during the reads of edges 13 and 14: CMPB[k] is low exactly
* where CODE[k] is high, late in each read's high phase
compose line_at values 13.95u 14.95u
let read = 0
while read < 2
  let t_line = line_at[read]
  let k = 0
  while k < 4
    meas tran line find v(cmpb$&k) at=$&t_line
    meas tran code_bit find v(code$&k) at=$&t_line
    if (line lt vhalf) ne (code_bit gt vhalf)
      let line_errors = line_errors + 1
      echo "read at $&t_line s: CMPB$&k at $&line V against CODE$&k at $&code_bit V"
    end
    let k = k + 1
  end
  let read = read + 1
end

* waveform for measure/az_settle.py, from a whole run only
if ready eq 1
  set wr_singlescale
  set wr_vecnames
  wrdata calib_az.txt vdd clk cal_done az rblr cmpbr0 cmpbr1 cmpbr2 cmpbr3
end

* static operating points of the same replica at every code, AZ held on (the level
* that auto-zero settles to) and held off (the static decision, code_static)
if ready eq 1
  alter RFAZ 1m
  alter RFPARK 1m
  alter RFC0 1m
  alter RFC1 1m
  alter RFC2 1m
  alter RFC3 1m
  alter VFAZ dc = $&supply
  dc VCODE 0 15 1
  let az_levels = v(rblr)
  alter VFAZ dc = 0
  dc VCODE 0 15 1
  let released = v(rep_q)
  setplot new
  let code = vector(16)
  let az_level = const.az_levels
  let released_q = const.released
  setscale code
  wrdata calib_levels.txt az_level released_q
end

* figures
if ready eq 1
  echo "cycles = $&cycles_first"
  echo "code = $&code_first"
  echo "cycles = $&cycles_second"
  echo "code = $&code_second"
  echo "line_code_errors = $&line_errors"
else
  echo "a search did not finish: no figure"
end
.endc
.end
