************************************************************************
* ltcff_two_bit    check case, two LTCFF bits on one clock
************************************************************************
* Two copies of ltcff_neg_1 with their nets numbered by bit. The check
* must find every one of the 32 states, bit by bit.

.SUBCKT ltcff_two_bit CLK D0 D1 Q0 Q1 VDD VSS
*.PININFO CLK:I D0:I D1:I Q0:O Q1:O VDD:B VSS:B

* bit 0
MP1_0  n1_0  CLK   VDD   VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP2_0  A1_0  A3_0  n1_0  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1_0  A1_0  CLK   VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2_0  A1_0  A3_0  VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3_0  X1_0  D0    VDD   VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP5_0  A3_0  A1_0  X1_0  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN3_0  A3_0  D0    Y_0   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN5_0  A3_0  A1_0  VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP4_0  X2_0  CLK   X1_0  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN4_0  Y_0   CLK   VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP6_0  X2_0  Q0    VDD   VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP8_0  A6_0  A1_0  X2_0  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN6_0  A6_0  Q0    Y_0   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN8_0  A6_0  A1_0  VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP9_0  Q0    A6_0  VDD   VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN9_0  Q0    A6_0  VSS   VSS sg13_lv_nmos m=1 w=740n l=130n ng=1

* bit 1
MP1_1  n1_1  CLK   VDD   VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP2_1  A1_1  A3_1  n1_1  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1_1  A1_1  CLK   VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN2_1  A1_1  A3_1  VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP3_1  X1_1  D1    VDD   VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP5_1  A3_1  A1_1  X1_1  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN3_1  A3_1  D1    Y_1   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN5_1  A3_1  A1_1  VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP4_1  X2_1  CLK   X1_1  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN4_1  Y_1   CLK   VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP6_1  X2_1  Q1    VDD   VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP8_1  A6_1  A1_1  X2_1  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN6_1  A6_1  Q1    Y_1   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN8_1  A6_1  A1_1  VSS   VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP9_1  Q1    A6_1  VDD   VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN9_1  Q1    A6_1  VSS   VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
