bacsub_sa
.subckt bacsub_sa RBL X Q CLAMP VDD VSS
* skewed input stage, trip 0.14 to 0.20 V over the corners, so a rising RBL is seen early
XP1 X RBL VDD VDD sg13_lv_pmos w=1.2u l=0.5u $ sets the trip against N1; L 0.5 keeps 90% of the ss_cold peak (0.3)
XN1 X RBL VSS VSS sg13_lv_nmos w=1.2u l=0.7u $ long L: 2.8x the current at the trip of L 0.3 at ss_cold (RSCE)

* output stage into one flop input, L 0.3 for drive at ss_cold
XP2 Q X VDD VDD sg13_lv_pmos w=0.6u l=0.3u $ Q rises in 30 ns at ss_cold; twice the P would load X more than it gains
XN2 Q X VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ minimum, keeps X small; about twice the P's drive at ss_cold

* hold RBL at VSS while the write phase is open, against the write bitlines' kick; the
* read stack's size, so its off leakage is about one stack's
XN_CLAMP RBL CLAMP VSS VSS sg13_lv_nmos w=0.3u l=0.3u
.ends
