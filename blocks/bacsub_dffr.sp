Access register with reset
.subckt bacsub_dffr CLKI CLKIB D RST_N Q VDD VSS

* delay the input past the clock driver, 7.7 ns of hold margin at ff_hot 0.55 V
XN_DELAY1 DELAY1 D VSS VSS sg13_lv_nmos w=0.3u l=2u $ long L: 3x slower than L 0.3 at ff_hot, as fast at ss_cold
XP_DELAY1 DELAY1 D VDD VDD sg13_lv_pmos w=0.3u l=1u $ long L: 2.4x slower at ff_hot, 1.7x at ss_cold
XN_DELAY2 DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.3u l=2u $ as DELAY1
XP_DELAY2 DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as DELAY1
XN_DELAY3 DELAY3 DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=2u $ as DELAY1
XP_DELAY3 DELAY3 DELAY2 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as DELAY1
XN_DELAY4 D_IN DELAY3 VSS VSS sg13_lv_nmos w=0.3u l=2u $ as DELAY1
XP_DELAY4 D_IN DELAY3 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as DELAY1

* master, open while CLK is low; RST_N low forces MASTER_B high
XN_MASTER_PASS D_IN CLKIB MASTER VSS sg13_lv_nmos w=0.15u l=0.3u $ setup has hundreds of ns: least clock load
XP_MASTER_PASS D_IN CLKI MASTER VDD sg13_lv_pmos w=0.15u l=0.3u $ as the N
XN_MASTER_NAND MASTER_B MASTER MASTER_NAND VSS sg13_lv_nmos w=1.2u l=0.3u $ 2x, two in series
XN_MASTER_RESET MASTER_NAND RST_N VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ as the upper N
XP_MASTER_NAND MASTER_B MASTER VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ feeds the wide slave pass gate
XP_MASTER_RESET MASTER_B RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ reset only: minimum

* hold the master while CLK is high
XP_MASTER_HOLD MASTER_HOLD_P MASTER_B VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XP_MASTER_HOLD_CLK MASTER CLKIB MASTER_HOLD_P VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XN_MASTER_HOLD_CLK MASTER CLKI MASTER_HOLD_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum
XN_MASTER_HOLD MASTER_HOLD_N MASTER_B VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum

* slave, open while CLK is high
XN_SLAVE_PASS MASTER_B CLKI SLAVE VSS sg13_lv_nmos w=0.9u l=0.3u $ into the 12 fF output gate; two registers only, so the clock load is small
XP_SLAVE_PASS MASTER_B CLKIB SLAVE VDD sg13_lv_pmos w=1.8u l=0.3u $ P 2x the N

* hold the slave while CLK is low, off the output's load; RST_N low forces SLAVE high
XN_SLAVE_INV SLAVE_B SLAVE VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper loop only: minimum
XP_SLAVE_INV SLAVE_B SLAVE VDD VDD sg13_lv_pmos w=0.3u l=0.3u $ keeper loop only
XP_SLAVE_HOLD SLAVE_HOLD_P SLAVE_B VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XP_SLAVE_RESET SLAVE_HOLD_P RST_N VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ reset only: minimum
XP_SLAVE_HOLD_CLK SLAVE CLKI SLAVE_HOLD_P VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XN_SLAVE_HOLD_CLK SLAVE CLKIB SLAVE_HOLD_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum
XN_SLAVE_HOLD SLAVE_HOLD_N SLAVE_B SLAVE_RESET_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum
XN_SLAVE_RESET SLAVE_RESET_N RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum

* drive RE's predecoder pair and line driver inputs, 40 fF
XN_OUT Q SLAVE VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ RE: Q within 75 ns of CLK at ss_cold
XP_OUT Q SLAVE VDD VDD sg13_lv_pmos w=5.4u l=0.2u ng=3 $ P/N 4.5; L 0.2: most P current per gate area
.ends
