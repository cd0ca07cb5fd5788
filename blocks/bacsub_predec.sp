Row predecoder
.subckt bacsub_predec A0 A1 A2 A3 A4 A5 A6 RE WE_PH
+ PAR0 PAR1 PAR2 PAR3 PAW0 PAW1 PAW2 PAW3 PB0 PB1 PB2 PB3
+ PC0 PC1 PC2 PC3 PC4 PC5 PC6 PC7 VDD VSS

* input inverter pairs, one small gate on each pin
XN_A0_N A0_N A0 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ small pin load; trips at 0.21 V at tt
XP_A0_N A0_N A0 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ 6x the N: about matched drive at tt
XN_A0_BUF A0_BUF A0_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ 4 NAND gates + wire, about 30 fF
XP_A0_BUF A0_BUF A0_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ P/N = 3, the root of the ss_cold drive ratio
XN_A1_N A1_N A1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_A1_N A1_N A1 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A1_BUF A1_BUF A1_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_A1_BUF A1_BUF A1_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A2_N A2_N A2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_A2_N A2_N A2 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A2_BUF A2_BUF A2_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_A2_BUF A2_BUF A2_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A3_N A3_N A3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_A3_N A3_N A3 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A3_BUF A3_BUF A3_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_A3_BUF A3_BUF A3_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A4_N A4_N A4 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_A4_N A4_N A4 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A4_BUF A4_BUF A4_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_A4_BUF A4_BUF A4_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A5_N A5_N A5 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_A5_N A5_N A5 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A5_BUF A5_BUF A5_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_A5_BUF A5_BUF A5_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A6_N A6_N A6 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_A6_N A6_N A6 VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_A6_BUF A6_BUF A6_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_A6_BUF A6_BUF A6_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_RE_N RE_N RE VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_RE_N RE_N RE VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_RE_BUF RE_BUF RE_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_RE_BUF RE_BUF RE_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_WE_PH_N WE_PH_N WE_PH VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ as A0
XP_WE_PH_N WE_PH_N WE_PH VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0
XN_WE_PH_BUF WE_PH_BUF WE_PH_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as A0
XP_WE_PH_BUF WE_PH_BUF WE_PH_N VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ as A0

* A1:A0 and RE, RE at the foot of the stack since it settles first
* PAR0
XN_PAR0_1 PAR0_N A1_N PAR0_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ 3 in series into the 24 fF driver gate
XN_PAR0_2 PAR0_STACK1 A0_N PAR0_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as the top N
XN_PAR0_3 PAR0_STACK2 RE_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as the top N
XP_PAR0_1 PAR0_N A1_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ one P pulls the output up: about 15 ns at ss_cold
XP_PAR0_2 PAR0_N A0_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as the first P
XP_PAR0_3 PAR0_N RE_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as the first P
XN_PAR0 PAR0 PAR0_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ line falls in 11 ns at ss_cold: closes the old row
XP_PAR0 PAR0 PAR0_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ 32 NAND3 gates + 46 fF wire, about 150 fF: 20 ns at ss_cold
* PAR1
XN_PAR1_1 PAR1_N A1_N PAR1_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAR1_2 PAR1_STACK1 A0_BUF PAR1_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAR1_3 PAR1_STACK2 RE_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAR1_1 PAR1_N A1_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAR1_2 PAR1_N A0_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAR1_3 PAR1_N RE_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAR1 PAR1 PAR1_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAR1 PAR1 PAR1_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0
* PAR2
XN_PAR2_1 PAR2_N A1_BUF PAR2_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAR2_2 PAR2_STACK1 A0_N PAR2_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAR2_3 PAR2_STACK2 RE_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAR2_1 PAR2_N A1_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAR2_2 PAR2_N A0_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAR2_3 PAR2_N RE_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAR2 PAR2 PAR2_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAR2 PAR2 PAR2_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0
* PAR3
XN_PAR3_1 PAR3_N A1_BUF PAR3_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAR3_2 PAR3_STACK1 A0_BUF PAR3_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAR3_3 PAR3_STACK2 RE_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAR3_1 PAR3_N A1_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAR3_2 PAR3_N A0_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAR3_3 PAR3_N RE_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAR3 PAR3 PAR3_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAR3 PAR3 PAR3_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0

* A1:A0 and WE_PH, WE_PH on top of the stack since it switches last
* PAW0
XN_PAW0_1 PAW0_N WE_PH_BUF PAW0_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW0_2 PAW0_STACK1 A1_N PAW0_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW0_3 PAW0_STACK2 A0_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAW0_1 PAW0_N WE_PH_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW0_2 PAW0_N A1_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW0_3 PAW0_N A0_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAW0 PAW0 PAW0_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAW0 PAW0 PAW0_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0
* PAW1
XN_PAW1_1 PAW1_N WE_PH_BUF PAW1_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW1_2 PAW1_STACK1 A1_N PAW1_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW1_3 PAW1_STACK2 A0_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAW1_1 PAW1_N WE_PH_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW1_2 PAW1_N A1_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW1_3 PAW1_N A0_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAW1 PAW1 PAW1_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAW1 PAW1 PAW1_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0
* PAW2
XN_PAW2_1 PAW2_N WE_PH_BUF PAW2_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW2_2 PAW2_STACK1 A1_BUF PAW2_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW2_3 PAW2_STACK2 A0_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAW2_1 PAW2_N WE_PH_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW2_2 PAW2_N A1_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW2_3 PAW2_N A0_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAW2 PAW2 PAW2_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAW2 PAW2 PAW2_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0
* PAW3
XN_PAW3_1 PAW3_N WE_PH_BUF PAW3_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW3_2 PAW3_STACK1 A1_BUF PAW3_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PAW3_3 PAW3_STACK2 A0_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PAW3_1 PAW3_N WE_PH_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW3_2 PAW3_N A1_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PAW3_3 PAW3_N A0_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PAW3 PAW3 PAW3_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PAW3 PAW3 PAW3_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PAR0

* A3:A2
* PB0
XN_PB0_1 PB0_N A3_N PB0_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ 2 in series, else as PAR0
XN_PB0_2 PB0_STACK1 A2_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as the top N
XP_PB0_1 PB0_N A3_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PB0_2 PB0_N A2_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PB0 PB0 PB0_N VSS VSS sg13_lv_nmos w=3u l=0.3u ng=3 $ scaled with the P
XP_PB0 PB0 PB0_N VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 $ 64 NAND3 gates (read and write) + 46 fF wire, about 240 fF
* PB1
XN_PB1_1 PB1_N A3_N PB1_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PB0
XN_PB1_2 PB1_STACK1 A2_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PB0
XP_PB1_1 PB1_N A3_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PB0
XP_PB1_2 PB1_N A2_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PB0
XN_PB1 PB1 PB1_N VSS VSS sg13_lv_nmos w=3u l=0.3u ng=3 $ as PB0
XP_PB1 PB1 PB1_N VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 $ as PB0
* PB2
XN_PB2_1 PB2_N A3_BUF PB2_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PB0
XN_PB2_2 PB2_STACK1 A2_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PB0
XP_PB2_1 PB2_N A3_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PB0
XP_PB2_2 PB2_N A2_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PB0
XN_PB2 PB2 PB2_N VSS VSS sg13_lv_nmos w=3u l=0.3u ng=3 $ as PB0
XP_PB2 PB2 PB2_N VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 $ as PB0
* PB3
XN_PB3_1 PB3_N A3_BUF PB3_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PB0
XN_PB3_2 PB3_STACK1 A2_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PB0
XP_PB3_1 PB3_N A3_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PB0
XP_PB3_2 PB3_N A2_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PB0
XN_PB3 PB3 PB3_N VSS VSS sg13_lv_nmos w=3u l=0.3u ng=3 $ as PB0
XP_PB3 PB3 PB3_N VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 $ as PB0

* A6:A4
* PC0
XN_PC0_1 PC0_N A6_N PC0_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC0_2 PC0_STACK1 A5_N PC0_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC0_3 PC0_STACK2 A4_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC0_1 PC0_N A6_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC0_2 PC0_N A5_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC0_3 PC0_N A4_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC0 PC0 PC0_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PAR0
XP_PC0 PC0 PC0_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ 16 rows, 32 NAND3 gates + 46 fF wire to the far block
* PC1
XN_PC1_1 PC1_N A6_N PC1_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC1_2 PC1_STACK1 A5_N PC1_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC1_3 PC1_STACK2 A4_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC1_1 PC1_N A6_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC1_2 PC1_N A5_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC1_3 PC1_N A4_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC1 PC1 PC1_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC1 PC1 PC1_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
* PC2
XN_PC2_1 PC2_N A6_N PC2_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC2_2 PC2_STACK1 A5_BUF PC2_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC2_3 PC2_STACK2 A4_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC2_1 PC2_N A6_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC2_2 PC2_N A5_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC2_3 PC2_N A4_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC2 PC2 PC2_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC2 PC2 PC2_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
* PC3
XN_PC3_1 PC3_N A6_N PC3_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC3_2 PC3_STACK1 A5_BUF PC3_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC3_3 PC3_STACK2 A4_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC3_1 PC3_N A6_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC3_2 PC3_N A5_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC3_3 PC3_N A4_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC3 PC3 PC3_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC3 PC3 PC3_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
* PC4
XN_PC4_1 PC4_N A6_BUF PC4_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC4_2 PC4_STACK1 A5_N PC4_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC4_3 PC4_STACK2 A4_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC4_1 PC4_N A6_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC4_2 PC4_N A5_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC4_3 PC4_N A4_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC4 PC4 PC4_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC4 PC4 PC4_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
* PC5
XN_PC5_1 PC5_N A6_BUF PC5_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC5_2 PC5_STACK1 A5_N PC5_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC5_3 PC5_STACK2 A4_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC5_1 PC5_N A6_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC5_2 PC5_N A5_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC5_3 PC5_N A4_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC5 PC5 PC5_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC5 PC5 PC5_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
* PC6
XN_PC6_1 PC6_N A6_BUF PC6_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC6_2 PC6_STACK1 A5_BUF PC6_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC6_3 PC6_STACK2 A4_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC6_1 PC6_N A6_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC6_2 PC6_N A5_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC6_3 PC6_N A4_N VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC6 PC6 PC6_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC6 PC6 PC6_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
* PC7
XN_PC7_1 PC7_N A6_BUF PC7_STACK1 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC7_2 PC7_STACK1 A5_BUF PC7_STACK2 VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XN_PC7_3 PC7_STACK2 A4_BUF VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as PAR0
XP_PC7_1 PC7_N A6_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC7_2 PC7_N A5_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XP_PC7_3 PC7_N A4_BUF VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ as PAR0
XN_PC7 PC7 PC7_N VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as PC0
XP_PC7 PC7 PC7_N VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 $ as PC0
.ends
