bacsub_slice
.subckt bacsub_slice WWL0 RWL0 WWL127 RWL127 WBL WBLB RBL Q RBLR
+ CMPB0 CMPB1 CMPB2 CMPB3 CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS CLAMP PARK VDD VSS
* eight cells of the critical column, rows 0 and 127 at the ends
XC0 WWL0 RWL0 WBL WBLB RBL VDD VSS bacsub_cell
XC1 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC2 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC3 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC4 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC5 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC6 VSS VSS WBL WBLB RBL VDD VSS bacsub_cell
XC7 WWL127 RWL127 WBL WBLB RBL VDD VSS bacsub_cell

* eight replica stacks in the replica column beside them, same orientation; one stack a
* cell pitch, each with its own middle node as drawn
XRA0 RBLR VSS RMID0 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD0 RMID0 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA1 RBLR VSS RMID1 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD1 RMID1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA2 RBLR VSS RMID2 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD2 RMID2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA3 RBLR VSS RMID3 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD3 RMID3 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA4 RBLR VSS RMID4 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD4 RMID4 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA5 RBLR VSS RMID5 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD5 RMID5 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA6 RBLR VSS RMID6 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD6 RMID6 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XRA7 RBLR VSS RMID7 VSS sg13_lv_nmos w=0.3u l=0.3u
XRD7 RMID7 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u

* column bank, and the replica bank with its margin device held off
XBC CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS RBL VDD VSS bacsub_cmp
XBR CMPBR0 CMPBR1 CMPBR2 CMPBR3 VDD MBIAS RBLR VDD VSS bacsub_cmp

* column sense amplifier and its write-phase clamp
XSA RBL XS Q CLAMP VDD VSS bacsub_sa

* the replica's copy of the clamp, off during a search so that the trim sees its leakage,
* on while the search is idle to park RBLR at VSS
XCLAMP_R RBLR PARK VSS VSS sg13_lv_nmos w=0.3u l=0.3u
.ends
