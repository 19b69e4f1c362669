************************************************************************
* clock_gated    check case, where the clock fan-out stops
************************************************************************
* CLKB is an inverter of CLK and stays a clock net. G is a NAND of CLKB
* and D, H has a stacked pull-down of two devices, and CLKBB is an
* inverter of CLKB with an extra pull-down. None of the three is a clock
* net, so the devices they gate are not clock devices, while every device
* gated by CLKB is. P1 has two fingers and counts once, and N1 has two
* copies and counts twice. The cell has 19 devices and 10 clock devices.

.SUBCKT clock_gated CLK D GB K L VDD VSS

* clock inverter
MP1  CLKB  CLK   VDD VDD sg13_lv_pmos m=1 w=1.68u l=130n ng=2
MN1  CLKB  CLK   VSS VSS sg13_lv_nmos m=2 w=420n  l=130n ng=1

* NAND of CLKB and D, then an inverter
MP2  G     CLKB  VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MP3  G     D     VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN2  G     CLKB  N1  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN3  N1    D     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MP4  GB    G     VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN4  GB    G     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* stacked pull-down, not a static inverter
MP5  H     CLKB  VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN5  H     CLKB  N2  VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN6  N2    CLKB  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MP6  K     H     VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN7  K     H     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1

* inverter with an extra pull-down
MP7  CLKBB CLKB  VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN8  CLKBB CLKB  VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MN9  CLKBB D     VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
MP8  L     CLKBB VDD VDD sg13_lv_pmos m=1 w=840n  l=130n ng=1
MN10 L     CLKBB VSS VSS sg13_lv_nmos m=1 w=420n  l=130n ng=1
.ENDS
