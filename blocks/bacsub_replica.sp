bacsub_replica
.subckt bacsub_replica RBLR AZ REP_Q VDD VSS

* first stage of the column sense amplifier (XP1, XN1 in bacsub_sa.sp); keep them equal
.param first_wp=1.2u first_lp=0.5u first_wn=1.2u first_ln=0.7u

* 119 read stacks at maximum leakage (RWL off, RD on); the other 8 sit in the slice
XRA RBLR VSS MID VSS sg13_lv_nmos w=0.3u l=0.3u m=119
XRD MID VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u m=119

* sense inverter: 120 fingers of the column's first stage, in pairs that share a drain.
* Fingers keep the columns' trip; 120 of them carry 80 nA at it at ss_cold, so the
* auto-zero loop settles within 250 ns on 300 fF with the code arriving mid-phase
XP1 X RBLR VDD VDD sg13_lv_pmos w={2*first_wp} l={first_lp} ng=2 m=60
XN1 X RBLR VSS VSS sg13_lv_nmos w={2*first_wn} l={first_ln} ng=2 m=60

* auto-zero switch
* L = 0.5 um is the drive peak cold for both types; at the trip the NMOS has only 0.27 V
* of gate drive, so 8 um keeps X and RBLR together within the first 50 ns at ss_cold.
* The PMOS is wider than the NMOS so that the net charge both leave on RBLR at release
* sets the decision point. The sense inverter's Miller load makes RBLR about 5 pF during
* the evaluation, so each fC left on it is 2 nA of code current. At 9 um the switches
* left -0.4 mV and the replica flipped 4 nA above its leakage. Each um adds about
* 0.48 nA toward an earlier flip at ff_hot and fs_hot, and 18 um puts the flip at the
* leakage
XAN RBLR AZI X VSS sg13_lv_nmos w=8u l=0.5u
XAP RBLR AZB X VDD sg13_lv_pmos w=18u l=0.5u

* switch drivers
* Open the NMOS first and the PMOS one stage later, so both charges land on a floating
* RBLR. The stages give 10 ns edges at ss_cold and keep AZ's own load to one small gate
XI1P AZN AZ VDD VDD sg13_lv_pmos w=1u l=0.5u
XI1N AZN AZ VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XI2P AZI AZN VDD VDD sg13_lv_pmos w=4u l=0.5u
XI2N AZI AZN VSS VSS sg13_lv_nmos w=2u l=0.3u
XI3P AZB AZI VDD VDD sg13_lv_pmos w=4u l=0.5u
XI3N AZB AZI VSS VSS sg13_lv_nmos w=2u l=0.3u

* output stages
* X moves a few mV a code at ss_cold, so three inversions make REP_Q a logic level. The
* first is four fingers of the first stage, so it trips where X parks with half of
* one finger's offset; the last drives the search flop's D
XP2 Y X VDD VDD sg13_lv_pmos w={first_wp} l={first_lp} m=4
XN2 Y X VSS VSS sg13_lv_nmos w={first_wn} l={first_ln} m=4
XP3 Z Y VDD VDD sg13_lv_pmos w={first_wp} l={first_lp}
XN3 Z Y VSS VSS sg13_lv_nmos w={first_wn} l={first_ln}
XP4 REP_Q Z VDD VDD sg13_lv_pmos w=1u l=0.5u
XN4 REP_Q Z VSS VSS sg13_lv_nmos w=0.5u l=0.3u
.ends
