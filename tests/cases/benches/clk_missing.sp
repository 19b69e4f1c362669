* ======================================================================
* clk_missing.sp    stand-in cells whose Q never moves
* ======================================================================
* Q of the LTCFF and ULPFF stand-ins is tied to VSS and that of the TGFF
* stand-in to VDD.

.subckt ltcff_neg_1 CLK D Q VDD VSS
rq Q VSS 1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
rq Q VSS 1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
rq Q VDD 1
.ends
