bacsub model blocks: bitline currents, sense trip and bitline capacitance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/macro/wires.sp

VDD vdd 0 {vdd}
VSWEEP sweep 0 0

* read stacks: each cell written through WWL, its RBL on the sweep
XREAD0 vdd vdd 0 vdd rbl_read0 vdd 0 bacsub_cell
XREAD1 vdd vdd vdd 0 rbl_read1 vdd 0 bacsub_cell
XSTACK0 vdd 0 0 vdd rbl_stack0 vdd 0 bacsub_cell
XSTACK1 vdd 0 vdd 0 rbl_stack1 vdd 0 bacsub_cell
VREAD0 rbl_read0 sweep 0
VREAD1 rbl_read1 sweep 0
VSTACK0 rbl_stack0 sweep 0
VSTACK1 rbl_stack1 sweep 0

* bank: all off, margin alone, each code unit alone
XMBIAS mbias vdd vdd 0 bacsub_mbias
XOFF vdd vdd vdd vdd vdd mbias rbl_off vdd 0 bacsub_cmp
XMARGIN vdd vdd vdd vdd 0 mbias rbl_margin vdd 0 bacsub_cmp
XUNIT0 0 vdd vdd vdd vdd mbias rbl_unit0 vdd 0 bacsub_cmp
XUNIT1 vdd 0 vdd vdd vdd mbias rbl_unit1 vdd 0 bacsub_cmp
XUNIT2 vdd vdd 0 vdd vdd mbias rbl_unit2 vdd 0 bacsub_cmp
XUNIT3 vdd vdd vdd 0 vdd mbias rbl_unit3 vdd 0 bacsub_cmp
VOFF rbl_off sweep 0
VMARGIN rbl_margin sweep 0
VUNIT0 rbl_unit0 sweep 0
VUNIT1 rbl_unit1 sweep 0
VUNIT2 rbl_unit2 sweep 0
VUNIT3 rbl_unit3 sweep 0

* sense amplifier with its clamp on and off; the first stage sets the trip
XSA_ON rbl_clamp_on x_on q_on vdd vdd 0 bacsub_sa
XSA_OFF rbl_clamp_off x_off q_off 0 vdd 0 bacsub_sa
VCLAMP_ON rbl_clamp_on sweep 0
VCLAMP_OFF rbl_clamp_off sweep 0

* RBL of the critical column in a read: the drawn slice, the 120 lumped rows and the
* plan's wire estimate, held at the trip through 10 H for the AC test
XSLICE 0 0 0 0 0 vdd rbl_c q_c rblr_c vdd vdd vdd vdd vdd vdd vdd vdd 0 mbias 0 0 vdd 0
+ bacsub_slice
XLUMPED 0 0 0 vdd rbl_c vdd 0 bacsub_cell n=120
CRBL rbl_c 0 {(c_bitline - c_bitline_slice)*(1 - (c_rbl_wbl + c_rbl_wblb)/c_bitline)}
CRBL_WBLB rbl_c 0 {(c_rbl_wbl + c_rbl_wblb)*120/128}
CQ q_c 0 {c_q}
LBIAS rbl_c bias 10
VBIAS bias 0 0.15
IAC 0 rbl_c dc 0 ac 1

* RBLR of the replica column: slice, replica block and wire, auto-zero open
XREPLICA rblr_c 0 rep_q_c vdd 0 bacsub_replica
CRBLR rblr_c 0 {c_bitline - c_bitline_slice}
LBIASR rblr_c bias 10
IACR 0 rblr_c dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* currents against the bitline voltage, 101 points from VSS to VDD; the cells, stacks and
* clamp sink, the bank sources
let step = @VDD@/100
let half = @VDD@/2
dc VSWEEP 0 @VDD@ $&step
let i_read0 = -i(VREAD0)
let i_read1 = -i(VREAD1)
let i_stack0 = -i(VSTACK0)
let i_stack1 = -i(VSTACK1)
let i_bank_off = i(VOFF)
let i_margin = i(VMARGIN)
let i_unit0 = i(VUNIT0)
let i_unit1 = i(VUNIT1)
let i_unit2 = i(VUNIT2)
let i_unit3 = i(VUNIT3)
let i_clamp_on = -i(VCLAMP_ON)
let i_clamp_off = -i(VCLAMP_OFF)
wrdata currents.txt i_read0 i_read1 i_stack0 i_stack1 i_margin i_unit0 i_unit1 i_unit2 i_unit3 i_bank_off i_clamp_on i_clamp_off
meas dc v_trip when v(x_off)=$&half fall=1

* RBL and RBLR capacitance at 10 MHz
alter VBIAS dc = $&v_trip
ac lin 1 10meg 10meg
let c_rbl = imag(1/v(rbl_c))/(2*pi*10e6)
print c_rbl
alter IAC ac = 0
alter IACR ac = 1
ac lin 1 10meg 10meg
let c_rblr = imag(1/v(rblr_c))/(2*pi*10e6)
print c_rblr
.endc
.end
