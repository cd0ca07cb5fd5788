bacsub_ctrl smoke test on stdcell transistors

* supply
Vsupply VDD 0 {vdd}

* stimulus through 10 kohm and 10 fF, buffered by kit cells
Vclock clock_source 0 PULSE(0 {vdd} 490n 20n 20n 480n 1u)
Vreset reset_source 0 PWL(0 0 1.19u 0 1.21u {vdd})
Vcal cal_source 0 PWL(0 0 3.19u 0 3.21u {vdd} 5.19u {vdd} 5.21u 0)
Vreplica replica_source 0 PWL(0 0 7.09u 0 7.11u {vdd})
Vaccess access_source 0 PWL(0 0 8.69u 0 8.71u {vdd} 9.69u {vdd} 9.71u 0)
Vlow low_source 0 0
Rclock clock_source clock_input 10k
Rreset reset_source reset_input 10k
Rcal cal_source cal_input 10k
Rreplica replica_source replica_input 10k
Raccess access_source access_input 10k
Rlow low_source low_input 10k
Cclock clock_input 0 10f
Creset reset_input 0 10f
Ccal cal_input 0 10f
Creplica replica_input 0 10f
Caccess access_input 0 10f
Clow low_input 0 10f
Xclock_buffer CLK clock_input VDD 0 sg13g2_buf_1
Xreset_buffer RST_N reset_input VDD 0 sg13g2_buf_1
Xcal_buffer CAL cal_input VDD 0 sg13g2_buf_1
Xreplica_buffer REP_Q replica_input VDD 0 sg13g2_buf_1
Xenable_buffer EN access_input VDD 0 sg13g2_buf_1
Xwrite_buffer WE access_input VDD 0 sg13g2_buf_1
Xaddress_buffer ADDRESS access_input VDD 0 sg13g2_buf_1
Xbus_buffer BUS low_input VDD 0 sg13g2_buf_1

* logic under test; D and A_1 to A_6 idle low
Xctrl CLK RST_N EN WE CAL REP_Q
+ ADDRESS BUS BUS BUS BUS BUS BUS
+ BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS BUS
+ AQ_0 AQ_1 AQ_2 AQ_3 AQ_4 AQ_5 AQ_6
+ DQ_0 DQ_1 DQ_2 DQ_3 DQ_4 DQ_5 DQ_6 DQ_7 DQ_8 DQ_9 DQ_10 DQ_11 DQ_12 DQ_13 DQ_14 DQ_15
+ RE WE_PH MRG_ENB AZ CAL_DONE CMPB_0 CMPB_1 CMPB_2 CMPB_3
+ CMPB_R_0 CMPB_R_1 CMPB_R_2 CMPB_R_3 CODE_0 CODE_1 CODE_2 CODE_3 VDD 0 bacsub_ctrl

* loads: the next stage's input
Xload_done done_out CAL_DONE VDD 0 sg13g2_buf_1
Xload_az az_out AZ VDD 0 sg13g2_buf_1
Xload_code0 code0_out CODE_0 VDD 0 sg13g2_buf_1
Xload_code1 code1_out CODE_1 VDD 0 sg13g2_buf_1
Xload_code2 code2_out CODE_2 VDD 0 sg13g2_buf_1
Xload_code3 code3_out CODE_3 VDD 0 sg13g2_buf_1
Xload_bank bank_out CMPB_R_0 VDD 0 sg13g2_buf_1
Xload_write write_out WE_PH VDD 0 sg13g2_buf_1
Xload_address address_out AQ_0 VDD 0 sg13g2_buf_1

* REP_Q rises in the low phase of cycle 3, so the replica flips at code 3:
* CAL edge 3.5 us, CAL_DONE at edge 5 (8.5 us) with code 3. A write to address 1 is
* registered at edge 6 (9.5 us), and edge 7 moves the address back to 0.
.save v(VDD) v(CLK) v(CAL) v(CAL_DONE) v(AZ) v(CMPB_R_0) v(WE_PH) v(AQ_0) v(CODE_0) v(CODE_1) v(CODE_2) v(CODE_3)
* cap the step at 2 ns: with the truncation error alone the step grew to 5 ns on the
* source edges, and runs at 0.55 V stopped on "timestep too small"
.tran 10n 11u 0 2n

.control
set num_threads=1
run

* find the CAL edge and the CAL_DONE edge
let half = v(VDD)[0] / 2
meas tran cal_rise when v(CAL)=$&half rise=1
meas tran cal_edge when v(CLK)=$&half rise=1 from=$&cal_rise
meas tran done_rise when v(CAL_DONE)=$&half rise=1
meas tran az_first when v(AZ)=$&half rise=1
meas tran bank_fall when v(CMPB_R_0)=$&half fall=1

* find the write phase and the address move that ends it
meas tran write_rise when v(WE_PH)=$&half rise=1
meas tran write_fall when v(WE_PH)=$&half fall=1
let write_cycle = write_rise - 500n
meas tran clock_fall when v(CLK)=$&half fall=1 from=$&write_cycle
meas tran address_fall when v(AQ_0)=$&half fall=1

* read the settled code; count CLK edges from the CAL edge to the one raising CAL_DONE
let last = length(time) - 1
let code = (v(CODE_0)[last] gt half) + 2 * (v(CODE_1)[last] gt half) + 4 * (v(CODE_2)[last] gt half) + 8 * (v(CODE_3)[last] gt half)
let cycles = floor((done_rise - cal_edge) / 1u)
let done_delay_ns = (done_rise - cal_edge - cycles * 1u) / 1n
let az_delay_ns = (az_first - cal_edge) / 1n
let bank_delay_ns = (bank_fall - cal_edge - 1u) / 1n
echo "code = $&code"
echo "cycles = $&cycles"
echo "done_delay_ns = $&done_delay_ns"
echo "az_delay_ns = $&az_delay_ns"
echo "bank_delay_ns = $&bank_delay_ns"

* time the write phase
let write_open_ns = (write_rise - clock_fall) / 1n
let write_lead_ns = (address_fall - write_fall) / 1n
echo "write_open_ns = $&write_open_ns"
echo "write_lead_ns = $&write_lead_ns"
.endc

.end
