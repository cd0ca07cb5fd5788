Row driver
.subckt bacsub_rowdrv PAR PAW PB PC RWL WWL VDD VSS

* read select, PA on top of the stack
XN_READ1 READ_N PAR READ_STACK1 VSS sg13_lv_nmos w=0.6u l=0.3u $ L 0.3: most drive per gate area at 0.45 V
XN_READ2 READ_STACK1 PB READ_STACK2 VSS sg13_lv_nmos w=0.6u l=0.3u $ 3 in series into the 6 fF driver gate
XN_READ3 READ_STACK2 PC VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as READ2
XP_READ1 READ_N PAR VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ one P closes the old RWL; 3 fF an input on the lines
XP_READ2 READ_N PB VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ as READ1
XP_READ3 READ_N PC VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ as READ1

* read wordline, 16 RA gates + 12 fF wire, about 28 fF
XP_RWL RWL READ_N VDD VDD sg13_lv_pmos w=2u l=0.2u $ L 0.2: most P drive per area at ss_cold; 10-90% in 16 ns
XN_RWL RWL READ_N VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ 3x the P drive at ss_cold: old RWL closes in 8 ns

* write select, same NAND3 so that one rowload fits both
XN_WRITE1 WRITE_N PAW WRITE_STACK1 VSS sg13_lv_nmos w=0.6u l=0.3u $ as READ1
XN_WRITE2 WRITE_STACK1 PB WRITE_STACK2 VSS sg13_lv_nmos w=0.6u l=0.3u $ as READ2
XN_WRITE3 WRITE_STACK2 PC VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as READ2
XP_WRITE1 WRITE_N PAW VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ as READ1
XP_WRITE2 WRITE_N PB VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ as READ1
XP_WRITE3 WRITE_N PC VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ as READ1

* write wordline, 32 access gates + 12 fF wire, about 53 fF
XP_WWL WWL WRITE_N VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 $ 2x the RWL driver for 2x the load; 10-90% in 14 ns
XN_WWL WWL WRITE_N VSS VSS sg13_lv_nmos w=1u l=0.3u $ 2.3x the P drive at ss_cold: WWL closes in 7 ns
.ends
