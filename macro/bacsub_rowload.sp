* Row decoder load of the other rows
.subckt bacsub_rowload PA PB PC VDD VSS n=126

* one NAND3 (read or write) of every row not built: PA and PB lines carry (n+2)/4 rows,
* PC lines (n+2)/8, less the one real row that a line holds; unselected rows keep
* their NAND3 outputs high, so the channel ends sit on the rails
XN_PA VSS PA VSS VSS sg13_lv_nmos w=0.6u l=0.3u m={(n-2)/4} $ rowdrv NAND3 N gate
XP_PA VDD PA VDD VDD sg13_lv_pmos w=0.6u l=0.2u m={(n-2)/4} $ rowdrv NAND3 P gate
XN_PB VSS PB VSS VSS sg13_lv_nmos w=0.6u l=0.3u m={(n-2)/4} $ as PA
XP_PB VDD PB VDD VDD sg13_lv_pmos w=0.6u l=0.2u m={(n-2)/4} $ as PA
XN_PC VSS PC VSS VSS sg13_lv_nmos w=0.6u l=0.3u m={(n-6)/8} $ as PA
XP_PC VDD PC VDD VDD sg13_lv_pmos w=0.6u l=0.2u m={(n-6)/8} $ as PA
.ends
