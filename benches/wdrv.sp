Write driver into a 60 fF write bitline pair
.save v(D) v(WBL) v(WBLB) v(XSELECTED.Q) v(XSELECTED.QB) v(VDD)

* supply
VSUP VDD 0 {vdd}

* data, 20 ns edges, through a stdcell buffer: up at 0.5 us, down at 1.5 us
VDATA DATA_SRC 0 PWL(0 0 0.5u 0 0.52u {vdd} 1.5u {vdd} 1.52u 0)
XBUF_D D DATA_SRC VDD 0 sg13g2_buf_1

* write wordline open from the start, so the cell fights every edge
VWORD WORD_SRC 0 {vdd}
XBUF_WWL WWL WORD_SRC VDD 0 sg13g2_buf_1

* driver
XWDRV D WBL WBLB VDD 0 bacsub_wdrv

* bitline wire, 60 fF a line
CWBL WBL 0 60f
CWBLB WBLB 0 60f

* 126 unselected cells, lumped, Q at '0'
XUNSELECTED 0 0 WBL WBLB 0 VDD 0 bacsub_cell n=126
.ic v(XUNSELECTED.Q)=0 v(XUNSELECTED.QB)={vdd}

* bound on the fight: a cell stronger than bacsub_cell that never flips, both data,
* its pull-up and pull-down held on behind an access device on each line
XHOLD_UP_WBL HOLD_UP_WBL 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XHOLD_ACCESS_UP_WBL WBL WWL HOLD_UP_WBL 0 sg13_lv_nmos w=0.3u l=0.39u
XHOLD_DOWN_WBL HOLD_DOWN_WBL VDD 0 0 sg13_lv_nmos w=0.45u l=0.3u
XHOLD_ACCESS_DOWN_WBL WBL WWL HOLD_DOWN_WBL 0 sg13_lv_nmos w=0.3u l=0.39u
XHOLD_UP_WBLB HOLD_UP_WBLB 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XHOLD_ACCESS_UP_WBLB WBLB WWL HOLD_UP_WBLB 0 sg13_lv_nmos w=0.3u l=0.39u
XHOLD_DOWN_WBLB HOLD_DOWN_WBLB VDD 0 0 sg13_lv_nmos w=0.45u l=0.3u
XHOLD_ACCESS_DOWN_WBLB WBLB WWL HOLD_DOWN_WBLB 0 sg13_lv_nmos w=0.3u l=0.39u

* selected cell, Q at '0' to start
XSELECTED WWL 0 WBL WBLB 0 VDD 0 bacsub_cell
.ic v(XSELECTED.Q)=0 v(XSELECTED.QB)={vdd}

.control
set num_threads=1
tran 1n 2.5u

* levels
meas tran supply find v(VDD) at=0.1u > /dev/null
let half = supply/2
let top = supply - 0.02
let bottom = 0.02

* D up: WBL to within 20 mV of VDD, WBLB to within 20 mV of VSS
meas tran t_up when v(D)=$&half rise=1 from=0.4u > /dev/null
meas tran t_wbl_up when v(WBL)=$&top rise=1 from=0.4u > /dev/null
meas tran t_wblb_down when v(WBLB)=$&bottom fall=1 from=0.4u > /dev/null
meas tran t_flip_up when v(XSELECTED.Q)=$&half rise=1 from=0.4u > /dev/null

* D down
meas tran t_down when v(D)=$&half fall=1 from=1.4u > /dev/null
meas tran t_wbl_down when v(WBL)=$&bottom fall=1 from=1.4u > /dev/null
meas tran t_wblb_up when v(WBLB)=$&top rise=1 from=1.4u > /dev/null
meas tran t_flip_down when v(XSELECTED.Q)=$&half fall=1 from=1.4u > /dev/null

* worst edge of each
let wbl_ns = max(t_wbl_up - t_up, t_wbl_down - t_down)*1e9
let wblb_ns = max(t_wblb_down - t_up, t_wblb_up - t_down)*1e9
let flip_ns = max(t_flip_up - t_up, t_flip_down - t_down)*1e9

* settled levels against the cell that never flips
meas tran wbl_high find v(WBL) at=1.45u > /dev/null
meas tran wblb_low find v(WBLB) at=1.45u > /dev/null
meas tran wbl_low find v(WBL) at=2.45u > /dev/null
meas tran wblb_high find v(WBLB) at=2.45u > /dev/null
let offset_high = max(supply - wbl_high, supply - wblb_high)
let offset_low = max(wbl_low, wblb_low)
let offset_mv = max(offset_high, offset_low)*1e3

echo wbl_ns = $&wbl_ns
echo wblb_ns = $&wblb_ns
echo flip_ns = $&flip_ns
echo offset_mv = $&offset_mv
.endc
.end
