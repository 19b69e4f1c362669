* A bus holder: a strong inverter whose PMOS of 1.26 um is two fingers
* of 0.63 um, fed back by a weak inverter of 0.21 um devices, narrower
* than a diffusion contact and drawn over landings.
.SUBCKT narrow_keeper A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.26u l=130n ng=2
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 A Y VDD VDD sg13_lv_pmos m=1 w=210n l=130n ng=1
MN2 A Y VSS VSS sg13_lv_nmos m=1 w=210n l=130n ng=1
.ENDS
