* The two-input NAND of nand2.cdl with its NMOS halved to 0.21 um, narrower
* than a diffusion contact, as a resized CDL.
.SUBCKT nand2 A B Q VDD VSS
MP1 Q A VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP2 Q B VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1 Q A x VSS sg13_lv_nmos m=1 w=210n l=130n ng=1
MN2 x B VSS VSS sg13_lv_nmos m=1 w=210n l=130n ng=1
.ENDS
