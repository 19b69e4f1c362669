* Two n devices whose drains X may share one diffusion, with X also on the
* gates of two p devices, one on each side of that diffusion.
.SUBCKT shared_drain A B Y VDD VSS
MN1 X A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2 X B VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP1 Y X VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP2 Y X VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
.ENDS
