* Two inverters in a chain. With two gate columns the first inverter's
* output Y must cross the first gate column beside the contact of A, so
* the least crossing count is 2. A third column lets the count fall to 1.
.SUBCKT inverter_chain A Z VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2 Z Y VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN2 Z Y VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
