* bacsub columns
* one ordinary column: rows 0 and 127 real, the other 126 rows lumped
.subckt bacsub_column WWL0 RWL0 WWL127 RWL127 D CMPB0 CMPB1 CMPB2 CMPB3
+ MRG_ENB MBIAS CLAMP Q VDD VSS
XW D WBL WBLB VDD VSS bacsub_wdrv
XC0 WWL0 RWL0 WBL WBLB RBL VDD VSS bacsub_cell
XC127 WWL127 RWL127 WBL WBLB RBL VDD VSS bacsub_cell
XCL VSS VSS WBL WBLB RBL VDD VSS bacsub_cell n=126
XB CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS RBL VDD VSS bacsub_cmp
XSA RBL XS Q CLAMP VDD VSS bacsub_sa

* wire loads; RBL couples to both write bitlines along the column
CRBL RBL VSS {c_bitline + c_bank_rbl - c_rbl_wbl - c_rbl_wblb}
CRBL_WBL RBL WBL {c_rbl_wbl}
CRBL_WBLB RBL WBLB {c_rbl_wblb}
CWBL WBL VSS {c_bitline - c_rbl_wbl}
CWBLB WBLB VSS {c_bitline - c_rbl_wblb}
CQ Q VSS {c_q}
.ends

* the critical column, built on the slice; the replica's bitline runs beside it
.subckt bacsub_column_critical WWL0 RWL0 WWL127 RWL127 D CMPB0 CMPB1 CMPB2 CMPB3
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS CLAMP PARK Q RBLR VDD VSS
XW D WBL WBLB VDD VSS bacsub_wdrv
XS WWL0 RWL0 WWL127 RWL127 WBL WBLB RBL Q RBLR CMPB0 CMPB1 CMPB2 CMPB3
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS CLAMP PARK VDD VSS bacsub_slice
XCL VSS VSS WBL WBLB RBL VDD VSS bacsub_cell n=120

* wire loads of the 120 rows not drawn; the drawn slice's extraction carries its own
* eight rows, its bank and its sense amplifier
CRBL RBL VSS {(c_bitline - c_bitline_slice)*(1 - (c_rbl_wbl + c_rbl_wblb)/c_bitline)}
CRBL_WBL RBL WBL {c_rbl_wbl*120/128}
CRBL_WBLB RBL WBLB {c_rbl_wblb*120/128}
CWBL WBL VSS {c_bitline - c_bitline_slice - c_rbl_wbl*120/128}
CWBLB WBLB VSS {c_bitline - c_bitline_slice - c_rbl_wblb*120/128}
CRBLR RBLR VSS {c_bitline - c_bitline_slice}
CQ Q VSS {c_q}
.ends
