* ltcff_neg_1 written from cells/ltcff_neg_1.cdl without wiring, for the
* tests that stand a fake ngspice in for the real one
.subckt ltcff_neg_1 CLK D Q VDD
XP1 n1 CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP2 a1 a3 n1 VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 a1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN2 a1 a3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 x1 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP5 a3 a1 x1 VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 a3 D y VSS sg13_lv_nmos w=0.42u l=0.13u
XN5 a3 a1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP4 x2 CLK x1 VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 y CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP6 x2 Q VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP8 a6 a1 x2 VDD sg13_lv_pmos w=0.84u l=0.13u
XN6 a6 Q y VSS sg13_lv_nmos w=0.42u l=0.13u
XN8 a6 a1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP9 Q a6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN9 Q a6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ltcff_neg_1
