* An inverter whose NMOS of 0.14 um is narrower than Act.a allows.
.SUBCKT below_least_width A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=140n l=130n ng=1
.ENDS
