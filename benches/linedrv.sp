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

* code 15 from kit buffers, so every line switches; RE high from 1 us to 2 us
VCODE code_src 0 {vdd}
VRE re_src 0 PWL(0 0 990n 0 1010n {vdd} 1990n {vdd} 2010n 0)
XBC0 code0 code_src vdd 0 sg13g2_buf_1
XBC1 code1 code_src vdd 0 sg13g2_buf_1
XBC2 code2 code_src vdd 0 sg13g2_buf_1
XBC3 code3 code_src vdd 0 sg13g2_buf_1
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
tran 1n 3u 0 5n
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
.endc
.end
