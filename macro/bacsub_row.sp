* bacsub row level
.subckt bacsub_row CLK RST_N EN WE CAL
+ A0 A1 A2 A3 A4 A5 A6
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CAL_DONE CODE0 CODE1 CODE2 CODE3 VDD VDD_ARRAY VDD_REPLICA VDD_MBIAS VSS

* supply branches
* The columns, the replica and mbias take their own supply pins so that a bench can meter
* each branch; the macro ties them to VDD. VDD feeds the periphery, clock and row drivers.

* access periphery
XPER CLK RST_N EN WE CAL REP_Q
+ A0 A1 A2 A3 A4 A5 A6
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PAR0 PAR1 PAR2 PAR3 PAW0 PAW1 PAW2 PAW3 PB0 PB1 PB2 PB3
+ PC0 PC1 PC2 PC3 PC4 PC5 PC6 PC7
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ CMPB0 CMPB1 CMPB2 CMPB3 CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB AZ CLAMP PARK
+ CAL_DONE CODE0 CODE1 CODE2 CODE3 VDD VSS bacsub_periph

* row decoder: rows 0 and 127 real, the other rows as gate load
XROW0 PAR0 PAW0 PB0 PC0 RWL0 WWL0 VDD VSS bacsub_rowdrv
XROW127 PAR3 PAW3 PB3 PC7 RWL127 WWL127 VDD VSS bacsub_rowdrv
* one load a line group; lines of rows 0 and 127 carry one real row each
XLOADR000 PAR0 PB0 PC0 VDD VSS bacsub_rowload
XLOADW000 PAW0 PB0 PC0 VDD VSS bacsub_rowload
XLOADR337 PAR3 PB3 PC7 VDD VSS bacsub_rowload
XLOADW337 PAW3 PB3 PC7 VDD VSS bacsub_rowload
XLOADR111 PAR1 PB1 PC1 VDD VSS bacsub_rowload
XLOADW111 PAW1 PB1 PC1 VDD VSS bacsub_rowload
XLOADR222 PAR2 PB2 PC2 VDD VSS bacsub_rowload
XLOADW222 PAW2 PB2 PC2 VDD VSS bacsub_rowload
* PC3 to PC6 carry no real row: two loads each, PA and PB inputs parked
XLOADC3R VSS VSS PC3 VDD VSS bacsub_rowload
XLOADC3W VSS VSS PC3 VDD VSS bacsub_rowload
XLOADC4R VSS VSS PC4 VDD VSS bacsub_rowload
XLOADC4W VSS VSS PC4 VDD VSS bacsub_rowload
XLOADC5R VSS VSS PC5 VDD VSS bacsub_rowload
XLOADC5W VSS VSS PC5 VDD VSS bacsub_rowload
XLOADC6R VSS VSS PC6 VDD VSS bacsub_rowload
XLOADC6W VSS VSS PC6 VDD VSS bacsub_rowload

* critical column on the slice, with the replica's own bank lines; the other 126 rows
* of every column are lumped cells
XCOL0 WWL0 RWL0 WWL127 RWL127 DQ0 CMPB0 CMPB1 CMPB2 CMPB3
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS CLAMP PARK Q0 RBLR VDD_ARRAY VSS bacsub_column_critical

* ordinary columns
XCOL1 WWL0 RWL0 WWL127 RWL127 DQ1 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q1 VDD_ARRAY VSS bacsub_column
XCOL2 WWL0 RWL0 WWL127 RWL127 DQ2 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q2 VDD_ARRAY VSS bacsub_column
XCOL3 WWL0 RWL0 WWL127 RWL127 DQ3 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q3 VDD_ARRAY VSS bacsub_column
XCOL4 WWL0 RWL0 WWL127 RWL127 DQ4 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q4 VDD_ARRAY VSS bacsub_column
XCOL5 WWL0 RWL0 WWL127 RWL127 DQ5 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q5 VDD_ARRAY VSS bacsub_column
XCOL6 WWL0 RWL0 WWL127 RWL127 DQ6 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q6 VDD_ARRAY VSS bacsub_column
XCOL7 WWL0 RWL0 WWL127 RWL127 DQ7 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q7 VDD_ARRAY VSS bacsub_column
XCOL8 WWL0 RWL0 WWL127 RWL127 DQ8 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q8 VDD_ARRAY VSS bacsub_column
XCOL9 WWL0 RWL0 WWL127 RWL127 DQ9 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q9 VDD_ARRAY VSS bacsub_column
XCOL10 WWL0 RWL0 WWL127 RWL127 DQ10 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q10 VDD_ARRAY VSS bacsub_column
XCOL11 WWL0 RWL0 WWL127 RWL127 DQ11 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q11 VDD_ARRAY VSS bacsub_column
XCOL12 WWL0 RWL0 WWL127 RWL127 DQ12 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q12 VDD_ARRAY VSS bacsub_column
XCOL13 WWL0 RWL0 WWL127 RWL127 DQ13 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q13 VDD_ARRAY VSS bacsub_column
XCOL14 WWL0 RWL0 WWL127 RWL127 DQ14 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q14 VDD_ARRAY VSS bacsub_column
XCOL15 WWL0 RWL0 WWL127 RWL127 DQ15 CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS CLAMP Q15 VDD_ARRAY VSS bacsub_column

* replica bitline and margin bias
XREP RBLR AZ REP_Q VDD_REPLICA VSS bacsub_replica
* mbias stays on: its gate node holds about 100 fF, which a gated stack would
* take hundreds of ns to pull down at ss_cold at the start of every read
XMB MBIAS VDD_MBIAS VDD_MBIAS VSS bacsub_mbias

* wire loads
CRWL0 RWL0 VSS {c_wordline}
CRWL127 RWL127 VSS {c_wordline}
CWWL0 WWL0 VSS {c_wordline}
CWWL127 WWL127 VSS {c_wordline}
CPAR0 PAR0 VSS {c_predecode}
CPAR1 PAR1 VSS {c_predecode}
CPAR2 PAR2 VSS {c_predecode}
CPAR3 PAR3 VSS {c_predecode}
CPAW0 PAW0 VSS {c_predecode}
CPAW1 PAW1 VSS {c_predecode}
CPAW2 PAW2 VSS {c_predecode}
CPAW3 PAW3 VSS {c_predecode}
CPB0 PB0 VSS {c_predecode}
CPB1 PB1 VSS {c_predecode}
CPB2 PB2 VSS {c_predecode}
CPB3 PB3 VSS {c_predecode}
CPC0 PC0 VSS {c_predecode}
CPC1 PC1 VSS {c_predecode}
CPC2 PC2 VSS {c_predecode}
CPC3 PC3 VSS {c_predecode}
CPC4 PC4 VSS {c_predecode}
CPC5 PC5 VSS {c_predecode}
CPC6 PC6 VSS {c_predecode}
CPC7 PC7 VSS {c_predecode}
CCMPB0 CMPB0 VSS {c_wordline}
CCMPB1 CMPB1 VSS {c_wordline}
CCMPB2 CMPB2 VSS {c_wordline}
CCMPB3 CMPB3 VSS {c_wordline}
CMRG_ENB MRG_ENB VSS {c_wordline}
CCLAMP CLAMP VSS {c_wordline}
CMBIAS MBIAS VSS {c_wordline}
CDQ0 DQ0 VSS {c_wordline}
CDQ1 DQ1 VSS {c_wordline}
CDQ2 DQ2 VSS {c_wordline}
CDQ3 DQ3 VSS {c_wordline}
CDQ4 DQ4 VSS {c_wordline}
CDQ5 DQ5 VSS {c_wordline}
CDQ6 DQ6 VSS {c_wordline}
CDQ7 DQ7 VSS {c_wordline}
CDQ8 DQ8 VSS {c_wordline}
CDQ9 DQ9 VSS {c_wordline}
CDQ10 DQ10 VSS {c_wordline}
CDQ11 DQ11 VSS {c_wordline}
CDQ12 DQ12 VSS {c_wordline}
CDQ13 DQ13 VSS {c_wordline}
CDQ14 DQ14 VSS {c_wordline}
CDQ15 DQ15 VSS {c_wordline}
.ends
