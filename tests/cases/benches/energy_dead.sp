* ======================================================================
* energy_dead.sp    a ULPFF stand-in that draws nothing
* ======================================================================
* The ULPFF stand-in loads none of its sources. The LTCFF and TGFF
* stand-ins draw 1 uA and 3 uA, and every Q copies D.

.subckt ltcff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 1u
eq   q   VSS D VSS 1
rq   q   Q   1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
eq q VSS D VSS 1
rq q Q   1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 3u
eq   q   VSS D VSS 1
rq   q   Q   1
.ends
