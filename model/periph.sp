bacsub model blocks: periphery delays and energy of a read, a write and an idle cycle
.include @HEADER@
.include @NETLIST@
.include @ROOT@/macro/wires.sp
.include @ROOT@/macro/bacsub_rowload.sp
.include @ROOT@/macro/bacsub_periph.sp
.include @ROOT@/benches/fixture.sp

* edge k at (k+0.5) us; inputs move at k us
* search from edge 0 with REP_Q high (code 0, CAL_DONE from edge 2); then read row 0 at
* edge 4, read row 127 at edge 5, write row 0 at edge 6, idle at edge 7, write row 127 at
* edge 8
VDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 0.49u 20n 20n 480n 1u)
VRST rst_src 0 PWL(0 0 50n 0 70n {vdd})
VCAL cal_src 0 PWL(0 0 0.1u 0 0.12u {vdd} 1u {vdd} 1.02u 0)
VEN en_src 0 PWL(0 0 4u 0 4.02u {vdd} 7u {vdd} 7.02u 0 8u 0 8.02u {vdd})
VWE we_src 0 PWL(0 0 6u 0 6.02u {vdd} 7u {vdd} 7.02u 0 8u 0 8.02u {vdd})
VA a_src 0 PWL(0 0 5u 0 5.02u {vdd} 6u {vdd} 6.02u 0 8u 0 8.02u {vdd})
VD d_src 0 PWL(0 0 6u 0 6.02u {vdd} 8u {vdd} 8.02u 0)
XSCLK clk clk_src 0 source r=1k
XSRST rst_n rst_src 0 source
XSCAL cal cal_src 0 source
XSEN en en_src 0 source
XSWE we we_src 0 source
XSA a a_src 0 source
XSD d d_src 0 source

* access periphery with the replica's answer held high
XPER clk rst_n en we cal vdd
+ a a a a a a a
+ d d d d d d d d d d d d d d d d
+ par0 par1 par2 par3 paw0 paw1 paw2 paw3 pb0 pb1 pb2 pb3
+ pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ cmpb0 cmpb1 cmpb2 cmpb3 cmpbr0 cmpbr1 cmpbr2 cmpbr3 mrg_enb az clamp park
+ cal_done code0 code1 code2 code3 vdd 0 bacsub_periph

* rows 0 and 127 and the decoder load of the others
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

* 16 columns on the row's lines: read and write access gates, banks, write drivers; the
* banks drive VDD here, so their bitline current, which the model integrates, is not counted twice
XRWL0 0 rwl0 0 0 sg13_lv_nmos w=0.3u l=0.3u m=16
XRWL127 0 rwl127 0 0 sg13_lv_nmos w=0.3u l=0.3u m=16
XWWL0 0 wwl0 0 0 sg13_lv_nmos w=0.3u l=0.39u m=32
XWWL127 0 wwl127 0 0 sg13_lv_nmos w=0.3u l=0.39u m=32
XMB mbias vdd vdd 0 bacsub_mbias
XBANK0 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK1 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK2 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK3 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK4 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK5 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK6 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK7 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK8 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK9 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK10 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK11 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK12 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK13 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK14 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XBANK15 cmpb0 cmpb1 cmpb2 cmpb3 mrg_enb mbias vdd vdd 0 bacsub_cmp
XW0 dq0 wbl0 wblb0 vdd 0 bacsub_wdrv
XW1 dq1 wbl1 wblb1 vdd 0 bacsub_wdrv
XW2 dq2 wbl2 wblb2 vdd 0 bacsub_wdrv
XW3 dq3 wbl3 wblb3 vdd 0 bacsub_wdrv
XW4 dq4 wbl4 wblb4 vdd 0 bacsub_wdrv
XW5 dq5 wbl5 wblb5 vdd 0 bacsub_wdrv
XW6 dq6 wbl6 wblb6 vdd 0 bacsub_wdrv
XW7 dq7 wbl7 wblb7 vdd 0 bacsub_wdrv
XW8 dq8 wbl8 wblb8 vdd 0 bacsub_wdrv
XW9 dq9 wbl9 wblb9 vdd 0 bacsub_wdrv
XW10 dq10 wbl10 wblb10 vdd 0 bacsub_wdrv
XW11 dq11 wbl11 wblb11 vdd 0 bacsub_wdrv
XW12 dq12 wbl12 wblb12 vdd 0 bacsub_wdrv
XW13 dq13 wbl13 wblb13 vdd 0 bacsub_wdrv
XW14 dq14 wbl14 wblb14 vdd 0 bacsub_wdrv
XW15 dq15 wbl15 wblb15 vdd 0 bacsub_wdrv

* wire loads of the row level; the write bitlines as one lumped pair a column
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
CDQ dq0 0 {c_wordline}
CWBL wbl0 0 {16*c_bitline}
CWBLB wblb0 0 {16*c_bitline}

.control
set num_threads=1
save clk cal_done rwl0 rwl127 wwl0 wwl127 mrg_enb clamp i(VDD)
tran 5n 9.5u 0 20n
let half = @VDD@/2
meas tran t_clk4 when v(clk)=$&half rise=1 from=4.3u
meas tran t_clk5 when v(clk)=$&half rise=1 from=5.3u
meas tran t_clk6 when v(clk)=$&half rise=1 from=6.3u
meas tran t_clk7 when v(clk)=$&half rise=1 from=7.3u
meas tran t_fall6 when v(clk)=$&half fall=1 from=6.8u
meas tran t_rwl0_on when v(rwl0)=$&half rise=1 from=4.3u
meas tran t_rwl127_on when v(rwl127)=$&half rise=1 from=5.3u
meas tran t_rwl0_off when v(rwl0)=$&half fall=1 from=5.3u
meas tran t_rwl127_off when v(rwl127)=$&half fall=1 from=6.3u
meas tran t_bank_on when v(mrg_enb)=$&half fall=1 from=4.3u
meas tran t_bank_off when v(mrg_enb)=$&half rise=1 from=6.3u
meas tran t_wwl_on when v(wwl0)=$&half rise=1 from=6.8u
meas tran t_wwl_off when v(wwl0)=$&half fall=1 from=7.3u
meas tran t_clamp_on when v(clamp)=$&half rise=1 from=6.8u
meas tran t_clamp_off when v(clamp)=$&half fall=1 from=7.3u
meas tran done find v(cal_done) at=4.4u
meas tran q_read integ i(VDD) from=4.5u to=5.5u
meas tran q_write integ i(VDD) from=6.5u to=7.5u
meas tran q_idle integ i(VDD) from=7.5u to=8.5u
let t_rwl_on = 1e9*(t_rwl0_on - t_clk4 + t_rwl127_on - t_clk5)/2
let t_rwl_off = 1e9*(t_rwl0_off - t_clk5 + t_rwl127_off - t_clk6)/2
let t_bank_on = 1e9*(t_bank_on - t_clk4)
let t_bank_off = 1e9*(t_bank_off - t_clk6)
let t_wwl_on = 1e9*(t_wwl_on - t_fall6)
let t_wwl_off = 1e9*(t_wwl_off - t_clk7)
let t_clamp_on = 1e9*(t_clamp_on - t_fall6)
let t_clamp_off = 1e9*(t_clamp_off - t_clk7)
let e_read_periph = -@VDD@*q_read
let e_write_periph = -@VDD@*q_write
let e_idle_periph = -@VDD@*q_idle
print done t_rwl_on t_rwl_off t_bank_on t_bank_off t_wwl_on t_wwl_off t_clamp_on t_clamp_off
print e_read_periph e_write_periph e_idle_periph
.endc
.end
