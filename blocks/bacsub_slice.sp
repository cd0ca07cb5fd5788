bacsub_slice
.subckt bacsub_slice WWL0 RWL0 WWL127 RWL127 WBL WBLB RBL Q RBLR
+ CMPB0 CMPB1 CMPB2 CMPB3 CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS VDD VSS
* eight cells of the critical column, rows 0 and 127 at the ends
XC0 WWL0 RWL0 WBL WBLB RBL VDD VSS bacsub_cell
XC1 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC2 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC3 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC4 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC5 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC6 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC7 WWL127 RWL127 WBL WBLB RBL VDD VSS bacsub_cell

* eight replica stacks beside them, same orientation
XRA RBLR VSS RMID VSS sg13_lv_nmos w=0.3u l=0.3u m=8
XRD RMID VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u m=8

* column bank, and the replica bank with its margin device held off
XBC CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS RBL VDD VSS bacsub_cmp
XBR CMPBR0 CMPBR1 CMPBR2 CMPBR3 VDD MBIAS RBLR VDD VSS bacsub_cmp

* column sense amplifier
XSA RBL XS Q VDD VSS bacsub_sa
.ends
