bacsub_mbias
.subckt bacsub_mbias MBIAS EN VDD VSS
* four read stacks equal to the cell's, always selected: I_cell at every corner, and half
* the spread of one stack
XRA MBIAS EN MID VSS sg13_lv_nmos w=0.3u l=0.3u m=4
XRD MID VDD VSS VSS sg13_lv_nmos w=0.3u l=0.3u m=4

* diode, 56 units of the margin device: I_mrg = 4 I_cell x 4/56, I_cell/3.4 to /3.8
XD1 DS MBIAS VDD VDD sg13_lv_pmos w=1u l=0.5u m=56
* The diode sees the column's margin-switch drop through 14 copies of that switch at the
* same current density, so the mirror matches on VSD and the switch sets no ratio.
XSD MBIAS VSS DS VDD sg13_lv_pmos w=2u l=0.5u ng=2 m=14
.ends
