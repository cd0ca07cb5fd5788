* bacsub calibration top: periphery, the two rows' drivers, critical column, replica

* A and D tie every address and data bit to one net
.subckt calib_top CLK RST_N EN WE CAL A D REP_Q AZ PARK RBLR
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 CMPB0 CMPB1 CMPB2 CMPB3 CAL_DONE CODE0 CODE1 CODE2 CODE3
+ VDD VSS
XPER CLK RST_N EN WE CAL REP_Q
+ A A A A A A A
+ D D D D D D D D D D D D D D D D
+ PAR0 PAR1 PAR2 PAR3 PAW0 PAW1 PAW2 PAW3 PB0 PB1 PB2 PB3
+ PC0 PC1 PC2 PC3 PC4 PC5 PC6 PC7
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ CMPB0 CMPB1 CMPB2 CMPB3 CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB AZ CLAMP PARK
+ CAL_DONE CODE0 CODE1 CODE2 CODE3 VDD VSS bacsub_periph
XROW0 PAR0 PAW0 PB0 PC0 RWL0 WWL0 VDD VSS bacsub_rowdrv
XROW127 PAR3 PAW3 PB3 PC7 RWL127 WWL127 VDD VSS bacsub_rowdrv
XLOADR000 PAR0 PB0 PC0 VDD VSS bacsub_rowload
XLOADW000 PAW0 PB0 PC0 VDD VSS bacsub_rowload
XLOADR337 PAR3 PB3 PC7 VDD VSS bacsub_rowload
XLOADW337 PAW3 PB3 PC7 VDD VSS bacsub_rowload
XCOL0 WWL0 RWL0 WWL127 RWL127 DQ0 CMPB0 CMPB1 CMPB2 CMPB3
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS CLAMP PARK Q0 RBLR VDD VSS bacsub_column_critical
XREP RBLR AZ REP_Q VDD VSS bacsub_replica
XMB MBIAS VDD VDD VSS bacsub_mbias

* the other 15 columns on the shared lines: one read gate (0.6 fF) or two write
* access gates (0.8 fF each) a column, estimated from their sizes
CRWL0 RWL0 VSS {c_wordline+15*0.6f}
CRWL127 RWL127 VSS {c_wordline+15*0.6f}
CWWL0 WWL0 VSS {c_wordline+30*0.8f}
CWWL127 WWL127 VSS {c_wordline+30*0.8f}
CPAR0 PAR0 VSS {c_predecode}
CPAR3 PAR3 VSS {c_predecode}
CPB0 PB0 VSS {c_predecode}
CPB3 PB3 VSS {c_predecode}
CPC0 PC0 VSS {c_predecode}
CPC7 PC7 VSS {c_predecode}
CMRG MRG_ENB VSS {c_wordline}
CCLAMP CLAMP VSS {c_wordline}
CMB MBIAS VSS {c_wordline}
.ends
