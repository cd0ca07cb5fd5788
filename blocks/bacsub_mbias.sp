bacsub_mbias
.subckt bacsub_mbias MBIAS EN VDD VSS
* read stack equal to the cell's, always selected, so it carries I_cell at every corner
XRA MBIAS EN MID VSS sg13_lv_nmos w=0.3u l=0.3u
XRD MID VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u
* diode, 8 units of the margin device, wide enough that the stack keeps 90 mV or more
XD1 MBIAS MBIAS VDD VDD sg13_lv_pmos w=1u l=0.5u m=8
.ends
