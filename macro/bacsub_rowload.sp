* Row decoder load of the other rows
.subckt bacsub_rowload PA PB PC VDD VSS n=126

* One instance stands for one NAND3 (read or write) in every row that is not built.
* Place one on the read lines and one on the write lines of each real row.
* The n other rows and the 2 real rows (0 and 127) share 4 PA, 4 PB and 8 PC lines, so a
* line that carries one real row sees (n+2)/4 - 1 = 31 more rows on PA and PB and
* (n+2)/8 - 1 = 15 more on PC. Sizes follow the NAND3 of bacsub_rowdrv.
* Channel ends sit on the rails because an unselected row's NAND3 output stays high.
XN_PA VSS PA VSS VSS sg13_lv_nmos w=0.6u l=0.3u m={(n-2)/4} $ rowdrv NAND3 N gate
XP_PA VDD PA VDD VDD sg13_lv_pmos w=0.6u l=0.2u m={(n-2)/4} $ rowdrv NAND3 P gate
XN_PB VSS PB VSS VSS sg13_lv_nmos w=0.6u l=0.3u m={(n-2)/4} $ as PA
XP_PB VDD PB VDD VDD sg13_lv_pmos w=0.6u l=0.2u m={(n-2)/4} $ as PA
XN_PC VSS PC VSS VSS sg13_lv_nmos w=0.6u l=0.3u m={(n-6)/8} $ as PA
XP_PC VDD PC VDD VDD sg13_lv_pmos w=0.6u l=0.2u m={(n-6)/8} $ as PA
.ends
