* ======================================================================
* clk_outside.sp    stand-in cells whose Q crosses outside a window
* ======================================================================
* The LTCFF stand-in's Q rises through VDD/2 at 5.535 ns, 10 ps after
* the first window closes. The ULPFF stand-in's Q falls through VDD/2 at
* 6.515 ns, 10 ps before the second window opens. The TGFF stand-in
* crosses 250 ps and 350 ps after its edges, a mean of 300 ps.

.subckt ltcff_neg_1 CLK D Q VDD VSS
vq q VSS pwl(0 0 5.53n 0 5.54n 1.2 6.72n 1.2 6.73n 0)
rq q Q 1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
vq q VSS pwl(0 0 4.82n 0 4.83n 1.2 6.51n 1.2 6.52n 0)
rq q Q 1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
vq q VSS pwl(0 0 4.77n 0 4.78n 1.2 6.87n 1.2 6.88n 0)
rq q Q 1
.ends
