Access register
.subckt bacsub_dff CLKI CLKIB D Q VDD VSS

* delay the input past the clock driver, 7.7 ns of hold margin at ff_hot 0.55 V
XN_DELAY1 DELAY1 D VSS VSS sg13_lv_nmos w=0.3u l=2u $ long L: 3x slower than L 0.3 at ff_hot, as fast at ss_cold
XP_DELAY1 DELAY1 D VDD VDD sg13_lv_pmos w=0.3u l=1u $ long L: 2.4x slower at ff_hot, 1.7x at ss_cold
XN_DELAY2 DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.3u l=2u $ as DELAY1
XP_DELAY2 DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as DELAY1
XN_DELAY3 DELAY3 DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=2u $ as DELAY1
XP_DELAY3 DELAY3 DELAY2 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as DELAY1
XN_DELAY4 D_IN DELAY3 VSS VSS sg13_lv_nmos w=0.3u l=2u $ as DELAY1
XP_DELAY4 D_IN DELAY3 VDD VDD sg13_lv_pmos w=0.3u l=1u $ as DELAY1

* master, open while CLK is low
XN_MASTER_PASS D_IN CLKIB MASTER VSS sg13_lv_nmos w=0.15u l=0.3u $ setup has hundreds of ns: least clock load
XP_MASTER_PASS D_IN CLKI MASTER VDD sg13_lv_pmos w=0.15u l=0.3u $ as the N
XN_MASTER_INV MASTER_B MASTER VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ drives the slave pass gate
XP_MASTER_INV MASTER_B MASTER VDD VDD sg13_lv_pmos w=1.8u l=0.3u $ P/N 3

* hold the master while CLK is high
XP_MASTER_HOLD MASTER_HOLD_P MASTER_B VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XP_MASTER_HOLD_CLK MASTER CLKIB MASTER_HOLD_P VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XN_MASTER_HOLD_CLK MASTER CLKI MASTER_HOLD_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum
XN_MASTER_HOLD MASTER_HOLD_N MASTER_B VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum

* slave, open while CLK is high
XN_SLAVE_PASS MASTER_B CLKI SLAVE VSS sg13_lv_nmos w=0.45u l=0.3u $ into the 6 fF output gate
XP_SLAVE_PASS MASTER_B CLKIB SLAVE VDD sg13_lv_pmos w=0.9u l=0.3u $ P 2x the N

* hold the slave while CLK is low, off the output's load
XN_SLAVE_INV SLAVE_B SLAVE VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper loop only: minimum
XP_SLAVE_INV SLAVE_B SLAVE VDD VDD sg13_lv_pmos w=0.3u l=0.3u $ keeper loop only
XP_SLAVE_HOLD SLAVE_HOLD_P SLAVE_B VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XP_SLAVE_HOLD_CLK SLAVE CLKI SLAVE_HOLD_P VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XN_SLAVE_HOLD_CLK SLAVE CLKIB SLAVE_HOLD_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum
XN_SLAVE_HOLD SLAVE_HOLD_N SLAVE_B VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum

* drive a predecoder pair or a latch + 12 fF wire, about 20 fF
XN_OUT Q SLAVE VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ Q within 75 ns of CLK at ss_cold
XP_OUT Q SLAVE VDD VDD sg13_lv_pmos w=1.8u l=0.2u $ L 0.2: most P current per gate area
.ends
