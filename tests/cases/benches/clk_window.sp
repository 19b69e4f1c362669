* ======================================================================
* clk_window.sp    stand-in cells whose Q crosses inside the windows
* ======================================================================
* At 1.2 V the clk_to_q windows run from 4.525 ns to 5.525 ns for the
* rising Q and from 6.525 ns to 7.525 ns for the falling Q. The LTCFF
* stand-in crosses VDD/2 100 ps and 200 ps after its edges, the ULPFF
* stand-in 300 ps and 500 ps after, and the TGFF stand-in 10 ps inside
* the far end of the first window and 10 ps inside the near end of the
* second. The means are 150 ps, 400 ps and 500 ps.

.subckt ltcff_neg_1 CLK D Q VDD VSS
vq q VSS pwl(0 0 4.62n 0 4.63n 1.2 6.72n 1.2 6.73n 0)
rq q Q 1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
vq q VSS pwl(0 0 4.82n 0 4.83n 1.2 7.02n 1.2 7.03n 0)
rq q Q 1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
vq q VSS pwl(0 0 5.51n 0 5.52n 1.2 6.53n 1.2 6.54n 0)
rq q Q 1
.ends
