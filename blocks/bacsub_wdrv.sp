Write driver
.subckt bacsub_wdrv D WBL WBLB VDD VSS

* first stage, WBLB = !D, 60 fF + 128 access junctions, about 100 fF
XP_WBLB WBLB D VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 $ held '0' cell pulls WBLB 10 mV low at fs_hot (4 um: 38 mV)
XN_WBLB WBLB D VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ held '1' cell lifts WBLB 5 mV at ff_hot

* second stage, WBL = !WBLB, same load
XP_WBL WBL WBLB VDD VDD sg13_lv_pmos w=12u l=0.2u ng=6 $ as the first stage
XN_WBL WBL WBLB VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 $ as the first stage
.ends
