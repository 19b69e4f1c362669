* An inverter whose PMOS of 1.26 um is drawn as three fingers of 0.42 um.
.SUBCKT inverter_three_fingers A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.26u l=130n ng=3
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
