Bank line drivers
.subckt bacsub_linedrv CODE0 CODE1 CODE2 CODE3 RE CMPB0 CMPB1 CMPB2 CMPB3 MRG_ENB VDD VSS

* CMPB3, 128 code units + wire, about 2.5 pF
XN_C3_NAND1 C3_1 CODE3 C3_STACK VSS sg13_lv_nmos w=1u l=0.3u $ L 0.3: most N drive per gate area at 0.45 V
XN_C3_NAND2 C3_STACK RE VSS VSS sg13_lv_nmos w=1u l=0.3u $ RE next to VSS; 4 fF of RE load a line
XP_C3_NAND1 C3_1 CODE3 VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ L 0.2: most P drive per gate area at ss_cold
XP_C3_NAND2 C3_1 RE VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as the other P
XN_C3_2 C3_2 C3_1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ P/N = 4.8, the ss_cold drive ratio halved
XP_C3_2 C3_2 C3_1 VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ as N
XN_C3_3 C3_3 C3_2 VSS VSS sg13_lv_nmos w=1.8u l=0.3u $ taper of 3.6 a stage, P/N = 4 from here
XP_C3_3 C3_3 C3_2 VDD VDD sg13_lv_pmos w=7.2u l=0.2u ng=2 $ as N
XN_C3_4 C3_4 C3_3 VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 $ as C3_3
XP_C3_4 C3_4 C3_3 VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 $ as C3_3
XN_C3_5 CMPB3 C3_4 VSS VSS sg13_lv_nmos w=24u l=0.3u ng=6 $ line falls in 45 ns from RE at ss_cold
XP_C3_5 CMPB3 C3_4 VDD VDD sg13_lv_pmos w=96u l=0.2u ng=24 $ line rises in 50 ns from RE at ss_cold

* CMPB2, 64 units, half the CMPB3 driver
XN_C2_NAND1 C2_1 CODE2 C2_STACK VSS sg13_lv_nmos w=1u l=0.3u $ as CMPB3
XN_C2_NAND2 C2_STACK RE VSS VSS sg13_lv_nmos w=1u l=0.3u $ as CMPB3
XP_C2_NAND1 C2_1 CODE2 VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as CMPB3
XP_C2_NAND2 C2_1 RE VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as CMPB3
XN_C2_2 C2_2 C2_1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ as CMPB3
XP_C2_2 C2_2 C2_1 VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ as CMPB3
XN_C2_3 C2_3 C2_2 VSS VSS sg13_lv_nmos w=1.5u l=0.3u $ taper of 3
XP_C2_3 C2_3 C2_2 VDD VDD sg13_lv_pmos w=6u l=0.2u ng=2 $ as N
XN_C2_4 C2_4 C2_3 VSS VSS sg13_lv_nmos w=4u l=0.3u $ as C2_3
XP_C2_4 C2_4 C2_3 VDD VDD sg13_lv_pmos w=16u l=0.2u ng=4 $ as C2_3
XN_C2_5 CMPB2 C2_4 VSS VSS sg13_lv_nmos w=12u l=0.3u ng=3 $ half of CMPB3's
XP_C2_5 CMPB2 C2_4 VDD VDD sg13_lv_pmos w=48u l=0.2u ng=12 $ half of CMPB3's

* CMPB1, 32 units
XN_C1_NAND1 C1_1 CODE1 C1_STACK VSS sg13_lv_nmos w=1u l=0.3u $ as CMPB3
XN_C1_NAND2 C1_STACK RE VSS VSS sg13_lv_nmos w=1u l=0.3u $ as CMPB3
XP_C1_NAND1 C1_1 CODE1 VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as CMPB3
XP_C1_NAND2 C1_1 RE VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as CMPB3
XN_C1_2 C1_2 C1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ as CMPB3
XP_C1_2 C1_2 C1_1 VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ as CMPB3
XN_C1_3 C1_3 C1_2 VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ taper of 2.3
XP_C1_3 C1_3 C1_2 VDD VDD sg13_lv_pmos w=4.8u l=0.2u $ as N
XN_C1_4 C1_4 C1_3 VSS VSS sg13_lv_nmos w=2.5u l=0.3u $ as C1_3
XP_C1_4 C1_4 C1_3 VDD VDD sg13_lv_pmos w=10u l=0.2u ng=3 $ as C1_3
XN_C1_5 CMPB1 C1_4 VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 $ a quarter of CMPB3's
XP_C1_5 CMPB1 C1_4 VDD VDD sg13_lv_pmos w=24u l=0.2u ng=6 $ a quarter of CMPB3's

* CMPB0, 16 units
XN_C0_NAND1 C0_1 CODE0 C0_STACK VSS sg13_lv_nmos w=1u l=0.3u $ as CMPB3
XN_C0_NAND2 C0_STACK RE VSS VSS sg13_lv_nmos w=1u l=0.3u $ as CMPB3
XP_C0_NAND1 C0_1 CODE0 VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as CMPB3
XP_C0_NAND2 C0_1 RE VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as CMPB3
XN_C0_2 C0_2 C0_1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ as CMPB3
XP_C0_2 C0_2 C0_1 VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ as CMPB3
XN_C0_3 C0_3 C0_2 VSS VSS sg13_lv_nmos w=0.9u l=0.3u $ taper of 1.8
XP_C0_3 C0_3 C0_2 VDD VDD sg13_lv_pmos w=3.6u l=0.2u $ as N
XN_C0_4 C0_4 C0_3 VSS VSS sg13_lv_nmos w=1.6u l=0.3u $ as C0_3
XP_C0_4 C0_4 C0_3 VDD VDD sg13_lv_pmos w=6.4u l=0.2u ng=2 $ as C0_3
XN_C0_5 CMPB0 C0_4 VSS VSS sg13_lv_nmos w=3u l=0.3u $ an eighth of CMPB3's
XP_C0_5 CMPB0 C0_4 VDD VDD sg13_lv_pmos w=12u l=0.2u ng=3 $ an eighth of CMPB3's

* MRG_ENB, 16 margin switches (16 um2 of gate), five inverters so that it is not RE
XN_M_1 M_1 RE VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ RE load near one NAND input
XP_M_1 M_1 RE VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ as N
XN_M_2 M_2 M_1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u $ as CMPB3
XP_M_2 M_2 M_1 VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ as CMPB3
XN_M_3 M_3 M_2 VSS VSS sg13_lv_nmos w=0.8u l=0.3u $ taper of 1.7
XP_M_3 M_3 M_2 VDD VDD sg13_lv_pmos w=3.2u l=0.2u $ as N
XN_M_4 M_4 M_3 VSS VSS sg13_lv_nmos w=1.3u l=0.3u $ as M_3
XP_M_4 M_4 M_3 VDD VDD sg13_lv_pmos w=5.2u l=0.2u ng=2 $ as M_3
XN_M_5 MRG_ENB M_4 VSS VSS sg13_lv_nmos w=2.2u l=0.3u $ two thirds of CMPB0's
XP_M_5 MRG_ENB M_4 VDD VDD sg13_lv_pmos w=8.8u l=0.2u ng=2 $ two thirds of CMPB0's
.ends
