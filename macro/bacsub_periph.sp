* bacsub access periphery: search logic, registers, clock, line drivers and predecoder
.subckt bacsub_periph CLK RST_N EN WE CAL REP_Q
+ A0 A1 A2 A3 A4 A5 A6
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PAR0 PAR1 PAR2 PAR3 PAW0 PAW1 PAW2 PAW3 PB0 PB1 PB2 PB3
+ PC0 PC1 PC2 PC3 PC4 PC5 PC6 PC7
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ CMPB0 CMPB1 CMPB2 CMPB3 CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB AZ CLAMP PARK
+ CAL_DONE CODE0 CODE1 CODE2 CODE3 VDD VSS

* calibration search, synthesized to kit stdcells; it gates EN and WE with READY
XCTRL CLK RST_N EN WE CAL REP_Q RD_NEXT WR_NEXT AZ PARK CAL_DONE
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 CODE0 CODE1 CODE2 CODE3 VDD VSS bacsub_ctrl

* clock and write phase
XCLK CLK WR_Q CLKI CLKIB WE_PH CLAMP WR_EN WR_ENB VDD VSS bacsub_clkdrv

* command registers, cleared by RST_N
XRE CLKI CLKIB RD_NEXT RST_N RE VDD VSS bacsub_dffr
XWR CLKI CLKIB WR_NEXT RST_N WR_Q VDD VSS bacsub_dffr

* address registers
XA0 CLKI CLKIB A0 AQ0 VDD VSS bacsub_dff
XA1 CLKI CLKIB A1 AQ1 VDD VSS bacsub_dff
XA2 CLKI CLKIB A2 AQ2 VDD VSS bacsub_dff
XA3 CLKI CLKIB A3 AQ3 VDD VSS bacsub_dff
XA4 CLKI CLKIB A4 AQ4 VDD VSS bacsub_dff
XA5 CLKI CLKIB A5 AQ5 VDD VSS bacsub_dff
XA6 CLKI CLKIB A6 AQ6 VDD VSS bacsub_dff

* write data: register, then a latch open while CLK is low in a write cycle
XD0 CLKI CLKIB D0 DR0 VDD VSS bacsub_dff
XD1 CLKI CLKIB D1 DR1 VDD VSS bacsub_dff
XD2 CLKI CLKIB D2 DR2 VDD VSS bacsub_dff
XD3 CLKI CLKIB D3 DR3 VDD VSS bacsub_dff
XD4 CLKI CLKIB D4 DR4 VDD VSS bacsub_dff
XD5 CLKI CLKIB D5 DR5 VDD VSS bacsub_dff
XD6 CLKI CLKIB D6 DR6 VDD VSS bacsub_dff
XD7 CLKI CLKIB D7 DR7 VDD VSS bacsub_dff
XD8 CLKI CLKIB D8 DR8 VDD VSS bacsub_dff
XD9 CLKI CLKIB D9 DR9 VDD VSS bacsub_dff
XD10 CLKI CLKIB D10 DR10 VDD VSS bacsub_dff
XD11 CLKI CLKIB D11 DR11 VDD VSS bacsub_dff
XD12 CLKI CLKIB D12 DR12 VDD VSS bacsub_dff
XD13 CLKI CLKIB D13 DR13 VDD VSS bacsub_dff
XD14 CLKI CLKIB D14 DR14 VDD VSS bacsub_dff
XD15 CLKI CLKIB D15 DR15 VDD VSS bacsub_dff
XL0 CLKI CLKIB WR_EN WR_ENB DR0 DQ0 VDD VSS bacsub_latch
XL1 CLKI CLKIB WR_EN WR_ENB DR1 DQ1 VDD VSS bacsub_latch
XL2 CLKI CLKIB WR_EN WR_ENB DR2 DQ2 VDD VSS bacsub_latch
XL3 CLKI CLKIB WR_EN WR_ENB DR3 DQ3 VDD VSS bacsub_latch
XL4 CLKI CLKIB WR_EN WR_ENB DR4 DQ4 VDD VSS bacsub_latch
XL5 CLKI CLKIB WR_EN WR_ENB DR5 DQ5 VDD VSS bacsub_latch
XL6 CLKI CLKIB WR_EN WR_ENB DR6 DQ6 VDD VSS bacsub_latch
XL7 CLKI CLKIB WR_EN WR_ENB DR7 DQ7 VDD VSS bacsub_latch
XL8 CLKI CLKIB WR_EN WR_ENB DR8 DQ8 VDD VSS bacsub_latch
XL9 CLKI CLKIB WR_EN WR_ENB DR9 DQ9 VDD VSS bacsub_latch
XL10 CLKI CLKIB WR_EN WR_ENB DR10 DQ10 VDD VSS bacsub_latch
XL11 CLKI CLKIB WR_EN WR_ENB DR11 DQ11 VDD VSS bacsub_latch
XL12 CLKI CLKIB WR_EN WR_ENB DR12 DQ12 VDD VSS bacsub_latch
XL13 CLKI CLKIB WR_EN WR_ENB DR13 DQ13 VDD VSS bacsub_latch
XL14 CLKI CLKIB WR_EN WR_ENB DR14 DQ14 VDD VSS bacsub_latch
XL15 CLKI CLKIB WR_EN WR_ENB DR15 DQ15 VDD VSS bacsub_latch

* array bank code and margin lines
XLINE CODE0 CODE1 CODE2 CODE3 RE CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB VDD VSS bacsub_linedrv

* row predecoder
XPRE AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 AQ6 RE WE_PH
+ PAR0 PAR1 PAR2 PAR3 PAW0 PAW1 PAW2 PAW3 PB0 PB1 PB2 PB3
+ PC0 PC1 PC2 PC3 PC4 PC5 PC6 PC7 VDD VSS bacsub_predec

* wire loads of the periphery's own lines
CCLKI CLKI VSS {c_clock}
CCLKIB CLKIB VSS {c_clock}
CWR_EN WR_EN VSS {c_clock}
CWR_ENB WR_ENB VSS {c_clock}
CWE_PH WE_PH VSS {c_periph}
CAZ AZ VSS {c_periph}
CPARK PARK VSS {c_periph}
CREP_Q REP_Q VSS {c_periph}
.ends
