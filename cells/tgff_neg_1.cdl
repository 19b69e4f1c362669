************************************************************************
* tgff_neg_1    transmission-gate master-slave flip-flop, falling edge
************************************************************************
* The conventional reference of "Design of Static Single-Phase
* Flip-Flops for Energy-Efficient Near-Threshold Voltage Operation",
* Section II. CLKB = !CLK and CLKBB = !CLKB are made locally. The master
* is open while CLK is high and the slave while CLK is low, so Q takes D
* at the falling edge.
*   M  = !D through the master gate     S = M through the slave gate
*   MB = !M, SB = !S                    Q = !SB

.SUBCKT tgff_neg_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* local clock inverters
MP1  CLKB  CLK   VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN1  CLKB  CLK   VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MP2  CLKBB CLKB  VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN2  CLKBB CLKB  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* input inverter
MP3  DB    D     VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN3  DB    D     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* master gate, open while CLK is high
MP4  M     CLKB  DB  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN4  M     CLKBB DB  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* master latch, forward inverter and clocked feedback
MP5  MB    M     VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN5  MB    M     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MP6  m1    MB    VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MP7  M     CLKBB m1  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN7  M     CLKB  m2  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN6  m2    MB    VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* slave gate, open while CLK is low
MP8  S     CLKBB MB  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN8  S     CLKB  MB  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* slave latch, forward inverter and clocked feedback
MP9  SB    S     VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN9  SB    S     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MP10 s1    SB    VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MP11 S     CLKB  s1  VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN11 S     CLKBB s2  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN10 s2    SB    VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* output inverter
MP12 Q     SB    VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN12 Q     SB    VSS VSS sg13_lv_nmos m=1 w=740n  l=130n ng=1
.ENDS
