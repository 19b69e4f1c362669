* ======================================================================
* a1_missing.sp    stand-in cells without an A1 net
* ======================================================================

.subckt ulpff_neg_1 CLK D Q VDD VSS
vq q VSS 1.2
rq q Q 1
.ends

.subckt ltcff_neg_1 CLK D Q VDD VSS
vq q VSS 1.2
rq q Q 1
.ends
