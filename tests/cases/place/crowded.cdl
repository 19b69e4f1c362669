* Devices whose terminals are all separate signal ports, so the cell needs
* more pins than the Metal2 tracks of twice its least width can reach.
.SUBCKT crowded A1 B1 C1 A2 B2 C2 A3 B3 C3 A4 B4 C4 VDD VSS
MP1 A1 B1 C1 VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP2 A2 B2 C2 VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1 A3 B3 C3 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2 A4 B4 C4 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
.ENDS
