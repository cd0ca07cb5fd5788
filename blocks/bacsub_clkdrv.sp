Clock driver and write phase
.subckt bacsub_clkdrv CLK WR_Q CLKI CLKIB WE_PH CLAMP WR_EN WR_ENB VDD VSS

* receive CLK in two small gates; each 0.6 um2 more on the pin slows the buf_2 edge by 10 ns at ss_cold
* drive CLKIB in three stages, about 130 fF with the clock wire
XN_CLKIB1 CLKIB1 CLK VSS VSS sg13_lv_nmos w=0.4u l=0.5u $ L 0.5: most N current per gate area at Vgs 0.3 to 0.35 V, so it switches early on the slow pin edge
XP_CLKIB1 CLKIB1 CLK VDD VDD sg13_lv_pmos w=3.3u l=0.2u ng=2 $ L 0.2: most P current per gate area; wide, as the P waits for the pin to fall to 10%
XN_CLKIB2 CLKIB2 CLKIB1 VSS VSS sg13_lv_nmos w=1u l=0.3u $ fanout about 3
XP_CLKIB2 CLKIB2 CLKIB1 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=2 $ P/N 3
XN_CLKIB CLKIB CLKIB2 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=2 $ fanout about 3 in, 5 out
XP_CLKIB CLKIB CLKIB2 VDD VDD sg13_lv_pmos w=12u l=0.2u ng=4 $ P/N 4: the latches open on this rise

* drive CLKI in two stages, so that the phases cross within 2 ns at ss_cold
XN_CLKI1 CLKI1 CLK VSS VSS sg13_lv_nmos w=0.4u l=0.5u $ as CLKIB1
XP_CLKI1 CLKI1 CLK VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ fanout 5 stands for the CLKIB path's middle stage
XN_CLKI CLKI CLKI1 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=2 $ about 145 fF with the clock wire
XP_CLKI CLKI CLKI1 VDD VDD sg13_lv_pmos w=6u l=0.2u ng=2 $ P/N 2: a lighter CLKI1 speeds the falling edge for the latches, 9 um cost them 2.5 ns

* open the write phase, WE_PH = WR_Q and not CLK, from the first clock stage
XN_PHASE_CLK PHASE_B CLKIB1 PHASE_STACK VSS sg13_lv_nmos w=0.6u l=0.3u $ 2x, two in series; 1.2 um slowed CLKIB by 3 ns
XN_PHASE_WR PHASE_STACK WR_Q VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ as the upper N
XP_PHASE_CLK PHASE_B CLKIB1 VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ WE_PH falls 30 ns ahead of the address at ss_cold
XP_PHASE_WR PHASE_B WR_Q VDD VDD sg13_lv_pmos w=0.3u l=0.2u $ switches only in the high phase: minimum
XN_PHASE WE_PH PHASE_B VSS VSS sg13_lv_nmos w=0.6u l=0.3u $ 5 fF predecoder pair + 12 fF wire
XP_PHASE WE_PH PHASE_B VDD VDD sg13_lv_pmos w=3u l=0.2u ng=2 $ P/N 5 for the rise at ss_cold

* clamp line, WE_PH through its own two stages: 16 clamp gates and the row's wire
XN_CLAMP1 CLAMP_B WE_PH VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ the clamp's rise has the write phase: small
XP_CLAMP1 CLAMP_B WE_PH VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ times the release with the N below
XN_CLAMP CLAMP CLAMP_B VSS VSS sg13_lv_nmos w=3.6u l=0.3u ng=4 $ releases RBL by RE's rise at sf_cold, far ahead of RWL
XP_CLAMP CLAMP CLAMP_B VDD VDD sg13_lv_pmos w=2.4u l=0.2u $ P/N 0.7: only the release is timed

* write enable of the data latches, WR_Q through three stages: 16 latches and the row's
* wire on each line; it moves in the high phase only and has hundreds of ns to settle
XN_WR1 WR_B WR_Q VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ one small gate on WR_Q, which register_clk_to_q times
XP_WR1 WR_B WR_Q VDD VDD sg13_lv_pmos w=1.2u l=0.2u $ P/N 4
XN_WR_EN WR_EN WR_B VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ 16 enable N pass gates, 6 um2
XP_WR_EN WR_EN WR_B VDD VDD sg13_lv_pmos w=4.8u l=0.2u ng=2 $ P/N 4
XN_WR_ENB WR_ENB WR_EN VSS VSS sg13_lv_nmos w=1.2u l=0.3u $ 16 enable P pass gates, 18 um2
XP_WR_ENB WR_ENB WR_EN VDD VDD sg13_lv_pmos w=4.8u l=0.2u ng=2 $ P/N 4
.ends
