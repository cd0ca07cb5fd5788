bacsub_cmp
.subckt bacsub_cmp CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS RBL VDD VSS
* code units, binary weighted copies of one weak long-L PMOS
* LSB 33 nA at ff_hot near the SA trip, so 122 nA of replica leakage settles at code 4
XU0 RBL CMPB0 VDD VDD sg13_lv_pmos w=0.15u l=10u m=1
XU1 RBL CMPB1 VDD VDD sg13_lv_pmos w=0.15u l=10u m=2
XU2 RBL CMPB2 VDD VDD sg13_lv_pmos w=0.15u l=10u m=4
XU3 RBL CMPB3 VDD VDD sg13_lv_pmos w=0.15u l=10u m=8

* margin current, 4 of the 56 units of the mbias diode
XM1 MS MBIAS VDD VDD sg13_lv_pmos w=1u l=0.5u m=4
* margin switch, copied in the mbias diode's branch; two fingers halve its drain on RBL
XS1 RBL MRG_ENB MS VDD sg13_lv_pmos w=2u l=0.5u ng=2
.ends
