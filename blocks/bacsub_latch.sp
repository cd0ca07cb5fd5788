Write data latch
.subckt bacsub_latch CLKI CLKIB WR_EN WR_ENB D Q VDD VSS

* invert the data ahead of the pass gates, so that only the output stage follows the clock
XN_IN D_B D VSS VSS sg13_lv_nmos w=0.9u l=0.3u $ settles in the high phase, then feeds the pass gate's current
XP_IN D_B D VDD VDD sg13_lv_pmos w=3.6u l=0.2u ng=2 $ P/N 4; L 0.2: most P current per gate area

* pass the data while CLK is low
* The clock gates sit on D_B and the enable gates on LATCH, so in a read cycle D_B moves
* only the node between them. WR_EN moves in the high phase, behind the shut clock gate.
XN_PASS D_B CLKIB PASS VSS sg13_lv_nmos w=0.6u l=0.3u $ into the 14 fF output gate; 16 latches load the clock
XP_PASS D_B CLKI PASS VDD sg13_lv_pmos w=1.8u l=0.3u $ P 3x the N: the rising LATCH set the pass time

* and only in a write cycle
XN_PASS_WR PASS WR_EN LATCH VSS sg13_lv_nmos w=1.2u l=0.3u $ 2x the clock gate: the pair passes at 2/3 of one gate's current, off the clock's load
XP_PASS_WR PASS WR_ENB LATCH VDD sg13_lv_pmos w=3.6u l=0.3u ng=2 $ as the N

* hold the data while the pass path is off: CLK high, or a read cycle
XN_INV LATCH_B LATCH VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper loop only: minimum
XP_INV LATCH_B LATCH VDD VDD sg13_lv_pmos w=0.3u l=0.3u $ keeper loop only
XP_HOLD HOLD_P LATCH_B VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XP_HOLD_CLK LATCH CLKIB HOLD_P VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum clock load
XP_HOLD_WR LATCH WR_EN HOLD_P VDD sg13_lv_pmos w=0.15u l=0.3u $ keeper: minimum
XN_HOLD_CLK LATCH CLKI HOLD_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum clock load
XN_HOLD_WR LATCH WR_ENB HOLD_N VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum
XN_HOLD HOLD_N LATCH_B VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ keeper: minimum

* drive the write driver, 3 um2 of gate + 12 fF wire, about 40 fF
XN_OUT Q LATCH VSS VSS sg13_lv_nmos w=2.4u l=0.3u ng=2 $ Q falls in 4 ns at ss_cold, once LATCH has risen
XP_OUT Q LATCH VDD VDD sg13_lv_pmos w=4.2u l=0.2u ng=2 $ P/N 1.75: LATCH falls fast through the N pass gate
.ends
