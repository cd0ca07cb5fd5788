* bacsub bench fixture

* source driver: a kit buffer on the ideal source, as a processor's output stage. 10 kOhm
* and 10 fF before the buffer ran no faster and stopped as often (calib at ff_hot stopped
* at 4 us with them and runs without them): the stops come from a Newton step that
* leaves a PSP device with NaN, not from the source (Design failures, Simulation time)
.subckt drive OUT SRC VDD VSS
XB OUT SRC VDD VSS sg13g2_buf_1
.ends

.subckt drive_strong OUT SRC VDD VSS
XB OUT SRC VDD VSS sg13g2_buf_2
.ends

* full-row inputs: one address source for every A bit, even and odd data sources
.subckt row_inputs CLK_SRC RST_SRC CAL_SRC EN_SRC WE_SRC A_SRC D_EVEN D_ODD
+ CLK RST_N CAL EN WE A0 A1 A2 A3 A4 A5 A6
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS
XCLK CLK CLK_SRC VDD VSS drive_strong
XRST RST_N RST_SRC VDD VSS drive
XCAL CAL CAL_SRC VDD VSS drive
XEN EN EN_SRC VDD VSS drive
XWE WE WE_SRC VDD VSS drive
XA0 A0 A_SRC VDD VSS drive
XA1 A1 A_SRC VDD VSS drive
XA2 A2 A_SRC VDD VSS drive
XA3 A3 A_SRC VDD VSS drive
XA4 A4 A_SRC VDD VSS drive
XA5 A5 A_SRC VDD VSS drive
XA6 A6 A_SRC VDD VSS drive
XD0 D0 D_EVEN VDD VSS drive
XD1 D1 D_ODD VDD VSS drive
XD2 D2 D_EVEN VDD VSS drive
XD3 D3 D_ODD VDD VSS drive
XD4 D4 D_EVEN VDD VSS drive
XD5 D5 D_ODD VDD VSS drive
XD6 D6 D_EVEN VDD VSS drive
XD7 D7 D_ODD VDD VSS drive
XD8 D8 D_EVEN VDD VSS drive
XD9 D9 D_ODD VDD VSS drive
XD10 D10 D_EVEN VDD VSS drive
XD11 D11 D_ODD VDD VSS drive
XD12 D12 D_EVEN VDD VSS drive
XD13 D13 D_ODD VDD VSS drive
XD14 D14 D_EVEN VDD VSS drive
XD15 D15 D_ODD VDD VSS drive
.ends

* capture: each Q into a kit flop clocked at the next rising edge
.subckt row_capture CLK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CAP0 CAP1 CAP2 CAP3 CAP4 CAP5 CAP6 CAP7 CAP8 CAP9 CAP10 CAP11 CAP12 CAP13 CAP14 CAP15
+ VDD VSS
XF0 CAP0 CAPN0 CLK Q0 VDD VDD VSS sg13g2_dfrbp_1
XF1 CAP1 CAPN1 CLK Q1 VDD VDD VSS sg13g2_dfrbp_1
XF2 CAP2 CAPN2 CLK Q2 VDD VDD VSS sg13g2_dfrbp_1
XF3 CAP3 CAPN3 CLK Q3 VDD VDD VSS sg13g2_dfrbp_1
XF4 CAP4 CAPN4 CLK Q4 VDD VDD VSS sg13g2_dfrbp_1
XF5 CAP5 CAPN5 CLK Q5 VDD VDD VSS sg13g2_dfrbp_1
XF6 CAP6 CAPN6 CLK Q6 VDD VDD VSS sg13g2_dfrbp_1
XF7 CAP7 CAPN7 CLK Q7 VDD VDD VSS sg13g2_dfrbp_1
XF8 CAP8 CAPN8 CLK Q8 VDD VDD VSS sg13g2_dfrbp_1
XF9 CAP9 CAPN9 CLK Q9 VDD VDD VSS sg13g2_dfrbp_1
XF10 CAP10 CAPN10 CLK Q10 VDD VDD VSS sg13g2_dfrbp_1
XF11 CAP11 CAPN11 CLK Q11 VDD VDD VSS sg13g2_dfrbp_1
XF12 CAP12 CAPN12 CLK Q12 VDD VDD VSS sg13g2_dfrbp_1
XF13 CAP13 CAPN13 CLK Q13 VDD VDD VSS sg13g2_dfrbp_1
XF14 CAP14 CAPN14 CLK Q14 VDD VDD VSS sg13g2_dfrbp_1
XF15 CAP15 CAPN15 CLK Q15 VDD VDD VSS sg13g2_dfrbp_1
.ends
