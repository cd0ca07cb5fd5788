Row decode: predecoder and rows 0 and 127
.save v(A0) v(A1) v(A2) v(A3) v(A4) v(A5) v(A6) v(WE_PH) v(RWL0) v(RWL127) v(WWL0) v(WWL127) v(VDD)

* supply
VSUP VDD 0 {vdd}

* stimuli, 20 ns edges, through stdcell buffers
* reads: row 0, row 127 at 1 us, row 0 again at 2 us
* writes: row 0 at 3.5 us, row 127 at 4.5 us; the address moves as WE_PH falls
VADDR ADDR_SRC 0 PWL(0 0 1u 0 1.02u {vdd} 2u {vdd} 2.02u 0 4u 0 4.02u {vdd} 5u {vdd} 5.02u 0)
VREAD RE_SRC 0 PWL(0 0 0.2u 0 0.22u {vdd} 3u {vdd} 3.02u 0)
VWRITE WE_SRC 0 PWL(0 0 3.5u 0 3.52u {vdd} 4u {vdd} 4.02u 0 4.5u 0 4.52u {vdd} 5u {vdd} 5.02u 0)
XBUF_A0 A0 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_A1 A1 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_A2 A2 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_A3 A3 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_A4 A4 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_A5 A5 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_A6 A6 ADDR_SRC VDD 0 sg13g2_buf_1
XBUF_RE RE RE_SRC VDD 0 sg13g2_buf_1
XBUF_WE WE_PH WE_SRC VDD 0 sg13g2_buf_1

* predecoder
XPREDEC A0 A1 A2 A3 A4 A5 A6 RE WE_PH
+ PAR0 PAR1 PAR2 PAR3 PAW0 PAW1 PAW2 PAW3 PB0 PB1 PB2 PB3
+ PC0 PC1 PC2 PC3 PC4 PC5 PC6 PC7 VDD 0 bacsub_predec

* estimated wire loads, predecoded lines the full column
.include $ROOT/macro/wires.sp
CPAR0 PAR0 0 {c_predecode}
CPAR1 PAR1 0 {c_predecode}
CPAR2 PAR2 0 {c_predecode}
CPAR3 PAR3 0 {c_predecode}
CPAW0 PAW0 0 {c_predecode}
CPAW1 PAW1 0 {c_predecode}
CPAW2 PAW2 0 {c_predecode}
CPAW3 PAW3 0 {c_predecode}
CPB0 PB0 0 {c_predecode}
CPB1 PB1 0 {c_predecode}
CPB2 PB2 0 {c_predecode}
CPB3 PB3 0 {c_predecode}
CPC0 PC0 0 {c_predecode}
CPC1 PC1 0 {c_predecode}
CPC2 PC2 0 {c_predecode}
CPC3 PC3 0 {c_predecode}
CPC4 PC4 0 {c_predecode}
CPC5 PC5 0 {c_predecode}
CPC6 PC6 0 {c_predecode}
CPC7 PC7 0 {c_predecode}

* rows 0 and 127, which differ in every group
XROW0 PAR0 PAW0 PB0 PC0 RWL0 WWL0 VDD 0 bacsub_rowdrv
XROW127 PAR3 PAW3 PB3 PC7 RWL127 WWL127 VDD 0 bacsub_rowdrv

* the other 126 rows on the lines of rows 0 and 127, read and write NAND3s
.include $ROOT/macro/bacsub_rowload.sp
XLOAD0_READ PAR0 PB0 PC0 VDD 0 bacsub_rowload n=126
XLOAD0_WRITE PAW0 PB0 PC0 VDD 0 bacsub_rowload n=126
XLOAD127_READ PAR3 PB3 PC7 VDD 0 bacsub_rowload n=126
XLOAD127_WRITE PAW3 PB3 PC7 VDD 0 bacsub_rowload n=126

* wordline loads: 16 RA gates (read stack W 0.3 L 0.3), 32 write access gates (W 0.3
* L 0.39, as in bacsub_cell), and the row's wire
XRA0 0 RWL0 0 0 sg13_lv_nmos w=0.3u l=0.3u m=16
XRA127 0 RWL127 0 0 sg13_lv_nmos w=0.3u l=0.3u m=16
CRWL0 RWL0 0 {c_wordline}
CRWL127 RWL127 0 {c_wordline}
XACCESS0 0 WWL0 0 0 sg13_lv_nmos w=0.3u l=0.39u m=32
XACCESS127 0 WWL127 0 0 sg13_lv_nmos w=0.3u l=0.39u m=32
CWWL0 WWL0 0 {c_wordline}
CWWL127 WWL127 0 {c_wordline}

.control
set num_threads=1
tran 1n 5.5u

* levels
meas tran supply find v(VDD) at=0.1u > /dev/null
let half = supply/2
let high = supply*0.9
let low = supply*0.1

* address to row 127, then back to row 0: the last pin to cross
let t_address = 0
let t_back = 0
foreach pin A0 A1 A2 A3 A4 A5 A6
  meas tran t_pin when v($pin)=$&half rise=1 from=0.9u > /dev/null
  if t_pin > t_address
    let t_address = t_pin
  end
  meas tran t_pin when v($pin)=$&half fall=1 from=1.9u > /dev/null
  if t_pin > t_back
    let t_back = t_pin
  end
end

* new RWL up, old RWL down
meas tran t_new when v(RWL127)=$&half rise=1 from=0.9u > /dev/null
meas tran t_old_high when v(RWL0)=$&high fall=1 from=0.9u > /dev/null
meas tran t_old_low when v(RWL0)=$&low fall=1 from=0.9u > /dev/null
let rwl_rise_ns = (t_new - t_address)*1e9
let rwl_fall_ns = (t_old_low - t_old_high)*1e9
let rwl_close_ns = (t_old_low - t_address)*1e9

* the same, row 127 back to row 0
meas tran t_new when v(RWL0)=$&half rise=1 from=1.9u > /dev/null
meas tran t_old_low when v(RWL127)=$&low fall=1 from=1.9u > /dev/null
let rwl_rise_back_ns = (t_new - t_back)*1e9
let rwl_close_back_ns = (t_old_low - t_back)*1e9

* write at row 0
meas tran t_we_on when v(WE_PH)=$&half rise=1 from=3.4u > /dev/null
meas tran t_wwl_on when v(WWL0)=$&half rise=1 from=3.4u > /dev/null
meas tran t_we_off when v(WE_PH)=$&half fall=1 from=3.9u > /dev/null
meas tran t_wwl_off when v(WWL0)=$&half fall=1 from=3.9u > /dev/null
let wwl_rise_ns = (t_wwl_on - t_we_on)*1e9
let wwl_close_ns = (t_wwl_off - t_we_off)*1e9

* unaddressed WWL: row 127 until its own write, row 0 after it
meas tran glitch_high max v(WWL127) from=0.9u to=4.45u > /dev/null
meas tran glitch_low min v(WWL127) from=0.9u to=4.45u > /dev/null
let wwl_glitch_mv = max(glitch_high, -glitch_low)*1e3
meas tran glitch_high max v(WWL0) from=4.45u to=5.5u > /dev/null
meas tran glitch_low min v(WWL0) from=4.45u to=5.5u > /dev/null
let wwl_glitch_mv = max(wwl_glitch_mv, max(glitch_high, -glitch_low)*1e3)

echo rwl_rise_ns = $&rwl_rise_ns
echo rwl_fall_ns = $&rwl_fall_ns
echo rwl_close_ns = $&rwl_close_ns
echo rwl_rise_back_ns = $&rwl_rise_back_ns
echo rwl_close_back_ns = $&rwl_close_back_ns
echo wwl_rise_ns = $&wwl_rise_ns
echo wwl_close_ns = $&wwl_close_ns
echo wwl_glitch_mv = $&wwl_glitch_mv
.endc
.end
