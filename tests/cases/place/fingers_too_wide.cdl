* An inverter whose PMOS of 2.6 um is still 1.3 um in each of two
* fingers, wider than the PMOS strip holds.
.SUBCKT fingers_too_wide A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=2.6u l=130n ng=2
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
