* An inverter whose PMOS of 1.26 um is drawn as two fingers of 0.63 um,
* each a gate column of its own on the nets of the CDL device.
.SUBCKT inverter_two_fingers A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.26u l=130n ng=2
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
