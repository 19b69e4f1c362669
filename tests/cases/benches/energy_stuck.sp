* ======================================================================
* energy_stuck.sp    stand-in cells whose Q stays at 0
* ======================================================================
* The stand-ins draw 1 uA, 0.5 uA and 3 uA from VDD and never take D,
* so only the copies with D = 0 keep the state that they should.

.subckt ltcff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 1u
rq   Q   VSS 1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 0.5u
rq   Q   VSS 1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 3u
rq   Q   VSS 1
.ends
