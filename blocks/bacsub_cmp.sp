bacsub_cmp
.subckt bacsub_cmp CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB MBIAS RBL VDD VSS
* code units, binary weighted copies of one weak long-L PMOS
* The trim holds only while replica and column need the same code, so the leakage must
* sit mid-step at ff_hot and fs_hot alike. At W = 0.15 um the narrow PMOS loses a quarter
* of its fs_hot current against ff_hot, which put fs_hot at 4.8 LSB and ff_hot at 3.6.
* 0.3/7.5 um gives 79 nA at ff_hot and 29 nA at fs_hot near the SA trip, 1.5 LSB of
* leakage at both (code 2), and replica-to-column mismatch (up to 10.6 nA at ff_hot,
* 2 to 4 nA at fs_hot) stays within 0.15 LSB there. Between the two supply ends the
* leakage crosses a step edge, where the trim may leave up to one LSB either way
XU0 RBL CMPB0 VDD VDD sg13_lv_pmos w=0.3u l=7.5u m=1
XU1 RBL CMPB1 VDD VDD sg13_lv_pmos w=0.3u l=7.5u m=2
XU2 RBL CMPB2 VDD VDD sg13_lv_pmos w=0.3u l=7.5u m=4
XU3 RBL CMPB3 VDD VDD sg13_lv_pmos w=0.3u l=7.5u m=8

* margin current, 4 of the 56 units of the mbias diode
XM1 MS MBIAS VDD VDD sg13_lv_pmos w=1u l=0.5u m=4
* margin switch, copied in the mbias diode's branch; two fingers halve its drain on RBL
XS1 RBL MRG_ENB MS VDD sg13_lv_pmos w=2u l=0.5u ng=2
.ends
