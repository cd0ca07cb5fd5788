bacsub_sa
.subckt bacsub_sa RBL X Q VDD VSS
* skewed input stage, trip 0.13 to 0.21 V over the corners, so a rising RBL is seen early
* widths 4x the minimum ratio: near the trip it has only nA, and X must swing fast at ss_cold
XP1 X RBL VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XN1 X RBL VSS VSS sg13_lv_nmos w=1.2u l=0.3u
* output stage, light so X stays a small node; drives one flop input
XP2 Q X VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN2 Q X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
