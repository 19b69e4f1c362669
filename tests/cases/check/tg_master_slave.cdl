************************************************************************
* tg_master_slave    transmission-gate master-slave flip-flop, falling edge
************************************************************************
* A check case whose clock fan-out is two inverters deep. CLKB is made
* from CLK and CLKBB from CLKB, so all 12 devices gated by CLK, CLKB or
* CLKBB are clock devices. The master is open while CLK is high.

.SUBCKT tg_master_slave CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* local clock inverters
MP1  CLKB  CLK   VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN1  CLKB  CLK   VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP2  CLKBB CLKB  VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN2  CLKBB CLKB  VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* input inverter
MP3  DB    D     VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN3  DB    D     VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* master transmission gate
MP4  M     CLKB  DB  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN4  M     CLKBB DB  VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* master forward inverter
MP5  MB    M     VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN5  MB    M     VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* master feedback, clocked inverter
MP6  MF1   MB    VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP7  M     CLKBB MF1 VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN7  M     CLKB  MF0 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN6  MF0   MB    VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* slave transmission gate
MP8  S     CLKBB MB  VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN8  S     CLKB  MB  VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* slave forward inverter
MP9  SB    S     VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN9  SB    S     VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* slave feedback, clocked inverter
MP10 SF1   SB    VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MP11 S     CLKB  SF1 VDD sg13_lv_pmos m=1 w=840n l=130n ng=1
MN11 S     CLKBB SF0 VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN10 SF0   SB    VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1

* output inverter
MP12 Q     SB    VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN12 Q     SB    VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
