* bacsub columns
* one ordinary column: rows 0 and 127 real, the other 126 rows lumped
.subckt bacsub_column WWL0 RWL0 WWL127 RWL127 D CMPB0 CMPB1 CMPB2 CMPB3
+ MRG_ENB MBIAS Q VDD VSS
XW D WBL WBLB VDD VSS bacsub_wdrv
XC0 WWL0 RWL0 WBL WBLB RBL VDD VSS bacsub_cell
XC127 WWL127 RWL127 WBL WBLB RBL VDD VSS bacsub_cell
XCL VSS VSS WBL WBLB RBL VDD VSS bacsub_cell n=126
XB CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS RBL VDD VSS bacsub_cmp
XSA RBL XS Q VDD VSS bacsub_sa

* wire loads
CRBL RBL VSS {c_bitline}
CWBL WBL VSS {c_bitline}
CWBLB WBLB VSS {c_bitline}
.ends

* the critical column, built on the slice; the replica's bitline runs beside it
.subckt bacsub_column_critical WWL0 RWL0 WWL127 RWL127 D CMPB0 CMPB1 CMPB2 CMPB3
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS Q RBLR VDD VSS
XW D WBL WBLB VDD VSS bacsub_wdrv
XS WWL0 RWL0 WWL127 RWL127 WBL WBLB RBL Q RBLR CMPB0 CMPB1 CMPB2 CMPB3
+ CMPBR0 CMPBR1 CMPBR2 CMPBR3 MRG_ENB MBIAS VDD VSS bacsub_slice
XCL VSS VSS WBL WBLB RBL VDD VSS bacsub_cell n=120

* wire loads; the drawn slice's extraction carries its own share of each bitline
CRBL RBL VSS {c_bitline - c_bitline_slice}
CWBL WBL VSS {c_bitline - c_bitline_slice}
CWBLB WBLB VSS {c_bitline - c_bitline_slice}
CRBLR RBLR VSS {c_bitline - c_bitline_slice}
.ends
