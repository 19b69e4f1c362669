* Two transmission gates with no diffusion net in common, so each strip
* needs a break between its two devices.
.SUBCKT two_switches A X C VDD VSS
MN1 A C B VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2 X C Y VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 A CB B VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP2 X CB Y VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
.ENDS
