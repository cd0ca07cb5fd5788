bacsub linedrv: RE to the bank lines on the full row's loads
.include macro/wires.sp

VDD vdd 0 {vdd}
* the block's own supply, for its idle current
VDDL vddl 0 {vdd}

* stand-in for the RE register's output stage, two inverters at L 0.3 and 0.2 sized for
* the block's 40 fF budget
.subckt register_output OUT IN VDD VSS
XN1 MID IN VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XP1 MID IN VDD VDD sg13_lv_pmos w=1.2u l=0.2u
XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.3u
XP2 OUT MID VDD VDD sg13_lv_pmos w=4u l=0.2u
.ends

* codes 15, 5 and 10 from kit buffers, moved while RE is low; RE high from 1 to 2 us,
* 3.5 to 4.5 us and 5.5 to 6.5 us
VCODE0 code0_src 0 PWL(0 {vdd} 4.9u {vdd} 4.92u 0)
VCODE1 code1_src 0 PWL(0 {vdd} 2.9u {vdd} 2.92u 0 4.9u 0 4.92u {vdd})
VCODE2 code2_src 0 PWL(0 {vdd} 4.9u {vdd} 4.92u 0)
VCODE3 code3_src 0 PWL(0 {vdd} 2.9u {vdd} 2.92u 0 4.9u 0 4.92u {vdd})
VRE re_src 0 PWL(0 0 990n 0 1010n {vdd} 1990n {vdd} 2010n 0
+ 3490n 0 3510n {vdd} 4490n {vdd} 4510n 0 5490n 0 5510n {vdd} 6490n {vdd} 6510n 0)
XBC0 code0 code0_src vdd 0 sg13g2_buf_1
XBC1 code1 code1_src vdd 0 sg13g2_buf_1
XBC2 code2 code2_src vdd 0 sg13g2_buf_1
XBC3 code3 code3_src vdd 0 sg13g2_buf_1
XBRE re_in re_src vdd 0 sg13g2_buf_1
XRO re_drv re_in vdd 0 register_output
* RE current, for the block's input load
VRE_SENSE re_drv re 0

XLD code0 code1 code2 code3 re cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb vddl 0 bacsub_linedrv

* full row: 16 banks on every line, their RBLs held at VSS where they idle, one mbias
XB0 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB1 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB2 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB3 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB4 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB5 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB6 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB7 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB8 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB9 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB10 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB11 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB12 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB13 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB14 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XB15 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias 0 vdd 0 bacsub_cmp
XMB mbias vdd vdd 0 bacsub_mbias
CMBIAS mbias 0 {c_wordline}
CL0 cmpb0 0 {c_wordline}
CL1 cmpb1 0 {c_wordline}
CL2 cmpb2 0 {c_wordline}
CL3 cmpb3 0 {c_wordline}
CLM mrg_enb 0 {c_wordline}

.control
set num_threads=1
save vdd re re_drv i(vre_sense) i(vddl) cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb
tran 1n 7u 0 5n
let vhalf = 0.5*v(vdd)[0]

* RE rising: every line falls
meas tran t_re_on when v(re)=vhalf rise=1
meas tran t_c0_on when v(cmpb0)=vhalf fall=1 from=900n
meas tran t_c1_on when v(cmpb1)=vhalf fall=1 from=900n
meas tran t_c2_on when v(cmpb2)=vhalf fall=1 from=900n
meas tran t_c3_on when v(cmpb3)=vhalf fall=1 from=900n
meas tran t_m_on when v(mrg_enb)=vhalf fall=1 from=900n

* RE falling: every line rises
meas tran t_re_off when v(re)=vhalf fall=1
meas tran t_c0_off when v(cmpb0)=vhalf rise=1 from=1900n
meas tran t_c1_off when v(cmpb1)=vhalf rise=1 from=1900n
meas tran t_c2_off when v(cmpb2)=vhalf rise=1 from=1900n
meas tran t_c3_off when v(cmpb3)=vhalf rise=1 from=1900n
meas tran t_m_off when v(mrg_enb)=vhalf rise=1 from=1900n

* RE's own edges, 10 to 90%
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
meas tran t_re_10 when v(re)=vlow rise=1
meas tran t_re_90 when v(re)=vhigh rise=1
meas tran t_re_90f when v(re)=vhigh fall=1
meas tran t_re_10f when v(re)=vlow fall=1

* RE's load: charge drawn over its rising edge
meas tran q_re integ i(vre_sense) from=950n to=1400n

* idle current of the block, RE low and RE high
meas tran i_idle_off avg i(vddl) from=2.7u to=3u
meas tran i_idle_on avg i(vddl) from=1.7u to=1.98u

* worst line each way
let on = t_c0_on
if t_c1_on gt on
  let on = t_c1_on
end
if t_c2_on gt on
  let on = t_c2_on
end
if t_c3_on gt on
  let on = t_c3_on
end
if t_m_on gt on
  let on = t_m_on
end
let off = t_c0_off
if t_c1_off gt off
  let off = t_c1_off
end
if t_c2_off gt off
  let off = t_c2_off
end
if t_c3_off gt off
  let off = t_c3_off
end
if t_m_off gt off
  let off = t_m_off
end
let on = 1e9*(on - t_re_on)
let off = 1e9*(off - t_re_off)
let c3_on = 1e9*(t_c3_on - t_re_on)
let c3_off = 1e9*(t_c3_off - t_re_off)
let m_on = 1e9*(t_m_on - t_re_on)
let m_off = 1e9*(t_m_off - t_re_off)
let re_load = 1e15*q_re/v(vdd)[0]
echo "cmpb3_on_ns = $&c3_on"
echo "cmpb3_off_ns = $&c3_off"
echo "mrg_on_ns = $&m_on"
echo "mrg_off_ns = $&m_off"
echo "line_on_ns = $&on"
echo "line_off_ns = $&off"
echo "re_load_ff = $&re_load"
let re_rise = 1e9*(t_re_90 - t_re_10)
let re_fall = 1e9*(t_re_10f - t_re_90f)
echo "re_rise_ns = $&re_rise"
echo "re_fall_ns = $&re_fall"
let leak_off = -1e9*i_idle_off
let leak_on = -1e9*i_idle_on
echo "idle_re_low_na = $&leak_off"
echo "idle_re_high_na = $&leak_on"

* line levels against the code, late in every RE-high and RE-low window: a line is low
* exactly when RE is high and its bit is set, MRG_ENB whenever RE is high
compose check_at values 1.95u 2.95u 4.45u 5.45u 6.45u 6.95u
compose check_code values 15 15 5 5 10 10
compose check_re values 1 0 1 0 1 0
let mismatches = 0
let k = 0
while k < 6
  let t_check = check_at[k]
  let code = check_code[k]
  let re_high = check_re[k]
  let bit = 0
  while bit < 4
    meas tran level find v(cmpb$&bit) at=$&t_check
    let set = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
    let want_low = re_high*set
    if (level lt vhalf) ne want_low
      let mismatches = mismatches + 1
      echo "code $&code, RE $&re_high: CMPB$&bit at $&level V"
    end
    let bit = bit + 1
  end
  meas tran level find v(mrg_enb) at=$&t_check
  if (level lt vhalf) ne re_high
    let mismatches = mismatches + 1
    echo "code $&code, RE $&re_high: MRG_ENB at $&level V"
  end
  let k = k + 1
end
echo "line_mismatches = $&mismatches"
.endc
.end
