************************************************************************
* ulpff_neg_1    sizing candidate U3, P1 and P2 at two times
************************************************************************
* The committed ulpff_neg_1 with P1 and P2, the pull-up of A1, at 0.84 um
* in two fingers of 0.42 um, twice the NMOS width in place of three times.

.SUBCKT ulpff_neg_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* primary latch, A1 stage
MP1  n1 CLK VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=2
MP9  n3 A6  VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MP10 n1 Db  n3  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MP2  A1 A3  n1  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=2
MN2  A1 A3  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN1  A1 CLK n2  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN9  n2 A6  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN10 n2 Db  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* primary latch, AOI21
MP3  X1 D   VDD VDD sg13_lv_pmos m=1 w=420n  l=130n ng=1
MP5  A3 A1  X1  VDD sg13_lv_pmos m=1 w=420n  l=130n ng=1
MN3  A3 D   Y   VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN5  A3 A1  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* shared clock devices
MP4  X2 CLK X1  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN4  Y  CLK VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* secondary latch, AOI21
MP6  X2 Q   VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MP8  A6 A1  X2  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN6  A6 Q   Y   VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN8  A6 A1  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* data inverter
MP11 Db D   VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN11 Db D   VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* output inverter
MP7  Q  A6  VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN7  Q  A6  VSS VSS sg13_lv_nmos m=1 w=740n  l=130n ng=1
.ENDS
