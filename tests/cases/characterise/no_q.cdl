* A buffer whose output is named Y, not Q
.SUBCKT buffer_no_q CLK D Y VDD VSS
MP1 n  D VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1 n  D VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 Y  n VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN2 Y  n VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
