bacsub_replica
.subckt bacsub_replica RBLR AZ REP_Q VDD VSS
* 119 read stacks at maximum leakage (RWL off, RD on); the other 8 sit in the slice
XRA RBLR VSS MID VSS sg13_lv_nmos w=0.3u l=0.3u m=119
XRD MID VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u m=119

* auto-zero switch, shorts the sense inverter so RBLR parks at its trip
XAN RBLR AZ X VSS sg13_lv_nmos w=0.5u l=0.13u
XAP RBLR AZB X VDD sg13_lv_pmos w=0.5u l=0.13u
XIP AZB AZ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIN AZB AZ VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* same sense amplifier as the columns'
XSA RBLR X REP_Q VDD VSS bacsub_sa
.ends
